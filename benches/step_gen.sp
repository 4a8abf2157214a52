step_gen steps, balance, half ratio, settling, pd current, d against n.UT and start-up

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* One decision's slots at 50 ns from 400 ns, after a start with step low:
* S1 +d, S2 S3 -d/2, S4 -d, S5 S6 +d/2, A, B (step low), then pd.
* Controls enter through kit buffers from 0.1 ns source edges.
.param tclk=50n t0=400n tramp=0.5u
.csparam vddc={vdd}
.csparam t0c={t0}
.csparam tclkc={tclk}
.csparam trampc={tramp}

.options method=gear reltol=1e-4
* supplies and the bench's 20 uA as PWL, so the start-up run can ramp them
Vdut vdd_dut 0 pwl(0 {vdd} 1 {vdd})
Vaux vdd_aux 0 pwl(0 {vdd} 1 {vdd})
Vrep vdd_rep 0 pwl(0 {vdd} 1 {vdd})
* bias from the bench's 20 uA, as in the IP
Iref vdd_rep iref pwl(0 20u 1 20u)
Xbias iref pd vbn vcas istr ical vdd_rep 0 bias_gen
Rstr istr 0 10k
* controls; the DC sources Vsdc, Vhdc add a level for the temperature runs,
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
* loads: replica A (one full-scale unit, M1 48/0.13 um a side) and B (two
* units); drains at vdd - 0.25 V as the sense's copiers hold them,
* canceller gates on vcr during pre; 200 um of wire to A, 300 um to B
Vdr vdr 0 pwl(0 {vdd-0.25} 1 {vdd-0.25})
Vcr vcr 0 0.45
XA ap an vdr vdr vcas vcr pre pd 0 cal_replica
XB1 bp bn vdr vdr vcas vcr pre pd 0 cal_replica
XB2 bp bn vdr vdr vcas vcr pre pd 0 cal_replica
Cwap ap 0 40f
Cwan an 0 40f
Cwbp bp 0 60f
Cwbn bn 0 60f
* n.UT: one canceller finger (5/0.13 um) with its drain where the
* replicas' canceller drains sit, its gate swept apart from the rest
Vg3 g3 0 0.3
Vd3 d3 vdr 0
XN3 d3 g3 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
.save v(ap) v(an) v(bp) v(bn) v(vbn) i(vdut) v(step) v(half) v(phase) v(pd) v(g3) i(vd3)

.control
* figures that cross analyses live in the constants plot, made here
let failed = 0
let m1v = 0
let a1s = 0
let b1s = 0
let nut = vector(3)
let dbt = vector(3)
let j = 0
let tsu = trampc + 2.5u
let tfin = tsu - 1n
let vdrf = vddc - 0.25
* the kit's M1 in replica A at rest (step low, pre high): Vov = Vgs - Vth
op
let vbn0 = v(vbn)
let m1v = (@n.xa.xm1a1.nsg13_lv_nmos[vgs] - @n.xa.xm1a1.nsg13_lv_nmos[vth])*1000
let m1_gm_id = @n.xa.xm1a1.nsg13_lv_nmos[gm]/@n.xa.xm1a1.nsg13_lv_nmos[ids]
print vbn0 m1_gm_id
print @n.xa.xm1a1.nsg13_lv_nmos[cgg] @n.xa.xm1a1.nsg13_lv_nmos[cgs] @n.xa.xm1a1.nsg13_lv_nmos[cgd]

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
let b1 = -999
let b2 = -999
let b4 = -999
let b5 = -999
let bz = -999
let a1 = -999
let a2 = -999
let a4 = -999
let a5 = -999
let az = -999
let up1 = -999
let dn1 = -999
let up4 = -999
let dn4 = -999
let cma = -999
let cmb = -999
let vbnz = -999
let vbn1 = -999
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
let chk = vector(18)
let chk[0] = b1
let chk[1] = b2
let chk[2] = b4
let chk[3] = b5
let chk[4] = bz
let chk[5] = a1
let chk[6] = a2
let chk[7] = a4
let chk[8] = a5
let chk[9] = az
let chk[10] = up1
let chk[11] = dn1
let chk[12] = up4
let chk[13] = dn4
let chk[14] = cma
let chk[15] = cmb
let chk[16] = vbnz
let chk[17] = vbn1
let k = 0
while k < 18
  if chk[k] eq -999
    let failed = failed + 1
  end
  let k = k + 1
end
let a1s = a1
let b1s = b1
let tw0 = t0c - 20n
let tw1 = t0c + 8*tclkc
let vbnmax = -999
let vbnmin = -999
meas tran vbnmax max v(vbn) from=$&tw0 to=$&tw1
meas tran vbnmin min v(vbn) from=$&tw0 to=$&tw1
let ta1 = t0c + 8*tclkc - 1n
let idd_on = -999
meas tran idd_on avg i(vdut) from=$&te0 to=$&ta1
let tp0 = t0c + 8*tclkc + 20n
let tp1 = t0c + 9*tclkc
let vout_pd = -999
meas tran vout_pd max v(ap) from=$&tp0 to=$&tp1
if vbnmax eq -999 | vbnmin eq -999 | idd_on eq -999 | vout_pd eq -999
  let failed = failed + 1
