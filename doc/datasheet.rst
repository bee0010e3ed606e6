Numelt datasheet
================

Numelt stores 16 trim bits in 32 silicided poly links of the kit (rsil, 0.5 um
by 2 um, about 45 ohm intact). A bit is written by blowing the left link for 1
or the right link for 0, from VDDH through the FSOURCE rail. The macro reads a
bit by comparing the two links of its pair, so it needs no reference for a
normal read. An unprogrammed bit, with both links intact, has no defined read
value.

All figures below are from schematics (nothing is drawn yet) and name the
testbench that printed them. Block testbench figures come from runs of the
block alone, which sign-off does not judge.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VDDH, VSS
     - supply
     -
     - 1.08 to 1.32 V and 3.0 to 3.6 V
   * - CLK
     - in
     - VDD
     - 20 MHz. Keep it running for one cycle after BUSY falls, so the logic can go to sleep. The macro passes CLK to its logic only while the switched supply is up.
   * - RST_N
     - in
     - VDD
     - Low forces DOUT to the per-bit default and VALID low. Its release starts a load.
   * - RD
     - in
     - VDD
     - A rising edge starts a reload. DOUT keeps its value until the new strobe. Ignored while BUSY.
   * - TR[1:0]
     - in
     - VDD
     - With RD, 01 puts the 10 kohm reference in place of the right half and 10 in place of the left. 11 is refused.
   * - PGM
     - in
     - VDD
     - A rising edge with VALID high, BUSY low and TR 00 blows the bit at ADDR with DIN. The pulse lasts while PGM is high, up to 20 us.
   * - ADDR[3:0], DIN
     - in
     - VDD
     - Sampled when the request is taken. Hold them, and TR, steady from the rising edge of RD or PGM until BUSY falls.
   * - DEF[15:0]
     - in (tie)
     - VDD
     - Per-bit value of DOUT during reset.
   * - DOUT[15:0]
     - out
     - VDD
     - Loaded bits.
   * - BUSY, VALID
     - out
     - VDD
     - A load or program is under way. DOUT holds loaded data.

A rising edge of RD or PGM is captured in the always-on domain, so one edge
gives exactly one operation, and a pin held high gives no second one.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Supply
   * - FSOURCE switch, non-overlap generator, slope-limited gate drives, pull-up clamp, pulse latch and FSOURCE-low detector
     - spice/fsource.sp
     - VDD, VDDH
   * - VDD-good detector (bandgap comparison on two npn13G2 groups), ARM shifter and SAFE_H driver
     - spice/vdd_monitor.sp
     - VDD, VDDH
   * - Level shifter with safe force
     - spice/level_shifter.sp
     - VDD, VDDH
   * - Select shifter: level shifter with a release latch, for the program gates
     - spice/select_shifter.sp
     - VDD, VDDH
   * - Bit slice (program NMOS, read clamps, loads, sense flip-flop)
     - spice/bit_slice.sp
     - all
   * - Referenced loads, isolation and 10 kohm reference
     - spice/load_ref.sp
     - VDD_SW
   * - StrongARM latch and DOUT latch
     - spice/sense_ff.sp
     - VDD_SW, VDD
   * - Header, wake and request latches, VALID latch, clamps
     - spice/power_gate.sp
     - VDD
   * - Load sequencer and program control, 29 flip-flops, 1704 transistors
     - rtl/numelt_ctrl.sv
     - VDD_SW

Power-up and brown-out
----------------------

