# BAGLIN

BAGLIN is a 2.4 GHz differential low-noise amplifier for a duty-cycled receiver on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C, 100 ohm differential source and load, the load 50
ohm from each output to vss). An inductively degenerated cascode pair is linearised by a
cross-coupled post-distortion canceller: a weak-inversion pair, driven from the opposite side's
main drain through Cp, adds a positive g3 against the main pair's negative g3 ("Post-Linearization
of Differential CMOS Low Noise Amplifier Using Cross-Coupled FETs", section II). A 5-bit canceller
bias is set at power-up: two full-scale DC replicas of the core, stepped at 2d and d, feed an
integrating sense whose six slots (+d, -d/2, -d, +d/2, with whole-clock weights and a chopper)
leave 9 g3 d^3 T for a StrongARM comparator, and a binary search in SystemVerilog picks the code,
holds it and powers the calibration down.

Every block exists on transistors; the core (lna_core) is drawn (layout/lna_core.py), DRC and LVS
clean, and every bench simulates its extracted netlist. The controller runs through the kit's
OpenROAD flow (flow/), and its self-checking bench also runs on the routed gate netlists. A
Verilog-A model of the lna (model/baglin_lna.va) takes its parameters from block simulations at the
same corner and is judged against the transistors at the calibrated code. doc/datasheet.md is
generated from the sign-off run (`make datasheet`). The calibration's sense does not yet find the
core's g3 zero (code_error, in signoff/pending with its three attempts).

```
 rfin_p ─Cin─Lg─┐               ┌──────────── lna_core (drawn) ───────┐        Ld to vdd
 rfin_n ─Cin─Lg─┤ gp, gn ──────►│ M1a/b main pair, Ls to vss, Cex     │ op, on ──Cout── rfout_p/n
       vbn ─Rg──┘               │ M2a/b cascodes (vcas)               │
                                │ M3a/b canceller, gate ← Cp ← X of   │
                                │   the other side, drain → op; Rb    │
                                └──────────────────────────────────────┘
 iref ─► bias_gen ─► vbn, vcas, istr, ical          canc_dac: rsil string on a level-shifted
                                                    M3-type diode, core tap → vcb, replica tap → vcr
 cal_sense (off in hold): step_gen → replica A (2d) ─ mirror cell, one output  ─┐ cross-wired
                                     replica B (d)  ─ mirror cell, two outputs ─┘ onto P, N
                          sinks on a common-mode loop; chopper; SC integrator → p, n → strongarm → cmp
 clk (20 MHz), rst_n ─► baglin_cal ─► code[4:0], pre, step, half, phase, chop, strobe, pd, done
                        (each output enters the analog side through a kit standard cell)
```

## Connecting the IP

| pin | connection |
|---|---|
| rfout_p, rfout_n | RF output, AC-coupled into 50 ohm from each of rfout_p and rfout_n to vss (100 ohm differential), which terminates the outputs' common mode, as in every bench. With a floating differential load (100 ohm across rfout_p and rfout_n, no common-mode path to vss) the outputs' common mode is not stable at the canceller's low codes, and it oscillates at the slow cold corner (ss_cold) during calibration. The stability row's mu is the differential mode's, with each output terminated 50 ohm to vss; the common mode under a floating load is not covered |
| iref | reference current, 20 uA into the pin (an NMOS diode to vss) |
| rst_n | reset, active low; must rise, with clk running, within 0.49 us of the supply reaching 95 %; its rise starts a calibration. A later release adds its delay to cal_time: the margin is the cal_time limit of 3.2 us less the longest cal_time of the sign-off run below (2.676 us), less the 25 ns more that a release just after a clock edge waits than the benches' release (the datasheet, Calibration) |

## Results

The specification's rows as the sign-off run measured them: `.ci/run` on a clean clone of commit
06c53ee (`make test`: `signoff run signoff/core.toml`, then `signoff run signoff/baglin.toml`),
which ended `SIGNOFF PASS core` and `SIGNOFF OPEN baglin`; CI's wall time was 5068 s. A row counts
at every corner (tt; ss at 1.08 V and -20 C; ss at 1.08 V and 85 C; ff at 1.32 V and -20 C) unless
it says otherwise; code_error also runs ten mismatch seeds at each corner. lna_core is simulated from
its extracted layout (capacitance only) in every row; every other block from its schematic; the
model row compares the Verilog-A model with those transistors; the flow rows judge the routed
controller. doc/datasheet.md gives the same figures with their least and greatest values.

