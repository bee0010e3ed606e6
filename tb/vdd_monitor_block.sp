vdd_monitor block testbench

* timing
* The slow run ramps VDDH over 20 us and waits for the bias before VDD
* ramps over 20 us. The dip comes late so that the falling-edge kick has
* reset, and the sweeps run at 1 mV/us. The fast run uses 0.2 us ramps.
.param vddh_ramp=20u
.param vdd_ramp=20u
.param vdd_start=200u
.param dip=500u
.param sweep=560u
.param low=0.78
.param sweep_end={sweep + 2 * (vdd - low) / 1k}

* supplies
vvdd VDD 0 pwl(0 0 {vdd_start} 0 {vdd_start + vdd_ramp} {vdd} {dip} {vdd} {dip + 0.1u} 0.8
+ {dip + 2.1u} 0.8 {dip + 2.2u} {vdd} {sweep} {vdd} {sweep + (vdd - low) / 1k} {low} {sweep_end} {vdd})
vvddh VDDH 0 pwl(0 0 {vddh_ramp} {vddh})
vsense_vdd VDD VDD_DUT 0
vsense_vddh VDDH VDDH_DUT 0

* ARM and the load's enable, from kit buffers on VDD
xdrive_arm ARM VDD VDD 0 sg13g2_buf_1
xdrive_enable FS_EN 0 VDD 0 sg13g2_buf_1

* block under test
xmonitor VDD_DUT VDDH_DUT 0 ARM SAFE_H vdd_monitor

* next stage, as in fsource
* The FS_EN shifter and the slice-safe inverter of fsource, and the wire.
xload_shifter FS_EN SAFE_H enable_raw enable_rawb VDD VDDH 0 level_shifter
xload_slicep slice_b SAFE_H VDDH VDDH sg13_hv_pmos w=1u l=0.5u
xload_slicen slice_b SAFE_H 0 0 sg13_hv_nmos w=0.5u l=0.6u
xwire_safe SAFE_H 0 cparasitic c=10f

.option method=gear

.control
set num_threads=1
save v(VDD) v(VDDH) v(SAFE_H) i(vsense_vdd) i(vsense_vddh)
save v(xmonitor.vr) v(xmonitor.cb) v(xmonitor.cc) v(xmonitor.cr) v(xmonitor.ep)

set worst_rise = 0
set worst_rise_low = 9
set worst_fall = 9
set worst_fall_high = 0
set worst_hyst = 0
set worst_hyst_low = 999
set worst_vddh_na = 0
set worst_vdd_na = -999
set worst_release_slow = 0
set worst_release_fast = 0
set worst_ramp_v = 0
set worst_ramp_v_low = 9
set worst_follow = 0
set worst_brownout = 0
set worst_rerelease = 0
set worst_vce = 0
set worst_start = 0

