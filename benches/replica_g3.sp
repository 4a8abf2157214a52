replica g3 in the sense's conditions against the core's g3 in the lna's
.include $ROOT/spice/cal_sense.spice
.include $ROOT/spice/lna.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* Where each g3 crosses zero, against the level on its canceller gates
* (vcr for the replica, vcb for the core), quasi-static as in
* python/baglin/coreg3.py: steps of alternating sign, 8 ns levels of 0,
* +-1 .. +-4 units of 20 mV differential from 200 ns on, each averaged over
* its last 3 ns, and g1, g3, g5 fitted to the odd parts (least-squares
* weights of python/baglin/g3fit.odd_fit, written below).
* Replica A of cal_sense, in its place: drains on its mirror cells,
* canceller gates on vcr through pre (high to 100 ns), then held on Cp; B at
* zero step. Its current is the channel current of M2 and M3 a side.
* The core: lna with its gates forced to vbn +- the steps, vcb forced (Rb
* and Cp as in hold), drains on Ld to vdd; its current is read in Ld.
* Both see the same level, so zero_gap_mv is the replicas' zero less the
* core's, on which canc_dac's vcr offset is set (spice/gen_canc_dac.py).
.param vcrp=0.35 vcbp=0.30
.csparam vddc={vdd}
.options method=gear reltol=1e-5 abstol=1e-13
Vdut vdd_dut 0 {vdd}
Iref vdd_dut iref 20u
Vpd pd 0 0
Xbias iref pd vbn vcas istr ical vdd_dut 0 bias_gen
Ristr istr 0 10k
Vpre pre 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vlo lo 0 0
Vst st 0 pwl(0 0 200n 0 201n 0 208n 0 209n 1 216n 1 217n -1 224n -1 225n 2 232n 2 233n -2 240n -2 241n 3 248n 3 249n -3 256n -3 257n 4 264n 4 265n -4 272n -4 273n 0 280n 0)
Bap apx 0 V = v(vbn) + 0.01*v(st)
Ban anx 0 V = v(vbn) - 0.01*v(st)
Rap apx ap 1k
Ran anx an 1k
Rbp vbn bp 1k
Rbn vbn bn 1k
Vvcr vcrs 0 {vcrp}
Rvcr vcrs vcr 1k
Xdut ap an bp bn vcas vcr vbn ical pre lo lo lo pd p n vdd_dut 0 cal_sense
* the core
Xlna rfp rfn rop ron vbn vcas vcbx vdd_dut 0 lna
Rsp rfp 0 50
Rsn rfn 0 50
Rlp rop 0 50
Rln ron 0 50
Vvcb vcbx 0 {vcbp}
Egp gpf 0 vol='v(vbn)+0.01*v(st)'
Egn gnf 0 vol='v(vbn)-0.01*v(st)'
Rhkgp gpf xlna.gp 1m
Rhkgn gnf xlna.gn 1m
.save v(st) v(xdut.ra_p) v(xdut.ra_n) v(xdut.xa.g3a) v(xdut.xa.xa) v(xlna.op) v(xlna.xcore.g3a) v(xlna.xcore.xa) v(vbn)
.save @n.xdut.xa.xm2a.nsg13_lv_nmos[ids] @n.xdut.xa.xm2b.nsg13_lv_nmos[ids]
.save @n.xdut.xa.xm3a.nsg13_lv_nmos[ids] @n.xdut.xa.xm3b.nsg13_lv_nmos[ids]
.save i(l.xlna.xldp.l1) i(l.xlna.xldn.l1)
.control
* least-squares weights of g1 and g3 on the odd parts at 1..4 units
* (python/baglin/g3fit.odd_fit on x = 20, 40, 60, 80 mV)
let w1 = vector(4)
let w1[0] = 33.5547785548
let w1[1] = 26.4452214452
let w1[2] = -16.0955710956
let w1[3] = 2.9603729604
let w3 = vector(4)
let w3[0] = -16717.6573426574
let w3[1] = -9324.0093240093
let w3[2] = 16644.8135198135
let w3[3] = -3642.1911421911
let lev = vector(13)
let g3r = 0*vector(13)
let g3c = 0*vector(13)
let g1r = 0*vector(13)
let g1c = 0*vector(13)
let failed = 0
let lo = -1
let k = 0
* pass 1: 0.24 to 0.45 V in 30 mV; pass 2: 10 mV steps over the core's
* bracket from pass 1, where both zeros are read
while k < 13
  if k < 8
    let v = 0.24 + 0.03*k
  else
    if k eq 8
      let j = 0
      while j < 7
        if g3c[j] < 0 & g3c[j+1] >= 0
          let lo = lev[j]
        end
        let j = j + 1
      end
      if lo < 0
        let failed = failed + 1
        let lo = 0.30
      end
    end
    let v = lo - 0.005 + 0.01*(k - 8)
  end
  let lev[k] = v
  alterparam vcrp = $&v
  alterparam vcbp = $&v
  reset
  tran 0.1n 280n
  let irep = @n.xdut.xa.xm2a.nsg13_lv_nmos[ids] + @n.xdut.xa.xm3a.nsg13_lv_nmos[ids] - @n.xdut.xa.xm2b.nsg13_lv_nmos[ids] - @n.xdut.xa.xm3b.nsg13_lv_nmos[ids]
  let icore = i(l.xlna.xldp.l1) - i(l.xlna.xldn.l1)
  let mr = vector(9)
  let mc = vector(9)
  let n = 1
  while n < 9
    let te = 200n + (n + 1)*8n
    let ts = te - 3n
    let a1 = -1
    let a2 = -1
    meas tran a1 avg irep from=$&ts to=$&te
    meas tran a2 avg icore from=$&ts to=$&te
    if a1 = -1 | a2 = -1
      let failed = failed + 1
    end
    let mr[n] = a1
    let mc[n] = a2
    let n = n + 1
  end
  let q = 0
  while q < 4
    let o1 = (mr[2*q+1] - mr[2*q+2])/2
    let o2 = (mc[2*q+1] - mc[2*q+2])/2
    let g3r[k] = g3r[k] + w3[q]*o1
    let g3c[k] = g3c[k] + w3[q]*o2
    let g1r[k] = g1r[k] + w1[q]*o1
    let g1c[k] = g1c[k] + w1[q]*o2
    let q = q + 1
  end
  if k eq 8
    let dr = -1
    let dc = -1
    let gr = -1
    meas tran dr find v(xdut.ra_p) at=199n
    meas tran dc find v(xlna.op) at=199n
    meas tran gr find v(xdut.xa.g3a) at=199n
    if dr = -1 | dc = -1 | gr = -1
      let failed = failed + 1
    end
    set dr_s = $&dr
    set dc_s = $&dc
    let gofs = (gr - v)*1e3
    set gofs_s = $&gofs
  end
  let gr3 = g3r[k]*1e3
  let gc3 = g3c[k]*1e3
  echo "level $&v: g3 replica $&gr3 core $&gc3 mA/V3"
  let k = k + 1
end
* zeros by linear interpolation in pass 2
let zr = -1
let zc = -1
let k = 8
while k < 12
  if g3r[k] < 0 & g3r[k+1] >= 0
    let zr = lev[k] + (lev[k+1] - lev[k])*(-g3r[k])/(g3r[k+1] - g3r[k])
  end
  if g3c[k] < 0 & g3c[k+1] >= 0
    let zc = lev[k] + (lev[k+1] - lev[k])*(-g3c[k])/(g3c[k+1] - g3c[k])
  end
  let k = k + 1
end
if zr < 0 | zc < 0
  let failed = failed + 1
end
let gap = (zr - zc)*1e3
* A/V3 a volt is mA/V3 a mV
let slope = (g3c[10] - g3c[9])/(lev[10] - lev[9])
echo "replica_zero_v = $&zr"
echo "core_zero_v = $&zc"
echo "zero_gap_mv = $&gap"
echo "core_g3_slope_ma_v3_per_mv = $&slope"
echo "replica_drain_v = $dr_s"
echo "core_drain_v = $dc_s"
echo "held_gate_offset_mv = $gofs_s"
echo "failed_measures = $&failed"
if failed > 0
  quit 1
end
.endc
.end
