* cal_replica
.subckt cal_replica gp gn op on vcas vcr pre pd vss
* junction areas left 0: the kit's MOS computes them from w and ng
* full scale (s = 1): lna_core finger for finger, no coils; s = 1 because
* replica against core (0.5 LSB at 3 sigma at s = 1/2) and sense noise
* (0.13 to 0.17 LSB at s = 1/2) miss their budgets at half scale; cost:
* Cp + Cg3 (about 5.3 pF) a gate on vcr during pre, 10.6 pF a replica
* M1 and M3 as 4 and 8 instances: the kit draws a length error (2 nm sigma) once an instance,
* whatever its fingers, and 2 nm moves M3's current by 5 % (1.9 mV of gate at tt), so a single
* instance gave each replica four times the core's mismatch, whose drawn fingers average it
XM1a1 xa gp sa vss sg13_lv_nmos w=12u l=0.13u ng=3
XM1a2 xa gp sa vss sg13_lv_nmos w=12u l=0.13u ng=3
XM1a3 xa gp sa vss sg13_lv_nmos w=12u l=0.13u ng=3
XM1a4 xa gp sa vss sg13_lv_nmos w=12u l=0.13u ng=3
XM1b1 xb gn sb vss sg13_lv_nmos w=12u l=0.13u ng=3
XM1b2 xb gn sb vss sg13_lv_nmos w=12u l=0.13u ng=3
XM1b3 xb gn sb vss sg13_lv_nmos w=12u l=0.13u ng=3
XM1b4 xb gn sb vss sg13_lv_nmos w=12u l=0.13u ng=3
XM2a op vcas xa vss sg13_lv_nmos w=112u l=0.13u ng=28
XM2b on vcas xb vss sg13_lv_nmos w=112u l=0.13u ng=28
XM3a1 op g3a vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3a2 op g3a vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3a3 op g3a vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3a4 op g3a vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3a5 op g3a vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3a6 op g3a vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3a7 op g3a vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3a8 op g3a vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3b1 on g3b vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3b2 on g3b vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3b3 on g3b vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3b4 on g3b vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3b5 on g3b vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3b6 on g3b vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3b7 on g3b vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XM3b8 on g3b vss vss sg13_lv_nmos w=50u l=0.13u ng=10
XCpa xb g3a cap_cmim w=52u l=52u
XCpb xa g3b cap_cmim w=52u l=52u
* source: the DC loss of the core's Ls coil, 1.15 ohm
XRsa sa vss vss rsil w=12u l=1.97u
XRsb sb vss vss rsil w=12u l=1.97u
* canceller gates on vcr during pre, then held on Cp (in place of Rb)
* 4/0.3 um: 1.2 kohm at ss_cold with vcr at 0.45 V (6 ns on Cp + Cg3,
* 5.3 pF), so vcr settles in the two clocks of pre; 1.2/0.13 um gave
* 12.6 kohm there (67 ns), the short device's threshold being raised.
* Cost: up to about 5 fC of channel charge, up to 1 mV on the gate (0.2 LSB),
* the same on all four gates, so it moves A and B together like vcr
XSpa vcr pre g3a vss sg13_lv_nmos w=4u l=0.3u ng=1
XSpb vcr pre g3b vss sg13_lv_nmos w=4u l=0.3u ng=1
* pd: main gates to vss as well as step_gen's, so no current can flow
XDga gp pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XDgb gn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* estimated wire loads at 0.2 fF/um: X 75 um, drains 100 um,
* canceller gates 50 um, sources 30 um
Cwxa xa vss 15f
Cwxb xb vss 15f
Cwop op vss 20f
Cwon on vss 20f
Cwga g3a vss 10f
Cwgb g3b vss 10f
Cwsa sa vss 6f
Cwsb sb vss 6f
.ends cal_replica
