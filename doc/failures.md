# Design failures

Each failure met while the first cut was designed, with its cause and the fix. Figures come from
schematic simulations at the corner named; the runs were block benches in the project's run
folders unless a bench of signoff/baglin.toml is named.

## Core

**Main pair g3 had the wrong sign.** At the planned overdrive (Vov near 0.15 V, gm/Id near 13) the
kit's sg13_lv_nmos has a positive g3; its zero lies at gm/Id near 8 for L from 0.13 to 0.3 um, so a
weak-inversion canceller would have added to the distortion. Fix: M1 runs at gm/Id near 6
(48 um at 3.5 mA a side, g3 of one device about -18 mA/V3), and an extra cap_cmim from gate to
source restores a Qin near 1.5 with Lg under 10 nH.

**The canceller was too weak.** With M3 at 100 um the cancelling bias lay next to the peak of M3's
g3, so the codes above the zero would have run past the peak. Fix: M3 at 400 um and L = 0.13 um,
the length with the highest peak g3 for its gate area.

**Moving the canceller drain off the output made things worse.** Returning M3's drain to the
cascode source, or giving M3 its own cascode, was tried so that replica and core drains would
not need to match. The canceller then reached less than half of its g3 and, with the cascode,
the two-tone IIP3 fell from -0.3 dBm with the canceller off to -4.6 dBm at the g3 zero. Fix: none;
M3's drain stays on the output as planned, and the replicas' drains are matched instead (below).

**The output stage set the IIP3.** With Cout at 15 um square the 50 ohm load appeared as about
600 ohm across the tank; the gain rose to 14 dB but IIP3 fell to -5.6 dBm with an IM3 slope of 3.6.
Fix: Cout at 18 um square (about 400 ohm), 13.3 dB and an IIP3 near 0 dBm at tt.

**The bias mirror lost 20 % at the slow corners.** A plain diode at Vds = Vgs fed M1, whose drain
sits near 0.3 V at ss. Fix: vbn comes from one M1 finger under one M2 finger, diode-connected at the
top, so the copy's drain sits where M1's does; the PMOS mirror devices are 1 um long.

**Gain missed at ss_hot (10.81 dB against 11).** The core's current follows the 20 uA reference, and
at slow and hot M1's gm and the cascode's headroom both fall; X sat low enough that M1 neared
triode at 1.08 V and 85 C. Fix: cascodes of 112 um (2.3 times M1) so X sits near 0.39 V, and the
tank retuned; 12.08 dB at ss_hot on the schematic (sparam), before the core was drawn.

**The drawn core lost 2.5 to 3 dB.** Extracted, the first layout gave 10.80 dB at tt and 9.00 dB at
ss_hot (core.toml, core_gain) against 13.48 and 12.08 on the schematic: about 179 fF of wiring on
each output (77 fF to vss, 48 fF between op and on, 38 fF from op to X) and larger drain junctions
than the schematic's estimate. Retuning Ld alone (4.2 nH) reached 9.8 dB at ss_hot. Fix: output
tracks 3 um apart and away from X, straps only where their exit is, cascode fingers sharing
drains (113 fF on op), and the input Q raised from about 1.5 to 1.8 (Lg 11.5 nH, Cex 13 um,
Ls 0.65 nH); extracted core_gain 12.32 dB at ss_hot, S11 at most -11.9 dB (ff_cold).

**Via2 arrays fell out of line (V2.b)** when the cascode plates and main-pair plates that land on
one X track differed in width. Fix: every plate puts its Via2 at the unit's centre.

**The layout script needed KLayout's own interpreter** ("no PCell nmos" under python3). Fix: the
script loads the kit's PCell library itself.

### iip3_gain attempts

The stretch row asks for the IIP3 at the calibrated code to be at least 6 dB above the IIP3 with
the canceller biased off, at every corner. The sign-off run measured -0.56 dB at ss_cold and
0.05 dB at tt (extracted core, transistors). The breakdown and the three attempts below ran on the
Verilog-A model alone (`make breakdown`, doc/breakdown.md, commit 1304e02), with its parameters
fitted from block simulations of the transistors at each corner. Every figure in this section is
a model figure. None of the attempts was drawn or simulated on transistors.

Cause, from the model's breakdown at tt. With the canceller biased off the output carries an IM3
phasor, and the canceller adds one of its own. At the best code the canceller's phasor lies 58 deg
from the direction that would cancel, so no bias can leave less than sin 58 deg of the IM3: at most
0.72 dB of IIP3, and 0.84 dB at the best code. Reaching 6 dB needs that angle within 14.5 deg. Two
terms set it.

- The cascode's second-order term c2 makes most of the canceller-off IM3 and turns its phase
  (IIP3 off -2.38 dBm as fitted, +4.27 dBm with c2 = 0). Its products reach the output through X's
  loading. Much of that loading is M3's Cgd3, which carries each output's swing through Cp into
  the other side's X. With Cgd3 neutralised the IIP3 off rises to -0.33 dBm and the improvement
  to 3.50 dB.
