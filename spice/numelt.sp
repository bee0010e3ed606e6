* Numelt top

.subckt numelt_core VDD VDDH VSS CLK RST_N RD PGM TR0 TR1 ADDR0 ADDR1 ADDR2 ADDR3 DIN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ BUSY VALID
+ DEF0 DEF1 DEF2 DEF3 DEF4 DEF5 DEF6 DEF7 DEF8 DEF9 DEF10 DEF11 DEF12 DEF13 DEF14 DEF15
+ FSOURCE
+ FN_L0 FN_L1 FN_L2 FN_L3 FN_L4 FN_L5 FN_L6 FN_L7 FN_L8 FN_L9 FN_L10 FN_L11 FN_L12 FN_L13 FN_L14 FN_L15
+ FN_R0 FN_R1 FN_R2 FN_R3 FN_R4 FN_R5 FN_R6 FN_R7 FN_R8 FN_R9 FN_R10 FN_R11 FN_R12 FN_R13 FN_R14 FN_R15

* power gate and wake
xgate VDD VSS VDD_SW RST_N RD PGM SLEEP RD_ACK PGM_ACK VALID_SET BUSY_I SAE_I PRST_N ARM RD_REQ PGM_REQ VALID SAE BUSY
+ CLK CLK_SW power_gate

* sequencer on the switched supply
xctrl CLK_SW PRST_N RST_N RD_REQ PGM_REQ PGM TR0 TR1 ADDR0 ADDR1 ADDR2 ADDR3 DIN FS_LOW VALID FS_EN
+ SEL_L0 SEL_L1 SEL_L2 SEL_L3 SEL_L4 SEL_L5 SEL_L6 SEL_L7 SEL_L8 SEL_L9 SEL_L10 SEL_L11 SEL_L12 SEL_L13 SEL_L14 SEL_L15
+ SEL_R0 SEL_R1 SEL_R2 SEL_R3 SEL_R4 SEL_R5 SEL_R6 SEL_R7 SEL_R8 SEL_R9 SEL_R10 SEL_R11 SEL_R12 SEL_R13 SEL_R14 SEL_R15
+ LOAD TEST REF_L REF_R SAE_I VALID_SET BUSY_I SLEEP RD_ACK PGM_ACK VDD_SW VSS numelt_ctrl

* supply monitor and program switch
xmonitor VDD VDDH VSS ARM SAFE_H vdd_monitor
xfsource VDD VDDH VSS FS_EN SAFE_H FSOURCE SAFE_SLICE FS_LOW fsource

* bit slices
xbit0 VDD VDD_SW VDDH VSS FN_L0 FN_R0 SEL_L0 SEL_R0 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF0 DOUT0 bit_slice
xbit1 VDD VDD_SW VDDH VSS FN_L1 FN_R1 SEL_L1 SEL_R1 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF1 DOUT1 bit_slice
xbit2 VDD VDD_SW VDDH VSS FN_L2 FN_R2 SEL_L2 SEL_R2 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF2 DOUT2 bit_slice
xbit3 VDD VDD_SW VDDH VSS FN_L3 FN_R3 SEL_L3 SEL_R3 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF3 DOUT3 bit_slice
xbit4 VDD VDD_SW VDDH VSS FN_L4 FN_R4 SEL_L4 SEL_R4 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF4 DOUT4 bit_slice
xbit5 VDD VDD_SW VDDH VSS FN_L5 FN_R5 SEL_L5 SEL_R5 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF5 DOUT5 bit_slice
xbit6 VDD VDD_SW VDDH VSS FN_L6 FN_R6 SEL_L6 SEL_R6 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF6 DOUT6 bit_slice
xbit7 VDD VDD_SW VDDH VSS FN_L7 FN_R7 SEL_L7 SEL_R7 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF7 DOUT7 bit_slice
xbit8 VDD VDD_SW VDDH VSS FN_L8 FN_R8 SEL_L8 SEL_R8 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF8 DOUT8 bit_slice
xbit9 VDD VDD_SW VDDH VSS FN_L9 FN_R9 SEL_L9 SEL_R9 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF9 DOUT9 bit_slice
xbit10 VDD VDD_SW VDDH VSS FN_L10 FN_R10 SEL_L10 SEL_R10 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF10 DOUT10 bit_slice
xbit11 VDD VDD_SW VDDH VSS FN_L11 FN_R11 SEL_L11 SEL_R11 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF11 DOUT11 bit_slice
xbit12 VDD VDD_SW VDDH VSS FN_L12 FN_R12 SEL_L12 SEL_R12 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF12 DOUT12 bit_slice
xbit13 VDD VDD_SW VDDH VSS FN_L13 FN_R13 SEL_L13 SEL_R13 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF13 DOUT13 bit_slice
xbit14 VDD VDD_SW VDDH VSS FN_L14 FN_R14 SEL_L14 SEL_R14 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF14 DOUT14 bit_slice
xbit15 VDD VDD_SW VDDH VSS FN_L15 FN_R15 SEL_L15 SEL_R15 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF15 DOUT15 bit_slice

