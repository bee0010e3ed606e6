Crossings
=========

Sign-off judges every row at the five locked corners (tt, ss, ff, sf and fs).
The specification's ranges (VDD 1.08 to 1.32 V, VDDH 3.0 to 3.6 V, -40 to
85 C) also allow combinations that none of those corners reaches. Before the
corners count as closed, each block's shortest testbench is run once at four
of them, outside CI, from ``tb/crossings.toml``. Its rows are the project's
own and hold each block figure to the limit that the specification or the
architecture gives it.

Crossing corners
----------------

Each crossing differs from the locked corner that it resembles in at least
one free setting, chosen so that the crossing is the harsher of the two. In
the kit's corner files, res ``wcs`` is the high sheet resistance (rppd 286,
rhigh 1700 and rsil 7.98 ohm per square) and ``bcs`` the low one (234, 1020
and 6.02). cap ``wcs`` is the high capacitance (1.1 times the typical MIM area
capacitance and cparasitic) and ``bcs`` the low one (0.9 times).

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD (V)
     - VDDH (V)
     - Temperature (C)
     - res, cap, hbt
     - Harsher than the locked corner because
   * - slow_cold
     - ss
     - 1.08
     - 3.6
     - -40
     - wcs, wcs, wcs
     - the level shifters' slow cold NMOS, driven from 1.08 V, fight PMOS at the top of VDDH, and the fuse nodes and hv gates take their largest swing (locked ss has VDDH 3.0 V)
   * - fast_hot_low
     - ff
     - 1.08
     - 3.0
     - 85
     - bcs, bcs, bcs
     - the fastest, leakiest devices hold the VDD latches with the least supply (locked ff has 1.32 and 3.6 V)
   * - rc_high_ff
     - ff
     - 1.08
     - 3.0
     - -40
     - wcs, wcs, bcs
     - rhigh is highest when cold, so the rhigh and MIM delays are longest against the fastest logic, and the high rppd sets the least read current (locked ff is hot, at the top supplies, with low passives)
   * - rc_low_ss
     - ss
     - 1.08
     - 3.6
     - 85
     - bcs, bcs, wcs
     - the low rppd and rsil push the most current through the weakest hot devices, and the low MIM capacitance holds the bit lines least at the strobe (locked ss is cold at VDDH 3.0 V)

Running a crossing
------------------

You run one testbench at one crossing with::

   signoff sim tb/crossings.toml BENCH --corner CROSSING

Two runs of the same configuration and testbench clobber each other's
folder, so give each its own with ``--out`` when you run them side by side.
A bit-slice run costs about one CPU minute, and a power-gate run 16 to 18.

Bit slice
---------

Testbench ``bit_slice_block`` (one slice with its level shifters, load_ref and
sense_ff, schematic). The runs were repeated after the slices' select
inputs moved to the select shifter with its release latch, and gave the
figures below again to the printed digits. Each column is the run
``signoff sim tb/crossings.toml bit_slice_block --corner CROSSING``.

.. list-table::
   :header-rows: 1

   * - Row and figure
     - Limit
     - slow_cold
     - fast_hot_low
     - rc_high_ff
     - rc_low_ss
   * - slice_read: wrong bits, 2 kohm reads and 6 and 16 kohm test reads
     - 0
     - 0
     - 0
     - 0
     - 0
   * - slice_read_1k (stretch): wrong bits, 1 kohm reads
     - 0
     - 0
     - 0
     - 0
     - 0
   * - slice_strobe_margin: bit-line differential at the strobe, 2 kohm (mV)
     - at least 50
     - 101.9
     - 106.6
     - 87.4
     - 140.7
   * - slice_test_margin (stretch): the same for the test reads (mV)
     - at least 50
     - 50.9
     - 43.7
     - 54.6
     - 42.3
   * - slice_read_current: settled read current in one half (uA)
     - 30 to 50
     - 32.8
     - 41.0
     - 37.0
     - 36.1
   * - slice_read_peak: largest link current in a read (uA)
     - at most 100
     - 43.7
     - 57.3
     - 57.9
     - 44.2
   * - slice_lv_read: highest bit line in a read (V)
     - at most 1.45
     - 0.239
     - 0.326
     - 0.252
     - 0.330
   * - slice_lv_program: highest clamp source or bit line, FSOURCE up (V)
     - at most 1.45
     - 0.538
     - 0.731
     - 0.645
     - 0.674
   * - slice_fuse_node: fuse-node capacitance (fF)
     - at most 70
     - 41.2
     - 40.0
     - 40.2
     - 40.8
   * - slice_unselected: largest unselected link current, 12 V/us ramps (uA)
     - at most 1
     - 0.942
     - 0.771
     - 0.895
     - 0.861
   * - slice_program_switch: program NMOS resistance (ohm)
     - at most 35
     - 19.6
     - 31.0
     - 18.6
     - 31.1

