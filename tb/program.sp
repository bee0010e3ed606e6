Numelt program path: fsource, 16 slices and 32 links through the package

* Bit 3 left is written with one pulse at VDDH 3.0 V.

* Link opening time. FS_EN, SEL and the run end later by its excess over
* 200 ns, so that a slow opening still finishes inside the pulse.
.param topen=200n
.param pulse_delay={topen-200n}
.csparam stop_time={4.6u+pulse_delay}

.include spice/bit_slice.sp
.include spice/numelt.sp
.include tb/efuse_model.sp
.include tb/fuse_array_model.sp

* supplies and package
vvdd VDD 0 {vdd}
vvddh VDDH_PKG 0 {vddh}
rpackage VDDH_PKG VDDH_BOND 1
lpackage VDDH_BOND VDDH 3n
vdriver VDRV 0 {vdd}

* logic outputs, from kit buffers
xdrive_arm ARM SRC_ARM VDRV 0 sg13g2_buf_1
xdrive_enable FS_EN SRC_FS_EN VDRV 0 sg13g2_buf_1
xdrive_select SEL_L3 SRC_SEL VDRV 0 sg13g2_buf_1
xdrive_idle IDLE 0 VDRV 0 sg13g2_buf_1
xdrive_reset RST_N VDRV VDRV 0 sg13g2_buf_1
vselect SRC_SEL 0 pwl(0 0 200n 0 202n {vdd} {4.5u+pulse_delay} {vdd} {4.502u+pulse_delay} 0)
venable SRC_FS_EN 0 pwl(0 0 300n 0 302n {vdd} {3.3u+pulse_delay} {vdd} {3.302u+pulse_delay} 0)
varm SRC_ARM 0 pwl(0 0 50n 0 52n {vdd})

* switch, slices and links
xmonitor VDD VDDH 0 ARM SAFE_H vdd_monitor
xfsource VDD VDDH 0 FS_EN SAFE_H FSOURCE SAFE_SLICE FS_LOW fsource
xbit0 VDD VDD VDDH 0 FN_L0 FN_R0 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT0 bit_slice
xbit1 VDD VDD VDDH 0 FN_L1 FN_R1 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT1 bit_slice
xbit2 VDD VDD VDDH 0 FN_L2 FN_R2 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT2 bit_slice
xbit3 VDD VDD VDDH 0 FN_L3 FN_R3 SEL_L3 IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT3 bit_slice
xbit4 VDD VDD VDDH 0 FN_L4 FN_R4 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT4 bit_slice
xbit5 VDD VDD VDDH 0 FN_L5 FN_R5 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT5 bit_slice
xbit6 VDD VDD VDDH 0 FN_L6 FN_R6 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT6 bit_slice
xbit7 VDD VDD VDDH 0 FN_L7 FN_R7 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT7 bit_slice
xbit8 VDD VDD VDDH 0 FN_L8 FN_R8 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT8 bit_slice
xbit9 VDD VDD VDDH 0 FN_L9 FN_R9 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT9 bit_slice
xbit10 VDD VDD VDDH 0 FN_L10 FN_R10 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT10 bit_slice
xbit11 VDD VDD VDDH 0 FN_L11 FN_R11 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT11 bit_slice
xbit12 VDD VDD VDDH 0 FN_L12 FN_R12 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT12 bit_slice
xbit13 VDD VDD VDDH 0 FN_L13 FN_R13 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT13 bit_slice
xbit14 VDD VDD VDDH 0 FN_L14 FN_R14 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT14 bit_slice
xbit15 VDD VDD VDDH 0 FN_L15 FN_R15 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT15 bit_slice
xwire_safe SAFE_SLICE 0 cparasitic c=45f
xfuses FSOURCE 0
+ FN_L0 FN_L1 FN_L2 FN_L3 FN_L4 FN_L5 FN_L6 FN_L7 FN_L8 FN_L9 FN_L10 FN_L11 FN_L12 FN_L13 FN_L14 FN_L15
+ FN_R0 FN_R1 FN_R2 FN_R3 FN_R4 FN_R5 FN_R6 FN_R7 FN_R8 FN_R9 FN_R10 FN_R11 FN_R12 FN_R13 FN_R14 FN_R15
+ fuse_array_model topen={topen}

* KLU: at ss and sf (-40 C) ngspice's default sparse solver orders this
* matrix with several times the fill-in of the other corners, and a program
* run at ss did not finish in 40 minutes; with KLU 0.45 us at ss took 80 CPU
* seconds against over 27 minutes. Gear: with the trapezoidal rule the run at
* tt stopped with 'timestep too small' at the package node at 0.381 us, as
* the rise starts, after a change in the select shifter's output load; gear
* ran past it.
.option klu method=gear

