* FSOURCE switch
.subckt fsource VDD VDDH VSS FS_EN SAFE_H FSOURCE SAFE_SLICE FS_LOW

* quiet rail for the logic
xquietr VDDH quiet VSS rppd w=1u l=20u                          $ 5 kohm, with 2 pF a 10 ns filter
xquietc quiet VSS cap_cmim w=36u l=36u

* FS_EN shifter
xenable FS_EN SAFE_H enable_raw enable_rawb VDD quiet VSS level_shifter
xenp enable enable_rawb quiet quiet sg13_hv_pmos w=2u l=0.5u
xenn enable enable_rawb VSS VSS sg13_hv_nmos w=1u l=0.6u

* rise enable, pull-down sensed off
xrisenp1 rise_b enable quiet quiet sg13_hv_pmos w=1u l=0.5u
xrisenp2 rise_b down_off quiet quiet sg13_hv_pmos w=1u l=0.5u
xrisenn1 rise_b enable rise_mid VSS sg13_hv_nmos w=1u l=0.6u
xrisenn2 rise_mid down_off VSS VSS sg13_hv_nmos w=1u l=0.6u
xrisep rise rise_b quiet quiet sg13_hv_pmos w=1u l=1u        $ slow edges near the rails
xrisen rise rise_b VSS VSS sg13_hv_nmos w=0.5u l=1u

* rise step until the pull-up conducts
xrstepp1 rstep_mid rise_b quiet quiet sg13_hv_pmos w=2u l=0.5u
xrstepp2 rise_step up_on rstep_mid quiet sg13_hv_pmos w=2u l=0.5u
xrstepn1 rise_step rise_b VSS VSS sg13_hv_nmos w=0.5u l=0.6u
xrstepn2 rise_step up_on VSS VSS sg13_hv_nmos w=0.5u l=0.6u

* fall enable, pull-up sensed off
xfallp1 fall_mid enable quiet quiet sg13_hv_pmos w=2u l=0.5u
xfallp2 fall up_on fall_mid quiet sg13_hv_pmos w=2u l=0.5u
xfalln1 fall enable VSS VSS sg13_hv_nmos w=0.5u l=0.6u
xfalln2 fall up_on VSS VSS sg13_hv_nmos w=0.5u l=0.6u
xfallbp fall_b fall quiet quiet sg13_hv_pmos w=1u l=1u
xfallbn fall_b fall VSS VSS sg13_hv_nmos w=0.5u l=1u

* gate sensors
xupsp up_on gate_up VDDH VDDH sg13_hv_pmos w=10u l=0.5u        $ 1:50 replica of the pull-up
xupsn up_on gate_up VSS VSS sg13_hv_nmos w=0.3u l=40u          $ trips near 50 uA in the pull-up
xdownsn down_off gate_down VSS VSS sg13_hv_nmos w=16u l=0.6u   $ 1:25 replica of the pull-down
xdownsp down_off gate_down VDDH VDDH sg13_hv_pmos w=0.3u l=5u  $ trips with 0.2 to 0.3 uA left in the pull-down

* pull-up gate drive
xupoffs up_off_r rise VDDH VDDH sg13_hv_pmos w=2u l=0.5u
xupoffr gate_up up_off_r VSS rppd w=0.5u l=60u                  $ Vsg over R sets the fall slope
xupref up_ref_r rise_b VDDH VDDH sg13_hv_pmos w=2u l=0.5u
xupfeed up_ref_r up_clamp VSS rppd w=0.5u l=31u                  $ feeds the clamp at 3.0 V
xupclampp up_clamp_mid up_clamp_mid up_clamp up_clamp sg13_hv_pmos w=10u l=0.5u  $ pull-up threshold sets the slope
xupclampn up_clamp_mid up_clamp_mid VSS VSS sg13_hv_nmos w=2u l=1u   $ cancels the mirror diode
xuprefr up_clamp up_ref VSS rppd w=0.5u l=45.5u                  $ Vsg over R, free of VDDH
xupdiode up_ref up_ref VSS VSS sg13_hv_nmos w=2u l=1u
xupclear up_ref rise_b VSS VSS sg13_hv_nmos w=0.5u l=0.6u
xupsink gate_up up_ref VSS VSS sg13_hv_nmos w=2u l=1u            $ constant current down to 0.3 V
xupstep1 gate_up rise_step up_step VSS sg13_hv_nmos w=2u l=0.6u   $ body effect leaves it a few uA; a strong step kicks an open-link FSOURCE
xupmirror up_step up_step VDDH VDDH sg13_hv_pmos w=10u l=0.5u   $ 1:50 mirror bounds the step
xupstep2 up_step_r rise_step VSS VSS sg13_hv_nmos w=2u l=0.6u
xupstepr up_step up_step_r VSS rppd w=0.5u l=38u
xupmiller gate_up FSOURCE cap_cmim w=45u l=45u                  $ 3 pF, sets the slope with the drive current

