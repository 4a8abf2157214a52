cal_sense decisions: charge gain, R.A.C, swing, signal per LSB, level, noise
.include $ROOT/spice/cal_sense.spice
.include $ROOT/spice/lna.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* cal_sense with its three replicas, bias_gen on a 20 uA reference, the
* strongarm on p and n. Controls from PWL sources through kit buffers,
* clocked at 20 MHz as the controller drives them: 12 clocks of start (pre
* high), then six decisions of 8 clocks: S1 -d/2, S2 +d, S3 -d/2, S4 +d/2,
* S5 -d, S6 +d/2 (chop high from S4), A (strobe, pre, chop; vcr moves to
* the next decision's level 25 ns into A), B (pre). The steps are ideal:
* vbn +- the slot's step through 1 kohm with 1 ns edges, A at 2 s d and B at
* s d differential; eps scales A's step for a g1 imbalance.
* Three kinds of run share the deck (gm = 0 or 1, nz):
* - g3 runs (gm = 1): replica A's quasi-static g3 at one vcr level, on the
*   same instances: P and N forced to the sense's level vt through 1 mohm,
*   canceller gates on vcr while pre is high (to 50 ns), then held;
*   steps of 20 mV differential, 0 and +-1 .. +-4 units, 8 ns each, the
*   last 3 ns averaged, and g1, g3 fitted to the odd parts (the weights of
*   benches/replica_g3.sp). Levels: a coarse pass (0.2 to 0.46 V in 65 mV),
*   then six levels around the zero it finds, at -5, -2, -0.5, +0.5, +2 and
*   +5 codes of 5.5 mV.
* - the sense transient (gm = 0) at those six levels, then one decision at
*   eps = 0.045 (3 sigma of the replicas' g1 imbalance) for the swing.
* - small-signal runs in the integrating state (nz = 1: pre low, chop low,
*   steps at rest, the held nodes on high resistances): R and A with the
*   chopper forced open, the integrator's transfer and its .noise with it
*   closed.
* The core's op comes from lna.spice biased by the same bias_gen.
.param gm=0 vg3=0.3 eps=0 d=90m nz=0 rf=1g rk=1g vtg=0.5 nzr=1 rtg=1g
.param vc0=0.28 vc1=0.29 vc2=0.295 vc3=0.3 vc4=0.305 vc5=0.32
.csparam vddc={vdd}
.csparam dc={d}
.options method=gear reltol=1e-4

Vdut vdd_dut 0 {vdd}
Vaux vdd_aux 0 {vdd}
Iref vdd_dut iref 20u
Vpd dpd 0 0
Xpd pd dpd vdd_aux 0 sg13g2_buf_1
Xbias iref pd vbn vcas istr ical vdd_dut 0 bias_gen
Ristr istr 0 10k
* sense sequence, registered 0.3 ns after the clock's rising edge
Vspre spre 0 pwl(0n {vdd} 600.3n {vdd} 600.4n 0 900.3n 0 900.4n {vdd} 1000.3n {vdd}
+ 1000.4n 0 1300.3n 0 1300.4n {vdd} 1400.3n {vdd} 1400.4n 0 1700.3n 0
+ 1700.4n {vdd} 1800.3n {vdd} 1800.4n 0 2100.3n 0 2100.4n {vdd} 2200.3n {vdd}
+ 2200.4n 0 2500.3n 0 2500.4n {vdd} 2600.3n {vdd} 2600.4n 0 2900.3n 0
+ 2900.4n {vdd})
Vsstep sstep 0 pwl(0n 0 600.3n 0 600.4n {vdd} 900.3n {vdd} 900.4n 0 1000.3n 0
+ 1000.4n {vdd} 1300.3n {vdd} 1300.4n 0 1400.3n 0 1400.4n {vdd} 1700.3n {vdd}
+ 1700.4n 0 1800.3n 0 1800.4n {vdd} 2100.3n {vdd} 2100.4n 0 2200.3n 0
+ 2200.4n {vdd} 2500.3n {vdd} 2500.4n 0 2600.3n 0 2600.4n {vdd} 2900.3n {vdd}
+ 2900.4n 0)
Vschop schop 0 pwl(0n 0 750.3n 0 750.4n {vdd} 950.3n {vdd} 950.4n 0 1150.3n 0
+ 1150.4n {vdd} 1350.3n {vdd} 1350.4n 0 1550.3n 0 1550.4n {vdd} 1750.3n {vdd}
+ 1750.4n 0 1950.3n 0 1950.4n {vdd} 2150.3n {vdd} 2150.4n 0 2350.3n 0
+ 2350.4n {vdd} 2550.3n {vdd} 2550.4n 0 2750.3n 0 2750.4n {vdd} 2950.3n {vdd}
+ 2950.4n 0)
Vsstb sstb 0 pwl(0n 0 900.3n 0 900.4n {vdd} 950.3n {vdd} 950.4n 0 1300.3n 0
+ 1300.4n {vdd} 1350.3n {vdd} 1350.4n 0 1700.3n 0 1700.4n {vdd} 1750.3n {vdd}
+ 1750.4n 0 2100.3n 0 2100.4n {vdd} 2150.3n {vdd} 2150.4n 0 2500.3n 0
+ 2500.4n {vdd} 2550.3n {vdd} 2550.4n 0 2900.3n 0 2900.4n {vdd} 2950.3n {vdd}
+ 2950.4n 0)
Vsa sa 0 pwl(0n 0 600.3n 0 601.3n -0.5 650.3n -0.5 651.3n 1 700.3n 1
+ 701.3n -0.5 750.3n -0.5 751.3n 0.5 800.3n 0.5 801.3n -1 850.3n -1
+ 851.3n 0.5 900.3n 0.5 901.3n 0 1000.3n 0 1001.3n -0.5 1050.3n -0.5
+ 1051.3n 1 1100.3n 1 1101.3n -0.5 1150.3n -0.5 1151.3n 0.5 1200.3n 0.5
+ 1201.3n -1 1250.3n -1 1251.3n 0.5 1300.3n 0.5 1301.3n 0 1400.3n 0
+ 1401.3n -0.5 1450.3n -0.5 1451.3n 1 1500.3n 1 1501.3n -0.5 1550.3n -0.5
+ 1551.3n 0.5 1600.3n 0.5 1601.3n -1 1650.3n -1 1651.3n 0.5 1700.3n 0.5
+ 1701.3n 0 1800.3n 0 1801.3n -0.5 1850.3n -0.5 1851.3n 1 1900.3n 1
+ 1901.3n -0.5 1950.3n -0.5 1951.3n 0.5 2000.3n 0.5 2001.3n -1 2050.3n -1
+ 2051.3n 0.5 2100.3n 0.5 2101.3n 0 2200.3n 0 2201.3n -0.5 2250.3n -0.5
+ 2251.3n 1 2300.3n 1 2301.3n -0.5 2350.3n -0.5 2351.3n 0.5 2400.3n 0.5
+ 2401.3n -1 2450.3n -1 2451.3n 0.5 2500.3n 0.5 2501.3n 0 2600.3n 0
+ 2601.3n -0.5 2650.3n -0.5 2651.3n 1 2700.3n 1 2701.3n -0.5 2750.3n -0.5
+ 2751.3n 0.5 2800.3n 0.5 2801.3n -1 2850.3n -1 2851.3n 0.5 2900.3n 0.5
+ 2901.3n 0)
Vvcrp vcrp 0 pwl(0n {vc0} 925n {vc0} 926n {vc1} 1325n {vc1} 1326n {vc2} 1725n {vc2}
+ 1726n {vc3} 2125n {vc3} 2126n {vc4} 2525n {vc4} 2526n {vc5})
* g3 runs: pre to 50 ns, A's staircase from 100 ns in units of 10 mV a side
Vgpre gpre 0 pwl(0 {vdd} 50n {vdd} 51n 0)
Vst st 0 pwl(0 0 100n 0 101n 0 108n 0 109n 1 116n 1 117n -1 124n -1 125n 2 132n 2 133n -2
+ 140n -2 141n 3 148n 3 149n -3 156n -3 157n 4 164n 4 165n -4 172n -4 173n 0 180n 0)
* the controls: sense (gm = 0), g3 run (gm = 1), integrating state (nz = 1)
Bpre dpre 0 V = (1-{gm})*(1-{nz})*v(spre) + {gm}*v(gpre)
Bstep dstep 0 V = (1-{gm})*(1-{nz})*v(sstep)
Bchop dchop 0 V = (1-{gm})*(1-{nz})*v(schop)
Bstb dstb 0 V = (1-{gm})*(1-{nz})*v(sstb)
Xpre pre dpre vdd_aux 0 sg13g2_buf_1
Xstep step dstep vdd_aux 0 sg13g2_buf_1
Xchop chop dchop vdd_aux 0 sg13g2_buf_1
Xstb strobe dstb vdd_aux 0 sg13g2_buf_1
* replica steps
Bap apx 0 V = v(vbn) + (1-{gm})*(1-{nz})*{d*(1+eps)}*v(sa) + {gm}*0.01*v(st)
Ban anx 0 V = v(vbn) - (1-{gm})*(1-{nz})*{d*(1+eps)}*v(sa) - {gm}*0.01*v(st)
Bbp bpx 0 V = v(vbn) + (1-{gm})*(1-{nz})*{d/2}*v(sa)
Bbn bnx 0 V = v(vbn) - (1-{gm})*(1-{nz})*{d/2}*v(sa)
* (noisy = nzr: the noise runs read S with and without these resistors)
Rap apx ap 1k noisy={nzr}
Ran anx an 1k noisy={nzr}
Rbp bpx bp 1k noisy={nzr}
Rbn bnx bn 1k noisy={nzr}
Bvcr vcrs 0 V = (1-{gm})*v(vcrp) + {gm}*{vg3}
Rvcr vcrs vcr 1k
Xdut ap an bp bn vcas vcr vbn ical pre step chop strobe pd p n vdd_dut 0 cal_sense
Xcmp strobe p n q qb vdd_aux 0 strongarm
.ic v(q)=0 v(qb)={vdd}
* g3 runs: P and N forced to vt (rf = 1 mohm there, 1 gohm otherwise)
Bfp fpx 0 V = v(xdut.vt)
Rfp fpx xdut.ra_p {rf}
Rfn fpx xdut.ra_n {rf}
* paths for the operating points (time constants of ms or more): the
* integrator's inputs, open in B; each held canceller gate from vcr; the
* held trim gate from vtg (1 mohm in the small-signal runs, where leakage
* through 1 gohm moved it by 0.1 V); and a servo that holds the
* integrator's output difference at DC only (its filter's corner is near
* 0.2 uHz): at 1 kHz and above it moves nothing
Rga xdut.ga xdut.ra_p 1g
Rgb xdut.gb xdut.ra_n 1g
Rha vcr xdut.xa.g3a 1g
Rhb vcr xdut.xa.g3b 1g
Rhc vcr xdut.xb1.g3a 1g
Rhd vcr xdut.xb1.g3b 1g
Rhe vcr xdut.xb2.g3a 1g
Rhf vcr xdut.xb2.g3b 1g
Vtgh tgh 0 {vtg}
Rtg tgh xdut.tgp {rtg}
Esv1 sv1 0 p n {nz}
Rsv sv1 sv2 1meg
Csv sv2 0 1
Gsv xdut.ra_n xdut.ra_p sv2 0 1
* the chopper forced open (rk = 1 mohm) for the R and A run
Rka vdd_dut xdut.ka {rk}
Rkb vdd_dut xdut.kb {rk}
* test current from P to N (ac only)
Itest xdut.ra_p xdut.ra_n dc 0 ac 1
* bench copies, to read the capacitors at this corner: an integrating
* capacitor (101 um) and a replica canceller gate's Cp (52 um)
Vcf cf 0 dc 0 ac 1
Xcf cf 0 cap_cmim w=101u l=101u
Vcp cpp 0 dc 0 ac 1
Xcp cpp 0 cap_cmim w=52u l=52u
* the core, biased as in the IP, canceller gates on the same level as the
* replicas' zero, its op read at DC
Xlna rfp rfn rop ron vbn vcas vcbl vdd_dut 0 lna
Rsp rfp 0 50
Rsn rfn 0 50
Rlp rop 0 50
Rln ron 0 50
Vvcb vcbl 0 {vg3}
* the corner's temperature, for kT
Btk tkn 0 V = temper
Rtk tkn 0 1meg
.save v(p) v(n) v(q) v(xdut.ra_p) v(xdut.ra_n) v(xdut.tgp) v(xlna.op) v(xlna.on)
.save @n.xdut.xa.xm2a.nsg13_lv_nmos[ids] @n.xdut.xa.xm2b.nsg13_lv_nmos[ids]
.save @n.xdut.xa.xm3a1.nsg13_lv_nmos[ids] @n.xdut.xa.xm3b1.nsg13_lv_nmos[ids]
.save @n.xdut.xa.xm3a2.nsg13_lv_nmos[ids] @n.xdut.xa.xm3b2.nsg13_lv_nmos[ids]
.save @n.xdut.xa.xm3a3.nsg13_lv_nmos[ids] @n.xdut.xa.xm3b3.nsg13_lv_nmos[ids]
.save @n.xdut.xa.xm3a4.nsg13_lv_nmos[ids] @n.xdut.xa.xm3b4.nsg13_lv_nmos[ids]
.save @n.xdut.xa.xm3a5.nsg13_lv_nmos[ids] @n.xdut.xa.xm3b5.nsg13_lv_nmos[ids]
.save @n.xdut.xa.xm3a6.nsg13_lv_nmos[ids] @n.xdut.xa.xm3b6.nsg13_lv_nmos[ids]
.save @n.xdut.xa.xm3a7.nsg13_lv_nmos[ids] @n.xdut.xa.xm3b7.nsg13_lv_nmos[ids]
.save @n.xdut.xa.xm3a8.nsg13_lv_nmos[ids] @n.xdut.xa.xm3b8.nsg13_lv_nmos[ids]
.save i(vcf) i(vcp) v(tkn)

.control
set lsbv = 5.5e-3
let failed = 0
* least-squares weights of g1 and g3 on the odd parts at 1..4 units of
* 20 mV differential (python/baglin/g3fit.odd_fit, as benches/replica_g3.sp)
setplot const
let w3 = vector(4)
let w3[0] = -16717.6573426574
let w3[1] = -9324.0093240093
let w3[2] = 16644.8135198135
let w3[3] = -3642.1911421911
let lev = vector(11)
let g3v = vector(11)
let lev[0] = 0.2
let lev[1] = 0.265
let lev[2] = 0.33
let lev[3] = 0.395
let lev[4] = 0.46
let nfail = 0
let kk = 0
let zc = -1
let zr = -1
let dg3 = 0
let pn = vector(6)
let qv = vector(6)
let sw = vector(6)
let tgh = -10
let pcm = -10
let cmp_errors = 0
let pk3 = -10
let res3 = -10
let core_op = -10
let rnode = -1
let again = -1
let fleak = -1
let hq = -1
let cf = -1
let cpv = -1
let tk = -1
let sd10 = -1
let sd1g = -1
let varq = -1
let varq0 = -1
let sd100 = -1

* --- replica A's g3: five coarse levels, then six around the zero
while const.kk < 11
  if const.kk = 5
    let j = 0
    while j < 4
      if const.g3v[j] < 0 & const.g3v[j+1] >= 0
        let const.zc = const.lev[j] + 0.065*(-const.g3v[j])/(const.g3v[j+1] - const.g3v[j])
      end
      let j = j + 1
    end
    if const.zc < 0
      let const.nfail = const.nfail + 1
      let const.zc = 0.32
    end
    let const.lev[5] = const.zc - 5*$lsbv
    let const.lev[6] = const.zc - 2*$lsbv
    let const.lev[7] = const.zc - 0.5*$lsbv
    let const.lev[8] = const.zc + 0.5*$lsbv
    let const.lev[9] = const.zc + 2*$lsbv
    let const.lev[10] = const.zc + 5*$lsbv
  end
  let lv = const.lev[const.kk]
  alterparam gm = 1
  alterparam rf = 1m
  alterparam vg3 = $&lv
  reset
  tran 0.1n 180n 0 0.5n
  * replica A's M3 is eight instances a side (spice/cal_replica.spice)
  let irep = @n.xdut.xa.xm2a.nsg13_lv_nmos[ids] - @n.xdut.xa.xm2b.nsg13_lv_nmos[ids]
  let irep = irep + @n.xdut.xa.xm3a1.nsg13_lv_nmos[ids] + @n.xdut.xa.xm3a2.nsg13_lv_nmos[ids] + @n.xdut.xa.xm3a3.nsg13_lv_nmos[ids] + @n.xdut.xa.xm3a4.nsg13_lv_nmos[ids] + @n.xdut.xa.xm3a5.nsg13_lv_nmos[ids] + @n.xdut.xa.xm3a6.nsg13_lv_nmos[ids] + @n.xdut.xa.xm3a7.nsg13_lv_nmos[ids] + @n.xdut.xa.xm3a8.nsg13_lv_nmos[ids]
  let irep = irep - @n.xdut.xa.xm3b1.nsg13_lv_nmos[ids] - @n.xdut.xa.xm3b2.nsg13_lv_nmos[ids] - @n.xdut.xa.xm3b3.nsg13_lv_nmos[ids] - @n.xdut.xa.xm3b4.nsg13_lv_nmos[ids] - @n.xdut.xa.xm3b5.nsg13_lv_nmos[ids] - @n.xdut.xa.xm3b6.nsg13_lv_nmos[ids] - @n.xdut.xa.xm3b7.nsg13_lv_nmos[ids] - @n.xdut.xa.xm3b8.nsg13_lv_nmos[ids]
  let mr = vector(9)
  let n = 1
  while n < 9
    let te = 100n + (n + 1)*8n
    let ts = te - 3n
    let a1 = -1
    meas tran a1 avg irep from=$&ts to=$&te
    if a1 = -1
      let const.nfail = const.nfail + 1
    end
    let mr[n] = a1
    let n = n + 1
  end
  let g3 = 0
  let q = 0
  while q < 4
    let g3 = g3 + const.w3[q]*(mr[2*q+1] - mr[2*q+2])/2
    let q = q + 1
  end
  let const.g3v[const.kk] = g3
  let g3m = g3*1e3
  echo "g3 level $&lv: replica A g3 $&g3m mA/V3"
  let const.kk = const.kk + 1
end
* the replicas' zero from the six fine levels, and dg3 a code near it
setplot const
let zr = -1
let k = 5
while k < 10
  if g3v[k] < 0 & g3v[k+1] >= 0
    let zr = lev[k] + (lev[k+1] - lev[k])*(-g3v[k])/(g3v[k+1] - g3v[k])
  end
  let k = k + 1
end
if zr < 0
  let nfail = nfail + 1
end
let dg3 = (g3v[8] - g3v[7])*1e3
let vc0 = lev[5]
let vc1 = lev[6]
let vc2 = lev[7]
let vc3 = lev[8]
let vc4 = lev[9]
let vc5 = lev[10]

* --- the sense: six decisions at eps = 0
alterparam gm = 0
alterparam rf = 1g
alterparam vg3 = $&zr
alterparam vc0 = $&vc0
alterparam vc1 = $&vc1
alterparam vc2 = $&vc2
alterparam vc3 = $&vc3
alterparam vc4 = $&vc4
alterparam vc5 = $&vc5
reset
tran 0.1n 2960n 0 0.5n
let pnv = v(p) - v(n)
let cmv = (v(xdut.ra_p) + v(xdut.ra_n))/2
let k = 0
while k < 6
  let tb = 600n + k*400n
  let ts = tb + 300.2n
  let tq = tb + 340n
  let ta = tb + 1n
  let tr0 = tb - 1n
  let d1 = -10
  let q1 = -10
  let o0 = -10
  meas tran d1 find pnv at=$&ts
  meas tran q1 find v(q) at=$&tq
  meas tran o0 find v(p) at=$&tr0
  if d1 = -10 | q1 = -10 | o0 = -10
    let const.nfail = const.nfail + 1
  end
  * swing: each output's largest distance from its level at the reset
  let ex = abs(v(p) - o0)
  let ey = abs(v(n) - o0)
  let pk1 = -10
  let pk2 = -10
  meas tran pk1 max ex from=$&ta to=$&ts
  meas tran pk2 max ey from=$&ta to=$&ts
  if pk1 = -10 | pk2 = -10
    let const.nfail = const.nfail + 1
  end
  let const.pn[k] = d1*1e3
  let const.qv[k] = q1
  let const.sw[k] = pk1*1e3
  if pk2 > pk1
    let const.sw[k] = pk2*1e3
  end
  * the comparator: q high exactly when p > n
  if (d1 > 0 & q1 < 0.5*vddc) | (d1 < 0 & q1 > 0.5*vddc)
    let const.cmp_errors = const.cmp_errors + 1
  end
  let r1 = d1*1e3
  let v1 = const.lev[k+5]
  echo "decision $&k: vcr = $&v1 pn_mv = $&r1 q = $&q1"
  let k = k + 1
end
* P and N's common mode over the first decision's slots
let pcm = -10
meas tran pcm avg cmv from=601n to=900n
if pcm = -10
  let const.nfail = const.nfail + 1
end
let const.pcm = pcm
* the trim's held level after the first B, for the small-signal runs
let tgh = -10
meas tran tgh find v(xdut.tgp) at=999n
if tgh = -10
  let const.nfail = const.nfail + 1
end
let const.tgh = tgh

* --- one decision with A's step 4.5 % larger (3 sigma of the replicas'
* g1 imbalance): the swing it takes
alterparam eps = 0.045
reset
tran 0.1n 960n 0 0.5n
let failed = 0
let o0 = -10
let pk1 = -10
let pk2 = -10
let d1 = -10
meas tran o0 find v(p) at=599n
let ex = abs(v(p) - o0)
let ey = abs(v(n) - o0)
let pnv = v(p) - v(n)
meas tran pk1 max ex from=601n to=900.2n
meas tran pk2 max ey from=601n to=900.2n
meas tran d1 find pnv at=900.2n
if o0 = -10 | pk1 = -10 | pk2 = -10 | d1 = -10
  let const.nfail = const.nfail + 1