.control
set num_threads=1
* With KLU the operating point at tt failed (Newton, gmin and source
* stepping, and the default transient operating point) in the vdd_monitor
* core; the transient operating point with the supplies ramped over 2 us
* converges, as in the brown-out testbench.
optran 1 1 1 10n 5u 2u
save v(FS_EN) v(FSOURCE) v(VDD) vvddh#branch v(xfuses.xlink_l3.open)
foreach side l r
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v.xfuses.xlink_{$side}{$bit}.vsense#branch
  end
end
save @n.xfsource.xpullup.nsg13_hv_pmos[ids] @n.xfsource.xpulldown.nsg13_hv_nmos[ids]
tran 2n $&stop_time 0 5n
let half = v(VDD)[0] / 2
let link = abs(v.xfuses.xlink_l3.vsense#branch)
let supply = abs(vvddh#branch)

* strobe to 15 mA
meas tran strobe when v(FS_EN)=$&half rise=1
meas tran reach when link=15m rise=1
let t_15ma_us = (reach - strobe) * 1e6
echo "t_15ma_us = $&t_15ma_us"

* hold until the link starts to open
meas tran opening when v(xfuses.xlink_l3.open)=1m rise=1
meas tran hold_min min link from=$&reach to=$&opening
meas tran settled find link at=$&opening
let hold_min_ma = hold_min * 1e3
let settled_ma = settled * 1e3
echo "hold_min_ma = $&hold_min_ma"
echo "settled_ma = $&settled_ma"

* peak supply current against the settled link current
meas tran supply_peak max supply from=$&strobe to=$&stop_time
let peak_ratio = supply_peak / settled
echo "peak_ratio = $&peak_ratio"

* pull-up and pull-down conducting together
let pullup = abs(@n.xfsource.xpullup.nsg13_hv_pmos[ids])
let pulldown = abs(@n.xfsource.xpulldown.nsg13_hv_nmos[ids])
let both = pullup + (pulldown - pullup) * (pulldown lt pullup)
meas tran overlap max both from=0 to=$&stop_time
let overlap_ua = overlap * 1e6
echo "overlap_ua = $&overlap_ua"

* FSOURCE slopes, 10 to 90 percent of each edge
meas tran settled_level find v(FSOURCE) at=$&opening
let top = vecmax(v(FSOURCE))
let up_low = 0.1 * settled_level
let up_high = 0.9 * settled_level
let down_low = 0.1 * top
let down_high = 0.9 * top
meas tran up_start when v(FSOURCE)=$&up_low rise=1
meas tran up_end when v(FSOURCE)=$&up_high rise=1
meas tran down_start when v(FSOURCE)=$&down_high fall=1
meas tran down_end when v(FSOURCE)=$&down_low fall=1
let slope_up_vus = 0.8 * settled_level / (up_end - up_start) / 1e6
let slope_down_vus = 0.8 * top / (down_end - down_start) / 1e6
echo "slope_up_vus = $&slope_up_vus"
echo "slope_down_vus = $&slope_down_vus"

* unselected links over the pulse
let unselected = 0
foreach bit 0 1 2 4 5 6 7 8 9 10 11 12 13 14 15
  let current = abs(v.xfuses.xlink_l{$bit}.vsense#branch)
  meas tran peak max current from=0.25u to=$&stop_time
  let unselected = unselected + (peak - unselected) * (peak gt unselected)
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let current = abs(v.xfuses.xlink_r{$bit}.vsense#branch)
  meas tran peak max current from=0.25u to=$&stop_time
  let unselected = unselected + (peak - unselected) * (peak gt unselected)
end
let unselected_max_ua = unselected * 1e6
echo "unselected_max_ua = $&unselected_max_ua"

* FSOURCE while the selected link opens
meas tran opened when v(xfuses.xlink_l3.open)=0.999 rise=1
meas tran fsource_start find v(FSOURCE) at=$&opening
meas tran fsource_open find v(FSOURCE) at=$&opened
meas tran fsource_top max v(FSOURCE) from=$&opening to=$&opened
let fsource_rise_v = fsource_top - fsource_start
let fsource_open_v = fsource_open
let fsource_slope = deriv(v(FSOURCE))
meas tran slope_top max fsource_slope from=$&opening to=$&opened
let fsource_slope_vus = slope_top / 1e6
echo "fsource_rise_v = $&fsource_rise_v"
echo "fsource_open_v = $&fsource_open_v"
echo "fsource_slope_vus = $&fsource_slope_vus"
.endc
.end
