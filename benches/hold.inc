* BAGLIN in hold: the analog top with the controller's pins at their hold levels
.include $ROOT/spice/lna.spice
.include $ROOT/spice/cal_sense.spice
.include $ROOT/spice/baglin_analog.spice
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)}

* supply and the 20 uA reference through a 10 Mohm source
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg

* controller pins in hold: pd, pre and done high, the code from .param code
vdc4 dcode4 0 {b4*vdd}
vdc3 dcode3 0 {b3*vdd}
vdc2 dcode2 0 {b2*vdd}
vdc1 dcode1 0 {b1*vdd}
vdc0 dcode0 0 {b0*vdd}
vdpre dpre 0 {vdd}
vdpd dpd 0 {vdd}
vddone ddone 0 {vdd}
vdstep dstep 0 0
vdhalf dhalf 0 0
vdphase dphase 0 0
vdchop dchop 0 0
vdstrobe dstrobe 0 0
xip rfin_p rfin_n rfout_p rfout_n iref done code4 code3 code2 code1 code0
+ cmp dcode4 dcode3 dcode2 dcode1 dcode0 dpre dstep dhalf dphase dchop dstrobe
+ dpd ddone vdd 0 baglin_analog
cdone done 0 20f
ccmp cmp 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f

* canceller biased off (canc = 0): vcb tied to vss
rcboff xip.vcb 0 {canc > 0.5 ? 1e12 : 1e-3}
