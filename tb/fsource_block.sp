fsource block testbench
.include tb/efuse_model.sp
.param linkstate=0 fall_time=4.6u select_level=1 pulse_level=1 arm_drop=1 read_time=1

* supplies and package
vvdd vdd 0 {vdd}
vsupply supply 0 {vddh}
rpackage supply package_mid 1
lpackage package_mid vddh 3n

* control inputs through kit buffers
vfsen fs_en_drive 0 pwl(0 0 1.1u 0 1.102u {vdd * pulse_level} {fall_time} {vdd * pulse_level} {fall_time + 2n} 0)
varm arm_drive 0 pwl(0 0 0.2u 0 0.202u {vdd} {arm_drop} {vdd} {arm_drop + 2n} 0)
vsel sel_drive 0 pwl(0 0 1.0u 0 1.002u {vdd * select_level} 7.0u {vdd * select_level} 7.002u 0)
vread read_drive 0 pwl(0 0 {read_time} 0 {read_time + 2n} {vdd})
xbuffen fs_en fs_en_drive vdd 0 sg13g2_buf_1
xbufarm arm arm_drive vdd 0 sg13g2_buf_1
xbufsel sel sel_drive vdd 0 sg13g2_buf_1
xbufread read_en read_drive vdd 0 sg13g2_buf_1

* monitor and switch, each supply of the switch measured
vdutvdd vdd vdd_dut 0
vdutvddh vddh vddh_dut 0
xmonitor vdd vddh 0 arm safe_h vdd_monitor
xdut vdd_dut vddh_dut 0 fs_en safe_h fsource safe_slice fs_low fsource
xwire_safe safe_slice 0 cparasitic c=0.5p   $ the other 31 shifter inputs and the wire
xwire_low fs_low 0 cparasitic c=5f

* selected link and its program switch
vselected fsource selected_top 0
xselected selected_top fuse_selected 0 efuse_model rset=2000 state={linkstate}
xprogshift sel safe_slice prog_raw prog_rawb vdd vddh 0 select_shifter
xprogdrvp prog_gate prog_rawb vddh vddh sg13_hv_pmos w=4u l=0.5u
xprogdrvn prog_gate prog_rawb 0 0 sg13_hv_nmos w=2u l=0.6u
xprogram fuse_selected prog_gate 0 0 sg13_hv_nmos w=90u l=0.6u ng=18

* one unselected link, 70 fF on its fuse node
vunselected fsource unselected_top 0
xunselected unselected_top fuse_unselected 0 efuse_model rset=2000 state=0
xprogoff fuse_unselected 0 0 0 sg13_hv_nmos w=90u l=0.6u ng=18
xwire_unselected fuse_unselected 0 cparasitic c=17f   $ clamp and wire of the slice

* the other 30 fuse nodes
xwire_others fsource 0 cparasitic c=2.1p

* read load of 32 halves, 1.6 mA from VDD
* The switch is an hv NMOS with its gate at VDDH, because FSOURCE rises to
* VDDH in a pulse and would forward-bias the drain of a PMOS on VDD.
xreadshift read_en 0 read_gate read_gate_b vdd vddh 0 level_shifter
xreadswitch vdd read_gate read_mid 0 sg13_hv_nmos w=40u l=0.6u
vreadsense read_mid read_top 0
xreadload read_top fsource 0 rppd w=2u l={2u * (vdd / 1.6m - 120) / 260}

* Start fsource from its idle state, because without a guess the operating
* point failed at sf, and the transient operating point that follows left the
* first-cut VDD-good detector holding SAFE_H. The values are plain numbers,
* since ngspice stops on an expression in a node set.
.nodeset v(xdut.quiet)=3.3 v(xdut.gate_up)=3.3 v(xdut.gate_down)=3.3 v(xdut.up_on)=0 v(xdut.down_off)=0
.nodeset v(xdut.enable)=0 v(xdut.rise)=0 v(xdut.rise_b)=3.3 v(xdut.fall)=3.3 v(xdut.fall_b)=0
.nodeset v(xdut.clamp_on)=3.3 v(xdut.clamp_gate)=0 v(xdut.down_go)=3.3 v(xdut.down_b)=0
.nodeset v(xdut.down_part)=0 v(xdut.pulse)=0 v(xdut.pulse_b)=3.3 v(xdut.boost_b)=0

