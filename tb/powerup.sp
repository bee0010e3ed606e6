Numelt power-up with VDDH first and the logic preset to program

.include spice/bit_slice.sp
.include tb/efuse_model.sp

* ramp timing
* VDDH and then VDD ramp over the same time. FS_EN falls as VDD passes 0.8 V
* and SEL_L0 1 us later. The select source follows VDD up to its fall, for
* either ramp.
.param ramp=0.2u
.param start={ramp + 1.5u}
.param reset_time={start + ramp * 0.8 / vdd}
.param select_time={reset_time + 1u}
.param knee={min(start + ramp, select_time - 1n)}

* supplies and package
* The rows set VDDH to 3.6 V, the top of its range, which is the power-up
* case of the design review.
vvdd VDD 0 pwl(0 0 {start} 0 {start + ramp} {vdd})
vvddh VDDH_PKG 0 pwl(0 0 {ramp} {vddh})
rpackage VDDH_PKG VDDH_BOND 1
lpackage VDDH_BOND VDDH 3n

* logic outputs, from kit buffers on the ramping VDD
xdrive_arm ARM VDD VDD 0 sg13g2_buf_1
xdrive_enable FS_EN SRC_FS_EN VDD 0 sg13g2_buf_1
xdrive_select SEL_L0 SRC_SEL VDD 0 sg13g2_buf_1
xdrive_idle IDLE 0 VDD 0 sg13g2_buf_1
xdrive_reset RST_N VDD VDD 0 sg13g2_buf_1
venable SRC_FS_EN 0 pwl(0 0 {start} 0 {reset_time} 0.8 {reset_time + 2n} 0)
vselect SRC_SEL 0 pwl(0 0 {start} 0 {knee} {vdd * (knee - start) / ramp}
+ {select_time} {vdd * min(1, (select_time - start) / ramp)} {select_time + 2n} 0)

* switch and one bit pair
xmonitor VDD VDDH 0 ARM SAFE_H vdd_monitor
xfsource VDD VDDH 0 FS_EN SAFE_H FSOURCE SAFE_SLICE FS_LOW fsource
xbit0 VDD VDD VDDH 0 FN_L0 FN_R0 SEL_L0 IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT0 bit_slice
xbit1 VDD VDD VDDH 0 FN_L1 FN_R1 IDLE IDLE SAFE_SLICE IDLE IDLE IDLE IDLE IDLE RST_N 0 DOUT1 bit_slice
xwire_safe SAFE_SLICE 0 cparasitic c=6f
xwire_low FS_LOW 0 cparasitic c=5f

* rail and intact links
.include tb/pair_links.sp

