* Sense flip-flop
.subckt sense_ff VDD VDD_SW VSS IN_L IN_R SAE RST_N DEF DOUT

* invert strobe
xis_p SAEB SAE VDD_SW VDD_SW sg13_lv_pmos w=2u l=0.13u
xis_n SAEB SAE VSS VSS sg13_lv_nmos w=1u l=0.13u

* StrongARM input stage
xtail TAIL SAEB VDD_SW VDD_SW sg13_lv_pmos w=1u l=0.13u       $ slow edge, less kick into the bit lines
xinl XL IN_L TAIL VDD_SW sg13_lv_pmos w=8u l=0.5u ng=2      $ 1.6 mV sigma per pair
xinr XR IN_R TAIL VDD_SW sg13_lv_pmos w=8u l=0.5u ng=2

* cross-coupled latch
xlpl OL OR XL VDD_SW sg13_lv_pmos w=2u l=0.3u              $ larger latches raised the offset
xlpr OR OL XR VDD_SW sg13_lv_pmos w=2u l=0.3u
xlnl OL OR VSS VSS sg13_lv_nmos w=2u l=0.5u                $ 1 um2, divided by the input gain
xlnr OR OL VSS VSS sg13_lv_nmos w=2u l=0.5u

* reset while SAE is low
xrxl XL SAEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrxr XR SAEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrol OL SAEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xror OR SAEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Buffer both outputs. The set and clear devices load OL and OR by an amount
* that follows the held bit, and the latch must see equal loads.
xbl1_p OLB OL VDD_SW VDD_SW sg13_lv_pmos w=0.6u l=0.13u
xbl1_n OLB OL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbl2_p CLR OLB VDD_SW VDD_SW sg13_lv_pmos w=0.6u l=0.13u
xbl2_n CLR OLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbr1_p ORB OR VDD_SW VDD_SW sg13_lv_pmos w=0.6u l=0.13u
xbr1_n ORB OR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbr2_p SET ORB VDD_SW VDD_SW sg13_lv_pmos w=0.6u l=0.13u
xbr2_n SET ORB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* The low input draws more current, so OR rises when IN_L is higher. SET
* and CLR rest at 0 V, and also with VDD_SW off, so the latch below holds.
xset QB SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u             $ beats the 0.15/1 latch PMOS
xclr Q CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* invert reset on VDD
xir_p RSTB RST_N VDD VDD sg13_lv_pmos w=0.3u l=1u            $ leaks 1 pA while RST_N is high
xir_n RSTB RST_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Force DEF while RST_N is low. xdq ties Q to DEF, which pulls it low for
* DEF at 0 V and only helps it high for DEF at VDD.
xdq Q RSTB DEF VSS sg13_lv_nmos w=0.3u l=0.13u
xdqb QB RSTB DSTACK VSS sg13_lv_nmos w=0.3u l=0.13u
xdqs DSTACK DEF VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Hold latch on VDD. Its PMOS are weak so that the NMOS above win, and
* its NMOS are minimum length because longer lv NMOS leak more.
xhq_p Q QB VDD VDD sg13_lv_pmos w=0.15u l=1u
xhq_n Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xhb_p QB Q VDD VDD sg13_lv_pmos w=0.15u l=1u
xhb_n QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* drive DOUT
xo_p DOUT QB VDD VDD sg13_lv_pmos w=0.5u l=0.3u             $ 20 fF load, low leakage
xo_n DOUT QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends sense_ff
