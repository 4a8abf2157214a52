* cal_sense
.subckt cal_sense ap an bp bn vcas vcr vbn ical pre step chop strobe pd p n vdd vss
* junction areas left 0: the kit's MOS computes them from w and ng
* vbn: step_gen centres ap..bn on it; step: the replicas carry the step
* only while it is high, so the integrator needs no switch of its own
* (it integrates whenever it is not reset; the comparator decides at the
* strobe's rising edge)
*
* replicas A and B at full scale
XA ap an ra_p ra_n vcas vcr pre pd vss cal_replica
XB bp bn rb_p rb_n vcas vcr pre pd vss cal_replica
*
* local logic: r = pre and not strobe and not pd (reset and auto-zero)
XIp1 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIp2 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIr1 preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIr2 preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* r = nor(preb, strobe, pd): three series PMOS, three parallel NMOS
XNr1 r1 preb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XNr2 r2 strobe r1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XNr3 r pd r2 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XNr4 r preb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XNr5 r strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XNr6 r pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* rb and the chopper's two phases, each driven by an inverter of its own
XIb1 rb r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIb2 rb r vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIb3 rr rb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIb4 rr rb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIc1 chb chop vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIc2 chb chop vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIc3 chp chb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIc4 chp chb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
*
* bias: nb from a 20 uA PMOS copy of ical (4u/1u NMOS = 20 uA a unit)
XUb nb ical vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XNb nb nb vss vss sg13_lv_nmos w=4u l=1u ng=1
* sink cascode gate: a diode and 25 kohm on 20 uA, about 0.85 V, so the
* sink devices keep 0.3 V across them
XUc vcn ical vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XRvc vcn vcd vss rppd w=0.5u l=48u
XNvc vcd vcd vss vss sg13_lv_nmos w=4u l=1u ng=1
XCvc vcn vss cap_cmim w=26u l=26u
* vref: integrator common mode and reset level, 0.6 vdd (16 and 24 kohm
* rhigh), off in pd; 2 pF keeps the reset's charge off it. Not half of
* vdd: at 0.5 vdd (0.54 V at ss_cold) the NMOS pairs fed from vref-level
* gates left their tails in triode and both CM loops lost their gain
XPv vt pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XRv1 vt vref vss rhigh w=1u l=11.8u
XRv2 vref vss vss rhigh w=1u l=17.6u
XCv vref vss cap_cmim w=37u l=37u
*
* mirror cells, identical: a level-shifted diode puts the replica drain
* near vdd - 0.3 V; two outputs of a quarter of the diode (80 to 20
* fingers), cascoded, whose cascode gate hangs on the replica drain
* through a 1:8 copy of a cascode, so each output's Vsd follows the diode.
* Cascodes 0.3 um long (0.13 um in the first draft): at 0.13 um each
* output gave 7 kohm and P and N 1.9 kohm in all at tt; 0.3 um raises the
* cascodes' gm/gds from 10 to 25 (18 kohm an output). The integrator's
* mid-band loop gain, 2 pi GBW R_P C_f, is still only a few at tt
* cell ap: output 1 to P, output 2 to nt (the sinks' reference, below)
XMdap ra_p gap vdd vdd sg13_lv_pmos w=400u l=0.13u ng=80
XSlap ra_p pd lap vdd sg13_lv_pmos w=8u l=0.13u ng=2
XRlap lap gap vss rppd w=2u l=4.5u
XMlap gap nb vss vss sg13_lv_nmos w=40u l=1u ng=4
XPuap gap pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMrap cap cap ra_p vdd sg13_lv_pmos w=100u l=0.3u ng=20
XMkap cap nb vss vss sg13_lv_nmos w=22u l=1u ng=1
XMoap1 kap1 gap vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20
XMqap1 p_ cap kap1 vdd sg13_lv_pmos w=200u l=0.3u ng=40
XMoap2 kap2 gap vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20
XMqap2 nt cap kap2 vdd sg13_lv_pmos w=200u l=0.3u ng=40
* cell an: output 1 to N, output 2 to nt
XMdan ra_n gan vdd vdd sg13_lv_pmos w=400u l=0.13u ng=80
XSlan ra_n pd lan vdd sg13_lv_pmos w=8u l=0.13u ng=2
XRlan lan gan vss rppd w=2u l=4.5u
XMlan gan nb vss vss sg13_lv_nmos w=40u l=1u ng=4
XPuan gan pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMran can can ra_n vdd sg13_lv_pmos w=100u l=0.3u ng=20
XMkan can nb vss vss sg13_lv_nmos w=22u l=1u ng=1
XMoan1 kan1 gan vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20
XMqan1 n_ can kan1 vdd sg13_lv_pmos w=200u l=0.3u ng=40
XMoan2 kan2 gan vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20
XMqan2 nt can kan2 vdd sg13_lv_pmos w=200u l=0.3u ng=40
* cell bp: both outputs to N (B mirrored x2)
XMdbp rb_p gbp vdd vdd sg13_lv_pmos w=400u l=0.13u ng=80
XSlbp rb_p pd lbp vdd sg13_lv_pmos w=8u l=0.13u ng=2
XRlbp lbp gbp vss rppd w=2u l=4.5u
XMlbp gbp nb vss vss sg13_lv_nmos w=40u l=1u ng=4
XPubp gbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMrbp cbp cbp rb_p vdd sg13_lv_pmos w=100u l=0.3u ng=20
XMkbp cbp nb vss vss sg13_lv_nmos w=22u l=1u ng=1
XMobp1 kbp1 gbp vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20
XMqbp1 n_ cbp kbp1 vdd sg13_lv_pmos w=200u l=0.3u ng=40
XMobp2 kbp2 gbp vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20
XMqbp2 n_ cbp kbp2 vdd sg13_lv_pmos w=200u l=0.3u ng=40
* cell bn: both outputs to P
XMdbn rb_n gbn vdd vdd sg13_lv_pmos w=400u l=0.13u ng=80
XSlbn rb_n pd lbn vdd sg13_lv_pmos w=8u l=0.13u ng=2
XRlbn lbn gbn vss rppd w=2u l=4.5u
XMlbn gbn nb vss vss sg13_lv_nmos w=40u l=1u ng=4
XPubn gbn pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMrbn cbn cbn rb_n vdd sg13_lv_pmos w=100u l=0.3u ng=20
XMkbn cbn nb vss vss sg13_lv_nmos w=22u l=1u ng=1
XMobn1 kbn1 gbn vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20
XMqbn1 p_ cbn kbn1 vdd sg13_lv_pmos w=200u l=0.3u ng=40
XMobn2 kbn2 gbn vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20
XMqbn2 p_ cbn kbn2 vdd sg13_lv_pmos w=200u l=0.3u ng=40
*
* sinks on P and N (p_, n_): each node carries one A output and two B
* outputs, 3 a (a = a quarter of a replica side, 0.9 mA at tt, 2.4 at
* ff_cold). The tracking part mirrors A's second outputs (a_p + a_n, the
* same cells, so it follows the replicas over corners and takes the step's
* even part with them) at 1.42 x, about 2.84 a of the 3 a; the common-mode
* part takes the rest, about 0.2 mA at tt and 0.4 at ff_cold. A first
* draft fed a fixed 2.4 mA from ical and left the loop 0.6 to 1.2 mA to
* find across corners: its gain then had to be high
* (static error = missing current / loop transconductance), and its margin
* fell to 16 deg at ss_cold; at 1.6 mA of range P and N railed at ff_cold.
* In pd the cells carry nothing, so neither do the sinks.
* diode under a cascode on vcn, as the sinks are, so it sees their Vds
* (a bare diode at 0.47 V against sinks at 0.3 V gave 1.25 x at ff_cold)
XNtc nt vcn ntc vss sg13_lv_nmos w=350u l=0.3u ng=70
XNtd ntc nt vss vss sg13_lv_nmos w=240u l=0.5u ng=40
XMfp sp nt vss vss sg13_lv_nmos w=340u l=0.5u ng=68
XMfn sn nt vss vss sg13_lv_nmos w=340u l=0.5u ng=68
* in strong inversion (Vov near 0.3 V): a low gm for its current keeps
* the loop's crossover down
XMgp sp ncg vss vss sg13_lv_nmos w=10u l=0.5u ng=2
XMgn sn ncg vss vss sg13_lv_nmos w=10u l=0.5u ng=2
* cascodes 0.3 um long for the output resistance (see the mirror cells)
XMcp p_ vcn sp vss sg13_lv_nmos w=480u l=0.3u ng=96
XMcn n_ vcn sn vss sg13_lv_nmos w=480u l=0.3u ng=96
* sink common-mode loop: holds the mean of P and N (the integrator's input
* side) at vref; 0 to 0.6 mA a side (0.3 at balance) for the 0.3 a left
* by the tracking part, its mismatch and the step's common mode. A first
* draft (30 uA standing, +-40 uA) railed at tt: the mirrors put 2.8 to
* 3.3 mA on each of P and N, the sinks took at most 2.9, and P and N
* rose to 0.8 V with every loop out of regulation.
* The 2 x 100 kohm sense sits between two virtual grounds, so it carries
* only the amplifier's offset (nA)
XRia p_ icm vss rhigh w=0.5u l=37u
XRib n_ icm vss rhigh w=0.5u l=37u
* 0.5 pF across each sense resistor: without them 50 kohm and the pair's
* gate (about 0.3 pF) put a pole near 9 MHz in the loop (margin 88 deg at
* tt with them, 60 without); with them the divider is flat to within a few
* degrees
XCza p_ icm cap_cmim w=18u l=18u
XCzb n_ icm cap_cmim w=18u l=18u
* one-sided OTA: Me1's current, mirrored by Mf1/Mf2, is all the 1:10
* diode gets (0 to 60 uA, 30 at balance); Me2's drain goes to vdd. A
* diode-loaded output under Me2's drain (the first draft) left Me2 with
* 0.08 V across it, in triode, since ncm sits one NMOS Vgs up and the
* pair's sources one Vgs below vref
XNgd ncm ncm vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* 1 kohm to the sinks' gates (pole near 400 MHz): the sink loop's probe point
XRcg ncm ncg vss rppd w=1u l=3.85u
* pair wide, in weak inversion, so its tails keep their Vds with the gates
* at vref; long, for a low gm against the diode's pole; 60 uA tail
* split tail, 6 kohm between the sources: cuts the loop gain by 2.5 with no
* DC drop, so the tails keep their headroom (undegenerated, the loop's
* crossover sat near 145 MHz at ss_cold among poles of 50 to 200 MHz: 22 deg)
XMe1 e1 icm et1 vss sg13_lv_nmos w=24u l=1u ng=6
XMe2 vdd vref et2 vss sg13_lv_nmos w=24u l=1u ng=6
XRde et1 et2 vss rppd w=1u l=23u
XMet1 et1 nb vss vss sg13_lv_nmos w=6u l=1u ng=2
XMet2 et2 nb vss vss sg13_lv_nmos w=6u l=1u ng=2
XMf1 e1 e1 vdd vdd sg13_lv_pmos w=12u l=1u ng=3
XMf2 ncm e1 vdd vdd sg13_lv_pmos w=12u l=1u ng=3
* output common-mode loop: holds the outputs' mean at the inputs' mean
* (so it agrees with the sink loop in reset, where they are joined);
* steers stage 2's NMOS through a 1:8 diode: Mo1's current, 0 to 40 uA
* (20 at balance), mirrored into it; one-sided for the same reason
XRsa p ocm vss rhigh w=0.5u l=37u
XRsb n ocm vss rhigh w=0.5u l=37u
XNod n7 n7 vss vss sg13_lv_nmos w=4u l=1u ng=1
* 1 kohm to stage 2's NMOS gates: the output loop's probe point
XRog n7 n7g vss rppd w=1u l=3.85u
* pair 16/1 um, in weak inversion: at 8/1 um the loop's gain in reset
* (where ocm and icm are joined through the reset switches) was just
* under 1 at ff_cold and it had no crossover to measure
XMo1 o1 ocm ot vss sg13_lv_nmos w=16u l=1u ng=4
XMo2 vdd icm ot vss sg13_lv_nmos w=16u l=1u ng=4
XMot ot nb vss vss sg13_lv_nmos w=8u l=1u ng=2
XMg1 o1 o1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMg2 n7 o1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
*
* chopper at the virtual ground: chop low P to ga, N to gb; high, swapped
XKp1 p_ chb ga vss sg13_lv_nmos w=8u l=0.13u ng=2
XKp2 p_ chp ga vdd sg13_lv_pmos w=16u l=0.13u ng=4
XKn1 n_ chb gb vss sg13_lv_nmos w=8u l=0.13u ng=2
XKn2 n_ chp gb vdd sg13_lv_pmos w=16u l=0.13u ng=4
XKx1 p_ chp gb vss sg13_lv_nmos w=8u l=0.13u ng=2
XKx2 p_ chb gb vdd sg13_lv_pmos w=16u l=0.13u ng=4
XKx3 n_ chp ga vss sg13_lv_nmos w=8u l=0.13u ng=2
XKx4 n_ chb ga vdd sg13_lv_pmos w=16u l=0.13u ng=4
*
* integrator amplifier, two stages; ga -> p non-inverting
* stage 1: NMOS pair at 20 uA a side in weak inversion; PMOS loads whose
* gates sit on the mid-point of 50 kohm across the outputs (a diode in
* common mode, 50 kohm differentially)
XMt t1 nb vss vss sg13_lv_nmos w=8u l=1u ng=2
XM1a d1a gia t1 vss sg13_lv_nmos w=24u l=0.3u ng=4
XM1b d1b gib t1 vss sg13_lv_nmos w=24u l=0.3u ng=4
* gate resistors, 1 kohm (pole near 3 GHz with the gate): the probe points
* of the differential loop in sensestab
XRga ga gia vss rppd w=1u l=3.85u
XRgb gb gib vss rppd w=1u l=3.85u
XM3a d1a x1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XM3b d1b x1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XR1a d1a x1 vss rhigh w=0.5u l=18.4u
XR1b d1b x1 vss rhigh w=0.5u l=18.4u
* stage 2: PMOS 8 x stage 1's load (160 uA), NMOS sinks on the output
* common-mode loop
XM6a p d1a vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
XM6b n d1b vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
XM7a p n7g vss vss sg13_lv_nmos w=32u l=1u ng=4
XM7b n n7g vss vss sg13_lv_nmos w=32u l=1u ng=4
* Miller compensation: 2 pF with 1 kohm in series (zero in the left half)
XCca d1a za cap_cmim w=37u l=37u
XRza za p vss rppd w=1u l=3.85u
XCcb d1b zb cap_cmim w=37u l=37u
XRzb zb n vss rppd w=1u l=3.85u
*
* integrating capacitors, 2 pF (37 um square): ga to n, gb to p; 2 pF
* holds the 3 sigma first-slot residual within 0.3 V a side; their output plates
* sit on vref during reset and on the outputs while integrating, so the
* reset stores the amplifier's offset and the outputs start equal
XCfa gb fa cap_cmim w=37u l=37u
XCfb ga fb cap_cmim w=37u l=37u
XSoa1 fa rb p vss sg13_lv_nmos w=8u l=0.13u ng=2
XSoa2 fa r p vdd sg13_lv_pmos w=16u l=0.13u ng=4
XSob1 fb rb n vss sg13_lv_nmos w=8u l=0.13u ng=2
XSob2 fb r n vdd sg13_lv_pmos w=16u l=0.13u ng=4
XSva1 fa rr vref vss sg13_lv_nmos w=2u l=0.13u ng=1
XSva2 fa rb vref vdd sg13_lv_pmos w=4u l=0.13u ng=1
XSvb1 fb rr vref vss sg13_lv_nmos w=2u l=0.13u ng=1
XSvb2 fb rb vref vdd sg13_lv_pmos w=4u l=0.13u ng=1
* reset: unity feedback, p to gb and n to ga
XSra1 p rr gb vss sg13_lv_nmos w=4u l=0.13u ng=1
XSra2 p rb gb vdd sg13_lv_pmos w=8u l=0.13u ng=2
XSrb1 n rr ga vss sg13_lv_nmos w=4u l=0.13u ng=1
XSrb2 n rb ga vdd sg13_lv_pmos w=8u l=0.13u ng=2
* outputs: g3 > 0 gives p > n (the comparator sees p, n directly)
*
* estimated wire loads at 0.2 fF/um
* P and N 200 um (mirror outputs, sinks, chopper)
Cwp p_ vss 40f
Cwn n_ vss 40f
* virtual grounds 50 um
Cwga ga vss 10f
Cwgb gb vss 10f
* outputs to the comparator 150 um
Cwoa p vss 30f
Cwob n vss 30f
* replica drains to their diodes 100 um
Cwrap ra_p vss 20f
Cwran ra_n vss 20f
Cwrbp rb_p vss 20f
Cwrbn rb_n vss 20f
* sink reference 100 um
Cwnt nt vss 20f
* amplifier internals 30 um
Cwd1a d1a vss 6f
Cwd1b d1b vss 6f
Cwfa fa vss 6f
Cwfb fb vss 6f
* bias nets 100 um
Cwvref vref vss 20f
Cwncm ncm vss 20f
Cwn7 n7 vss 20f
Cwnb nb vss 20f
.ends cal_sense
