Design failures
===============

Each entry is a failure met while the design was simulated, with its cause
and the change that fixed it. The bench and corner name the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block and run
     - Failure and cause
     - Fix
   * - fsource, block testbench, tt
     - The VDD-good detector drew 0.1 uA. The bodies of its stacked hv PMOS diodes were tied to their drains, which forward-biased the well junctions.
     - Each diode's body goes to its own source.
   * - fsource, block testbench, tt
     - The detector output latched "VDD bad" with VDD at 1.08 V. Its NMOS source sat on the lifted sense-source node, so its own current held that node up.
     - The source goes to ground through a long device.
   * - fsource, block testbench, tt
     - FSOURCE rose at only 1.9 V/us. A plain resistor sank the pull-up gate, its current fell as the gate fell, and with a resistive sink there is no Miller plateau.
     - A constant-current mirror sinks the gate, and the pull-up was widened to 500 um so that it needs less overdrive.
   * - fsource, block testbench, tt
     - The pull-down gate floated and the Miller capacitor pulled it to -0.6 V, because its off device was switched by the enable rather than by the fall signal.
     - The off device is switched by the fall signal.
   * - fsource, block testbench, tt
     - An unselected link passed 8.6 uA when the pull-up gate was snapped to VDDH as soon as it was sensed off, with FSOURCE still at 0.13 V.
     - The keeper was removed, so the gate finishes its ramp under the current limit.
   * - fsource, block testbench, tt
     - Fast edges of the hv logic rang the 3 nH package by 10 mV within a nanosecond, which put 4 to 5 uA into an unselected link.
     - The hv logic runs from a quiet rail (5 kohm and 2 pF), with a 10 pF MIM decoupling capacitor on VDDH and slower driver edges.
   * - fsource, block testbench, tt
     - With the selected link open, a fast pull-down turn-off kicked FSOURCE negative through the Miller capacitor and gave 2.6 uA in an unselected link.
     - The pull-down gate falls fast only to its threshold and slowly below it.
   * - level_shifter, block testbench, tt
     - The internal node charged slowly and leaked about 0.4 nA, falling only as 1/t, because the series device that opens the input path under SAFE_H sat on the drain side.
     - The series device was moved to the source side, and the shifter now leaks 0.4 pA at tt.
   * - link model, fsource block testbench
     - The operating point failed or settled with intact links shown as open. The model's two integrators had a second DC solution with the link open.
     - Both integrators carry no current at time 0, so the intact state is the only DC solution.
   * - bit_slice, block testbench, sf
     - Load leakage charged the idle, floating bit lines and their capacitors to 0.68 V, and when LOAD rose they dumped a 120 uA spike into the intact link.
     - NMOS pull-downs hold the bit lines at ground while LOAD is low.
   * - sense_ff, block testbench, ff
     - The sense pair kicked the bit lines by about 0.37 V at the strobe and sent 345 uA spikes into the links.
     - A 300 fF MIM capacitor on each bit line, a 1 um tail and a 4 um2 input pair.
   * - bit_slice, block testbench, sf
     - A 10 um clamp with a 4 um isolation switch gave about 115 fF on the fuse node near 0.5 V, so an unselected link passed 1.38 uA at 12 V/us.
     - A 4.5 um clamp and 1 um switches bring the worst point to about 78 fF.
   * - bit_slice, block testbench, fs
     - An 80 um program NMOS gave 36.6 ohm at fs, 85 C, over the 35 ohm budget.
     - Widened to 90 um in 18 fingers, 31.7 ohm.
   * - load_ref, block testbench, all corners
     - A reference of VDD minus a gate-source voltage over rppd spread the read current 1.76 to 2.1 times over the corners, against 30 to 50 uA.
     - The difference of the hv and lv NMOS thresholds is placed across the rppd, which spreads 1.5 times.
   * - sense_ff, offset testbench, tt
     - Doubling the latch devices raised the offset sigma from about 3.3 to 6.9 mV, because with inputs near ground the PMOS pair gives little gain before the latch.
     - The 2 um latch was kept.
   * - sense_ff, offset testbench, tt
     - With ngspice's default reltol of 1e-3 the offset staircase gave non-monotone decisions that looked like 7 mV of offset.
     - Offset runs use reltol 1e-6. The benches use 1e-4 and resolve differentials of 40 mV or more.
   * - whole macro and program testbenches, tt
     - Every run stopped with "timestep too small" at the node between the package resistor and inductor, at the first fast current step on VDDH. The trouble came from gear integration with the 3 nH package inductor, because runs with the inductor replaced by a resistor, or with trapezoidal integration, went through.
     - The benches use trapezoidal integration (the ngspice default) with reltol 1e-4.
   * - numelt_ctrl, Icarus testbench
     - SAE decoded from the counter glitched on the carries from 13 to 14 and from 15 to 16.
     - SAE has its own register.
   * - numelt_ctrl, Icarus testbench
     - An acknowledge could clear a request while SLEEP was still high, and power_gate would then cut VDD_SW with the request lost.
     - Acknowledges are issued only after SLEEP has been low for a cycle.
   * - numelt_ctrl, Icarus testbench
     - The address loaded on the same edge as the select enable could glitch a SEL line.
     - The address and data are latched a cycle before SEL rises.
   * - power_gate, block testbench, ff
     - lv kit cells in the always-on gates would have used about a third of the standby allowed at ff, 85 C.
     - The always-on gates are hv transistors.
   * - power_gate, block testbench, ss
     - The first ARM delay (rhigh 60 um) was 89 ns at ss.
     - 40 um of rhigh gives 65 ns.
   * - numelt_ctrl, synthesis
     - The first netlist came to 1966 transistors, most of the macro's simulation cost.
     - A counter that only steps, clears or presets, with decodes on the bits that change in each phase, gives 1704.
   * - power_gate block testbench, tt
     - A maximum step of 5 ns, or gear with the default reltol, stopped with "timestep too small" once the logic switched.
     - The block testbench uses 1 ns steps and reltol 1e-4.
   * - whole macro testbenches (function, load, test_read), every corner tried
     - The operating point at full supply does not converge, and with the supplies ramped the transient stops with "timestep too small" a few clock edges after reset release (tt at 0.16 us), always naming a node of the bench's pin drivers. Runs with trapezoidal, gear and backward-Euler integration, a 1 ns step, itl4 of 100, pad capacitance, the inductor replaced by a resistor, ARM tied high and the slices on VDD all stopped between 0.16 and 0.97 us.
     - See the next entry for the cause, found on the small deck of power_gate and numelt_ctrl.
   * - power_gate and numelt_ctrl small deck, tt (the whole-macro stop in one minute)
     - The stop at 0.161 us was traced in a debug build of the same ngspice release, with prints in its Newton loop, outside the project. At the failing time point the Newton iteration diverges: its first step moves every flip-flop's internal clock node from 0.25 V to -1.3 V, and the next ones reach 7 V, 20 V, 600 V, 3e4 V and 1e49 V before the solution turns to NaN. The kit's PSP model is compiled Verilog-A with no voltage limiting, so nothing bounds a Newton step as ngspice does for its built-in MOS models. ngspice then retries with shorter steps, but the compiled models start each retry from the last iterate rather than from the last accepted time point, so after one NaN every retry fails and the step shrinks to 6e-21 s. The node that the message names is only the first node of the matrix. The first large step comes from trapezoidal ringing on the clock nodes of flip-flops whose VDD_SW was rising through 0.3 to 0.5 V with CLK toggling into them. Tolerances (abstol, vntol, chgtol, gmin, rshunt), KLU, xmu and a 0.5 ns step did not help, and a 0.2 ns step or trtol of 1 ran through at 450 to 750 s for 2 us of logic alone.
     - CLK now reaches the logic through a gate in power_gate's always-on domain that opens with ready, so a resetting or half-powered VDD_SW domain is never clocked, and the whole-macro decks use gear integration, which does not ring. The small deck then runs through 2 us with a 1 or 5 ns step limit. Gear with reltol 1e-3 still stops at 0.16 us.
   * - whole macro function testbench and wake testbench, after the clock gate
     - With the clock gate and gear integration the whole-macro function testbench still stops with "timestep too small" at 0.615 us at tt, during the power-on load, after 10 CPU minutes. The wake testbench (power_gate and numelt_ctrl from a ramped supply) stops at 0.179 us at ss, and started asleep from DC supplies it stops at 0.473 us at sf, after the reset release. Each is the same Newton divergence at a switching event, so gear and the clock gate make it rarer but do not remove it.
     - Open. A cure has to keep every Newton step of the kit's PSP model small at every switching event, at every corner, at a CPU cost that CI can carry. trtol of 1 and a 0.2 ns step limit do that on the small deck but cost three to four times gear's 400 s for 2 us. With gear and trtol of 1 the wake testbench ran through at sf (two strobes, one pulse, VDD_SW at 0.2 mV at the RD wake) in 1954 CPU s, against about 1150 s of wall time a corner for gear alone at tt, ff and fs.
   * - whole macro function testbench, started asleep from steady supplies, tt
     - Started asleep with the supplies steady, the function testbench still stopped with "timestep too small": at 0.27 us with gear and reltol 1e-4, and at 0.105 to 0.118 us, 15 ns after the PGM wake, with reltol 1e-3, chgtol 1e-12, trtol 20, KLU, a 1 ns or 0.5 ns step limit, or 1 fF from every node to ground. A debug build showed the failing point: gear had taken a 1 ns step while VDD_SW rose from 0.2 to 0.54 V, every logic node sat between 0.2 and 0.8 V, and the Newton iterations swung by 0.3 to 0.5 V until the solution turned to NaN. The package inductor played no part (runs without it stopped at the same point), and neither did itl4 (5 and 30 gave the same run). A 0.2 ns step limit passed the wake but stopped at 0.37 us with chgtol 1e-12 and at 0.82 us with default tolerances.
     - The whole-macro decks now start asleep from steady supplies with the state preset by .ic, which leaves the supply ramp to the power-up bench, and use gear. With a 0.5 ns step limit the function testbench woke by PGM, programmed bit 3 (the link opened at 2.95 us) and stopped at 3.12 us, on a clock edge, after 2594 CPU s, with about seven Newton iterations a time point. See the next entry for the step limit that ran through.
   * - whole macro function testbench, step limit, tt
     - The step limit decides whether the function testbench runs through, and not monotonically. With gear it stopped with "timestep too small" at 0.82 us with a 0.2 ns limit, at 1.92 us with 0.4 ns (1799 CPU s) and at 3.12 us with 0.5 ns, and ran through with 0.3 ns, twice (4591 CPU s for 5 us, and 5051 CPU s for the 5.3 us of the present testbench). With the 0.3 ns limit, reltol 1e-3 stopped at 0.35 us, and KLU made no progress past 0.12 us in 36 minutes.
     - The function, load and test-read testbenches use gear with a 0.3 ns step limit, under which all three ran through at tt (load 1625 CPU s, test-read 2181 CPU s). The function testbench is in CI at tt alone. The first version read DOUT at 4.95 us, before its reload had ended and BUSY had fallen. The testbench now starts the reload at 4.9 us, once VDD_SW has drained, and reads DOUT at 5.78 us.
   * - whole macro function and load testbenches, ss
     - At ss, -40 C, 1.08 V the function testbench simulated 0.15 us in its first 51 CPU minutes and had not finished after 100, and the load testbench had not finished after 45, against 1625 CPU s for the whole load testbench at tt and about 1280 s at ff.
     - Open. The cause of the slow start from the asleep state at ss is not found yet.
   * - fsource, powerup testbench, every corner
     - Once VDD is up, the VDD-good detector's sense node is pulled down by only a few nA against its start capacitor, so SAFE_H stays high 7.3 us (ff) to over 300 us (ss, sf) and releases only at full VDD.
     - Open. The detector is being redesigned to trip between 0.85 and 1.0 V with hysteresis and no hold.
   * - fsource, powerup testbench, every corner
     - A 0.2 us VDDH ramp lifts FSOURCE to about 2.4 V while VDD is still 0, and the fuse nodes pass 2.5 to 3.5 uA through the unselected links. FSOURCE is back under 20 mV well within 1 us of VDDH reaching 3.0 V.
     - Open. The 20 us ramp gives 0.24 to 0.38 uA.
   * - powerup testbench, tt
     - The SAFE_H release after the 20 us ramp stopped with "timestep too small" at the package node.
     - A 100 ns step limit, under which the testbench runs through at every corner in about one CPU minute a corner. An rshunt of 1e12 also ran through, but it adds 1 pA per volt on every node, next to a detector whose sense node moves on a few nA, so the testbench does not use it.
   * - powerup testbench, ss
     - The VDDH ramp lifts the output of the unpowered FS_EN buffer above 0.4 V, which the first FS_EN-fall measure took for the fall.
     - The measure looks for the FS_EN fall only after VDD starts to rise.
   * - fsource, brownout testbench, tt, fs and sf
     - A 2 us VDD dip to 0.8 V in a pulse never raises SAFE_H, so the pulse carries on and the link opens in the dip. Ending that pulse on the opened link then bounces FSOURCE between 0.1 and 2.1 V, with 11 to 15 uA in an unselected link and 118 to 210 uA of overlap.
     - Open. It is the missing FSOURCE return without link current (design review R11 and S3), and the dip case of SAFE_H waits for the new detector.
   * - modes testbench, tt, 5 ns step limit
     - The run stopped with "timestep too small" at the package node at 1.37 us, as FSOURCE rose in the first pulse.
     - A 0.5 ns step limit, under which the testbench runs through at fs (a 0.3 ns run gave the same figures within 0.5 %).
   * - modes testbench, sf
     - With a 0.5 ns step limit the run stopped with "timestep too small" at 0.27 us, in the first wake, and with 0.3 ns at 1.07 us, 0.15 us after FS_EN rose (13.5 CPU minutes). A run with KLU and 0.5 ns passed 1.07 us but was ended unfinished after 31 CPU minutes, and a second one had not finished when the testbench's 70-minute limit ended it (``signoff sim`` with the deck set to gear and KLU).
     - Open. At sf SAFE_H starts at 3.6 V from the operating point, and presetting the VDD-good detector with .ic is the next thing to try.
   * - fsource, modes testbench, fs
     - After a reset in a pulse, FSOURCE was 50.4 mV at the LOAD rise, because FS_LOW trips near 0.5 V and LOAD follows a cycle later. An unselected link passed 1.23 uA.
     - Open. FS_LOW must assert only with FSOURCE within a few tens of mV of ground (design review R12).
   * - power_gate, block testbench, crossings slow_cold (ss, -40 C, 1.08 V) and rc_high_ff (ff, -40 C, 1.08 V)
     - The run stopped with "timestep too small" at 0.629 us (slow_cold) and 0.577 us (rc_high_ff), each on a rising edge of CLK_SW. At slow_cold CLK_SW rose in 4.6 ns (10 to 90 %) and fell in 2.0 ns, against the kit cells' largest transition of 2.5 ns (20 to 80 %), because the hv clock driver (6 um PMOS) has only about 0.2 V of overdrive at 1.08 V and -40 C. KLU alone gave the same stop at slow_cold.
     - The clock driver is 16 um by 6 um and its gate 3 um, which gives 1.9 ns and 1.45 ns edges at slow_cold. rc_high_ff then runs through, and the testbench uses KLU, which cut the time to the first stop at slow_cold from 20 to under 4 CPU minutes.
   * - power_gate, block testbench, crossing slow_cold, after the clock driver change
     - The run stops with "timestep too small" at 3.485 us, as SLEEP clears the wake latch after the reload and PRST_N falls while VDD_SW is still up. With a 0.3 ns step limit it stopped earlier, at 1.028 us, near the end of the power-on load. This is the Newton divergence of the kit's PSP model at a switching event of the logic, which the locked ss corner meets as well, because the testbench does not use VDDH.
     - Open. The figures of the first 3.4 us (power-on load, first sleep, RD wake and reload) are not printed, because the testbench measures only at its end.
   * - power_gate, block testbench, crossing rc_high_ff
     - VALID came up high from the operating point, before the first reset, and the load time was measured from that rise as -370 ns.
     - The testbench takes VALID and SLEEP only after the reset release.
   * - bit_slice, block testbench, crossings fast_hot_low and rc_low_ss (res and cap at their low corner)
     - The test-read differential at the strobe was 43.7 and 42.3 mV, under the 50 mV of the normal read's margin rule (49.5 mV at the locked ff corner). The 10 kohm rppd reference falls to about 9 kohm at the low resistance corner, while the blown-link model keeps its set resistance, so the 6 kohm case keeps about 3 kohm of the test current's swing. Every test read still decided right.
     - None. The rule binds the normal read, and the test-read margin is printed as a stretch row of the crossings configuration.
