// -----------------------------------------------------------------------------
// ref_dtc_va.va  Reference clock and behavioural DTC from the benched table
// -----------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

`define BIT(node) ((V(node) > mid) ? 1 : 0)

module ref_dtc_va(d0, d1, d2, d3, d4, d5, d6, d7, d8, d9,
                  tn, ckref, ckr, ckdtc, tdtc, vdd, vss);
    inout d0, d1, d2, d3, d4, d5, d6, d7, d8, d9;
    inout tn, ckref, ckr, ckdtc, tdtc, vdd, vss;
    electrical d0, d1, d2, d3, d4, d5, d6, d7, d8, d9;
    electrical tn, ckref, ckr, ckdtc, tdtc, vdd, vss;

    // Reference
    parameter real fref  = 250e6   from (0:inf);
    parameter real tref0 = 2e-9;
    parameter real trise = 20e-12  from (0:inf);

    // Code to delay: offset, bit weights and a bow over x = code / 1023
    parameter real t0   = 50e-12;
    parameter real w0   = 0.25e-12;
    parameter real w1   = 0.5e-12;
    parameter real w2   = 1e-12;
    parameter real w3   = 2e-12;
    parameter real w4   = 4e-12;
    parameter real w5   = 8e-12;
    parameter real w6   = 16e-12;
    parameter real w7   = 32e-12;
    parameter real w8   = 64e-12;
    parameter real w9   = 128e-12;
    parameter real bow2 = 0.0;
    parameter real bow3 = 0.0;
    parameter real land = 0.01e-12 from (0:inf);

    real mid, swing, code, x, delay, phase, lag, sharpness, launch, gate, ahead;

    analog begin
        mid   = (V(vdd) + V(vss)) / 2;
        swing = V(vdd, vss);

        // Reference phase in cycles, rising edges at whole cycles
        phase = fref * ($abstime - tref0);
        sharpness = 2.197 / (`M_TWO_PI * fref * trise);
        V(ckref, vss) <+ swing / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * phase)));
        V(ckr, vss)   <+ swing / 2 * (1 - tanh(sharpness * sin(`M_TWO_PI * phase)));

        // Delay of the code on the lines, plus the injected time noise in ps
        code = `BIT(d0) + 2 * `BIT(d1) + 4 * `BIT(d2) + 8 * `BIT(d3) + 16 * `BIT(d4)
             + 32 * `BIT(d5) + 64 * `BIT(d6) + 128 * `BIT(d7) + 256 * `BIT(d8) + 512 * `BIT(d9);
        x = code / 1023;
        delay = t0 + w0 * `BIT(d0) + w1 * `BIT(d1) + w2 * `BIT(d2) + w3 * `BIT(d3)
              + w4 * `BIT(d4) + w5 * `BIT(d5) + w6 * `BIT(d6) + w7 * `BIT(d7)
              + w8 * `BIT(d8) + w9 * `BIT(d9) + bow2 * x * x + bow3 * x * x * x
              + 1e-12 * V(tn, vss);
        lag = fref * delay;
        V(tdtc, vss) <+ 1e12 * delay;

        // The gate closes ckdtc 0.4 reference cycles after the reference edge. A code
        // change near the ckr edge would otherwise move a falling edge back up and
        // clock the detector a second time.
        launch = (1 + tanh(sharpness * sin(`M_TWO_PI * (phase - lag)))) / 2;
        gate   = (1 + tanh(sharpness * sin(`M_TWO_PI * (phase + 0.1)))) / 2;
        V(ckdtc, vss) <+ swing * launch * gate;

        // Time points just after the ckref, ckr and ckdtc crossings, for the adc_bridges
        ahead = min(floor(2 * phase + 1) / 2 - phase, floor(phase - lag + 1) - (phase - lag));
        $bound_step(ahead / fref + land);
    end
endmodule