- The canceller's drive lags M1's vgs by 49 deg. In phase (X's capacitances scaled by 0.27) it is
  2.39 dB. With the X pole at 3 f0 (scaled by 0.57, 18.4 deg of lag) nothing changes (0.84 dB).
- Removing both leaves little: c2 = 0 and k2 = 0 give 10.14 dB, and the cubic terms alone in phase
  give 10.86 dB.
- The main pair's g2 through Ls does not limit it. g2 = 0 lowers the improvement to 0.32 dB. A
  canceller twice as wide gives 0.94 dB, because its strength is not what is missing.

1. **Smaller canceller, X pole above 3 f0.** Cause: the drive lag of RV-1. Change: M3 at half width
   with Cp kept (a larger Cp ratio), canc_dac's string 25 mV higher so that the g3 zero stays at
   code 20.4, Ld 4.375 nH. Figure (model): gate lag 18.1 deg; improvement at the best code 0.94 dB
   at tt, 1.61 at ss_cold, 1.45 at ss_hot, 0.66 at ff_cold; at the g3 zero -1.06 dB at tt, and no
   zero within the codes at ss_cold and ss_hot. Result: missed. The angle stays between 45 and
   60 deg, because the cascode's c2 term, not the lag, sets it.
2. **2 f0 traps at the sources.** Cause: g2 fed back through Ls at 2 f0, the rest named in RV-2.
   Change: a 2 nH coil (Q = 10) and 0.53 pF in series from each source to vss, Ls reduced to
   0.586 nH to keep the source's reactance at f0. Figure (model): 0.79 dB at tt, 1.02 at ss_cold,
   1.01 at ss_hot, 0.49 at ff_cold at the best code. Result: missed. The products through Ls do not
   limit the cancellation.
3. **Cgd3 neutralised and a coil across X.** Cause: the breakdown above. Change: 176 fF from each
   canceller gate to the other side's output, a 14 nH coil (Q = 10) behind 20 pF from xa to xb (no
   DC path between the two X nodes, so of the quasi-static g3 only Cn's share of the gate drive
   changes), Ld 3.80 nH for the same gain. Figure (model): angle -4.7 deg at tt; improvement at the
   best code 11.24 dB at tt (code 13), 9.96 at ss_cold (17), 8.89 at ss_hot (19) and 17.61 at
   ff_cold (6); at the code of the g3 zero -3.53, -2.04, -2.71 and -3.76 dB. Result: met at the best
   code at every corner, missed at the code that the calibration aims for.

Conclusion. In the model the 6 dB is not out of reach for this topology, but the calibration as
built cannot reach it. With attempt 3 the best code lies 7.2 to 9.1 codes below the model's
quasi-static g3 zero (8.3 at tt). The calibration sees only the DC g3, while Cn and the coil act
at 2.44 GHz. The IIP3 holds 6 dB over only three or four codes. Taking a fixed
8 codes off the search's result gives 11.24, 8.08, 8.89 and 7.73 dB at tt, ss_cold, ss_hot and
ff_cold (doc/breakdown.md, IIP3 against code), but one code of calibration error costs up to
3 dB more (5.80 dB at ss_cold, 4.70 dB at ff_cold). Reaching the row therefore needs attempt 3 in
the drawn core, a calibration that lands within one code of the zero (code_error is out of reach
today) with an offset of about 8 codes toward the RF optimum, and a transistor run to confirm it.
That run matters, because the model's gate lag at tt (49.0 deg, extracted core's fit) is much
larger than the schematic core's 28.6 deg (lag bench), and the model leaves out the output swing's
own nonlinearity. The row stays unmet and in signoff/pending.

## Calibration, plan v4

Failures met while the sense, step_gen and canc_dac were rebuilt to plan v4 and the calibration
benches made to measure the zero. Block figures come from the block benches at the corner named
(schematic, no mismatch); calcode figures from `signoff sim signoff/baglin.toml calcode` (extracted
core), without mismatch unless seeds are named.

