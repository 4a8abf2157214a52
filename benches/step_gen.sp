step_gen steps, balance, half ratio, settling and pd current

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* One decision's slots at 50 ns from 400 ns, after a start with step low:
* S1 +d, S2 S3 -d/2, S4 -d, S5 S6 +d/2, A, B (step low), then pd.
* Controls enter through kit buffers from 0.1 ns source edges.
.param tclk=50n t0=400n
.csparam vddc={vdd}
.csparam t0c={t0}
.csparam tclkc={tclk}

.options method=gear reltol=1e-4
Vdut vdd_dut 0 {vdd}
Vaux vdd_aux 0 {vdd}
Vrep vdd_rep 0 {vdd}
* bias from the bench's 20 uA, as in the IP
Iref vdd_rep iref 20u
Xbias iref pd vbn vcas istr ical vdd_rep 0 bias_gen
Rstr istr 0 10k
* controls; the DC sources Vsdc, Vhdc add a level for the temperature sweep,
* Vpdc holds pd high for the hold-current run
Vstep sx sdc pwl(0 0 {t0} 0 {t0+0.1n} {vdd} {t0+6*tclk} {vdd} {t0+6*tclk+0.1n} 0)
Vsdc sdc 0 0
Vhalf hx hdc pwl(0 0 {t0+tclk} 0 {t0+tclk+0.1n} {vdd} {t0+3*tclk} {vdd} {t0+3*tclk+0.1n} 0
+ {t0+4*tclk} 0 {t0+4*tclk+0.1n} {vdd} {t0+6*tclk} {vdd} {t0+6*tclk+0.1n} 0)
Vhdc hdc 0 0
Vphase px 0 pwl(0 0 {t0+tclk} 0 {t0+tclk+0.1n} {vdd} {t0+4*tclk} {vdd} {t0+4*tclk+0.1n} 0)
Vpd dx pdc pwl(0 0 {t0+8*tclk} 0 {t0+8*tclk+0.1n} {vdd})
Vpdc pdc 0 0
Vpre rx 0 pwl(0 {vdd} {t0} {vdd} {t0+0.1n} 0 {t0+6*tclk} 0 {t0+6*tclk+0.1n} {vdd})
Xbs step sx vdd_aux 0 sg13g2_buf_1
Xbh half hx vdd_aux 0 sg13g2_buf_1
Xbp phase px vdd_aux 0 sg13g2_buf_1
Xbd pd dx vdd_aux 0 sg13g2_buf_1
Xbr pre rx vdd_aux 0 sg13g2_buf_1
Xdut vbn step half phase pd ical ap an bp bn vdd_dut 0 step_gen
* loads: the two full-scale replicas themselves (M1 48/0.13 um a side);
* drains at vdd - 0.25 V as the sense's mirror diodes hold them, canceller
* gates on vcr during pre
Vdr vdr 0 {vdd-0.25}
Vcr vcr 0 0.45
XA ap an vdr vdr vcas vcr pre pd 0 cal_replica
XB bp bn vdr vdr vcas vcr pre pd 0 cal_replica
.save v(ap) v(an) v(bp) v(bn) v(vbn) i(vdut) v(step) v(half) v(phase) v(pd)

.control
* gate capacitance of one replica input at rest (step low, pre high)
op
let vbn0 = v(vbn)
print vbn0
print @n.xa.xm1a.nsg13_lv_nmos[cgg] @n.xa.xm1a.nsg13_lv_nmos[cgs] @n.xa.xm1a.nsg13_lv_nmos[cgd]

let tstop = t0c + 9*tclkc
tran 20p $&tstop
let ad = v(ap) - v(an)
let bd = v(bp) - v(bn)
let ac = (v(ap) + v(an))/2 - v(vbn)
let bc = (v(bp) + v(bn))/2 - v(vbn)
let apu = v(ap) - v(vbn)
let and = v(vbn) - v(an)
* levels at the end of each slot: 1 ns before the next edge
let te0 = t0c + tclkc - 1n
let te1 = te0 + tclkc
let te3 = te0 + 3*tclkc
let te4 = te0 + 4*tclkc
let te7 = te0 + 7*tclkc
meas tran b1 find bd at=$&te0
meas tran b2 find bd at=$&te1
meas tran b4 find bd at=$&te3
meas tran b5 find bd at=$&te4
meas tran bz find bd at=$&te7
meas tran a1 find ad at=$&te0
meas tran a2 find ad at=$&te1
meas tran a4 find ad at=$&te3
meas tran a5 find ad at=$&te4
meas tran az find ad at=$&te7
meas tran up1 find apu at=$&te0
meas tran dn1 find and at=$&te0
meas tran up4 find and at=$&te3
meas tran dn4 find apu at=$&te3
meas tran cma find ac at=$&te0
meas tran cmb find bc at=$&te0
meas tran vbnz find v(vbn) at=$&te7
meas tran vbn1 find v(vbn) at=$&te0
let tw0 = t0c - 20n
let tw1 = t0c + 8*tclkc
meas tran vbnmax max v(vbn) from=$&tw0 to=$&tw1
meas tran vbnmin min v(vbn) from=$&tw0 to=$&tw1
let ta1 = t0c + 8*tclkc - 1n
meas tran idd_on avg i(vdut) from=$&te0 to=$&ta1
let tp0 = t0c + 8*tclkc + 20n
let tp1 = t0c + 9*tclkc
meas tran idd_pd0 avg i(vdut) from=$&tp0 to=$&tp1
meas tran vout_pd max v(ap) from=$&tp0 to=$&tp1

