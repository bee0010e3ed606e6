Numelt function: program one bit from the pins and reload

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/rtl/numelt_ctrl.sp
.include spice/bit_slice.sp
.include spice/numelt.sp
.include tb/efuse_model.sp
.include tb/fuse_array_model.sp
.include tb/macro.sp

* preset word 0xA5C3 less bit 3, which is then written 1 from the pins
xfuses FSOURCE 0
+ FN_L0 FN_L1 FN_L2 FN_L3 FN_L4 FN_L5 FN_L6 FN_L7 FN_L8 FN_L9 FN_L10 FN_L11 FN_L12 FN_L13 FN_L14 FN_L15
+ FN_R0 FN_R1 FN_R2 FN_R3 FN_R4 FN_R5 FN_R6 FN_R7 FN_R8 FN_R9 FN_R10 FN_R11 FN_R12 FN_R13 FN_R14 FN_R15
+ fuse_array_model
+ sl0=1 sl1=1 sl6=1 sl7=1 sl8=1 sl10=1 sl13=1 sl15=1
+ sr2=1 sr4=1 sr5=1 sr9=1 sr11=1 sr12=1 sr14=1

* stimulus
vclock SRC_CLK 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
vclock_enable SRC_CLK_EN 0 {vdd}
vreset SRC_RST_N 0 pwl(0 0 400n 0 402n {vdd})
vprogram SRC_PGM 0 pwl(0 0 1.4u 0 1.402u {vdd} 4.4u {vdd} 4.402u 0)
vread SRC_RD 0 pwl(0 0 5.4u 0 5.402u {vdd} 5.5u {vdd} 5.502u 0)
vaddr0 SRC_ADDR0 0 pwl(0 0 1.3u 0 1.302u {vdd})
vaddr1 SRC_ADDR1 0 pwl(0 0 1.3u 0 1.302u {vdd})
vaddr2 SRC_ADDR2 0 0
vaddr3 SRC_ADDR3 0 0
vdata SRC_DIN 0 pwl(0 0 1.3u 0 1.302u {vdd})
vtest0 SRC_TR0 0 0
vtest1 SRC_TR1 0 0

.control
set num_threads=1
save v(VDD) v(RST_N) v(PGM) v(RD) v(VALID) v(BUSY) v(FSOURCE) v(xfuses.xrail.RAIL15)
save v(xcore.LOAD) v(xcore.FS_EN) v(xcore.VDD_SW) vvddh#branch
save v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7)
save v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xcore.xbit{$bit}.CL_L) v(xcore.xbit{$bit}.CL_R)
end
foreach side l r
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xfuses.xlink_{$side}{$bit}.open) v.xfuses.xlink_{$side}{$bit}.vsense#branch
  end
end
tran 1n 6.3u 0 5n
rusage totaltime

* word after the reload
let half = vecmax(v(VDD)) / 2
compose expected values 1 1 0 1 0 0 1 1 1 0 1 0 0 1 0 1
let errors = 0
let word = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level find v(DOUT$bit) at=6.25u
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

* VDD_SW before the reload
meas tran read_rise when v(RD)=$&half rise=1
meas tran vdd_sw_at_read find v(xcore.VDD_SW) at=$&read_rise
let vdd_sw_at_read_mv = vdd_sw_at_read * 1e3
echo "vdd_sw_at_read_mv = $&vdd_sw_at_read_mv"

* FSOURCE at the far slice while reading
let reading = v(xcore.LOAD) gt half
let fsource_read_mv = vecmax(abs(v(xfuses.xrail.RAIL15)) * reading) * 1e3
echo "fsource_read_mv = $&fsource_read_mv"

* lv devices: the clamp sources are the highest lv terminals
let lv_max = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = vecmax(v(xcore.xbit{$bit}.CL_L))
  let lv_max = lv_max + (level - lv_max) * (level gt lv_max)
  let level = vecmax(v(xcore.xbit{$bit}.CL_R))
  let lv_max = lv_max + (level - lv_max) * (level gt lv_max)
end
echo "lv_max_v = $&lv_max"
.endc
.end