**calcode's samples stopped in their g3 runs.** The time-outs of the last sign-off runs were not
load: the controller ran in Icarus through d_cosim's ivlng, which runs vvp in a thread of its own,
and after an alterparam and reset the two threads sometimes both waited on their condition
variables (gdb on a stopped sample: run_vvp and cr_yield_to_sim, both in pthread_cond_wait). Fix:
the controller through Verilator (ngspice's vlnggen), which ngspice calls in its own thread; it
survives a reset and comes up in reset again with rst_n low.

**The core's g3 read in the whole-IP deck was not the core's.** With the controller alive after a
reset, its first clock edges moved the code pins in the g3 runs: vcr jumped 70 mV, which the
replicas' cascodes coupled into vcas (8 mV), and the core's g3 at vcb = 0.2536 V read +7.3 mA/V3
where a deck of the lna alone gives -5.0 mA/V3 (tt). Fix: in every run after the calibration the
controller's pins are held at their hold levels through hooks and the clock is stopped; the g3 of
the IP deck and of the lna alone then agree (zero at vcb = 0.29 V at tt).

**A replica drawn as one instance had four times the core's mismatch.** The kit draws a length error
of 2 nm sigma once an instance, whatever its fingers; 2 nm moves M3's current by 5 % (1.9 mV of
gate at tt), and M3 was one instance of 80 fingers, where the drawn core has 80 instances. Fix: M1
and M3 of each replica as 4 and 8 parallel instances (the length error then weighs twice to three
times the core's, not eight times).

**P and N have 56 to 105 ohm of their own, not the plan's 0.2 to 0.5 kohm** (sense bench): a PMOS
that carries about 10 mA 0.16 V under vdd sits at the edge of triode. With a plain integrator
behind the chopper, an offset at its input became a current of offset / R (about 0.2 mV an LSB).
Fix: the integrator's amplifier senses P and N itself and chops inside its first stage, so its
offsets stay in P and N's frame, where the chopper removes them; the standing current is split
between a main copier (a mirror of ical), an absorber on the common-mode loop and a trim sampled in
B. R.A.C is 224 to 1051 slots at the four corners.

**The first integrator had a gain of 130** (a folded cascode with its folding PMOS in triode at
0.2 V; R.A.C 5 slots), and 480 with longer devices; gain-boosted cascodes left their amplifiers no
headroom at 1.08 V. Fix: two stages, 1800 in the first (sense bench).

**The sense's own loops:** the common-mode amplifier's pair sat in triode with its inputs 0.16 V
under vdd (P held 57 mV high), an NMOS trim's gate fell outside the sampling amplifier's range at
ff_cold, the sampling amplifier leaked 0.5 uA onto the held gate and then kicked it by 3 to 8 mV
when cut off, and its mirrors gave it 4 to 5 mV of offset at ss_hot and ff_cold; stage 1's output
and the outputs' common-mode loops had -22 and -41 deg of margin. Fixes, in that order: a
strong-inversion pair with a wide mirror, a PMOS trim, a symmetric amplifier with an NMOS series
switch and a low-gm trim, low-voltage cascodes in its mirrors (offset at most 0.6 mV), 1 pF across
each common-mode sense resistor (this is the planted fault's part). Shorting only the integrator's
outputs in B pushed 3 pC into P and N; the chopper now opens in B and ga is shorted to gb.

**step_gen's d did not follow n.UT with a resistor in a source:** that gives UT ln N. Fix: the
gate-referred dVgs of two M3-type devices with both sources on vss, their drains held equal by
cascodes (short devices move 77 mV of Vgs a volt of Vds), a follower carrying R0's current; d is
3.25 to 3.65 n.UT, 90.7 mV at ss_cold (step_gen bench). Also met and mended there: the ladder copy's
drain at 0.14 V put 9.7 % into d's temperature law, top fingers moved 0.17 % a mV of Vsd (balance
-2.8 % at ss_hot, now within 0.3 %), the half step was 2.6 % off until every drain was held at the
same level in both states, make-before-break and break-before-make switching, NMOS steering below
the cascodes where PMOS switches starved the sinks (balance 22.8 %), and idle cascode sources pulled
to vdd.

**canc_dac's zero could not sit near code 16:** at ss_cold the core's g3 turns negative again about
80 mV above its zero, so with an LSB of 5.5 mV a zero at 16 put code 31 on that second crossing.
Fix: a PTAT LSB (an rsil ratio on a MOS dVgs) and a reference device of M3's type on the string,
with the zero near codes 17 to 24 over the corners (zerocode bench: 20.41 tt, 20.66 ss_cold,
24.41 ss_hot, 17.24 ff_cold). Also met there: a side branch stole 10 % of the string current, the
first shunt loop rang for 291 ns (its compensation made a double integrator with the 32 pF of
replica gates), start-up took 857 ns at ss_cold, and the start-up device leaked 4 % into the PTAT
branch.

**vcr 2.5 LSB below vcb put the calibration 1.8 to 2.8 codes high** (calcode at the four corners:
the decisions changed sign 1.8, 2.8, 2.2 and 2.3 LSB above the core's zero plus half an LSB at tt,
ss_cold, ss_hot and ff_cold). Fix: vcr a quarter LSB below vcb. The corners' spread stays: the
calibration sits -0.55 to +0.45 LSB from where it rounds, a systematic error that one tap offset
cannot remove (code_error attempts, below).

**The whole-IP runs were too slow for CI** (a calcode sample took about 8.5 minutes under load, 4.5
of them the calibration run): the calibration run's points come from the settling after each
controller edge (steps grow from 10 ps to 2 ns over about 20 ns, 72 clocks), and its time from
about 1000 transistors evaluated at each point, the drawn core's 262 among them. trtol and itl4
changed nothing (XSPICE sets trtol to 1 with A devices). Fixes: the calibration run at reltol 1e-3
(9657 points against 18080, the five decisions within 0.9 mV, 0.03 LSB, of 1e-4 at tt), 100 ps g3
steps (g3 within 0.003 LSB of 50 ps), six offset steps, the run ended at 3.3 us, and sparam and
stab setting each code by alter instead of re-reading the netlist.

## Calibration, plans v1 to v3

The sense of these notes (mirror cells, sinks, an integrator behind them) is replaced by plan v4's
(above); they stay as the record of why.

**The replicas' g3 depends on their drain voltage.** M3's DIBL and M2's output conductance shift the
replica g3 by about -2 mA/V3 for each 0.1 V that the drains sit below the core's output (about
1.3 LSB at 4 mV an LSB). The plan puts the replica drains at vdd - 0.25 V against the core's
vdd - 0.03 V. Fix: the level-shifted mirror diodes hold the drains at a fixed voltage, and canc_dac's
replica tap sits 6 half-segments (12 mV) above the core tap instead of half a segment below; the
offset was centred at tt, nominal, by the calcode bench. Across corners it is not yet shown.

