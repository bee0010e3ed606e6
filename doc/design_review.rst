Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification, the kit's model cards, process specification and Liberty
leakage, with hand calculation and no simulation. A second reading of the plan
added cases S1 to S3. Each row below gives the failing case, what was changed,
and the bench figure or run that shows the fix. The last column says whether
that bench exists in this tree and runs ("deck only" means that the testbench is written but does not yet run through in ngspice).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 20 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - A read at ff, 85 C draws current in both halves of all 16 bits, 32 currents of up to 80 uA. A 15 ohm pull-down and 5 ohm of rail then lift FSOURCE to 40 to 50 mV against 20 mV.
     - serious
     - The read current comes from a kit-resistor-referenced mirror capped near 50 uA, and the pull-down with the rail stays under 6 ohm, so 1.6 mA gives about 10 mV.
     - ``function.fsource_read_mv`` at the far slice while LOAD is high, every corner (row safety_fsource). Run in CI at tt alone.
     - partly
   * - R2
     - A load at ss, -40 C with 10 uA a half gives only 20 mV for a 2 kohm link, and at sf, -40 C fast PMOS loads saturate slow clamps, so the PMOS-input latch decides on its offset.
     - serious
     - Referenced load current of 30 uA at least at ss and 50 uA at most at ff, clamps of W/L 10 or more kept in triode, test read at a third of the current.
     - load bench at every corner and the 10-sample mismatch run (rows load, load_mismatch). The bit-slice block testbench prints the differential at the strobe at every corner.
     - partly
   * - R3
     - Standby at ff, 85 C is 0.7 to 1.5 uA against 400 nA, because lv leakage there is about 45 times that at tt, 27 C.
     - serious
     - The logic, the StrongARM stages and the loads sit on VDD_SW behind an hv PMOS header that opens after VALID. DOUT and VALID stay in small latches on VDD, and RST_N, RD or PGM wakes the logic.
     - load bench standby window at tt and ff, per supply (rows standby_typical, standby_hot). Run by hand at tt and ff.
     - partly
   * - R4
     - At fs, 85 C, 3.0 V the pull-up gate must first fall through its threshold under the same current limit, which pushes 15 mA to 0.54 to 0.63 us after the strobe.
     - serious
     - Each gate drive first steps its gate to the edge of conduction, and only the Miller plateau is slope-limited.
     - ``program.t_15ma_us`` and the FSOURCE slope at every corner (row program_rise).
     - yes
   * - R5
     - Unselected links pass C dV/dt. At 15 V/us and 75 to 85 fF a node passes 1.0 to 1.3 uA, and an instantaneous opening of the selected link moves FSOURCE by about 1 V in 0.1 ns.
     - serious
     - Isolation switches open during a program, at most 70 fF a fuse node, 6 to 12 V/us on both edges, and a link model that opens over 200 ns.
     - ``function.unselected_max_ua`` over both ramps and the opening, every corner (row safety_unselected), and ``program.unselected_max_ua`` (row program_unselected). The sweep of the opening time from 20 ns to 1 us (make opening-sweep, Link-opening sweep document): 1.70 uA at 20 ns, 0.67 uA at 50 ns, 0.37 to 0.38 uA from 100 ns on, at tt.
     - partly
   * - R6
     - With VDDH at 3.6 V and VDD ramping, lv flip-flops come up at random, and if FS_EN and one SEL come up high a link opens after 2 us.
     - serious
     - A VDD-good detector on VDDH drives SAFE_H, which forces every level shifter to its safe output. RST_N clears FS_EN at once, and PGM is accepted only with VALID high.
     - powerup testbench at every corner with VDDH at 3.6 V and FS_EN, ARM and one SEL preset high, after VDD ramps of 0.2 and 20 us (rows powerup_link, powerup_opened, powerup_fsource, powerup_fsource_vddh, powerup_fsource_settle, powerup_vdd_good, powerup_safe_hold). No link opens, FSOURCE stays under 0.3 mV, SAFE_H releases at 0.92 to 0.98 V, and the largest link current is 0.61 to 0.90 uA over the five corners, from the 0.2 us VDDH ramp. The slices' select shifters follow a select again only after seeing it low, so a select preset high does not raise a program gate when SAFE_H releases.
     - yes
   * - R7
     - A reset in a pulse, or RD just after PGM falls, strobes the sense amplifiers while FSOURCE is still 0.9 to 2.6 V, so all bits resolve on offset with VALID high.
     - serious
     - FS_LOW gates LOAD and SAE and the release of SEL and BUSY. RST_N drops FS_EN at once and SEL only after FS_LOW. RD and PGM are ignored while BUSY.
     - modes testbench at fs and sf (rows modes, modes_fsource_load, modes_fsource_settle, modes_unselected), run by hand because one run costs about 50 CPU minutes. At fs it gives 0 errors, and at sf it does not yet run through. The same sequences in the Icarus testbench of the logic are not built yet.
     - partly
   * - R8
     - VDDH at 3.6 V on a program NMOS of L 0.45 um exceeds the kit's 3.3 V rating for hv gates.
     - minor
     - Gates that see VDDH use L of 0.6 um (NMOS) or 0.5 um (PMOS). The datasheet states the 0.3 V stress at the top of the range.
     - Schematic review of every hv device whose gate sees VDDH.
     - yes
   * - R9
     - The whole macro is about 2,500 PSP devices, so the benches need more CPU time than first estimated.
     - minor
     - Planted circuit faults aim at the short program and model benches, and CI prints each bench's run time.
     - CI log.
     - yes
   * - S1
     - A wake by RD or PGM after a long sleep restores VDD_SW with nothing to reset the logic, whose flip-flops come up in arbitrary states and can raise SEL and FS_EN, strobe DOUT or cancel the request.
     - serious
     - power_gate holds the logic in reset (PRST_N) until VDD_SW is sensed up, and holds ARM low for a while after, which keeps every level shifter safe and gates SAE, SLEEP and the acknowledges.
     - power_gate block testbench with an RD wake from a discharged VDD_SW. A whole-macro wake with preset bad flip-flop states is not built yet.
     - partly
   * - S2
     - PGM held past the 20 us cap sets the wake latch again once the logic sleeps, and the logic, having lost its memory of the edge, starts another program, possibly at a new address. RD held high reloads endlessly in the same way.
     - serious
     - Edge capture and the pending request of RD and PGM live in the VDD domain in power_gate, cleared by the logic's acknowledge and re-armed only once the pin is seen low.
     - Icarus testbench of the logic with PGM held past the cap and RD held high. A transistor run with both pins held high is not built yet.
     - partly
   * - S3
     - The Miller capacitor limits the rate of FSOURCE minus the gate voltage. A repeat pulse on a link that opened only partly keeps the gate near threshold, so FSOURCE moves about twice as fast as with an intact link and an unselected node passes 1.8 uA.
     - serious
     - The slope limit is set for the open-link case, with a pull-up large enough that the intact case needs little overdrive.
     - a pulse on an open link in the modes testbench, inside its unselected-link figure (1.23 uA at fs before the fsource repairs; not yet run through after them), and the open-link case of the fsource block testbench. The program testbench runs one pulse only.
     - partly

