// Pixel front end model

`include "constants.vams"
`include "disciplines.vams"

module pixel_fe(in, dvth, hit);
    inout in;
    input dvth;
    output hit;
    electrical in, dvth, hit;
    electrical waiting, out, difference, decision;

    // preamplifier
    parameter real cf = 4.0e-15 from (0:inf);
    parameter real tau_rise = 10e-9 from (0:inf);

    // Krummenacher discharge against OUT above its rest
    parameter real i_discharge = 15e-9 from (0:inf);
    parameter real v_width = 0.15 from (0:inf);

    // precomparator, referred to OUT
    parameter real gain = 2.0 from (0:inf);
    parameter real v_threshold = 0.03;
    parameter real threshold_per_dvth = 1.6 from (0:inf);
    parameter real tau_precomparator = 10e-9 from (0:inf);

    // comparator
    parameter real v_linear = 0.07 from (0:inf);
    parameter real tau_on = 10e-9 from (0:inf);
    parameter real tau_off = 12e-9 from (0:inf);
    parameter real vdd = 1.2 from (0:inf);

    real v_difference, drive, tau;

    analog begin
        // The test charge lands on IN and moves onto Cf with a first-order
        // rise. IN is a virtual ground of 1 Ohm, so the source that drives
        // it sets the charge alone. The discharge acts on Cf directly,
        // because the loop follows its slow current with little lag.
        I(in) <+ V(in);
        I(waiting) <+ ddt(cf * V(waiting)) + V(in) + cf * V(waiting) / tau_rise;
        I(out) <+ ddt(cf * V(out)) - cf * V(waiting) / tau_rise
                  + i_discharge * tanh(V(out) / v_width);

        // linear precomparator with one pole
        v_difference = gain * (V(out) - v_threshold - threshold_per_dvth * V(dvth));
        I(difference) <+ V(difference) - v_difference + ddt(tau_precomparator * V(difference));

        // comparator: tanh input stage, one lag, slower to fall than to rise
        drive = tanh(V(difference) / v_linear);
        tau = tau_off + (tau_on - tau_off) * 0.5 * (1.0 + tanh((drive - V(decision)) / 0.01));
        I(decision) <+ (V(decision) - drive) / tau + ddt(V(decision));
        V(hit) <+ 0.5 * vdd * (1.0 + tanh(V(decision) / 0.02));
    end
endmodule
