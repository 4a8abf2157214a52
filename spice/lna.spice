* lna
.subckt lna rfin_p rfin_n rfout_p rfout_n vbn vcas vcb vdd vss
* input coupling: 60 um square, about 5.4 pF, kept out of the match
XCinp rfin_p ap cap_cmim w=60u l=60u
XCinn rfin_n an cap_cmim w=60u l=60u
* gate coils: 11.5 nH with Ls and Cgs + Cex resonate near 2.44 GHz
XLgp ap gp coil l=11.5n
XLgn an gn coil l=11.5n
* gate bias: about 22 kohm of rhigh, far above the 50 ohm match
XRgp vbn gp vss rhigh w=0.5u l=8u
XRgn vbn gn vss rhigh w=0.5u l=8u
* extra gate-source capacitance, about 0.26 pF: Qin near 1.8, which buys
* back the gain that the drawn core's output wiring (about 110 fF a side)
* takes; S11 stays under -12 dB at every corner (extracted core)
XCexp gp sp cap_cmim w=13u l=13u
XCexn gn sn cap_cmim w=13u l=13u
* source degeneration: wT Ls plus the coils' loss near 50 ohm a side
XLsp sp vss coil l=0.65n
XLsn sn vss coil l=0.65n
* load tanks: 4.2 nH against about 1 pF a side (extracted core, Cout) puts
* the peak a little above 2.44 GHz at tt, so the slow corners, where the
* wcs capacitors pull it low, keep their gain
XLdp vdd op coil l=4.2n
XLdn vdd on coil l=4.2n
* output coupling: 16 um square (about 0.39 pF) in series with the 50 ohm
* load looks like about 600 ohm across each tank half, near the Q = 10
* coil's own 640 ohm
XCop op rfout_p cap_cmim w=16u l=16u
XCon on rfout_n cap_cmim w=16u l=16u
* cascode gate and supply decoupling, about 2.4 and 5.4 pF
XCdcas vcas vss cap_cmim w=40u l=40u
XCddd vdd vss cap_cmim w=60u l=60u
Xcore gp gn sp sn op on vcas vcb vss lna_core
* estimated wire loads at 0.2 fF/um outside the drawn core: pads to Cin
* 100 um, Cin to Lg 50 um, Lg to the core 100 um, the core to Ls 100 um,
* drains to Ld and Cout 150 um, Cout to the pads 100 um, bias lines 200 um
Cwrip rfin_p vss 20f
Cwrin rfin_n vss 20f
Cwap ap vss 10f
Cwan an vss 10f
Cwgp gp vss 20f
Cwgn gn vss 20f
Cwsp sp vss 20f
Cwsn sn vss 20f
Cwop op vss 30f
Cwon on vss 30f
Cwrop rfout_p vss 20f
Cwron rfout_n vss 20f
Cwvbn vbn vss 40f
Cwvcas vcas vss 40f
Cwvcb vcb vss 40f
.ends lna