**A footer switch on the replica canceller cut its g3 by 27 %.** The 20 um footer put about 25 ohm in
M3's source. Fix: no footer; in pd the mirror cells open the replica drains and step_gen pulls the
replica gates to vss.

**The pre switch injected 0.8 mV onto the replica canceller gate** (W = 1 um), about 0.3 LSB. Fix:
W = 0.3 um. At ss_cold this switch is too weak to settle vcr on Cp in two clocks; that is open.

**The trimmed sinks sat at the edge of triode.** With the sink cascode gate on vbn the sinks' drains
were at 0.13 V. Fix: the cascode gate comes from a divider at 0.77 vdd (drains near 0.32 V).

**The mirror cells were in triode and nonlinear.** With 200 um diodes at Vsd = 0.06 to 0.15 V the
mirrors ran 20 to 60 % above unity gain and their quadratic term, acting with the replicas' even
order, moved the sensed zero by several LSB. Fix: each output's cascode gate hangs on its own replica
drain through a 1:8 copy of the cascode, so the output's source-drain voltage follows the diode's;
400 um devices at Vsd near 0.25 V leave 55 mV or more of Vds - Vdsat on every replica, mirror and
sink device at tt (calcode, headroom_mv). The remaining offset is inside the tap offset above.

**The top codes ran past the canceller's g3 peak** at 5 mV an LSB: g3 fell from code 27 to 31 at tt.
Fix: 4 mV an LSB (16 % of the canceller's g3 a code at the zero); at tt g3 now rises at every code.

**The sense signal is small.** One LSB gives about 0.28 mV across P and N at tt, because the
cascoded sinks and mirror outputs at L = 0.13 um load the 5 kohm resistors down to about 0.8 kohm a
side. Open: it is one cause of the noise figure below.

**The sense noise is far over its budget.** The .noise estimate of the sense path in its step
state is 1.1 to 1.2 LSB rms at tt against a budget of 0.05 LSB rms (0.15 at 3 sigma), over the
P and N bandwidth of about 100 MHz. Open: the fix needs a narrower sense bandwidth and averaging.

**A larger LSB (25 % of the canceller's g3 a code) does not fit.** At ss_cold the canceller's g3
peak lies only about 45 mV of vcb above the core's zero, so an LSB large enough for 25 % a code puts
the zero too near the top of the range for 3 codes of margin. Fix: none at this scale; the LSB is
about 5 mV at tt (LSB 5.36 mV at tt, 4.62 mV at ss_cold, bench dac) with the string's base lowered
by a level-shifted diode, so the zero falls near the middle of the range at every corner.

**vcr did not settle on the full-scale replicas in the two clocks of pre.** Each replica gate holds
Cp and M3's gate (about 5.3 pF); with the string at 5 x istr and 1.2 um pre switches, the replica
gate needed far longer than 100 ns at ss_cold. Fix: the string at 16 x istr (a tap impedance of at
most 0.7 kohm), vcr switches of 192 um and replica pre switches of 4/0.3 um (L = 0.3 um gives the
lowest R.W at 0.44 V of gate drive at ss_cold); the replica gate settles within a quarter LSB in
50 ns after a 16 to 24 code step at ss_cold (bench dac).

**The sink loop railed.** A fixed 2.4 mA sink against 2.8 to 3.3 mA from the mirrors put P and N at
0.8 V with every loop out of regulation (sense, tt). Fix: sinks that mirror A's second outputs, so
the common-mode loop carries only the remainder.

**The common-mode amplifiers sat in triode.** With their gates at vdd/2 the NMOS pairs had 0.08 V
across them. Fix: vref at 0.6 vdd and one-sided amplifiers.

**The sink loop had 16 to 28 deg of phase margin** (sensestab): a pole near 9 MHz from the 50 kohm
sense and the pair's gate, and a crossover near 145 MHz at ss_cold. Fix: 0.5 pF across the sense
resistors and a split, degenerated tail (least pm_cm_deg 73.6 deg over the four corners, sensestab).

**The output common-mode loop had no crossover at ff_cold in reset** (its gain just under 1), which
the margin search could not measure. Fix: a wider pair (16/1 um).

**step_gen drew 1 uA in pd** through floating PMOS mirror gates. Fix: pull-ups on en.

**The integrator does not hold a virtual ground** (sense, tt): P and N have 0.6 to 2 kohm of their
own and the amplifier about 140 of gain, so R A C is 0.2 to 0.6 us against the 5 us (100 slots) the
plan asks; the integrator's gain depends on the slot state (0.20 mV/fC against 0.97 ideal at tt in
the first slot's state, 7 % of ideal at ss_cold), and the whole-clock weights are no longer exact.
Open: a current buffer between P and N and the virtual ground, or much more first-stage gain.

**The replicas' g3 zero sat above the core's** by 11.9 mV of canceller-gate level at tt and 6.2 mV at
ss_cold (bench replica_g3: replica 0.3012 V against core 0.2893 V at tt), because the replica drains
sit near 0.91 V where the core's sit at 1.18 V (the zero moves about 0.05 V a volt of drain) and
1 to 2 mV of charge lands on the held gate. A tap offset alone cannot centre it: the offset needed is
6.8 quarter-segments at tt and 3.4 at ss_cold. A larger level shift in the mirror cells (12 um
resistors, drains at vdd - 0.13 V) with the vcr tap a quarter-segment above vcb brought the gap to
0.05 LSB at tt and 0.09 LSB at ss_cold, but put the mirror diodes near triode and left the sense
loops without a unity crossing at ff_cold and ss_hot (sensestab). Open: reverted; the mirror cells
need headroom for a higher drain before the offset can be set.

### code_error attempts

The row (the calibrated code within 1 LSB of the core's own g3 zero, three sigma of sense noise
added) is out of reach after three attempts; it stays in signoff/pending with its best figure.

1. First cut: resistor loads on P and N, cascoded sinks trimmed in pre, one decision per bit
   (sign-off run of the first cut, schematic). 6.4 to 98.8 LSB over ten seeds at each corner; 29 of
   the 40 samples ended at code 0 or 31; 0.28 mV an LSB against 1.3 mV sigma of comparator offset
   and 1.18 LSB rms of sense noise.
2. Integrating sense after plan v3: full-scale replicas, the half-step second difference in six
   slots with whole-clock weights, a chopper at the integrator's virtual ground, sinks on a
   common-mode loop, a 96/2 um comparator pair (calcode tt nominal on this tree, extracted core):
   calibrated code 15 where the same circuit's g3 is still -4.7 mA/V3 and rising about
   0.5 mA/V3 a code (zero beyond code 17); noise_lsb 0.6 to 2.3 (sense bench, tt), comparator
   offset 0.03 mV (0.01 LSB). The integrator holds no virtual ground (above), so its gain
   depends on the slot and the decisions do not follow the replicas' g3.
3. Centring the replicas on the core (bench replica_g3, cal_sense with 12 um level-shift
   resistors and the vcr tap a quarter-segment above vcb): the replicas' zero within 0.1 LSB of the
   core's at tt and ss_cold, and the sense's decisions then change sign at tt (zero_inside = 1,
   3.77 mV an LSB), but 17.6 mV (3.3 LSB) of vcr above the replicas' own zero, a third-order error
   after the replicas; at ss_cold no crossing between 0.38 and 0.46 V; noise_lsb 2.29; sensestab
   lost its crossing at ff_cold and ss_hot. whole at tt on that state: code 15. Reverted.

What remains: a current buffer (or much more first-stage gain) so that P and N see a virtual
ground, mirror cells with headroom for the replica drains near the core's, and the sense noise,
whose low-frequency density (1.5e-10 to 2e-10 A/rtHz) is three times the plan's estimate.

## Comparator and DAC

**A NAND SR latch on the StrongARM's latch nodes gave a state-dependent offset** of 0.31 mV with no
mismatch, because its input load depends on its state. Fix: inverters on the latch nodes, then a NOR
SR latch (offset 0.002 mV, the bisection's resolution).

**The StrongARM's offset was 2.6 mV sigma against 0.98 mV from its input pair.** The 4/0.2 um
cross-coupled NMOS gave 1.87 mV. Fix: 16/0.5 um NMOS and 8/0.3 um PMOS (1.32 mV over 40 seeds).

**The 96/2 um input pair brought the glitch back** at ss_cold (glitches = 1, bench strongarm) with
a 2 um tail. Fix: the tail at 1 um again (no glitch at ss_cold or ff_cold; decision in 6.2 ns at
ss_cold).

**The StrongARM's held output glitched to 0.8 V** at CM 0.75 V and +0.5 mV, because the common mode
fell faster than the latch regenerated. Fix: the tail narrowed from 4 um to 1 um (t_decide 2.5 ns
at tt).

**DAC switches at L = 0.13 um were nearly off at ss_cold** (5 to 21 kohm at 0.5 to 0.55 V, halo VT).
Fix: L = 0.5 um (worst path 1.47 kohm at ss_cold, bench dac).

**vcr settled in 234 ns with the planned DAC** (20 uA string, binary tree of switches, 4 pF of
replica Cp). Fix: the string carries five times istr from a mirror, and a two-level decoded
selection puts two switches in each path and nine on per output (53 ns at ss_cold, bench dac).

**The DAC mirror at L = 2 um made the LSB 7 % high.** Fix: L = 4 um.

## Repairs from reading the first cut's netlists and benches

Each was a fault of the first cut found by reading it; the fix is in the tree named.

- **RF benches on a partial circuit**: lna, bias_gen and canc_dac alone, pd low, vcr open, ideal
  code sources. Fix: sparam, stab, noise and iip3 build the IP in hold (benches/hold.inc): pd high,
  the calibration blocks present and powered down on vbn, vcas and vcr, the code through kit cells.
- **Nets without wire loads** in lna and most of baglin_analog. Fix: every net outside the drawn
  core has an estimated load at 0.2 fF/um with its length in the comment above it (spice/lna.spice,
  spice/baglin_analog.spice).
- **step_gen's ladder source (22.5 uA) against its 20 uA sink** pushed 2.5 uA into vbn. Fix: the top
  and bottom currents come from one PMOS mirror of 8/4 um fingers, so only mismatch reaches vbn;
  top against bottom tap within 0.95 % at every corner (doc/blocks.md).
- **Sense figures from ideal controls and no comparator**, without the trims' sampled kT/C. Fix:
  benches/sense.sp loads p and n with the strongarm, drives the controls through kit buffers, and
  adds the sampled kT/C of the integration and trim capacitors to noise_lsb.
- **The DAC bench loaded vcr with a bare 4 pF and vcb with nothing.** Fix: benches/canc_dac.sp loads
  vcr with both replicas' canceller gates behind their pre switches and vcb with lna_core.
- **rst_n an ideal PWL 2.5 ps from a clock edge.** Fix: released through 1 kohm with a 2 ns edge,
  24 ns from the nearest edge (python/baglin/calrun.py); the logic bench releases it on either side
  of an edge and at random phases (review table, DR-7).
- **Benches used whatever controller was compiled last.** Fix: the calibration benches run
  `make -s rtl` first, which rebuilds build/rtl when rtl/ or the wrapper is newer.
- **Review rows cited runs the tree did not make** (DR-3's 40 seeds, DR-14's block runs). Fix: the
  rows cite calcode's offset and g3 on the same instances (review table).
- **benches/cosim_demo.sp put a fixed-zero behavioural comparator in the sense's place.** Fix:
  removed; in ngspice the controller runs only against the sense on transistors.
- **Comments that the netlists contradicted** (current a side, cascode width, tank resistance,
  replica drains, M2 finger, half-segments, done's buffer, cells a code bit). Fix: the comments
  follow the netlists, and canc_dac, strongarm, bias_gen and lna give the reasons for their
  sizes beside the devices.
- **The canc_dac generator sat away from its output.** Fix: spice/gen_canc_dac.py beside
  spice/canc_dac.spice, whose first line says it is generated.
- **sparam started its worst values at +-1000 dB**, so a flipped comparison or a NaN passed. Fix:
  the worst values start from code 0's, and a code that gives no number fails the bench.
- **No test of the ngspice error guard, of a start-up transient in the two-tone record, or of a
  missing IM3 product.** Fix: tests/test_bench.py (a control error and a netlist error fail) and
  tests/test_twotone.py (a transient inside the window moves the result, one outside does not, a
  missing IM3 product fails).
- **noise.py counted the 50 ohm loads' noise in the LNA's.** Fix: the loads are noiseless in the
  noise run, as a two-port's noise figure asks.
- **tone.dat and nf.dat were reused within a run.** Fix: each is removed before its deck runs.
- **Code pins read at half vdd with no rail check.** Fix: calrun.check_rails fails a run where a
  code pin sits more than 10 % of vdd from both rails.
- **mu's least value lay at the 0.1 GHz end.** Fix: stab also prints mu_min_above_0p5ghz, and the
  README says why the row holds at the low end.

## Benches

**`linearize` resampled the whole bench's tone at the 0.5 ns step**, which aliased the 2.44 GHz
output and gave -17 dB of gain. Fix: the raw points are interpolated onto the FFT grid in Python,
and breakpoints every 8 ps keep the step fine while the tone runs.

**The two-tone at 2.445 GHz needs a 200 ns window,** twice the 100 ns of the 2.450 GHz tones used
before, which the specification does not name. Gear's numerical damping was the cause of the
10 ps step's error below: at 10 ps it took 0.08 dB of gain and moved IIP3 by 0.2 dB at tt, where
trapezoidal steps of 10 ps agree with trapezoidal and gear steps of 5 ps within 0.05 dB
(-1.709, -1.747 and -1.699 dBm at tt, code 15). trap at 20 ps put IM3 9 dB high. Fix: trapezoidal
steps of 10 ps, and the three two-tones of a corner in parallel processes.

**A 10 ps step moved the two-tone's IM3 by 3 dB** at ff_cold (IIP3 -1.38 against -3.00 dBm at
5 ps, with the same calibrated code); tones 5 or 10 MHz apart agree at either step. Fix: 5 ps
steps, tones 10 MHz apart, so the window is 100 ns instead of 200.

**The RF benches in hold run the whole IP**, so a two-tone run took 11 minutes at 5 ps and 200 ns.
Fix: the 10 MHz spacing above halves it.

**The sign-off run took 5371 s against an aim of 30 minutes** (a CI run of the same circuits, on
a commit that did not land; 5445 s on commit 21af6fe, after the fixes below; 5068 s on commit
06c53ee with the model and flow benches added): calcode runs
the whole IP's calibration, five g3 runs, eight offset runs and the sense deck for each of its 40
samples (about 9 minutes each), and two samples (tt seed 1, ff_cold seed 8) passed signoff's
30-minute limit. The calibration run alone takes about 5 minutes at tt: 14355 accepted time points
at about 3 Newton iterations each, with the extracted core's 256 MOS fingers (its schematic has 6
devices) among the devices evaluated at each; a
5 ns in place of a 1 ns largest step saved only 10 %. Fix, in part: the sense deck (about 2 minutes,
and a circuit of its own, so under mismatch never the calibrated one) runs once a corner at the
nominal models and its figures are shared by the corner's samples. Open: the sign-off run stays
over 30 minutes, because calcode's 44 samples each run the whole IP.

**iip3 ran past signoff's 30 minutes at every corner** in the CI run on commit ff69863 (calibration
about 5.5 minutes, then three two-tone runs of about 9 minutes each while calcode's samples held the
other cores), and whole took 19 to 22 minutes. Fix: the bench entries give iip3 60 minutes and whole
45 (signoff/baglin.toml). In the same run calcode's ff_cold sample 7 stopped in its code-31 g3 run
and ran out of its 30 minutes; that sample stays a time-out (code_error, pending).

**Benches that no row reads are not run by signoff** (sense, step_gen, lag, replica_g3 in the
sign-off run), so their figures were from runs the tree did not make. Fix: `make blocks` runs them
at the four sign-off corners and writes doc/blocks.md, which names its commit.

**The first analysis of a process gave another core g3 than the runs after a reset.** g3same (tt,
seeds 1 and 2) ran the calibration deck's g3 runs in a second process of the same text: every run
after a reset matched the calibration run's g3 to all printed digits, but the process's first
analysis, with the controller alive in reset and the comparator's latch in its other state, moved
one level's mean current by about 1 % and the fitted g3 from +11.5 to -140.7 mA/V3 (code 29,
seed 2). Fix: the second process makes a short first run, so that each g3 run follows a reset as in
calcode; both seeds then agree exactly (g3_max_diff 0). Open: which of the controller's outputs
reaches the core's level currents was not found, and the odd fit's sensitivity to one level's
error stands.

