power_gate block bench with the logic netlist
.include build/rtl/numelt_ctrl.sp
* KLU, because at -40 C the default ordering fills in about ten times more
* and a run takes five times as long.
.option method=gear reltol=1e-4 klu

* supplies
* The drivers and loads have a supply of their own, so that VDD carries the
* macro current alone.
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* reset, read and program pins
vrst_src rst_src 0 pwl(0 {vdd} 200n {vdd} 201n 0 450n 0 451n {vdd})
vrd_src rd_src 0 pwl(0 0 2600n 0 2601n {vdd} 2700n {vdd} 2701n 0)
vpgm_src pgm_src 0 0
xrst_buf RST_N rst_src bench 0 sg13g2_buf_1
xrd_buf RD rd_src bench 0 sg13g2_buf_1
xpgm_buf PGM pgm_src bench 0 sg13g2_buf_1

* clock, stopped while asleep
vclk_src clk_src 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
vclk_on clk_on 0 pwl(0 {vdd} 1400n {vdd} 1401n 0 2600n 0 2601n {vdd} 3700n {vdd} 3701n 0)
xclk_gate clk_gated clk_src clk_on bench 0 sg13g2_and2_1
xclk_buf CLK clk_gated bench 0 sg13g2_buf_2

* static inputs, FS_LOW stands in for fsource
vtr0 TR0 0 0
vtr1 TR1 0 0
vaddr0 ADDR0 0 0
vaddr1 ADDR1 0 0
vaddr2 ADDR2 0 0
vaddr3 ADDR3 0 0
vdin DIN 0 0
vfs_low FS_LOW 0 {vdd}

* block under test
xgate vdd 0 VDD_SW RST_N RD PGM SLEEP RD_ACK PGM_ACK VALID_SET BUSY_I SAE_I PRST_N ARM
+ RD_REQ PGM_REQ VALID SAE BUSY CLK CLK_SW power_gate
xctrl CLK_SW PRST_N RST_N RD_REQ PGM_REQ PGM TR0 TR1 ADDR0 ADDR1 ADDR2 ADDR3 DIN FS_LOW VALID FS_EN
+ SEL_L0 SEL_L1 SEL_L2 SEL_L3 SEL_L4 SEL_L5 SEL_L6 SEL_L7 SEL_L8 SEL_L9 SEL_L10 SEL_L11
+ SEL_L12 SEL_L13 SEL_L14 SEL_L15 SEL_R0 SEL_R1 SEL_R2 SEL_R3 SEL_R4 SEL_R5 SEL_R6 SEL_R7
+ SEL_R8 SEL_R9 SEL_R10 SEL_R11 SEL_R12 SEL_R13 SEL_R14 SEL_R15
+ LOAD TEST REF_L REF_R SAE_I VALID_SET BUSY_I SLEEP RD_ACK PGM_ACK VDD_SW 0 numelt_ctrl

* next stages
xarm_load arm_next ARM bench 0 sg13g2_inv_1
xvalid_load valid_next VALID bench 0 sg13g2_inv_1
xbusy_load busy_next BUSY bench 0 sg13g2_inv_1
xwire_sae SAE 0 cparasitic c=45f
xstrobe_load SAE 0 cparasitic c=40f
xwire_load LOAD 0 cparasitic c=45f
xwire_test TEST 0 cparasitic c=45f
xwire_ref_l REF_L 0 cparasitic c=45f
xwire_ref_r REF_R 0 cparasitic c=45f
xwire_vdd_sw VDD_SW 0 cparasitic c=200f

* start asleep with VDD_SW empty
.ic v(xgate.wake)=0 v(xgate.hold_b)={vdd} v(VDD_SW)=0

.control
set num_threads=1
save v(vdd) v(RST_N) v(RD) v(VDD_SW) v(PRST_N) v(ARM) v(VALID) v(SAE) v(BUSY) v(SLEEP) v(RD_ACK) v(LOAD) i(vdd)
tran 1n 4800n
rusage totaltime
let half = 0.5 * v(vdd)[0]
let most = 0.9 * v(vdd)[0]

* power-on load
meas tran t_release when v(RST_N)=$&half rise=1
* VALID can come up high from the operating point, before the first reset
meas tran t_valid when v(VALID)=$&half rise=1 from=$&t_release
meas tran t_sleep when v(SLEEP)=$&half rise=1 from=$&t_release
meas tran t_off when v(VDD_SW)=$&half fall=1
let valid_time_ns = (t_valid - t_release) * 1e9
let sleep_after_valid_ns = (t_sleep - t_valid) * 1e9
echo "valid_time_ns = $&valid_time_ns"
echo "sleep_after_valid_ns = $&sleep_after_valid_ns"

* wake by RD
meas tran t_rd when v(RD)=$&half rise=1
meas tran t_up when v(VDD_SW)=$&most rise=1 from=2500n
meas tran t_prst when v(PRST_N)=$&half rise=1 from=2500n
meas tran t_arm when v(ARM)=$&half rise=1 from=2500n
let wake_ns = (t_up - t_rd) * 1e9
let arm_after_prst_ns = (t_arm - t_prst) * 1e9
echo "wake_ns = $&wake_ns"
echo "arm_after_prst_ns = $&arm_after_prst_ns"

* count strobes and acknowledges
let strobe_high = v(SAE) gt $&half
let ack_high = v(RD_ACK) gt $&half
let loads_seen = 0
let rd_acks = 0
let index = 1
while index < length(strobe_high)
  if strobe_high[index] > strobe_high[index - 1]
    let loads_seen = loads_seen + 1
  end
  if ack_high[index] > ack_high[index - 1]
    let rd_acks = rd_acks + 1
  end
  let index = index + 1
end
echo "loads_seen = $&loads_seen"
echo "rd_acks = $&rd_acks"

* standby from VDD with CLK stopped, after each sleep
let supply = -i(vdd)
meas tran standby_first avg supply from=1900n to=2500n
meas tran standby_second avg supply from=4200n to=4800n
meas tran vdd_sw_asleep max v(VDD_SW) from=4200n to=4800n
meas tran valid_end find v(VALID) at=4790n
let standby_first_na = standby_first * 1e9
let standby_second_na = standby_second * 1e9
let vdd_sw_asleep_mv = vdd_sw_asleep * 1e3
echo "standby_first_na = $&standby_first_na"
echo "standby_second_na = $&standby_second_na"
echo "vdd_sw_asleep_mv = $&vdd_sw_asleep_mv"
echo "valid_end_v = $&valid_end"
.endc
.end