* Integrate with the trapezoidal rule and a 0.5 ns print step. Gear, and a 2 ns
* print step, stopped with 'timestep too small' at the package node as the
* pull-up starts to conduct.
.control
set num_threads=1
let half = @vvdd[dc] / 2
let unselected_worst = 0
let overlap_worst = 0
let settle_worst = 0
let at_low_worst = 0
let while_low_worst = 0
let margin_worst = 0
let lv_worst = 0
let t_low_nolink = 0
let read_start = 0
let stop = 0
let reached = 0
let short_run = 0

* Run each case after the last one. Save again after every reset, because
* after a reset ngspice otherwise returns stale device currents.
set names = ( blow open short nolink safe )
foreach index 1 2 3 4 5
  set case = $names[$index]
  echo "fsource block case $case"
  alterparam linkstate=0
  alterparam fall_time=2.6u
  alterparam select_level=1
  alterparam arm_drop=1
  let stop = 4.8u
  if $index eq 1
    alterparam fall_time=4.6u
    let stop = 6.8u
  end
  if $index eq 2
    alterparam linkstate=1
  end
  if $index eq 4
    alterparam select_level=0
  end
  if $index eq 5
    alterparam fall_time=4.6u
    alterparam arm_drop=2.0u
  end
  * Run with a 5 ns step limit, and again with 2 and 1 ns if the run stops
  * short with 'timestep too small'.
  foreach limit_ns 5 2 1
    reset
    save v(fs_en) v(fsource) v(safe_h) v(safe_slice) v(fs_low) v(prog_gate) v(vddh)
    save v(xdut.gate_up) v(xdut.gate_down) v(xselected.open) v(xdut.low_settle) v(vdd)
    save i(vselected) i(vunselected) i(vsupply) i(vreadsense)
    save @n.xdut.xpullup.nsg13_hv_pmos[ids] @n.xdut.xpulldown.nsg13_hv_nmos[ids]
    tran 0.5n $&stop 0 {$limit_ns}n
    rusage totaltime
    let reached = time[length(time) - 1]
    if reached ge stop - 1n
      break
    end
  end
  echo "step_limit_{$case}_ns = $limit_ns"
  let short_run = reached lt stop - 1n
  echo "run_short_{$case} = $&short_run"

  let ipu = abs(@n.xdut.xpullup.nsg13_hv_pmos[ids])
  let ipd = abs(@n.xdut.xpulldown.nsg13_hv_nmos[ids])
  let both = ipu * (ipu le ipd) + ipd * (ipu gt ipd)
  let iunsel = abs(i(vunselected))
  let last = length(time) - 1

  * pulse start and end
  meas tran t_strobe when v(fs_en)=$&half rise=1
  if $index eq 5
    let safe_half = v(vddh)[0] / 2
    meas tran t_end when v(safe_h)=$&safe_half rise=1 td=1u
  else
    meas tran t_end when v(fs_en)=$&half fall=1
  end

  * FSOURCE slopes, 10 to 90 percent
  * The rise of the blowing link is taken against the level before it opens.
  meas tran vtop find v(fsource) at=$&t_end
  let v10 = 0.1 * vtop
  let v90 = 0.9 * vtop
  if $index ne 5
    meas tran t90down when v(fsource)=$&v90 fall=1 td=$&t_end
    meas tran t10down when v(fsource)=$&v10 fall=1 td=$&t_end
    let slope_down_vus = 0.8 * vtop / (t10down - t90down) / 1e6
    echo "slope_down_{$case}_vus = $&slope_down_vus"
  end
  if $index eq 1
    meas tran t_open when v(xselected.open)=1m rise=1
    let t_before = t_open - 20n
    meas tran vtop find v(fsource) at=$&t_before
    let v10 = 0.1 * vtop
    let v90 = 0.9 * vtop
  end
  if $index ne 3
    meas tran t10up when v(fsource)=$&v10 rise=1
    meas tran t90up when v(fsource)=$&v90 rise=1
    let slope_up_vus = 0.8 * vtop / (t90up - t10up) / 1e6
    echo "slope_up_{$case}_vus = $&slope_up_vus"
  end

  * unselected link and overlap
  let unselected_ua = vecmax(iunsel) * 1e6
  let overlap_ua = vecmax(both) * 1e6
  echo "unselected_{$case}_ua = $&unselected_ua"
  echo "overlap_{$case}_ua = $&overlap_ua"

  * end of pulse to FSOURCE staying under 20 mV
  let high_after = (v(fsource) gt 20m) * (time gt t_end)
  let last_high = vecmax(high_after * time)
  let settle_us = 0
  if last_high gt t_end
    let settle_us = (last_high - t_end) * 1e6
  end
  if high_after[last] gt 0.5
    let settle_us = 99
  end
  echo "fsource_settle_{$case}_us = $&settle_us"

  * FS_LOW after the pulse, FSOURCE and the pull-down gate there
  meas tran t_low when v(fs_low)=$&half rise=1 td=$&t_end
  let fs_low_us = (t_low - t_end) * 1e6
  echo "fs_low_{$case}_us = $&fs_low_us"
  if $index eq 4
    let t_low_nolink = t_low
  end
  meas tran at_low find v(fsource) at=$&t_low
  let at_low_mv = at_low * 1e3
  echo "fsource_at_low_{$case}_mv = $&at_low_mv"
  let low_high = (v(fs_low) gt half)
  let while_low_mv = vecmax(abs(v(fsource)) * low_high) * 1e3
  echo "fsource_while_low_{$case}_mv = $&while_low_mv"
  let gate_drop = (v(vddh) - v(xdut.gate_down)) * low_high * (time gt t_end)
  let margin_v = vecmax(gate_drop)
  echo "fs_low_gate_drop_{$case}_v = $&margin_v"

  * FS_LOW falls before FSOURCE leaves ground at the strobe
  let lead_ns = 0
  meas tran t_low_fall when v(fs_low)=$&half fall=1
  let lifted = (v(fsource) gt 20m) * (time gt t_strobe - 10n)
  let lift_time = vecmin(lifted * time + (1 - lifted) * 1)
  if lift_time lt 1
    let lead_ns = (lift_time - t_low_fall) * 1e9
  end
  echo "fs_low_lead_{$case}_ns = $&lead_ns"

  * FS_LOW settle node against both lv rails
  let to_ground = vecmax(abs(v(xdut.low_settle)))
  let to_supply = vecmax(abs(v(vdd) - v(xdut.low_settle)))
  let lv_v = to_ground + (to_supply - to_ground) * (to_supply gt to_ground)
  echo "lv_{$case}_v = $&lv_v"

  * worst over the cases
  let unselected_worst = unselected_worst + (unselected_ua - unselected_worst) * (unselected_ua gt unselected_worst)
  let overlap_worst = overlap_worst + (overlap_ua - overlap_worst) * (overlap_ua gt overlap_worst)
  let settle_worst = settle_worst + (settle_us - settle_worst) * (settle_us gt settle_worst)
  let at_low_worst = at_low_worst + (at_low_mv - at_low_worst) * (at_low_mv gt at_low_worst)
  let while_low_worst = while_low_worst + (while_low_mv - while_low_worst) * (while_low_mv gt while_low_worst)
  let margin_worst = margin_worst + (margin_v - margin_worst) * (margin_v gt margin_worst)
  let lv_worst = lv_worst + (lv_v - lv_worst) * (lv_v gt lv_worst)

  * A run that stopped short fails the worst figures.
  let unselected_worst = unselected_worst + 99 * short_run
  let settle_worst = settle_worst + 99 * short_run

  * program figures of the pulse that blows the link
  if $index eq 1
    let ilink = i(vselected)
    let isupply = -i(vsupply)
    meas tran t_15ma when ilink=15m rise=1
    let t_15ma_us = (t_15ma - t_strobe) * 1e6
    echo "t_15ma_us = $&t_15ma_us"
    meas tran settled find ilink at=$&t_before
    meas tran hold_min min ilink from=$&t_15ma to=$&t_open
    meas tran peak_supply max isupply from=1u to=$&t_open
    let settled_ma = settled * 1e3
    let hold_min_ma = hold_min * 1e3
    let peak_ratio = peak_supply / settled
    echo "settled_ma = $&settled_ma"
    echo "hold_min_ma = $&hold_min_ma"
    echo "peak_ratio = $&peak_ratio"
  end

  * SAFE_H in the pulse: SAFE_SLICE delay, FSOURCE jump and the link state
  if $index eq 5
    meas tran t_slice when v(safe_slice)=$&safe_half rise=1 td=1u
    let slice_delay_ns = (t_slice - t_end) * 1e9
    echo "safe_slice_delay_ns = $&slice_delay_ns"
    meas tran at_slice find v(fsource) at=$&t_slice
    let after_slice = time gt t_slice
    let jump_mv = (vecmax(v(fsource) * after_slice) - at_slice) * 1e3
    echo "fsource_jump_safe_mv = $&jump_mv"
    let state = v(xselected.open)
    let opened_safe = state[last] gt 0.5
    echo "link_opened_safe = $&opened_safe"
  end