**`>` in an ngspice `let` is an output redirect.** Fix: `gt`.

**A `.model` card does not expand $ROOT, and ngspice lowers the case of the .vvp path.** d_cosim came
up with no ports and the controller's outputs stayed at 0 V, with warnings only. Fix: the benches
copy the .vvp into their run folder and name it relatively.

**Control-language vectors made after an analysis vanish at `reset`.** Fix: every vector of a search
is made before the first analysis, in the const plot.

**d_cosim does not survive `reset`.** After alterparam and reset the controller's outputs stay at
0 V, so a second run of the same deck has pd low and the calibration blocks on. Fix: the calcode
bench joins the controller to pd, pre and strobe through resistors whose value is a .param, and
holds them itself in the runs after the calibration.

**`v` is not a usable vector name in ngspice's control language** (the `$&v` substitution failed
after a reset), and a vector made after the first analysis vanished at the next reset. Fix: every
vector used across resets is declared before the first analysis, under names that are not
functions.

**In a B-source `v(x)^3` is |v|^3**, an even function. Fix: `v*v*v` where a known cubic is written.

## Controller flow

**Synthesis hung in Yosys's first ABC call** in the clean-clone CI run on e94abe2 (its log and its
temporary files stopped at the same second) until the flow bench's 10 minutes ran out; three
reruns finished in 65 to 71 s. The flow ran with TMPDIR inside its long run folder and TERM unset,
where ABC is known to hang. Fix: flow/run.sh gives synthesis a short TMPDIR of its own and a bound
of 300 s, and after a hang says so, removes the synthesis results and runs it once more; a second
hang fails the bench.

