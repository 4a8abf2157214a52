* The cells of bench sensestab
* bias_gen
.subckt bias_gen iref pd vbn vcas istr ical vdd vss
.ends
