* lna_core
.subckt lna_core gp gn sp sn op on vcas vcb vss
* junction areas left 0: the kit's MOS computes them from w and ng
* no estimated wire loads: the block is drawn (layout/lna_core.py) and
* simulated from its extracted netlist, about 110 fF a side on op and on
* main pair: 3.6 mA a side at gm/Id near 6 (tt), where this kit's g3 is
* negative; 12 fingers of 4 um
XM1a xa gp sp vss sg13_lv_nmos w=48u l=0.13u ng=12
XM1b xb gn sn vss sg13_lv_nmos w=48u l=0.13u ng=12
* cascodes: 112 um (2.3 times M1) keep Vgs near 0.68 V, so X sits at 0.39 V
* and M1 out of triode at ss, 1.08 V, 85 C; 28 fingers of 4 um
XM2a op vcas xa vss sg13_lv_nmos w=112u l=0.13u ng=28
XM2b on vcas xb vss sg13_lv_nmos w=112u l=0.13u ng=28
* canceller: weak inversion (gm/Id near 28 at 38 uA), g3 > 0; gate driven
* from the opposite drain; 80 fingers of 5 um
XM3a op g3a vss vss sg13_lv_nmos w=400u l=0.13u ng=80
XM3b on g3b vss vss sg13_lv_nmos w=400u l=0.13u ng=80
* Cp: 52 um square, about 4 pF, three times M3's gate capacitance
XCpa xb g3a cap_cmim w=52u l=52u
XCpb xa g3b cap_cmim w=52u l=52u
* Rb: about 270 kohm, so Rb Cp (1 us) sits far below the 5 MHz tone spacing
XRba vcb g3a vss rhigh w=0.5u l=100u
XRbb vcb g3b vss rhigh w=0.5u l=100u
.ends lna_core
