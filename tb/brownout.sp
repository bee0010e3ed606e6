Numelt VDD brown-out during a program pulse

.include spice/bit_slice.sp
.include tb/efuse_model.sp

* supplies and package
* VDD dips to 0.8 V for 2 us, 1 us into the pulse.
vvdd VDD 0 pwl(0 {vdd} 1.3u {vdd} 1.4u 0.8 3.4u 0.8 3.5u {vdd})
vvddh VDDH_PKG 0 {vddh}
rpackage VDDH_PKG VDDH_BOND 1
lpackage VDDH_BOND VDDH 3n

* logic outputs, from kit buffers on VDD
* The enable and select sources follow the dip, as logic on VDD would.
xdrive_arm ARM VDD VDD 0 sg13g2_buf_1
xdrive_enable FS_EN SRC_FS_EN VDD 0 sg13g2_buf_1
xdrive_select SEL_L0 SRC_SEL VDD 0 sg13g2_buf_1
xdrive_idle IDLE 0 VDD 0 sg13g2_buf_1
xdrive_reset RST_N VDD VDD 0 sg13g2_buf_1
venable SRC_FS_EN 0 pwl(0 0 0.3u 0 0.302u {vdd} 1.3u {vdd} 1.4u 0.8 3.4u 0.8 3.5u {vdd} 4.0u {vdd} 4.002u 0)
vselect SRC_SEL 0 pwl(0 0 0.2u 0 0.202u {vdd} 1.3u {vdd} 1.4u 0.8 3.4u 0.8 3.5u {vdd} 4.5u {vdd} 4.502u 0)

* switch and one bit pair
xmonitor VDD VDDH 0 ARM SAFE_H vdd_monitor
xfsource VDD VDDH 0 FS_EN SAFE_H FSOURCE SAFE_SLICE FS_LOW fsource
xbit0 VDD VDD VDDH 0 FN_L0 FN_R0 SEL_L0 IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT0 bit_slice
xbit1 VDD VDD VDDH 0 FN_L1 FN_R1 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT1 bit_slice
xwire_safe SAFE_SLICE 0 cparasitic c=6f
xwire_low FS_LOW 0 cparasitic c=5f

* rail and intact links, left link of bit 0 selected
.include tb/pair_links.sp

.option method=gear

.control
set num_threads=1
save v(VDD) v(FS_EN) v(SAFE_H) v(FSOURCE)
save @n.xfsource.xpullup.nsg13_hv_pmos[ids] @n.xfsource.xpulldown.nsg13_hv_nmos[ids]
foreach link l0 r0 l1 r1
  save v.xlink_{$link}.vsense#branch v(xlink_{$link}.open)
end
echo "brown-out during a pulse on the left link of bit 0"
tran 2n 5.5u 0 5n
rusage all
let last = length(v(VDD)) - 1

* unselected links over the run
let unselected = 0
foreach link r0 l1 r1
  let current = vecmax(abs(v.xlink_{$link}.vsense#branch))
  let unselected = unselected + (current - unselected) * (current gt unselected)
end
let unselected_max_ua = unselected * 1e6
echo "unselected_max_ua = $&unselected_max_ua"

* pull-up and pull-down conducting together
let pullup = abs(@n.xfsource.xpullup.nsg13_hv_pmos[ids])
let pulldown = abs(@n.xfsource.xpulldown.nsg13_hv_nmos[ids])
let both = pullup + (pulldown - pullup) * (pulldown lt pullup)
let overlap_ua = vecmax(both) * 1e6
echo "overlap_ua = $&overlap_ua"

* FSOURCE jump at the dip
* End the window where the selected link starts to open, because an opening
* link lifts FSOURCE as well.
let opening = (v(xlink_l0.open) gt 1m)
let open_start = vecmin(opening * time + (1 - opening) * 1)
let window_end = 3.5u + (open_start - 3.5u) * (open_start lt 3.5u)
let dip = (time ge 1.3u) * (time le window_end)
meas tran fsource_before find v(FSOURCE) at=1.3u
let fsource_jump_mv = (vecmax(v(FSOURCE) * dip) - fsource_before) * 1e3
echo "fsource_jump_mv = $&fsource_jump_mv"

* unselected links and SAFE_H during the dip
let in_dip = (time ge 1.3u) * (time le 3.5u)
let unselected = 0
foreach link r0 l1 r1
  let current = vecmax(abs(v.xlink_{$link}.vsense#branch) * in_dip)
  let unselected = unselected + (current - unselected) * (current gt unselected)
end
let unselected_dip_ua = unselected * 1e6
echo "unselected_dip_ua = $&unselected_dip_ua"
let safe_dip_v = vecmax(v(SAFE_H) * in_dip)
echo "safe_dip_v = $&safe_dip_v"

* selected link at the end
let state = v(xlink_l0.open)
let selected_opened = state[last] gt 0.5
echo "selected_opened = $&selected_opened"
.endc
.end