**The logic bench failed on the synthesised netlist** (4 failures: done one clock late, 41 cycles
off the sequence, 5 decisions on an unknown comparator) where it passed on the RTL and on the final
netlist. Cause: the two releases of rst_n in the clock edge's own time step; in a zero-delay gate
netlist the kit's cell models invert RESET_B before their UDP, so whether that edge counts depends on
the order of delta cycles (the final netlist has a buffer on rst_n and the order flips). Silicon
resolves such a release either way through the two-flop synchroniser, and the release times 1 ps
either side of an edge are already tested. Fix: tb_baglin_cal.sv, compiled with GATE_NETLIST (the
flow bench only), moves those two releases 1 ps off the edge; the RTL run is unchanged.

**report_power counts a register's clock power twice.** The kit's Liberty gives sg13g2_dfrbpq_1's
CLK pin conditional internal-power groups and one without a condition, for the states the others
leave out; OpenSTA adds that one in full on top of the conditional ones, so each register reads
about 1.0 uW at 20 MHz where weighting it by the uncovered states gives about 0.55 uW. Not mended: ctl_hold_ua stays the figure from report_power, an upper bound.

## Model

The Verilog-A model (model/baglin_lna.va) and its fits (python/baglin/modelfit.py), tried against
the transistors at tt, code 16, one level of -30 dBm a tone (transistors: IIP3 -1.71 dBm, gain
13.70 dB).

