Numelt wake: power_gate and numelt_ctrl woken by reset, by RD and by PGM

.include build/rtl/numelt_ctrl.sp

* Gear integration, because trapezoidal integration rings on the logic's
* internal nodes and the first Newton step of the next time point then runs
* away (the kit's PSP model has no voltage limiting).
.option method=gear

* supplies
vvdd VDD 0 {vdd}
vdriver VDRV 0 {vdd}

* pin drivers
xclock_gate CLK_GATED SRC_CLK SRC_CLK_EN VDRV 0 sg13g2_and2_1
xdrive_clk CLK CLK_GATED VDRV 0 sg13g2_buf_2
xdrive_rst RST_N SRC_RST_N VDRV 0 sg13g2_buf_1
xdrive_rd RD SRC_RD VDRV 0 sg13g2_buf_1
xdrive_pgm PGM SRC_PGM VDRV 0 sg13g2_buf_1
xdrive_fs_low FS_LOW VDRV VDRV 0 sg13g2_buf_1

* stimulus: reset wake and load, sleep, RD wake, sleep, PGM wake with a short pulse
vclock SRC_CLK 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
vclock_enable SRC_CLK_EN 0 {vdd}
vreset SRC_RST_N 0 pwl(0 {vdd} 100n {vdd} 102n 0 300n 0 302n {vdd})
vread SRC_RD 0 pwl(0 0 1.6u 0 1.602u {vdd} 1.7u {vdd} 1.702u 0)
vprogram SRC_PGM 0 pwl(0 0 2.8u 0 2.802u {vdd} 3.2u {vdd} 3.202u 0)
vtr0 TR0 0 0
vtr1 TR1 0 0
vaddr0 ADDR0 0 0
vaddr1 ADDR1 0 0
vaddr2 ADDR2 0 0
vaddr3 ADDR3 0 0
vdin DIN 0 0

* blocks
xgate VDD 0 VDD_SW RST_N RD PGM SLEEP RD_ACK PGM_ACK VALID_SET BUSY_I SAE_I PRST_N ARM
+ RD_REQ PGM_REQ VALID SAE BUSY CLK CLK_SW power_gate
xctrl CLK_SW PRST_N RST_N RD_REQ PGM_REQ PGM TR0 TR1 ADDR0 ADDR1 ADDR2 ADDR3 DIN FS_LOW VALID FS_EN
+ SEL_L0 SEL_L1 SEL_L2 SEL_L3 SEL_L4 SEL_L5 SEL_L6 SEL_L7 SEL_L8 SEL_L9 SEL_L10 SEL_L11
+ SEL_L12 SEL_L13 SEL_L14 SEL_L15 SEL_R0 SEL_R1 SEL_R2 SEL_R3 SEL_R4 SEL_R5 SEL_R6 SEL_R7
+ SEL_R8 SEL_R9 SEL_R10 SEL_R11 SEL_R12 SEL_R13 SEL_R14 SEL_R15
+ LOAD TEST REF_L REF_R SAE_I VALID_SET BUSY_I SLEEP RD_ACK PGM_ACK VDD_SW 0 numelt_ctrl

* next stages, as in the macro
xwire_vdd_sw VDD_SW 0 cparasitic c=200f
xwire_sae SAE 0 cparasitic c=45f
xstrobe_load SAE 0 cparasitic c=40f
xwire_load LOAD 0 cparasitic c=45f
xwire_test TEST 0 cparasitic c=45f
xwire_ref_l REF_L 0 cparasitic c=45f
xwire_ref_r REF_R 0 cparasitic c=45f
xwire_fs_en FS_EN 0 cparasitic c=20f
xvalid_load valid_next VALID VDRV 0 sg13g2_inv_1
xbusy_load busy_next BUSY VDRV 0 sg13g2_inv_1

* start asleep with VDD_SW empty
.ic v(xgate.wake)=0 v(xgate.hold_b)={vdd} v(VDD_SW)=0

.control
set num_threads=1
save v(VDD) v(RST_N) v(RD) v(PGM) v(VDD_SW) v(VALID) v(BUSY) v(SAE) v(SLEEP) v(FS_EN) v(SEL_L0) v(SEL_R0)
tran 1n 3.8u 0 5n
rusage totaltime
let half = vecmax(v(VDD)) / 2

* load time after reset
meas tran release when v(RST_N)=$&half rise=1
meas tran valid_rise when v(VALID)=$&half rise=1 td=$&release
let t_valid_us = (valid_rise - release) * 1e6
echo "t_valid_us = $&t_valid_us"

* VDD_SW at each wake
meas tran read_rise when v(RD)=$&half rise=1
meas tran program_rise when v(PGM)=$&half rise=1
meas tran vdd_sw_read find v(VDD_SW) at=$&read_rise
meas tran vdd_sw_program find v(VDD_SW) at=$&program_rise
let vdd_sw_read_mv = vdd_sw_read * 1e3
let vdd_sw_program_mv = vdd_sw_program * 1e3
echo "vdd_sw_read_mv = $&vdd_sw_read_mv"
echo "vdd_sw_program_mv = $&vdd_sw_program_mv"

* count strobes and pulses
let strobe_high = v(SAE) gt half
let pulse_high = v(FS_EN) gt half
let strobes = 0
let pulses = 0
let index = 1
while index < length(strobe_high)
  let strobes = strobes + (strobe_high[index] gt strobe_high[index - 1])
  let pulses = pulses + (pulse_high[index] gt pulse_high[index - 1])
  let index = index + 1
end
echo "strobes = $&strobes"
echo "pulses = $&pulses"

* errors: one load and one reload, one pulse, both wakes from an empty
* VDD_SW, VALID high and BUSY low at the end
let last = length(v(VDD)) - 1
let valid_end = v(VALID)
let busy_end = v(BUSY)
let errors = abs(strobes - 2) + abs(pulses - 1)
let errors = errors + (vdd_sw_read gt 0.1) + (vdd_sw_program gt 0.1)
let errors = errors + (valid_end[last] lt half) + (busy_end[last] gt half)
echo "errors = $&errors"
.endc
.end
