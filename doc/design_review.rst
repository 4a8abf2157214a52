Design review
=============

The plan was reviewed before design work by reading and hand analysis (DR-1 to DR-13); a second
reading gave R2-1 to R2-3; the first cut found DR-14 to DR-16 by simulation; a review of the first
cut gave RV-1 to RV-4, one of the IP's connections RV-5, and a review of the revised sensing
plan R3-1 to R3-5. Each row names the failing case, its severity, the fix or the reason for none,
and the test or run that covers it.

Runs named here: "CI" is ``signoff run signoff/baglin.toml`` (every bench at tt, ss_cold,
ss_hot and ff_cold; calcode also at ten mismatch seeds a corner) and ``signoff run
signoff/core.toml`` (the drawn core); "tt nominal" is ``signoff sim signoff/baglin.toml BENCH
--corner tt --samples 0``. lna_core is simulated from its extracted layout in every bench except
lag, which needs the canceller's gate node and uses the core's schematic; every other block is
simulated from its schematic. The figures quoted are those of the sign-off run recorded in the
README (Results), unless a row names another run. signoff runs only the benches that a row reads:
sense, step_gen, replica_g3 and lag did not run in it; "blocks" is ``make blocks``, which runs them
at the four sign-off corners without mismatch and writes doc/blocks.md.
The model bench runs at tt only (row model_iip3); the flow bench runs once, with no corner (the
flow's own slow and fast corners). "records" is ``make records``, the model at every corner and
over temperature, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and status
   * - DR-1
     - A 1:2 PMOS mirror's channel-length error and 1.5 % g1 mismatch between the replicas swamp
       the g3 signal
     - high
     - Identical mirror cells for A (one output) and B (two outputs), cross-wired onto P and N;
       the half-step second difference (+d, -d/2, -d, +d/2 with whole-clock weights) cancels the
       linear residual
     - calcode in CI (ten seeds a corner); logic bench checks every slot. Open: code_error is
       out of reach after three attempts (signoff/pending; doc/failures.md)
   * - DR-2
     - P and N carry 3 I0 of DC and rail
     - high
     - DC taken as current by sinks on a common-mode loop; the step integrated at a virtual
       ground
     - sense bench (swing at the 3 sigma residual), sensestab (pm_cm_deg) in CI
   * - DR-3
     - Signal per LSB below the comparator's offset
     - high
     - Integrating sense (about 10 mV an LSB) and a StrongARM input pair of 96/2 um
     - calcode in CI measures the comparator's untrimmed offset by bisection on the same
       instances as each calibration (comp_offset_mv, comp_offset_lsb over ten seeds a corner);
       the earlier "40 seeds" figure was from a run this tree no longer makes
   * - DR-4
     - Replica B's cascode in triode on the mirror diode
     - high
     - Level-shifted mirror diodes
     - sense bench in blocks, at the four corners (swing, decisions)
   * - DR-5
     - No level above code 31; the search truncates
     - medium
     - Replica tap half an LSB below the core tap; keep a bit while g3 < 0
     - logic bench: zeros at k + 0.3 and k + 0.7 give the nearest code; the planted fault
       tests/faults/search_polarity.patch (a bit kept on the wrong comparator polarity) is a
       [[fault]] caught by logic_bench; handled
   * - DR-6
     - Pass gates off at mid-supply; vcr too slow with Cp on it
     - high
     - Decoded NMOS selection at L = 0.3 um on a string at 16 x istr; replica pre switches
       4/0.3 um
     - dac bench in CI, row dac_settle (replica gate within a quarter LSB in the two clocks of
       pre) at every corner
   * - DR-7
     - Bit decided before the bias settles; reset released near a clock edge
     - high
     - Two-flop synchroniser, 12-clock start count; rst_n released through 1 kohm with a 2 ns
       edge, 24 ns from the nearest clock edge, in the calibration benches
     - logic bench: release 1 ps before and after an edge, in its time step both ways, and at
       random phases; whole and calcode in CI; handled
   * - DR-8
     - Replicas left on in hold
     - high
     - pd opens the replica drains and pulls their gates to vss; step_gen's outputs to vss
     - whole in CI: idd_hold_ma at tt; pd high and the comparator clock low in hold are checked;
       handled
   * - DR-9
     - Replica against core mismatch 0.7 to 0.9 LSB at 3 sigma
     - high
     - Full-scale replicas (s = 1), a 5 mV LSB
     - calcode in CI: the calibrated code against the same circuit's own zero; status as the
       code_error row. g3same (tt, seeds 1 and 2, outside CI): the g3 read inside the
       calibration run equals that of the same deck run afresh (g3_max_diff 0)
   * - DR-10
     - 30 % an LSB needs a huge canceller and drops the gain
     - medium
     - IC near 0.1, about 16 % an LSB at the zero, the X pole booked in gain and NF
     - calcode (monotonic_misses over the codes it measures); sparam and noise in CI
   * - DR-11
     - A g1/g3 model cannot hold 1.5 dB near the null
     - medium
     - Model (model/baglin_lna.va, doc/model.md) with each side's g1, g2, g3 behind its Cgs,
       Lg and Ls, and the canceller's own series driven from X through the Cp divider; every
       parameter fitted from block simulations at the bench's corner, none from a two-tone
     - model bench in CI (row model_iip3 at tt: the model's two-tone IIP3 against the
       transistors' at the calibrated code); tests/test_modelfit.py checks the fits on known
       answers; the planted fault tests/faults/ls_decimal_slip.patch (Ls typed 6.5 nH for
       0.65 nH) is a [[fault]] caught by the gain row
   * - DR-12
     - A .dc sweep shows no canceller g3 (Cp open at DC)
     - high
     - Quasi-static g3 from 8 ns input steps of alternating sign
     - calcode; tests/test_coreg3.py; handled
   * - DR-13
     - Calibration noise invisible in transient
     - high
     - calcode adds three sigma of noise_lsb, an estimate from .noise of the sense path weighted
       by the slot sequence at the corner's nominal models (tests/test_slotnoise.py checks the
       weighting on white noise)
     - calcode in CI; the figure is in the README
   * - DR-14
     - The replicas' g3 follows their drain voltage
     - high
     - Level-shifted mirror diodes hold the replica drains; the replica tap offset from the core
       tap
     - calcode in CI (replica and core on the same instances, ten seeds a corner); the earlier
       "block runs of cal_replica against lna_core" are not a run of this tree
   * - DR-15
     - The mirror cells' quadratic term moves the sensed zero
     - high
     - Output cascodes hung on each replica drain; polarity reversal cancels even order
     - calcode and sense in CI
   * - DR-16
     - At Vov 0.15 V the main pair's g3 is positive
     - high
     - M1 at gm/Id near 6, extra gate-source capacitance
     - calcode: the core's g3 rises through zero inside the code range; handled
   * - R2-1
     - Sense noise far over its budget, and no row sees it
     - high
     - Integrating sense; noise_lsb in code_error_lsb
     - calcode in CI; status as the code_error row
   * - R2-2
     - P and N saturate at the 3 sigma residual
     - high
     - Integration at a virtual ground, common-mode loop on the sinks
     - sense bench (peak swing at a 3 sigma residual)
   * - R2-3
     - A 0.1 % error in the half step moves the code by about 3 LSB
     - high
     - The half step halves step_gen's ladder current through the same taps for both replicas
     - step_gen bench in blocks (half step within 0.78 % of half of d at every corner); calcode
       in CI
   * - RV-1
     - The canceller's gate lags the main pair's gate-source voltage at 2.44 GHz, so RF IM3 can
       cancel only in part
     - later (stretch)
     - None yet: on the model, the X pole at 3 f0 alone leaves the improvement at 0.84 dB and a
       smaller canceller with a larger Cp ratio at 0.94 dB (doc/failures.md, iip3_gain attempts)
     - lag bench (benches/lag.py, schematic core) in blocks: 28.6 deg at tt, 32.6 at ss_cold,
       31.0 at ss_hot, 26.8 at ff_cold (code 16), reported in the README; ``make breakdown``
       (model); open (stretch)
   * - RV-2
     - The RF IM3 is not the DC g3
     - later (stretch)
     - Breakdown on the model, which carries g2 through Ls: the cascode's c2 through X's loading
       (much of it Cgd3) and the drive lag put the canceller's IM3 58 deg off the direction that
       cancels at tt; g2 through Ls does not limit it. Cgd3 neutralised with a coil across X
       gives 9 to 18 dB at the best code but lies 7 to 9 codes below the DC g3 zero
     - ``make breakdown`` (doc/breakdown.md, model figures); iip3 in CI prints improvement_db
       (the stretch row); model bench in CI; open
   * - RV-3
     - The two-tone settles 30 ns against time constants near 1 us
     - none
     - None needed: checked by one run at tt, settle 30, 300 and 500 ns, IIP3 within 0.01 dB
     - that run (first cut); no fault
   * - RV-4
     - Gain misses at ss_hot (10.81 dB)
     - high
     - 112 um cascodes (X near 0.39 V), the drawn core's output wiring cut, the tank retuned and
       the input Q raised to about 1.8
     - sparam in CI (gain_db, extracted core) and core.toml (core_gain); handled
   * - RV-5
     - Floating 100 ohm load: the outputs' common mode, through vcas, oscillates at ss_cold
       during calibration
     - high
     - Datasheet condition: 50 ohm from each output to vss
     - Not in CI: benches load so; stab is differential-mode
   * - R3-1
     - Capacitors on P and N leak into about 1 kohm
     - high
     - Fully differential integrator with its virtual ground at P and N (through the chopper)
     - sense bench (signal per LSB); sensestab
   * - R3-2
     - The chopper swaps charge between the integrators
     - high
     - The chopper at the integrator's virtual ground
     - sense bench (decisions with the chopper reversed from S4)
   * - R3-3
     - The step's common mode and the 3 sigma residual overrun the swing
     - high
     - Common-mode loop on the sinks; integration capacitors sized from the swing
     - sense bench (peak_swing_3sigma_mv); sensestab (pm_cm_deg); the planted fault
       tests/faults/sense_tail_short.patch (the loop's tail degeneration with w and l swapped) is
       caught by sense_cm_stability in CI
   * - R3-4
     - Role swapping leaves mirror-output mismatch at first order
     - high
     - Role swapping dropped; fixed mirror wiring with the half-step second difference
     - calcode in CI
   * - R3-5
     - The time plan: an integrating decision in 8 clocks
     - high
     - Six slot clocks and two overlapped clocks (strobe, reset, next code, pre) a decision;
       vcr settles in the two clocks of pre
     - whole in CI (cal_time_us); dac_settle row; logic bench, also on the routed gate
       netlists (flow bench: gate_bench, gate_reset); flow bench in CI (slack_setup,
       slack_hold and route at 20 MHz, slow and fast corners, 5 % derate)