SAFE_H from vdd_monitor forces every level shifter to its safe output while
VDD is below the detector's trip, and the slices' select shifters follow a
select again only after seeing it low, so flip-flops that come up at random
cannot start a pulse. The figures are from the schematic, in the runs
``signoff sim signoff/numelt.toml powerup --corner C`` at the five locked
corners and at slow_hot (ss at 85 C), ``signoff sim signoff/numelt.toml
brownout --corner fs,sf`` (VDDH 3.6 V in the power-up runs) and ``signoff sim
tb/blocks.toml vdd_monitor_block --corner tt,ss,ff,sf,fs`` for the detector
alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Corners run
   * - VDD at the SAFE_H release, 20 us ramp
     - 0.85 to 1.0 V
     - 0.916 to 0.981 V
   * - SAFE_H held past VDD reaching 1.0 V
     - at most 1 us
     - 0.03 to 0.10 us
   * - Largest link current in a power-up with the logic preset to program
     - at most 1 uA
     - 0.61 to 0.90 uA
   * - Detector trip, rising and falling, -40 to 85 C
     - 0.85 to 1.0 V
     - 0.906 to 0.957 V and 0.884 to 0.940 V
   * - Detector hysteresis
     - 
     - 15.6 to 23.0 mV
   * - Largest unselected link current, VDD dip to 0.8 V for 2 us (fs, sf)
     - at most 1 uA
     - 0.72 and 0.82 uA
   * - Detector current from VDD with ARM low, -40 to 85 C
     - 
     - 0.2 to 9.6 nA

Whole macro at the typical corner
---------------------------------

The whole-macro testbenches simulate every block and the logic netlist as
transistors, with 32 link models, the package on VDDH and a kit buffer on
every input. Each run cost 27 to 92 CPU minutes before vdd_monitor, the
fsource repairs and the select shifters were in the macro, and the figures
below are from those runs. With them the function testbench's run at tt
passed its 110-minute limit, so no whole-macro testbench is in CI now; they
run by hand from tb/macro.toml.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Testbench and run
   * - Errors after PGM writes bit 3 and RD reloads 0xA5CB
     - 0
     - ``function``, ``signoff run signoff/numelt.toml``
   * - VDD_SW as PGM and RD wake the macro (mV)
     - 0.14 and 0.35
     - ``function``, same run
   * - FSOURCE at the far slice during the reload (mV)
     - 9.56
     - ``function``, same run
   * - Largest current in an unselected link during the pulse (uA)
     - 0.66
     - ``function``, same run, VDDH 3.3 V
   * - Highest voltage on an lv terminal that an hv device can lift (V). This covers those nodes only, not every sg13_lv device. The row safety_lv fails at the fast corner, where edges of the power-on load take some lv terminals past 1.45 V for a fraction of a nanosecond.
     - 1.225
     - ``function``, same run
   * - Pull-up and pull-down overlap at VDDH 3.3 V (uA)
     - 0.41
     - ``function``, same run
   * - Power-on load errors, 2 kohm and 1 kohm blown links
     - 0 and 0
     - ``load``, ``signoff sim tb/macro.toml load --corner tt``
   * - Reset release to VALID (us)
     - 0.573
     - ``load``, same run
   * - Largest link current during the load (uA)
     - 58.6
     - ``load``, same run
   * - Standby with CLK stopped (nA)
     - 8.67
     - ``load``, same run
   * - Test-read errors at 6 kohm (TR 01) and 16 kohm (TR 10)
     - 0 and 0
     - ``test_read``, ``signoff sim tb/macro.toml test_read --corner tt``

Program
-------

FSOURCE rises at a limited slope, so the peak VDDH current stays within 0.3%
of the settled link current at every corner. The pull-up is an hv PMOS of 500
um by 0.5 um and the pull-down an hv NMOS of 400 um by 0.6 um, each with a 3
pF MIM Miller capacitor. At the strobe the pull-down gate is stepped down to
its threshold and then discharged slowly, so that it does not kick an FSOURCE
that no link holds. Once the pull-down is sensed off, the pull-up gate is
pulled from VDDH under a current limit, which with the Miller capacitor sets
the slope of FSOURCE. The pull-up gate is not stepped to its threshold first,
because a faster pull-up gate kicks FSOURCE when the selected link is open.
Note that an hv gate sees up to 3.6 V at the top of the VDDH range, 0.3 V
above the kit's 3.3 V rating at 27 C.

