* BAGLIN S-parameters: gain at 2.44 GHz and S11 over 2.40-2.48 GHz, every code
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=0 canc=1
.csparam vddc={vdd}
.include $ROOT/benches/hold.inc

* 100 ohm differential source and load
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp rfin_p 50
rsn sn rfin_n 50
rlp rfout_p 0 50
rln rfout_n 0 50

.control
let gain_worst = 0
let s11_worst = 0
let nan_codes = 0
let k = 0
* each code's bits on the controller pins by alter, not alterparam and reset: the netlist is not
* read again and each operating point starts from the last (about a fifth of the time)
let bit = vector(5)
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
  ac lin 17 2.40e9 2.48e9
  let zin = (v(rfin_p)-v(rfin_n))/(-i(vsp))
  let s11 = db((zin-100)/(zin+100))
  let g = db(2*(v(rfout_p)-v(rfout_n)))
  meas ac g_mid find g at=2.44e9
  meas ac s11_band max s11
  * worst values start from code 0's; a NaN compares false both ways
  if k = 0
    let gain_worst = g_mid
    let s11_worst = s11_band
  end
  if g_mid < gain_worst
    let gain_worst = g_mid
  end
  if s11_band > s11_worst
    let s11_worst = s11_band
  end
  if (g_mid < 1e3) = 0 | (g_mid > -1e3) = 0 | (s11_band < 1e3) = 0 | (s11_band > -1e3) = 0
    let nan_codes = nan_codes + 1
  end
  echo "code $&k: gain $&g_mid dB, s11 max $&s11_band dB"
  let k = k + 1
end
if nan_codes > 0
  echo "sparam: $&nan_codes codes gave no number"
  quit 1
end
echo "gain_db = $&gain_worst"
echo "s11_max_db = $&s11_worst"
.endc
.end
