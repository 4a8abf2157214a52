* BAGLIN stability: differential two-port over 0.1-20 GHz, every code
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=0 canc=1 afwd=1 arev=0
.csparam vddc={vdd}
.include $ROOT/benches/hold.inc

* port 1 and port 2, 50 ohm a side, with 0 V current sensors
vs1p s1p 0 dc 0 ac {afwd/2}
vs1n s1n 0 dc 0 ac {-afwd/2}
r1p s1p t1p 50
r1n s1n t1n 50
vi1p t1p rfin_p 0
vi1n t1n rfin_n 0
vs2p s2p 0 dc 0 ac {arev/2}
vs2n s2n 0 dc 0 ac {-arev/2}
r2p s2p t2p 50
r2n s2n t2n 50
vi2p t2p rfout_p 0
vi2n t2n rfout_n 0

.control
* each code's bits on the controller pins and each port's drive by alter, not alterparam and
* reset: the netlist is not read again and each operating point starts from the last
let bit = vector(5)
let k = 0
while k < 32
  let bit[4] = floor(k/16)
  let bit[3] = floor(k/8) - 2*floor(k/16)
  let bit[2] = floor(k/4) - 2*floor(k/8)
  let bit[1] = floor(k/2) - 2*floor(k/4)
  let bit[0] = k - 2*floor(k/2)
  let lv = bit*vddc
  alter @vdc4[dc] = lv[4]
  alter @vdc3[dc] = lv[3]
  alter @vdc2[dc] = lv[2]
  alter @vdc1[dc] = lv[1]
  alter @vdc0[dc] = lv[0]
  alter @vs1p[acmag] = 0.5
  alter @vs1n[acmag] = -0.5
  alter @vs2p[acmag] = 0
  alter @vs2n[acmag] = 0
  ac dec 20 1e8 2e10
  let v1 = v(rfin_p)-v(rfin_n)
  let i1 = i(vi1p)
  let v2 = v(rfout_p)-v(rfout_n)
  let i2 = i(vi2p)
  wrdata stab_fwd_{$&k}.dat v1 i1 v2 i2
  alter @vs1p[acmag] = 0
  alter @vs1n[acmag] = 0
  alter @vs2p[acmag] = 0.5
  alter @vs2n[acmag] = -0.5
  ac dec 20 1e8 2e10
  let v1 = v(rfin_p)-v(rfin_n)
  let i1 = i(vi1p)
  let v2 = v(rfout_p)-v(rfout_n)
  let i2 = i(vi2p)
  wrdata stab_rev_{$&k}.dat v1 i1 v2 i2
  let k = k + 1
end
echo "stab_codes = 32"
.endc
.end
