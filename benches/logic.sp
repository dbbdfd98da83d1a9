* hoist-wake correlator on the receiver model, every case in one run
.control
pre_osdi hoist_wake.osdi
.endc

.include coil.spice
.include cases.inc
.options method=gear reltol=1e-4

.include logic_model.inc

* coil with its induced carrier, 10 mV peak across the coil in each burst
xcoil inp inn emf_top coil
bemf emf_top inn v = {emf_peak} * sin(2 * pi * 125k * time) * v(modulation)

* 64 kHz clock, reset and clear, each through its driver
vclock clock_source 0 pulse(0 1.2 5u 10n 10n 7.8025u 15.625u)
rclock clock_source clock 1k
cclock clock 0 20f
vreset reset_source 0 pwl(0 1.2 1u 1.2 1.01u 0 3u 0 3.01u 1.2)
rreset reset_source reset_n 1k
creset reset_n 0 5f
rclear clear_source clear 1k
cclear clear 0 5f

* correlator in Icarus, its pattern port tied to 10110010 with pattern[7] sent first
.model threshold adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10n fall_delay=10n)
.model level dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=10n t_fall=10n)
.model rtl d_cosim simulation="ivlng" sim_args=["./correlator.vvp"]
ainputs [clock reset_n data vddd 0 vddd vddd 0 0 vddd 0 clear]
+ [d_clock d_reset_n d_data d_pattern7 d_pattern6 d_pattern5 d_pattern4 d_pattern3 d_pattern2 d_pattern1 d_pattern0 d_clear]
+ threshold
acorrelator [d_clock d_reset_n d_data d_pattern7 d_pattern6 d_pattern5 d_pattern4 d_pattern3 d_pattern2 d_pattern1 d_pattern0 d_clear]
+ [d_wake] null rtl
awake [d_wake] [wake] level
cwake wake 0 5f

.control
set num_threads=1
save v(data) v(wake) v(inp) v(inn)
tran 0.1u $&stop 0 0.1u
let coil = v(inp) - v(inn)
meas tran coil_peak max coil from=$&carrier_from to=$&carrier_to
let coil_peak_mv = coil_peak * 1k
echo coil_peak_mv = $&coil_peak_mv
wrdata logic.txt v(data) v(wake)
.endc
.end
