vdd_monitor block testbench

* timing
.param ramp=20u
.param dip_depth=1
.param dip_low={vdd - dip_depth * (vdd - 0.8)}
.param vdd_start={ramp + 1.5u}
.param vdd_up={vdd_start + ramp}
.param arm_off={vdd_up + 5u}
.param arm_on={arm_off + 40u}
.param dip={arm_on + 10u}
.param sweep={dip + 10u}
.param sweep_top={sweep + (vdd - 1.02) / 10k}
.param sweep_low={sweep_top + 190u}
.param sweep_end={sweep_low + 190u}

* supplies
vvddh VDDH 0 pwl(0 0 {ramp} {vddh})
vvdd VDD 0 pwl(0 0 {vdd_start} 0 {vdd_up} {vdd} {dip} {vdd} {dip + 0.1u} {dip_low}
+ {dip + 2.1u} {dip_low} {dip + 2.2u} {vdd} {sweep} {vdd} {sweep_top} 1.02 {sweep_low} 0.83
+ {sweep_end} 1.02 {sweep_end + 10u} {vdd})
vsense_vdd VDD VDD_DUT 0
vsense_vddh VDDH VDDH_DUT 0

* ARM and the load's enable, from kit buffers on VDD
* The ARM source repeats the VDD shape, so the buffer input never rises
* above its supply.
varm ARM_IN 0 pwl(0 0 {vdd_start} 0 {vdd_up} {vdd} {arm_off} {vdd} {arm_off + 2n} 0
+ {arm_on} 0 {arm_on + 2n} {vdd} {dip} {vdd} {dip + 0.1u} {dip_low} {dip + 2.1u} {dip_low}
+ {dip + 2.2u} {vdd} {sweep} {vdd} {sweep_top} 1.02 {sweep_low} 0.83 {sweep_end} 1.02
+ {sweep_end + 10u} {vdd})
xdrive_arm ARM ARM_IN VDD 0 sg13g2_buf_1
xdrive_enable FS_EN 0 VDD 0 sg13g2_buf_1

* block under test
xmonitor VDD_DUT VDDH_DUT 0 ARM SAFE_H vdd_monitor

* next stage, as in fsource
xload_shifter FS_EN SAFE_H enable_raw enable_rawb VDD VDDH 0 level_shifter
xload_slicep slice_b SAFE_H VDDH VDDH sg13_hv_pmos w=1u l=0.5u
xload_slicen slice_b SAFE_H 0 0 sg13_hv_nmos w=0.5u l=0.6u
xwire_safe SAFE_H 0 cparasitic c=10f

.option method=gear

.control
set num_threads=1
save v(VDD) v(VDDH) v(ARM) v(SAFE_H) i(vsense_vdd) i(vsense_vddh)
save v(xmonitor.mirror) v(xmonitor.compare) v(xmonitor.emit) v(xmonitor.emit2)
save v(xmonitor.cascode)

set worst_rise_high = 0
set worst_rise_low = 9
set worst_fall_high = 0
set worst_fall_low = 9
set worst_hyst_high = 0
set worst_hyst_low = 999
set worst_release_slow = -99
set worst_release_fast = -99
set worst_ramp_high = 0
set worst_ramp_low = 9
set worst_arm = -9999
set worst_brownout = -9999
set worst_rerelease = -99
set worst_follow = 0
set worst_vddh_na = -999
set worst_vdd_na = -999
set worst_awake_vddh_ua = 0
set worst_awake_vdd_ua = 0
set worst_vce = 0
set worst_safe_drop = 0
set worst_lv = 0

