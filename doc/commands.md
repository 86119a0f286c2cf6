# Other make targets

The README gives the main command, the layout and the tests. Of the targets
below, CI builds the model alone, and the rest run outside CI.

Run each block's shortest bench once at the four crossings (outside CI; logs
in `build/crossings/`):

    make crossings

Compile the model:

    make model

Run the temperature sweeps outside CI, which rewrite
`doc/temperature_sweeps.rst` and its plot. The last run, on commit 27a8a2e,
took about 43 minutes with two simulations at a time while CI ran beside it,
34 of them in the follower testbench (about 18 minutes alone on commit
4e905b4). It exits non-zero when a testbench misses a row or gives no figure,
and the table lists each miss and each missing figure. In that run no figure
missed its limit, and the unity-gain frequencies have none, because one
open-loop operating point fell to ngspice's transient run (the datasheet's
section Temperature sweeps). The powerdown testbench also exits non-zero
there, because it judges the typical standby row, whose limit holds at 27 C,
at every temperature.

    make sweeps

Sweep the load capacitance from 5 pF to 200 pF, with and without the 10 kOhm,
at tt and ff_cold (outside CI), which rewrites `doc/load_capacitance.md` and
its plot:

    make loadcap

Write the datasheet's key-parameter table and plots from finished sign-off
runs (by default those under `build/signoff/`):

    make datasheet RUN=build/signoff/driverail RUN_SCHEMATIC=build/signoff/schematic RUN_CORE=build/signoff/core \
        RUN_BIAS=build/signoff/bias RUN_OUTPUT=build/signoff/output RUN_TOP=build/signoff/top
