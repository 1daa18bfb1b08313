# Model deck crashes with two d_cosim instances

The first model deck ran the divider and the control logic as two Verilator libraries, each built by `ngspice vlnggen`. ngspice printed `Duplicate value 1 in cm_irreversible() for instance actrl` and stopped with a segmentation fault before the first time step (`ngspice -b loop_model.sp` in a model run folder).

There were two causes. Every d_cosim instance registers its `irreversible` number, which defaults to 1, and a repeated number crashes ngspice. With distinct numbers the run finished, but the logic wrote no `pll_trace.csv` and the divider produced irregular periods. d_cosim loads each library with `RTLD_GLOBAL`, and both libraries define the same `Vlng` classes, so the second instance ran the first library's model.

The divider now runs in Icarus through `simulation="ivlng"`, and the two instances carry `irreversible=1` and `irreversible=2`. The logic stays in Verilator. The same held run then gives a constant detector skew at every accumulator value.

The fitted model (`doc/model.md`) later moved the divider to XSPICE cells, which is faster than Icarus, so the logic is its only `d_cosim` instance and the clash no longer arises.
