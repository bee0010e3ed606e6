Numelt mode changes: the logic with one bit pair

* The macro starts asleep with VALID high, bit 0 written to 1 (left link open)
* and bit 1 written to 0 (right link open). In order:
*   RD with TR 11 wakes it and must be refused;
*   PGM at bit 1 left, with RST_N low 0.7 us into the pulse, then the load;
*   PGM at bit 0 right as soon as VALID rises, with RD raised as PGM falls;
*   PGM at bit 0 left, an open link, on the first cycle on which BUSY is low.
* The host registers below raise PGM from VALID and BUSY, as a controller
* would, so the last two starts follow the logic at every corner.

.include build/rtl/numelt_ctrl.sp
.include spice/bit_slice.sp
.include tb/efuse_model.sp

* Gear integration, because trapezoidal integration rings on the logic's
* internal nodes (the kit's PSP model has no voltage limiting). KLU, as in the
* program testbench, for the fill-in of the default solver at -40 C.
.option method=gear klu

* supplies and package
vvdd VDD 0 {vdd}
vvddh VDDH_PKG 0 {vddh}
rpackage VDDH_PKG VDDH_BOND 1
lpackage VDDH_BOND VDDH 3n
vdriver VDRV 0 {vdd}

* pin drivers
xclock_gate CLK_GATED SRC_CLK SRC_CLK_EN VDRV 0 sg13g2_and2_1
xdrive_clk CLK CLK_GATED VDRV 0 sg13g2_buf_2
xdrive_rst RST_N SRC_RST_N VDRV 0 sg13g2_buf_1
xdrive_rd RD SRC_RD VDRV 0 sg13g2_buf_1
xdrive_pgm PGM HOST_PGM VDRV 0 sg13g2_buf_1
xdrive_tr0 TR0 SRC_TR VDRV 0 sg13g2_buf_1
xdrive_tr1 TR1 SRC_TR VDRV 0 sg13g2_buf_1
xdrive_addr0 ADDR0 SRC_ADDR0 VDRV 0 sg13g2_buf_1
xdrive_addr1 ADDR1 0 VDRV 0 sg13g2_buf_1
xdrive_addr2 ADDR2 0 VDRV 0 sg13g2_buf_1
xdrive_addr3 ADDR3 0 VDRV 0 sg13g2_buf_1
xdrive_din DIN SRC_DIN VDRV 0 sg13g2_buf_1

* host: PGM from the source, from VALID rising and from BUSY falling
xhost_busy BUSY_N BUSY VDRV 0 sg13g2_inv_1
xhost_after_load AFTER_LOAD VALID VDRV SRC_AFTER_LOAD VDRV 0 sg13g2_dfrbpq_1
xhost_after_busy AFTER_BUSY BUSY_N VDRV SRC_AFTER_BUSY VDRV 0 sg13g2_dfrbpq_1
xhost_pgm HOST_PGM SRC_PGM AFTER_LOAD AFTER_BUSY VDRV 0 sg13g2_or3_1

* stimulus
* RD with TR 11 at 0.05 us, PGM at 0.55 us and RST_N low from 1.6 to 1.7 us.
* The second PGM is armed from 1.8 us and ends, with RD rising, at 3.65 us.
* The third is armed from 3.3 us, once the second has been accepted, and
* ends at 5.0 us.
.param t_first=0.55u
.param t_reset=1.6u
.param t_second_end=3.65u
.param t_third_end=5.0u
vclock SRC_CLK 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
vclock_enable SRC_CLK_EN 0 {vdd}
vtest SRC_TR 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
vread SRC_RD 0 pwl(0 0 0.05u 0 0.052u {vdd} 0.15u {vdd} 0.152u 0
+ {t_second_end} 0 {t_second_end + 2n} {vdd} {t_second_end + 0.1u} {vdd} {t_second_end + 0.102u} 0)
vprogram SRC_PGM 0 pwl(0 0 {t_first} 0 {t_first + 2n} {vdd} {t_reset} {vdd} {t_reset + 2n} 0)
vreset SRC_RST_N 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset + 2n} 0 {t_reset + 0.1u} 0 {t_reset + 0.102u} {vdd})
vafter_load SRC_AFTER_LOAD 0 pwl(0 0 1.8u 0 1.802u {vdd} {t_second_end} {vdd} {t_second_end + 2n} 0)
vafter_busy SRC_AFTER_BUSY 0 pwl(0 0 3.3u 0 3.302u {vdd} {t_third_end} {vdd} {t_third_end + 2n} 0)
vaddr0 SRC_ADDR0 0 pwl(0 {vdd} 1.7u {vdd} 1.702u 0)
vdata SRC_DIN 0 pwl(0 {vdd} 1.7u {vdd} 1.702u 0 3.3u 0 3.302u {vdd})

