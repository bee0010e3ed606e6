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
     - The pull-up gate is now clamped to VDDH under SAFE_SLICE (see the rows below). The 20 us ramp gave 0.24 to 0.38 uA.
   * - powerup testbench, tt
     - The SAFE_H release after the 20 us ramp stopped with "timestep too small" at the package node.
     - A 100 ns step limit, under which the testbench runs through at every corner in about one CPU minute a corner. An rshunt of 1e12 also ran through, but it adds 1 pA per volt on every node, next to a detector whose sense node moves on a few nA, so the testbench does not use it.
   * - powerup testbench, ss
     - The VDDH ramp lifts the output of the unpowered FS_EN buffer above 0.4 V, which the first FS_EN-fall measure took for the fall.
     - The measure looks for the FS_EN fall only after VDD starts to rise.
   * - fsource, brownout testbench, tt, fs and sf
     - A 2 us VDD dip to 0.8 V in a pulse never raises SAFE_H, so the pulse carries on and the link opens in the dip. Ending that pulse on the opened link then bounces FSOURCE between 0.1 and 2.1 V, with 11 to 15 uA in an unselected link and 118 to 210 uA of overlap.
     - The pull-up gate clamp returns FSOURCE without link current (see the rows below). The dip case of SAFE_H waits for the new detector.
   * - modes testbench, tt, 5 ns step limit
     - The run stopped with "timestep too small" at the package node at 1.37 us, as FSOURCE rose in the first pulse.
     - A 0.5 ns step limit, under which the testbench runs through at fs (a 0.3 ns run gave the same figures within 0.5 %).
   * - modes testbench, sf
     - With a 0.5 ns step limit the run stopped with "timestep too small" at 0.27 us, in the first wake, and with 0.3 ns at 1.07 us, 0.15 us after FS_EN rose (13.5 CPU minutes). A run with KLU and 0.5 ns passed 1.07 us but was ended unfinished after 31 CPU minutes, and a second one had not finished when the testbench's 70-minute limit ended it (``signoff sim`` with the deck set to gear and KLU).
     - Open. At sf SAFE_H starts at 3.6 V from the operating point, and presetting the VDD-good detector with .ic is the next thing to try.
   * - fsource, modes testbench, fs
     - After a reset in a pulse, FSOURCE was 50.4 mV at the LOAD rise, because FS_LOW trips near 0.5 V and LOAD follows a cycle later. An unselected link passed 1.23 uA.
     - Open. FS_LOW must assert only with FSOURCE within a few tens of mV of ground (design review R12).
   * - vdd_monitor, transient with a 20 us VDD ramp, tt
     - A Brokaw comparator with its bases on VDD and a 70 Mohm rhigh from the emitters to ground never released within 20 us of the ramp. The kit model puts about 1.1 pF on each end of that resistor. With its well on VDD the emitter node followed VDD and held VBE near 0 V, and with the well on VSS the ramp needed about 60 nA of charging current against a 6 nA core.
     - No resistor follows VDD. The trip reference is a static junction stack on VDDH (four small junctions up, three large ones down), and VDD drives only the base of a differential pair against it.
   * - vdd_monitor, settling after a VDDH ramp, tt
     - A static reference of VBE plus 5 nA through 87 Mohm took hundreds of microseconds to settle, because the resistor's end capacitance was charged by the reference current alone.
     - Same change, the junction stack carries no large resistor and settles within tens of microseconds.
   * - vdd_monitor, transient at tt
     - The tail and stack sinks carried up to three times their design current. They were lv NMOS mirrored from a diode at 67 mV of gate voltage, where the drain voltage sets the current.
     - hv NMOS sinks with L of 4 um.
   * - vdd_monitor, transient at -40, 27 and 85 C
     - The trip moved by 130 mV over temperature. The large-junction current came from a 0.2 um NMOS mirrored against a 0.5 um diode, and the narrow-width threshold shift made that ratio depend on temperature.
     - The stack ratio uses unit NMOS devices of one width.
   * - vdd_monitor, transient with a 0.2 us VDD step to 0.8 V, 85 C
     - SAFE_H released at 0.81 V. A capacitor from VDD to the pair's emitter node lifted that node on a rising step, both pair devices turned off for tens of microseconds and the current mirror at x drifted to the good state.
     - The capacitor reaches the emitter node through a junction, so only a falling VDD pulls the node down.
   * - vdd_monitor, settling after a VDDH ramp, -40 C and 27 C
     - With large start-up capacitors the bias overshot and then dropped to about 0.1 nA for 80 us, and with small ones it did not start at -40 C within 150 us.
     - A weak PMOS feeds ua until a copy of the master has charged z, with the capacitors kept small.
   * - vdd_monitor, block testbench, five corners
     - SAFE_H releases 1.1 to 1.9 us after VDD reaches 1.0 V on a 20 us ramp and 1.8 to 3.9 us after a 0.2 us ramp, and rises 1.0 to 1.7 us after VDD crosses the falling trip of a dip to 0.8 V. Nanoamp currents slew the x and y nodes, and the 0.2 us ramp finds the junction stack still settling. At sf and 27 C neither the dip nor the slow falling sweep raised SAFE_H.
     - Open. The bias from VDDH is also 23.7 nA at tt and 27 C, above the 20 nA allocation, and xqb sees 1.9 to 2.0 V collector-emitter.
   * - vdd_monitor, powerup testbench, tt and ss
     - At tt the run stopped with "timestep too small" in xqb at 33.7 us, during the 20 us VDD ramp. SAFE_H released at 0.840 V (ss), 1.099 V (ff) and 0.808 V (sf) on the 20 us ramp and held 7.9 to 15.0 us past VDD reaching 1.0 V, because the junction stack had not settled 1.5 us after the VDDH ramp.
     - Open.
   * - vdd_monitor, block testbench, tt, 10 mismatch samples
     - The rising trip spread from 0.890 to 1.034 V, two samples rose above 1.0 V and one missed its falling trip at one temperature. Each HBT instance has its own 10 % area spread and the stack sums eight single-unit junctions.
     - Open. More units per junction, at the cost of settling time.
   * - vdd_monitor, block testbench, five corners
     - The detector of the rows above ran on nanoamps at all times, so every node behind the kit's rhigh resistors slewed over microseconds, and its bias from VDDH exceeded the standby allocation.
     - The detector is now a bandgap comparison of VDD (npn13G2 bases on VDD, 4 against 32 units, equal rhigh segments) biased at 1 to 3 uA a collector only while ARM is high, so its bias leaves the standby budget. A VDDH node pulled up by about 1 uA and pulled down through an hv cascode with its gate on VDD drives SAFE_H.
   * - vdd_monitor, block testbench, every corner
     - The old testbench stored the top of each supply as a vector named vdd or vddh. ngspice names node vectors by their node, so this replaced the node voltages with a scalar, and the SAFE_H follow, release and brown-out figures that used them afterwards were computed on that scalar.
     - The supply tops are named vdd_top and vddh_top. Vectors that a later run needs are set again after each tran, because a vector made before tran stays in the previous plot.
   * - vdd_monitor, trip sweep with ARM on VDD, tt, 27 C
     - With VDD at 0.5 V the internal good signal rose to VDD. The enable switch, with its gate at 0.5 V, passed almost no current, so the core and the second stage carried leakage only and decide floated low. SAFE_H stayed high only because the hv cascode was still off.
     - A weak always-on PMOS (0.15 um by 80 um, reached through a short device) holds decide high, and ARM low pulls it high at once.
   * - vdd_monitor, block testbench, tt, -40 C
     - On the 20 us ramp SAFE_H released at 1.007 V against a static rising trip of 0.956 V, and a brown-out took 340 ns. The core gives about 3 nA of collector difference per mV of VDD at 0.7 uA, and the compare node carried about 300 fF, most of it the 20 um2 gate of the second stage.
     - Core current doubled (2 um wide segments), second-stage gate cut to 0.5 um2, and the second-stage threshold set near the mirror level. The release on the ramp now comes 15 to 25 mV above the static trip.
   * - vdd_monitor, block testbench, tt, 85 C
     - The rising trip fell to 0.889 V against 0.919 V for the core alone. Q2 saturated before the second stage switched, because the 40 um single-finger lv PMOS of the mirror needed 0.44 V of VSG at 2.5 uA and 85 C, about 0.15 V more than the same width in 5 um fingers.
     - The mirror devices are 40 um in eight 5 um fingers with L of 0.5 um, which keeps Q2 at 0.14 V or more of collector-emitter voltage at the decision.
   * - vdd_monitor, block testbench, tt, -40 C, and ff, 85 C
     - Standby current from VDD was 23 nA at tt, -40 C, still falling 40 us after ARM fell, as the mirror's 1 pF of gate recharged through its own subthreshold current. At ff, 85 C it was 27.5 nA, 14 nA of it in a long-L lv NMOS sink held at zero gate voltage, 3.9 nA in a clamp from the compare node and 2.5 nA in a minimum-L lv PMOS.
     - A switch pulls the mirror to VDD while ARM is low. lv NMOS that are off in standby use the minimum L (the kit's lowest off-current, 1.9 nA/um at ff, 85 C against 12 nA/um at L of 1 um), lv PMOS that are off use a long L, the sink sits under an ARM switch and the clamp is removed. Standby is now about 1 nA at tt, 27 C and 8 nA at ff, 85 C.
   * - vdd_monitor, block testbench, tt and ss, -40 C, 0.2 us VDDH ramp
     - With VDD at 0, SAFE_H lagged VDDH by 0.65 V (tt) just above 1 V. Below about 1 V at -40 C the hv devices of the buffer, the ARM shifter and the driver are off, and the driver's gate (safe_b) rode up with VDDH on its own gate capacitance.
     - A 55 fF MIM from safe_b to VSS holds the driver's gate low, so SAFE_H follows VDDH as soon as the driver conducts, within 5 mV once VDDH passes 1 V. A 55 fF MIM from VDDH to SAFE_H also worked, but see the next entry.
   * - vdd_monitor, powerup testbench, tt and fs (20 us ramp), fs and sf (0.2 us ramp), ss (20 us ramp)
     - Runs stopped with 'timestep too small' at the SAFE_H release or at the SEL_L0 fall, naming the package node vddh_bond or an npn13G2 of the detector. Each small change of the block moved the stop to another corner. Three causes were separated by single changes. A 55 fF MIM from VDDH to SAFE_H fed the SAFE_H fall into the package, a 4 um pull-down made that fall sub-nanosecond, and the hysteresis switch on good closed a regenerative loop (decide, good, R1, compare) in a few nanoseconds.
     - The VDDH-to-SAFE_H MIM is removed, the SAFE_H pull-down is 0.6 um wide, the hysteresis switch takes a late copy of good through a weak inverter, and compare, emit2, decide and good carry their wire loads (10, 10, 5 and 5 fF). With all four, every powerup run at the five corners ran through. The stop depends on the order of the matrix, so a copy of the testbench with the detector placed elsewhere in the netlist stopped where signoff's order ran through, and the other way round.
   * - vdd_monitor, block testbench, sf, 27 C, 20 us ramp
     - The slow run stopped with 'timestep too small' at the internal node of the ARM buffer during the 0.1 us VDD dip, where its step limit is 100 ns. No trip was found, so the run printed a rising trip of 9 V and a falling trip of 0 V.
     - The slow run no longer dips VDD. The brown-out is timed in the fast run, with a 10 ns step limit.
   * - vdd_monitor, powerup testbench, five corners, old fsource
     - SAFE_H now releases 0.03 to 0.11 us after VDD reaches 1.0 V, while the testbench still holds SEL_L0 high for 1 us after FS_EN falls. The program gate of link L0 then rises in about 2 ns, and its 90 um program NMOS couples the edge into FN_L0, so 197 to 302 uA flows through the intact link for about 1 ns (powerup_link). The same event adds about 1300 time points, and a powerup run takes 128 to 141 CPU s.
     - Open. The old detector held SAFE_H until SEL had fallen, which hid the edge. The program-gate edge belongs to the slice and fsource.
     - FS_LOW now follows the pull-down gate sensed near VDDH and a settle (see the rows below). The modes testbench has not been run again since.
   * - fsource, block testbench, tt
     - The overlap figures of every case after the first were the same 2.05e-5 uA, because after a reset ngspice kept returning the device currents of the first run.
     - The testbench saves its vectors again after every reset.
   * - fsource, block testbench, tt, SAFE_H in a pulse
     - SAFE_SLICE followed SAFE_H as soon as the pull-up was sensed off. The program gate then fell in 2 ns while both switch devices were off, FSOURCE dipped 14 mV in 1 ns and rose 0.3 V as the pull-down gate came up, and an unselected link passed 2.8 uA.
     - In a pulse SAFE_SLICE waits until the pulse latch clears, which is when the pull-down gate is sensed near VDDH.
   * - fsource, block testbench, tt, pulse with no selected link
     - At the strobe FSOURCE floats while the pull-down turns off and the rise step moves the pull-up gate by 0.64 V, so FSOURCE dipped to -0.41 V and an unselected link passed 2.5 uA. A slower slide of the pull-down gate (0.3/4 um) let the Miller current lift that gate during the rise, with 99 uA of overlap and 0.1 us more to 15 mA, and was dropped.
     - The 5 pF capacitor from FSOURCE to VSS added for the power-up ramp brings it to 0.75 uA at tt and 0.90 uA at ff.
   * - fsource, block testbench, tt
     - With FS_LOW taken from the pull-down gate, FS_LOW came 1.4 to 1.6 us after the FS_EN fall, because the gate climbs its last 2 V through 104 kohm.
     - Once the gate is two thresholds up, past any plateau, a PMOS pulls it the rest of the way to VDDH.
   * - fsource, block testbench, fs
     - FSOURCE took 1.04 us to stay under 20 mV after a fall on a 2 kohm link, because the pull-down gate started from 0 V behind the clamp's 40 ns turn-on, and the pull-up gate first needs 0.25 us to climb from 0 V to its plateau.
     - The pull-down gate is stepped in about 50 ns to just below its threshold, the pull-up off resistor went from 72 to 60 um and the clamp turns on in 30 ns, which gives 0.86 to 0.89 us at fs.
   * - fsource, block testbench, ff, pulse with no selected link
     - The step of the pull-down gate to its threshold stopped with the pull-down at 276 uA, twice its plateau current, and FSOURCE fell at 25 V/us for 20 ns, with 1.07 uA in an unselected link.
     - The sense device of the step was widened from 8 to 16 um, so the step stops nearer the plateau, and the step was slowed. The unselected link then passes 0.68 uA in the fall and 0.90 uA at most, at the strobe.
   * - fsource, powerup testbench, tt
     - With the clamp the 0.2 us ramp still gave 1.51 uA. Below about 1 V of VDDH nothing conducts, FSOURCE follows about half of the ramp through capacitance, the pull-up gate catches up once the clamp conducts, and the slices' program gates, lifted to 0.15 V, are pulled down when SAFE_SLICE resolves at 1.2 V. A 1 um clamp (1.55 uA), 2 pF from VDDH to the pull-up gate (1.54 uA and 24 ns more to 15 mA), 5 pF from FSOURCE to VSS alone (1.73 uA) and the SAFE_SLICE capacitors alone (1.42 uA) did not help enough.
     - 5 pF from FSOURCE to VSS, 2 pF from VDDH to the pull-down gate, so the pull-down conducts early in the ramp, and capacitors that make SAFE_SLICE follow the ramp give 0.81 uA at tt. The lift capacitor cost 30 ns to 15 mA at fs, which an 8 um fast turn-off of the pull-down gate won back to 8 ns.
   * - fsource, block testbench, sf, ff and tt
     - The operating point failed in some cases (every case at sf, the intact-link cases at ff), and the transient operating point that follows left the first-cut VDD-good detector in its bad state, so SAFE_H never fell. Without the detector the operating point still failed but the transient one was right, and removing the unselected link or the selected link's program switch made it converge, so the failure lies in the matrix rather than the circuit. A node set of the detector's nodes, KLU, gmin of 1e-13, itl1 of 300 and rshunt 1e12 did not help in every case. A node set whose value is an expression stops ngspice with a syntax error when the node is missing, as it will be with a new detector.
     - The block and brown-out testbenches set eighteen nodes of fsource to their idle levels as plain numbers (3.3 V or 0). The operating point then converged in every case at all five corners, without rshunt.
   * - fsource, block testbench, tt and sf
     - With gear and a 5 ns step limit the runs stopped with "timestep too small" at the package node at the FS_EN rise, and with the trapezoidal rule, a 2 ns print step and the 5 ns limit, as the pull-up started to conduct into the intact link.
     - The trapezoidal rule with a 0.5 ns print step and a 5 ns limit. At fs and ff it gave the same figures as gear within 0.5 %.
   * - fsource, block testbench, ff, SAFE_H in a pulse
     - SAFE_H rising from the first-cut detector in 0.3 ns rang VDDH by 5 mV with 36 mA flowing, and FSOURCE with it, so an unselected link passed 1.08 uA. With the detector's output stage at 1 um and 0.5 um the same case gave 0.66 uA.
     - Open, in the SAFE_H driver of vdd_monitor.
   * - brownout testbench, fs
     - SEL fell 0.5 us after FS_EN, while FSOURCE was still at 1.5 V on the link that had opened in the dip. The program gate's fall lifted FSOURCE to 2.2 V and an unselected link passed 11.5 uA. The logic drops SEL only two cycles after FS_LOW.
     - The testbench drops SEL 1.5 us after FS_EN and prints FS_LOW at each SEL fall.
   * - fsource, program testbench, tt
     - After the sense of the pull-down step was widened to 16 um, the program testbench stopped with "timestep too small" at 0.382 us, as the rise started. The sense now switched at the same moment as the pull-down sensor and the rise step. The same circuit ran through at tt with a 0.1 ns print step, and the version with an 8 um sense ran through (0.363 us to 15 mA).
     - While the pull-down turns off, a series PMOS cuts the sense's load and an NMOS holds its output low, so it switches only as the pull-down turns on. The testbench then ran through at tt (0.351 us). A first version cut the load alone and left the output floating, and the testbench then ran through at tt (0.362 us) but stopped at sf at 0.367 us, before the rise, with nothing switching.
   * - powerup testbench, ff
     - The largest link current was 1.0003 uA, a spike of about 0.1 ns in the selected link as SEL_L0 fell 1 us after FS_EN, while SAFE_H held the shifter. The shifter's input edge dips the program gate by 2.3 mV in 0.15 ns, and the program switch's overlap capacitance passes that into the link, with FSOURCE held at ground. The ramp itself gave 0.75 uA at ff.
     - Open, in the slice's program gate drive.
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
   * - powerup testbench, tt, ss and fs, vdd_monitor and fsource repaired together
     - The 20 us ramp stopped with "timestep too small" at the package node, at ss and fs during the VDDH ramp (VDDH 0.74 and 0.51 V, VDD at 0) and at tt at the SAFE_H release. Each block had run through with the other's first cut. Removing any one of several capacitors (the SAFE_H follow capacitor of vdd_monitor, the pull-down lift or the SAFE_SLICE capacitors of fsource) moved or removed the stop, and KLU, rshunt of 1e12, gmin of 1e-10, abstol, vntol, itl4 and a 50 ns step limit did not remove it at every corner; the trapezoidal rule ran through at ss only.
     - The power-up testbench uses gear with trtol=1 (ngspice's default is 7), under which the 20 us ramp runs through at tt, ss and fs, for about 40 % more time.
   * - powerup testbench, 0.2 us ramp, five corners, vdd_monitor repaired
     - The largest link current was 199 to 302 uA. The new detector releases SAFE_H 0.03 to 0.10 us after VDD reaches 1.0 V, while the logic preset to program still holds SEL_L0 high (the testbench drops it 1 us after FS_EN). The slice's shifter then raised the program gate in about 2 ns, and its 90 um program switch drew about 0.3 pC of channel charge through the intact link in a nanosecond. The old detector had hidden this by holding SAFE_H for tens of microseconds.
     - The slices' select inputs pass a select_shifter, the level shifter with a release latch on VDDH: SAFE_H clears the latch and forces the output low, and the shifter follows its input again only once it has seen the select low with SAFE_H low. A select left high by logic that came up at random no longer raises the program gate. The 0.2 us ramp then gave 0.84 uA at tt and 1.02 uA at ff.
   * - powerup testbench, 0.2 us ramp, ff, select_shifter
     - The largest link current was 1.022 uA, a spike of about 0.2 ns in the selected link as SEL_L0 fell, while the shifter was still unreleased. The testbench's kit buffer drives SEL_L0 with no wire load, so SEL fell in about 0.15 ns; through the input device's overlap capacitance OUTB dipped by 50 mV, through the gate driver PG_L by 1.4 mV, and through the 90 um program switch the fuse node by 50 uV, which the intact link passed as up to 1.1 uA.
     - A PMOS on while the latch is unreleased holds OUTB at VDDH. At 1 by 0.5 um the figure was still 1.104 uA (with KLU, see below); at 4 by 0.5 um it is 0.783 uA at ff, where the largest current comes from the VDDH ramp (0.665 uA). A 10 fF wire load on SEL_L0 alone also removed the spike, but the macro netlist carries no select wire load to back it, so it was not used.
   * - brownout testbench, sf
     - The operating point failed: Newton, gmin stepping, source stepping and the default transient operating point all ended in NaN in the vdd_monitor core. vdd_monitor alone converges at sf, and the deck without fsource or without the bit pair converged too. A node set of the monitor's core from its own operating point, KLU, gmin of 1e-10 and noopiter did not help in the transient.
     - The testbench sets ngspice's transient operating point to ramp the supplies over 2 us in 10 ns steps (optran 0 1 1 10n 5u 2u), which converges.
   * - program testbench, ss, and the power-up, brown-out and modes testbenches
     - A program run at ss had not finished after 40 minutes, and 0.45 us of it took over 27 CPU minutes. At ss and sf (-40 C) ngspice's default sparse solver orders the matrix with several times the fill-in of the other corners. With the first-cut detector the same 1 us took 11 minutes, so the repaired blocks made it worse, but the ordering was the cause.
     - The program, power-up, brown-out and modes testbenches use KLU: 0.45 us at ss then took 80 CPU seconds, and a whole program run 5 to 6 minutes at every corner. The program figures at ff agree with the default solver's run of the same netlist within 0.5 % (t_15ma_us 0.3398 against 0.3398 us, unselected 0.369 against 0.367 uA).
   * - program testbench, tt, with KLU
     - The operating point failed (Newton, gmin and source stepping, and the default transient operating point), in the vdd_monitor core.
     - The testbench ends its operating-point search with the transient operating point, supplies ramped over 2 us (optran 1 1 1 10n 5u 2u), which converges.
   * - program testbench, tt, trapezoidal rule with KLU, after the select shifter's hold PMOS went from 1 to 4 um
     - Every run of the link-opening sweep (make opening-sweep) stopped with "timestep too small" at the package node at 0.381 us, as the rise starts, before any opening: the deck was the sign-off program deck with only topen appended. The same deck with 1 um had run through at all five corners.
     - The program testbench uses gear with KLU, which ran past the point; a copy with trtol=1 was slower and was stopped.
   * - fsource block testbench, crossings fast_hot_low and rc_high_ff
     - Two cases of each run stopped with "timestep too small" (5.56 us at fast_hot_low, 0.28 and 3.78 us at rc_high_ff), naming the package node or an npn13G2 of vdd_monitor. With KLU the operating point of every case failed at tt, and with the transient operating point after KLU as well.
     - Open. The block testbench keeps the default solver; the two crossings are listed as pending.
   * - vdd_monitor, block testbench, tt, ten mismatch samples
     - Sample 6 stopped with "timestep too small" at 37.1 us in an npn13G2 of the detector, during the slow sweep, so its trip is not printed. The nine other samples gave rising trips of 0.884 to 0.958 V and falling trips of 0.863 to 0.941 V over -40, 27 and 85 C, inside 0.85 to 1.0 V. Ten samples at each of ss, ff, sf and fs gave one more stop (ff, sample 1, at 214 us); over all 48 runs that ran through the trips lie between 0.853 and 0.966 V.
     - Open.
   * - function testbench, tt, CI and here
     - Once vdd_monitor, the repaired fsource and the select shifters were in the macro, the one run at tt (transistor logic, gear, 0.3 ns step limit) passed the bench's 110-minute limit: in CI on two cores, and here in a run that had used 106 CPU minutes when it was stopped. A copy with KLU on the older netlist was stopped unfinished after 83 CPU minutes, and the first 0.5 us took over 16 minutes with either solver. A later run of the committed testbench by hand, alone on one core, was stopped unfinished after 108 CPU minutes.
     - Open. The testbench moved out of the sign-off configuration into tb/macro.toml and runs by hand; its rows stay pending until the logic runs event-driven in the whole-macro testbenches.
   * - modes testbench, fs and sf, with vdd_monitor, the repaired fsource and the select shifters
     - With the default solver the run at fs stopped with "timestep too small" at 0.377 us in an npn13G2 of vdd_monitor, and at sf the operating point failed in every ngspice method, ending in NaN in the vdd_monitor core. With KLU and the transient operating point with the supplies ramped over 2 us, neither run had finished after 70 minutes, nor in a second pair of runs stopped after 108 CPU minutes each.
     - Open. The modes rows stay pending with their figures from before the repairs.
   * - fsource, program testbench, ss transistors and passives at 85 C, VDD 1.08 V, VDDH 3.0 V (corner slow_hot)
     - 15 mA came 0.536 us after the strobe, against 0.5 us. About 250 ns passed before FSOURCE moved: 50 ns for the pull-down gate to fall to its threshold, 75 ns for its slow tail down to the sensed-off point, and 85 ns for the pull-up gate to fall from VDDH to conduction. The rise step's NMOS switch has its source 1.15 V below VDDH there, so the body effect leaves it 1 to 6 uA at every corner, and the pull-up gate moves at the 30 uA of the slope sink alone. The hot rsil then needs about 1.4 V of FSOURCE, reached at 4.8 V/us. The locked corners pair slow transistors with -40 C only, and the slow and hot crossing of the fsource block testbench ran at VDDH 3.6 V with the low passives.
     - The pull-down's fast turn-off device and its edge diode went from 8 to 20 um, the load of the pull-down sensor from 15 to 5 um long, so the rise starts earlier, with 0.2 to 0.3 uA left in the pull-down when it is sensed off (debug copies of the program testbench at tt, ff and slow_hot), and the slope reference resistor from 48 to 45.5 um, 5 % more slope current. The corner gives 0.471 us and is a corner of the sign-off configuration. In the fsource block testbench the open-link case, which stands for the repeat pulse on a blown link, went from 0.603 to 0.623 uA at tt, 0.484 to 0.498 uA at fs and 0.732 to 0.761 uA at ff, and the link-opening sweep still gives 1.70 uA at 20 ns.
   * - fsource, stronger rise step, program testbench at slow_hot and fsource block testbench at tt and fs
     - A PMOS step switch with its current set by an rppd resistor (30 to 80 uA), with and without a 10 ns RC soft start, and with a second sensor that ends the step near 12 uA in the pull-up, gave 0.440 to 0.469 us at slow_hot. With an open or absent selected link FSOURCE floats, and the faster pull-up gate raised the largest unselected-link current of the block testbench from 0.60 to between 0.90 and 1.90 uA at tt, and from 0.48 to between 0.67 and 1.40 uA at fs. That case stands for the repeat pulse on a blown link, which is a listed miss.
     - Not kept. The NMOS step switch stays.
   * - fsource, brown-out testbench, sf, faster pull-down tail
     - With the faster edge and slope current above, a slow turn-off device of 1.5 um instead of 0.5 um gave 0.466 us at slow_hot but raised brownout_unselected from 0.80 to 1.32 uA at sf and from 0.70 to 0.91 uA at fs. After the dip SAFE_H releases with FS_EN still high while the select shifter holds the program gate off, so the pulse restarts with no selected link on a rail of four links, and the faster tail kicks FSOURCE through the pull-down's Miller capacitor. At 2.5 um the absent-link case of the block testbench went from 0.74 to 1.06 uA at tt.
     - The slow turn-off stays at 0.5 um. Sensing the pull-down off at a higher current gives the time back without a faster gate.
   * - fsource, program testbench, sf, pull-down fast turn-off of 24 um
     - With 24 um instead of 20 um for the fast turn-off device and its edge diode, the run stopped with "timestep too small" at 0.3007 us, at the strobe, in an npn13G2 of vdd_monitor. The same circuit with a 1.5 um slow turn-off had run through at every corner, so the stop follows the time points and not the circuit.
     - 20 um, which runs through at the six corners of the program testbench and gives 4 ns more at slow_hot than 24 um.
