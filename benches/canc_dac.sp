canc_dac codes and settling

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param itest=0 ramp=0 steps=1
.csparam vddc={vdd}

.options method=gear reltol=1e-4 rshunt=1e12
* supplies: constant, or (ramp = 1) from 0 V to vdd in 500 ns, for the start-up
Vdut vdd_dut 0 pwl(0 {vdd*(1-ramp)} 500n {vdd})
Vaux vdd_aux 0 pwl(0 {vdd*(1-ramp)} 500n {vdd})
Vload vdd_load 0 pwl(0 {vdd*(1-ramp)} 500n {vdd})
* bias from bias_gen on the load supply; istr sourced into the DAC through a
* 0 V sensor, so the DAC's current is its supply's plus istr
iref vdd_load iref 20u
Vpdb pdin 0 0
Xbias iref pd vbn vcas istrb ical vdd_load 0 bias_gen
Vistr istrb istr 0
* code bits from kit cells, true and complement; transient codes
* 16, 24 (100 ns), 16 (400 ns), 15 (700 ns), 16 (1000 ns): two 8-code
* steps and two 1-code steps on which every bit changes
* DC sources Vd<j> set the codes of the operating points (the PWLs are 0
* there) and code 16 under the transient's PWLs
Vd4 b4 b4x 0
Vb4 b4x 0 pwl(0 0 700n 0 700.1n {-steps*vdd} 1000n {-steps*vdd} 1000.1n 0)
Vd3 b3 b3x 0
Vb3 b3x 0 pwl(0 0 100n 0 100.1n {steps*vdd} 400n {steps*vdd} 400.1n 0 700n 0 700.1n {steps*vdd} 1000n {steps*vdd} 1000.1n 0)
Vd2 b2 b2x 0
Vb2 b2x 0 pwl(0 0 700n 0 700.1n {steps*vdd} 1000n {steps*vdd} 1000.1n 0)
Vd1 b1 b1x 0
Vb1 b1x 0 pwl(0 0 700n 0 700.1n {steps*vdd} 1000n {steps*vdd} 1000.1n 0)
Vd0 b0 b0x 0
Vb0 b0x 0 pwl(0 0 700n 0 700.1n {steps*vdd} 1000n {steps*vdd} 1000.1n 0)
Xt4 c4 b4 vdd_aux 0 sg13g2_buf_1
Xt3 c3 b3 vdd_aux 0 sg13g2_buf_1
Xt2 c2 b2 vdd_aux 0 sg13g2_buf_1
Xt1 c1 b1 vdd_aux 0 sg13g2_buf_1
Xt0 c0 b0 vdd_aux 0 sg13g2_buf_1
Xf4 c4b b4 vdd_aux 0 sg13g2_inv_1
Xf3 c3b b3 vdd_aux 0 sg13g2_inv_1
Xf2 c2b b2 vdd_aux 0 sg13g2_inv_1
Xf1 c1b b1 vdd_aux 0 sg13g2_inv_1
Xf0 c0b b0 vdd_aux 0 sg13g2_inv_1
Xdac c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b istr vcb vcr vdd_dut 0 canc_dac
* loads: vcr on the three replica units' canceller gates (A one unit, B two)
* behind their pre switches, vcb on lna_core's Rb; pre high and pd low as
* during the calibration
Vpre prein 0 {vdd}
Xpre pre prein vdd_aux 0 sg13g2_buf_1
Xpd pd pdin vdd_aux 0 sg13g2_buf_1
XrepA vbn vbn vdd_load vdd_load vcas vcr pre pd 0 cal_replica
XrepB1 vbn vbn vdd_load vdd_load vcas vcr pre pd 0 cal_replica
XrepB2 vbn vbn vdd_load vdd_load vcas vcr pre pd 0 cal_replica
Xcore vbn vbn 0 0 vdd_load vdd_load vcas vcb 0 lna_core
* test currents out of both outputs
Itb vcb 0 {itest}
Itr vcr 0 {itest}

