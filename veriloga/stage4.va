// Behavioural model of stage4, the gain-of-4 capacitive-feedback folded-cascode stage.

`include "disciplines.vams"
`include "constants.vams"

module stage4(vdd, vss, in, out, fb, vref, ibias);
    inout vdd, vss, ibias;
    input in, fb, vref;
    output out;
    electrical vdd, vss, in, out, fb, vref, ibias;
    electrical low, band;                       // internal nodes of the two poles

    // FIGURES OF THE BENCHES
    // The gain is the ac bench's gain at 200 Hz, and the bandwidth its -3 dB point against that
    // gain, so the pole and the midband gain below are solved from them. The ranges keep both
    // corners well away from 200 Hz, where the solution for the pole has no root.
    parameter real gain = 4.0 from (0:inf);              // V/V at 200 Hz
    parameter real bandwidth_hz = 30e3 from (1e3:inf);
    parameter real fhp_hz = 10.0 from (0:100);           // high-pass corner of the gate bias
    parameter real supply_na = 240.0 from [0:inf);      // with the reference current
    parameter real reference_na = 20.0 from [0:inf);    // into ibias, within supply_na
    parameter real offset_mv = 0.0;                     // out minus vref at rest
    parameter real out_low_v = 0.2;                     // V above vss
    parameter real out_high_v = 1.0 from (out_low_v:inf);

    // CONSTANTS
    localparam real figure_hz = 200.0;
    localparam real ibias_v = 0.45;                     // ibias is 0.46 V at tt on the transistor netlist
    localparam real knee_v = 0.01;                      // width of the soft clip at each limit
    localparam real supply_knee_v = 0.1;
    localparam real output_ohm = 1e3;

    real low_ratio, band_ratio, pole_hz, midband, wl, wh;
    real target, clipped, scale;

    analog begin
        // POLE AND MIDBAND GAIN
        // The high-pass corner lowers the 200 Hz gain slightly and shifts the -3 dB point, so both
        // are solved for exactly: with r(f) = f^2 / (f^2 + fhp^2), the pole p meets
        // r(B) / (1 + B^2/p^2) = r(200) / 2 / (1 + 200^2/p^2).
        low_ratio = bandwidth_hz * bandwidth_hz / (bandwidth_hz * bandwidth_hz + fhp_hz * fhp_hz);
        band_ratio = figure_hz * figure_hz / (figure_hz * figure_hz + fhp_hz * fhp_hz);
        pole_hz = sqrt((band_ratio / 2 * bandwidth_hz * bandwidth_hz - low_ratio * figure_hz * figure_hz)
                       / (low_ratio - band_ratio / 2));
        midband = gain * sqrt(1 + figure_hz * figure_hz / (pole_hz * pole_hz)) / sqrt(band_ratio);
        wl = `M_TWO_PI * fhp_hz;
        wh = `M_TWO_PI * pole_hz;

        // BAND-PASS PATH ABOUT VREF
        // Each internal node is a unit conductance with a capacitance of 1/w, a first-order lag.
        I(low) <+ V(low) - V(in, vref);
        I(low) <+ ddt(V(low)) / wl;
        I(band) <+ V(band) - midband * (V(in, vref) - V(low));
        I(band) <+ ddt(V(band)) / wh;

        // SOFT CLIP
        // Softplus knees keep the output linear between the limits and its slope continuous.
        target = V(vref, vss) + offset_mv * 1e-3 + V(band);
        clipped = target
                  - knee_v * (max((target - out_high_v) / knee_v, 0)
                              + ln(1 + exp(-abs((target - out_high_v) / knee_v))))
                  + knee_v * (max((out_low_v - target) / knee_v, 0)
                              + ln(1 + exp(-abs((out_low_v - target) / knee_v))));
        I(out, vss) <+ (V(out, vss) - clipped) / output_ohm;

        // SUPPLY AND REFERENCE
        // The currents fade out below about 0.1 V of supply, which helps source stepping.
        scale = tanh(V(vdd, vss) / supply_knee_v);
        I(ibias, vss) <+ reference_na * 1e-9 / ibias_v * V(ibias, vss);
        I(vdd, vss) <+ scale * (supply_na - reference_na) * 1e-9;
    end
endmodule
