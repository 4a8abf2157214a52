* step_gen
.subckt step_gen vbn step half phase pd ical ap an bp bn vdd vss
* junction areas: left 0, so the kit's MOS computes them from w and ng
*
* Step d = 2 R I_L, with I_L = 6 I0 (12 ladder fingers against Pd's 2)
* and I0 = dVgs / R0: a weak-inversion dVgs of two canceller-type devices
* (sg13_lv_nmos, L = 0.13 um, 5 um fingers, sources on vss) at the same
* current and drain voltage, one 8 times wider: dVgs = n.UT.ln 8. R0 is
* 7 of the ladder's unit resistors U (rppd 2/3 um), a segment R is one,
* so d = 12/7 ln 8 n.UT = 3.56 n.UT; the ladder fingers, at 0.15 V of
* Vsd, carry a few % less than Pd: d/n.UT 3.25 to 3.65 over the corners,
* 91 mV at ss_cold, 127 mV at ss_hot (0.40 of M1's 0.32 V of Vov).
*
* Feed from ical (Fa, Fb, Fk): 2.5 uA copies (a quarter of bias_gen's
* 16 um diode per um; 2 um long to hold the copies equal)
XFa xa ical vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XFb db ical vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XFk vk ical vdd vdd sg13_lv_pmos w=4u l=2u ng=1
* cascode gate vk = Vgs(Kk) + 2.5 uA x 36 kohm (rhigh): Ma and Mb sit at
* Vds = 0.12 V, equal, since Ka, Kb and Kk carry the same current; 2 um long,
* so Kb's larger Vds moves its Vgs by little (a 0.13 um device moves
* about 77 mV a volt of Vds)
XKk vk vk rk vss sg13_lv_nmos w=10u l=2u ng=1
XRk rk vss vss rhigh w=0.5u l=13u
* dVgs pair: Ma 16 fingers at 2.5 uA (0.03 uA/um, where the slope is
* flat within 0.3 % at every corner), Mb 128 fingers, 8 times wider
XMa da ga vss vss sg13_lv_nmos w=80u l=0.13u ng=16
XKa xa vk da vss sg13_lv_nmos w=10u l=2u ng=1
XMb db0 gb vss vss sg13_lv_nmos w=640u l=0.13u ng=128
XKb db vk db0 vss sg13_lv_nmos w=10u l=2u ng=1
* Ma's gate from a follower on its drain: the follower, not Ma, carries
* R0's current I0, so Ma keeps Fa's current exactly; its drain current
* is I0 itself, into Pd, the PMOS diode of every ladder finger. 0.4 pF on
* xa for this local loop's phase margin
XMo dp xa ga vss sg13_lv_nmos w=8u l=1u ng=1
XCxa xa vss cap_cmim w=16u l=16u
* Pd: two ladder fingers (32/1 um, weak to moderate inversion, so a
* finger's current moves little with Vsd near 0.15 V), 13 uA a finger
* at tt
XPd dp dp vdd vdd sg13_lv_pmos w=64u l=1u ng=2
* R0 = 7 U from ga down to gb; it carries I0, so gb = ga - I0 R0
XR0a ga r01 vss rppd w=2u l=3u
XR0b r01 r02 vss rppd w=2u l=3u
XR0c r02 r03 vss rppd w=2u l=3u
XR0d r03 r04 vss rppd w=2u l=3u
XR0e r04 r05 vss rppd w=2u l=3u
XR0f r05 r06 vss rppd w=2u l=3u
XR0g r06 gb vss rppd w=2u l=3u
* Loop: Mb's drain db drives Mf, whose current Mx copies into Me, which
* pulls I0 through R0 until Mb carries Fb's current: dVgs = I0 R0 with
* Ma and Mb at one current. Me's copy error only moves the loop's own
* levels, since the ladder copies I0 where the follower carries it. Fed
* from ical, the loop has no state without current: at I0 = 0, gb = ga
* and Mb would take 8 times Fb's current. 3.7 pF on db sets the loop's
* dominant pole below the one of R0 and Mb's gate (about 20 MHz); tied
* to vdd, so db rises with the supply and Mb, at 8 times Fb's current,
* pulls it down (to vss, db started low and Fb's 2.5 uA took 0.9 us)
XMf nx db vdd vdd sg13_lv_pmos w=64u l=1u ng=2
XCdb db vdd cap_cmim w=50u l=50u
* Mx, Me: 16/2 um fingers in weak inversion, so Me keeps saturation with
* gb down to 0.14 V (85 C)
XMx nx nx vss vss sg13_lv_nmos w=32u l=2u ng=2
XMe gb nx vss vss sg13_lv_nmos w=32u l=2u ng=2
*
* Ladder: t2 t1 vbn b1 b2, one U a segment, centred on vbn: A takes
* t2/b2 (+-d a side), B takes t1/b1 (+-d/2 a side)
XRt2 t2 t1 vss rppd w=2u l=3u
XRt1 t1 vbn vss rppd w=2u l=3u
XRb1 vbn b1 vss rppd w=2u l=3u
XRb2 b1 b2 vss rppd w=2u l=3u
* top halves: 6 fingers each, 74 uA a half at tt; Vsd 0.14 V at ss_hot
XPs1 s1 dp vdd vdd sg13_lv_pmos w=192u l=1u ng=6
XPs2 s2 dp vdd vdd sg13_lv_pmos w=192u l=1u ng=6
* Half: the second half goes through 4 U to vbn and the first through 2 U
* to t2, so each top drain stays at vbn + d in both states and the top
* halves (no room for a cascode at 1.08 V) keep their current; the
* bottom halves are cascoded. 24/0.13 um PMOS switches in 4 um fingers,
* like the replica's one: 11 mV at 74 uA, the same in both states
XQf1 s1 hu t2 vdd sg13_lv_pmos w=24u l=0.13u ng=6
XQh1 s1 hh h1 vdd sg13_lv_pmos w=24u l=0.13u ng=6
XRh1a h1 h1m vss rppd w=2u l=3u
XRh1b h1m t2 vss rppd w=2u l=3u
XQf2 s2 hu t2 vdd sg13_lv_pmos w=24u l=0.13u ng=6
XQh2 s2 hh h2 vdd sg13_lv_pmos w=24u l=0.13u ng=6
XRh2a h2 h2x vss rppd w=2u l=3u
XRh2b h2x h2y vss rppd w=2u l=3u
XRh2c h2y h2z vss rppd w=2u l=3u
XRh2d h2z vbn vss rppd w=2u l=3u
* bottom, the same way: the first half through 2 U to b2 and the second
* through 4 U to vbn in half, so the cascodes' drains stay at vbn - d.
* The steering is below the cascodes, where NMOS switches (gate 1.1 V
* above source) are strong: a PMOS at 0.6 V choked the sink, its |Vth|
* raised to 0.62 V by the well on vdd. A sink half (6 fingers of 8/2 um)
* feeds one of two cascodes (6 fingers of 8/1 um on vc) through a
* 12/0.13 um switch (2 um fingers, like the replica's one): 9 mV at
* 74 uA, the same in both states and in the replica
XNs1 q1 ng vss vss sg13_lv_nmos w=48u l=2u ng=6
XSw1f q1 fe q1f vss sg13_lv_nmos w=12u l=0.13u ng=6
XNc1f b2 vcm q1f vss sg13_lv_nmos w=48u l=1u ng=6
XSw1h q1 he q1h vss sg13_lv_nmos w=12u l=0.13u ng=6
XNc1h l1 vcm q1h vss sg13_lv_nmos w=48u l=1u ng=6
* the idle cascode's source to vdd (1/0.13 um), so it stops at once:
* left floating, it kept drawing from its tap for 30 ns
XPq1f q1f fe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPq1h q1h he vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPq2f q2f fe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPq2h q2h he vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRl1a b2 l1m vss rppd w=2u l=3u
XRl1b l1m l1 vss rppd w=2u l=3u
XNs2 q2 ng vss vss sg13_lv_nmos w=48u l=2u ng=6
XSw2f q2 fe q2f vss sg13_lv_nmos w=12u l=0.13u ng=6
XNc2f b2 vcm q2f vss sg13_lv_nmos w=48u l=1u ng=6
XSw2h q2 he q2h vss sg13_lv_nmos w=12u l=0.13u ng=6
XNc2h l2 vcm q2h vss sg13_lv_nmos w=48u l=1u ng=6
XRl2a vbn l2x vss rppd w=2u l=3u
XRl2b l2x l2y vss rppd w=2u l=3u
XRl2c l2y l2z vss rppd w=2u l=3u
XRl2d l2z l2 vss rppd w=2u l=3u
*
* Balance: a replica column of one finger (a twelfth) carries Pr's current
* through 24 U above and below its midpoint mr, so its nodes sit where
* the ladder's do; the amplifier holds mr on vbn by setting the sinks'
* reference, so a sink finger carries what a top finger carries at the
* top's own Vsd, and only mismatch flows into vbn
XPr sr dp vdd vdd sg13_lv_pmos w=32u l=1u ng=1
XQr sr vss tr vdd sg13_lv_pmos w=4u l=0.13u ng=1
XRrt tr mr vss rppd w=2u l=77.8u
XRrb mr br vss rppd w=2u l=77.8u
XNcr br vc qs vss sg13_lv_nmos w=8u l=1u ng=1
XSwr qr en qs vss sg13_lv_nmos w=2u l=0.13u ng=1
XNsr qr ng vss vss sg13_lv_nmos w=8u l=2u ng=1
* mr's cap (3.7 pF) makes it the loop's slow node (a smaller one, 1.9
* pF, left the loop ringing for 30 ns after a step); tied to vdd, so mr starts
* high and the sinks come up with the top (to vss, mr started low, the
* sinks stayed off and the start took 0.5 us more)
XCmr mr vdd cap_cmim w=50u l=50u
* Amplifier: an NMOS pair, each side into a PMOS diode of one ladder
* finger; Pt, two such fingers, copies the mr side into the sink
* reference. Its tail is a copy of Pc, a ladder finger like Pr, so at
* mr = vbn Pt already carries about Pr's current and the pair needs
* little input to trim it: mr sits within a few mV of vbn
XAp pa mr at vss sg13_lv_nmos w=8u l=1u ng=2
XAn pb vbf at vss sg13_lv_nmos w=8u l=1u ng=2
XLa pa pa vdd vdd sg13_lv_pmos w=32u l=1u ng=1
XLb pb pb vdd vdd sg13_lv_pmos w=32u l=1u ng=1
XPt vc pa vdd vdd sg13_lv_pmos w=64u l=1u ng=2
* the pair sees vbn through 100 kohm and 0.6 pF (60 ns): the ladder's
* switching spikes on vbn stay out of the sinks' reference
XRf vbn vbf vss rhigh w=0.5u l=37u
XCf vbf vss cap_cmim w=20u l=20u
* tail: Pc into a cascoded diode (Kt over Nt), copied by At under Ct, so
* At and Nt sit at one Vds; on vk, 16/2 um under 24/2 um; At 15/2 um,
* since Pc, at a larger Vsd than Pr, carries about 6 % more
XPc tc dp vdd vdd sg13_lv_pmos w=32u l=1u ng=1
XKt tc vk ut1 vss sg13_lv_nmos w=24u l=2u ng=1
XNt ut1 tc vss vss sg13_lv_nmos w=16u l=2u ng=1
XCt at vk ut2 vss sg13_lv_nmos w=24u l=2u ng=1
XAt ut2 tc vss vss sg13_lv_nmos w=15u l=2u ng=1
* sink reference: cascode diode over a sink finger, so every sink sits at
* the reference's Vds
XNcv vc vc ng vss sg13_lv_nmos w=8u l=1u ng=1
XNd ng ng vss vss sg13_lv_nmos w=8u l=2u ng=1
* the ladder's cascodes take vc through 20 kohm and 1 pF (20 ns): the
* switching kicks their gates through Cgs, and on vc itself each kick
* reached the sinks' gate ng through Ncv and left a 30 ns tail
XRvc vc vcm vss rhigh w=0.5u l=7.5u
XCvcm vcm vss cap_cmim w=26u l=26u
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
* hu = nand(en, hfb): low for the full ladder current; hh = nand(en,
* half): low for half. Strong pull-downs (4 um) and 1 um pull-ups turn
* the half switches on faster than off, so the top and bottom currents
* always have a path (make before break): a gap let the sinks' drains
* fall 0.2 V and kicked their cascode gate vc by 60 mV
XHup1 hu en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XHup2 hu hfb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XHun1 hu en hum vss sg13_lv_nmos w=4u l=0.13u ng=1
XHun2 hum hfb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XHhp1 hh en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XHhp2 hh half vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XHhn1 hh en hhm vss sg13_lv_nmos w=4u l=0.13u ng=1
XHhn2 hhm half vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* fe = not hu, he = not hh for the NMOS switches under the sinks'
* cascodes: 4 um pull-ups, 0.5 um pull-downs, on before off again
XFe1 fe hu vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XFe2 fe hu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XHe1 he hh vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XHe2 he hh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Output switch controls, break before make: the NAND pull-ups (2 um)
* and the inverters' pull-downs (2 um) turn gates off fast, the NAND
* pull-downs (0.5 um) and the inverters' pull-ups (0.5 um) turn them on
* slowly, so no two taps ever meet at an output (an overlap shorted t2 to
* b2 through the A outputs and moved vbn by 9 mV)
* zb = nand(en, stb): outputs at vbn; z its inverse
XZp1 zb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XZp2 zb stb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XZn1 zb en zm vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XZn2 zm stb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XZi1 z zb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XZi2 z zb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* ub = nand(en, step, phb): ap above an; u its inverse
XUp1 ub en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUp2 ub step vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUp3 ub phb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XUn1 ub en um1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUn2 um1 step um2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUn3 um2 phb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUi1 u ub vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XUi2 u ub vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* wb = nand(en, step, phase): an above ap; w its inverse
XWp1 wb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XWp2 wb step vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XWp3 wb phase vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XWn1 wb en wm1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XWn2 wm1 step wm2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XWn3 wm2 phase vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XWi1 w wb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XWi2 w wb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
*
* Output transmission gates, tap to output: PMOS for the top taps (up to
* 0.94 V at 1.08 V), NMOS for the bottom taps (down to 0.6 V at ff_cold)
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
*
* pd: ical is at vdd (bias_gen); db, the ladder's PMOS gate dp and the
* amplifier's diode to vdd, the NMOS mirror gates to vss, so nothing floats into
* conduction
XPdb db en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPdp dp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPpa pa en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNnx nx pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNng ng pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* outputs to vss in pd, so the replicas carry no current
XDap ap pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XDan an pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XDbp bp pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XDbn bn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
*
* estimated wire loads at 0.2 fF/um: outputs 50 um, taps and top drains
* 30 um, reference and mirror nodes 40 um, local nodes 20 to 30 um,
* controls 20 um
Cwap ap vss 10f
Cwan an vss 10f
Cwbp bp vss 10f
Cwbn bn vss 10f
Cwt2 t2 vss 6f
Cwt1 t1 vss 6f
Cwb1 b1 vss 6f
Cwb2 b2 vss 6f
Cws1 s1 vss 6f
Cws2 s2 vss 6f
Cwl1 l1 vss 6f
Cwl2 l2 vss 6f
Cwfe fe vss 4f
Cwhe he vss 4f
Cwga ga vss 8f
Cwxa xa vss 8f
Cwda da vss 4f
Cwdb0 db0 vss 4f
Cwq1 q1 vss 6f
Cwq2 q2 vss 6f
Cwq1f q1f vss 4f
Cwq1h q1h vss 4f
Cwq2f q2f vss 4f
Cwq2h q2h vss 4f
Cwh1 h1 vss 4f
Cwh2 h2 vss 4f
Cwsr sr vss 4f
Cwtr tr vss 4f
Cwbr br vss 4f
Cwqr qr vss 4f
Cwgb gb vss 8f
Cwdb db vss 8f
Cwdp dp vss 8f
Cwnx nx vss 8f
Cwvk vk vss 8f
Cwvc vc vss 8f
Cwvcm vcm vss 8f
Cwng ng vss 8f
Cwmr mr vss 8f
Cwpa pa vss 8f
Cwtc tc vss 8f
Cwhu hu vss 4f
Cwhh hh vss 4f
Cwz z vss 4f
Cwzb zb vss 4f
Cwu u vss 4f
Cwub ub vss 4f
Cww w vss 4f
Cwwb wb vss 4f
.ends step_gen