end

* worst over the pulse cases
echo "unselected_max_ua = $&unselected_worst"
echo "overlap_max_ua = $&overlap_worst"
echo "fsource_settle_us = $&settle_worst"
echo "fsource_at_low_mv = $&at_low_worst"
echo "fsource_while_low_mv = $&while_low_worst"
echo "fs_low_gate_drop_v = $&margin_worst"
echo "lv_max_v = $&lv_worst"

* read current one cycle after FS_LOW, no selected link
echo "fsource block case read"
alterparam select_level=0
alterparam fall_time=2.6u
alterparam arm_drop=1
let read_start = t_low_nolink + 50n
alterparam read_time = $&read_start
let stop = read_start + 250n
foreach limit_ns 5 2 1
  reset
  save v(fs_en) v(fsource) v(safe_h) v(safe_slice) v(fs_low) v(prog_gate) v(vddh)
  save v(xdut.gate_up) v(xdut.gate_down) v(xselected.open) v(xdut.low_settle) v(vdd)
  save i(vselected) i(vunselected) i(vsupply) i(vreadsense)
  save @n.xdut.xpullup.nsg13_hv_pmos[ids] @n.xdut.xpulldown.nsg13_hv_nmos[ids]
  tran 0.5n $&stop 0 {$limit_ns}n
  rusage totaltime
  let reached = time[length(time) - 1]
  if reached ge stop - 1n
    break
  end
