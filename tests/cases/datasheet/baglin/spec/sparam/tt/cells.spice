* The cells of bench sparam
* lna_core, extracted by Magic
.subckt lna_core gp gn sp sn op on vcas vcb vss
.ends
* bias_gen
.subckt bias_gen iref pd vbn vcas istr ical vdd vss
.ends
