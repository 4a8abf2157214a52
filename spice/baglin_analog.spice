* baglin_analog
.subckt baglin_analog rfin_p rfin_n rfout_p rfout_n iref done code4 code3 code2
+ code1 code0 cmp dcode4 dcode3 dcode2 dcode1 dcode0 dpre dstep dhalf dphase
+ dchop dstrobe dpd ddone vdd vss
* code bits: a buffer for the true and an inverter for the complement, two
* kit cells a bit, simulated as transistors
XBc4 c4 dcode4 vdd vss sg13g2_buf_1
XBc3 c3 dcode3 vdd vss sg13g2_buf_1
XBc2 c2 dcode2 vdd vss sg13g2_buf_1
XBc1 c1 dcode1 vdd vss sg13g2_buf_1
XBc0 c0 dcode0 vdd vss sg13g2_buf_1
XIc4 c4b dcode4 vdd vss sg13g2_inv_1
XIc3 c3b dcode3 vdd vss sg13g2_inv_1
XIc2 c2b dcode2 vdd vss sg13g2_inv_1
XIc1 c1b dcode1 vdd vss sg13g2_inv_1
XIc0 c0b dcode0 vdd vss sg13g2_inv_1
* calibration controls, one buffer each
XBpre pre dpre vdd vss sg13g2_buf_1
XBstep step dstep vdd vss sg13g2_buf_1
XBhalf half dhalf vdd vss sg13g2_buf_1
XBphase phase dphase vdd vss sg13g2_buf_1
XBchop chop dchop vdd vss sg13g2_buf_1
XBstrobe strobe dstrobe vdd vss sg13g2_buf_1
XBpd pd dpd vdd vss sg13g2_buf_1
* IP outputs: done and the code drive pads, so buf_2
XOdone done ddone vdd vss sg13g2_buf_2
XOc4 code4 c4 vdd vss sg13g2_buf_2
XOc3 code3 c3 vdd vss sg13g2_buf_2
XOc2 code2 c2 vdd vss sg13g2_buf_2
XOc1 code1 c1 vdd vss sg13g2_buf_2
XOc0 code0 c0 vdd vss sg13g2_buf_2
* RF path
Xlna rfin_p rfin_n rfout_p rfout_n vbn vcas vcb vdd vss lna
Xbias iref pd vbn vcas istr ical vdd vss bias_gen
Xdac c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b istr vcb vcr vdd vss canc_dac
* calibration path
Xstep vbn step half phase pd ical ap an bp bn vdd vss step_gen
Xsense ap an bp bn vcas vcr vbn ical pre step chop strobe pd p n vdd vss cal_sense
Xcmp strobe p n q qb vdd vss strongarm
XBcmp cmp q vdd vss sg13g2_buf_1
* estimated wire loads at 0.2 fF/um: control lines 150 um from the
* controller's edge to their blocks, code lines 200 um to the DAC's decoders,
* bias lines 300 um, step lines 200 um, sense outputs 50 um, iref 100 um
Cwpre pre vss 30f
Cwstep step vss 30f
Cwhalf half vss 30f
Cwphase phase vss 30f
Cwchop chop vss 30f
Cwstrobe strobe vss 30f
Cwpd pd vss 30f
Cwc4 c4 vss 40f
Cwc3 c3 vss 40f
Cwc2 c2 vss 40f
Cwc1 c1 vss 40f
Cwc0 c0 vss 40f
Cwc4b c4b vss 40f
Cwc3b c3b vss 40f
Cwc2b c2b vss 40f
Cwc1b c1b vss 40f
Cwc0b c0b vss 40f
Cwistr istr vss 60f
Cwical ical vss 60f
Cwvcr vcr vss 60f
Cwap ap vss 40f
Cwan an vss 40f
Cwbp bp vss 40f
Cwbn bn vss 40f
Cwp p vss 10f
Cwn n vss 10f
Cwq q vss 10f
Cwqb qb vss 10f
Cwiref iref vss 20f
.ends baglin_analog