| row | limit | worst | where | tt | source | status |
|---|---|---|---|---|---|---|
| power gain at 2.44 GHz (sparam) | at least 11 dB | 12.14 dB | ss_hot | 13.67 dB | extracted core | met |
| noise figure at 2.44 GHz, calibrated code (noise) | at most 4.5 dB | 2.74 dB | ss_hot | 2.08 dB | extracted core | met |
| S11 over 2.40 to 2.48 GHz (sparam) | at most -8 dB | -11.90 dB | ff_cold | -17.03 dB | extracted core | met |
| IIP3 at the calibrated code, two-tone (iip3) | at least -6 dBm | -2.99 dBm | ff_cold | -1.70 dBm | extracted core | met |
| calibrated code within 1 LSB of the core's g3 zero (calcode) | at most 1 LSB | not measured in 1 sample (tt seed 10, time-out); the 39 others at least 4.15 to 19.95 LSB | all corners | at least 4.87 LSB (nine seeds) | extracted core | out of reach after three attempts (pending) |
| calibration time from 95 % supply (whole) | at most 3.2 us | 2.676 us | every corner | 2.676 us | extracted core | met |
| supply current in hold, tt only (whole) | at most 9 mA | 8.22 mA | tt | 8.22 mA | extracted core; the controller's 0.033 mA from the flow (an upper bound: report_power counts the registers' clock power twice) | met |
| model IIP3 against transistors, tt only (model) | at most 1.5 dB | 0.003 dB | tt | 0.003 dB (model -1.702, transistors -1.699 dBm, code 15) | model against the extracted core | met |
| IIP3 improvement over the canceller off, stretch (iip3) | at least 6 dB | -0.56 dB | ss_cold | 0.05 dB | extracted core | missed (stretch; three attempts on the model, pending) |
| NF cost of the canceller, stretch (noise) | at most 0.1 dB | 0.099 dB | ss_hot | 0.010 dB | extracted core | met |
| whole circuit at tt alone, gain of a tone after hold (whole) | at least 11 dB | 13.75 dB | tt | 13.75 dB | extracted core | met |
| whole circuit at every corner (whole) | at least 11 dB | 12.55 dB | ss_hot | 13.75 dB | extracted core | met |
| stability, least mu over 0.1 to 20 GHz and every code, differential mode with each output 50 ohm to vss (stab) | at least 1 | 1.0000 | every corner, 0.1 GHz, code 31 | 1.0000 | extracted core | met |
| integrator's differential loop, least phase margin (sensestab) | at least 60 deg | 65.36 deg | ff_cold | 68.07 deg | schematic | met |
| sense common-mode loops, least phase margin (sensestab) | at least 45 deg | 73.56 deg | ff_cold | 85.77 deg | schematic | met |
| controller bench failures, Icarus (logic) | 0 | 0 | no corner | 0 | RTL | met |
| controller outputs unknown after reset (logic) | 0 | 0 | no corner | 0 | RTL | met |
| setup slack of the routed controller, 20 MHz, 5 % derate (flow) | at least 0 ns | 9.647 ns | slow Liberty corner | | routed controller | met |
| hold slack of the routed controller (flow) | at least 0 ns | 0.130 ns | fast Liberty corner | | routed controller | met |
| routing violations (flow) | 0 | 0 | no corner | | routed controller | met |
| drawn core alone, gain (core.toml, core_gain) | at least 11 dB | 12.32 dB | ss_hot | 13.61 dB | extracted core | met |

The project's own rows in the same run: dac_measures 0 and dac_settle at most 65.7 ns (ss_hot)
against 100 ns (two clocks of pre); comparator_decisions and comparator_glitches 0 at every corner.
The four planted faults, each a patch that signoff applies to a copy, were caught: the sense's
(tests/faults/sense_tail_short.patch) by sense_cm_stability, 27.07 deg at ss_cold; the controller's
(tests/faults/search_polarity.patch) by logic_bench, 155 failed checks; the circuit's
(tests/faults/ls_decimal_slip.patch, Ls typed 6.5 nH for 0.65 nH) by gain, 1.37 dB at ss_hot and at
most 1.87 dB at any corner; the layout's (tests/faults/layout_dropped_via.patch) by LVS on core.toml.
core.toml: DRC and LVS clean, 550 fF of extracted wiring, 14160 um2.