The strobe is FS_EN rising at the input of fsource, and program_rise is timed
from its crossing of half of VDD, not from PGM. The logic raises FS_EN on the
eighth rising CLK edge after a PGM edge has woken it (the sixth if it is
already awake, counted in an Icarus run of the logic's testbench). Timed
from PGM, the rise is therefore longer by about 0.4 us at 20 MHz, plus the
wake.

The figures below are from the schematic, testbench ``program`` (bit 3 left
written with one pulse at VDDH 3.0 V, 32 link models, the package on VDDH),
each column the run ``signoff sim signoff/numelt.toml program --corner C``.
slow_hot is ss transistors and passives at 85 C and VDD 1.08 V, a corner of
the sign-off configuration beside the five locked ones.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - slow_hot
   * - FS_EN to 15 mA in the selected link (us)
     - at most 0.5
     - 0.317
     - 0.331
     - 0.292
     - 0.300
     - 0.397
     - 0.471
   * - Least link current from 15 mA until it opens (mA)
     - at least 12
     - 15.2
     - 15.1
     - 15.2
     - 15.4
     - 15.0
     - 15.2
   * - Peak VDDH current over settled link current
     - at most 1.3
     - 1.002
     - 1.002
     - 1.003
     - 1.002
     - 1.002
     - 1.002
   * - FSOURCE rising slope, 10 to 90 % (V/us)
     -
     - 6.08
     - 5.33
     - 6.98
     - 5.87
     - 5.41
     - 4.92
   * - Largest current in an unselected link (uA)
     - at most 1
     - 0.372
     - 0.347
     - 0.379
     - 0.351
     - 0.275
     - 0.290

The unselected-link figures hold for the link model's default opening of 200
ns. The link-opening sweep at tt (``make opening-sweep``, the same testbench
with the opening time changed) fails with a 20 ns opening, at 1.70 uA, and
holds for openings of 50 ns or more (0.67 uA at 50 ns), because an opening
link lifts FSOURCE by its current times the pull-up and package resistance. A
repeat pulse on a blown link moves FSOURCE about 1.6 times as fast (11.2
against 6.8 V/us at tt in the fsource block testbench, ``signoff sim
tb/blocks.toml fsource_block --corner tt``) and gave 1.25 to 2.3 uA in an
earlier two-pulse version of the program testbench, so that case is still
above the 1 uA limit. It has moved to the modes testbench, which gave 1.23 uA
at fs before the fsource repairs (``signoff sim tb/macro.toml modes --corner
fs``).

Read
----

Block testbench ``tb/bit_slice_block.sp`` (one slice, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Bit-line differential at the strobe, 2 kohm (mV)
     - 96.6
     - 101.9
     - 110.4
     - 100.4
     - 83.1
   * - Same, 1 kohm (mV)
     - 46.1
     - 45.4
     - 53.2
     - 45.8
     - 39.5
   * - Read current, one half (uA)
     - 40.6
     - 32.8
     - 49.4
     - 35.1
     - 33.1
   * - Test-read current (uA)
     - 12.5
     - 9.3
     - 15.8
     - 10.0
     - 10.5
   * - Largest bit-line voltage (V)
     - 0.30
     - 0.24
     - 0.37
     - 0.26
     - 0.26

Every case (2 kohm and 1 kohm both ways, 6 and 16 kohm in both test modes)
read correctly at every corner, and in a 10-sample mismatch run at tt. The
sense offset sigma from a 10-sample staircase run of a scratch testbench,
which is not kept in the tree, is 3.7 mV.

Standby
-------

The logic, the StrongARM stages and the loads sit on VDD_SW behind an hv PMOS
header that switches off after VALID. The block testbench of power_gate and the logic
(``tb/power_gate_block.sp``) gives 0.13 nA at tt and 19.2 nA at ff, most of it
the header (``signoff sim tb/blocks.toml power_gate_block --corner tt`` and
``--corner ff``). The fsource block testbench gives 0.29 nA at tt
(0.12 nA from VDDH, 0.17 nA from VDD) and 14.8 nA at ff, 3.6 V (10.3 and
4.5 nA), for fsource alone without the VDD-good detector. The whole-macro load testbench gives 8.67 nA at tt, 1.09 nA from VDD
and 7.57 nA from VDDH, averaged from 1.7 to 2 us with CLK stopped (run
``signoff sim tb/macro.toml load --corner tt``). At ff, 85 C it gives
112.6 nA, 76.4 nA from VDD and 36.1 nA from VDDH (run
``signoff sim tb/macro.toml load --corner ff``).
