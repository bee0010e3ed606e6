# Numelt

Numelt is a 16-bit differential eFuse one-time-programmable trim memory on IHP
SG13G2. It holds a microcontroller's oscillator, reference and ID trim, and is
programmed after packaging from the chip's single 3.3 V supply, which reaches
the die through 1 ohm and 3 nH. Each bit is a pair of kit rsil links, and a bit
is written by blowing one of them (the left link for 1, the right for 0). The
program switch moves its rail at a limited slope, so the peak supply current
during a blow stays close to the link current. After reset the macro loads its
bits once, latches them on DOUT and switches its read path and logic off.

```
 VDDH --1 ohm--3 nH--+--------------------------------+
                     |                                |
                 +---+------------+            +------+--------+ x32
  FS_EN -------->| fsource        |  FSOURCE   | level_shifter |<-- SEL_L/SEL_R[n]
  FS_LOW <-------| non-overlap,   |------+     +------+--------+
  ARM ---------->| gate drives,   |      |            | program gates (VDDH level)
                 | hv switch,     |    efuse x32      |
                 | VDD-good and   |      |            |
                 | FS-low sensing |      | FN_L/FN_R  |
                 +----------------+  +---+------------+-------------+ x16
 LOAD, TEST, REF_L, REF_R, SAE ----->| bit_slice: program NMOS x2,  |
 RST_N, DEF[n] (tie) --------------->| read clamp x2, load_ref,     |--> DOUT[n]
                                     | sense_ff                     |
                                     +------------------------------+
 CLK RST_N RD PGM ADDR[3:0] DIN TR[1:0] --> power_gate --> numelt_ctrl (VDD_SW) --> BUSY, VALID
```

## Results

