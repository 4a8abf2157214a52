* lna_core: power gain at 2.44 GHz, ideal bias, the lna's coils and capacitors
.include $ROOT/spice/coil.spice
.include $ROOT/spice/lna.spice

* ideal bias: vbn set for 3.6 mA a side, vcas at vdd as bias_gen holds it
vdd vdd 0 {vdd}
vbn vbn 0 0.6
vcas vcas vdd 0
vcb vcb 0 0.3

* 100 ohm differential source and load
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp rfin_p 50
rsn sn rfin_n 50
rlp rfout_p 0 50
rln rfout_n 0 50
xlna rfin_p rfin_n rfout_p rfout_n vbn vcas vcb vdd 0 lna

.control
* main pair current from Ls, canceller current from Ld minus Ls
let i1_set = 3.6e-3
let i3_set = vector(4)
let i3_set[0] = 10e-6
let i3_set[1] = 38e-6
let i3_set[2] = 150e-6
let i3_set[3] = 300e-6
let vb = 0
let vc = 0
let i1 = 0
let i3 = 0
let lo = 0
let hi = 0
let gain_worst = 0
let k = 0

* vbn by bisection, canceller off
alter vcb dc = 0
let lo = 0.3
let hi = 1.0
let n = 0
while n < 24
  let vb = (lo + hi)/2
  alter vbn dc = $&vb
  op
  let i1 = i(l.xlna.xlsp.l1)
  if i1 gt i1_set
    let hi = vb
  else
    let lo = vb
  end
  destroy all
  let n = n + 1
end
echo "vbn $&vb V for $&i1 A a side"
alter vbn dc = $&vb

while k < 4
  let lo = 0
  let hi = 1.2
  let n = 0
  while n < 24
    let vc = (lo + hi)/2
    alter vcb dc = $&vc
    op
    let i3 = i(l.xlna.xldp.l1) - i(l.xlna.xlsp.l1)
    if i3 gt i3_set[k]
      let hi = vc
    else
      let lo = vc
    end
    destroy all
    let n = n + 1
  end
  alter vcb dc = $&vc
  ac lin 3 2.43e9 2.45e9
  let g = db(2*(v(rfout_p)-v(rfout_n)))
  meas ac g_mid find g at=2.44e9
  if k eq 0
    let gain_worst = g_mid
  end
  if g_mid lt gain_worst
    let gain_worst = g_mid
  end
  echo "canceller $&i3 A (vcb $&vc V): gain $&g_mid dB"
  destroy all
  let k = k + 1
end
echo "gain_db = $&gain_worst"
.endc
.end