end
let const.pk3 = pk1*1e3
if pk2 > pk1
  let const.pk3 = pk2*1e3
end
let const.res3 = d1*1e3 - const.pn[0]

* --- small-signal runs in the integrating state (pre low, chop low, steps
* at rest, the trim held at its level after B)
alterparam eps = 0
alterparam nz = 1
setplot const
alterparam vtg = $&tgh
alterparam rtg = 1meg
* R and A: the chopper forced open, a current from P to N
alterparam rk = 1m
reset
op
let const.core_op = v(xlna.op)
let const.tk = v(tkn) + 273.15
ac lin 1 1k 1k
let rdiff = abs(v(xdut.ra_p) - v(xdut.ra_n))
let again = abs(v(p) - v(n))/rdiff
let const.rnode = rdiff/2
let const.again = again
let const.cf = abs(i(vcf))/(2*pi*1e3)
let const.cpv = abs(i(vcp))/(2*pi*1e3)
* the integrator: its transfer from a current P to N, and its noise
alterparam rk = 1g
reset
op
ac dec 20 100 1g
let zz = abs(v(p) - v(n))
let z0 = -1
let fl = -1
meas ac z0 find zz at=100
let z3 = z0/sqrt(2)
meas ac fl when zz=$&z3 fall=1
let zm = -1
meas ac zm find zz at=1meg
if z0 = -1 | fl = -1 | zm = -1
  let const.nfail = const.nfail + 1