Every binding row is met at every crossing. The test-read differential falls
under 50 mV where the resistors sit at their low corner, and already at the
locked ff corner (49.5 mV). The 10 kohm rppd reference is then about
9 kohm, while the blown-link model keeps its set resistance, so the 6 kohm
case keeps about 3 kohm of the test current's swing. The architecture's
margin rule is given for the normal read, so this row is printed as a
stretch row and gates nothing.

Power gate and logic
--------------------

Testbench ``power_gate_block`` (power_gate with the logic netlist as kit-cell
transistors, FS_LOW held high, schematic). It wakes by reset, loads, sleeps,
wakes by RD, reloads and sleeps again. Each column is the run
``signoff sim tb/crossings.toml power_gate_block --corner CROSSING``. The
standby limit is the specification's for fast, 85 C, so it binds at
fast_hot_low alone, and the other crossings print the figure.

.. list-table::
   :header-rows: 1

   * - Row and figure
     - Limit
     - slow_cold
     - fast_hot_low
     - rc_high_ff
     - rc_low_ss
   * - gate_load_time: reset release to VALID (ns)
     - at most 1000
     - not run through
     - 578.0
     - 577.6
     - 580.3
   * - gate_loads: strobes over the load and one reload
     - 2
     - not run through
     - 578.0S
     - 2
     - 580.3S
   * - gate_read_acks: read requests taken for one RD edge
     - 1
     - not run through
     - 1
     - 1
     - 1
   * - gate_wake: RD to VDD_SW at 90 % of VDD (ns)
     - at most 1000
     - not run through
     - 18.9
     - 18.5
     - 35.3
   * - gate_arm: ARM after the logic reset release (ns)
     - 0 to 100
     - not run through
     - 20.3
     - 43.7
     - 31.8
   * - gate_drained: VDD_SW asleep (mV)
     - at most 100
     - not run through
     - 0.164
     - 0.124
     - 0.666
   * - gate_valid_held: VALID at the end (V)
     - at least 0.97
     - not run through
     - 1.08
     - 1.08
     - 1.08
   * - gate_standby_first and gate_standby_second: standby from VDD after each sleep (nA)
     - at most 400 at fast_hot_low
     - not run through
     - 18.2 and 18.2
     - 0.083 and 0.083
     - 3.14 and 3.28

At the three crossings that ran through, the load time and the RD wake add
up to 616 ns at most (rc_low_ss), inside the specification's 1 us. The wake
and ARM delays have no limit of their own in the specification. ARM must
rise within the two cycles (100 ns) that the logic spends synchronising
after its reset release.

At slow_cold the run stops with "timestep too small" at 3.485 us, as SLEEP
ends the reload and PRST_N falls, so none of its figures is printed. The
locked ss corner stops at the same point, because the testbench does not use
VDDH and the two corners are otherwise the same. Before the clock driver was
enlarged (see below) both stopped at 0.629 us. The stop is the kit PSP
model's Newton divergence at a switching event of the logic, which the kit
notes describe for the whole-macro testbenches.

VDD monitor
-----------

Testbench ``vdd_monitor_block`` (vdd_monitor with the FS_EN shifter of
fsource as its load, schematic). At each crossing it sweeps VDD up and down
slowly at -40, 27 and 85 C, so the crossing sets the process, supplies and
passives and the testbench the temperature. Each column is the run
``signoff sim tb/crossings.toml vdd_monitor_block --corner CROSSING``.

.. list-table::
   :header-rows: 1

   * - Row and figure
     - Limit
     - slow_cold
     - fast_hot_low
     - rc_high_ff
     - rc_low_ss
   * - monitor_trip_high: highest rising trip over temperature (V)
     - at most 1.0
     - 0.957
     - 0.956
     - 0.945
     - 0.968
   * - lowest rising trip (V)
     - 
     - 0.915
     - 0.919
     - 0.901
     - 0.933
   * - highest falling trip (V)
     - 
     - 0.940
     - 0.940
     - 0.928
     - 0.952
   * - monitor_trip_low: lowest falling trip over temperature (V)
     - at least 0.85
     - 0.893
     - 0.897
     - 0.877
     - 0.912
   * - hysteresis, least and most (mV)
     - 
     - 17.3 to 22.1
     - 15.6 to 22.1
     - 17.0 to 23.3
     - 15.7 to 20.7
   * - monitor_release: SAFE_H release after VDD reaches 1.0 V, 0.2 us ramp (us)
     - at most 1
     - 0.101
     - 0.068
     - 0.103
     - 0.069
   * - SAFE_H rise after VDD falls through 1.0 V to 0.8 V (ns)
     - 
     - 167
     - 111
     - 165
     - 109
   * - standby from VDD with ARM low, over temperature (nA)
     - 
     - 0.21 to 0.79
     - 0.96 to 6.2
     - 0.96 to 6.2
     - 0.21 to 0.79

