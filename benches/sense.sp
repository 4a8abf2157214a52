cal_sense decisions: signal per LSB, swing, comparator sign, noise estimate
.include $ROOT/spice/cal_sense.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* cal_sense with both replicas (full scale), its bias from bias_gen (20 uA
* reference), the strongarm on p and n. The controls come from PWL sources
* through kit buffers (real edges), clocked at 20 MHz as baglin_cal drives
* them: 8 clocks of start (pre high), then six decisions of 8 clocks each:
* S1 +d, S2 S3 -d/2, S4 -d, S5 S6 +d/2 (chop high from S4), A (strobe, pre,
* chop), B (pre; vcr moves to the next decision's level here). The steps
* are ideal: vbn +- the slot's step through 1 kohm with 1 ns edges, A at 2d
* and B at d differential (d = 70 mV), in place of step_gen; eps scales A's
* step to stand for a g1 imbalance between the replicas. vcr is a level
* through 1 kohm, one per decision (0.26, 0.28, 0.29, 0.2954, 0.31, 0.34 V
* plus vc0, across the replicas' quasi-static g3 zero near 0.293 V at tt,
* benches/replica_g3.sp); one code of canc_dac moves it 5.4 mV.
* nz = 1 sets the sources' values at time 0 to the integrating state (pre
* low, step high, S1) for the noise estimate; the transients use nz = 0.
.param vc0=0 d=70m eps=0 lsb=5.4m nz=0
.csparam vddc={vdd}
.csparam lsbc={lsb}

