Numelt VDD brown-out inside a program pulse and between pulses

.include spice/bit_slice.sp
.include tb/efuse_model.sp

* timing of one run
* VDD dips to 0.8 V for 2 us from dip. The first pulse runs from enable_on to
* enable_off and the second from enable2_on to enable2_off, each with SEL_L0
* high from 0.1 us before it to 1.5 us after it, where the logic would drop
* it two cycles after FS_LOW.
.param dip=1.3u
.param enable_on=0.3u enable_off=4.0u
.param enable2_on=20u enable2_off=21u

* supplies and package
vvdd VDD 0 pwl(0 {vdd} {dip} {vdd} {dip + 0.1u} 0.8 {dip + 2.1u} 0.8 {dip + 2.2u} {vdd})
vvddh VDDH_PKG 0 {vddh}
rpackage VDDH_PKG VDDH_BOND 1
lpackage VDDH_BOND VDDH 3n

* logic outputs, from kit buffers on VDD
* The enable and select levels follow the dip, as logic on VDD would.
vwindow_enable WINDOW_ENABLE 0 pwl(0 0 {enable_on} 0 {enable_on + 2n} 1 {enable_off} 1 {enable_off + 2n} 0
+ {enable2_on} 0 {enable2_on + 2n} 1 {enable2_off} 1 {enable2_off + 2n} 0)
vwindow_select WINDOW_SELECT 0 pwl(0 0 {enable_on - 0.1u} 0 {enable_on - 98n} 1 {enable_off + 1.5u} 1
+ {enable_off + 1.502u} 0 {enable2_on - 0.1u} 0 {enable2_on - 98n} 1 {enable2_off + 1.5u} 1 {enable2_off + 1.502u} 0)
benable SRC_FS_EN 0 v = v(VDD) * v(WINDOW_ENABLE)
bselect SRC_SEL 0 v = v(VDD) * v(WINDOW_SELECT)
xdrive_arm ARM VDD VDD 0 sg13g2_buf_1
xdrive_enable FS_EN SRC_FS_EN VDD 0 sg13g2_buf_1
xdrive_select SEL_L0 SRC_SEL VDD 0 sg13g2_buf_1
xdrive_idle IDLE 0 VDD 0 sg13g2_buf_1
xdrive_reset RST_N VDD VDD 0 sg13g2_buf_1

* switch and one bit pair
xmonitor VDD VDDH 0 ARM SAFE_H vdd_monitor
xfsource VDD VDDH 0 FS_EN SAFE_H FSOURCE SAFE_SLICE FS_LOW fsource
xbit0 VDD VDD VDDH 0 FN_L0 FN_R0 SEL_L0 IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT0 bit_slice
xbit1 VDD VDD VDDH 0 FN_L1 FN_R1 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT1 bit_slice
xwire_safe SAFE_SLICE 0 cparasitic c=6f
xwire_low FS_LOW 0 cparasitic c=5f

* rail and intact links, left link of bit 0 selected
.include tb/pair_links.sp

* Start fsource from its idle state. Without this guess the operating point of
* the fsource block testbench failed at sf, and the transient operating point
* that follows left the first-cut VDD-good detector holding SAFE_H. The values
* are plain numbers, since ngspice stops on an expression in a node set.
.nodeset v(xfsource.quiet)=3.3 v(xfsource.gate_up)=3.3 v(xfsource.gate_down)=3.3 v(xfsource.up_on)=0 v(xfsource.down_off)=0
.nodeset v(xfsource.enable)=0 v(xfsource.rise)=0 v(xfsource.rise_b)=3.3 v(xfsource.fall)=3.3 v(xfsource.fall_b)=0
.nodeset v(xfsource.clamp_on)=3.3 v(xfsource.clamp_gate)=0 v(xfsource.down_go)=3.3 v(xfsource.down_b)=0
.nodeset v(xfsource.down_part)=0 v(xfsource.pulse)=0 v(xfsource.pulse_b)=3.3 v(xfsource.boost_b)=0