* pull-up clamp, on after the fall or under SAFE_SLICE
xclamponp1 clamp_on fall_b quiet quiet sg13_hv_pmos w=1u l=0.5u
xclamponp2 clamp_on slice_b quiet quiet sg13_hv_pmos w=1u l=0.5u
xclamponn1 clamp_on fall_b clamp_on_mid VSS sg13_hv_nmos w=1u l=0.6u
xclamponn2 clamp_on_mid slice_b VSS VSS sg13_hv_nmos w=1u l=0.6u
xclamprel clamp_gate clamp_on VDDH VDDH sg13_hv_pmos w=2u l=0.5u   $ releases before the rise step starts
xclampdis clamp_dis_r clamp_on VSS VSS sg13_hv_nmos w=1u l=0.6u
xclampdisr clamp_gate clamp_dis_r VSS rppd w=0.5u l=150u          $ with the cap, a 30 ns turn-on
xclampcap clamp_gate VSS cap_cmim w=16u l=16u
xclamp gate_up clamp_gate VDDH VDDH sg13_hv_pmos w=4u l=0.5u        $ holds the gate against the pull-down's Miller current

* pull-down start, once the clamp conducts
xdowngop down_go clamp_gate quiet quiet sg13_hv_pmos w=1u l=0.5u
xdowngon down_go clamp_gate VSS VSS sg13_hv_nmos w=0.5u l=0.6u
xdownbp down_b down_go quiet quiet sg13_hv_pmos w=1u l=0.5u
xdownbn down_b down_go VSS VSS sg13_hv_nmos w=0.5u l=0.6u

* pull-down gate drive
xdownfast gate_down down_b down_edge VSS sg13_hv_nmos w=20u l=0.6u  $ fast while the pull-down still holds FSOURCE
xdownedge down_edge down_edge VSS VSS sg13_hv_nmos w=20u l=0.6u  $ fast only down to the threshold
xdownoff gate_down down_b VSS VSS sg13_hv_nmos w=0.5u l=1u          $ slow below it, the Miller cap kicks FSOURCE
xdownons down_on_r down_b VDDH VDDH sg13_hv_pmos w=2u l=0.5u
xdownonr down_on_r gate_down VSS rppd w=0.5u l=200u               $ slows the last volt, where the fuse nodes are largest
xdownmiller gate_down FSOURCE cap_cmim w=45u l=45u
xdownlift VDDH gate_down cap_cmim w=36u l=36u                     $ 2 pF, the pull-down conducts early in a VDDH ramp

* pull-down step to the edge of conduction
* The sense is held low while the pull-down turns off, so that it does not
* switch at the moment the rise starts.
xedgeg edge_load down_b quiet quiet sg13_hv_pmos w=0.5u l=0.5u
xedgep edge_low gate_down edge_load quiet sg13_hv_pmos w=0.3u l=20u
xedgehold edge_low down_b VSS VSS sg13_hv_nmos w=0.5u l=0.6u
xedgen edge_low gate_down VSS VSS sg13_hv_nmos w=16u l=0.6u       $ trips just below the plateau of the pull-down
xedgeip edge_high edge_low quiet quiet sg13_hv_pmos w=0.5u l=0.5u
xedgein edge_high edge_low VSS VSS sg13_hv_nmos w=0.5u l=0.6u
xedges1 edge_mid down_b VDDH VDDH sg13_hv_pmos w=1u l=1.5u
xedges2 gate_down edge_high edge_mid VDDH sg13_hv_pmos w=1u l=1.5u $ about 50 ns to the edge

