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
run `signoff run signoff/numelt.toml`, testbench `program`. The first four
rows are at VDDH 3.0 V. program_unselected, the project's own row over a
program and a repeat pulse on a blown link, is at each corner's own VDDH and is
missed at every corner. The full table that a run writes is
`build/signoff/numelt/spec/table.md`.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| program_rise | at most 0.5 us | 0.351 | 0.36 | 0.328 | 0.327 | 0.438 |
| program_hold | at least 12 mA | 15.1 | 15.2 | 15 | 15.4 | 15.1 |
| program_peak | at most 1.3 | 1.002 | 1.002 | 1.002 | 1.002 | 1.002 |
| program_overlap | at most 100 uA | 0.161 | 0.00246 | 1.84 | 0.0114 | 0.818 |
| program_unselected | at most 1 uA | 1.25 | 1.77 | 1.3 | 2.3 | 1.5 |

The figures of the load, test-read and function rows are missing because the
whole-macro testbenches (`tb/function.sp`, `tb/load.sp`, `tb/test_read.sp`,
configuration `tb/macro.toml`) do not run through in ngspice yet. They stop
with "timestep too small" a few clock edges after reset release. Those rows,
`function_typical` among them, stand in `signoff/pending` with every part not
built yet, so the sign-off verdict is `SIGNOFF OPEN`, not `SIGNOFF PASS`.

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
| `make` | synthesises the logic, writes its transistor netlist and runs the function testbench at the typical corner (`CORNER=ss` and so on for others), which prints the word it wrote and the word it read. The testbench still stops early, as the results section says |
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