.options method=gear reltol=1e-4
Vdut vdd_dut 0 {vdd}
Vaux vdd_aux 0 {vdd}
Iref vdd_dut iref 20u
Vpd dpd 0 0
Xpd pd dpd vdd_aux 0 sg13g2_buf_1
Xbias iref pd vbn vcas istr ical vdd_dut 0 bias_gen
Ristr istr 0 10k
* controller outputs, registered on the clock's rising edge (0.3 ns after)
Vpre dpre 0 pwl(0n {vdd*(1-nz)} 400.3n {vdd} 400.4n 0 700.3n 0 700.4n {vdd} 800.3n {vdd} 
+ 800.4n 0 1100.3n 0 1100.4n {vdd} 1200.3n {vdd} 1200.4n 0 1500.3n 0 1500.4n {vdd} 
+ 1600.3n {vdd} 1600.4n 0 1900.3n 0 1900.4n {vdd} 2000.3n {vdd} 2000.4n 0 2300.3n 0 
+ 2300.4n {vdd} 2400.3n {vdd} 2400.4n 0 2700.3n 0 2700.4n {vdd})
Vstep dstep 0 pwl(0n {vdd*nz} 400.3n 0 400.4n {vdd} 700.3n {vdd} 700.4n 0 800.3n 0 
+ 800.4n {vdd} 1100.3n {vdd} 1100.4n 0 1200.3n 0 1200.4n {vdd} 1500.3n {vdd} 1500.4n 0 
+ 1600.3n 0 1600.4n {vdd} 1900.3n {vdd} 1900.4n 0 2000.3n 0 2000.4n {vdd} 2300.3n {vdd} 
+ 2300.4n 0 2400.3n 0 2400.4n {vdd} 2700.3n {vdd} 2700.4n 0)
Vchop dchop 0 pwl(0n 0 550.3n 0 550.4n {vdd} 750.3n {vdd} 750.4n 0 950.3n 0 950.4n {vdd} 
+ 1150.3n {vdd} 1150.4n 0 1350.3n 0 1350.4n {vdd} 1550.3n {vdd} 1550.4n 0 1750.3n 0 
+ 1750.4n {vdd} 1950.3n {vdd} 1950.4n 0 2150.3n 0 2150.4n {vdd} 2350.3n {vdd} 2350.4n 0 
+ 2550.3n 0 2550.4n {vdd} 2750.3n {vdd} 2750.4n 0)
Vstb dstb 0 pwl(0n 0 700.3n 0 700.4n {vdd} 750.3n {vdd} 750.4n 0 1100.3n 0 1100.4n {vdd} 
+ 1150.3n {vdd} 1150.4n 0 1500.3n 0 1500.4n {vdd} 1550.3n {vdd} 1550.4n 0 1900.3n 0 
+ 1900.4n {vdd} 1950.3n {vdd} 1950.4n 0 2300.3n 0 2300.4n {vdd} 2350.3n {vdd} 2350.4n 0 
+ 2700.3n 0 2700.4n {vdd} 2750.3n {vdd} 2750.4n 0)
Vsa sa 0 pwl(0n {nz} 400.3n 0 401.3n 1 450.3n 1 451.3n -0.5 500.3n -0.5 501.3n -0.5 
+ 550.3n -0.5 551.3n -1 600.3n -1 601.3n 0.5 650.3n 0.5 651.3n 0.5 700.3n 0.5 701.3n 0 
+ 800.3n 0 801.3n 1 850.3n 1 851.3n -0.5 900.3n -0.5 901.3n -0.5 950.3n -0.5 951.3n -1 
+ 1000.3n -1 1001.3n 0.5 1050.3n 0.5 1051.3n 0.5 1100.3n 0.5 1101.3n 0 1200.3n 0 
+ 1201.3n 1 1250.3n 1 1251.3n -0.5 1300.3n -0.5 1301.3n -0.5 1350.3n -0.5 1351.3n -1 
+ 1400.3n -1 1401.3n 0.5 1450.3n 0.5 1451.3n 0.5 1500.3n 0.5 1501.3n 0 1600.3n 0 
+ 1601.3n 1 1650.3n 1 1651.3n -0.5 1700.3n -0.5 1701.3n -0.5 1750.3n -0.5 1751.3n -1 
+ 1800.3n -1 1801.3n 0.5 1850.3n 0.5 1851.3n 0.5 1900.3n 0.5 1901.3n 0 2000.3n 0 
+ 2001.3n 1 2050.3n 1 2051.3n -0.5 2100.3n -0.5 2101.3n -0.5 2150.3n -0.5 2151.3n -1 
+ 2200.3n -1 2201.3n 0.5 2250.3n 0.5 2251.3n 0.5 2300.3n 0.5 2301.3n 0 2400.3n 0 
+ 2401.3n 1 2450.3n 1 2451.3n -0.5 2500.3n -0.5 2501.3n -0.5 2550.3n -0.5 2551.3n -1 
+ 2600.3n -1 2601.3n 0.5 2650.3n 0.5 2651.3n 0.5 2700.3n 0.5 2701.3n 0)
Xpre pre dpre vdd_aux 0 sg13g2_buf_1
Xstep step dstep vdd_aux 0 sg13g2_buf_1
Xchop chop dchop vdd_aux 0 sg13g2_buf_1
Xstb strobe dstb vdd_aux 0 sg13g2_buf_1
* slot steps (Vsa, in units of d)
Bap apx 0 V = v(vbn) + {d*(1+eps)}*v(sa)
Ban anx 0 V = v(vbn) - {d*(1+eps)}*v(sa)
Bbp bpx 0 V = v(vbn) + {d/2}*v(sa)
Bbn bnx 0 V = v(vbn) - {d/2}*v(sa)
Rap apx ap 1k
Ran anx an 1k
Rbp bpx bp 1k
Rbn bnx bn 1k
Vvcr vcrs 0 pwl(0n {vc0+0.26} 750.3n {vc0+0.26} 751.3n {vc0+0.28} 1150.3n {vc0+0.28}
+ 1151.3n {vc0+0.29} 1550.3n {vc0+0.29} 1551.3n {vc0+0.2954} 1950.3n {vc0+0.2954}
+ 1951.3n {vc0+0.31} 2350.3n {vc0+0.31} 2351.3n {vc0+0.34})
Rvcr vcrs vcr 1k
Xdut ap an bp bn vcas vcr vbn ical pre step chop strobe pd p n vdd_dut 0 cal_sense
Xcmp strobe p n q qb vdd_aux 0 strongarm
Xlq yq q vdd_aux 0 sg13g2_inv_1
* for the noise run's operating point (integrating, canceller gates held):
* 1 Gohm across each integrating capacitor and from vcr to each held gate
* (time constants of ms: nothing in the transients)
Rdca xdut.fa xdut.gb 1g
Rdcb xdut.fb xdut.ga 1g
Rha vcr xdut.xa.g3a 1g
Rhb vcr xdut.xa.g3b 1g
Rhc vcr xdut.xb.g3a 1g
Rhd vcr xdut.xb.g3b 1g
* noise input: a current from P to N, before the chopper (ac only)
Itest xdut.p_ xdut.n_ dc 0 ac 1
* bench copies, to read the capacitors at this corner: the integrating
* capacitor (37 um) and a replica canceller gate's Cp (52 um)
Vcf cf 0 dc 0 ac 1
Xcf cf 0 cap_cmim w=37u l=37u
Vcp cpp 0 dc 0 ac 1
Xcp cpp 0 cap_cmim w=52u l=52u
.ic v(q)=0 v(qb)={vdd}
.save v(p) v(n) v(q) v(strobe) v(xdut.vref) i(Vdut) i(vcf) i(vcp)
* the corner's temperature, for kT
Btk tkn 0 V = temper
Rtk tkn 0 1meg