Figures come from the schematic (no block is drawn yet). The program rows are
from the runs `signoff sim signoff/numelt.toml program --corner C` of this
tree, one for each corner, testbench `program`, which writes bit 3 with one
pulse at VDDH 3.0 V (gear integration and KLU). slow_hot is a corner of the
sign-off configuration beside the five locked ones: ss transistors and
passives at 85 C and VDD 1.08 V, where the program rise is slowest.
program_rise is timed from FS_EN crossing half of VDD at the input of fsource,
not from PGM. The logic raises FS_EN on the eighth rising CLK edge after a PGM
edge has woken it (the sixth if it is already awake, counted in an Icarus run
of the logic's testbench), so a rise timed from PGM is later by that many
cycles and the wake. The full table that a sign-off run writes is
`build/signoff/numelt/spec/table.md`.

| Row | Limit | tt | ss | ff | sf | fs | slow_hot |
|---|---|---|---|---|---|---|---|
| program_rise, from FS_EN rising at fsource | at most 0.5 us | 0.317 | 0.331 | 0.292 | 0.300 | 0.397 | 0.471 |
| program_hold | at least 12 mA | 15.2 | 15.1 | 15.2 | 15.4 | 15.0 | 15.2 |
| program_peak | at most 1.3 | 1.002 | 1.002 | 1.003 | 1.002 | 1.002 | 1.002 |
| program_overlap | at most 100 uA | 0.0029 | 0.0000028 | 0.083 | 0.000010 | 0.030 | 0.018 |

The whole-macro rows have figures at tt only, all from runs before
vdd_monitor, the fsource repairs and the select shifters were in the macro.
The function testbench (`tb/function.sp`) starts the macro asleep, writes
bit 3 by PGM and reloads the word by RD. It used to run in sign-off at tt
(about 92 CPU minutes); with the repaired blocks its one run at tt passed the
110-minute limit, in CI and in a run here, so it now runs by hand
(`make`, which runs `signoff sim tb/macro.toml function --corner tt`) and
its rows stay pending. The figures below are from its last CI run, before
those changes. The load and test-read testbenches (`tb/load.sp`,
`tb/test_read.sp`) cost 27 and 36 CPU minutes a corner and were run by hand
with `signoff sim tb/macro.toml load --corner tt` and
`signoff sim tb/macro.toml test_read --corner tt`, also before those changes.

| Row | Limit | tt | Testbench |
|---|---|---|---|
| function_typical, function | 0 errors | 0 | function |
| safety_fsource | at most 20 mV | 9.56 | function |
| safety_unselected | at most 1 uA | 0.658 | function |
| safety_lv | at most 1.45 V | 1.225 over the nodes that an hv device can lift, not every lv terminal; the row fails at the fast corner, where edges of the power-on load take some lv terminals past 1.45 V for a fraction of a nanosecond | function |
| wake_program (own) | at most 100 mV | 0.139 | function |
| wake_read (own) | at most 100 mV | 0.353 | function |
| overlap_own_vddh (own) | at most 100 uA | 0.407 | function, VDDH 3.3 V |
| load | 0 errors | 0 | load |
| load_current | at most 100 uA | 58.6 | load |
| load_time | at most 1 us | 0.573 | load |
| standby_typical | at most 40 nA | 8.67 | load |
| read_1k (stretch) | 0 errors | 0 | load, 1 kohm links |
| test_read_6k | 0 errors | 0 | test_read |
| test_read_16k | 0 errors | 0 | test_read |

The power-up and brown-out testbenches simulate vdd_monitor, fsource and one
bit pair with their four links, without the logic, whose outputs are preset
high. The power-up testbench (`tb/powerup.sp`) raises VDDH to 3.6 V first and
then VDD, with ramps of 0.2 and 20 us, and runs in sign-off at every corner.
The brown-out testbench (`tb/brownout.sp`) dips VDD to 0.8 V for 2 us, once in
a program pulse and once between two pulses, and runs at fs and sf. The rows
are the project's own. The power-up figures below are from the run `signoff
sim signoff/numelt.toml powerup --corner C` at each of the six corners and the
brown-out figures from `signoff sim signoff/numelt.toml brownout --corner
fs,sf`, on the schematic of this tree.

| Row | Limit | tt | ss | ff | sf | fs | slow_hot |
|---|---|---|---|---|---|---|---|
| powerup_link | at most 1 uA | 0.727 | 0.898 | 0.783 | 0.885 | 0.610 | 0.688 |
| powerup_opened | 0 links | 0 | 0 | 0 | 0 | 0 | 0 |
| powerup_fsource | at most 20 mV | 0.150 | 0.181 | 0.132 | 0.294 | 0.118 | 0.089 |
| powerup_fsource_vddh | at most 20 mV | 0.0058 | 0.0052 | 0.0061 | 0.0046 | 0.0069 | 0.0083 |
| powerup_fsource_settle | at most 1 us | 0 | 0 | 0 | 0 | 0 | 0 |
| powerup_vdd_good | 0.85 to 1.0 V | 0.952 | 0.981 | 0.931 | 0.977 | 0.916 | 0.925 |
| powerup_safe_hold | at most 1 us | 0.044 | 0.101 | 0.029 | 0.104 | 0.037 | 0.041 |
| brownout_unselected | at most 1 uA | | | | 0.823 | 0.715 | |
| brownout_overlap | at most 100 uA | | | | 0.384 | 6.56 | |

vdd_monitor compares VDD against an npn13G2 base-emitter voltage with a PTAT
term (a bandgap comparison of two HBT groups, 1:8, with equal rhigh units),
biased only while ARM is high, and releases SAFE_H 0.03 to 0.10 us after VDD
reaches 1.0 V. In its block testbench (`tb/vdd_monitor_block.sp`, run
`signoff sim tb/blocks.toml vdd_monitor_block --corner tt,ss,ff,sf,fs`) the
rising trip lies between 0.906 and 0.957 V and the falling trip between 0.884
and 0.940 V over the five corners at -40, 27 and 85 C, with 15.6 to 23.0 mV
of hysteresis; it draws 4 to 20 uA from VDD and 0.5 to 1.2 uA from VDDH while
armed, and 0.2 to 9.6 nA from VDD with ARM low. In ten fixed-seed mismatch
samples at each of the five corners (`signoff sim tb/blocks.toml
vdd_monitor_block --corner CORNER --samples 10`), 48 of the 50 runs ran
through with every trip between 0.853 and 0.966 V; one sample at tt and one at
ff stopped with "timestep too small" in an npn13G2 of the detector. The slices' select inputs pass
a select shifter that, once SAFE_H has acted, follows the select again only
after seeing it low, so a select left high by logic that came up at random
does not raise a program gate when SAFE_H releases. The largest link current
of the power-up comes from the 0.2 us VDDH ramp itself, through the
capacitance of FSOURCE and the program gates while VDDH is below about 1 V.
In the brown-out testbench the dip raises SAFE_H, which ends the pulse
through the FS_EN interlock, and no link opens in either run.

Both testbenches use gear with trtol=1 and KLU. With ngspice's default trtol
of 7 the 20 us power-up ramp stopped with "timestep too small" at three
corners, at points that moved with any small change of the two blocks, and
KLU replaces the default sparse solver, whose ordering at -40 C made every
run several times slower. The whole deck's operating point at sf, with the
supplies up, fails in every method except ngspice's transient operating point
with the supplies ramped, which the brown-out, modes and program testbenches
therefore use. The architecture's aim of under 2 CPU minutes a run is not
met: a power-up run (both ramps) took 145 to 157 s of wall time, and a
brown-out run (both dips) about 7 minutes at fs and 9 minutes at sf, in the
runs that gave the figures above, on a machine running eight to ten
simulations at once.

The modes testbench (`tb/modes.sp`) runs the logic, power_gate, vdd_monitor,
fsource and one bit pair through a TR 11 read, a reset in a pulse, RD as a
pulse ends, a PGM on the first cycle after BUSY falls, and a pulse on an open
link. It runs by hand with `signoff sim tb/macro.toml modes --corner fs,sf`.
With the repaired blocks it did not give figures: with the default solver it
stopped with "timestep too small" at 0.377 us at fs, in an npn13G2 of
vdd_monitor, and at the operating point at sf; with KLU and the ramped
transient operating point neither run had finished after 70 minutes, on a
machine running eight to ten simulations, nor in a second pair of runs
stopped after 108 CPU minutes each. Before the repairs it gave, at fs,
0 errors, 50.4 mV of FSOURCE at the LOAD rise after the reset (limit 20 mV),
an FSOURCE settle of 0.79 us and 1.23 uA in an unselected link (limit 1 uA).
The modes rows stay pending.

With one pulse on an intact link at VDDH 3.0 V and the link model's default
opening of 200 ns, the largest current in an unselected link in the program
runs is 0.275 to 0.379 uA over the six corners. The figure rests on that
opening time. In the link-opening sweep at tt (`make opening-sweep`) a 20 ns
opening fails the 1 uA limit at 1.70 uA, and the row holds for openings of
50 ns or more (0.67 uA at 50 ns). Every row stays open in `signoff/pending`
until it is met at every corner of the configuration (and, for load_mismatch,
in ten mismatch samples), so the sign-off verdict is `SIGNOFF OPEN`, not
`SIGNOFF PASS`.

The whole-macro testbenches start asleep from steady supplies, with the
macro's state preset by `.ic`, because the operating point with VDD_SW up does
not converge and the supply ramp is the power-up testbench's subject. They use
gear integration with a 0.3 ns step limit. The kit's PSP model is compiled
Verilog-A with no Newton voltage limiting, and at a switching event a Newton
iteration can run away to NaN, after which ngspice cannot recover and stops
with "timestep too small". At tt the function testbench stopped at 0.82 us with
a 0.2 ns limit, at 1.92 us with 0.4 ns and at 3.12 us with 0.5 ns (the 0.2 and
0.5 ns runs with an earlier version that ended at 5 us), and ran through with
0.3 ns. Which settings run through is therefore a matter of
where the time points fall, not of a margin, and a change to any block can
move it. The trace is in the Design failures document.

CI runs six program runs and six power-up runs (the five locked corners and
slow_hot) and the two brown-out runs; the function testbench is out of CI, as
above. The last `.ci/run` on a clean clone of commit aae0017, with the shared
lock beside it and an empty HOME, took 6 min 18 s of wall time on eight cores
and 2117 CPU seconds (35 CPU minutes, against the 200 CPU minutes that CI may
use), with 2121 s of ngspice wall time: program 1223 s for six runs, powerup
541 s for six and brownout 357 s for two. The lock check passed, and the last
line was `SIGNOFF OPEN`; its figures are those of the tables above. It was not
repeated on two cores, because the total is far below the budget; the last
two-core run (`taskset -c 0,1`, commit ba5af42, five program and five power-up
runs) took 25 min 55 s and 2919 CPU seconds. signoff notes that the program
testbench's operating point came from ngspice's transient fallback (the
supplies ramped over 2 us, which the testbench sets because the operating
point with KLU fails), so a node could be unsettled at its start; FS_EN rises
0.3 us into the run.

At the other corners the whole-macro testbenches are much slower. Run by hand,
the function testbench at ss had not finished after 100 CPU minutes, and the
load testbench at ss not after 45. The load testbench at ff ran through in
about 21 CPU minutes with 0 bit errors, 77.4 uA of load current, a load time
of 0.572 us and 112.6 nA of standby (`signoff sim tb/macro.toml load --corner ff`).

The blocks were also simulated alone in their own testbenches. Those runs are
not part of sign-off, and their figures, with the corners at which they were
run, are in the Numelt datasheet.


## Using it

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice,
Yosys with its built-in SystemVerilog reader, Icarus Verilog, Tcl and GNU make.
The sign-off command `signoff` must be installed on the machine. It is the
tool that judges the design, and the project needs it. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending` with its reason.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | synthesises the logic, writes its transistor netlist and runs the function testbench at the typical corner (`CORNER=ss` and so on for others), which prints the word it wrote and the word it read (over 110 CPU minutes at tt) |
| `make test` | runs the project's script tests and then `signoff run` on every configuration in `signoff/`, and prints the pending list and each bench's run time |

`.ci/run` installs the Debian packages it uses and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE on the kit's devices |
| `rtl/numelt_ctrl.sv` | the load sequencer, program decode and interlocks |
| `scripts/` | synthesis (Yosys), the Tcl netlist writer and the run-time report |
| `tb/` | ngspice testbenches, the link model and the Icarus testbench of the logic |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and failures |
| `tests/` | tests of the project's own scripts, with their cases |
