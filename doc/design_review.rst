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
     - ``function.unselected_max_ua`` over both ramps and the opening, every corner (row safety_unselected), and ``program.unselected_max_ua`` (row program_unselected). The sweep of the opening time from 20 ns to 1 us is not built yet.
     - partly
   * - R6
     - With VDDH at 3.6 V and VDD ramping, lv flip-flops come up at random, and if FS_EN and one SEL come up high a link opens after 2 us.
     - serious
     - A VDD-good detector on VDDH drives SAFE_H, which forces every level shifter to its safe output. RST_N clears FS_EN at once, and PGM is accepted only with VALID high.
     - powerup testbench at every corner with VDDH at 3.6 V and FS_EN, ARM and one SEL preset high, after VDD ramps of 0.2 and 20 us (rows powerup_link, powerup_opened, powerup_fsource, powerup_fsource_vddh, powerup_fsource_settle, powerup_vdd_good, powerup_safe_hold). No link opens and FSOURCE stays under 1 mV, but the 0.2 us VDDH ramp puts up to 3.5 uA into the links.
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
     - a pulse on an open link in the modes testbench, inside its unselected-link figure (1.23 uA at fs). The program testbench runs one pulse only.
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
     - power-up testbench after ramps of 0.2 and 20 us, modes testbench after a pulse on an open link, safety_fsource. The fix is not in yet. In the power-up testbench SAFE_H holds the pulse off, so the FS_EN fall there is not a test of it, and at fs the modes testbench settled in 0.79 us.
     - partly
   * - R12
     - FS_LOW trips near 0.5 V, and LOAD rises one cycle later, so a load can start with FSOURCE far above 20 mV.
     - serious
     - FS_LOW asserts only with the pull-down fully on and FSOURCE within a few tens of mV of ground.
     - modes testbench (row modes_fsource_load, 50.4 mV at fs after a reset in a pulse) and safety_fsource at every corner. The fix is not in yet.
     - partly
   * - R13
     - The VDD-good detector trips at 0.58 to 0.82 V, below 0.5 V at ss.
     - serious
     - A trip between 0.85 and 1.0 V at every corner, with hysteresis.
     - fsource block testbench at five corners and the power-up testbench (rows powerup_vdd_good and powerup_safe_hold, which show SAFE_H held 7 to over 300 us after VDD is up). The fix is not in yet.
     - partly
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
     - brownout testbench with a VDD dip to 0.8 V in a pulse at fs and sf (rows brownout_unselected, brownout_overlap). The dip does not raise SAFE_H with the present detector, so the case is not reached yet, and the fix is not in.
     - partly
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