end
echo "step_limit_read_ns = $limit_ns"
let short_run = reached lt stop - 1n
echo "run_short_read = $&short_run"
meas tran t_low when v(fs_low)=$&half rise=1 td=2.6u
meas tran at_low find v(fsource) at=$&t_low
let at_low_mv = at_low * 1e3
echo "fsource_at_read_low_mv = $&at_low_mv"
let load_window = time gt read_start
let fsource_read_mv = vecmax(v(fsource) * load_window) * 1e3 + 999 * short_run
echo "fsource_read_mv = $&fsource_read_mv"
let read_current = i(vreadsense)
let read_ma = read_current[length(time) - 1] * 1e3
echo "read_ma = $&read_ma"

* idle after SAFE_H releases, then SAFE_H again at 0.9 ms
echo "fsource block case idle"
alterparam select_level=0
alterparam pulse_level=0
alterparam read_time=1
alterparam arm_drop=0.9m
reset
save v(fs_low) v(safe_h) v(safe_slice) v(fsource) v(vddh) i(vdutvdd) i(vdutvddh)
tran 1u 1m
rusage totaltime

* SAFE_H must have released, or the figures below mean nothing
let safe_half = v(vddh)[0] / 2
meas tran released when v(safe_h)=$&safe_half fall=1
let released_us = released * 1e6
echo "safe_h_release_us = $&released_us"

* currents of the switch from each supply
meas tran idle_vddh avg i(vdutvddh) from=0.8m to=0.9m
meas tran idle_vdd avg i(vdutvdd) from=0.8m to=0.9m
let idle_vddh_na = idle_vddh * 1e9
let idle_vdd_na = idle_vdd * 1e9
echo "idle_vddh_na = $&idle_vddh_na"
echo "idle_vdd_na = $&idle_vdd_na"

* state at the end of the idle window
meas tran idle_fs_low find v(fs_low) at=0.9m
meas tran idle_slice find v(safe_slice) at=0.9m
meas tran idle_fsource find v(fsource) at=0.9m
let idle_fsource_mv = idle_fsource * 1e3
echo "idle_fs_low_v = $&idle_fs_low"
echo "idle_safe_slice_v = $&idle_slice"
echo "idle_fsource_mv = $&idle_fsource_mv"

* SAFE_SLICE follows SAFE_H at once between pulses
meas tran t_safe when v(safe_h)=$&safe_half rise=1 td=0.5m
meas tran t_slice when v(safe_slice)=$&safe_half rise=1 td=0.5m
let slice_delay_ns = (t_slice - t_safe) * 1e9
echo "safe_slice_idle_delay_ns = $&slice_delay_ns"
.endc
.end
