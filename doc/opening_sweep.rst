Link-opening sweep
==================

The bench link model (``tb/efuse_model.sp``) does not open in a step. Once
its current has stayed above 12 mA for 2 us, its conductance falls linearly
to that of the set resistance over the opening time ``topen``, 200 ns by
default, because a silicide link opens by electromigration. The opening
moves FSOURCE up by the link current times the pull-up and package
resistance, and every unselected fuse node passes C dV/dt while it does. The
sweep shows how much the opening time matters, from 20 ns to 1 us.

Running the sweep
-----------------

You run it with::

   make opening-sweep

It runs the program testbench (``tb/program.sp``, bit 3 left written with one
pulse at VDDH 3.0 V) at tt for topen of 20, 50, 100, 200, 500 and 1000 ns,
two runs at a time (``OPENING_JOBS=1`` runs one at a time). Each run has its
own folder, ``build/opening_sweep/topen_VALUE``, and is made by::

   signoff sim signoff/numelt.toml program --corner tt --at topen=VALUE --out build/opening_sweep/topen_VALUE

``--at`` accepts a parameter that no row names. signoff appends
``.param topen=VALUE`` after the deck, and ngspice takes the last
definition, so the deck's own ``.param topen=200n`` is the default. FS_EN,
SEL and the end of the run move later by topen less 200 ns, so that a slow
opening still finishes inside the pulse. At 200 ns the testbench is the one
that sign-off runs.

``scripts/opening_sweep.tcl`` then reads the figures that each run printed
and writes the table to ``build/opening_sweep.txt``. It fails if a run left
no log, if ngspice reported an error or stopped, or if a figure is missing,
printed twice or not a number. A run that only misses a row still gives its
figures.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - peak_ratio
     - Peak VDDH current over the settled link current
   * - unselected_max_ua
     - Largest current in any unselected link from 0.25 us to the end (uA)
   * - fsource_rise_v
     - Highest FSOURCE during the opening less FSOURCE at its start (V)
   * - fsource_open_v
     - FSOURCE at the end of the opening (V)
   * - fsource_slope_vus
     - Steepest FSOURCE rise during the opening (V/us)
   * - t_15ma_us
     - Strobe to 15 mA in the selected link (us)
   * - hold_min_ma
     - Least selected-link current from 15 mA until the opening starts (mA)

The opening starts when the model's opened fraction passes 0.001 and ends
when it passes 0.999.

Result
------

The table below is ``build/opening_sweep.txt`` from ``make opening-sweep
OPENING_JOBS=3``, run on the schematic of this tree after the repairs of
fsource (the pull-up clamp, the pulse latch and FS_LOW from the pull-down
gate), vdd_monitor and the select shifter, and after the faster pull-down
turn-off of the slow and hot program corner, at tt and VDDH 3.0 V, with the
program testbench's gear integration and KLU. All six runs ran through.

.. list-table::
   :header-rows: 1

   * - topen
     - peak_ratio
     - unselected_max_ua
     - fsource_rise_v
     - fsource_open_v
     - fsource_slope_vus
     - t_15ma_us
     - hold_min_ma
   * - 20 ns
     - 1.00231
     - 1.702
     - 0.439
     - 2.980
     - 47.0
     - 0.3171
     - 15.22
   * - 50 ns
     - 1.00223
     - 0.666
     - 0.437
     - 2.979
     - 18.4
     - 0.3171
     - 15.22
   * - 100 ns
     - 1.00224
     - 0.373
     - 0.436
     - 2.978
     - 8.99
     - 0.3171
     - 15.22
   * - 200 ns
     - 1.00225
     - 0.372
     - 0.436
     - 2.979
     - 4.41
     - 0.3171
     - 15.22
   * - 500 ns
     - 1.00225
     - 0.374
     - 0.438
     - 2.979
     - 1.75
     - 0.3171
     - 15.22
   * - 1 us
     - 1.00225
     - 0.376
     - 0.438
     - 2.979
     - 0.869
     - 0.3171
     - 15.22

The opening lifts FSOURCE by about 0.44 V, to 2.98 V, whatever its length,
so the FSOURCE slope during the opening and the current that the unselected
fuse nodes pass scale with the inverse of the opening time. At 20 ns the
worst unselected link passes 1.70 uA during the opening, above the
specification's 1 uA, and at 50 ns 0.67 uA. From 100 ns on the opening no
longer sets the largest unselected current (0.37 to 0.38 uA), which then
comes from the ramps of FSOURCE. The rise to 15 mA, the hold current and the
peak ratio are settled before the link opens, so they do not move. The rows
of the program testbench are met at every point, but a link that opened in
20 ns would miss the unselected-link limit, so the 1 uA row rests on the
link opening in 50 ns or more. At the default 200 ns the figures are those
of the sign-off program run of the same tree at tt.

A first sweep on the earlier fsource, before its repairs, gave the same
picture: 1.695 uA at 20 ns, 0.684 uA at 50 ns and 0.61 to 0.63 uA from
100 ns on, where FSOURCE's own falling edge after FS_EN set the largest
unselected current; in this tree that figure is 0.37 uA. A first
attempt to repeat the sweep after the select shifter's hold PMOS was widened
stopped in every run at 0.381 us with the trapezoidal rule (see the Design
failures document), which the program testbench's gear integration removed.
