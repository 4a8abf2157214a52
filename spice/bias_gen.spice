* bias_gen
.subckt bias_gen iref pd vbn vcas istr ical vdd vss
* junction areas: left 0, so the kit's MOS computes them from w and ng
* reference diode for the bench's 20 uA; 2 um long for matching
XMr iref iref vss vss sg13_lv_nmos w=4u l=2u ng=1
* PMOS reference: 20 uA
XMn1 pb iref vss vss sg13_lv_nmos w=4u l=2u ng=1
XMp1 pb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
* vbn: 15 x 20 uA into a copy of one M1 finger (4 um) under 1/12 of M2
* (9.33 um), so the copy's drain sits where M1's does and the core runs
* 12 x 300 uA, 3.6 mA a side; 1 um PMOS keep the copy within 1 % at ss
XMp20 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMp21 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMp22 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMp23 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMp24 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMp25 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMp26 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMp27 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMp28 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMp29 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMp210 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMp211 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMp212 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMp213 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMp214 vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMb1 xb vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMb2 vbn vcas xb vss sg13_lv_nmos w=9.33u l=0.13u ng=1
* vbn decoupler
XCbn vbn vss cap_cmim w=30u l=30u
* string current for canc_dac, 20 uA
XMp3 istr pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2
* ical: PMOS bias for the calibration blocks, pulled to vdd in pd
XMpd1 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMpd2 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMc1 ical iref nc vss sg13_lv_nmos w=4u l=2u ng=1
XMc2 nc pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMc3 ical ical vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XMc4 ical pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* cascode gate: vdd through about 11 kohm and 0.6 pF, which filter supply
* noise; the cascode gates draw no current
XRcas vdd vcas vss rppd w=0.5u l=20u
XCcas vcas vss cap_cmim w=20u l=20u
* estimated wire loads (100 um of Metal2 each)
Cwvbn vbn vss 10f
Cwpb pb vss 5f
Cwical ical vss 10f
.ends bias_gen