**The cascode's cubic had a second DC solution.** The fitted i = c1 w + c2 w^2 + c3 w^3 of the
cascode turns over near w = -0.4 V, and the operating point landed there, where its slope is
negative: X swung twice as far as on the transistors and the model's IIP3 was -4.21 dBm. Fix: each
drive of a series passes unchanged within the span it was fitted over and bends flat beyond it
(`held` in the model), so the DC solution is unique. Compression beyond those spans is the model's,
not the transistors'.

**X swung 30 % less than on the transistors.** The model had no path from the output to X, but the
output swings about five times vgs and M2's output conductance (1.7 mS) carries part of it to X.
Fix: gds2 and Cdx from the output to X, fitted from v_X / v_out with the main pair's gates held
(core alone, .ac); the cascode's own c1 is the DC slope less gds2. IIP3 moved from +0.38 to
-1.52 dBm.

**Cgd3 was fitted with the other side's X taken as ground.** X is about 28 ohm against Cp's 16 ohm
at 2.44 GHz, so the canceller gate's divider is lossy and Cgd3 came out at 249 fF instead of
176 fF; the extra Miller capacitance detuned the output tank and the gain was 0.9 dB low. Fix: the
gate's admittance includes Cp in series with X's own admittance (y_X less its Cp branch). Gain
13.48 dB, IIP3 -1.31 dBm.

