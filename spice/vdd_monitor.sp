* VDD monitor
.subckt vdd_monitor VDD VDDH VSS ARM SAFE_H

* PTAT bias, VT ln 2 across rref
xqa ua ua VSS VSS npn13G2 Nx=1 selft=0
xqb cb ua vr VSS npn13G2 Nx=8 selft=0
xrref vr VSS VSS rhigh w=0.5u l=1522u                      $ 4.5 Mohm, about 7 nA in the master
xcasb m br cb VSS sg13_hv_nmos w=0.5u l=0.6u
xpm m m VDDH VDDH sg13_hv_pmos w=10u l=4u
xpa ua m VDDH VDDH sg13_hv_pmos w=2.5u l=4u                $ quarter of the master, sets ln 2

* start-up
* The caps kick the bias loop during the VDDH ramp. xpst then feeds ua until
* the master has charged z, because a kick alone left the loop off at -40 C.
xkickm m VSS cap_cmim w=4u l=4u
xkicku VDDH ua cap_cmim w=2u l=2u
xkickb VDDH br cap_cmim w=2u l=2u
xzcap z VSS cap_cmim w=2u l=2u
xzsense z m VDDH VDDH sg13_hv_pmos w=9u l=4u
xpst ua z VDDH VDDH sg13_hv_pmos w=0.15u l=20u             $ weak, limits the start-up overshoot

* sink bias line
xpb nb m VDDH VDDH sg13_hv_pmos w=0.9u l=4u
xnb0 nb nb VSS VSS sg13_hv_nmos w=0.3u l=4u                $ unit devices, the stack ratio tracks over temperature
xnb1 nb nb VSS VSS sg13_hv_nmos w=0.3u l=4u

* trip reference, four small junctions up, three large ones down
* b2 = VBE + 3 VT ln(16 I_small / I_large), static on VDDH, so no resistor
* has to follow VDD.
xps br m VDDH VDDH sg13_hv_pmos w=11u l=4u                 $ 24 times the large-junction current
xqs4 br br s3 VSS npn13G2 Nx=1 selft=0
xqs3 s3 s3 s2 VSS npn13G2 Nx=1 selft=0
xqs2 s2 s2 s1 VSS npn13G2 Nx=1 selft=0
xqs1 s1 s1 VSS VSS npn13G2 Nx=1 selft=0
xql10 br br l1 VSS npn13G2 Nx=8 selft=0
xql11 br br l1 VSS npn13G2 Nx=8 selft=0
xql20 l1 l1 l2 VSS npn13G2 Nx=8 selft=0
xql21 l1 l1 l2 VSS npn13G2 Nx=8 selft=0
xql30 l2 l2 b2 VSS npn13G2 Nx=8 selft=0
xql31 l2 l2 b2 VSS npn13G2 Nx=8 selft=0
xnl b2 nb VSS VSS sg13_hv_nmos w=0.3u l=4u
xcb2 b2 VSS cap_cmim w=4.5u l=4.5u                          $ holds b2 while ep moves

* comparator pair, VDD against b2
xqc0 cc VDD ep VSS npn13G2 Nx=1 selft=0
xqc1 cc VDD ep VSS npn13G2 Nx=1 selft=0
xqc2 cc VDD ep VSS npn13G2 Nx=1 selft=0
xqr0 cr b2 ep VSS npn13G2 Nx=1 selft=0
xqr1 cr b2 ep VSS npn13G2 Nx=1 selft=0
xnt ep nb VSS VSS sg13_hv_nmos w=6.6u l=4u
xcasc dc br cc VSS sg13_hv_nmos w=0.5u l=0.6u
xcasr x br cr VSS sg13_hv_nmos w=0.5u l=0.6u

* falling-edge kick
* A fast VDD drop pulls ep down through xqk, so xqr takes the tail at once.
* On a rise xqk blocks, and xnk resets kk.
xkickep VDD kk cap_cmim w=6.3u l=6.3u
xqk ep ep kk VSS npn13G2 Nx=1 selft=0
xnk kk nb VSS VSS sg13_hv_nmos w=0.6u l=4u

* current comparison at x
xpd dc dc VDDH VDDH sg13_hv_pmos w=0.5u l=1u                $ small, so the mirror follows within 0.2 us
xmx x dc VDDH VDDH sg13_hv_pmos w=0.5u l=1u
xns dc nb VSS VSS sg13_hv_nmos w=0.3u l=8u                 $ keeps dc near conduction

* hysteresis
xph hs m VDDH VDDH sg13_hv_pmos w=0.5u l=8u
xphs x y hs VDDH sg13_hv_pmos w=0.3u l=0.5u

* x clamps and class-B gain
* x sits between the two clamps, so it moves about 0.2 V between states.
* xp3 and xny each conduct only in their own state.
xplo x x VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u
xpv1 n1 n1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u
xpv2 vg vg n1 VDDH sg13_hv_pmos w=0.3u l=0.5u
xnvg vg nb VSS VSS sg13_hv_nmos w=0.3u l=8u
xpf f2 vg x VDDH sg13_hv_pmos w=0.3u l=0.5u
xnfd f2 f2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
xp3 y x VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u
xny y f2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u
xyc VDDH y cap_cmim w=1u l=1u                              $ y follows a VDDH ramp, so SAFE_H starts high

* VDD-bad buffer
xb1p yb y VDDH VDDH sg13_hv_pmos w=0.3u l=1u                $ low threshold, y swings less
xb1n yb y VSS VSS sg13_hv_nmos w=1u l=0.6u
xb2p vdd_bad yb VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u
xb2n vdd_bad yb VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* ARM shifter and SAFE_H driver
xarm ARM vdd_bad arm_h arm_hb VDD VDDH VSS level_shifter
xsafe1p safe_b arm_hb VDDH VDDH sg13_hv_pmos w=1u l=0.5u
xsafe1n safe_b arm_hb VSS VSS sg13_hv_nmos w=0.5u l=0.6u
xsafe2p SAFE_H safe_b VDDH VDDH sg13_hv_pmos w=8u l=0.5u
xsafe2n SAFE_H safe_b VSS VSS sg13_hv_nmos w=4u l=0.6u
.ends vdd_monitor
