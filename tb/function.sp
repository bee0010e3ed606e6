Numelt function: program two bits from the pins and reload

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/rtl/numelt_ctrl.sp
.include spice/bit_slice.sp
.include spice/numelt.sp
.include tb/efuse_model.sp
.include tb/fuse_array_model.sp
.include tb/macro.sp

* preset word 0xA5C3, then bit 3 is written 1 and bit 12 written 0 from the pins
xfuses FSOURCE 0
+ FN_L0 FN_L1 FN_L2 FN_L3 FN_L4 FN_L5 FN_L6 FN_L7 FN_L8 FN_L9 FN_L10 FN_L11 FN_L12 FN_L13 FN_L14 FN_L15
+ FN_R0 FN_R1 FN_R2 FN_R3 FN_R4 FN_R5 FN_R6 FN_R7 FN_R8 FN_R9 FN_R10 FN_R11 FN_R12 FN_R13 FN_R14 FN_R15
+ fuse_array_model
+ sl0=1 sl1=1 sl6=1 sl7=1 sl8=1 sl10=1 sl13=1 sl15=1
+ sr2=1 sr4=1 sr5=1 sr9=1 sr11=1 sr14=1

* stimulus
vclock SRC_CLK 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
vclock_enable SRC_CLK_EN 0 {vdd}
vreset SRC_RST_N 0 pwl(0 0 500n 0 502n {vdd})
vread SRC_RD 0 pwl(0 0 10.2u 0 10.202u {vdd} 10.3u {vdd} 10.302u 0)
vprogram SRC_PGM 0 pwl(0 0 1.1u 0 1.102u {vdd} 4.9u {vdd} 4.902u 0 5.9u 0 5.902u {vdd} 9.7u {vdd} 9.702u 0)
vaddr0 SRC_ADDR0 0 pwl(0 0 1.0u 0 1.002u {vdd} 5.8u {vdd} 5.802u 0)
vaddr1 SRC_ADDR1 0 pwl(0 0 1.0u 0 1.002u {vdd} 5.8u {vdd} 5.802u 0)
vaddr2 SRC_ADDR2 0 pwl(0 0 5.8u 0 5.802u {vdd})
vaddr3 SRC_ADDR3 0 pwl(0 0 5.8u 0 5.802u {vdd})
vdata SRC_DIN 0 pwl(0 0 1.0u 0 1.002u {vdd} 5.8u {vdd} 5.802u 0)
vtest0 SRC_TR0 0 0
vtest1 SRC_TR1 0 0

.control
set num_threads=1
save v(VDD) v(RST_N) v(PGM) v(RD) v(VALID) v(BUSY) v(FSOURCE) v(xfuses.xrail.RAIL15)
save v(xcore.LOAD) v(xcore.FS_EN) v(xcore.VDD_SW)
save v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7)
save v(DOUT8) v(DOUT9) v(DOUT10) v(DOUT11) v(DOUT12) v(DOUT13) v(DOUT14) v(DOUT15)
foreach side l r
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xfuses.xlink_{$side}{$bit}.open) v.xfuses.xlink_{$side}{$bit}.vsense#branch
  end
end
tran 2n 11.8u 0 5n

* check the word after the reload
let half = vecmax(v(VDD)) / 2
compose expected values 1 1 0 1 0 0 1 1 1 0 1 0 0 1 0 1
let errors = 0
let word = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level find v(DOUT$bit) at=11.7u
  let got = level gt half
  let word = word + got * weight
  let weight = weight * 2
  let errors = errors + (got ne expected[$bit])
end
echo "wrote = 42443"
echo "read = $&word"

* check which links opened
let opened_left = 0
let opened_right = 0
let last = length(v(VDD)) - 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let state = v(xfuses.xlink_l{$bit}.open)
  let opened_left = opened_left + (state[last] gt 0.5)
  let state = v(xfuses.xlink_r{$bit}.open)
  let opened_right = opened_right + (state[last] gt 0.5)
end
let stray_opened = abs(opened_left - 1) + abs(opened_right - 1)
echo "links_opened = $&opened_left $&opened_right"
let valid_end = v(VALID)
let busy_end = v(BUSY)
let errors = errors + stray_opened + (valid_end[last] lt half) + (busy_end[last] gt half)
echo "errors = $&errors"

* program windows: FS_EN rise to BUSY fall
meas tran first_start when v(xcore.FS_EN)=$&half rise=1
meas tran first_end when v(BUSY)=$&half fall=1 td=$&first_start
meas tran second_start when v(xcore.FS_EN)=$&half rise=2
meas tran second_end when v(BUSY)=$&half fall=1 td=$&second_start
let unselected = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let current = abs(v.xfuses.xlink_l{$bit}.vsense#branch)
  meas tran peak max current from=$&second_start to=$&second_end
  let unselected = unselected + (peak - unselected) * (peak gt unselected)
  meas tran peak max current from=$&first_start to=$&first_end
  if $bit ne 3
    let unselected = unselected + (peak - unselected) * (peak gt unselected)
  end
  let current = abs(v.xfuses.xlink_r{$bit}.vsense#branch)
  meas tran peak max current from=$&first_start to=$&first_end
  let unselected = unselected + (peak - unselected) * (peak gt unselected)
  meas tran peak max current from=$&second_start to=$&second_end
  if $bit ne 12
    let unselected = unselected + (peak - unselected) * (peak gt unselected)
  end
end
let unselected_max_ua = unselected * 1e6
echo "unselected_max_ua = $&unselected_max_ua"

* FSOURCE at the far slice while reading
let reading = v(xcore.LOAD) gt half
let fsource_read_mv = vecmax(abs(v(xfuses.xrail.RAIL15)) * reading) * 1e3
echo "fsource_read_mv = $&fsource_read_mv"
.endc
.end