* power gate and logic
xgate VDD 0 VDD_SW RST_N RD PGM SLEEP RD_ACK PGM_ACK VALID_SET BUSY_I SAE_I PRST_N ARM
+ RD_REQ PGM_REQ VALID SAE BUSY CLK CLK_SW power_gate
xctrl CLK_SW PRST_N RST_N RD_REQ PGM_REQ PGM TR0 TR1 ADDR0 ADDR1 ADDR2 ADDR3 DIN FS_LOW VALID FS_EN
+ SEL_L0 SEL_L1 SEL_L2 SEL_L3 SEL_L4 SEL_L5 SEL_L6 SEL_L7 SEL_L8 SEL_L9 SEL_L10 SEL_L11
+ SEL_L12 SEL_L13 SEL_L14 SEL_L15 SEL_R0 SEL_R1 SEL_R2 SEL_R3 SEL_R4 SEL_R5 SEL_R6 SEL_R7
+ SEL_R8 SEL_R9 SEL_R10 SEL_R11 SEL_R12 SEL_R13 SEL_R14 SEL_R15
+ LOAD TEST REF_L REF_R SAE_I VALID_SET BUSY_I SLEEP RD_ACK PGM_ACK VDD_SW 0 numelt_ctrl

* program switch and the pair
xmonitor VDD VDDH 0 ARM SAFE_H vdd_monitor
xfsource VDD VDDH 0 FS_EN SAFE_H FSOURCE SAFE_SLICE FS_LOW fsource
xbit0 VDD VDD_SW VDDH 0 FN_L0 FN_R0 SEL_L0 SEL_R0 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF0 DOUT0 bit_slice
xbit1 VDD VDD_SW VDDH 0 FN_L1 FN_R1 SEL_L1 SEL_R1 SAFE_SLICE LOAD TEST REF_L REF_R SAE RST_N DEF1 DOUT1 bit_slice
rdefault0 DEF0 0 1k
rdefault1 DEF1 VDD 1k

* rail and links, bit 0 left and bit 1 right open
.include tb/pair_links.sp

* wire loads, as in the macro
xwire_load LOAD 0 cparasitic c=45f
xwire_test TEST 0 cparasitic c=45f
xwire_ref_l REF_L 0 cparasitic c=45f
xwire_ref_r REF_R 0 cparasitic c=45f
xwire_sae SAE 0 cparasitic c=45f
xwire_rst RST_N 0 cparasitic c=45f
xwire_safe SAFE_SLICE 0 cparasitic c=45f
xwire_vdd_sw VDD_SW 0 cparasitic c=200f

* inputs of the 14 absent slices on the shared lines
* About 1.5 fF of inverter gate a slice on LOAD and TEST, 3 fF of switch
* gates on REF_L and REF_R, 3.5 fF of strobe inverter on SAE.
xabsent_load LOAD 0 cparasitic c=20f
xabsent_test TEST 0 cparasitic c=20f
xabsent_ref_l REF_L 0 cparasitic c=40f
xabsent_ref_r REF_R 0 cparasitic c=40f
xabsent_sae SAE 0 cparasitic c=50f

