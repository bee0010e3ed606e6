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

Figures come from the schematic (no block is drawn yet) and from the sign-off
run `signoff run signoff/numelt.toml`, testbench `program`, which writes bit 3
with one pulse at VDDH 3.0 V. The full table that a run writes is
`build/signoff/numelt/spec/table.md`.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| program_rise | at most 0.5 us | 0.351 | 0.36 | 0.328 | 0.327 | 0.438 |
| program_hold | at least 12 mA | 15.2 | 15.4 | 15.1 | 15.4 | 15.1 |
| program_peak | at most 1.3 | 1.002 | 1.002 | 1.002 | 1.002 | 1.002 |
| program_overlap | at most 100 uA | 0.154 | 0.00232 | 1.78 | 0.0114 | 0.868 |

The unselected-link figure of the same runs (largest current in any other link
over the pulse, VDDH 3.0 V) is 0.451 to 0.789 uA. The locked row on it,
safety_unselected, is judged at each corner's own VDDH by the function
testbench and is still open.

The load, test-read and function rows have no figures yet, because the
whole-macro testbenches (`tb/function.sp`, `tb/load.sp`, `tb/test_read.sp`,
configuration `tb/macro.toml`) do not run through in ngspice. The cause was
traced to the kit's PSP model, whose compiled Verilog-A has no Newton voltage
limiting. At a switching event a Newton iteration can run away to NaN, and
ngspice then restarts every shorter step from that NaN iterate, so the run ends
with "timestep too small". The trace is in the Design failures document.

CLK reaches the logic through a gate in the always-on domain that opens only
once VDD_SW is up. The whole-macro testbenches start asleep from steady
supplies with the macro's state preset by `.ic`, because the operating point
with VDD_SW up does not converge and the supply ramp is the power-up bench's
subject. They use gear integration, because trapezoidal integration rings on
the logic's internal nodes, and a 0.5 ns step limit, because longer steps
during the VDD_SW ramp of a wake let the Newton iteration run away. With these
settings the function testbench wakes by PGM and opens the link of bit 3, then
stops at 3.12 us of its 5 us at tt after 2594 CPU s (run
`signoff sim tb/macro.toml function --corner tt`, about seven Newton iterations
a time point). At that cost a run takes over an hour of CPU a corner, so the
function testbench runs at the typical corner alone unless its `every_corner`
parameter is set, and no whole-macro testbench is in CI yet. Those rows,
`function_typical` among them, stand in `signoff/pending` with every part not
built yet, so the sign-off verdict is `SIGNOFF OPEN`, not `SIGNOFF PASS`.

CI runs the five program runs. The last `.ci/run` on a clean clone, limited to
two cores, took 16 minutes, with 1904 s of ngspice time in all (the slowest run,
ss, 964 s).

The blocks were also simulated alone in their own testbenches. Those runs are
not part of sign-off, and their figures, with the corners at which they were
run, are in `doc/datasheet.rst`.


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
| `make` | synthesises the logic, writes its transistor netlist and runs the function testbench at the typical corner (`CORNER=ss` and so on for others), which prints the word it wrote and the word it read. The testbench still stops before the reload, as the results section says |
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
