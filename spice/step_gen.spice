* step_gen
.subckt step_gen vbn step half phase pd ical ap an bp bn vdd vss
* junction areas: left 0, so the kit's MOS computes them from w and ng
*
* PTAT current: Ma and Mb at 1:8 current density in weak inversion, so
* dVgs = n.UT.ln 8 falls across R0 and Mb carries n.UT.ln 8 / R0. Fed
* from ical (Pi), not self-biased, so no start-up; a fixed feed makes
* one stage only partly PTAT (Mb's current follows ln of the feed), so
* a second stage, fed with the first stage's current, takes it to i0,
* about 5 uA, within a few % of PTAT
* Pi: one quarter of bias_gen's 16 um ical diode, 5 uA
XPi na ical vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* Ma 8 um, Mb 8 x 8 um: 1 um long, below 0.1 uA a square
XMa na na vss vss sg13_lv_nmos w=8u l=1u ng=1
XMb n1 na nr vss sg13_lv_nmos w=64u l=1u ng=8
XR0 nr vss vss rppd w=1u l=58u
XP1 n1 n1 vdd vdd sg13_lv_pmos w=16u l=4u ng=1
* second stage, the same devices
XPm nc n1 vdd vdd sg13_lv_pmos w=16u l=4u ng=1
XMc nc nc vss vss sg13_lv_nmos w=8u l=1u ng=1
XMe nd nc ne vss sg13_lv_nmos w=64u l=1u ng=8
XRe ne vss vss rppd w=1u l=58u
* i0 into a PMOS diode of two 8/4 um fingers, like every mirror finger;
* 4 um long, as the halo-implanted short devices lose output resistance
XPd nd nd vdd vdd sg13_lv_pmos w=32u l=4u ng=2
*
* Ladder: t2 t1 vbn b1 b2, four equal rppd segments R, centred on vbn;
* R/R0 sets d = 2 m (R/R0) dVgs with m = 7 the ladder's share of i0.
* Balance: the top (Ps1, Ps2) and the sink's reference (Pr) are outputs
* of the one PMOS mirror on Pd, 16/4 um fingers. Pr feeds a stacked
* diode pair, Ncv over Nd, so the sinks' cascode gate vc sits one
* cascode Vgs above Nd's Vgs: every sink Ns then has Nd's Vds exactly,
* and Pr's drain at vc (0.75 to 0.85 V) sits near the top's drain, so
* Pr and Ps share Vsd as well. Only mismatch flows into vbn.
XRt2 t2 t1 vss rppd w=1u l=3.17u
XRt1 t1 vbn vss rppd w=1u l=3.17u
XRb1 vbn b1 vss rppd w=1u l=3.17u
XRb2 b1 b2 vss rppd w=1u l=3.17u
* top halves: 7 fingers, 17.5 uA each at tt; Vsd down to 0.2 V at ss_cold
XPs1 s1 nd vdd vdd sg13_lv_pmos w=112u l=4u ng=7
XPs2 s2 nd vdd vdd sg13_lv_pmos w=112u l=4u ng=7
XPr vc nd vdd vdd sg13_lv_pmos w=32u l=4u ng=2
* sink reference: cascode diode over the sink diode, 2 fingers each
XNcv vc vc ng vss sg13_lv_nmos w=4u l=1u ng=2
XNd ng ng vss vss sg13_lv_nmos w=2u l=2u ng=2
* bottom halves: 7 fingers each, under 7-finger cascodes on vc
XNs1 q1 ng vss vss sg13_lv_nmos w=7u l=2u ng=7
XNs2 q2 ng vss vss sg13_lv_nmos w=7u l=2u ng=7
XNc1 k1 vc q1 vss sg13_lv_nmos w=14u l=1u ng=7
XNc2 k2 vc q2 vss sg13_lv_nmos w=14u l=1u ng=7
*
* Half: the second halves are steered into vbn (in at the top, out at
* the bottom) instead of through the ladder, so the ladder current halves
* with every device kept on. First halves pass an always-on copy of the
* steering switch, so both halves see the same drop. PMOS switches: the
* ladder sits at 0.65 to 0.9 V, where a PMOS with its gate at 0 V is on
XQs1 s1 pd t2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XQs2 s2 hu t2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XQs2h s2 hh vbn vdd sg13_lv_pmos w=4u l=0.13u ng=1
XQk1 b2 pd k1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XQk2 b2 hu k2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XQk2h vbn hh k2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
*
* Controls from kit cells; en = not pd
XIpd1 en pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIpd2 en pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIst1 stb step vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIst2 stb step vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIph1 phb phase vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIph2 phb phase vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIhf1 hfb half vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIhf2 hfb half vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* hu = nand(en, hfb): low for the full ladder current
XHup1 hu en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XHup2 hu hfb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XHun1 hu en hum vss sg13_lv_nmos w=1u l=0.13u ng=1
XHun2 hum hfb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* hh = nand(en, half): low for half the current
XHhp1 hh en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XHhp2 hh half vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XHhn1 hh en hhm vss sg13_lv_nmos w=1u l=0.13u ng=1
XHhn2 hhm half vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* zb = nand(en, stb): outputs at vbn; z its inverse
XZp1 zb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XZp2 zb stb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XZn1 zb en zm vss sg13_lv_nmos w=1u l=0.13u ng=1
XZn2 zm stb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XZi1 z zb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XZi2 z zb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* ub = nand(en, step, phb): ap above an; u its inverse
XUp1 ub en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XUp2 ub step vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XUp3 ub phb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XUn1 ub en um1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XUn2 um1 step um2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XUn3 um2 phb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XUi1 u ub vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUi2 u ub vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* wb = nand(en, step, phase): an above ap; w its inverse
XWp1 wb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XWp2 wb step vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XWp3 wb phase vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XWn1 wb en wm1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XWn2 wm1 step wm2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XWn3 wm2 phase vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XWi1 w wb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XWi2 w wb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
*
* Output transmission gates, tap to output: PMOS for ss_cold (taps
* near 0.9 V at 1.08 V), NMOS for ff (taps near 0.65 V at 1.32 V)
XGap0p vbn zb ap vdd sg13_lv_pmos w=4u l=0.13u ng=1
XGap0n vbn z ap vss sg13_lv_nmos w=2u l=0.13u ng=1
XGap1p t2 ub ap vdd sg13_lv_pmos w=4u l=0.13u ng=1
XGap1n t2 u ap vss sg13_lv_nmos w=2u l=0.13u ng=1
XGap2p b2 wb ap vdd sg13_lv_pmos w=4u l=0.13u ng=1
XGap2n b2 w ap vss sg13_lv_nmos w=2u l=0.13u ng=1
XGan0p vbn zb an vdd sg13_lv_pmos w=4u l=0.13u ng=1
XGan0n vbn z an vss sg13_lv_nmos w=2u l=0.13u ng=1
XGan1p b2 ub an vdd sg13_lv_pmos w=4u l=0.13u ng=1
XGan1n b2 u an vss sg13_lv_nmos w=2u l=0.13u ng=1
XGan2p t2 wb an vdd sg13_lv_pmos w=4u l=0.13u ng=1
XGan2n t2 w an vss sg13_lv_nmos w=2u l=0.13u ng=1
XGbp0p vbn zb bp vdd sg13_lv_pmos w=4u l=0.13u ng=1
XGbp0n vbn z bp vss sg13_lv_nmos w=2u l=0.13u ng=1
XGbp1p t1 ub bp vdd sg13_lv_pmos w=4u l=0.13u ng=1
XGbp1n t1 u bp vss sg13_lv_nmos w=2u l=0.13u ng=1
XGbp2p b1 wb bp vdd sg13_lv_pmos w=4u l=0.13u ng=1
XGbp2n b1 w bp vss sg13_lv_nmos w=2u l=0.13u ng=1
XGbn0p vbn zb bn vdd sg13_lv_pmos w=4u l=0.13u ng=1
XGbn0n vbn z bn vss sg13_lv_nmos w=2u l=0.13u ng=1
XGbn1p b1 ub bn vdd sg13_lv_pmos w=4u l=0.13u ng=1
XGbn1n b1 u bn vss sg13_lv_nmos w=2u l=0.13u ng=1
XGbn2p t1 wb bn vdd sg13_lv_pmos w=4u l=0.13u ng=1
XGbn2n t1 w bn vss sg13_lv_nmos w=2u l=0.13u ng=1
* pd: the PMOS mirror gates to vdd. With ical at vdd the PTAT stages stop,
* but the diodes P1 and Pd floated down to about 0.9 V and the wide mirror
* outputs (Ps1, Ps2: 224 um in all) leaked 1 uA at tt
XP1n n1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPdn nd en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* outputs to vss in pd, so the replicas carry no current
XDap ap pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XDan an pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XDbp bp pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XDbn bn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* estimated wire loads (about 50 um of Metal2 a net)
Cwap ap vss 6f
Cwan an vss 6f
Cwbp bp vss 6f
Cwbn bn vss 6f
Ctng ng vss 2p
Ctvc vc vss 2p
Ctnd nd vdd 2p
Ctnn nd b2 150f
.ends step_gen
