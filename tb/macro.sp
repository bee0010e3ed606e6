* Numelt macro harness

* Gear integration, because trapezoidal integration rings on the logic's
* internal nodes and the first Newton step of the next time point then runs
* away (the kit's PSP model has no voltage limiting).
.option method=gear

* supplies and package
* The supplies are steady from time 0 and each deck presets the macro asleep
* with .ic, because the operating point of the whole macro at full supply
* with VDD_SW up does not converge, and a supply ramp is the subject of the
* power-up bench alone.
vvdd VDD 0 {vdd}
vvddh VDDH_PKG 0 {vddh}
rpackage VDDH_PKG VDDH_BOND 1
lpackage VDDH_BOND VDDH 3n
vdriver VDRV 0 {vdd}

* pin drivers
* The clock source runs freely and SRC_CLK_EN gates it, so a bench can stop CLK.
xclock_gate CLK_GATED SRC_CLK SRC_CLK_EN VDRV 0 sg13g2_and2_1
xdrive_clk CLK CLK_GATED VDRV 0 sg13g2_buf_2
xdrive_rst RST_N SRC_RST_N VDRV 0 sg13g2_buf_1
xdrive_rd RD SRC_RD VDRV 0 sg13g2_buf_1
xdrive_pgm PGM SRC_PGM VDRV 0 sg13g2_buf_1
xdrive_tr0 TR0 SRC_TR0 VDRV 0 sg13g2_buf_1
xdrive_tr1 TR1 SRC_TR1 VDRV 0 sg13g2_buf_1
xdrive_addr0 ADDR0 SRC_ADDR0 VDRV 0 sg13g2_buf_1
xdrive_addr1 ADDR1 SRC_ADDR1 VDRV 0 sg13g2_buf_1
xdrive_addr2 ADDR2 SRC_ADDR2 VDRV 0 sg13g2_buf_1
xdrive_addr3 ADDR3 SRC_ADDR3 VDRV 0 sg13g2_buf_1
xdrive_din DIN SRC_DIN VDRV 0 sg13g2_buf_1

* per-bit defaults, odd bits 1
rdefault0 DEF0 0 1k
rdefault1 DEF1 VDD 1k
rdefault2 DEF2 0 1k
rdefault3 DEF3 VDD 1k
rdefault4 DEF4 0 1k
rdefault5 DEF5 VDD 1k
rdefault6 DEF6 0 1k
rdefault7 DEF7 VDD 1k
rdefault8 DEF8 0 1k
rdefault9 DEF9 VDD 1k
rdefault10 DEF10 0 1k
rdefault11 DEF11 VDD 1k
rdefault12 DEF12 0 1k
rdefault13 DEF13 VDD 1k
rdefault14 DEF14 0 1k
rdefault15 DEF15 VDD 1k

* macro
xcore VDD VDDH 0 CLK RST_N RD PGM TR0 TR1 ADDR0 ADDR1 ADDR2 ADDR3 DIN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ BUSY VALID
+ DEF0 DEF1 DEF2 DEF3 DEF4 DEF5 DEF6 DEF7 DEF8 DEF9 DEF10 DEF11 DEF12 DEF13 DEF14 DEF15
+ FSOURCE
+ FN_L0 FN_L1 FN_L2 FN_L3 FN_L4 FN_L5 FN_L6 FN_L7 FN_L8 FN_L9 FN_L10 FN_L11 FN_L12 FN_L13 FN_L14 FN_L15
+ FN_R0 FN_R1 FN_R2 FN_R3 FN_R4 FN_R5 FN_R6 FN_R7 FN_R8 FN_R9 FN_R10 FN_R11 FN_R12 FN_R13 FN_R14 FN_R15 numelt_core

* output loads
cout0 DOUT0 0 20f
cout1 DOUT1 0 20f
cout2 DOUT2 0 20f
cout3 DOUT3 0 20f
cout4 DOUT4 0 20f
cout5 DOUT5 0 20f
cout6 DOUT6 0 20f
cout7 DOUT7 0 20f
cout8 DOUT8 0 20f
cout9 DOUT9 0 20f
cout10 DOUT10 0 20f
cout11 DOUT11 0 20f
cout12 DOUT12 0 20f
cout13 DOUT13 0 20f
cout14 DOUT14 0 20f
cout15 DOUT15 0 20f
cbusy BUSY 0 20f
cvalid VALID 0 20f
