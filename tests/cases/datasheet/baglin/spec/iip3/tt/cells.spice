* The cells of bench iip3
* lna_core, extracted by Magic
.subckt lna_core gp gn sp sn op on vcas vcb vss
.ends
* coil
.subckt coil a b
.ends