* pull-down boost once the gate is past its plateau
xboostp boost_b gate_down quiet quiet sg13_hv_pmos w=0.3u l=10u
xboostn boost_b gate_down boost_lift VSS sg13_hv_nmos w=4u l=0.6u
xboostlift boost_lift boost_lift VSS VSS sg13_hv_nmos w=4u l=0.6u   $ trips near two thresholds, above any plateau
xboosts1 boost_mid down_b VDDH VDDH sg13_hv_pmos w=2u l=0.5u
xboosts2 gate_down boost_b boost_mid VDDH sg13_hv_pmos w=2u l=0.5u

* pull-down hold under SAFE_SLICE
xholds hold_r slice_b VDDH VDDH sg13_hv_pmos w=2u l=0.5u
xholdr hold_r gate_down VSS rppd w=0.5u l=200u                    $ no faster than the normal turn-on

* switch
xdecouple VDDH VSS cap_cmim w=80u l=80u                          $ 10 pF, slows the package ringing
xrailcap FSOURCE VSS cap_cmim w=58u l=58u                        $ 5 pF, less of a VDDH ramp couples into FSOURCE
xpullup FSOURCE gate_up VDDH VDDH sg13_hv_pmos w=500u l=0.5u ng=50   $ little overdrive at the link current
xpulldown FSOURCE gate_down VSS VSS sg13_hv_nmos w=400u l=0.6u ng=40 $ read drop under 6 ohm

* pull-down fully on
xfullp down_part gate_down VDDH VDDH sg13_hv_pmos w=2u l=0.5u
xfulln down_part quiet VSS VSS sg13_hv_nmos w=0.3u l=20u          $ trips within a threshold of VDDH

* pulse latch, set by the enable, cleared once the pull-down is fully on
xpulsep1 pulse_mid enable quiet quiet sg13_hv_pmos w=2u l=0.5u
xpulsep2 pulse_b pulse pulse_mid quiet sg13_hv_pmos w=2u l=0.5u
xpulsep3 pulse_b down_part pulse_mid quiet sg13_hv_pmos w=2u l=0.5u
xpulsen1 pulse_b enable VSS VSS sg13_hv_nmos w=0.5u l=0.6u
xpulsen2 pulse_b pulse pulse_hold VSS sg13_hv_nmos w=0.5u l=0.6u
xpulsen3 pulse_hold down_part VSS VSS sg13_hv_nmos w=0.5u l=0.6u
xpulseip pulse pulse_b quiet quiet sg13_hv_pmos w=0.5u l=0.5u
xpulsein pulse pulse_b VSS VSS sg13_hv_nmos w=1u l=0.6u
xpulsecap pulse VSS cap_cmim w=5u l=5u                           $ with the strong NMOS, clear after a VDDH ramp

* slice safe signal, in a pulse only once the fall has completed
* Releasing the program gates as soon as the pull-up is sensed off leaves
* FSOURCE floating between two devices that are both off, and the gates'
* fall then kicks the unselected links, so SAFE_SLICE waits for the pulse latch.
xslice1p1 slice_b SAFE_H VDDH VDDH sg13_hv_pmos w=1u l=0.5u
xslice1p2 slice_b pulse_b VDDH VDDH sg13_hv_pmos w=1u l=0.5u
xslice1n1 slice_b SAFE_H slice_mid VSS sg13_hv_nmos w=1u l=0.6u
xslice1n2 slice_mid pulse_b VSS VSS sg13_hv_nmos w=1u l=0.6u
xslice2p SAFE_SLICE slice_b VDDH VDDH sg13_hv_pmos w=8u l=0.5u   $ 0.5 pF of shifter inputs
xslice2n SAFE_SLICE slice_b VSS VSS sg13_hv_nmos w=4u l=0.6u
xslicelow slice_b VSS cap_cmim w=10u l=10u
xslicehigh VDDH SAFE_SLICE cap_cmim w=20u l=20u                  $ SAFE_SLICE follows a VDDH ramp before its gates work

* FS_LOW after the pull-down is fully on
xlowsense low_settle down_part VSS VSS sg13_hv_nmos w=1u l=0.6u
xlowload low_settle VSS VDD VDD sg13_lv_pmos w=0.15u l=10u        $ with the cap, the settle
xlowcap low_settle VSS cap_cmim w=5u l=5u
xlow1p low_b low_settle VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xlow1n low_b low_settle VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xlow2p FS_LOW low_b VDD VDD sg13_lv_pmos w=1u l=0.13u
xlow2n FS_LOW low_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends fsource
