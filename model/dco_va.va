// -----------------------------------------------------------------------------
// dco_va.va  Behavioural ring DCO as a phase integrator
// -----------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

// A code line counts in proportion to its level, so that a write changes the frequency
// smoothly over the line's edge. A step inside an edge falls between time points, and
// at a band write it put up to 5 ps of phase error into the integral.
`define LEVEL(node) min(max(V(node, vss) / V(vdd, vss), 0.0), 1.0)
`define BIT(node, weight) ((weight) * `LEVEL(node))
`define MOVING(node) ((`LEVEL(node) > 1e-3 && `LEVEL(node) < 1 - 1e-3) ? 1 : 0)

module dco_va(cb0, cb1, cb2, cb3, cb4, cb5, cb6,
              fb0, fb1, fb2, fb3, fb4, fb5, fb6, fb7, fb8, fb9,
              fn, ring, cyc, vdd, vss);
    inout cb0, cb1, cb2, cb3, cb4, cb5, cb6;
    inout fb0, fb1, fb2, fb3, fb4, fb5, fb6, fb7, fb8, fb9;
    inout fn, ring, cyc, vdd, vss;
    electrical cb0, cb1, cb2, cb3, cb4, cb5, cb6;
    electrical fb0, fb1, fb2, fb3, fb4, fb5, fb6, fb7, fb8, fb9;
    electrical fn, ring, cyc, vdd, vss;
    electrical phase;

    // Period surface over the switched units, in seconds
    parameter real p0    = 100e-12 from (0:inf);
    parameter real pb    = 1e-12;
    parameter real pb2   = 0.0;
    parameter real pb3   = 0.0;
    parameter real pf    = 0.02e-12;
    parameter real pbf   = 0.0;

    // Fine shape: u (1 + q2 u / 1023 + q3 (u / 1023)^2) in switched fine units u
    parameter real q2    = 0.0;
    parameter real q3    = 0.0;

    // Band correction: values c at rising band knots k, the last knots repeated
    parameter real k0 = 0;
    parameter real k1 = 16;
    parameter real k2 = 32;
    parameter real k3 = 48;
    parameter real k4 = 64;
    parameter real k5 = 80;
    parameter real k6 = 96;
    parameter real k7 = 112;
    parameter real k8 = 127;
    parameter real k9 = 127;
    parameter real k10 = 127;
    parameter real k11 = 127;
    parameter real k12 = 127;
    parameter real k13 = 127;
    parameter real k14 = 127;
    parameter real k15 = 127;
    parameter real c0 = 0.0;
    parameter real c1 = 0.0;
    parameter real c2 = 0.0;
    parameter real c3 = 0.0;
    parameter real c4 = 0.0;
    parameter real c5 = 0.0;
    parameter real c6 = 0.0;
    parameter real c7 = 0.0;
    parameter real c8 = 0.0;
    parameter real c9 = 0.0;
    parameter real c10 = 0.0;
    parameter real c11 = 0.0;
    parameter real c12 = 0.0;
    parameter real c13 = 0.0;
    parameter real c14 = 0.0;
    parameter real c15 = 0.0;

    // Output wave
    parameter real trise  = 15e-12  from (0:inf);
    parameter real phase0 = 0.0;
    parameter real land   = 0.01e-12 from (0:inf);
    parameter real band_step = 1e-12 from (0:inf);

    real mid, band, fine, units_b, units_f, scaled, corr, period, freq;
    real sharpness, cycles, ahead;

    analog begin
        mid = (V(vdd) + V(vss)) / 2;

        // Code lines
        band = `BIT(cb0, 1) + `BIT(cb1, 2) + `BIT(cb2, 4) + `BIT(cb3, 8)
             + `BIT(cb4, 16) + `BIT(cb5, 32) + `BIT(cb6, 64);
        fine = `BIT(fb0, 1) + `BIT(fb1, 2) + `BIT(fb2, 4) + `BIT(fb3, 8)
             + `BIT(fb4, 16) + `BIT(fb5, 32) + `BIT(fb6, 64) + `BIT(fb7, 128)
             + `BIT(fb8, 256) + `BIT(fb9, 512);

        // Band correction, piecewise linear
        if (band <= k0)
            corr = c0;
        else if (band <= k1)
            corr = c0 + (c1 - c0) * (band - k0) / max(k1 - k0, 1e-9);
        else if (band <= k2)
            corr = c1 + (c2 - c1) * (band - k1) / max(k2 - k1, 1e-9);
        else if (band <= k3)
            corr = c2 + (c3 - c2) * (band - k2) / max(k3 - k2, 1e-9);
        else if (band <= k4)
            corr = c3 + (c4 - c3) * (band - k3) / max(k4 - k3, 1e-9);
        else if (band <= k5)
            corr = c4 + (c5 - c4) * (band - k4) / max(k5 - k4, 1e-9);
        else if (band <= k6)
            corr = c5 + (c6 - c5) * (band - k5) / max(k6 - k5, 1e-9);
        else if (band <= k7)
            corr = c6 + (c7 - c6) * (band - k6) / max(k7 - k6, 1e-9);
        else if (band <= k8)
            corr = c7 + (c8 - c7) * (band - k7) / max(k8 - k7, 1e-9);
        else if (band <= k9)
            corr = c8 + (c9 - c8) * (band - k8) / max(k9 - k8, 1e-9);
        else if (band <= k10)
            corr = c9 + (c10 - c9) * (band - k9) / max(k10 - k9, 1e-9);
        else if (band <= k11)
            corr = c10 + (c11 - c10) * (band - k10) / max(k11 - k10, 1e-9);
        else if (band <= k12)
            corr = c11 + (c12 - c11) * (band - k11) / max(k12 - k11, 1e-9);
        else if (band <= k13)
            corr = c12 + (c13 - c12) * (band - k12) / max(k13 - k12, 1e-9);
        else if (band <= k14)
            corr = c13 + (c14 - c13) * (band - k13) / max(k14 - k13, 1e-9);
        else if (band <= k15)
            corr = c14 + (c15 - c14) * (band - k14) / max(k15 - k14, 1e-9);
        else
            corr = c15;

        // Frequency, with the injected noise in ppm
        units_b = 127 - band;
        units_f = 1023 - fine;
        units_f = units_f * (1 + q2 * units_f / 1023 + q3 * units_f * units_f / (1023.0 * 1023.0));
        scaled = units_b / 127;
        period = p0 + (pb + pb2 * scaled + pb3 * scaled * scaled) * units_b
               + (pf + pbf * units_b) * units_f + corr;
        freq = (1 + 1e-6 * V(fn, vss)) / period;

        // Phase in cycles
        V(phase) <+ idt(freq, phase0);
        cycles = V(phase);
        V(cyc, vss) <+ cycles;

        // A time point is placed just after every mid-swing crossing, because the
        // adc_bridge that clocks the divider fires at the first point past it. The
        // divider edge is then off by land, not by up to a whole time step.
        ahead = (floor(2 * cycles + 1) / 2 - cycles) / freq;
        $bound_step(ahead + land);

        // Short steps while a band line moves, so the integral follows the 4 GHz
        // that a band write can change.
        if (`MOVING(cb0) + `MOVING(cb1) + `MOVING(cb2) + `MOVING(cb3) + `MOVING(cb4)
            + `MOVING(cb5) + `MOVING(cb6) > 0)
            $bound_step(band_step);

        sharpness = 2.197 / (`M_TWO_PI * freq * trise);
        V(ring, vss) <+ V(vdd, vss) / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * cycles)));
    end
endmodule