* SEL lines of the absent bits: wire and level-shifter input, 15 fF each
xsel_l2 SEL_L2 0 cparasitic c=15f
xsel_l3 SEL_L3 0 cparasitic c=15f
xsel_l4 SEL_L4 0 cparasitic c=15f
xsel_l5 SEL_L5 0 cparasitic c=15f
xsel_l6 SEL_L6 0 cparasitic c=15f
xsel_l7 SEL_L7 0 cparasitic c=15f
xsel_l8 SEL_L8 0 cparasitic c=15f
xsel_l9 SEL_L9 0 cparasitic c=15f
xsel_l10 SEL_L10 0 cparasitic c=15f
xsel_l11 SEL_L11 0 cparasitic c=15f
xsel_l12 SEL_L12 0 cparasitic c=15f
xsel_l13 SEL_L13 0 cparasitic c=15f
xsel_l14 SEL_L14 0 cparasitic c=15f
xsel_l15 SEL_L15 0 cparasitic c=15f
xsel_r2 SEL_R2 0 cparasitic c=15f
xsel_r3 SEL_R3 0 cparasitic c=15f
xsel_r4 SEL_R4 0 cparasitic c=15f
xsel_r5 SEL_R5 0 cparasitic c=15f
xsel_r6 SEL_R6 0 cparasitic c=15f
xsel_r7 SEL_R7 0 cparasitic c=15f
xsel_r8 SEL_R8 0 cparasitic c=15f
xsel_r9 SEL_R9 0 cparasitic c=15f
xsel_r10 SEL_R10 0 cparasitic c=15f
xsel_r11 SEL_R11 0 cparasitic c=15f
xsel_r12 SEL_R12 0 cparasitic c=15f
xsel_r13 SEL_R13 0 cparasitic c=15f
xsel_r14 SEL_R14 0 cparasitic c=15f
xsel_r15 SEL_R15 0 cparasitic c=15f

* pin loads
cout0 DOUT0 0 20f
cout1 DOUT1 0 20f
cbusy BUSY 0 20f
cvalid VALID 0 20f

* asleep with VDD_SW empty, VALID high, DOUT at 1 and 0, two links open
.ic v(xgate.wake)=0 v(xgate.hold_b)={vdd} v(VDD_SW)=0
+ v(xgate.valid_b)=0 v(VALID)={vdd}
+ v(xbit0.xsense.Q)={vdd} v(xbit0.xsense.QB)=0
+ v(xbit1.xsense.Q)=0 v(xbit1.xsense.QB)={vdd}
+ v(xlink_l0.open)=1 v(xlink_r1.open)=1
+ v(AFTER_LOAD)=0 v(AFTER_BUSY)=0

.control
set num_threads=1
* At sf the operating point failed in every ngspice method, ending in NaN in
* the vdd_monitor core, as in the brown-out testbench; the transient operating
* point with the supplies ramped over 2 us converges.
optran 0 1 1 10n 5u 2u
save v(VDD) v(RST_N) v(RD) v(PGM) v(BUSY) v(VALID) v(FS_EN) v(FS_LOW) v(FSOURCE) v(RAIL1)
save v(LOAD) v(SAE) v(TEST) v(REF_L) v(REF_R) v(DOUT0) v(DOUT1)
save v(SEL_L0) v(SEL_R0) v(SEL_L1) v(SEL_R1)
save v(xbit0.PG_L) v(xbit0.PG_R) v(xbit1.PG_L) v(xbit1.PG_R)
save v(xbit0.BL_L) v(xbit0.BL_R) v(xbit1.BL_L) v(xbit1.BL_R)
foreach link l0 r0 l1 r1
  save v.xlink_{$link}.vsense#branch v(xlink_{$link}.open)
end

* run
* Limit the step to 0.5 ns. With 5 ns the run stops with 'timestep too small'
* at tt as the first pulse rises. At sf it still stops, at 0.27 us with 0.5 ns
* and at 1.07 us with 0.3 ns.
echo "modes: transient to 6 us"
tran 1n 6u 0 0.5n
rusage totaltime
echo "modes: transient done"

