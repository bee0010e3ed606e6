Numelt power-on load and standby

.include build/rtl/numelt_ctrl.sp
.include spice/bit_slice.sp
.include spice/numelt.sp
.include tb/efuse_model.sp
.include tb/fuse_array_model.sp
.include tb/macro.sp

.param rblown=2000

* written word 0xA5C3
xfuses FSOURCE 0
+ FN_L0 FN_L1 FN_L2 FN_L3 FN_L4 FN_L5 FN_L6 FN_L7 FN_L8 FN_L9 FN_L10 FN_L11 FN_L12 FN_L13 FN_L14 FN_L15
+ FN_R0 FN_R1 FN_R2 FN_R3 FN_R4 FN_R5 FN_R6 FN_R7 FN_R8 FN_R9 FN_R10 FN_R11 FN_R12 FN_R13 FN_R14 FN_R15
+ fuse_array_model
+ sl0=1 sl1=1 sl6=1 sl7=1 sl8=1 sl10=1 sl13=1 sl15=1
+ sr2=1 sr3=1 sr4=1 sr5=1 sr9=1 sr11=1 sr12=1 sr14=1
+ rl0={rblown} rl1={rblown} rl6={rblown} rl7={rblown} rl8={rblown} rl10={rblown} rl13={rblown} rl15={rblown}
+ rr2={rblown} rr3={rblown} rr4={rblown} rr5={rblown} rr9={rblown} rr11={rblown} rr12={rblown} rr14={rblown}

* asleep with VDD_SW empty, VALID low and every latch opposite to the word
.ic v(xcore.xgate.wake)=0 v(xcore.xgate.hold_b)={vdd} v(xcore.VDD_SW)=0
+ v(xcore.xgate.valid_b)={vdd} v(VALID)=0
+ v(xcore.xbit0.xsense.Q)=0 v(xcore.xbit0.xsense.QB)={vdd}
+ v(xcore.xbit1.xsense.Q)=0 v(xcore.xbit1.xsense.QB)={vdd}
+ v(xcore.xbit2.xsense.Q)={vdd} v(xcore.xbit2.xsense.QB)=0
+ v(xcore.xbit3.xsense.Q)={vdd} v(xcore.xbit3.xsense.QB)=0
+ v(xcore.xbit4.xsense.Q)={vdd} v(xcore.xbit4.xsense.QB)=0
+ v(xcore.xbit5.xsense.Q)={vdd} v(xcore.xbit5.xsense.QB)=0
+ v(xcore.xbit6.xsense.Q)=0 v(xcore.xbit6.xsense.QB)={vdd}
+ v(xcore.xbit7.xsense.Q)=0 v(xcore.xbit7.xsense.QB)={vdd}
+ v(xcore.xbit8.xsense.Q)=0 v(xcore.xbit8.xsense.QB)={vdd}
+ v(xcore.xbit9.xsense.Q)={vdd} v(xcore.xbit9.xsense.QB)=0
+ v(xcore.xbit10.xsense.Q)=0 v(xcore.xbit10.xsense.QB)={vdd}
+ v(xcore.xbit11.xsense.Q)={vdd} v(xcore.xbit11.xsense.QB)=0
+ v(xcore.xbit12.xsense.Q)={vdd} v(xcore.xbit12.xsense.QB)=0
+ v(xcore.xbit13.xsense.Q)=0 v(xcore.xbit13.xsense.QB)={vdd}
+ v(xcore.xbit14.xsense.Q)={vdd} v(xcore.xbit14.xsense.QB)=0
+ v(xcore.xbit15.xsense.Q)=0 v(xcore.xbit15.xsense.QB)={vdd}

* stimulus: reset pulse, load, then the clock stops for the standby window
vclock SRC_CLK 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
vclock_enable SRC_CLK_EN 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0)
vreset SRC_RST_N 0 pwl(0 {vdd} 50n {vdd} 52n 0 250n 0 252n {vdd})
vread SRC_RD 0 0
vprogram SRC_PGM 0 0
vaddr0 SRC_ADDR0 0 0
vaddr1 SRC_ADDR1 0 0
vaddr2 SRC_ADDR2 0 0
vaddr3 SRC_ADDR3 0 0
vdata SRC_DIN 0 0
vtest0 SRC_TR0 0 0
vtest1 SRC_TR1 0 0

.control
set num_threads=1
save v(VDD) v(RST_N) v(VALID) v(BUSY) v(xcore.LOAD) v(xcore.VDD_SW) v(FSOURCE) vvdd#branch vvddh#branch
save v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7)
save v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15)
foreach side l r
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v.xfuses.xlink_{$side}{$bit}.vsense#branch
  end
end
* Gear with a 0.3 ns step limit, the setting under which the function
* testbench runs through at tt.
tran 1n 2u 0 0.3n

* read back
let half = vecmax(v(VDD)) / 2
compose expected values 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1
let bit_errors = 0
let word = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level find v(DOUT$bit) at=1.15u
  let got = level gt half
  let word = word + got * weight
  let weight = weight * 2
  let bit_errors = bit_errors + (got ne expected[$bit])
end
echo "wrote = 42435"
echo "read = $&word"
echo "bit_errors = $&bit_errors"

* load time from reset release to VALID
meas tran release when v(RST_N)=$&half rise=1
meas tran valid_rise when v(VALID)=$&half rise=1
let t_valid_us = (valid_rise - release) * 1e6
echo "t_valid_us = $&t_valid_us"

* read current, largest half
let read_max = 0
foreach side l r
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let current = abs(v.xfuses.xlink_{$side}{$bit}.vsense#branch)
    meas tran peak max current from=0 to=1.15u
    let read_max = read_max + (peak - read_max) * (peak gt read_max)
  end
end
let read_max_ua = read_max * 1e6
echo "read_max_ua = $&read_max_ua"

* standby, clock stopped, both supplies
meas tran idle_vdd avg vvdd#branch from=1.7u to=2u
meas tran idle_vddh avg vvddh#branch from=1.7u to=2u
let standby_vdd_na = -idle_vdd * 1e9
let standby_vddh_na = -idle_vddh * 1e9
let standby_na = standby_vdd_na + standby_vddh_na
echo "standby_vdd_na = $&standby_vdd_na"
echo "standby_vddh_na = $&standby_vddh_na"
echo "standby_na = $&standby_na"
.endc
.end