foreach celsius -40 27 85
  foreach ramp_ns 20000 200
    set label = slow
    if $ramp_ns lt 1000
      set label = fast
    end
    echo "$label ramps at $celsius C"
    * dip VDD in the fast run only, where the step suits its 0.1 us edges
    alterparam ramp={$ramp_ns}n
    alterparam dip_depth=0
    if $ramp_ns lt 1000
      alterparam dip_depth=1
    end
    reset
    option temp=$celsius

    * run the slow ramp through the trip sweep, the fast one with a finer step
    let ramp = $ramp_ns * 1n
    let stop = 2 * ramp + 66.5u
    if $ramp_ns gt 1000
      let stop = stop + 422u
      tran 20n $&stop 0 100n
    else
      tran 2n $&stop 0 10n
    end
    rusage totaltime

    * Vectors made before tran stay in the previous plot, so set them again.
    * Node vectors carry the node's name, so the supply tops use other names.
    let ramp = $ramp_ns * 1n
    let vdd_top = vecmax(v(VDD))
    let vddh_top = vecmax(v(VDDH))
    let half = vddh_top / 2
    let vdd_start = ramp + 1.5u
    let vdd_up = vdd_start + ramp
    let arm_off = vdd_up + 5u
    let arm_on = arm_off + 40u
    let dip = arm_on + 10u
    let sweep = dip + 10u
    let sweep_top = sweep + (vdd_top - 1.02) / 10k
    let sweep_low = sweep_top + 190u
    let sweep_end = sweep_low + 190u

    * measure SAFE_H behind VDDH with VDD at 0
    let rising = (v(VDDH) gt 1) * (time lt vdd_start)
    let follow_v = vecmax((v(VDDH) - v(SAFE_H)) * rising)
    echo "follow_{$label}_v_$celsius = $&follow_v"

    * time the release against VDD reaching 1.0 V
    let released = (v(SAFE_H) lt half) * (time gt vdd_start) * (time lt arm_off)
    let t_release = vecmin(released * time + (1 - released) * 1)
    let t_good = vdd_start + ramp / vdd_top
    let release_us = (t_release - t_good) * 1e6
    let release_us = release_us + (99 - release_us) * (t_release gt arm_off)
    let ramp_v = vdd_top * (t_release - vdd_start) / ramp
    let ramp_v = ramp_v + (vdd_top - ramp_v) * (ramp_v gt vdd_top)
    let ramp_v = ramp_v + (9 - ramp_v) * (t_release gt arm_off)
    echo "release_{$label}_us_$celsius = $&release_us"
    echo "release_{$label}_vdd_v_$celsius = $&ramp_v"

    * average the standby and awake current of each supply
    let from_standby = arm_on - 5u
    let from_awake = dip - 5u
    meas tran standby_vddh avg i(vsense_vddh) from=$&from_standby to=$&arm_on
    meas tran standby_vdd avg i(vsense_vdd) from=$&from_standby to=$&arm_on
    meas tran awake_vddh avg i(vsense_vddh) from=$&from_awake to=$&dip
    meas tran awake_vdd avg i(vsense_vdd) from=$&from_awake to=$&dip
    let bias_vddh_na = standby_vddh * 1e9
    let bias_vdd_na = standby_vdd * 1e9
    let awake_vddh_ua = awake_vddh * 1e6
    let awake_vdd_ua = awake_vdd * 1e6
    echo "bias_vddh_{$label}_na_$celsius = $&bias_vddh_na"
    echo "bias_vdd_{$label}_na_$celsius = $&bias_vdd_na"
    echo "awake_vddh_{$label}_ua_$celsius = $&awake_vddh_ua"
    echo "awake_vdd_{$label}_ua_$celsius = $&awake_vdd_ua"

    * time the release after ARM rises
    let arming = (v(ARM) gt vdd_top / 2) * (time gt arm_on)
    let t_arm = vecmin(arming * time + (1 - arming) * 1)
    let armed = (v(SAFE_H) lt half) * (time gt arm_on) * (time lt dip)
    let t_armed = vecmin(armed * time + (1 - armed) * 1)
    let arm_ns = (t_armed - t_arm) * 1e9
    let arm_ns = arm_ns + (9999 - arm_ns) * (t_armed gt dip)
    echo "arm_release_{$label}_ns_$celsius = $&arm_ns"

    * measure SAFE_H below VDDH while VDD ramps up to 0.85 V
    let ramping = (v(VDD) lt 0.85) * (time gt ramp) * (time lt vdd_up)
    let safe_drop = vecmax((v(VDDH) - v(SAFE_H)) * ramping)
    echo "safe_drop_{$label}_v_$celsius = $&safe_drop"

    * find the largest voltage on the lv pull-down
    let lv_max = vecmax(v(xmonitor.cascode))
    echo "lv_max_{$label}_v_$celsius = $&lv_max"

    * find the largest HBT collector-emitter voltage
    let vce = vecmax(v(xmonitor.mirror) - v(xmonitor.emit))
    let vce2 = vecmax(v(xmonitor.compare) - v(xmonitor.emit2))
    let vce = vce + (vce2 - vce) * (vce2 gt vce)
    echo "vce_max_{$label}_v_$celsius = $&vce"

    if $ramp_ns gt 1000
      * find the trips on the 1 mV/us sweeps
      * A trip that is not crossed prints 0 (falling) or 9 (rising).
      let falling = (v(SAFE_H) gt half) * (time gt sweep_top) * (time lt sweep_low)
      let t_fall = vecmin(falling * time + (1 - falling) * 1)
      let rising_sweep = (v(SAFE_H) lt half) * (time gt sweep_low) * (time lt sweep_end)
      let t_rise = vecmin(rising_sweep * time + (1 - rising_sweep) * 1)
      let trip_fall = 1.02 - (t_fall - sweep_top) * 1k
      let trip_rise = 0.83 + (t_rise - sweep_low) * 1k
      let trip_fall = trip_fall * (t_fall lt sweep_low)
      let trip_rise = trip_rise + (9 - trip_rise) * (t_rise gt sweep_end)
      let hysteresis_mv = (trip_rise - trip_fall) * 1e3
      echo "trip_rise_v_$celsius = $&trip_rise"
      echo "trip_fall_v_$celsius = $&trip_fall"
      echo "hysteresis_mv_$celsius = $&hysteresis_mv"
      set fall_trip = "$&trip_fall"
      if trip_rise gt $worst_rise_high
        set worst_rise_high = "$&trip_rise"
      end
      if trip_rise lt $worst_rise_low
        set worst_rise_low = "$&trip_rise"
      end
      if trip_fall gt $worst_fall_high
        set worst_fall_high = "$&trip_fall"
      end
      if trip_fall lt $worst_fall_low
        set worst_fall_low = "$&trip_fall"
      end
      if hysteresis_mv gt $worst_hyst_high
        set worst_hyst_high = "$&hysteresis_mv"
      end
      if hysteresis_mv lt $worst_hyst_low
        set worst_hyst_low = "$&hysteresis_mv"
      end
      if release_us gt $worst_release_slow
        set worst_release_slow = "$&release_us"
      end
      if ramp_v gt $worst_ramp_high
        set worst_ramp_high = "$&ramp_v"
      end
      if ramp_v lt $worst_ramp_low
        set worst_ramp_low = "$&ramp_v"
      end
    else
      * time the brown-out response and the release after it
      * SAFE_H is timed from VDD crossing this temperature's falling trip,
      * and the release from VDD passing 1.0 V on the way back.
      let trip_fall = $fall_trip
      let crossing = (v(VDD) lt trip_fall) * (time gt dip)
      let t_cross = vecmin(crossing * time + (1 - crossing) * 1)
      let t_cross = t_cross + (dip + 0.1u - t_cross) * (t_cross gt dip + 0.1u)
      let raised = (v(SAFE_H) gt half) * (time gt dip) * (time lt dip + 2.2u)
      let t_raised = vecmin(raised * time + (1 - raised) * 1)
      let brownout_ns = (t_raised - t_cross) * 1e9
      let brownout_ns = brownout_ns + (9999 - brownout_ns) * (t_raised gt dip + 2.2u)
      let back = (v(VDD) gt 1) * (time gt dip + 2.1u)
      let t_back = vecmin(back * time + (1 - back) * 1)
      let again = (v(SAFE_H) lt half) * (time gt t_raised) * (time lt sweep)
      let t_again = vecmin(again * time + (1 - again) * 1)
      let rerelease_us = (t_again - t_back) * 1e6
      let rerelease_us = rerelease_us + (99 - rerelease_us) * (t_again gt sweep)
      echo "brownout_ns_$celsius = $&brownout_ns"
      echo "brownout_release_us_$celsius = $&rerelease_us"
      if release_us gt $worst_release_fast
        set worst_release_fast = "$&release_us"
      end
      if brownout_ns gt $worst_brownout
        set worst_brownout = "$&brownout_ns"
      end
      if rerelease_us gt $worst_rerelease
        set worst_rerelease = "$&rerelease_us"
      end
    end

    * keep the worst over temperatures and both runs
    if follow_v gt $worst_follow
      set worst_follow = "$&follow_v"
    end
    if arm_ns gt $worst_arm
      set worst_arm = "$&arm_ns"
    end
    if bias_vddh_na gt $worst_vddh_na
      set worst_vddh_na = "$&bias_vddh_na"
    end
    if bias_vdd_na gt $worst_vdd_na
      set worst_vdd_na = "$&bias_vdd_na"
    end
    if awake_vddh_ua gt $worst_awake_vddh_ua
      set worst_awake_vddh_ua = "$&awake_vddh_ua"
    end
    if awake_vdd_ua gt $worst_awake_vdd_ua
      set worst_awake_vdd_ua = "$&awake_vdd_ua"
    end
    if vce gt $worst_vce
      set worst_vce = "$&vce"
    end
    if safe_drop gt $worst_safe_drop
      set worst_safe_drop = "$&safe_drop"
    end
    if lv_max gt $worst_lv
      set worst_lv = "$&lv_max"
    end
  end
end

* print the worst over -40, 27 and 85 C
echo "trip_rise_max_v = $worst_rise_high"
echo "trip_rise_min_v = $worst_rise_low"
echo "trip_fall_max_v = $worst_fall_high"
echo "trip_fall_min_v = $worst_fall_low"
echo "hysteresis_max_mv = $worst_hyst_high"
echo "hysteresis_min_mv = $worst_hyst_low"
echo "release_slow_us = $worst_release_slow"
echo "release_fast_us = $worst_release_fast"
echo "release_vdd_max_v = $worst_ramp_high"
echo "release_vdd_min_v = $worst_ramp_low"
echo "arm_release_ns = $worst_arm"
echo "brownout_ns = $worst_brownout"
echo "brownout_release_us = $worst_rerelease"
echo "follow_v = $worst_follow"
echo "bias_vddh_na = $worst_vddh_na"
echo "bias_vdd_na = $worst_vdd_na"
echo "awake_vddh_ua = $worst_awake_vddh_ua"
echo "awake_vdd_ua = $worst_awake_vdd_ua"
echo "vce_max_v = $worst_vce"
echo "safe_drop_v = $worst_safe_drop"
echo "lv_max_v = $worst_lv"
.endc
.end