* trtol=1 (ngspice's default is 7), as in the power-up testbench: the run
* stopped with 'timestep too small' at the package node at fs as the dip
* raised SAFE_H. KLU, as in the program testbench, for the fill-in of the
* default solver at -40 C.
.option method=gear trtol=1 klu

.control
set num_threads=1
* At sf the operating point of the whole deck failed in every ngspice method
* (Newton, gmin and source stepping, and the default transient operating
* point), ending in NaN in the vdd_monitor core, which converges alone. The
* transient operating point with the supplies ramped over 2 us in 10 ns steps
* converges, so it is used directly after gmin and source stepping.
optran 0 1 1 10n 5u 2u
let unselected_worst = 0
let overlap_worst = 0

* Run the dip in a pulse, then the dip between two pulses. Save again after
* every reset, because after a reset ngspice otherwise returns stale device
* currents.
set labels = ( pulse idle )
foreach index 1 2
  set label = $labels[$index]
  if $index eq 1
    echo "brown-out during a pulse on the left link of bit 0"
    alterparam dip=1.3u
    alterparam enable_on=0.3u
    alterparam enable_off=4.0u
    alterparam enable2_on=20u
    alterparam enable2_off=21u
    let stop = 6u
  else
    echo "brown-out between two pulses on the left link of bit 0"
    alterparam dip=2.7u
    alterparam enable_on=0.3u
    alterparam enable_off=1.0u
    alterparam enable2_on=5.3u
    alterparam enable2_off=6.0u
    let stop = 7.6u
  end
  reset
  save v(VDD) v(FS_EN) v(SEL_L0) v(SAFE_H) v(FSOURCE) v(FS_LOW)
  save @n.xfsource.xpullup.nsg13_hv_pmos[ids] @n.xfsource.xpulldown.nsg13_hv_nmos[ids]
  foreach link l0 r0 l1 r1
    save v.xlink_{$link}.vsense#branch v(xlink_{$link}.open)
  end
  tran 2n $&stop 0 5n
  rusage totaltime
  let last = length(time) - 1
  let half = v(VDD)[0] / 2
  meas tran dip_start when v(VDD)=1.0 fall=1
  meas tran dip_end when v(VDD)=1.0 rise=1

  * unselected links over the run
  let unselected = 0
  foreach link r0 l1 r1
    let current = vecmax(abs(v.xlink_{$link}.vsense#branch))
    let unselected = unselected + (current - unselected) * (current gt unselected)
  end
  let unselected_ua = unselected * 1e6
  echo "unselected_{$label}_ua = $&unselected_ua"

  * pull-up and pull-down conducting together
  let pullup = abs(@n.xfsource.xpullup.nsg13_hv_pmos[ids])
  let pulldown = abs(@n.xfsource.xpulldown.nsg13_hv_nmos[ids])
  let both = pullup + (pulldown - pullup) * (pulldown lt pullup)
  let overlap = vecmax(both) * 1e6
  echo "overlap_{$label}_ua = $&overlap"

  * FSOURCE jump in the dip
  * End the window where the selected link starts to open, because an opening
  * link lifts FSOURCE as well.
  let opening = (v(xlink_l0.open) gt 1m)
  let open_start = vecmin(opening * time + (1 - opening) * 1)
  let window_end = dip_end + (open_start - dip_end) * (open_start lt dip_end)
  let dip_window = (time ge dip_start) * (time le window_end)
  meas tran fsource_before find v(FSOURCE) at=$&dip_start
  let fsource_jump_mv = (vecmax(v(FSOURCE) * dip_window) - fsource_before) * 1e3
  echo "fsource_jump_{$label}_mv = $&fsource_jump_mv"

  * unselected links and SAFE_H during the dip
  let in_dip = (time ge dip_start) * (time le dip_end)
  let unselected = 0
  foreach link r0 l1 r1
    let current = vecmax(abs(v.xlink_{$link}.vsense#branch) * in_dip)
    let unselected = unselected + (current - unselected) * (current gt unselected)
  end
  let unselected_dip_ua = unselected * 1e6
  echo "unselected_dip_{$label}_ua = $&unselected_dip_ua"
  let safe_dip_v = vecmax(v(SAFE_H) * in_dip)
  echo "safe_dip_{$label}_v = $&safe_dip_v"

  * FS_LOW at every SEL fall, which the logic waits for
  meas tran select_fall when v(SEL_L0)=$&half fall=1
  meas tran low_at_fall find v(FS_LOW) at=$&select_fall
  let low_at_select = low_at_fall gt half
  if $index eq 2
    meas tran select_fall when v(SEL_L0)=$&half fall=2
    meas tran low_at_fall find v(FS_LOW) at=$&select_fall
    let low_at_select = low_at_select * (low_at_fall gt half)
  end
  echo "fs_low_at_select_{$label} = $&low_at_select"

  * selected link at the end
  let state = v(xlink_l0.open)
  let selected_opened = state[last] gt 0.5
  echo "selected_opened_{$label} = $&selected_opened"

  let unselected_worst = unselected_worst + (unselected_ua - unselected_worst) * (unselected_ua gt unselected_worst)
  let overlap_worst = overlap_worst + (overlap - overlap_worst) * (overlap gt overlap_worst)
end

* worst of both runs
echo "unselected_max_ua = $&unselected_worst"
echo "overlap_ua = $&overlap_worst"
.endc
.end
