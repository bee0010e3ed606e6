Numelt function: program one bit from the pins and reload

* The macro starts asleep after a load of the word 0xA5C3, with both links of
* bit 3 intact and its latch at 0. PGM wakes it from an empty VDD_SW and
* writes bit 3 to 1 (left link). RD then reloads 0xA5CB about 0.6 us after
* BUSY has fallen, once the macro has gone back to sleep and VDD_SW has
* drained; the testbench prints VDD_SW at each wake. DOUT is read once the
* reload has ended, and BUSY must be low and VALID high at the end.

.include build/rtl/numelt_ctrl.sp
.include spice/bit_slice.sp
.include spice/numelt.sp
.include tb/efuse_model.sp
.include tb/fuse_array_model.sp
.include tb/macro.sp

* links of 0xA5C3, bit 3 unwritten
xfuses FSOURCE 0
+ FN_L0 FN_L1 FN_L2 FN_L3 FN_L4 FN_L5 FN_L6 FN_L7 FN_L8 FN_L9 FN_L10 FN_L11 FN_L12 FN_L13 FN_L14 FN_L15
+ FN_R0 FN_R1 FN_R2 FN_R3 FN_R4 FN_R5 FN_R6 FN_R7 FN_R8 FN_R9 FN_R10 FN_R11 FN_R12 FN_R13 FN_R14 FN_R15
+ fuse_array_model
+ sl0=1 sl1=1 sl6=1 sl7=1 sl8=1 sl10=1 sl13=1 sl15=1
+ sr2=1 sr4=1 sr5=1 sr9=1 sr11=1 sr12=1 sr14=1

* asleep with VDD_SW empty, VALID high and DOUT at 0xA5C3
.ic v(xcore.xgate.wake)=0 v(xcore.xgate.hold_b)={vdd} v(xcore.VDD_SW)=0
+ v(xcore.xgate.valid_b)=0 v(VALID)={vdd}
+ v(xcore.xbit0.xsense.Q)={vdd} v(xcore.xbit0.xsense.QB)=0
+ v(xcore.xbit1.xsense.Q)={vdd} v(xcore.xbit1.xsense.QB)=0
+ v(xcore.xbit2.xsense.Q)=0 v(xcore.xbit2.xsense.QB)={vdd}
+ v(xcore.xbit3.xsense.Q)=0 v(xcore.xbit3.xsense.QB)={vdd}
+ v(xcore.xbit4.xsense.Q)=0 v(xcore.xbit4.xsense.QB)={vdd}
+ v(xcore.xbit5.xsense.Q)=0 v(xcore.xbit5.xsense.QB)={vdd}
+ v(xcore.xbit6.xsense.Q)={vdd} v(xcore.xbit6.xsense.QB)=0
+ v(xcore.xbit7.xsense.Q)={vdd} v(xcore.xbit7.xsense.QB)=0
+ v(xcore.xbit8.xsense.Q)={vdd} v(xcore.xbit8.xsense.QB)=0
+ v(xcore.xbit9.xsense.Q)=0 v(xcore.xbit9.xsense.QB)={vdd}
+ v(xcore.xbit10.xsense.Q)={vdd} v(xcore.xbit10.xsense.QB)=0
+ v(xcore.xbit11.xsense.Q)=0 v(xcore.xbit11.xsense.QB)={vdd}
+ v(xcore.xbit12.xsense.Q)=0 v(xcore.xbit12.xsense.QB)={vdd}
+ v(xcore.xbit13.xsense.Q)={vdd} v(xcore.xbit13.xsense.QB)=0
+ v(xcore.xbit14.xsense.Q)=0 v(xcore.xbit14.xsense.QB)={vdd}
+ v(xcore.xbit15.xsense.Q)={vdd} v(xcore.xbit15.xsense.QB)=0

* stimulus: PGM for 3.2 us at address 3 with DIN 1, then RD
vclock SRC_CLK 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
vclock_enable SRC_CLK_EN 0 {vdd}
vreset SRC_RST_N 0 {vdd}
vprogram SRC_PGM 0 pwl(0 0 100n 0 102n {vdd} 3.3u {vdd} 3.302u 0)
vread SRC_RD 0 pwl(0 0 4.9u 0 4.902u {vdd} 5u {vdd} 5.002u 0)
vaddr0 SRC_ADDR0 0 {vdd}
vaddr1 SRC_ADDR1 0 {vdd}
vaddr2 SRC_ADDR2 0 0
vaddr3 SRC_ADDR3 0 0
vdata SRC_DIN 0 {vdd}
vtest0 SRC_TR0 0 0
vtest1 SRC_TR1 0 0

* One run costs over 110 CPU minutes at tt, so the testbench runs by hand from
* tb/macro.toml and not in CI. It runs at the typical corner alone unless
* every_corner is set to 1, as make sets it.
.param every_corner=0
vevery_corner every_corner 0 {every_corner}
revery_corner every_corner 0 1k

.control
set num_threads=1

