bit_slice block testbench
.include tb/efuse_model.sp
.include spice/bit_slice.sp

.option method=gear reltol=1e-4

.param sl=1 sr=0 rl=2000 rr=2000 test=0 refl=0 refr=0 def=0 prog=0
.param rd={1-prog}

* supplies
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
vlogic VLOGIC 0 {vdd}
vsw SW_SRC 0 pwl(0 {vdd} 420n {vdd} 440n 0)
rsw SW_SRC VDD_SW 20

* fsource pull-down, lifted only in the program run
vfs FS_SRC 0 pwl(0 0 200n 0 333n {1.6*prog} 600n {1.6*prog} 733n 0 900n 0 {900n+vddh/12e6} {vddh*prog} 1400n {vddh*prog} {1400n+vddh/12e6} 0)
rfs FS_SRC FSOURCE 6

* links
xlink_l FSOURCE LINK_L 0 efuse_model state={sl} rset={rl}
xlink_r FSOURCE LINK_R 0 efuse_model state={sr} rset={rr}
vml FN_L LINK_L 0
vmr FN_R LINK_R 0

* control stimulus
vrst_in RST_IN 0 pwl(0 0 40n 0 40.2n {vdd})
vload_in LOAD_IN 0 pwl(0 0 100n 0 100.2n {vdd*rd} 350n {vdd*rd} 350.2n 0)
vsae_in SAE_IN 0 pwl(0 0 300n 0 300.2n {vdd*rd} 350n {vdd*rd} 350.2n 0)
vtest_in TEST_IN 0 pwl(0 0 90n 0 90.2n {vdd*test*rd} 360n {vdd*test*rd} 360.2n 0)
vrefl_in REFL_IN 0 pwl(0 0 90n 0 90.2n {vdd*refl*rd} 360n {vdd*refl*rd} 360.2n 0)
vrefr_in REFR_IN 0 pwl(0 0 90n 0 90.2n {vdd*refr*rd} 360n {vdd*refr*rd} 360.2n 0)
vsell_in SELL_IN 0 pwl(0 0 100n 0 100.2n {vdd*prog} 800n {vdd*prog} 800.2n 0)
vselr_in SELR_IN 0 0

* control buffers
xb_rst RST_N RST_IN VLOGIC 0 sg13g2_buf_1
xb_load LOAD LOAD_IN VLOGIC 0 sg13g2_buf_1
xb_sae SAE SAE_IN VLOGIC 0 sg13g2_buf_1
xb_test TEST TEST_IN VLOGIC 0 sg13g2_buf_1
xb_refl REF_L REFL_IN VLOGIC 0 sg13g2_buf_1
xb_refr REF_R REFR_IN VLOGIC 0 sg13g2_buf_1
xb_sell SEL_L SELL_IN VLOGIC 0 sg13g2_buf_1
xb_selr SEL_R SELR_IN VLOGIC 0 sg13g2_buf_1

* control wires across 16 slices
xw_load LOAD 0 cparasitic c=45f
xw_sae SAE 0 cparasitic c=45f
xw_test TEST 0 cparasitic c=45f
xw_refl REF_L 0 cparasitic c=45f
xw_refr REF_R 0 cparasitic c=45f
xw_rst RST_N 0 cparasitic c=45f

* safe line and default tie
vsafe SAFE_SRC 0 0
rsafe SAFE_SRC SAFE_H 1k
vdef DEF 0 {def*vdd}

* device under test
xdut VDD VDD_SW VDDH 0 FN_L FN_R SEL_L SEL_R SAFE_H LOAD TEST REF_L REF_R SAE RST_N DEF DOUT bit_slice
xw_dout DOUT 0 cparasitic c=20f

.control
set num_threads=1
save v(DOUT) v(xdut.bl_l) v(xdut.bl_r) v(xdut.cl_l) v(xdut.cl_r) v(xdut.xload.cl_ref) v(FN_L) v(FN_R) i(vml) i(vmr) i(vdd) i(vddh) v(FSOURCE)

* list the read cases and the bit each must give
compose c_sl values 1 0 1 0 1 1 0 0
compose c_sr values 0 1 0 1 0 0 1 1
compose c_rl values 2000 2000 1000 2000 6000 16000 2000 2000
compose c_rr values 2000 2000 2000 1000 2000 2000 6000 16000
compose c_test values 0 0 0 0 1 1 1 1
compose c_refl values 0 0 0 0 0 0 1 1
compose c_refr values 0 0 0 0 1 1 0 0
compose c_exp values 1 0 1 0 0 1 1 0