end
let const.fleak = fl
* charge gain of the small-signal integrator at 1 MHz, V per C of Itest
let const.hq = zm*2*pi*1e6
* the spectra are saved only when all is saved; two noise runs, with the
* drive's 1 kohm (step_gen's stand-in) noisy and noiseless
foreach nzv 1 0
alterparam nzr = $nzv
reset
save all
noise v(p,n) itest dec 20 1k 4g
setplot previous
set nsp = $curplot
let si = inoise_spectrum
* the sweep has 20 points a decade from 1 kHz: 10 MHz is point 80, 1 GHz 120
let s10 = si[80]
let s1g = si[120]
let f10 = frequency[80]
let f1g = frequency[120]
if abs(f10 - 10meg) > 1 | abs(f1g - 1g) > 100
  let const.nfail = const.nfail + 1
end
setplot new
let df = 2e3
let ff = vector(2000000)*df + df/2
setscale ff
let s2 = interpolate({$nsp}.si)^2
let tt = 50e-9
let wr = 0*ff
let wi = 0*ff
let k = 0
while k < 6
  let ph = 2*pi*ff*(k + 0.5)*tt
  let sg = 1
  if k > 2
    let sg = -1
  end
  let wr = wr + sg*cos(ph)
  let wi = wi - sg*sin(ph)
  let k = k + 1
