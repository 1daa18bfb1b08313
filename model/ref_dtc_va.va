// -----------------------------------------------------------------------------
// ref_dtc_va.va  Reference clock and phase-based behavioural DTC
// -----------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

`define BIT(node, weight) ((V(node) > mid) ? (weight) : 0)

module ref_dtc_va(d0, d1, d2, d3, d4, d5, d6, d7, d8, d9,
                  ckref, ckr, ckdtc, vdd, vss);
    inout d0, d1, d2, d3, d4, d5, d6, d7, d8, d9;
    inout ckref, ckr, ckdtc, vdd, vss;
    electrical d0, d1, d2, d3, d4, d5, d6, d7, d8, d9;
    electrical ckref, ckr, ckdtc, vdd, vss;

    // Reference
    parameter real fref  = 250e6   from (0:inf);
    parameter real tref0 = 2e-9;
    parameter real trise = 20e-12  from (0:inf);

    // DTC line
    parameter real t0    = 50e-12  from [0:inf);
    parameter real lsb   = 0.25e-12 from [0:inf);
    parameter real land  = 0.01e-12 from (0:inf);

    real mid, swing, code, phase, lag, sharpness, launch, gate, ahead;

    analog begin
        mid   = (V(vdd) + V(vss)) / 2;
        swing = V(vdd, vss);

        // Reference phase in cycles, rising edges at whole cycles
        phase = fref * ($abstime - tref0);
        sharpness = 2.197 / (`M_TWO_PI * fref * trise);
        V(ckref, vss) <+ swing / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * phase)));
        V(ckr, vss)   <+ swing / 2 * (1 - tanh(sharpness * sin(`M_TWO_PI * phase)));

        // Code lines
        code = `BIT(d0, 1) + `BIT(d1, 2) + `BIT(d2, 4) + `BIT(d3, 8) + `BIT(d4, 16)
             + `BIT(d5, 32) + `BIT(d6, 64) + `BIT(d7, 128) + `BIT(d8, 256) + `BIT(d9, 512);
        lag = fref * (t0 + code * lsb);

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