let half = vecmax(v(VDD)) / 2
let stop = 6u
let last = length(v(VDD)) - 1
let errors = 0

* pulse edges
* A missing edge keeps the value set just before its measure.
let enable_rise_1 = stop
let enable_rise_2 = stop
let enable_rise_3 = stop
let enable_rise_4 = stop
let enable_fall_1 = stop
let enable_fall_2 = stop
let enable_fall_3 = stop
meas tran enable_rise_1 when v(FS_EN)=$&half rise=1
meas tran enable_rise_2 when v(FS_EN)=$&half rise=2
meas tran enable_rise_3 when v(FS_EN)=$&half rise=3
meas tran enable_rise_4 when v(FS_EN)=$&half rise=4
meas tran enable_fall_1 when v(FS_EN)=$&half fall=1
meas tran enable_fall_2 when v(FS_EN)=$&half fall=2
meas tran enable_fall_3 when v(FS_EN)=$&half fall=3
let pulses = (enable_rise_1 lt stop) + (enable_rise_2 lt stop) + (enable_rise_3 lt stop) + (enable_rise_4 lt stop)
echo "pulses = $&pulses"
let errors = errors + abs(pulses - 3)

* TR 11 refused: no load and no reference before the first PGM
meas tran first_program when v(PGM)=$&half rise=1
let early = time lt first_program
let refused_wrong = vecmax((v(LOAD) + v(TEST) + v(REF_L) + v(REF_R) + v(SAE)) * early) gt half
echo "tr11_loads = $&refused_wrong"
let errors = errors + refused_wrong

* loads: count strobes, and FS_LOW and FSOURCE at each LOAD rise and strobe
let load_rise_1 = stop
let load_rise_2 = stop
let load_rise_3 = stop
let strobe_1 = stop
let strobe_2 = stop
let strobe_3 = stop
meas tran load_rise_1 when v(LOAD)=$&half rise=1
meas tran load_rise_2 when v(LOAD)=$&half rise=2
meas tran load_rise_3 when v(LOAD)=$&half rise=3
meas tran strobe_1 when v(SAE)=$&half rise=1
meas tran strobe_2 when v(SAE)=$&half rise=2
meas tran strobe_3 when v(SAE)=$&half rise=3
let strobes = (strobe_1 lt stop) + (strobe_2 lt stop) + (strobe_3 lt stop)
echo "strobes = $&strobes"
let errors = errors + (strobes lt 1) + (strobes gt 2)
let fsource_load = 0
let early_loads = 0
foreach mark load_rise_1 load_rise_2 load_rise_3 strobe_1 strobe_2 strobe_3
  if $mark lt stop
    let at_mark = $mark
    meas tran level find v(RAIL1) at=$&at_mark
    meas tran low_flag find v(FS_LOW) at=$&at_mark
    let fsource_load = fsource_load + (abs(level) - fsource_load) * (abs(level) gt fsource_load)
    let early_loads = early_loads + (low_flag lt half)
  end
end
let fsource_at_load_mv = fsource_load * 1e3
echo "fsource_at_load_mv = $&fsource_at_load_mv"
echo "loads_before_fs_low = $&early_loads"
let errors = errors + early_loads

* DOUT after the load that follows the reset, and at the end
let dout0_end = v(DOUT0)
let dout1_end = v(DOUT1)
let wrong_dout = (dout0_end[last] lt half) + (dout1_end[last] gt half)
if strobe_1 lt stop
  let read_time = strobe_1 + 100n
  meas tran dout0_read find v(DOUT0) at=$&read_time
  meas tran dout1_read find v(DOUT1) at=$&read_time
  let wrong_dout = wrong_dout + (dout0_read lt half) + (dout1_read gt half)
end
echo "wrong_dout = $&wrong_dout"
let errors = errors + wrong_dout

