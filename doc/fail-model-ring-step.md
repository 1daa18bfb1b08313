# Ring fit point stopped at ff by the first divider cell

The first ff run of the model bench stopped at its fifth ring point (band 64, fine code 512, `signoff sim signoff/fracpll.toml model --corner ff`) with "Timestep too small" at 0.18 ns, reported at node `cb0`. The point ran at a 2.67 ps step, 50 steps a period of the 7.5 GHz that the point before it suggested. The four points above it in frequency had passed.

The deck loads the buffer's `ckd` with the real first `div23` cell, so that the ring sees the loop's own loading. The same failure is known from the DCO bench with that cell (`fail-dco-bench-divider-load.md`), where half the step passed.

A ring point that stops on "Timestep too small" is now run once more at half the step, in its own folder, and any other failure still stops the bench. The band-64 point at ff then gave 7.840 GHz.
