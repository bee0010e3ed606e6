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
xdownsp down_off gate_down VDDH VDDH sg13_hv_pmos w=0.3u l=15u $ trips near 40 uA in the pull-down, fast edge

* pull-up gate drive
xupoffs up_off_r rise VDDH VDDH sg13_hv_pmos w=2u l=0.5u
xupoffr gate_up up_off_r VSS rppd w=0.5u l=72u                  $ Vsg over R, intact-link fall under 10 V/us
xupref up_ref_r rise_b VDDH VDDH sg13_hv_pmos w=2u l=0.5u
xupfeed up_ref_r up_clamp VSS rppd w=0.5u l=31u                  $ feeds the clamp at 3.0 V
xupclampp up_clamp_mid up_clamp_mid up_clamp up_clamp sg13_hv_pmos w=10u l=0.5u  $ pull-up threshold sets the slope
xupclampn up_clamp_mid up_clamp_mid VSS VSS sg13_hv_nmos w=2u l=1u   $ cancels the mirror diode
xuprefr up_clamp up_ref VSS rppd w=0.5u l=48u                    $ Vsg over R, free of VDDH
xupdiode up_ref up_ref VSS VSS sg13_hv_nmos w=2u l=1u
xupclear up_ref rise_b VSS VSS sg13_hv_nmos w=0.5u l=0.6u
xupsink gate_up up_ref VSS VSS sg13_hv_nmos w=2u l=1u            $ constant current down to 0.3 V
xupstep1 gate_up rise_step up_step VSS sg13_hv_nmos w=2u l=0.6u   $ narrow, a wide one kicks an open-link FSOURCE
xupmirror up_step up_step VDDH VDDH sg13_hv_pmos w=10u l=0.5u   $ 1:50 mirror bounds the step
xupstep2 up_step_r rise_step VSS VSS sg13_hv_nmos w=2u l=0.6u
xupstepr up_step up_step_r VSS rppd w=0.5u l=38u
xupmiller gate_up FSOURCE cap_cmim w=45u l=45u                  $ 3 pF, sets the slope with the drive current

* pull-down gate drive
xdownfast gate_down fall_b down_edge VSS sg13_hv_nmos w=4u l=0.6u
xdownedge down_edge down_edge VSS VSS sg13_hv_nmos w=4u l=0.6u   $ fast only down to the threshold
xdownoff gate_down fall_b VSS VSS sg13_hv_nmos w=0.5u l=1u          $ slow below it, the Miller cap kicks FSOURCE
xdownons down_on_r fall_b VDDH VDDH sg13_hv_pmos w=2u l=0.5u
xdownonr down_on_r gate_down VSS rppd w=0.5u l=200u               $ slows the last volt, where the fuse nodes are largest
xdownmiller gate_down FSOURCE cap_cmim w=45u l=45u

* switch
xdecouple VDDH VSS cap_cmim w=80u l=80u                          $ 10 pF, slows the package ringing
xpullup FSOURCE gate_up VDDH VDDH sg13_hv_pmos w=500u l=0.5u ng=50   $ little overdrive at the link current
xpulldown FSOURCE gate_down VSS VSS sg13_hv_nmos w=400u l=0.6u ng=40 $ read drop under 6 ohm

* slice safe signal
xslice1p slice_b SAFE_H VDDH VDDH sg13_hv_pmos w=1u l=0.5u
xslice1n slice_b SAFE_H VSS VSS sg13_hv_nmos w=0.5u l=0.6u
xslice2p SAFE_SLICE slice_b VDDH VDDH sg13_hv_pmos w=8u l=0.5u   $ 0.5 pF of shifter inputs
xslice2n SAFE_SLICE slice_b VSS VSS sg13_hv_nmos w=4u l=0.6u

* FSOURCE-low detector
xlowsense low_sense FSOURCE VSS VSS sg13_hv_nmos w=20u l=0.6u   $ wide, trips near 0.5 V
xlowload low_sense VSS VDD VDD sg13_lv_pmos w=0.15u l=10u
xlow1p low_b low_sense VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xlow1n low_b low_sense VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xlow2p FS_LOW low_b VDD VDD sg13_lv_pmos w=1u l=0.13u
xlow2n FS_LOW low_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends fsource
