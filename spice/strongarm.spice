* strongarm
.subckt strongarm clk inp inn q qb vdd vss
* ad/as/pd/ps left 0: the kit's model computes them from w and ng
* tail: clk high evaluates, clk low leaves no path to vss;
* narrow (1 um; 2 um let the held output glitch at ss_cold with the 96 um
* pair), so the common mode falls slowly and
* the losing side stays high
XM0 s clk vss vss sg13_lv_nmos w=1u l=0.13u
* input pair: 192 um^2 a device (0.28 mV sigma each, 0.4 mV the pair) for
* 0.1 LSB at 3 sigma at about 13 mV an LSB; L = 2 um sheds the halo VT
XM1 dp inp s vss sg13_lv_nmos w=96u l=2u ng=24
XM2 dn inn s vss sg13_lv_nmos w=96u l=2u ng=24
* cross-coupled pair; a falls when inp > inn
* NMOS at 32/1 (4/0.2 gave 1.9 mV of offset, 16/0.5 about 0.9 mV)
XM3 a b dp vss sg13_lv_nmos w=32u l=1u ng=8
XM4 b a dn vss sg13_lv_nmos w=32u l=1u ng=8
XM5 a b vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
XM6 b a vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
* precharge with clk low, all four nodes
XM7 a clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XM8 b clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XM9 dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XM10 dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u
* inverters: a state-free load on a and b
XM11 sa a vdd vdd sg13_lv_pmos w=1u l=0.13u
XM12 sa a vss vss sg13_lv_nmos w=1u l=0.13u
XM13 sb b vdd vdd sg13_lv_pmos w=1u l=0.13u
XM14 sb b vss vss sg13_lv_nmos w=1u l=0.13u
* SR latch of two NORs: q = nor(sb, qb), qb = nor(sa, q)
XM15 m1 sb vdd vdd sg13_lv_pmos w=2u l=0.13u
XM16 q qb m1 vdd sg13_lv_pmos w=2u l=0.13u
XM17 q sb vss vss sg13_lv_nmos w=1u l=0.13u
XM18 q qb vss vss sg13_lv_nmos w=1u l=0.13u
XM19 m2 sa vdd vdd sg13_lv_pmos w=2u l=0.13u
XM20 qb q m2 vdd sg13_lv_pmos w=2u l=0.13u
XM21 qb sa vss vss sg13_lv_nmos w=1u l=0.13u
XM22 qb q vss vss sg13_lv_nmos w=1u l=0.13u
* estimated wire loads at 0.2 fF/um: 10 um internal,
* 15 um a and b, 20 um clk
Cw_s s vss 2f
Cw_dp dp vss 2f
Cw_dn dn vss 2f
Cw_a a vss 3f
Cw_b b vss 3f
Cw_q q vss 2f
Cw_qb qb vss 2f
Cw_sa sa vss 2f
Cw_sb sb vss 2f
Cw_clk clk vss 4f
Cw_inp inp vss 2f
Cw_inn inn vss 2f
.ends strongarm