Every row is met at every crossing. The highest rising trip lies within
12 mV of the locked corner of the same process (0.957 V at ss, 0.956 V at ff,
block testbench at the five corners), and the crossings differ from those
corners in their passives and supplies; which of the two moves it was not
separated.

Program switch
--------------

Testbench ``fsource_block`` (fsource with vdd_monitor, one link model, one
program switch behind a select shifter and the package, schematic, several
cases: an intact, an open and an absent link, a short pulse, SAFE_H in a
pulse, the read load after FS_LOW and the idle currents). Each column is the
run ``signoff sim tb/crossings.toml fsource_block --corner CROSSING``, after
the faster pull-down turn-off of the slow and hot program corner. The
testbench runs each case with a 5 ns step limit and, where that stops with
"timestep too small", again with 2 ns and then 1 ns. Every case ran through at
every crossing, at 5 or 2 ns. signoff voids a run whose log holds an ngspice
error, so it printed the rows at fast_hot_low alone, where no case needed the
retry. The other three columns are the figures that the testbench printed,
read from its log (``spec/fsource_block/CROSSING/run.log``).

.. list-table::
   :header-rows: 1

   * - Row and figure
     - Limit
     - slow_cold
     - fast_hot_low
     - rc_high_ff
     - rc_low_ss
   * - switch_rise: strobe to 15 mA (us)
     - at most 0.5
     - 0.271
     - 0.292
     - 0.297
     - 0.263
   * - switch_peak: peak over settled current
     - at most 1.3
     - 1.0018
     - 1.0024
     - 1.0016
     - 1.0026
   * - switch_overlap: pull-up and pull-down together (uA)
     - at most 100
     - 0.047
     - 4.78
     - 0.074
     - 4.40
   * - switch_unselected: largest unselected link current (uA)
     - at most 1
     - 0.771
     - 0.768
     - 0.645
     - 0.937
   * - switch_settle: FS_EN fall to FSOURCE under 20 mV (us)
     - at most 1
     - 0.901
     - 0.718
     - 0.904
     - 0.717
   * - FSOURCE when FS_LOW asserts (mV)
     - 
     - 0.081
     - 0.072
     - 0.100
     - 0.059

KLU, which let the program testbench run at ss, made the block testbench's
operating point fail at tt, and with the transient operating point as well,
so the block testbench keeps ngspice's default solver, and the three voided
columns stay open in the pending list.


Changes made at the crossings
-----------------------------

The first runs found the logic clock too slow at -40 C. power_gate drives
CLK_SW from hv devices on VDD, which have about 0.2 V of overdrive at ss,
-40 C and 1.08 V. The 6 um driver gave CLK_SW edges of 4.6 ns (10 to 90 %)
against the kit cells' largest transition of 2.5 ns (20 to 80 %), and both
cold crossings stopped on a CLK_SW edge. The driver is now 16 um by 6 um,
driven by a 3 um clock gate, and gives 1.9 ns rising and 1.45 ns falling
edges at slow_cold. With it rc_high_ff runs through.

The power-gate testbench now uses KLU, because at -40 C the default
ordering of ngspice fills in about ten times more and a run took five times
as long. It also takes VALID and SLEEP only after the reset release, since
at rc_high_ff VALID came up high from the operating point.

The power-gate testbench was rerun at the five locked corners after the
change (``signoff sim tb/blocks.toml power_gate_block --corner C``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Reset release to VALID (ns)
     - 577.7
     - not run through
     - 576.8
     - 578.6
     - FS_LOAD
   * - Strobes and read requests
     - 2 and 1
     - not run through
     - 2 and 1
     - 2 and 1
     - FS_COUNTS
   * - RD to VDD_SW at 90 % (ns)
     - 18.1
     - not run through
     - 11.3
     - 27.9
     - FS_WAKE
   * - ARM after PRST_N (ns)
     - 29.8
     - not run through
     - 16.0
     - 52.4
     - FS_ARM
   * - Standby from VDD after each sleep (nA)
     - 0.13 and 0.13
     - not run through
     - 19.2 and 19.2
     - 0.097 and 0.099
     - FS_STANDBY

Not run
-------

- The level shifter alone. It is run inside the bit slice only.
- The whole-macro testbenches (function, load, test read, modes), and the
  program, power-up and brown-out testbenches. The program and power-up
  testbenches run in sign-off at slow_hot (ss at 85 C, VDD 1.08 V, VDDH 3.0 V
  for the program rows, 3.6 V for the power-up rows), a corner of
  ``signoff/numelt.toml``, beside the five locked corners.
- Mismatch at the crossings.
- The power-gate testbench through to its end at slow_cold and at the locked
  ss corner.
