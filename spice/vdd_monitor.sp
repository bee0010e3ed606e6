* VDD monitor
.subckt vdd_monitor VDD VDDH VSS ARM SAFE_H

* bandgap pair, bases on VDD
* Each npn13G2 instance draws its own area spread, so Q1 and Q2 (1:8) are
* 4 and 32 single units. Self-heating is off, because the kit's thermal
* node stalls the solver at zero current and when cold.
xq1_0 mirror VDD emit VSS npn13G2 Nx=1 selft=0
xq1_1 mirror VDD emit VSS npn13G2 Nx=1 selft=0
xq1_2 mirror VDD emit VSS npn13G2 Nx=1 selft=0
xq1_3 mirror VDD emit VSS npn13G2 Nx=1 selft=0
xq2_0 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_1 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_2 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_3 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_4 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_5 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_6 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_7 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_8 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_9 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_10 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_11 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_12 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_13 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_14 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_15 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_16 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_17 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_18 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_19 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_20 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_21 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_22 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_23 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_24 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_25 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_26 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_27 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_28 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_29 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_30 compare VDD emit2 VSS npn13G2 Nx=1 selft=0
xq2_31 compare VDD emit2 VSS npn13G2 Nx=1 selft=0

* trip resistors
* R2 (11 segments) and R1 (28 segments) are equal 2.2 kohm units, so
* their ratio holds over process. The trip is VBE1 + 2 (R1/R2) VT ln 8.
* The two lowest R1 units are shorted while VDD is good, which moves the
* falling trip about 20 mV below the rising one.
xr2_0 emit2 r2_1 VSS rhigh w=2u l=3u
xr2_1 r2_1 r2_2 VSS rhigh w=2u l=3u
xr2_2 r2_2 r2_3 VSS rhigh w=2u l=3u
xr2_3 r2_3 r2_4 VSS rhigh w=2u l=3u
xr2_4 r2_4 r2_5 VSS rhigh w=2u l=3u
xr2_5 r2_5 r2_6 VSS rhigh w=2u l=3u
xr2_6 r2_6 r2_7 VSS rhigh w=2u l=3u
xr2_7 r2_7 r2_8 VSS rhigh w=2u l=3u
xr2_8 r2_8 r2_9 VSS rhigh w=2u l=3u
xr2_9 r2_9 r2_10 VSS rhigh w=2u l=3u
xr2_10 r2_10 emit VSS rhigh w=2u l=3u
xr1_0 emit r1_1 VSS rhigh w=2u l=3u
xr1_1 r1_1 r1_2 VSS rhigh w=2u l=3u
xr1_2 r1_2 r1_3 VSS rhigh w=2u l=3u
xr1_3 r1_3 r1_4 VSS rhigh w=2u l=3u
xr1_4 r1_4 r1_5 VSS rhigh w=2u l=3u
xr1_5 r1_5 r1_6 VSS rhigh w=2u l=3u
xr1_6 r1_6 r1_7 VSS rhigh w=2u l=3u
xr1_7 r1_7 r1_8 VSS rhigh w=2u l=3u
xr1_8 r1_8 r1_9 VSS rhigh w=2u l=3u
xr1_9 r1_9 r1_10 VSS rhigh w=2u l=3u
xr1_10 r1_10 r1_11 VSS rhigh w=2u l=3u
xr1_11 r1_11 r1_12 VSS rhigh w=2u l=3u
xr1_12 r1_12 r1_13 VSS rhigh w=2u l=3u
xr1_13 r1_13 r1_14 VSS rhigh w=2u l=3u
xr1_14 r1_14 r1_15 VSS rhigh w=2u l=3u
xr1_15 r1_15 r1_16 VSS rhigh w=2u l=3u
xr1_16 r1_16 r1_17 VSS rhigh w=2u l=3u
xr1_17 r1_17 r1_18 VSS rhigh w=2u l=3u
xr1_18 r1_18 r1_19 VSS rhigh w=2u l=3u
xr1_19 r1_19 r1_20 VSS rhigh w=2u l=3u
xr1_20 r1_20 r1_21 VSS rhigh w=2u l=3u
xr1_21 r1_21 r1_22 VSS rhigh w=2u l=3u
xr1_22 r1_22 r1_23 VSS rhigh w=2u l=3u
xr1_23 r1_23 r1_24 VSS rhigh w=2u l=3u
xr1_24 r1_24 r1_25 VSS rhigh w=2u l=3u
xr1_25 r1_25 hyst VSS rhigh w=2u l=3u
xr1_26 hyst r1_27 VSS rhigh w=2u l=3u
xr1_27 r1_27 foot VSS rhigh w=2u l=3u
xhyst hyst good_late foot VSS sg13_lv_nmos w=4u l=0.13u     $ 0.2 kohm against the shorted 4.3 kohm