foreach celsius -40 27 85
  echo "slow ramps at $celsius C"
  reset
  option temp=$celsius
  tran 20n 1.7m 0 200n
  rusage totaltime
  let vdd = vecmax(v(VDD))
  let vddh = vecmax(v(VDDH))
  let half = vddh / 2
  let last = length(time) - 1
  let t_ramp = 200u
  let t_dip = 500u
  let t_sweep = 560u
  let t_low = t_sweep + (vdd - 0.78) / 1k
  let t_end = t_sweep + 2 * (vdd - 0.78) / 1k

  * bias start-up from zero current
  let settled = v(xmonitor.vr)[last]
  let started = (v(xmonitor.vr) gt settled / 2) * (time lt t_ramp)
  let start_us = vecmin(started * time + (1 - started) * 1) * 1e6
  echo "bias_start_us_$celsius = $&start_us"

  * SAFE_H while VDDH ramps with VDD at 0
  let rising = (v(VDDH) gt 1) * (v(VDD) lt 0.1)
  let follow_mv = vecmax((v(VDDH) - v(SAFE_H)) * rising) * 1e3
  echo "vddh_follow_slow_mv_$celsius = $&follow_mv"

  * release after the 20 us ramp
  let released = (v(SAFE_H) lt half) * (time gt t_ramp) * (time lt t_dip)
  let t_release = vecmin(released * time + (1 - released) * 1)
  let t_good = t_ramp + 20u / vdd
  let release_slow_us = (t_release - t_good) * 1e6
  let ramp_v = vdd * (t_release - t_ramp) / 20u
  let ramp_v = ramp_v + (9 - ramp_v) * (t_release gt t_dip)
  echo "release_slow_us_$celsius = $&release_slow_us"
  echo "ramp_release_v_$celsius = $&ramp_v"

  * bias from each supply, VDD up and ARM high
  meas tran vddh_avg avg i(vsense_vddh) from=300u to=480u
  meas tran vdd_avg avg i(vsense_vdd) from=300u to=480u
  let bias_vddh_na = vddh_avg * 1e9
  let bias_vdd_na = vdd_avg * 1e9
  echo "bias_vddh_na_$celsius = $&bias_vddh_na"
  echo "bias_vdd_na_$celsius = $&bias_vdd_na"

  * slow sweeps
  let falling = (v(SAFE_H) gt half) * (time gt t_sweep) * (time lt t_low)
  let t_trip_fall = vecmin(falling * time + (1 - falling) * 1)
  let rising_sweep = (v(SAFE_H) lt half) * (time gt t_low)
  let t_trip_rise = vecmin(rising_sweep * time + (1 - rising_sweep) * 1)
  let trip_fall = vdd - (t_trip_fall - t_sweep) * 1k
  let trip_rise = 0.78 + (t_trip_rise - t_low) * 1k
  let trip_fall = trip_fall + (0 - trip_fall) * (t_trip_fall gt t_low)
  let trip_rise = trip_rise + (9 - trip_rise) * (t_trip_rise gt t_end)
  let hysteresis_mv = (trip_rise - trip_fall) * 1e3
  echo "trip_rise_v_$celsius = $&trip_rise"
  echo "trip_fall_v_$celsius = $&trip_fall"
  echo "hysteresis_mv_$celsius = $&hysteresis_mv"

  * brown-out to 0.8 V
  * Time the response from VDD crossing the falling trip on the 0.1 us edge,
  * and the release from VDD passing the rising trip on the way back.
  let cross = t_dip + 0.1u * (vdd - trip_fall) / (vdd - 0.8)
  let cross = cross + (t_dip + 0.1u - cross) * (trip_fall lt 0.8)
  let raised = (v(SAFE_H) gt half) * (time gt t_dip) * (time lt t_dip + 2.1u)
  let t_raised = vecmin(raised * time + (1 - raised) * 1)
  let brownout_ns = (t_raised - cross) * 1e9
  let back = t_dip + 2.1u + 0.1u * (trip_rise - 0.8) / (vdd - 0.8)
  let again = (v(SAFE_H) lt half) * (time gt t_dip + 2.1u) * (time lt t_sweep)
  let t_again = vecmin(again * time + (1 - again) * 1)
  let rerelease_us = (t_again - back) * 1e6
  echo "brownout_ns_$celsius = $&brownout_ns"
  echo "brownout_release_us_$celsius = $&rerelease_us"

  * largest HBT collector-emitter voltage
  let vce = vecmax(v(xmonitor.cb) - v(xmonitor.vr))
  let vce = vce + (vecmax(v(xmonitor.cc) - v(xmonitor.ep)) - vce) * (vecmax(v(xmonitor.cc) - v(xmonitor.ep)) gt vce)
  let vce = vce + (vecmax(v(xmonitor.cr) - v(xmonitor.ep)) - vce) * (vecmax(v(xmonitor.cr) - v(xmonitor.ep)) gt vce)
  echo "hbt_vce_max_v_$celsius = $&vce"

  * worst over temperatures, slow ramps
  if trip_rise gt $worst_rise
    set worst_rise = "$&trip_rise"
  end
  if trip_rise lt $worst_rise_low
    set worst_rise_low = "$&trip_rise"
  end
  if trip_fall lt $worst_fall
    set worst_fall = "$&trip_fall"
  end
  if trip_fall gt $worst_fall_high
    set worst_fall_high = "$&trip_fall"
  end
  if hysteresis_mv gt $worst_hyst
    set worst_hyst = "$&hysteresis_mv"
  end
  if hysteresis_mv lt $worst_hyst_low
    set worst_hyst_low = "$&hysteresis_mv"
  end
  if bias_vddh_na gt $worst_vddh_na
    set worst_vddh_na = "$&bias_vddh_na"
  end
  if bias_vdd_na gt $worst_vdd_na
    set worst_vdd_na = "$&bias_vdd_na"
  end
  if release_slow_us gt $worst_release_slow
    set worst_release_slow = "$&release_slow_us"
  end
  if ramp_v gt $worst_ramp_v
    set worst_ramp_v = "$&ramp_v"
  end
  if ramp_v lt $worst_ramp_v_low
    set worst_ramp_v_low = "$&ramp_v"
  end
  if follow_mv gt $worst_follow
    set worst_follow = "$&follow_mv"
  end
  if brownout_ns gt $worst_brownout
    set worst_brownout = "$&brownout_ns"
  end
  if rerelease_us gt $worst_rerelease
    set worst_rerelease = "$&rerelease_us"
  end
  if vce gt $worst_vce
    set worst_vce = "$&vce"
  end
  if start_us gt $worst_start
    set worst_start = "$&start_us"
  end

  echo "fast ramps at $celsius C"
  alterparam vddh_ramp=0.2u
  alterparam vdd_ramp=0.2u
  reset
  option temp=$celsius
  tran 2n 210u 0 100n
  rusage totaltime
  let half = vecmax(v(VDDH)) / 2
  let vdd = vecmax(v(VDD))
  let t_ramp = 200u
  let rising = (v(VDDH) gt 1) * (v(VDD) lt 0.1)
  let follow_fast_mv = vecmax((v(VDDH) - v(SAFE_H)) * rising) * 1e3
  let released = (v(SAFE_H) lt half) * (time gt t_ramp)
  let t_release = vecmin(released * time + (1 - released) * 1)
  let release_fast_us = (t_release - (t_ramp + 0.2u / vdd)) * 1e6
  echo "vddh_follow_fast_mv_$celsius = $&follow_fast_mv"
  echo "release_fast_us_$celsius = $&release_fast_us"
  alterparam vddh_ramp=20u
  alterparam vdd_ramp=20u
  * worst over temperatures, fast ramps
  if release_fast_us gt $worst_release_fast
    set worst_release_fast = "$&release_fast_us"
  end
  if follow_fast_mv gt $worst_follow
    set worst_follow = "$&follow_fast_mv"
  end
end

* worst over -40, 27 and 85 C
echo "trip_rise_max_v = $worst_rise"
echo "trip_rise_min_v = $worst_rise_low"
echo "trip_fall_min_v = $worst_fall"
echo "trip_fall_max_v = $worst_fall_high"
echo "hysteresis_max_mv = $worst_hyst"
echo "hysteresis_min_mv = $worst_hyst_low"
echo "bias_vddh_na = $worst_vddh_na"
echo "bias_vdd_na = $worst_vdd_na"
echo "release_slow_us = $worst_release_slow"
echo "release_fast_us = $worst_release_fast"
echo "ramp_release_max_v = $worst_ramp_v"
echo "ramp_release_min_v = $worst_ramp_v_low"
echo "vddh_follow_mv = $worst_follow"
echo "brownout_ns = $worst_brownout"
echo "brownout_release_us = $worst_rerelease"
echo "hbt_vce_max_v = $worst_vce"
echo "bias_start_us = $worst_start"
.endc
.end