.control
* kept in the const plot, across the runs' plots
let vcbk = vector(32)
let vcrk = vector(32)
let k = 0
let bit = 0
let bv = 0
let lsb = 0
let dsteps = vector(31)
let dnl = 0
let offs = 0
let v0 = 0
let v31 = 0
let rb = 0
let rr = 0
let j = 0
let settle = 0
let qlsb = 0
let rbmax = 0
let rrmax = 0
let failed = 0
let vf = 0
let ts = 0
let idac = 0
let ihold = 0
* pass 1: every code's output voltages and the current at code 16
* pass 2: 1 uA out of each output, switch path resistance from its level
foreach pass 1 2
  if $pass = 2
    alterparam itest = 1u
    reset
  end
  let k = 0
  while k < 32
    let j = 0
    foreach src vd0 vd1 vd2 vd3 vd4
      let bit = floor(k/2^j) - 2*floor(k/2^(j+1))
      let bv = bit*vddc
      alter $src dc=$&bv
      let j = j + 1
    end
    op
    * a failed operating point leaves no v(vcb): okop stays 0
    let okop = 0
    let okop = v(vcb)*0 + 1
    if okop = 0
      let failed = failed + 1
    end
    if $pass = 1
      let vcbk[k] = v(vcb)
      let vcrk[k] = v(vcr)
      if k = 16
        let idac = -i(Vdut)*1e6
        let ihold = idac + i(Vistr)*1e6
      end
    else
      let rb = (vcbk[k] - v(vcb))/1u
      let rr = (vcrk[k] - v(vcr))/1u
      if k = 0
        let rbmax = rb
        let rrmax = rr
      end
      if rb > rbmax
        let rbmax = rb
      end
      if rr > rrmax
        let rrmax = rr
      end
    end
    let k = k + 1
  end
end
let lsb = (vcbk[31] - vcbk[0])/31
let k = 0
while k < 31
  let dsteps[k] = (vcbk[k+1] - vcbk[k])/lsb - 1
  let k = k + 1
end
let dnl = vecmax(abs(dsteps))
let offs = mean(vcbk - vcrk)/lsb
* settling: the last time replica B2's canceller gate is off its final value
* by more than a quarter LSB, after each code change
let qlsb = lsb/4
alterparam itest = 0
reset
foreach src vd0 vd1 vd2 vd3
  alter $src dc=0
end
alter vd4 dc=$&vddc
tran 0.1n 1300n
foreach t0 100n 400n 700n 1000n
  let tf = $t0 + 295n
  let vf = -1
  meas tran vf find v(xrepb2.g3a) at=$&tf
  let verr = abs(v(xrepb2.g3a) - vf)
  let ts = -1
  meas tran ts when verr=$&qlsb cross=last from=$t0 to=$&tf
  if vf < 0 | ts < 0
    let failed = failed + 1
  else
    let ts = ts - $t0
    echo "step at $t0: settled after $&ts s"
    if ts > settle
      let settle = ts
    end
  end
end
* start-up: the supplies ramp from 0 V (every node at rest) to vdd at 500 ns
* with code 16 held; the time from then until vcb stays within a quarter
* LSB of code 16's level
alterparam ramp = 1
alterparam steps = 0
reset
alter vd4 dc=$&vddc
tran 1n 2000n
let vend = -1
meas tran vend find v(vcb) at=1990n
let serr = abs(v(vcb) - vcbk[16])
let tstart = -1
meas tran tstart when serr=$&qlsb cross=last from=500n to=1990n
let sterr = 0
let startup = 0
if vend < 0 | tstart < 0
  let failed = failed + 1
else
  let sterr = abs(vend - vcbk[16])/lsb
  let startup = (tstart - 500n)*1e9
  if sterr > 0.25
    let failed = failed + 1
  end
end
let lsb = lsb*1e3
let rbmax = rbmax/1e3
let rrmax = rrmax/1e3
let settle = settle*1e9
let v0 = vcbk[0]
let v31 = vcbk[31]
let k = 0
while k < 32
  let vb = vcbk[k]
  let vr = vcrk[k]
  echo "code $&k: vcb $&vb vcr $&vr"
  let k = k + 1
end
echo "lsb_mv = $&lsb"
echo "dnl_max_lsb = $&dnl"
echo "vcb_code0 = $&v0"
echo "vcb_code31 = $&v31"
echo "vcr_offset_lsb = $&offs"
echo "vcb_r_out_max_kohm = $&rbmax"
echo "vcr_r_out_max_kohm = $&rrmax"
echo "replica_gate_settle_ns = $&settle"
echo "startup_ns = $&startup"
echo "startup_err_lsb = $&sterr"
echo "i_dac_ua = $&idac"
echo "i_hold_ua = $&ihold"
echo "failed_measures = $&failed"
.endc
.end
