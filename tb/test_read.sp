Numelt test read against the 10 kohm reference

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/rtl/numelt_ctrl.sp
.include spice/bit_slice.sp
.include spice/numelt.sp
.include tb/efuse_model.sp
.include tb/fuse_array_model.sp
.include tb/macro.sp

* left links of bits 0 to 7 and right links of bits 8 to 15 blown, 6 kohm then 16 kohm
xfuses FSOURCE 0
+ FN_L0 FN_L1 FN_L2 FN_L3 FN_L4 FN_L5 FN_L6 FN_L7 FN_L8 FN_L9 FN_L10 FN_L11 FN_L12 FN_L13 FN_L14 FN_L15
+ FN_R0 FN_R1 FN_R2 FN_R3 FN_R4 FN_R5 FN_R6 FN_R7 FN_R8 FN_R9 FN_R10 FN_R11 FN_R12 FN_R13 FN_R14 FN_R15
+ fuse_array_model
+ sl0=1 sl1=1 sl2=1 sl3=1 sl4=1 sl5=1 sl6=1 sl7=1
+ sr8=1 sr9=1 sr10=1 sr11=1 sr12=1 sr13=1 sr14=1 sr15=1
+ rl0=6k rl1=6k rl2=6k rl3=6k rl4=16k rl5=16k rl6=16k rl7=16k
+ rr8=6k rr9=6k rr10=6k rr11=6k rr12=16k rr13=16k rr14=16k rr15=16k

* stimulus: reset release, RD with TR 01, then RD with TR 10
vclock SRC_CLK 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
vclock_enable SRC_CLK_EN 0 {vdd}
vreset SRC_RST_N 0 pwl(0 0 500n 0 502n {vdd})
vread SRC_RD 0 pwl(0 0 1.2u 0 1.202u {vdd} 1.3u {vdd} 1.302u 0 2.2u 0 2.202u {vdd} 2.3u {vdd} 2.302u 0)
vprogram SRC_PGM 0 0
vaddr0 SRC_ADDR0 0 0
vaddr1 SRC_ADDR1 0 0
vaddr2 SRC_ADDR2 0 0
vaddr3 SRC_ADDR3 0 0
vdata SRC_DIN 0 0
vtest0 SRC_TR0 0 pwl(0 0 1.1u 0 1.102u {vdd} 2.1u {vdd} 2.102u 0)
vtest1 SRC_TR1 0 pwl(0 0 2.1u 0 2.102u {vdd})

.control
set num_threads=1
save v(VDD) v(RST_N) v(VALID) v(BUSY) v(xcore.LOAD) v(FSOURCE)
save v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7)
save v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15)
tran 2n 3.1u 0 5n
let half = vecmax(v(VDD)) / 2

* normal read first: every blown link reads as blown
let normal_errors = 0
foreach bit 0 1 2 3 4 5 6 7
  meas tran level find v(DOUT$bit) at=1.1u
  let normal_errors = normal_errors + (level lt half)
end
foreach bit 8 9 10 11 12 13 14 15
  meas tran level find v(DOUT$bit) at=1.1u
  let normal_errors = normal_errors + (level gt half)
end
echo "normal_errors = $&normal_errors"

* reference in place of the right half: 1 is a left link above 10 kohm
let pass_6k = 0
let fail_16k = 0
foreach bit 0 1 2 3
  meas tran level find v(DOUT$bit) at=2.05u
  let pass_6k = pass_6k + (level gt half)
end
foreach bit 4 5 6 7
  meas tran level find v(DOUT$bit) at=2.05u
  let fail_16k = fail_16k + (level lt half)
end

* reference in place of the left half: 1 is a right link below 10 kohm
foreach bit 8 9 10 11
  meas tran level find v(DOUT$bit) at=3.05u
  let pass_6k = pass_6k + (level lt half)
end
foreach bit 12 13 14 15
  meas tran level find v(DOUT$bit) at=3.05u
  let fail_16k = fail_16k + (level gt half)
end
echo "pass_6k = $&pass_6k"
echo "fail_16k = $&fail_16k"
.endc
.end
