fsource block bench
.include tb/efuse_model.sp
.param linkstate=0 fall_time=4.6u read_current=1.6m

* supplies and package
vvdd vdd 0 {vdd}
vsupply supply 0 {vddh}
rpackage supply package_mid 1
lpackage package_mid vddh 3n

* control inputs through kit buffers
vfsen fs_en_drive 0 pwl(0 0 1.1u 0 1.102u {vdd} {fall_time} {vdd} {fall_time+2n} 0)
varm arm_drive 0 pwl(0 0 0.2u 0 0.202u {vdd})
vsel sel_drive 0 pwl(0 0 1.0u 0 1.002u {vdd} 7.0u {vdd} 7.002u 0)
xbuffen fs_en fs_en_drive vdd 0 sg13g2_buf_1
xbufarm arm arm_drive vdd 0 sg13g2_buf_1
xbufsel sel sel_drive vdd 0 sg13g2_buf_1

vdutvdd vdd vdd_dut 0
vdutvddh vddh vddh_dut 0
xmonitor vdd_dut vddh_dut 0 arm safe_h vdd_monitor
xdut vdd_dut vddh_dut 0 fs_en safe_h fsource safe_slice fs_low fsource

* FS_LOW threshold, VDDH off so that FSOURCE can be forced
vlowvddh low_vddh 0 0
vlowforce low_force 0 pwl(0 1.5 2.1m 0)
xlowcheck vdd low_vddh 0 0 0 low_force low_slice low_fs_low fsource

* selected link and program NMOS
vselected fsource selected_top 0
xselected selected_top fuse_selected 0 efuse_model rset=2000 state={linkstate}
xprogshift sel safe_slice prog_raw prog_rawb vdd vddh 0 level_shifter
xprogdrvp prog_gate prog_rawb vddh vddh sg13_hv_pmos w=2u l=0.5u
xprogdrvn prog_gate prog_rawb 0 0 sg13_hv_nmos w=1u l=0.6u
xprogram fuse_selected prog_gate 0 0 sg13_hv_nmos w=80u l=0.6u

* unselected link, 70 fF node
vunselected fsource unselected_top 0
xunselected unselected_top fuse_unselected 0 efuse_model rset=2000 state=0
xprogoff fuse_unselected 0 0 0 sg13_hv_nmos w=80u l=0.6u
cunselected fuse_unselected 0 17f

* other 30 unselected links
cothers fsource 0 2.1p

* fresh links
.ic v(xselected.hot)=0 v(xselected.open)=0 v(xunselected.hot)=0 v(xunselected.open)=0