code_error: every sample that finished ended with the core's g3 of one sign over the five codes
measured around the calibrated code (zero_in_window = 0), so each printed figure is a lower bound;
the calibrated codes sit at 0, 7, 15, 19, 27 or 31, because the sense does not follow the replicas'
g3 (doc/failures.md, code_error attempts); the least lower bound is 4.15 LSB (ff_cold seeds 1 and
10) and the largest 19.95 LSB (ss_cold), three sigma of the nominal noise_lsb (0.72 at ff_cold to
5.98 at ss_cold) included; every tt seed that finished gave 4.87 LSB. One sample (tt seed 10)
stopped in a g3 run and did not finish within signoff's 30 minutes; in the run on 21af6fe it was
ff_cold seed 1 that timed out, and tt seed 10 finished, so the g3 run's time depends on the load
of the machine as well as on the sample. The comparator's untrimmed offset, measured by bisection on the same
instances as each calibration, lies within -0.53 to +0.78 mV over the tt seeds and -0.59 to
+0.78 mV over all 39 finished samples (comp_offset_mv).

stability: mu's least value lies at the 0.1 GHz end of the sweep for every corner and code, where
the series input capacitor makes port 1 nearly lossless and mu is a ratio of two vanishing terms;
away from that end the least value is 1.0008 (ff_cold, at 0.502 GHz), and mu rises with frequency.
The row is met because mu stays at or above 1 everywhere, the low end included.

RV-1: the canceller's gate lags the main pair's gate-source voltage at 2.44 GHz by 28.6 deg at tt,
32.6 deg at ss_cold, 31.0 deg at ss_hot and 26.8 deg at ff_cold (code 16; at most 33.1 deg over
codes 12, 16 and 20, at ss_cold), and 0.80 to 0.83 of X reaches its gate (bench lag on the core's
schematic, doc/blocks.md). signoff runs only the benches that a row reads, so lag, sense, step_gen
and replica_g3 do not run in the sign-off run; `make blocks` runs them at the four corners, without
mismatch, and writes doc/blocks.md, from which every figure of this paragraph and the next comes.

Budget table of the sense (architecture, Calibration), at tt and its worst corner (doc/blocks.md;
the sense bench on the schematic sense with the strongarm on p and n, kit cells on its controls):
signal per LSB at the comparator 5.69 mV at tt and 0.25 mV at ss_cold; noise_lsb 0.96 at tt and
5.98 at ss_cold against the budget's 0.08 (one sigma), of which sampled kT/C 0.011 and 0.24; integrator peak
swing 189 mV at tt and 217 mV at ff_cold, and 272 mV at tt and 412 mV at ff_cold at a 3 sigma g1
imbalance. The decisions change sign across the six vcr levels only at ff_cold (zero_inside).
Replica against core (bench replica_g3, no mismatch): the replicas' g3 zero lies 11.1 mV of
canceller-gate level above the core's at tt and 6.3 to 10.9 mV at the other corners, one to two
LSB. step_gen: d = 69.9 mV at tt (54.1 to 75.7 mV over the corners), top against bottom tap within
0.95 %, the half step within 0.78 % of half of d, PTAT within 3.3 % (doc/blocks.md). The
fifth-order shift and its spread, and replica against core over the mismatch samples, were not
measured.

## Set-up