* strobe margin, bit 0 reads 1 (BL_L high) and bit 1 reads 0
let strobe_margin_mv = 0
if strobe_1 lt stop
  meas tran left0 find v(xbit0.BL_L) at=$&strobe_1
  meas tran right0 find v(xbit0.BL_R) at=$&strobe_1
  meas tran left1 find v(xbit1.BL_L) at=$&strobe_1
  meas tran right1 find v(xbit1.BL_R) at=$&strobe_1
  let margin0 = left0 - right0
  let margin1 = right1 - left1
  let strobe_margin_mv = (margin0 + (margin1 - margin0) * (margin1 lt margin0)) * 1e3
end
echo "strobe_margin_mv = $&strobe_margin_mv"

* SEL falls only once FS_LOW is high
let early_selects = 0
foreach select SEL_L0 SEL_R0 SEL_L1 SEL_R1
  let select_fall = stop
  meas tran select_fall when v($select)=$&half fall=1
  if select_fall lt stop
    meas tran low_flag find v(FS_LOW) at=$&select_fall
    let early_selects = early_selects + (low_flag lt half)
  end
end
echo "selects_before_fs_low = $&early_selects"
let errors = errors + early_selects

* links: the two preset open stay open, the two intact ones stay intact
let state = v(xlink_l0.open)
let opened_wrong = state[last] lt 0.5
let state = v(xlink_r1.open)
let opened_wrong = opened_wrong + (state[last] lt 0.5)
let state = v(xlink_r0.open)
let opened_wrong = opened_wrong + (vecmax(state) gt 1m)
let state = v(xlink_l1.open)
let opened_wrong = opened_wrong + (vecmax(state) gt 1m)
echo "links_wrong = $&opened_wrong"
let errors = errors + opened_wrong

* BUSY low and VALID high at the end
let busy_end = v(BUSY)
let valid_end = v(VALID)
let errors = errors + (busy_end[last] gt half) + (valid_end[last] lt half)
echo "errors = $&errors"

* FS_EN fall to FSOURCE staying under 20 mV, until the next pulse or the end
* A window that ends with FSOURCE still above 20 mV gives 99.
let settle = 0
let window_end_1 = enable_rise_2
let window_end_2 = enable_rise_3
let window_end_3 = stop
foreach pulse 1 2 3
  let fall_time = enable_fall_{$pulse}
  let window_end = window_end_{$pulse}
  if fall_time lt stop
    let inside = (time gt fall_time) * (time lt window_end)
    let above = inside * (abs(v(FSOURCE)) gt 20m)
    let last_above = vecmax(above * time)
    let end_level = vecmax(abs(v(FSOURCE)) * (time gt window_end - 2n) * (time le window_end))
    let window_settle = (last_above - fall_time) * (last_above gt fall_time)
    let window_settle = window_settle + (99u - window_settle) * (end_level gt 20m)
    let settle = settle + (window_settle - settle) * (window_settle gt settle)
  end
end
let fsource_settle_us = settle * 1e6
echo "fsource_settle_us = $&fsource_settle_us"
let fsource_end = v(FSOURCE)
let fsource_end_mv = fsource_end[last] * 1e3
echo "fsource_end_mv = $&fsource_end_mv"

* links not being programmed, while FS_EN is high and until BUSY falls
let window = 0 * time
foreach pulse 1 2 3
  let rise_time = enable_rise_{$pulse}
  let busy_fall = stop
  if rise_time lt stop
    meas tran busy_fall when v(BUSY)=$&half fall=1 td=$&rise_time
  end
  let window = window + (time gt rise_time) * (time lt busy_fall)
end
let unselected = 0
foreach bit 0 1
  foreach side l r
    let idle_gate = v(xbit{$bit}.pg_{$side}) lt 0.1
    let current = abs(v.xlink_{$side}{$bit}.vsense#branch) * idle_gate * (window gt 0)
    let peak = vecmax(current)
    let unselected = unselected + (peak - unselected) * (peak gt unselected)
  end
end
let unselected_max_ua = unselected * 1e6
echo "unselected_max_ua = $&unselected_max_ua"
.endc
.end