* wire loads across 16 slices, about 400 um of Metal2 each
xwire_load LOAD VSS cparasitic c=45f
xwire_test TEST VSS cparasitic c=45f
xwire_ref_l REF_L VSS cparasitic c=45f
xwire_ref_r REF_R VSS cparasitic c=45f
xwire_sae SAE VSS cparasitic c=45f
xwire_rst RST_N VSS cparasitic c=45f
xwire_safe SAFE_SLICE VSS cparasitic c=45f
xwire_vddsw VDD_SW VSS cparasitic c=200f
.ends numelt_core

* FSOURCE rail
* Wide Metal3 fed from fsource at slice 0. Each 25 um step is 0.1 ohm and 8 fF,
* so slice 15 sees 1.5 ohm, inside the 5 ohm budget of the program path.
.subckt fsource_rail FSOURCE VSS
+ RAIL0 RAIL1 RAIL2 RAIL3 RAIL4 RAIL5 RAIL6 RAIL7 RAIL8 RAIL9 RAIL10 RAIL11 RAIL12 RAIL13 RAIL14 RAIL15
xsegment_0 FSOURCE RAIL0 Rparasitic R=0.05
xsegment_1 RAIL0 RAIL1 Rparasitic R=0.1
xsegment_2 RAIL1 RAIL2 Rparasitic R=0.1
xsegment_3 RAIL2 RAIL3 Rparasitic R=0.1
xsegment_4 RAIL3 RAIL4 Rparasitic R=0.1
xsegment_5 RAIL4 RAIL5 Rparasitic R=0.1
xsegment_6 RAIL5 RAIL6 Rparasitic R=0.1
xsegment_7 RAIL6 RAIL7 Rparasitic R=0.1
xsegment_8 RAIL7 RAIL8 Rparasitic R=0.1
xsegment_9 RAIL8 RAIL9 Rparasitic R=0.1
xsegment_10 RAIL9 RAIL10 Rparasitic R=0.1
xsegment_11 RAIL10 RAIL11 Rparasitic R=0.1
xsegment_12 RAIL11 RAIL12 Rparasitic R=0.1
xsegment_13 RAIL12 RAIL13 Rparasitic R=0.1
xsegment_14 RAIL13 RAIL14 Rparasitic R=0.1
xsegment_15 RAIL14 RAIL15 Rparasitic R=0.1
xcap_0 RAIL0 VSS cparasitic c=8f
xcap_1 RAIL1 VSS cparasitic c=8f
xcap_2 RAIL2 VSS cparasitic c=8f
xcap_3 RAIL3 VSS cparasitic c=8f
xcap_4 RAIL4 VSS cparasitic c=8f
xcap_5 RAIL5 VSS cparasitic c=8f
xcap_6 RAIL6 VSS cparasitic c=8f
xcap_7 RAIL7 VSS cparasitic c=8f
xcap_8 RAIL8 VSS cparasitic c=8f
xcap_9 RAIL9 VSS cparasitic c=8f
xcap_10 RAIL10 VSS cparasitic c=8f
xcap_11 RAIL11 VSS cparasitic c=8f
xcap_12 RAIL12 VSS cparasitic c=8f
xcap_13 RAIL13 VSS cparasitic c=8f
xcap_14 RAIL14 VSS cparasitic c=8f
xcap_15 RAIL15 VSS cparasitic c=8f
.ends fsource_rail