**The model's quasi-static g3 left out gds2.** At code 15 the model's own core g3 came out at
-3.56 mA/V3 against -4.62 mA/V3 on the transistors (coreg3's stepped transient), because the
quasi-static sum took the cascode's slope as c1 alone, while the output held at vdd adds gds2 to
it. Fix: c1 + gds2. The model gives -4.45 mA/V3, and its g3 zero at tt moved from code 18.9 to 20.3.

**X's span bent IM3 from -25 dBm.** With the gate swept over +-0.1 V, X moved only +-58 mV, and the
two tones at -25 dBm each drove X past that span: IM3 rose by 12.8 dB for 2.5 dB of input. Fix:
the gate is swept over +-0.2 V with the series still fitted within +-0.1 V, and each span is cut
where its series would stop rising. IM3 now rises 3 dB a dB up to -22.5 dBm (doc/records.md).

**The compiled model was unbalanced.** OpenVAF built the model of commit 1b07bde with a Jacobian
that misplaces one entry of node ap. Its list holds ap to rfout_n and ap to on where ap to vss
belongs. A balanced AC drive at 2.44 GHz then gave a response 7 % unbalanced at node ap and 5 % at
X, and at tt, code 20, the gain came out 0.22 dB below a SPICE netlist of the same linear equations
(its lag 49.9 deg against 49.5 deg). Which entry goes wrong depends on the text: one contribution
more or less anywhere moved the fault or removed it, and the coil across X, first written as one
branch from xa through its DC block to xb, compiled 0.09 % unbalanced at X. Fix: the text of commit
b892852 (the design-study elements, with the coil as two halves meeting at a centre tap) compiles to
a mirror-symmetric Jacobian, and benches/breakdown.py checks each design that it runs against the
linear netlist and for balance before using it. With the balanced build the model's IIP3 at tt, code
20, is -1.58 dBm (doc/breakdown.md) where doc/records.md, first made with the faulty build, gave -1.25
dBm. The model bench on the same model text (commit b892852; `signoff sim signoff/baglin.toml model --corner tt --samples
0`, extracted core) gives -1.70 dBm on the model against -1.70 dBm on the transistors at the
calibrated code 15 (iip3_error_db 0.003; gain 13.68 against 13.69 dB). doc/records.md was regenerated with the
balanced build (make records on commit 60ab6b9). Open: the model bench and the records do not
check their build; the model bench's own comparison with the transistors is what guards it.

**With the cascode's c2 set to 0 the model's operating point needs ngspice's transient op.** Newton,
gmin stepping and source stepping fail from a zero start, probably because X's drive starts
outside its fitted span, where `held` bends flat. The transient op lands within 5 uV of the
operating point, and the AC gain then differs from the linear netlist by 0.004 dB. Not mended:
it affects only the breakdown's c2 = 0 cases, and the linear check allows 0.01 dB.
