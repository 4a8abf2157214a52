* BAGLIN stability: differential two-port over 0.1-20 GHz, every code
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=0 canc=1 afwd=1 arev=0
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
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $k
  alterparam afwd = 1
  alterparam arev = 0
  reset
  ac dec 20 1e8 2e10
  let v1 = v(rfin_p)-v(rfin_n)
  let i1 = i(vi1p)
  let v2 = v(rfout_p)-v(rfout_n)
  let i2 = i(vi2p)
  wrdata stab_fwd_{$k}.dat v1 i1 v2 i2
  alterparam afwd = 0
  alterparam arev = 1
  reset
  ac dec 20 1e8 2e10
  let v1 = v(rfin_p)-v(rfin_n)
  let i1 = i(vi1p)
  let v2 = v(rfout_p)-v(rfout_n)
  let i2 = i(vi2p)
  wrdata stab_rev_{$k}.dat v1 i1 v2 i2
end
echo "stab_codes = 32"
.endc
.end