You need the tools that this machine has on its path: ngspice 45 with XSPICE and OSDI, OpenVAF
(the model), Icarus Verilog 13, Yosys and OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME`
(default /opt/orfs/flow; the controller's flow), KLayout 0.30 with its Python module, Python 3
with NumPy and matplotlib (pytest for the tests), GNU make, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command, which this project needs and does not contain. Only a run
whose last line reads `SIGNOFF PASS` is signed off; this tree ends `SIGNOFF OPEN` while
signoff/pending has rows.

Main job, the typical benches and the datasheet (the drawn core, then each bench at tt, the whole
circuit, the controller's flow and the model included, then `make datasheet`, which writes
doc/datasheet.md from whatever runs are in build/):

    make main

Tests (the Python measurement tests, the project's layout rules, the drawn core's sign-off, then
the whole sign-off run at every corner):

    make test

`make bench B=calcode CORNER=ss_cold` runs one bench at one corner. Outside CI: `make crossings`
runs each block's shortest bench at the crossings of signoff/crossings.toml and writes
doc/crossings.md; `make blocks` runs lag, sense, step_gen and replica_g3 at the four sign-off
corners and writes doc/blocks.md; `make records` runs the model at every corner and over
temperature and writes doc/records.md and build/records/records.json; `make curves` runs the
datasheet's curves at tt (gain, S11 and NF against frequency on the transistors; the two-tone
sweep and IIP3 against code from the model's records) into doc/datasheet/; `make flow` runs the
controller's flow and refreshes flow/hold_current.txt; `make breakdown` runs the model's IIP3
contributor breakdown and the stretch row's attempts and writes doc/breakdown.md; `make datasheet`
regenerates doc/datasheet.md; `make layout-png` redraws doc/lna_core_layout.png.

## Blocks

One block a file in spice/; the controller is rtl/baglin_cal.sv; the core's layout is
layout/lna_core.py.

| block | ports | what |
|---|---|---|
| coil | a b | lumped L with a series R for Q = 10 at 2.44 GHz (parameter l); outside the drawn core |
| lna_core | gp gn sp sn op on vcas vcb vss | M1 48/0.13 um at 3.6 mA a side, M2 112/0.13 um, M3 400/0.13 um, Cp about 4 pF, Rb about 270 kohm; drawn, common-centroid M1 and M3 with dummies, 131.5 x 107.7 um |
| lna | rfin_p rfin_n rfout_p rfout_n vbn vcas vcb vdd vss | the core with Lg 11.5 nH, Ls 0.65 nH, Ld 4.2 nH, Cex, Cin, Cout, 22 kohm gate resistors and estimated wire loads |
| bias_gen | iref pd vbn vcas istr ical vdd vss | vbn from one M1 finger under 1/12 of M2 at 300 uA; istr 20 uA; ical, a PMOS bias pulled to vdd in pd |
| canc_dac | c4..c0 c4b..c0b istr vcb vcr vdd vss | generated by spice/gen_canc_dac.py: 16 x istr through 4 rsil quarter-segments an LSB (about 5 mV) on a level-shifted M3-type diode; two-level decoded NMOS selection; vcr a fixed number of quarter-segments from vcb |
| cal_replica | gp gn op on vcas vcr pre pd vss | lna_core at full scale, finger for finger, no coils; canceller gates on vcr during pre (4/0.3 um switches), then held on Cp; gates to vss in pd |
| step_gen | vbn step half phase pd ical ap an bp bn vdd vss | rppd ladder around vbn from a two-stage PTAT current: A at +-2d, B at +-d (d about 70 mV differential at 27 C); half steers half the ladder current past the same taps; top and bottom currents from one mirror so only mismatch reaches vbn; outputs to vss in pd |
| cal_sense | ap an bp bn vcas vcr vbn ical pre step chop strobe pd p n vdd vss | replicas A and B, level-shifted mirror cells (A x1, B x2) cross-wired onto P and N, sinks on a common-mode loop, chopper at the virtual ground, fully differential SC integrator (2 pF) auto-zeroed in pre |
| strongarm | clk inp inn q qb vdd vss | StrongARM with 96/2 um input devices and a NOR SR latch; no static current with clk low |
| baglin_analog | RF, iref, done, code4..code0, cmp and the controller's pins | the top; each code bit through two kit cells (sg13g2_buf_1 and sg13g2_inv_1), every other controller output through sg13g2_buf_1, done and the code pins through sg13g2_buf_2; estimated wire loads on every net |
| baglin_cal | clk rst_n cmp → code[4:0] pre step half phase chop strobe pd done | two-flop reset synchroniser, 12-clock start, 8 clocks a bit (doc/logic.md) |

Ports that differ from the plan: step_gen and cal_sense take ical (and cal_sense vbn) for their own
bias; cal_sense also takes step and strobe, because it integrates only while the step is on and
holds while the comparator decides.

## Benches

| bench | kind | prints |
|---|---|---|
| sparam | deck | gain_db (least over every code, from the first code's value) and s11_max_db (worst over 2.40 to 2.48 GHz and every code); the IP in hold (benches/hold.inc) |
| stab | deck and benches/stab.py | mu_min, the Edwards-Sinsky mu of the differential two-port (each output 50 ohm to vss, so the differential mode's) over 0.1 to 20 GHz and every code, and mu_min_above_0p5ghz |
| noise | benches/noise.py | nf_db at the calibrated code (50 ohm loads noiseless), nf_cost_db against the canceller biased off |
| iip3 | benches/iip3.py | iip3_dbm at -30 dBm a tone (2.440 and 2.450 GHz, 100 ns window, 5 ps steps), iip3_off_dbm, improvement_db, the IM3 slope from -30 and -25 dBm |
| calcode | benches/calcode.py | code_error_lsb, cal_code, zero_code, distance_lsb, noise_lsb, comp_offset_mv, g3_before, g3_after |
| whole | benches/whole.py | cal_time_us, idd_hold_ma and gain_db of the whole circuit: supply ramp, rst_n released through 1 kohm 24 ns from a clock edge, 20 MHz clock, calibration, hold, tone |
| logic | benches/logic.sh | failures and unknown_outputs of the Icarus bench tests/logic/tb_baglin_cal.sv |
| sensestab | deck | pm_dm_deg and pm_cm_deg: least phase margins of the integrator's differential loop (integrating and reset) and of the sink and output common-mode loops, by Middlebrook's double injection |
| sense | deck | the sense's decisions at six vcr levels, signal per LSB, swing at a 3 sigma g1 imbalance, noise_lsb |
| step_gen | deck | steps, balance, half ratio, PTAT, settling, current in pd |
| dac | deck | LSB, DNL, vcr offset, output resistance, the replica gate's settling on vcr |
| strongarm | deck | decisions, glitches, decision time, hold current |
| lag | benches/lag.py | lag_deg: the canceller gate's phase lag against the main pair's gate-source voltage at 2.44 GHz (schematic core) |
| model | benches/model.py | model_iip3_dbm, transistor_iip3_dbm and iip3_error_db: the model's parameters fitted from block simulations at the corner (python/baglin/modelfit.py), the model compiled by OpenVAF, the two-tone at the calibrated code on the model and on the transistors (doc/model.md) |
| flow | flow/run.sh | setup_slack_ns, hold_slack_ns and route_violations of the routed controller (slow and fast corners, 5 % derate, 20 MHz); gate_failures and gate_unknown_outputs of the logic bench on the routed gate netlists; hold_current_excess_pct of flow/hold_current.txt against the run's power report |
| records, records_temp, curves | benches/records.py, benches/curves.py | no row: `make records` and `make curves` (outside CI) |
| core (core.toml) | deck | core_gain: the extracted core alone with ideal bias and the lna's coils |

The benches that need the calibrated code calibrate the whole circuit on transistors first, with the
controller in ngspice through d_cosim (Icarus); they run `make -s rtl` first, so the controller is
rebuilt when its sources are newer. The RF benches measure the IP as it is used: in hold, pd high,
the calibration blocks present and powered down, the code entering through the kit cells.

calcode makes one ngspice process: the power-up calibration, then, through bench hooks (resistors
whose value is a .param) on the same instances and mismatch draw, the core's quasi-static g3 at the
calibrated code and two codes either side with vcb forced to the levels read from the DAC string in
that run, and the comparator's offset by bisection. The core's g3 is therefore the one of the
circuit that calibrated; no second deck is compared. code_error_lsb adds three sigma of noise_lsb,
an estimate from .noise of the sense path weighted by the slot sequence (benches/sense.sp), to the
distance from the calibrated code to the interpolated zero. The sense deck is a circuit of its own,
so it runs at the corner's nominal models, once a corner: the first sample to need it runs it and
the corner's other samples read its figures (python/baglin/sensenoise.py). The bench g3same
(outside CI) runs the g3 part of the deck again in a process of its own, with the same deck text and
seed: `signoff sim signoff/baglin.toml g3same --corner tt --samples 2` on commit 2e65b5e gave the
same g3 at every code measured (codes 0 to 2 at seed 1, 29 to 31 at seed 2; g3_max_diff 0), so the
g3 that calcode reads inside the calibration run is that circuit's (extracted core).

## Documents

doc/datasheet.md is the datasheet, generated from the sign-off run; doc/design_review.rst holds the
review table (the failing case, its severity, the fix and the run that covers it); doc/failures.md
the design failures met; doc/logic.md the controller's sequence and flow; doc/model.md the model
and its fit; doc/records.md the model's records; doc/crossings.md the crossings; doc/blocks.md the
block benches at the sign-off corners; doc/lna_core_layout.png the drawn core.