* enable
xenable foot ARM VSS VSS sg13_lv_nmos w=1u l=0.13u          $ 1 kohm in 60 kohm, least off-current at short L

* collector mirror
* Wide devices in weak inversion hold the collectors 0.25 to 0.45 V below
* VDD, so Q2 stays out of saturation at 85 C.
xmd mirror mirror VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8   $ 5 um fingers, wider ones model a higher VSG
xmo compare mirror VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
xidle mirror ARM VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* second stage
* compare is high above the trip. xcompare, a tenth of xmd, pulls decide
* high against a fifth of the Q1 current in xsink, so decide falls as soon
* as the mirror output wins.
xtap tail mirror VDD VDD sg13_lv_pmos w=4u l=0.5u           $ a tenth of xmd
xtap_load tail tail VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsink decide tail sink VSS sg13_lv_nmos w=1u l=0.13u
xsink_enable sink ARM VSS VSS sg13_lv_nmos w=1u l=0.13u
xcompare decide compare VDD VDD sg13_lv_pmos w=2u l=0.25u   $ small gate, compare moves on a few uA

* bad default
* decide is pulled high with ARM low, and weakly at all times, because below
* about 0.6 V the core decides nothing and leakage alone would set decide.
xidle_decide decide ARM VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xkeep keep VSS VDD VDD sg13_lv_pmos w=0.15u l=80u           $ 50 nA at the trip, a fifth of the sink
xkeep_near decide VSS keep VDD sg13_lv_pmos w=0.15u l=1u    $ keeps the long gate off decide

* good on VDD
xgood_p good decide VDD VDD sg13_lv_pmos w=0.5u l=0.5u      $ long L, less off-current
xgood_n good decide VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* late copy for the hysteresis switch
* The switch closes about 10 ns after good rises. Closing it at once made a
* regenerative loop fast enough to stop the power-up testbench with
* 'timestep too small'.
xgood_bp good_b good VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xgood_bn good_b good VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xlate_p good_late good_b VDD VDD sg13_lv_pmos w=0.15u l=1u   $ weak, slow edge
xlate_n good_late good_b VSS VSS sg13_lv_nmos w=0.15u l=1u

* wire loads, compare and emit2 along the Q2 array
xwire_compare compare VSS cparasitic c=10f
xwire_emit2 emit2 VSS cparasitic c=10f
xwire_decide decide VSS cparasitic c=5f
xwire_good good VSS cparasitic c=5f

* VDD-bad node on VDDH
* hold is pulled down only through xcascode, whose gate on VDD keeps VDDH
* off the lv device and opens with VDD absent.
xpull hold VSS VDDH VDDH sg13_hv_pmos w=0.3u l=40u          $ 0.6 to 1.2 uA
xfollow VDDH hold cap_cmim w=3u l=3u                         $ hold follows a fast VDDH ramp
xcascode hold VDD cascode VSS sg13_hv_nmos w=0.6u l=0.6u
xdown cascode good VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* VDD-bad buffer
xbuffer1p hold_b hold VDDH VDDH sg13_hv_pmos w=0.3u l=1u   $ low threshold, flips early as hold rises
xbuffer1n hold_b hold VSS VSS sg13_hv_nmos w=1u l=0.6u
xbuffer2p vdd_bad hold_b VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u
xbuffer2n vdd_bad hold_b VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* ARM shifter and SAFE_H driver
xarm ARM vdd_bad arm_h arm_hb VDD VDDH VSS level_shifter
xsafe1p safe_b arm_hb VDDH VDDH sg13_hv_pmos w=1u l=0.5u
xsafe1n safe_b arm_hb VSS VSS sg13_hv_nmos w=0.5u l=0.6u
xsafe2p SAFE_H safe_b VDDH VDDH sg13_hv_pmos w=8u l=0.5u
xsafe2n SAFE_H safe_b VSS VSS sg13_hv_nmos w=0.6u l=0.6u    $ a few ns fall, softer on the VDDH package

* SAFE_H start on a fast VDDH ramp
* Below about 1 V at -40 C the hv devices are off and the driver's gate
* rides up with VDDH. The capacitor holds safe_b low, so the driver follows
* VDDH as soon as it can conduct.
xsafe_low safe_b VSS cap_cmim w=6u l=6u
.ends vdd_monitor
