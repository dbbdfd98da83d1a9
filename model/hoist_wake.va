`include "constants.vams"
`include "disciplines.vams"

module hoist_wake(inp, inn, data, vddd, vss);
    inout inp, inn, data, vddd, vss;
    electrical inp, inn, data, vddd, vss;
    electrical bp, lp, env, trip;

    // defaults: the model bench at tt and trim code 8 on a2eb52b (signoff sim signoff/hoist_wake.toml model --corner tt)
    parameter real filter_f0 = 130.57e3 from (0:inf);
    parameter real filter_q = 4.691 from (0:inf);
    parameter real filter_gain = 0.7263 from (0:inf);
    parameter real iop_transconductance = 53.58e-6 from (0:inf);
    parameter real filter_limit = 67.25e-3 from (0:inf);
    parameter real input_resistance = 2.394e6 from (0:inf);
    parameter real input_capacitance = 0.1580e-12 from [0:inf);
    parameter real rectifier_gain = 1.047 from (0:inf);
    parameter real rectifier_offset = 12.81e-9;
    parameter real rectifier_smoothing = 3.291e-9 from (0:inf);
    parameter real envelope_resistance = 2.522e6 from (0:inf);
    parameter real envelope_tau = 10.60e-6 from (0:inf);
    parameter real slicer_rise = 0.3311 from (0:inf);
    parameter real slicer_fall = 0.2984 from (0:inf);
    parameter real slicer_tau = 0.2e-6 from (0:inf);
    parameter real output_resistance = 1e3 from (0:inf);

    real w0, iop, rectified, threshold, sharpness;

    analog function real limited;
        input v, scale;
        real v, scale;
        limited = scale * tanh(v / scale);
    endfunction

    analog begin
        // input load of the coil common-mode resistors and the first pair
        I(inp, vss) <+ V(inp, vss) / input_resistance;
        I(inn, vss) <+ V(inn, vss) / input_resistance;
        I(inp, inn) <+ input_capacitance * ddt(V(inp, inn));

        // khn band-pass as two integrators, states in volts
        w0 = `M_TWO_PI * filter_f0;
        I(bp, vss) <+ ddt(V(bp, vss)) / w0 - filter_gain / filter_q * limited(V(inp, inn), filter_limit)
                      + limited(V(bp, vss), filter_limit) / filter_q + limited(V(lp, vss), filter_limit);
        I(lp, vss) <+ ddt(V(lp, vss)) / w0 - limited(V(bp, vss), filter_limit);

        // o+ copy of the damping current
        iop = iop_transconductance * limited(V(bp, vss), filter_limit);

        // smooth full-wave rectifier
        rectified = rectifier_gain * (sqrt(iop * iop + rectifier_smoothing * rectifier_smoothing)
                    - rectifier_smoothing) + rectifier_offset;

        // envelope node
        I(env, vss) <+ envelope_tau * ddt(V(env, vss)) + V(env, vss) - envelope_resistance * rectified;

        // slicer with hysteresis as a fast state between 0 and 1
        // the tanh is 50 times sharper than the hysteresis, because a softer state shrinks the hysteresis
        threshold = slicer_rise - (slicer_rise - slicer_fall) * V(trip, vss);
        sharpness = max(slicer_rise - slicer_fall, 1e-3) / 50;
        I(trip, vss) <+ slicer_tau * ddt(V(trip, vss)) + V(trip, vss)
                        - 0.5 * (1 + tanh((V(env, vss) - threshold) / sharpness));

        // data at the logic supply
        I(data, vss) <+ (V(data, vss) - V(vddd, vss) * V(trip, vss)) / output_resistance;
    end
endmodule