* links on the rail
.subckt fuse_array FSOURCE VSS
+ FN_L0 FN_L1 FN_L2 FN_L3 FN_L4 FN_L5 FN_L6 FN_L7 FN_L8 FN_L9 FN_L10 FN_L11 FN_L12 FN_L13 FN_L14 FN_L15
+ FN_R0 FN_R1 FN_R2 FN_R3 FN_R4 FN_R5 FN_R6 FN_R7 FN_R8 FN_R9 FN_R10 FN_R11 FN_R12 FN_R13 FN_R14 FN_R15
xrail FSOURCE VSS
+ RAIL0 RAIL1 RAIL2 RAIL3 RAIL4 RAIL5 RAIL6 RAIL7 RAIL8 RAIL9 RAIL10 RAIL11 RAIL12 RAIL13 RAIL14 RAIL15 fsource_rail
xlink_l0 RAIL0 FN_L0 VSS efuse
xlink_r0 RAIL0 FN_R0 VSS efuse
xlink_l1 RAIL1 FN_L1 VSS efuse
xlink_r1 RAIL1 FN_R1 VSS efuse
xlink_l2 RAIL2 FN_L2 VSS efuse
xlink_r2 RAIL2 FN_R2 VSS efuse
xlink_l3 RAIL3 FN_L3 VSS efuse
xlink_r3 RAIL3 FN_R3 VSS efuse
xlink_l4 RAIL4 FN_L4 VSS efuse
xlink_r4 RAIL4 FN_R4 VSS efuse
xlink_l5 RAIL5 FN_L5 VSS efuse
xlink_r5 RAIL5 FN_R5 VSS efuse
xlink_l6 RAIL6 FN_L6 VSS efuse
xlink_r6 RAIL6 FN_R6 VSS efuse
xlink_l7 RAIL7 FN_L7 VSS efuse
xlink_r7 RAIL7 FN_R7 VSS efuse
xlink_l8 RAIL8 FN_L8 VSS efuse
xlink_r8 RAIL8 FN_R8 VSS efuse
xlink_l9 RAIL9 FN_L9 VSS efuse
xlink_r9 RAIL9 FN_R9 VSS efuse
xlink_l10 RAIL10 FN_L10 VSS efuse
xlink_r10 RAIL10 FN_R10 VSS efuse
xlink_l11 RAIL11 FN_L11 VSS efuse
xlink_r11 RAIL11 FN_R11 VSS efuse
xlink_l12 RAIL12 FN_L12 VSS efuse
xlink_r12 RAIL12 FN_R12 VSS efuse
xlink_l13 RAIL13 FN_L13 VSS efuse
xlink_r13 RAIL13 FN_R13 VSS efuse
xlink_l14 RAIL14 FN_L14 VSS efuse
xlink_r14 RAIL14 FN_R14 VSS efuse
xlink_l15 RAIL15 FN_L15 VSS efuse
xlink_r15 RAIL15 FN_R15 VSS efuse
.ends fuse_array

* the macro
.subckt numelt VDD VDDH VSS CLK RST_N RD PGM TR0 TR1 ADDR0 ADDR1 ADDR2 ADDR3 DIN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ BUSY VALID
+ DEF0 DEF1 DEF2 DEF3 DEF4 DEF5 DEF6 DEF7 DEF8 DEF9 DEF10 DEF11 DEF12 DEF13 DEF14 DEF15
xcore VDD VDDH VSS CLK RST_N RD PGM TR0 TR1 ADDR0 ADDR1 ADDR2 ADDR3 DIN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ BUSY VALID
+ DEF0 DEF1 DEF2 DEF3 DEF4 DEF5 DEF6 DEF7 DEF8 DEF9 DEF10 DEF11 DEF12 DEF13 DEF14 DEF15
+ FSOURCE
+ FN_L0 FN_L1 FN_L2 FN_L3 FN_L4 FN_L5 FN_L6 FN_L7 FN_L8 FN_L9 FN_L10 FN_L11 FN_L12 FN_L13 FN_L14 FN_L15
+ FN_R0 FN_R1 FN_R2 FN_R3 FN_R4 FN_R5 FN_R6 FN_R7 FN_R8 FN_R9 FN_R10 FN_R11 FN_R12 FN_R13 FN_R14 FN_R15 numelt_core
xfuses FSOURCE VSS
+ FN_L0 FN_L1 FN_L2 FN_L3 FN_L4 FN_L5 FN_L6 FN_L7 FN_L8 FN_L9 FN_L10 FN_L11 FN_L12 FN_L13 FN_L14 FN_L15
+ FN_R0 FN_R1 FN_R2 FN_R3 FN_R4 FN_R5 FN_R6 FN_R7 FN_R8 FN_R9 FN_R10 FN_R11 FN_R12 FN_R13 FN_R14 FN_R15 fuse_array
.ends numelt
