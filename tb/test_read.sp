Numelt test read against the 10 kohm reference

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

* asleep with VDD_SW empty and VALID high, every latch opposite to its screen result
.ic v(xcore.xgate.wake)=0 v(xcore.xgate.hold_b)={vdd} v(xcore.VDD_SW)=0
+ v(xcore.xgate.valid_b)=0 v(VALID)={vdd}
+ v(xcore.xbit0.xsense.Q)={vdd} v(xcore.xbit0.xsense.QB)=0
+ v(xcore.xbit1.xsense.Q)={vdd} v(xcore.xbit1.xsense.QB)=0
+ v(xcore.xbit2.xsense.Q)={vdd} v(xcore.xbit2.xsense.QB)=0
+ v(xcore.xbit3.xsense.Q)={vdd} v(xcore.xbit3.xsense.QB)=0
+ v(xcore.xbit4.xsense.Q)=0 v(xcore.xbit4.xsense.QB)={vdd}
+ v(xcore.xbit5.xsense.Q)=0 v(xcore.xbit5.xsense.QB)={vdd}
+ v(xcore.xbit6.xsense.Q)=0 v(xcore.xbit6.xsense.QB)={vdd}
+ v(xcore.xbit7.xsense.Q)=0 v(xcore.xbit7.xsense.QB)={vdd}
+ v(xcore.xbit8.xsense.Q)=0 v(xcore.xbit8.xsense.QB)={vdd}
+ v(xcore.xbit9.xsense.Q)=0 v(xcore.xbit9.xsense.QB)={vdd}
+ v(xcore.xbit10.xsense.Q)=0 v(xcore.xbit10.xsense.QB)={vdd}
+ v(xcore.xbit11.xsense.Q)=0 v(xcore.xbit11.xsense.QB)={vdd}
+ v(xcore.xbit12.xsense.Q)={vdd} v(xcore.xbit12.xsense.QB)=0
+ v(xcore.xbit13.xsense.Q)={vdd} v(xcore.xbit13.xsense.QB)=0
+ v(xcore.xbit14.xsense.Q)={vdd} v(xcore.xbit14.xsense.QB)=0
+ v(xcore.xbit15.xsense.Q)={vdd} v(xcore.xbit15.xsense.QB)=0

* stimulus: RD with TR 01, then RD with TR 10
vclock SRC_CLK 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
vclock_enable SRC_CLK_EN 0 {vdd}
vreset SRC_RST_N 0 {vdd}
vread SRC_RD 0 pwl(0 0 0.1u 0 0.102u {vdd} 0.2u {vdd} 0.202u 0 1.1u 0 1.102u {vdd} 1.2u {vdd} 1.202u 0)
vprogram SRC_PGM 0 0
vaddr0 SRC_ADDR0 0 0
vaddr1 SRC_ADDR1 0 0
vaddr2 SRC_ADDR2 0 0
vaddr3 SRC_ADDR3 0 0
vdata SRC_DIN 0 0
vtest0 SRC_TR0 0 pwl(0 {vdd} 1.0u {vdd} 1.002u 0)
vtest1 SRC_TR1 0 pwl(0 0 1.0u 0 1.002u {vdd})

.control
set num_threads=1
save v(VDD) v(RST_N) v(VALID) v(BUSY) v(xcore.LOAD) v(FSOURCE)
save v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7)
save v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15)
* Gear with a 0.3 ns step limit, the setting under which the function
* testbench runs through at tt.
tran 1n 2u 0 0.3n
let half = vecmax(v(VDD)) / 2

* reference in place of the right half: 1 is a left link above 10 kohm
let pass_6k = 0
let fail_16k = 0
foreach bit 0 1 2 3
  meas tran level find v(DOUT$bit) at=1.05u
  let pass_6k = pass_6k + (level gt half)
end
foreach bit 4 5 6 7
  meas tran level find v(DOUT$bit) at=1.05u
  let fail_16k = fail_16k + (level lt half)
end

* reference in place of the left half: 1 is a right link below 10 kohm
foreach bit 8 9 10 11
  meas tran level find v(DOUT$bit) at=1.95u
  let pass_6k = pass_6k + (level lt half)
end
foreach bit 12 13 14 15
  meas tran level find v(DOUT$bit) at=1.95u
  let fail_16k = fail_16k + (level gt half)
end
echo "pass_6k = $&pass_6k"
echo "fail_16k = $&fail_16k"
.endc
.end