let errors = 0
let errors_1k = 0
let diff_mv = 1e3
let diff_1k_mv = 1e3
let test_diff_mv = 1e3
let bl_max_v = 0
let read_ua = 0
let test_ua = 0
let leak_na = 0
let kick_ua = 0
let k = 0
foreach name left_2k right_2k left_1k right_1k refr_6k refr_16k refl_6k refl_16k
  let x = c_sl[k]
  alterparam sl = $&x
  let x = c_sr[k]
  alterparam sr = $&x
  let x = c_rl[k]
  alterparam rl = $&x
  let x = c_rr[k]
  alterparam rr = $&x
  let x = c_test[k]
  alterparam test = $&x
  let x = c_refl[k]
  alterparam refl = $&x
  let x = c_refr[k]
  alterparam refr = $&x
  let expect = c_exp[k]
  let x = 1 - expect
  alterparam def = $&x
  alterparam prog = 0
  reset
  tran 0.5n 750n
  let vhalf = v(VDD)[0] / 2

  * sample the decision, the bit lines and the currents
  meas tran d_rst find v(DOUT) at=30n > /dev/null
  meas tran d_read find v(DOUT) at=400n > /dev/null
  meas tran d_hold find v(DOUT) at=745n > /dev/null
  meas tran bl_l find v(xdut.bl_l) at=299n > /dev/null
  meas tran bl_r find v(xdut.bl_r) at=299n > /dev/null
  meas tran bl_lmax max v(xdut.bl_l) from=100n to=350n > /dev/null
  meas tran bl_rmax max v(xdut.bl_r) from=100n to=350n > /dev/null
  meas tran i_l max i(vml) from=150n to=299n > /dev/null
  meas tran i_r max i(vmr) from=150n to=299n > /dev/null
  meas tran i_kl max i(vml) from=100n to=350n > /dev/null
  meas tran i_kr max i(vmr) from=100n to=350n > /dev/null
  meas tran i_sleep avg i(vdd) from=700n to=745n > /dev/null

  * score the case
  let bit_rst = d_rst gt vhalf
  let bit_read = d_read gt vhalf
  let bit_hold = d_hold gt vhalf
  let wrong = (bit_read ne expect) + (bit_hold ne expect) + (bit_rst ne (1 - expect))
  let stretch = (k eq 2) + (k eq 3)
  if stretch
    let errors_1k = errors_1k + wrong
  else
    let errors = errors + wrong
  end
  let diff = abs(bl_l - bl_r) * 1e3
  if k lt 2
    let diff_mv = ((diff lt diff_mv) * diff + (diff ge diff_mv) * diff_mv)
  end
  if stretch
    let diff_1k_mv = ((diff lt diff_1k_mv) * diff + (diff ge diff_1k_mv) * diff_1k_mv)
  end
  if k gt 3
    let test_diff_mv = ((diff lt test_diff_mv) * diff + (diff ge test_diff_mv) * test_diff_mv)
  end
  let blm = ((bl_lmax gt bl_rmax) * bl_lmax + (bl_lmax le bl_rmax) * bl_rmax)
  let bl_max_v = ((blm gt bl_max_v) * blm + (blm le bl_max_v) * bl_max_v)
  let im = (((i_l gt i_r) * i_l + (i_l le i_r) * i_r)) * 1e6
  if k lt 4
    let read_ua = ((im gt read_ua) * im + (im le read_ua) * read_ua)
  else
    let test_ua = ((im gt test_ua) * im + (im le test_ua) * test_ua)
  end
  let ik = ((i_kl gt i_kr) * i_kl + (i_kl le i_kr) * i_kr) * 1e6
  let kick_ua = ((ik gt kick_ua) * ik + (ik le kick_ua) * kick_ua)
  let leak = -i_sleep * 1e9
  let leak_na = ((leak gt leak_na) * leak + (leak le leak_na) * leak_na)
  echo "dout_$name = $&bit_read"
  let k = k + 1
end

* program the left link briefly, then ramp FSOURCE with both unselected
alterparam sl = 0
alterparam sr = 0
alterparam test = 0
alterparam refl = 0
alterparam refr = 0
alterparam def = 0
alterparam prog = 1
reset
tran 1n 1.8u
meas tran fn_prog find v(FN_L) at=550n > /dev/null
meas tran i_prog find i(vml) at=550n > /dev/null
let ron_ohm = fn_prog / (-i_prog)
let i_prog_ma = -i_prog * 1e3
meas tran i_ramp avg i(vmr) from=950n to=1100n > /dev/null
let fn_cap_ff = -i_ramp / 12e6 * 1e15
meas tran i_unsel_up min i(vmr) from=850n to=1400n > /dev/null
meas tran i_unsel_dn max i(vmr) from=1400n to=1800n > /dev/null
let unsel_ua = ((-i_unsel_up gt i_unsel_dn) * (-i_unsel_up) + (-i_unsel_up le i_unsel_dn) * i_unsel_dn) * 1e6
let fn_cap_peak_ff = unsel_ua / 12e6 * 1e9
meas tran cl_lmax max v(xdut.cl_l) from=0 to=1.8u > /dev/null
meas tran cl_rmax max v(xdut.cl_r) from=0 to=1.8u > /dev/null
meas tran bl_lp max v(xdut.bl_l) from=0 to=1.8u > /dev/null
meas tran bl_rp max v(xdut.bl_r) from=0 to=1.8u > /dev/null
let lv_max_v = ((cl_lmax gt cl_rmax) * cl_lmax + (cl_lmax le cl_rmax) * cl_rmax)
let lv_max_v = ((bl_lp gt lv_max_v) * bl_lp + (bl_lp le lv_max_v) * lv_max_v)
let lv_max_v = ((bl_rp gt lv_max_v) * bl_rp + (bl_rp le lv_max_v) * lv_max_v)

* report figures
echo "errors = $&errors"
echo "errors_1k = $&errors_1k"
echo "diff_mv = $&diff_mv"
echo "diff_1k_mv = $&diff_1k_mv"
echo "test_diff_mv = $&test_diff_mv"
echo "bl_max_v = $&bl_max_v"
echo "lv_max_v = $&lv_max_v"
echo "read_ua = $&read_ua"
echo "test_ua = $&test_ua"
echo "kick_ua = $&kick_ua"
echo "leak_na = $&leak_na"
echo "ron_ohm = $&ron_ohm"
echo "prog_ma = $&i_prog_ma"
echo "fn_cap_ff = $&fn_cap_ff"
echo "unsel_ua = $&unsel_ua"
echo "fn_cap_peak_ff = $&fn_cap_peak_ff"
.endc
.end
