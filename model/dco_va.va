// -----------------------------------------------------------------------------
// dco_va.va  Behavioural ring DCO as a phase integrator
// -----------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

`define BIT(node, weight) ((V(node) > mid) ? (weight) : 0)

module dco_va(cb0, cb1, cb2, cb3, cb4, cb5, cb6,
              fb0, fb1, fb2, fb3, fb4, fb5, fb6, fb7, fb8, fb9,
              ring, vdd, vss);
    inout cb0, cb1, cb2, cb3, cb4, cb5, cb6;
    inout fb0, fb1, fb2, fb3, fb4, fb5, fb6, fb7, fb8, fb9;
    inout ring, vdd, vss;
    electrical cb0, cb1, cb2, cb3, cb4, cb5, cb6;
    electrical fb0, fb1, fb2, fb3, fb4, fb5, fb6, fb7, fb8, fb9;
    electrical ring, vdd, vss;
    electrical phase;

    // Tuning, linear in band and fine code
    parameter real f0     = 6.4e9   from (0:inf);
    parameter real kdco   = 0.2e6   from [0:inf);
    parameter real kband  = 20e6    from [0:inf);
    parameter real cbref  = 64;
    parameter real fbref  = 512;

    // Output wave
    parameter real trise  = 15e-12  from (0:inf);
    parameter real phase0 = 0.0;
    parameter real land   = 0.01e-12 from (0:inf);

    real mid, band, fine, freq, sharpness, cycles, ahead;

    analog begin
        mid = (V(vdd) + V(vss)) / 2;

        // Code lines
        band = `BIT(cb0, 1) + `BIT(cb1, 2) + `BIT(cb2, 4) + `BIT(cb3, 8)
             + `BIT(cb4, 16) + `BIT(cb5, 32) + `BIT(cb6, 64);
        fine = `BIT(fb0, 1) + `BIT(fb1, 2) + `BIT(fb2, 4) + `BIT(fb3, 8)
             + `BIT(fb4, 16) + `BIT(fb5, 32) + `BIT(fb6, 64) + `BIT(fb7, 128)
             + `BIT(fb8, 256) + `BIT(fb9, 512);
        freq = f0 + kband * (band - cbref) + kdco * (fine - fbref);

        // Phase in cycles
        V(phase) <+ idt(freq, phase0);
        cycles = V(phase);

        // A time point is placed just after every mid-swing crossing, because the
        // adc_bridge that clocks the divider fires at the first point past it. The
        // divider edge is then off by land, not by up to a whole time step.
        ahead = (floor(2 * cycles + 1) / 2 - cycles) / freq;
        $bound_step(ahead + land);

        // The tanh sharpness follows the frequency to hold the 10-90 % edge at trise.
        sharpness = 2.197 / (`M_TWO_PI * freq * trise);
        V(ring, vss) <+ V(vdd, vss) / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * cycles)));
    end
endmodule