.control
let vc = vector(6)
let vc[0] = 0.26
let vc[1] = 0.28
let vc[2] = 0.29
let vc[3] = 0.2954
let vc[4] = 0.31
let vc[5] = 0.34
let pn = vector(6)
let qv = vector(6)
let sw = vector(6)
let failed = 0
let cmp_errors = 0
let trend_errors = 0
let zero_inside = 1

* --- six decisions at eps = 0
tran 0.1n 2760n
let vr = -10
meas tran vr find v(xdut.vref) at=399n
if vr < -5
  let failed = failed + 1
end
let ex = abs(v(p) - vr)
let ey = abs(v(n) - vr)
let pnv = v(p) - v(n)
let k = 0
while k < 6
  let tb = 400n + k*400n
  let ts = tb + 300.2n
  let tq = tb + 340n
  let ta = tb + 1n
  let d1 = -10
  let q1 = -10
  let pk1 = -10
  let pk2 = -10
  meas tran d1 find pnv at=$&ts
  meas tran q1 find v(q) at=$&tq
  meas tran pk1 max ex from=$&ta to=$&ts
  meas tran pk2 max ey from=$&ta to=$&ts
  if d1 < -5 | q1 < -5 | pk1 < -5 | pk2 < -5
    let failed = failed + 1
  end
  let pn[k] = d1*1e3
  let qv[k] = q1
  let sw[k] = pk1*1e3
  if pk2 > pk1
    let sw[k] = pk2*1e3
  end
  * the comparator: q high exactly when p > n
  if (d1 > 0 & q1 < 0.5*vddc) | (d1 < 0 & q1 > 0.5*vddc)
    let cmp_errors = cmp_errors + 1
  end
  let r1 = pn[k]
  let v1 = vc[k]
  echo "decision $&k: vcr = $&v1 pn_mv = $&r1 q = $&q1"
  let k = k + 1
end
* g3 rises with vcr, and p > n means g3 > 0: p - n must rise with vcr
* (trend_errors counts the steps where it does not) and change sign inside
* the list (zero_inside); cmp_errors counts decisions where q disagrees
* with the sign of p - n at the strobe
let k = 1
let zero_mv = -1
while k < 6
  if pn[k] <= pn[k-1]
    let trend_errors = trend_errors + 1
  end
  if pn[k-1] < 0 & pn[k] >= 0
    let zero_mv = 1e3*(vc[k-1] + (vc[k] - vc[k-1])*(-pn[k-1])/(pn[k] - pn[k-1]))
  end
  let k = k + 1
end
if pn[0] >= 0 | pn[5] <= 0
  let zero_inside = 0
end
* signal per LSB: the two decisions one code apart (0.29 and 0.2954 V)
let sig_mv_per_lsb = (pn[3] - pn[2])*lsbc/(vc[3] - vc[2])
let sig_wide_mv_per_lsb = (pn[4] - pn[1])*lsbc/(vc[4] - vc[1])
let peak_swing_mv = sw[0]
let k = 1
while k < 6
  if sw[k] > peak_swing_mv
    let peak_swing_mv = sw[k]
  end
  let k = k + 1
end
* vectors stay with their plot: carry the figures on as variables
set zero_s = $&zero_mv
set sig_s = $&sig_mv_per_lsb
set sigw_s = $&sig_wide_mv_per_lsb
set pk_s = $&peak_swing_mv
let pn0 = pn[0]
set pn0_s = $&pn0
set ce_s = $&cmp_errors
set te_s = $&trend_errors
set zi_s = $&zero_inside
set fl_s = $&failed

* --- one decision with A's step 4.5 % larger (3 sigma of the replicas'
* g1 imbalance): the swing it takes
alterparam eps = 0.045
reset
tran 0.1n 720n
let failed = $fl_s
let vr = -10
let pk1 = -10
let pk2 = -10
let d1 = -10
meas tran vr find v(xdut.vref) at=399n
let ex = abs(v(p) - vr)
let ey = abs(v(n) - vr)
let pnv = v(p) - v(n)
meas tran pk1 max ex from=401n to=700.2n
meas tran pk2 max ey from=401n to=700.2n
meas tran d1 find pnv at=700.2n
if vr < -5 | pk1 < -5 | pk2 < -5 | d1 < -5
  let failed = failed + 1
end
let peak_swing_3sigma_mv = pk1*1e3
if pk2 > pk1
  let peak_swing_3sigma_mv = pk2*1e3