A review of the first cut found the cases below. They were worked on the
netlists and in runs outside sign-off.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 20 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R10
     - Every whole-macro transient that keeps numelt_ctrl stops with "timestep too small" near 0.16 us at tt. The Newton iteration diverges to NaN at a time point where the flip-flops of a half-powered VDD_SW domain are clocked, and ngspice cannot recover from it with the kit's compiled PSP model (the trace is under Design failures).
     - serious
     - CLK reaches the logic through a gate in power_gate's always-on domain that opens only with ready, and the benches that run the logic use gear integration.
     - wake bench (power_gate and numelt_ctrl started asleep, then woken by reset, RD and PGM from a discharged VDD_SW), run by hand. The whole-macro function testbench, started asleep from steady supplies with gear and a 0.3 ns step limit, runs through at tt in CI (row function_typical, 0 errors, about 92 CPU minutes), and the load and test-read testbenches ran through at tt by hand. The other corners are not run yet. The power-up testbench ramps the supplies of fsource and one bit pair without the logic.
     - partly
   * - R11
     - With no link current, FSOURCE is not returned to ground after a fast supply ramp or an FS_EN fall. The Miller current holds the pull-up near threshold, its sensor keeps reporting it on, and the interlock keeps the pull-down parked.
     - serious
     - Once the rise drive is off and the pull-up plateau is over, its gate is clamped hard to VDDH, and the pull-down turn-on does not wait on a sensor that the Miller current can hold.
     - power-up testbench after ramps of 0.2 and 20 us, modes testbench after a pulse on an open link, safety_fsource. The clamp is in (design review R18): FSOURCE is under 0.01 mV 1 us after VDDH reaches 3.0 V at every corner, and the fsource block testbench settles after the intact, open and absent link in 0.72 to 0.90 us at the crossings where it runs through. The modes rows at fs and sf are in the README.
     - partly
   * - R12
     - FS_LOW trips near 0.5 V, and LOAD rises one cycle later, so a load can start with FSOURCE far above 20 mV.
     - serious
     - FS_LOW asserts only with the pull-down fully on and FSOURCE within a few tens of mV of ground.
     - modes testbench (row modes_fsource_load, 50.4 mV at fs after a reset in a pulse before the fix) and safety_fsource at every corner. The fix is in (design review R20); the modes testbench has not yet run through with it, and the fsource block testbench gives 0.06 to 0.08 mV of FSOURCE when FS_LOW asserts at the crossings where it runs through.
     - partly
   * - R13
     - The VDD-good detector trips at 0.58 to 0.82 V, below 0.5 V at ss.
     - serious
     - A trip between 0.85 and 1.0 V at every corner, with hysteresis.
     - vdd_monitor block testbench at five corners, at the crossings and in ten mismatch samples, and the power-up testbench (powerup_vdd_good 0.916 to 0.981 V, powerup_safe_hold 0.03 to 0.10 us). Replaced by R19.
     - yes
   * - R14
     - One program run took over 38 CPU minutes at ss, and the function deck at five corners would take about 14 CPU hours.
     - serious
     - The program deck runs one pulse at VDDH 3.0 V only, the repeat pulse moves to the modes bench, and each deck saves only what it measures. CI prints each bench's run time and the total.
     - CI log and the README's CI time.
     - yes
   * - R15
     - The function testbench printed no safety_lv figure, and the testbenches named the kit by its absolute path.
     - minor
     - function prints the highest voltage on the lv terminals that an hv device can lift (clamp sources with their isolation switches, the reference clamp source, the sense inputs and the FSOURCE-low sense node), and no testbench includes a kit file.
     - ``function.lv_max_v`` in CI at tt (1.225 V, row safety_lv).
     - yes
   * - F1
     - The testbench list needed far more CPU time than CI has on two cores.
     - serious
     - The function testbench runs at tt alone in CI, and the load and test-read testbenches run by hand.
     - CI log, which prints each testbench run time and the total.
     - yes
   * - F2
     - Once bit_pair is drawn, a testbench that instantiates bit_slice directly would still simulate the schematic.
     - serious
     - Every testbench that simulates slices instantiates bit_pair.
     - the program and model testbenches through bit_pair.
     - no
   * - F3
     - No testbench woke the macro by RD or PGM from a discharged VDD_SW.
     - serious
     - The function testbench wakes by PGM from a discharged VDD_SW and reloads by RD once the macro has slept again, and prints VDD_SW at both wakes.
     - rows wake_program and wake_read (0.139 and 0.353 mV at tt in CI), and the wake testbench of power_gate and numelt_ctrl, run by hand at tt (0 errors, 0.27 mV at the RD wake and 0.93 mV at the PGM wake).
     - yes
   * - F4
     - The function testbench programs one of the 32 select paths, and no other testbench drives SEL through numelt.sp, so a swapped SEL or FN connection in the top netlist would pass and blow the wrong link.
     - serious
     - ``scripts/connections.tcl`` reads numelt.sp, the bit_slice ports and the logic netlist's port order, and checks each slice's SEL_L, SEL_R, FN_L, FN_R, DEF and DOUT against its bit.
     - ``tests/connections_test.tcl`` in ``make test``, with planted swaps of SEL, FN, DOUT and DEF, a missing and a duplicated slice, and a garbled netlist under ``tests/cases/``.
     - yes
   * - F5
     - SAFE_H during a pulse drops the program gate while the pull-up is on, so FSOURCE jumps about 1 V.
     - minor
     - SAFE_H ends a pulse through the same interlock as an FS_EN fall.
     - brownout testbench with a VDD dip to 0.8 V in a pulse and between pulses at fs and sf (rows brownout_unselected, brownout_overlap): the dip raises SAFE_H to VDDH, no link opens, the largest unselected current is 0.70 uA at fs and 0.80 uA at sf and the overlap 2.6 and 0.29 uA.
     - yes
   * - F6
     - The locked overlap row is held at VDDH 3.0 V only.
     - minor
     - The function testbench prints the overlap at each corner's own VDDH, held to 100 uA in a row of the project's own.
     - row overlap_own_vddh (0.407 uA at tt in CI).
     - yes
   * - F7
     - Two sequences were named only by review identifiers.
     - minor
     - A wake from a long sleep with arbitrary flip-flop states, and RD or PGM held high past the 20 us cap.
     - Icarus testbench of the logic around the model.
     - no

