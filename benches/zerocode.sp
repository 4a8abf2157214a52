the core's g3 zero on canc_dac's codes
.include $ROOT/spice/lna.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* The core's quasi-static g3 (python/baglin/coreg3.py) with vcb from
* canc_dac at the code: the lna's gates forced to vbn +- steps of
* alternating sign, 8 ns levels of 0, +-1 .. +-4 units of 20 mV
* differential from 20 ns on, each averaged over its last 3 ns; g3 from the
* odd parts by the least-squares weights of g3fit.odd_fit (written below).
* The current is read in the load coils Ld. Codes 0, 4, .., 28 and 31 give
* the sign pattern, which must change sign once, from negative to positive;
* a bisection inside that bracket finds the two codes around the zero, and
* the zero code is interpolated between them.
.csparam vddc={vdd}
.options method=gear reltol=1e-5 abstol=1e-13
Vdut vdd_dut 0 {vdd}
Vaux vdd_aux 0 {vdd}
Iref vdd_dut iref 20u
Vpd pd 0 0
Xbias iref pd vbn vcas istr ical vdd_dut 0 bias_gen
* code bits from kit cells, true and complement, set by Vd<j>
Vd4 b4 0 0
Vd3 b3 0 0
Vd2 b2 0 0
Vd1 b1 0 0
Vd0 b0 0 0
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
* the core: lna with its source and load resistors, vcb from the DAC
Xlna rfp rfn rop ron vbn vcas vcb vdd_dut 0 lna
Rsp rfp 0 50
Rsn rfn 0 50
Rlp rop 0 50
Rln ron 0 50
Vst st 0 pwl(0 0 20n 0 21n 0 28n 0 29n 1 36n 1 37n -1 44n -1 45n 2 52n 2 53n -2 60n -2 61n 3 68n 3 69n -3 76n -3 77n 4 84n 4 85n -4 92n -4)
Egp gpf 0 vol='v(vbn)+0.01*v(st)'
Egn gnf 0 vol='v(vbn)-0.01*v(st)'
Rhkgp gpf xlna.gp 1m
Rhkgn gnf xlna.gn 1m
.save v(st) v(vcb) i(l.xlna.xldp.l1) i(l.xlna.xldn.l1)
.control
* least-squares weights of g3 on the odd parts at 1..4 units
* (python/baglin/g3fit.odd_fit on x = 20, 40, 60, 80 mV)
let w3 = vector(4)
let w3[0] = -16717.6573426574
let w3[1] = -9324.0093240093
let w3[2] = 16644.8135198135
let w3[3] = -3642.1911421911
* g3 (A/V3) and vcb at each code measured; 1 where measured
let g3k = vector(32)*0
let vcbk = vector(32)*0
let done = vector(32)*0
let failed = 0
let coarse = vector(9)
let coarse[0] = 0
let coarse[1] = 4
let coarse[2] = 8
let coarse[3] = 12
let coarse[4] = 16
let coarse[5] = 20
let coarse[6] = 24
let coarse[7] = 28
let coarse[8] = 31
let nrun = 0
let lo = -1
let hi = -1
let changes = 0
* pass 0: the coarse codes; then bisection while the bracket is wider than 1
let idx = 0
let phase = 0
let code = 0
while phase < 2
  if phase = 0
    let code = coarse[idx]
  else
    let code = floor((lo + hi)/2)
  end
  * set the code
  let j = 0
  foreach src vd0 vd1 vd2 vd3 vd4
    let bit = floor(code/2^j) - 2*floor(code/2^(j+1))
    let bv = bit*vddc
    alter $src dc=$&bv
    let j = j + 1
  end
  tran 0.1n 92n
  let icore = i(l.xlna.xldp.l1) - i(l.xlna.xldn.l1)
  let g3 = 0
  let q = 0
  while q < 4
    let te1 = 20n + (2*q + 2)*8n
    let ts1 = te1 - 3n
    let te2 = te1 + 8n
    let ts2 = te2 - 3n
    let a1 = 1
    let a2 = 1
    meas tran a1 avg icore from=$&ts1 to=$&te1
    meas tran a2 avg icore from=$&ts2 to=$&te2
    if a1 = 1 | a2 = 1
      let failed = failed + 1
    end
    let g3 = g3 + w3[q]*(a1 - a2)/2
    let q = q + 1
  end
  let vnow = -1
  meas tran vnow find v(vcb) at=10n
  if vnow < 0
    let failed = failed + 1
  end
  let g3k[code] = g3
  let vcbk[code] = vnow
  let done[code] = 1
  let nrun = nrun + 1
  let g3m = g3*1e3
  echo "code $&code: vcb $&vnow V, g3 $&g3m mA/V3"
  destroy all
  if phase = 0
    let idx = idx + 1
    if idx = 9
      * the sign pattern over the coarse codes
      let n = 0
      while n < 8
        let ca = coarse[n]
        let cb = coarse[n+1]
        if (g3k[ca] < 0) & (g3k[cb] >= 0)
          let changes = changes + 1
          let lo = ca
          let hi = cb
        end
        if (g3k[ca] >= 0) & (g3k[cb] < 0)
          let changes = changes + 1
        end
        let n = n + 1
      end
      let phase = 1
      if changes <> 1
        let phase = 2
      end
    end
  else
    if g3k[code] < 0
      let lo = code
    else
      let hi = code
    end
  end
  if (phase = 1) & ((hi - lo) <= 1)
    let phase = 2
  end
end
let zero = -1
let zvcb = -1
if changes = 1
  let zero = lo + (hi - lo)*(-g3k[lo])/(g3k[hi] - g3k[lo])
  let zvcb = vcbk[lo] + (vcbk[hi] - vcbk[lo])*(zero - lo)/(hi - lo)
else
  let failed = failed + 1
end
let g0 = g3k[0]*1e3
let g16 = g3k[16]*1e3
let g31 = g3k[31]*1e3
let lsb = (vcbk[31] - vcbk[0])/31*1e3
echo "zero_code = $&zero"
echo "zero_vcb_v = $&zvcb"
echo "sign_changes = $&changes"
echo "g3_code0_ma_v3 = $&g0"
* the untrimmed code's residual g3, before the calibration trims it
echo "g3_code16_ma_v3 = $&g16"
echo "g3_code31_ma_v3 = $&g31"
echo "lsb_mv = $&lsb"
echo "runs = $&nrun"
echo "failed_measures = $&failed"
.endc
.end