* figures
let d_b_mv = b1*1000
let d_a_mv = a1*1000
print d_b_mv d_a_mv
* single-ended: the top tap's step against the bottom tap's, A outputs
let balance_err_pct = 100*(up1 - dn1)/(0.5*(up1 + dn1))
let balance4_err_pct = 100*(up4 - dn4)/(0.5*(up4 + dn4))
* differential: +d (S1) against -d (S4)
let diff_sym_pct = 100*(b1 + b4)/(0.5*(b1 - b4))
let cm_a_mv = cma*1000
let cm_b_mv = cmb*1000
print balance_err_pct balance4_err_pct diff_sym_pct cm_a_mv cm_b_mv
* half ratio on the same taps: -d/2 against -d, +d/2 against +d
let half_ratio = b2/b4
let half_ratio_pos = b5/b1
let half_err_pct = 100*(half_ratio/0.5 - 1)
let half_err_pos_pct = 100*(half_ratio_pos/0.5 - 1)
print half_ratio half_ratio_pos half_err_pct half_err_pos_pct
let vbn_shift_uv = (vbn1 - vbnz)*1e6
let vbn_pp_mv = (vbnmax - vbnmin)*1000
let zero_b_uv = bz*1e6
let zero_a_uv = az*1e6
print vbn_shift_uv vbn_pp_mv zero_b_uv zero_a_uv
let idd_on_ua = -idd_on*1e6
let vout_pd_mv = vout_pd*1000
print idd_on_ua vout_pd_mv

* settling to 0.1 % of each slot change, from the edge at the buffer input,
* on the A and B differential outputs; the last crossing of the band
let settle_a_ns = 0
let settle_b_ns = 0
let k = 0
while k < 7
  let ts = t0c + k*tclkc
  let tf = t0c + (k+1)*tclkc - 1n
  let tn = tf + tclkc
  meas tran v0b find bd at=$&tf
  meas tran v1b find bd at=$&tn
  meas tran v0a find ad at=$&tf
  meas tran v1a find ad at=$&tn
  * slot k+1 starts at ts + tclk
  let tsb = ts + tclkc
  let tol_b = 1e-3*abs(v1b - v0b)
  let tol_a = 1e-3*abs(v1a - v0a)
  if tol_b > 1e-6
    let eb = abs(bd - v1b) - tol_b
    meas tran tb when eb=0 cross=last from=$&tsb to=$&tn
    let sb = (tb - tsb)*1e9
    if sb > settle_b_ns
      let settle_b_ns = sb
    end
  end
  if tol_a > 1e-6
    let ea = abs(ad - v1a) - tol_a
    meas tran ta when ea=0 cross=last from=$&tsb to=$&tn
    let sa = (ta - tsb)*1e9
    if sa > settle_a_ns
      let settle_a_ns = sa
    end
  end
  let k = k + 1
end
let settle_ns = settle_a_ns
if settle_b_ns > settle_ns
  let settle_ns = settle_b_ns
end
print settle_a_ns settle_b_ns settle_ns

* hold: pd high from the start, 2 us for the bias nodes to discharge;
* the mean current of the last 0.5 us
alter vpdc dc=$&vddc
tran 1n 2u
meas tran idd_pd avg i(vdut) from=1.5u to=2u
let idd_pd_na = -idd_pd*1e9
print idd_pd_na
alter vpdc dc=0

* d against temperature, step high and full, phase 0
alter vsdc dc=$&vddc
alter vhdc dc=0
* an operating point at each temperature (pd low, step high, full)
option temp=-20
op
let dbt = (v(bp) - v(bn))*1000
set d20x = $&dbt
option temp=27
op
let dbt = (v(bp) - v(bn))*1000
set d27 = $&dbt
option temp=85
op
let dbt = (v(bp) - v(bn))*1000
set d85 = $&dbt
* (each op is a plot of its own: the levels travel as variables)
let d_b_m20_mv = $d20x
let d_b_27_mv = $d27
let d_b_85_mv = $d85
let ptat_err_pct = 100*((d_b_85_mv/d_b_m20_mv)/(358.15/253.15) - 1)
let ptat27_err_pct = 100*((d_b_27_mv/d_b_m20_mv)/(300.15/253.15) - 1)
print d_b_m20_mv d_b_27_mv d_b_85_mv ptat_err_pct ptat27_err_pct
.endc