end
let x = pi*ff*tt
let sc2 = (tt*sin(x)/x)^2
* variance of the test-current charge over one decision, chopper-weighted;
* the differential current (P's less N's) is twice the test current
let vq = mean(s2*(wr*wr + wi*wi)*sc2)*length(ff)*df
if $nzv > 0
  let const.varq = vq
  let const.sd10 = 2*{$nsp}.s10
  let const.sd1g = 2*{$nsp}.s1g
else
  let const.varq0 = vq
  let const.sd100 = 2*{$nsp}.s10
end
destroy
end

* --- figures
setplot const
let tslot = 50e-9
let kb = 1.380649e-23
* decisions against the replicas' g3: p - n against 9 g3 d^3 T / C (mV);
* the charge gain is the least-squares slope over the six levels
let pred = vector(6)
let k = 0
while k < 6
  let pred[k] = 9*g3v[k+5]*dc^3*tslot/cf*1e3
  let k = k + 1
end
let mp = mean(pred)
let mq = mean(pn)
let charge_gain = mean((pred - mp)*(pn - mq))/mean((pred - mp)^2)
let sig_mv_per_lsb = pn[3] - pn[2]
let charge_offset_lsb = (mq - charge_gain*mp)/sig_mv_per_lsb
* sign: p - n rises with vcr (g3 rises with vcr; g3 > 0 gives p > n) and
* changes sign once inside the six levels
let zero_inside = 1
let trend_errors = 0
let crossings = 0
let zs = -1
let k = 1
while k < 6
  if pn[k] <= pn[k-1]
    let trend_errors = trend_errors + 1
  end
  if (pn[k-1] < 0 & pn[k] >= 0) | (pn[k-1] >= 0 & pn[k] < 0)
    let crossings = crossings + 1
  end
  if pn[k-1] < 0 & pn[k] >= 0
    let zs = lev[k+4] + (lev[k+5] - lev[k+4])*(-pn[k-1])/(pn[k] - pn[k-1])
  end
  let k = k + 1