end
let residual_3sigma_mv = d1*1e3 - $pn0_s
set pk3_s = $&peak_swing_3sigma_mv
set res3_s = $&residual_3sigma_mv
set fl_s = $&failed

* --- noise estimate: .noise in the integrating state (S1, chop low),
* input-referred to a current from P to N, weighted by the slot sequence:
* chopper signs (+ + + - - -), right for all that enters before the
* chopper (replicas, mirrors, sinks). The amplifier's own noise enters
* after it; weighting everything all + (noise_flat_lsb) bounds that from
* above, since it counts the replicas' 1/f noise unchopped. Plus the
* sampled kT/C of the integrating capacitors (2 kT/Cf at p - n) and of
* the four canceller
* gates' Cp (each moves the estimate by its share of 6 g3 d^3: A's gates
* 8/12, B's 2/12 of one code per 5 mV). An estimate: .noise sees one
* stationary state, and the charge is turned into volts with that state's
* gain (hq), while the LSB comes from the transient.
alterparam eps = 0
alterparam nz = 1
reset
save all
ac lin 1 1meg 1meg
let hq = abs(v(p) - v(n))*2*pi*1e6
let cf = abs(i(vcf))/(2*pi*1e6)
let cpv = abs(i(vcp))/(2*pi*1e6)
let tk = v(tkn) + 273.15
let fq = 1e6
set hq_s = $&hq
set cf_s = $&cf
set cp_s = $&cpv
set tk_s = $&tk
noise v(p,n) itest dec 20 1k 4g
* the spectra: the plot before the integrated one
setplot previous
set nsp = $curplot
let si = inoise_spectrum
setplot new
let df = 2e3
let ff = vector(2000000)*df + df/2
setscale ff
let s2 = interpolate({$nsp}.si)^2
let tt = 50e-9
let wr = 0*ff
let wi = 0*ff
let ur = 0*ff
let ui = 0*ff
let k = 0
while k < 6
  let ph = 2*pi*ff*(k + 0.5)*tt
  let sg = 1
  if k > 2
    let sg = -1
  end
  let wr = wr + sg*cos(ph)
  let wi = wi - sg*sin(ph)
  let ur = ur + cos(ph)
  let ui = ui - sin(ph)
  let k = k + 1
end
let x = pi*ff*tt
let sc2 = (tt*sin(x)/x)^2
let varc = mean(s2*(wr*wr + wi*wi)*sc2)*length(ff)*df
let varf = mean(s2*(ur*ur + ui*ui)*sc2)*length(ff)*df
let varq = varc
let kb = 1.380649e-23
let hq = $hq_s
let cf = $cf_s
let cpv = $cp_s
let tk = $tk_s
let failed = $fl_s
let sig_v = sqrt(varq)*hq
let ktc_v = sqrt(2*kb*tk/cf)
let lsb_v = $sig_s*1e-3
let cp_lsb = 0.972*sqrt(kb*tk/cpv)/lsbc
let noise_sense_lsb = sig_v/abs(lsb_v)
let noise_flat_lsb = sqrt(varf)*hq/abs(lsb_v)
let noise_ktc_lsb = ktc_v/abs(lsb_v)
let noise_lsb = sqrt(noise_sense_lsb^2 + noise_ktc_lsb^2 + cp_lsb^2)
let i_density = sqrt(mean(s2[0,999]))
let cf_pf = cf*1e12
let cp_pf = cpv*1e12
let hq_mv_per_fc = hq*1e-15*1e3
echo "cf_pf = $&cf_pf"
echo "cp_pf = $&cp_pf"
echo "hq_mv_per_fc = $&hq_mv_per_fc"
echo "i_density_low = $&i_density"
echo "noise_sense_lsb = $&noise_sense_lsb"
echo "noise_ktc_lsb = $&noise_ktc_lsb"
echo "noise_cp_lsb = $&cp_lsb"
echo "noise_flat_lsb = $&noise_flat_lsb"
let sigma_q_fc = sqrt(varq)*1e15
echo "sigma_q_fc = $&sigma_q_fc"

if varc > 0 & varf > 0 & hq > 0
else
  let failed = failed + 1
end
echo "zero_vcr_mv = $zero_s"
echo "sig_mv_per_lsb = $sig_s"
echo "sig_wide_mv_per_lsb = $sigw_s"
echo "peak_swing_mv = $pk_s"
echo "peak_swing_3sigma_mv = $pk3_s"
echo "residual_3sigma_mv = $res3_s"
echo "cmp_errors = $ce_s"
echo "trend_errors = $te_s"
echo "zero_inside = $zi_s"
echo "noise_lsb = $&noise_lsb"
echo "failed_measures = $&failed"
if failed > 0
  quit 1
end
.endc
.end