end

* figures
let d_b_mv = b1*1000
let d_a_mv = a1*1000
print d_b_mv d_a_mv
* single-ended: the top tap's step against the bottom tap's, A outputs,
* in both polarities; the figure is the larger
let balance1_err_pct = 100*(up1 - dn1)/(0.5*(up1 + dn1))
let balance4_err_pct = 100*(up4 - dn4)/(0.5*(up4 + dn4))
let balance_err_pct = balance1_err_pct
if abs(balance4_err_pct) gt abs(balance_err_pct)
  let balance_err_pct = balance4_err_pct
end
* differential: +d (S1) against -d (S4)
let diff_sym_pct = 100*(b1 + b4)/(0.5*(b1 - b4))
let cm_a_mv = cma*1000
let cm_b_mv = cmb*1000
print balance_err_pct balance1_err_pct balance4_err_pct diff_sym_pct cm_a_mv cm_b_mv
* half ratio on the same taps: -d/2 against -d, +d/2 against +d; the
* figure is the larger
let half_ratio_neg = b2/b4
let half_ratio_pos = b5/b1
let half_err_neg_pct = 100*(half_ratio_neg/0.5 - 1)
let half_err_pos_pct = 100*(half_ratio_pos/0.5 - 1)
let half_err_pct = half_err_neg_pct
if abs(half_err_pos_pct) gt abs(half_err_pct)
  let half_err_pct = half_err_pos_pct
end
let half_a_err_pct = 100*((a5/a1)/0.5 - 1)
print half_err_pct half_err_neg_pct half_err_pos_pct half_a_err_pct
let vbn_shift_uv = (vbn1 - vbnz)*1e6
let vbn_pp_mv = (vbnmax - vbnmin)*1000
let zero_b_uv = bz*1e6
let zero_a_uv = az*1e6
print vbn_shift_uv vbn_pp_mv zero_b_uv zero_a_uv
let idd_on_ua = -idd_on*1e6
let vout_pd_mv = vout_pd*1000
print idd_on_ua vout_pd_mv
* A's step a side against M1's Vov at rest, the larger side
let step_side = up1
if dn1 gt step_side
  let step_side = dn1
end
let m1_vov_mv = m1v
let step_over_vov = step_side*1000/m1v
print m1_vov_mv step_over_vov

* settling to 0.1 % of each slot change, from the edge at the buffer input,
* on the A and B differential outputs; the last crossing of the band
let settle_a_ns = 0
let settle_b_ns = 0
let k = 0
while k < 7
  let ts = t0c + k*tclkc
  let tf = t0c + (k+1)*tclkc - 1n
  let tn = tf + tclkc
  let v0b = -999
  let v1b = -999
  let v0a = -999
  let v1a = -999
  meas tran v0b find bd at=$&tf
  meas tran v1b find bd at=$&tn
  meas tran v0a find ad at=$&tf
  meas tran v1a find ad at=$&tn
  if v0b eq -999 | v1b eq -999 | v0a eq -999 | v1a eq -999
    let failed = failed + 1
  end
  * slot k+1 starts at ts + tclk
  let tsb = ts + tclkc
  let tol_b = 1e-3*abs(v1b - v0b)
  let tol_a = 1e-3*abs(v1a - v0a)
  if tol_b gt 1e-6
    let eb = abs(bd - v1b) - tol_b
    let tb = -999
    meas tran tb when eb=0 cross=last from=$&tsb to=$&tn
    if tb eq -999
      let failed = failed + 1
    end
    let sb = (tb - tsb)*1e9
    if sb gt settle_b_ns
      let settle_b_ns = sb
    end
  end
  if tol_a gt 1e-6
    let ea = abs(ad - v1a) - tol_a
    let ta = -999
    meas tran ta when ea=0 cross=last from=$&tsb to=$&tn
    if ta eq -999
      let failed = failed + 1
    end
    let sa = (ta - tsb)*1e9
    if sa gt settle_a_ns
      let settle_a_ns = sa
    end
  end
  let k = k + 1
end
let settle_ns = settle_a_ns
if settle_b_ns gt settle_ns
  let settle_ns = settle_b_ns
end
print settle_a_ns settle_b_ns settle_ns

* hold: pd high from the start, 2 us for the bias nodes to discharge;
* the mean current of the last 0.5 us
alter vpdc dc=$&vddc
tran 1n 2u
let idd_pd = -999
meas tran idd_pd avg i(vdut) from=1.5u to=2u
if idd_pd eq -999
  let failed = failed + 1
end
let idd_pd_na = -idd_pd*1e9
print idd_pd_na
alter vpdc dc=0