* run the testbench at the typical corner alone, or where every_corner is set
let supply = @vvdd[dc]
let every = @vevery_corner[dc]
let run_here = (abs(supply - 1.2) lt 1m) + (every gt 0.5)
if run_here gt 0
  save v(VDD) v(RST_N) v(PGM) v(RD) v(VALID) v(BUSY) v(FSOURCE) v(xfuses.RAIL15)
  save v(xcore.LOAD) v(xcore.FS_EN) v(xcore.VDD_SW) vvddh#branch
  save v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7)
  save v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15)
  save v(xcore.xfsource.low_settle)
  save @n.xcore.xfsource.xpullup.nsg13_hv_pmos[ids] @n.xcore.xfsource.xpulldown.nsg13_hv_nmos[ids]
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xcore.xbit{$bit}.CL_L) v(xcore.xbit{$bit}.CL_R) v(xcore.xbit{$bit}.xload.CL_REF)
    save v(xcore.xbit{$bit}.BL_L) v(xcore.xbit{$bit}.BL_R)
  end
  foreach side l r
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      save v(xfuses.xlink_{$side}{$bit}.open) v.xfuses.xlink_{$side}{$bit}.vsense#branch
    end
  end
  * Gear with a 0.3 ns step limit is the setting under which this testbench
  * runs through at tt: with 0.5 ns it stops at a clock edge at 3.12 us, with
  * 0.2 ns at 0.82 us, both with 'timestep too small'.
  tran 1n 5.8u 0 0.3n
  rusage totaltime

  * word after the reload
  let half = vecmax(v(VDD)) / 2
  compose expected values 1 1 0 1 0 0 1 1 1 0 1 0 0 1 0 1
  let errors = 0
  let word = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(DOUT$bit) at=5.78u
    let got = level gt half
    let word = word + got * weight
    let weight = weight * 2
    let errors = errors + (got ne expected[$bit])
  end
  echo "wrote = 42443"
  echo "read = $&word"

  * links opened, and the pins at the end
  let opened = 0
  let last = length(v(VDD)) - 1
  foreach side l r
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let state = v(xfuses.xlink_{$side}{$bit}.open)
      let opened = opened + (state[last] gt 0.5)
    end
  end
  let state = v(xfuses.xlink_l3.open)
  let written = state[last] gt 0.5
  echo "links_opened = $&opened"
  let valid_end = v(VALID)
  let busy_end = v(BUSY)
  let errors = errors + abs(opened - 1) + (written lt 0.5) + (valid_end[last] lt half) + (busy_end[last] gt half)
  echo "errors = $&errors"

  * program window: FS_EN rise to BUSY fall
  meas tran pulse_start when v(xcore.FS_EN)=$&half rise=1
  meas tran pulse_end when v(BUSY)=$&half fall=1 td=$&pulse_start
  let unselected = 0
  foreach bit 0 1 2 4 5 6 7 8 9 10 11 12 13 14 15
    let current = abs(v.xfuses.xlink_l{$bit}.vsense#branch)
    meas tran peak max current from=$&pulse_start to=$&pulse_end
    let unselected = unselected + (peak - unselected) * (peak gt unselected)
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let current = abs(v.xfuses.xlink_r{$bit}.vsense#branch)
    meas tran peak max current from=$&pulse_start to=$&pulse_end
    let unselected = unselected + (peak - unselected) * (peak gt unselected)
  end
  let unselected_max_ua = unselected * 1e6
  echo "unselected_max_ua = $&unselected_max_ua"

  * VDD_SW at each wake
  meas tran program_rise when v(PGM)=$&half rise=1
  meas tran vdd_sw_at_program find v(xcore.VDD_SW) at=$&program_rise
  let vdd_sw_at_program_mv = vdd_sw_at_program * 1e3
  echo "vdd_sw_at_program_mv = $&vdd_sw_at_program_mv"
  meas tran read_rise when v(RD)=$&half rise=1
  meas tran vdd_sw_at_read find v(xcore.VDD_SW) at=$&read_rise
  let vdd_sw_at_read_mv = vdd_sw_at_read * 1e3
  echo "vdd_sw_at_read_mv = $&vdd_sw_at_read_mv"

  * FSOURCE at the far slice while reading
  let reading = v(xcore.LOAD) gt half
  let fsource_read_mv = vecmax(abs(v(xfuses.RAIL15)) * reading) * 1e3
  echo "fsource_read_mv = $&fsource_read_mv"

  * lv terminals that an hv device can lift
  * These are the clamp sources and the isolation switches on them, the
  * reference clamp source, the sense inputs and the FS_LOW settle node.
  let lv_max = vecmax(abs(v(xcore.xfsource.low_settle)))
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach node CL_L CL_R xload.CL_REF BL_L BL_R
      let level = vecmax(abs(v(xcore.xbit{$bit}.{$node})))
      let lv_max = lv_max + (level - lv_max) * (level gt lv_max)
    end
  end
  echo "lv_max_v = $&lv_max"

  * pull-up and pull-down conducting together, at this corner's VDDH
  let pullup = abs(@n.xcore.xfsource.xpullup.nsg13_hv_pmos[ids])
  let pulldown = abs(@n.xcore.xfsource.xpulldown.nsg13_hv_nmos[ids])
  let both = pullup + (pulldown - pullup) * (pulldown lt pullup)
  let overlap_ua = vecmax(both) * 1e6
  echo "overlap_ua = $&overlap_ua"
else
  echo "function testbench not run at VDD $&supply, see the every_corner parameter"
end
.endc
.end
