import numpy
import pytest

from measure import noise

STEP = 0.1e-6
COUNT = 13000


def flat(level=1e-14):
    frequency = numpy.logspace(3, 6.7, 80)
    return frequency, numpy.full_like(frequency, level)


def test_shaped_noise_has_the_density_it_was_given():
    frequency, density = flat()
    samples = noise.shaped(frequency, density, STEP, COUNT, seed=1)
    assert noise.band_ratio(samples, STEP, frequency, density, 50e3, 300e3) == pytest.approx(1, abs=0.15)
    # the rms of white noise up to 5 MHz
    assert numpy.std(samples) == pytest.approx(numpy.sqrt(1e-14 * 5e6), rel=0.05)


def test_a_factor_of_two_in_density_shows():
    frequency, density = flat()
    samples = noise.shaped(frequency, 2 * density, STEP, COUNT, seed=1)
    assert noise.band_ratio(samples, STEP, frequency, density, 50e3, 300e3) == pytest.approx(2, abs=0.3)


def test_the_shape_follows_a_band_pass_density():
    frequency = numpy.logspace(3, 6.7, 200)
    density = 1e-14 / (1 + (5 * (frequency / 125e3 - 125e3 / frequency)) ** 2)
    samples = noise.shaped(frequency, density, STEP, COUNT, seed=3)
    assert noise.band_ratio(samples, STEP, frequency, density, 110e3, 140e3) == pytest.approx(1, abs=0.3)
    assert noise.band_ratio(samples, STEP, frequency, density, 1e6, 4e6) == pytest.approx(1, abs=0.3)
    low = noise.band_ratio(samples, STEP, frequency, numpy.full_like(frequency, 1e-14), 1e6, 4e6)
    assert low < 0.01


def test_same_seed_same_waveform():
    frequency, density = flat()
    first = noise.shaped(frequency, density, STEP, 1000, seed=7)
    assert numpy.array_equal(first, noise.shaped(frequency, density, STEP, 1000, seed=7))
    assert not numpy.array_equal(first, noise.shaped(frequency, density, STEP, 1000, seed=8))


def test_a_negative_or_missing_density_fails():
    frequency, density = flat()
    with pytest.raises(noise.NoiseError):
        noise.shaped(frequency, -density, STEP, COUNT, seed=1)
    with pytest.raises(noise.NoiseError):
        noise.shaped(frequency, numpy.where(frequency > 1e5, numpy.nan, density), STEP, COUNT, seed=1)
    with pytest.raises(noise.NoiseError):
        noise.shaped(frequency[:10], density, STEP, COUNT, seed=1)
    with pytest.raises(noise.NoiseError):
        noise.band_ratio(numpy.ones(COUNT), STEP, frequency[:40], density[:40], 50e3, 2e6)


def test_contributions_read_every_device_and_keep_a_negative_one():
    text = """onoise_total = 1.2e-05
onoise_total_r.xfilter.x22.r1 = 1.71e-08
onoise_total_n.xpdnet.xsw.nsg13_hv_nmos = -3.1e-09
inoise_total = 7.3e-03
"""
    found = noise.contributions(text)
    assert found["onoise_total_r.xfilter.x22.r1"] == pytest.approx(1.71e-08)
    assert found["onoise_total_n.xpdnet.xsw.nsg13_hv_nmos"] < 0
    assert len(found) == 4
    assert numpy.isnan(noise.contributions("onoise_total = garbled\n")["onoise_total"])
    assert noise.contributions("") == {}