A review of the corners work ran the whole-macro function testbench over its
first microsecond at tt with the logic as kit-cell transistors and with the
logic event-driven through ngspice's d_cosim, and read fsource, power_gate
and the power-up, brown-out and modes testbenches. A reading of the changed
plan added cases G1 to G6, worked by hand from the kit's HBT, resistor and
cell models.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 20 5

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R16
     - Every whole-macro row is measured at tt alone. With numelt_ctrl as 1,704 PSP transistors the function testbench needs gear and a 0.3 ns step limit, costs about 92 CPU minutes at tt and had not finished at ss after 100 CPU minutes, and load_mismatch has never run.
     - serious
     - numelt_ctrl runs event-driven in every whole-macro testbench, as its gate-level netlist in Icarus through d_cosim, behind kit cells on VDD_SW at each boundary. The transistor-logic function run at tt stays as a make target beside it.
     - function, load and test_read at five corners in CI, load_mismatch in ten samples, and the table of the two forms of the logic.
     - no
   * - R17
     - The function testbench skips four corners by a parameter of its own, and about 30 whole-macro runs must still fit the CI budget on two cores.
     - serious
     - The parameter goes. Each whole-macro testbench is as short as its rows allow, and solver settings are chosen by measurement.
     - CI log with each testbench's CPU time, and the README's CPU table.
     - no
   * - R18
     - With no link current FSOURCE is not returned to ground. A 0.2 us VDDH ramp leaves the pull-up gate about 2 V below VDDH with VDD at 0, because its off path is 37 kohm into about 3.6 pF, and after a pulse on an open link the gate hangs near threshold. This gives powerup_link 2.5 to 3.5 uA, brownout_unselected 11 to 15 uA, brownout_overlap 118 to 210 uA and modes_unselected 1.23 uA.
     - serious
     - A clamp from VDDH to the pull-up gate, on once the fall ramp has ended or the slice safe signal is high, and a hold of the pull-down on by that signal, both working from VDDH alone. The slope-limited off path stays for the intact-link fall.
     - powerup rows at five corners and brownout rows at fs and sf, all met; modes rows at fs and sf, in the README.
     - yes
   * - R19
     - The VDD-good detector never releases SAFE_H at ss and sf and holds it 7 to 94 us elsewhere, because its trip rests on two stacked hv thresholds against the leakage of five long PMOS diodes.
     - serious
     - vdd_monitor, a block of its own, trips on VDD against an HBT base-emitter voltage with a PTAT term, with a bias of tens of nA and hysteresis.
     - vdd_monitor block testbench at five corners over -40, 27 and 85 C (rising trip 0.906 to 0.957 V, falling 0.884 to 0.940 V, hysteresis 15.6 to 23.0 mV), at the four crossings (0.877 to 0.968 V) and in ten mismatch samples at each of the five corners (48 of 50 ran through, 0.853 to 0.966 V; two stopped); rows powerup_vdd_good and powerup_safe_hold met at five corners. The detector is biased from VDD (4 to 20 uA) only while ARM is high, so its standby draw is 0.2 to 9.6 nA with ARM low, instead of tens of nA from VDDH at all times.
     - yes
   * - R20
     - FS_LOW trips near 0.5 V, so LOAD rose with FSOURCE at 50.4 mV at fs after a reset in a pulse.
     - serious
     - FS_LOW follows the pull-down gate sensed at VDDH, then a settle that covers the slowest corner's RC of FSOURCE through the pull-down.
     - modes_fsource_load at fs and sf (the modes testbench has not run through with the fix: see the README), safety_fsource, and the fsource block testbench (0.06 to 0.08 mV of FSOURCE when FS_LOW asserts at the slow_cold and rc_low_ss crossings).
     - partly
   * - G1
     - The CPU budget summed to exactly 200 minutes with no margin and no line for the build and layout checks, from figures measured at tt alone, while ff and ss stopped early with the logic co-simulated.
     - serious
     - Time a full run at every corner with the chosen settings before fixing deck lengths, keep 20 % margin, and compare every figure at reltol 1e-3 and 1e-4 at one corner.
     - CI log with each testbench's CPU minutes, and the table of the two tolerances.
     - no
   * - G2
     - SAFE_H in a pulse forces every slice's shifter directly, so the program gate drops in about 1 ns with about 29 mA in the pull-up, FSOURCE jumps about 1.2 V and each unselected node passes about 17 uA.
     - serious
     - A latch on VDDH marks a running pulse. SAFE_H forces the FS_EN shifter at once, and the slices take a second signal that waits for the pull-up to be sensed off during a pulse and follows SAFE_H at once otherwise.
     - brownout rows at fs and sf (met), and the SAFE_H case of the fsource block testbench.
     - yes
   * - G3
     - An adc_bridge reads unknown between its two thresholds, and the kit's flip-flop model turns a clock edge through unknown into an unknown state.
     - serious
     - Single-threshold bridges at half of the corner's VDD and dac levels from the corner's VDD. An unknown input or output after the reset release fails the testbench.
     - the unknown count that every whole-macro testbench prints.
     - no
   * - G4
     - The kit's HBT self-heating stalls a simulation at zero current and when cold, and every power-up testbench starts at zero current, with ss and sf at -40 C.
     - serious
     - Every npn13G2 is instanced with selft=0. At 50 nW its self-heating is under 1 mK.
     - powerup at ss and sf, and the vdd_monitor block testbench at -40 C, run through with selft=0 on every npn13G2.
     - yes
   * - G5
     - A trip whose spreads cancel fully sits near the npn13G2 zero-TC point of about 1.09 V, above the window and above the 1.08 V supply minimum.
     - minor
     - The trip is under-compensated on purpose, near 0.93 V at 27 C, and vdd_monitor gets a mismatch run.
     - vdd_monitor block testbench at five corners, both temperature ends and in mismatch.
     - yes
   * - G6
     - An FS_LOW comparator near ground needs hv PMOS inputs, which leave about 80 mV for the tail at ss, -40 C and VDD 1.08 V, and from VDDH it needs a standing bias outside the standby budget.
     - minor
     - FS_LOW follows the pull-down gate sensed at VDDH and a settle.
     - modes_fsource_load at fs and sf, not yet run through with the fix (see R20).
     - partly
   * - R21
     - Rise 0.536 us at ss, 85 C, VDDH 3.0 V: slow pull-down turn-off, and a rise step starved by body effect.
     - minor
     - Faster pull-down edge, earlier off sensing, 5 % more slope current.
     - program rows at slow_hot.
     - yes
   * - R22
     - At ff, edges of the power-on load take some lv terminals past 1.45 V for a fraction of a nanosecond. No testbench scans every lv terminal.
     - serious
     - Open, safety_lv pending.
     - safety_lv over every lv terminal.
     - no
