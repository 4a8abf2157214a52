* cal_sense
.subckt cal_sense ap an bp bn vcas vcr vbn ical pre step chop strobe pd p n vdd vss
* junction areas left 0: the kit's MOS computes them from w and ng
* Plan v4. P (net ra_p: A's op, B's on) and N (ra_n: A's on, B's op) carry
* the replicas' drains. Three PMOS on each hold the standing current: the
* main copier (a mirror of ical, about 75 %), the absorber (on the
* common-mode loop, the rest and the step's even order) and the trim, whose
* gate on P is sampled in B by an amplifier that balances P against N.
* Together they leave P and N about 85 ohm of their own at tt, not the 0.2
* to 0.5 kohm the plan expected (a PMOS 0.16 V under vdd at 10 mA). The
* integrator's amplifier senses P and N directly and chops inside itself,
* so its offsets stay in P and N's frame, where the chopper removes them
* (an offset at the integrator's own input, behind the chopper, would send
* offset/85 ohm into the capacitors, about 0.2 mV an LSB). The integrating
* capacitors sit behind the chopper at P and N. step is unused here.
* States: S1 to S6 and A integrate (chopper closed); B (pre and not strobe)
* resets: chopper open, outputs shorted, trim sampled.
*
* replicas: A one unit, B two units, drains cross-wired
XA ap an ra_p ra_n vcas vcr pre pd vss cal_replica
XB1 bp bn ra_n ra_p vcas vcr pre pd vss cal_replica
XB2 bp bn ra_n ra_p vcas vcr pre pd vss cal_replica
*
* local logic: r = pre and not strobe and not pd (B: reset and trim),
* chp/chb the chopper's phases
XIp1 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIp2 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIr1 preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIr2 preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XNr1 r1 preb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XNr2 r2 strobe r1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XNr3 r pd r2 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XNr4 r preb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XNr5 r strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XNr6 r pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIb1 rb r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIb2 rb r vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIc1 chb chop vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XIc2 chb chop vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XIc3 chp chb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XIc4 chp chb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* rd: r delayed by four slow inverters (about 0.3 ns); the chopper is off
* while r or rd is high (mo = r or rd) and the reset shorts are on while
* both are (sh = r and rd), so the chopper opens before the shorts close and
* the shorts open before the chopper closes
XId1 rd1 r vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XId2 rd1 r vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XId3 rd2 rd1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XId4 rd2 rd1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XId5 rd3 rd2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XId6 rd3 rd2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XId7 rd rd3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XId8 rd rd3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* shb = nand(r, rd), sh = not shb
XIs1 shb r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIs2 shb rd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIs3 shb r sh1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XIs4 sh1 rd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XIs5 sh shb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XIs6 sh shb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XIs7 shc sh vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XIs8 shc sh vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* chopper gates (PMOS switches, on when low): ka = chop or r or rd (P to
* ga, N to gb), kb = not chop or r or rd (crossed); a NOR3 and a driver each
XKa1 kan1 chp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XKa2 kan2 r kan1 vdd sg13_lv_pmos w=6u l=0.13u ng=1
XKa3 kan rd kan2 vdd sg13_lv_pmos w=6u l=0.13u ng=1
XKa4 kan chp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XKa5 kan r vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XKa6 kan rd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XKa7 ka kan vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
XKa8 ka kan vss vss sg13_lv_nmos w=12u l=0.13u ng=2
XKb1 kbn1 chb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XKb2 kbn2 r kbn1 vdd sg13_lv_pmos w=6u l=0.13u ng=1
XKb3 kbn rd kbn2 vdd sg13_lv_pmos w=6u l=0.13u ng=1
XKb4 kbn chb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XKb5 kbn r vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XKb6 kbn rd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XKb7 kb kbn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
XKb8 kb kbn vss vss sg13_lv_nmos w=12u l=0.13u ng=2
*
* bias: nb, 20 uA a 4/1 um NMOS unit, from a PMOS copy of ical
XUb nb ical vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XNb nb nb vss vss sg13_lv_nmos w=4u l=1u ng=1
XNbo nb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
*
* P and N's level: vt = vdd less 20 uA (a copy of nb) in 6.6 kohm, 0.16 V
* under vdd at tt (the core's op sits 25 mV under vdd, rule 3 allows 0.15 V
* of gap); lower, the PMOS on P and N run into triode and R_P falls (98 ohm
* at 0.166 V, 69 ohm at 0.148 V of Vsd)
XRt vdd vt vss rppd w=1u l=25.4u
XNt vt nb vss vss sg13_lv_nmos w=4u l=1u ng=1
XCt vt vss cap_cmim w=20u l=20u
*
* main copiers: 7.5 mA each at tt against the replicas' 10.9 mA a node,
* mirrors of a 40 uA diode, so they follow ical as the replicas do; the
* rest (about 2.5 mA at every corner) is left to the absorbers. 6000/0.5 um:
* wide for a high output resistance at 0.16 V of Vsd (about 150 ohm)
XNgc vgc nb vss vss sg13_lv_nmos w=8u l=1u ng=2
XMgc vgc vgc vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4
XPgc vgc pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XCgc vgc vdd cap_cmim w=40u l=40u
XMcp ra_p vgc vdd vdd sg13_lv_pmos w=6000u l=0.5u ng=600
XMcn ra_n vgc vdd vdd sg13_lv_pmos w=6000u l=0.5u ng=600
*
* common-mode absorbers: the rest of the standing current and the step's
* even order (about 2 mA a node at full step), from the common-mode loop;
* 2000/0.5 um, 2.5 mA standing at 0.16 V of Vsd
XMap ra_p gcm vdd vdd sg13_lv_pmos w=2000u l=0.5u ng=200
XMan ra_n gcm vdd vdd sg13_lv_pmos w=2000u l=0.5u ng=200
* common-mode loop: 10 kohm each from P and N to pcm; NMOS pair pcm
* against vt, PMOS mirror, output gco; 1 kohm to the absorbers' gates
* (the probe point of sensestab). The pair 48/1 um in strong inversion and
* the mirror wide, so the mirror's drain stays above the pair's tail with
* the inputs 0.16 V under vdd (a 20/0.5 um pair sat in triode and the loop
* held P 57 mV high); 1.2 mA of tail for a crossover near 20 MHz (the
* absorbers' gates, about 18 pF, are its dominant pole)
XRc1 ra_p pcm vss rppd w=1u l=38u
XRc2 ra_n pcm vss rppd w=1u l=38u
XMq1 qd pcm qt vss sg13_lv_nmos w=48u l=1u ng=12
XMq2 gco vt qt vss sg13_lv_nmos w=48u l=1u ng=12
XMqt qt nb vss vss sg13_lv_nmos w=240u l=1u ng=60
XMql1 qd qd vdd vdd sg13_lv_pmos w=480u l=0.5u ng=48
XMql2 gco qd vdd vdd sg13_lv_pmos w=480u l=0.5u ng=48
XRqg gco gcm vss rppd w=1u l=3.85u
XPqg gco pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
*
* differential trim: PMOS of about 0.6 mA on P (gate tgp, sampled in B)
* and N (gate vtr, fixed), in strong inversion (Vov near 0.35 V): a low gm
* (about 4 mS) makes little of the charge that lands on the held gate, and
* the sampling amplifier's output reaches the gate at every corner (an NMOS
* trim's gate fell outside that range at ff_cold)
XNtr vtr nb vss vss sg13_lv_nmos w=4u l=1u ng=1
XMtr vtr vtr vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1
XPtr vtr pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMtp ra_p tgp vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10
XMtn ra_n vtr vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10
XPtg tgp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* hold capacitor on the trim's gate, 2 pF
XCtg tgp vdd cap_cmim w=37u l=37u
* sampling amplifier: a symmetric OTA, on in B only (tail switch on r); P
* against N; its output current reaches tgp through an NMOS switch on r
* (tgp sits 0.25 to 0.5 V, where an NMOS conducts well), which opens first
* as r falls. A mirror-loaded pair with its output on tgp leaked 0.5 uA and
* moved the trim by 0.3 mA in six slots; pulling its mirrors off at the
* rails moved tgp by 3 to 8 mV at the end of B (the two mirrors do not
* stop together). Pair 16/1 um, PMOS loads wide: their drains stay above
* the pair's tail; 60 uA a side, a loop crossover near 8 MHz, settled in B
* after a code change (which moves P and N together)
XMs1 sx1 ra_p st vss sg13_lv_nmos w=16u l=1u ng=4
XMs2 sx2 ra_n st vss sg13_lv_nmos w=16u l=1u ng=4
XMst st r sx vss sg13_lv_nmos w=8u l=0.13u ng=2
XMsx sx nb vss vss sg13_lv_nmos w=24u l=1u ng=6
* mirrors with low-voltage cascodes (gates on vcp and vcn): without them
* the output's drain, at the trim's gate level, and the diode's differed by
* up to 0.4 V and offset the amplifier by 4 to 5 mV at ss_hot and ff_cold
XMsl1 sx1c sx1 vdd vdd sg13_lv_pmos w=128u l=1u ng=16
XMsk1 sx1 vcp sx1c vdd sg13_lv_pmos w=32u l=0.2u ng=4
XMsl2 sx2c sx2 vdd vdd sg13_lv_pmos w=128u l=1u ng=16
XMsk2 sx2 vcp sx2c vdd sg13_lv_pmos w=32u l=0.2u ng=4
XMso1 so1c sx1 vdd vdd sg13_lv_pmos w=128u l=1u ng=16
XMsq1 so vcp so1c vdd sg13_lv_pmos w=32u l=0.2u ng=4
XMso2 so2c sx2 vdd vdd sg13_lv_pmos w=128u l=1u ng=16
XMsq2 sy vcp so2c vdd sg13_lv_pmos w=32u l=0.2u ng=4
XMsy syc sy vss vss sg13_lv_nmos w=16u l=2u ng=4
XMsj sy vcn syc vss sg13_lv_nmos w=32u l=0.2u ng=4
XMso3 so3c sy vss vss sg13_lv_nmos w=16u l=2u ng=4
XMsq3 so vcn so3c vss sg13_lv_nmos w=32u l=0.2u ng=4
XPs1 sx1 r vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XPs2 sx2 r vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XNs3 sy rb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XSs so r tgs vss sg13_lv_nmos w=4u l=0.13u ng=1
* 1 kohm to the trim's gate: the trim loop's probe point in sensestab
XRtg tgs tgp vss rppd w=1u l=3.85u
*
* integrator amplifier, two stages. Stage 1, a folded cascode with its
* pair on P and N, chops inside: switches at three low-impedance nodes (the
* pair's drains, the folding sources' drains, the sinks' drains) swap with
* the chopper at P and N, so the pair, the folding sources and the sinks
* stay in P and N's frame, where their offsets become constant currents
* that the chopper removes; stage 2's offset is divided by stage 1's gain.
* (A single stage reached a gain of 480 at this supply, R.A.C 13 slots;
* gain-boosting its cascodes left the boost amplifiers no headroom.)
* pair: 0.5 mA a side, 600/0.8 um, weak inversion (gm near 10 mS; its
* noise, divided by gm R_P, is small against P and N's own)
XMit it nb vss vss sg13_lv_nmos w=160u l=1u ng=20
XMia da ra_p it vss sg13_lv_nmos w=600u l=0.8u ng=60
XMib db ra_n it vss sg13_lv_nmos w=600u l=0.8u ng=60
* folding PMOS: 0.6 mA each, mirrors of a 40 uA diode, weak inversion so
* that 0.2 V of Vsd saturates them (420/0.5 um at 2 mA sat in triode)
XNfp vfp nb vss vss sg13_lv_nmos w=8u l=1u ng=2
XMfp vfp vfp vdd vdd sg13_lv_pmos w=100u l=1u ng=10
XPfp vfp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XCfp vfp vdd cap_cmim w=20u l=20u
XMfa ea vfp vdd vdd sg13_lv_pmos w=1400u l=1u ng=140
XMfb eb vfp vdd vdd sg13_lv_pmos w=1400u l=1u ng=140
* swaps at the fold nodes fa, fb (PMOS, near vdd - 0.2 V; in series with
* current sources, so their resistance, about 30 ohm, costs nothing)
XS1a da chp fa vdd sg13_lv_pmos w=60u l=0.13u ng=10
XS1b db chp fb vdd sg13_lv_pmos w=60u l=0.13u ng=10
XS1c da chb fb vdd sg13_lv_pmos w=60u l=0.13u ng=10
XS1d db chb fa vdd sg13_lv_pmos w=60u l=0.13u ng=10
XS2a ea chp fa vdd sg13_lv_pmos w=60u l=0.13u ng=10
XS2b eb chp fb vdd sg13_lv_pmos w=60u l=0.13u ng=10
XS2c ea chb fb vdd sg13_lv_pmos w=60u l=0.13u ng=10
XS2d eb chb fa vdd sg13_lv_pmos w=60u l=0.13u ng=10
* PMOS cascodes, 0.15 mA, gate vcp: vdd less 0.2 V less a cascode's Vgs, so
* the fold nodes sit near vdd - 0.2 V at every corner
XMca d1a vcp fa vdd sg13_lv_pmos w=100u l=1u ng=10
XMcb d1b vcp fb vdd sg13_lv_pmos w=100u l=1u ng=10
XRcq vdd cps vss rppd w=1u l=38u
XMcpd vcp vcp cps vdd sg13_lv_pmos w=13u l=1u ng=1
XMcpn vcp nb vss vss sg13_lv_nmos w=4u l=1u ng=1
XCcq vcp vss cap_cmim w=20u l=20u
* NMOS cascodes, gate vcn (0.12 V plus a cascode's Vgs: the sinks are in weak
* inversion and saturate at 0.1 V; d1a and d1b sit near 0.3 V)
XMda d1a vcn ta vss sg13_lv_nmos w=50u l=1u ng=5
XMdb d1b vcn tb vss sg13_lv_nmos w=50u l=1u ng=5
XRcn vcnr vss vss rppd w=1u l=23u
XMcnd vcn vcn vcnr vss sg13_lv_nmos w=6.7u l=1u ng=1
XUcn vcn ical vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XCcn vcn vss cap_cmim w=30u l=30u
* swaps at the sinks' drains (NMOS, near 0.12 V)
XS3a ta chb sa vss sg13_lv_nmos w=20u l=0.13u ng=4
XS3b tb chb sb vss sg13_lv_nmos w=20u l=0.13u ng=4
XS3c ta chp sb vss sg13_lv_nmos w=20u l=0.13u ng=4
XS3d tb chp sa vss sg13_lv_nmos w=20u l=0.13u ng=4
* sinks: gate ocg1, stage 1's output common mode (a diode in common mode:
* d1a and d1b sit one sink Vgs up, the level stage 2's NMOS want, since
* they run at the sinks' current density)
XMna sa ocg1 vss vss sg13_lv_nmos w=75u l=1u ng=8
XMnb sb ocg1 vss vss sg13_lv_nmos w=75u l=1u ng=8
XR1a d1a ocm1 vss rhigh w=0.5u l=368u
XR1b d1b ocm1 vss rhigh w=0.5u l=368u
XR1g ocm1 ocg1 vss rppd w=1u l=3.85u
* 1 pF across each sense resistor: 1 Mohm and the sinks' gates put a pole
* near 200 kHz in this loop, and it and the outputs' loop had no margin
XC1a d1a ocm1 cap_cmim w=26u l=26u
XC1b d1b ocm1 cap_cmim w=26u l=26u
* stage 2: NMOS common source, 0.85 mA a side (6.7 x the sinks at their
* density, gm near 13 mS for a second pole well above the loop's 46 MHz);
* p falls as P rises (chop low)
XM2a p d1b vss vss sg13_lv_nmos w=500u l=1u ng=50
XM2b n d1a vss vss sg13_lv_nmos w=500u l=1u ng=50
* PMOS loads: gate ocg2, the outputs' common mode (a diode in common mode,
* the outputs sit a PMOS Vgs under vdd)
XM2c p ocg2 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20
XM2d n ocg2 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20
XRoa p ocm vss rhigh w=0.5u l=147u
XRob n ocm vss rhigh w=0.5u l=147u
XRog ocm ocg2 vss rppd w=1u l=3.85u
XCoa p ocm cap_cmim w=26u l=26u
XCob n ocm cap_cmim w=26u l=26u
* Miller compensation: 4 pF with 100 ohm in series; the loop crosses near
* 46 MHz at tt (gm1/Cc times C/(C + C_P)), R.A.C near 480 slots
XCca d1b zca cap_cmim w=52u l=52u
XRza zca p vss rppd w=2u l=0.77u
XCcb d1a zcb cap_cmim w=52u l=52u
XRzb zcb n vss rppd w=2u l=0.77u
*
* chopper at P and N (PMOS: P and N sit near vdd): chop low, P to ga and N
* to gb; high, crossed; open in B, so that the reset's charge stays off P
* and N. In A it stays closed: the integrator holds p - n through the
* strobe by its loop (with the chopper open, stage 2 amplified what was left
* at its input and p - n moved 20 mV a ns). 400 um: 9 ohm at ss_cold, a
* pole near 1 GHz with the 15 pF
XKp1 ra_p ka ga vdd sg13_lv_pmos w=400u l=0.13u ng=50
XKn1 ra_n ka gb vdd sg13_lv_pmos w=400u l=0.13u ng=50
XKx1 ra_p kb gb vdd sg13_lv_pmos w=400u l=0.13u ng=50
XKx2 ra_n kb ga vdd sg13_lv_pmos w=400u l=0.13u ng=50
* integrating capacitors, 15 pF (101 um square): ga to p, gb to n, each
* through 20 ohm of rsil (a pole above 500 MHz): the probe points of the
* integrator's loop in sensestab
XCia ga cia cap_cmim w=101u l=101u
XCib gb cib cap_cmim w=101u l=101u
XRia p cia vss rsil w=2u l=5.7u
XRib n cib vss rsil w=2u l=5.7u
* reset in B: the outputs shorted, stage 1's too, and ga to gb, so that
* the capacitors' differential charge cancels between them (shorting the
* outputs alone pushed it into P and N, 3 pC at 0.15 V, which the trim
* then had to ride)
XSo1 p sh n vss sg13_lv_nmos w=20u l=0.13u ng=4
XSo2 p shc n vdd sg13_lv_pmos w=40u l=0.13u ng=8
XSg1 ga shc gb vdd sg13_lv_pmos w=40u l=0.13u ng=8
XSd1 d1a sh d1b vss sg13_lv_nmos w=10u l=0.13u ng=2
XSd2 d1a shc d1b vdd sg13_lv_pmos w=20u l=0.13u ng=4
*
* estimated wire loads at 0.2 fF/um
* P and N 300 um (three replicas, copiers, chopper)
Cwp ra_p vss 60f
Cwn ra_n vss 60f
* integrator nodes 100 um
Cwga ga vss 20f
Cwgb gb vss 20f
* outputs, at the integrating capacitors and on to the comparator, 250 um
Cwpo p vss 50f
Cwno n vss 50f
* amplifier internals 50 um
Cwfa fa vss 10f
Cwfb fb vss 10f
Cwsa sa vss 10f
Cwsb sb vss 10f
Cwda da vss 10f
Cwdb db vss 10f
Cwea ea vss 10f
Cweb eb vss 10f
Cwta ta vss 10f
Cwtb tb vss 10f
Cwd1a d1a vss 10f
Cwd1b d1b vss 10f
Cwit it vss 10f
* gates and bias nets 100 um
Cwgc vgc vss 20f
Cwcm gcm vss 20f
Cwtg tgp vss 20f
Cwvt vt vss 20f
Cwnb nb vss 20f
Cwcp vcp vss 20f
Cwcn vcn vss 20f
Cwfp vfp vss 20f
Cwocg ocg2 vss 20f
Cwocg1 ocg1 vss 20f
* chopper gate lines to the four 400 um switches, 150 um
Cwka ka vss 30f
Cwkb kb vss 30f
* local logic 30 um
Cwr r vss 6f
Cwr1 r1 vss 6f
Cwr2 r2 vss 6f
Cwrb rb vss 6f
Cwrd rd vss 6f
Cwrd1 rd1 vss 6f
Cwrd2 rd2 vss 6f
Cwrd3 rd3 vss 6f
Cwsh sh vss 6f
Cwsh1 sh1 vss 6f
Cwshb shb vss 6f
Cwshc shc vss 6f
Cwpreb preb vss 6f
Cwpdb pdb vss 6f
Cwchb chb vss 6f
Cwchp chp vss 6f
Cwkan kan vss 6f
Cwkan1 kan1 vss 6f
Cwkan2 kan2 vss 6f
Cwkbn kbn vss 6f
Cwkbn1 kbn1 vss 6f
Cwkbn2 kbn2 vss 6f
* common-mode loop: pcm 100 um (from P and N), the amplifier's nodes 30 um
Cwpcm pcm vss 20f
Cwgco gco vss 6f
Cwqd qd vss 6f
Cwqt qt vss 6f
* sampling amplifier 30 um, its switch to the probe 20 um
Cwso so vss 6f
Cwso1c so1c vss 6f
Cwso2c so2c vss 6f
Cwso3c so3c vss 6f
Cwst st vss 6f
Cwsx sx vss 6f
Cwsx1 sx1 vss 6f
Cwsx1c sx1c vss 6f
Cwsx2 sx2 vss 6f
Cwsx2c sx2c vss 6f
Cwsy sy vss 6f
Cwsyc syc vss 6f
Cwtgs tgs vss 4f
* probes to the integrating capacitors and Miller nodes 20 um
Cwcia cia vss 4f
Cwcib cib vss 4f
Cwzca zca vss 4f
Cwzcb zcb vss 4f
* sense midpoints and bias nodes 50 um
Cwocm ocm vss 10f
Cwocm1 ocm1 vss 10f
Cwcps cps vss 10f
Cwvcnr vcnr vss 10f
Cwvtr vtr vss 10f
.ends cal_sense