* read current stand-in
iread vdd fsource pwl(0 0 8.0u 0 8.02u {read_current})

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(low_force) v(low_fs_low) i(vdutvdd) i(vdutvddh) v(fs_en) v(fsource) v(safe_h) v(fs_low) v(prog_gate) i(vselected) i(vunselected) i(vsupply) v(xselected.open) v(xdut.gate_up) v(xdut.gate_down) @n.xdut.xpullup.nsg13_hv_pmos[ids] @n.xdut.xpulldown.nsg13_hv_nmos[ids]
tran 2n 8.5u
let ilink = i(vselected)
let ipu = abs(@n.xdut.xpullup.nsg13_hv_pmos[ids])
let ipd = abs(@n.xdut.xpulldown.nsg13_hv_nmos[ids])
let both = ipu * (ipu le ipd) + ipd * (ipu gt ipd)
let isupply = -i(vsupply)
let iunsel = abs(i(vunselected))
meas tran t_strobe when v(fs_en)=0.6 rise=1
meas tran t_15ma when ilink=15m rise=1
let t_15ma_us = (t_15ma - t_strobe) * 1e6
echo "t_15ma_us = $&t_15ma_us"
meas tran t_open when v(xselected.open)=0.01 rise=1
let t_settle = t_open - 20n
meas tran settled find ilink at=$&t_settle
meas tran hold_min min ilink from=$&t_15ma to=$&t_open
meas tran peak_supply max isupply from=1u to=$&t_open
let settled_ma = settled * 1e3
let hold_min_ma = hold_min * 1e3
let peak_ratio = peak_supply / settled
echo "settled_ma = $&settled_ma"
echo "hold_min_ma = $&hold_min_ma"
echo "peak_ratio = $&peak_ratio"
meas tran overlap max both
let overlap_ua = overlap * 1e6
echo "overlap_ua = $&overlap_ua"
meas tran vtop find v(fsource) at=$&t_settle
let v10 = 0.1 * vtop
let v90 = 0.9 * vtop
meas tran t10up when v(fsource)=$&v10 rise=1
meas tran t90up when v(fsource)=$&v90 rise=1
let slope_up_vus = 0.8 * vtop / (t90up - t10up) / 1e6
echo "slope_up_vus = $&slope_up_vus"
meas tran t_fall when v(fs_en)=0.6 fall=1
meas tran vhigh find v(fsource) at=$&t_fall
let w10 = 0.1 * vhigh
let w90 = 0.9 * vhigh
meas tran t90down when v(fsource)=$&w90 fall=1 td=$&t_fall
meas tran t10down when v(fsource)=$&w10 fall=1 td=$&t_fall
let slope_down_vus = 0.8 * vhigh / (t10down - t90down) / 1e6
echo "slope_down_vus = $&slope_down_vus"
meas tran unselected_max max iunsel
let unselected_max_ua = unselected_max * 1e6
echo "unselected_max_ua = $&unselected_max_ua"
meas tran t_low when v(fs_low)=0.6 rise=1 td=$&t_fall
let fs_low_us = (t_low - t_fall) * 1e6
echo "fs_low_us = $&fs_low_us"
meas tran fsource_read find v(fsource) at=8.4u
let fsource_read_mv = fsource_read * 1e3
echo "fsource_read_mv = $&fsource_read_mv"
* repeat with the selected link already open
alterparam linkstate=1
reset
tran 2n 8.5u
let ipu = abs(@n.xdut.xpullup.nsg13_hv_pmos[ids])
let ipd = abs(@n.xdut.xpulldown.nsg13_hv_nmos[ids])
let both = ipu * (ipu le ipd) + ipd * (ipu gt ipd)
let iunsel = abs(i(vunselected))
meas tran vtop_open find v(fsource) at=4.5u
let v10 = 0.1 * vtop_open
let v90 = 0.9 * vtop_open
meas tran t10up_open when v(fsource)=$&v10 rise=1
meas tran t90up_open when v(fsource)=$&v90 rise=1
let slope_up_open_vus = 0.8 * vtop_open / (t90up_open - t10up_open) / 1e6
echo "slope_up_open_vus = $&slope_up_open_vus"
meas tran t90down_open when v(fsource)=$&v90 fall=1 td=4.6u
meas tran t10down_open when v(fsource)=$&v10 fall=1 td=4.6u
let slope_down_open_vus = 0.8 * vtop_open / (t10down_open - t90down_open) / 1e6
echo "slope_down_open_vus = $&slope_down_open_vus"
meas tran unselected_open max iunsel
let unselected_open_ua = unselected_open * 1e6
echo "unselected_open_ua = $&unselected_open_ua"
meas tran overlap_open max both
let overlap_open_ua = overlap_open * 1e6
echo "overlap_open_ua = $&overlap_open_ua"
* repeat with a pulse that ends before the link opens
alterparam linkstate=0
alterparam fall_time=2.6u
reset
tran 2n 5u
let ipu = abs(@n.xdut.xpullup.nsg13_hv_pmos[ids])
let ipd = abs(@n.xdut.xpulldown.nsg13_hv_nmos[ids])
let both = ipu * (ipu le ipd) + ipd * (ipu gt ipd)
let iunsel = abs(i(vunselected))
meas tran vtop_short find v(fsource) at=2.6u
let v10 = 0.1 * vtop_short
let v90 = 0.9 * vtop_short
meas tran t90down_short when v(fsource)=$&v90 fall=1 td=2.6u
meas tran t10down_short when v(fsource)=$&v10 fall=1 td=2.6u
let slope_down_intact_vus = 0.8 * vtop_short / (t10down_short - t90down_short) / 1e6
echo "slope_down_intact_vus = $&slope_down_intact_vus"
meas tran unselected_short max iunsel
let unselected_intact_ua = unselected_short * 1e6
echo "unselected_intact_ua = $&unselected_intact_ua"
meas tran overlap_short max both
let overlap_intact_ua = overlap_short * 1e6
echo "overlap_intact_ua = $&overlap_intact_ua"
meas tran t_low_short when v(fs_low)=0.6 rise=1 td=2.6u
let fs_low_intact_us = (t_low_short - 2.6u) * 1e6
echo "fs_low_intact_us = $&fs_low_intact_us"
* FS_LOW threshold and settled standby
alterparam fall_time=4.6u
alterparam read_current=0
reset
tran 1u 2.1m
meas tran t_fs_low when v(low_fs_low)=0.6 rise=1
meas tran fs_low_threshold find v(low_force) at=$&t_fs_low
let fs_low_v = fs_low_threshold
echo "fs_low_v = $&fs_low_v"
meas tran idle_vddh avg i(vdutvddh) from=1.9m to=2m
meas tran idle_vdd avg i(vdutvdd) from=1.9m to=2m
let idle_vddh_na = idle_vddh * 1e9
let idle_vdd_na = idle_vdd * 1e9
echo "idle_vddh_na = $&idle_vddh_na"
echo "idle_vdd_na = $&idle_vdd_na"
.endc
.end