end
if pn[0] >= 0 | pn[5] <= 0 | crossings > 1
  let zero_inside = 0
end
let zero_shift_lsb = (zs - zr)/$lsbv
if zs < 0
  let zero_shift_lsb = 99
end
let peak_swing_mv = vecmax(sw)
let rac_slots = rnode*again*cf/tslot
let leak_slots = 1/(2*pi*fleak)/tslot
* the comparator's offset assumed: the worst measured, about 0.8 mV
let comp_offset_mv = 0.8
let lsb_over_offset = sig_mv_per_lsb/comp_offset_mv
let pn_gap_v = core_op - pcm
* noise of one decision: slot-weighted .noise of the integrating state,
* turned into volts with that state's gain (hq) and into LSB with the
* transient's signal; plus the canceller gates' sampled kT/C (each moves
* the zero by its share: A's two gates 8/12, B's four 1/12, of the level)
* and the integrator's reset (2 kT/Cf at p - n). An estimate: .noise sees
* one stationary state (tool notes)
let lsb_mv = abs(sig_mv_per_lsb)
let sigma_noise_lsb = sqrt(varq)*hq*1e3/lsb_mv
let sigma_sense_lsb = sqrt(varq0)*hq*1e3/lsb_mv
let sigma_cp_lsb = 0.957*sqrt(kb*tk/cpv)/$lsbv
let sigma_ktc_lsb = sqrt(2*kb*tk/cf)*1e3/lsb_mv
let sigma_lsb = sqrt(sigma_noise_lsb^2 + sigma_cp_lsb^2 + sigma_ktc_lsb^2)
* the same from the plan's formula with S at 10 MHz, for comparison
let sigma_formula_lsb = sqrt(3*sd10^2*tslot)/(9*abs(dg3)*1e-3*dc^3*tslot)
let failed = nfail
if varq > 0 & varq0 > 0 & hq > 0 & lsb_mv > 0 & cf > 0
else
  let failed = failed + 1