* start-up: supplies and the 20 uA ramp from 0 in 0.5 us, pd low, step
* high (its buffer's input rising with the supply), full, phase 0, pre
* high; the outputs' last exit from 1 % of their final step after the ramp
alter @vdut[pwl] = [ 0 0 $&trampc $&vddc 1 $&vddc ]
alter @vaux[pwl] = [ 0 0 $&trampc $&vddc 1 $&vddc ]
alter @vrep[pwl] = [ 0 0 $&trampc $&vddc 1 $&vddc ]
alter @vdr[pwl] = [ 0 0 $&trampc $&vdrf 1 $&vdrf ]
alter @iref[pwl] = [ 0 0 $&trampc 20u 1 20u ]
alter @vstep[pwl] = [ 0 0 $&trampc $&vddc 1 $&vddc ]
alter @vpre[pwl] = [ 0 0 $&trampc $&vddc 1 $&vddc ]
alter @vhalf[pwl] = [ 0 0 1 0 ]
alter @vphase[pwl] = [ 0 0 1 0 ]
alter @vpd[pwl] = [ 0 0 1 0 ]
tran 1n $&tsu
let ads = v(ap) - v(an)
let bds = v(bp) - v(bn)
let adf = -999
let bdf = -999
meas tran adf find ads at=$&tfin
meas tran bdf find bds at=$&tfin
if adf eq -999 | bdf eq -999
  let failed = failed + 1
end
let esa = abs(ads - adf) - 0.01*abs(adf)
let esb = abs(bds - bdf) - 0.01*abs(bdf)
* time of the last exit after the ramp; none if in the band from the ramp on
let su_a = 0
let su_b = 0
let e0a = -999
let e0b = -999
meas tran e0a find esa at=$&trampc
meas tran e0b find esb at=$&trampc
if e0a eq -999 | e0b eq -999
  let failed = failed + 1
end
let tla = -999
let tlb = -999
meas tran tla when esa=0 cross=last from=$&trampc to=$&tfin
meas tran tlb when esb=0 cross=last from=$&trampc to=$&tfin
if tla eq -999
  if e0a gt 0
    let failed = failed + 1
  end
else
  let su_a = (tla - trampc)*1e9
end
if tlb eq -999
  if e0b gt 0
    let failed = failed + 1
  end
else
  let su_b = (tlb - trampc)*1e9
end
let startup_ns = su_a
if su_b gt startup_ns
  let startup_ns = su_b
end
* right state: the final steps within 1 % of the slot run's (S1), in the
* band for the last microsecond at least
let su_ea = abs(adf/a1s - 1)
let su_eb = abs(bdf/b1s - 1)
let startup_ok = 0
if su_ea lt 0.01 & su_eb lt 0.01 & startup_ns lt 1500
  let startup_ok = 1
end
let su_d_b_mv = bdf*1000
let su_d_a_mv = adf*1000
print startup_ns startup_ok su_d_b_mv su_d_a_mv
* back to steady supplies for the DC runs
alter @vdut[pwl] = [ 0 $&vddc 1 $&vddc ]
alter @vaux[pwl] = [ 0 $&vddc 1 $&vddc ]
alter @vrep[pwl] = [ 0 $&vddc 1 $&vddc ]
alter @vdr[pwl] = [ 0 $&vdrf 1 $&vdrf ]
alter @iref[pwl] = [ 0 20u 1 20u ]
alter @vpre[pwl] = [ 0 $&vddc 1 $&vddc ]

* n.UT of the canceller finger: its weak-inversion slope over the
* reference pair's current densities (20 to 160 nA a 5 um finger), and
* B's step in the same state (pd low, step high, full, phase 0), at the
* corner's temperature, then -20 C and 85 C
alter @vstep[pwl] = [ 0 $&vddc 1 $&vddc ]
let j = 0
while j < 3
  if j eq 1
    option temp=-20
  end
  if j eq 2
    option temp=85
  end
  dc vg3 -0.3 0.7 0.002
  let i3 = -i(vd3)
  let vg20 = -999
  let vg160 = -999
  meas dc vg20 find v(g3) when i3=20n
  meas dc vg160 find v(g3) when i3=160n
  if vg20 eq -999 | vg160 eq -999
    let failed = failed + 1
  end
  let nut[j] = (vg160 - vg20)/ln(8)
  op
  let dbt[j] = v(bp) - v(bn)
  let j = j + 1
end
setplot const
let d_over_nut = dbt[0]/nut[0]
let nut_mv = nut[0]*1000
let d_b_m20_mv = dbt[1]*1000
let d_b_85_mv = dbt[2]*1000
let nut_m20_mv = nut[1]*1000
let nut_85_mv = nut[2]*1000
let d_over_nut_m20 = dbt[1]/nut[1]
let d_over_nut_85 = dbt[2]/nut[2]
let ptat_err_pct = 100*((d_b_85_mv/d_b_m20_mv)/(358.15/253.15) - 1)
let nut_err_pct = 100*((d_b_85_mv/d_b_m20_mv)/(nut_85_mv/nut_m20_mv) - 1)
print nut_mv d_over_nut d_b_m20_mv d_b_85_mv nut_m20_mv nut_85_mv
print d_over_nut_m20 d_over_nut_85 ptat_err_pct nut_err_pct

echo "failed_measures = $&failed"
if failed gt 0
  quit 1
end
.endc
.end
