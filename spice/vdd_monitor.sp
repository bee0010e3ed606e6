* VDD monitor
.subckt vdd_monitor VDD VDDH VSS ARM SAFE_H

* VDD-good detector
xstack1 stack1 stack1 VDDH VDDH sg13_hv_pmos w=0.3u l=10u  $ five diodes set a nA bias
xstack2 stack2 stack2 stack1 stack1 sg13_hv_pmos w=0.3u l=10u
xstack3 stack3 stack3 stack2 stack2 sg13_hv_pmos w=0.3u l=10u
xstack4 stack4 stack4 stack3 stack3 sg13_hv_pmos w=0.3u l=10u
xstack5 sense sense stack4 stack4 sg13_hv_pmos w=0.3u l=10u
xsense sense VDD sense_source VSS sg13_hv_nmos w=0.5u l=3u      $ lifted source raises the trip
xlift sense_source sense_source VSS VSS sg13_hv_nmos w=0.5u l=3u
xstart VDDH sense cap_cmim w=12u l=12u                         $ holds sense high as VDDH ramps
xgoodp vdd_good sense VDDH VDDH sg13_hv_pmos w=0.3u l=20u      $ weak, sense droops when VDD is low
xgoodn vdd_good sense VSS VSS sg13_hv_nmos w=0.3u l=5u          $ long, sense sits near 0.4 V when good
xbadp vdd_bad vdd_good VDDH VDDH sg13_hv_pmos w=1u l=0.5u
xbadn vdd_bad vdd_good VSS VSS sg13_hv_nmos w=0.5u l=0.6u

* ARM shifter and SAFE_H driver
xarm ARM vdd_bad arm_h arm_hb VDD VDDH VSS level_shifter
xsafe1p safe_b arm_hb VDDH VDDH sg13_hv_pmos w=1u l=0.5u
xsafe1n safe_b arm_hb VSS VSS sg13_hv_nmos w=0.5u l=0.6u
xsafe2p SAFE_H safe_b VDDH VDDH sg13_hv_pmos w=8u l=0.5u       $ first-cut edge into fsource
xsafe2n SAFE_H safe_b VSS VSS sg13_hv_nmos w=4u l=0.6u
.ends vdd_monitor