end
let r0 = pn[0]
let r1 = pn[1]
let r2 = pn[2]
let r3 = pn[3]
let r4 = pn[4]
let r5 = pn[5]
echo "decision_0_mv = $&r0"
echo "decision_1_mv = $&r1"
echo "decision_2_mv = $&r2"
echo "decision_3_mv = $&r3"
echo "decision_4_mv = $&r4"
echo "decision_5_mv = $&r5"
let s_density = sd10
let s_density_sense = sd100
let s_density_1ghz = sd1g
let replica_zero_v = zr
let cf_pf = cf*1e12
let r_node_ohm = rnode
let peak_swing_3sigma_mv = pk3
let residual_3sigma_mv = res3
let pn_cm_v = pcm
let core_op_v = core_op
echo "replica_zero_v = $&replica_zero_v"
echo "dg3 = $&dg3"
echo "charge_gain = $&charge_gain"
echo "charge_offset_lsb = $&charge_offset_lsb"
echo "sig_mv_per_lsb = $&sig_mv_per_lsb"
echo "comp_offset_mv = $&comp_offset_mv"
echo "lsb_over_offset = $&lsb_over_offset"
echo "zero_shift_lsb = $&zero_shift_lsb"
echo "zero_inside = $&zero_inside"
echo "trend_errors = $&trend_errors"
echo "cmp_errors = $&cmp_errors"
echo "rac_slots = $&rac_slots"
echo "leak_slots = $&leak_slots"
echo "amp_gain = $&again"
echo "r_node_ohm = $&r_node_ohm"
echo "cf_pf = $&cf_pf"
echo "peak_swing_mv = $&peak_swing_mv"
echo "peak_swing_3sigma_mv = $&peak_swing_3sigma_mv"
echo "residual_3sigma_mv = $&residual_3sigma_mv"
echo "pn_cm_v = $&pn_cm_v"
echo "core_op_v = $&core_op_v"
echo "pn_gap_v = $&pn_gap_v"
echo "s_density = $&s_density"
echo "s_density_1ghz = $&s_density_1ghz"
echo "s_density_sense = $&s_density_sense"
echo "sigma_noise_lsb = $&sigma_noise_lsb"
echo "sigma_sense_lsb = $&sigma_sense_lsb"
echo "sigma_cp_lsb = $&sigma_cp_lsb"
echo "sigma_ktc_lsb = $&sigma_ktc_lsb"
echo "sigma_lsb = $&sigma_lsb"
* the same figure under the name calcode reads (python/baglin/sensenoise.py)
echo "noise_lsb = $&sigma_lsb"
echo "sigma_formula_lsb = $&sigma_formula_lsb"
echo "failed_measures = $&failed"
if failed > 0
  quit 1
end
.endc
.end