* trtol=1 (ngspice's default is 7): with vdd_monitor and fsource together the
* 20 us ramp stopped with 'timestep too small' at the package node at tt, ss
* and fs, during the VDDH ramp or at the SAFE_H release, at points that moved
* with any small change of either block; with the tighter truncation-error
* control every corner ran through, for about 40 % more time. KLU, as in the
* program testbench, for the fill-in of the default solver at -40 C.
.option method=gear trtol=1 klu

.control
set num_threads=1
save v(VDD) v(VDDH) v(FS_EN) v(SAFE_H) v(FSOURCE)
foreach link l0 r0 l1 r1
  save v.xlink_{$link}.vsense#branch v(xlink_{$link}.open)
end

let link_worst = 0
let opened_worst = 0
let fsource_worst = 0
let vddh_worst = 0
let settle_worst = 0
let hold_worst = 0

* Run one ramp after the other, because two copies in one deck would solve
* both at every time point of either.
foreach ramp_ns 200 20000
  set label = slow
  if $ramp_ns lt 1000
    set label = fast
  end
  echo "power-up with a $ramp_ns ns ramp"
  alterparam ramp={$ramp_ns}n
  reset
  let ramp = $ramp_ns * 1n
  let start = ramp + 1.5u
  let stop = start + ramp + 300u
  * Run 300 us past the ramp, because the detector holds SAFE_H for tens of
  * microseconds once VDD is up. Limit the step to 100 ns, because without a
  * limit the SAFE_H release after the slow ramp stopped with 'timestep too
  * small' at tt.
  tran 20n $&stop 0 100n
  rusage all

  * largest link current and links opened
  let link_max = 0
  let opened = 0
  let last = length(v(VDD)) - 1
  foreach link l0 r0 l1 r1
    let current = vecmax(abs(v.xlink_{$link}.vsense#branch))
    let link_max = link_max + (current - link_max) * (current gt link_max)
    let state = v(xlink_{$link}.open)
    let opened = opened + (state[last] gt 0.5)
  end
  let link_max_ua = link_max * 1e6
  echo "link_max_{$label}_ua = $&link_max_ua"
  echo "links_opened_{$label} = $&opened"

  * FSOURCE while VDD ramps
  let ramping = (time ge start) * (time le start + ramp)
  let fsource_max_mv = vecmax(v(FSOURCE) * ramping) * 1e3
  echo "fsource_max_{$label}_mv = $&fsource_max_mv"

  * FSOURCE 1 us after VDDH reaches 3.0 V
  let vddh_top = vecmax(v(VDDH))
  let vddh_mark = 3.0 - (3.0 - 0.98 * vddh_top) * (vddh_top lt 3.02)
  meas tran vddh_up when v(VDDH)=$&vddh_mark rise=1
  let vddh_check = vddh_up + 1u
  meas tran fsource_vddh find v(FSOURCE) at=$&vddh_check
  let fsource_vddh_mv = fsource_vddh * 1e3
  echo "fsource_vddh_{$label}_mv = $&fsource_vddh_mv"

  * FS_EN fall to FSOURCE staying under 20 mV
  * Look only after VDD starts, because the VDDH ramp lifts the unpowered
  * FS_EN buffer's output above 0.4 V at ss.
  meas tran enable_fall when v(FS_EN)=0.4 fall=1 td=$&start
  let high_after = (v(FSOURCE) gt 20m) * (time gt enable_fall)
  let last_high = vecmax(high_after * time)
  let settle_us = 0
  if last_high gt enable_fall
    let settle_us = (last_high - enable_fall) * 1e6
  end
  if high_after[last] gt 0.5
    let settle_us = 99
  end
  echo "fsource_settle_{$label}_us = $&settle_us"

  * VDD at the SAFE_H release, and its delay past VDD at 1.0 V
  let released = (v(SAFE_H) lt vddh_top / 2) * (time gt start)
  let release_time = vecmin(released * time + (1 - released) * 1)
  let vdd_good = 99
  let safe_hold_us = 999
  if release_time lt stop
    meas tran vdd_release find v(VDD) at=$&release_time
    let vdd_good = vdd_release
    let vdd_good_time = start + ramp / vecmax(v(VDD))
    let safe_hold_us = 0
    if release_time gt vdd_good_time
      let safe_hold_us = (release_time - vdd_good_time) * 1e6
    end
  end
  echo "vdd_good_{$label}_v = $&vdd_good"
  echo "safe_hold_{$label}_us = $&safe_hold_us"

  let link_worst = link_worst + (link_max_ua - link_worst) * (link_max_ua gt link_worst)
  let opened_worst = opened_worst + (opened - opened_worst) * (opened gt opened_worst)
  let fsource_worst = fsource_worst + (fsource_max_mv - fsource_worst) * (fsource_max_mv gt fsource_worst)
  let vddh_worst = vddh_worst + (fsource_vddh_mv - vddh_worst) * (fsource_vddh_mv gt vddh_worst)
  let settle_worst = settle_worst + (settle_us - settle_worst) * (settle_us gt settle_worst)
  let hold_worst = hold_worst + (safe_hold_us - hold_worst) * (safe_hold_us gt hold_worst)
  if $ramp_ns gt 1000
    let vdd_good_slow = vdd_good
  end
end

* worst of both ramps, and the trip at the slow ramp
echo "link_max_ua = $&link_worst"
echo "links_opened = $&opened_worst"
echo "fsource_max_mv = $&fsource_worst"
echo "fsource_vddh_mv = $&vddh_worst"
echo "fsource_settle_us = $&settle_worst"
echo "safe_hold_us = $&hold_worst"
echo "vdd_good_v = $&vdd_good_slow"
.endc
.end
