# Calibration controller

`rtl/baglin_cal.sv` sets the canceller code at power-up by a 5-bit binary search, then holds it. It runs from a 20 MHz clock (50 ns). Every output is a flop output. The code changes on the falling edge of `clk` in the strobe clock A (and at reset); every other output changes on the rising edge.

| port | dir | meaning |
| --- | --- | --- |
| `clk` | in | 20 MHz clock |
| `rst_n` | in | reset, active low, asserts at once, releases through two flops |
| `cmp` | in | comparator: 1 when g3 at the trial code's mid-tap is positive |
| `code[4:0]` | out | trial code, then the result |
| `pre` | out | reset and auto-zero of the sense, copiers sampled, replica gates on vcr |
| `step` | out | replicas carry the step; the integrator integrates |
| `half` | out | step_gen halves its ladder current (the d/2 slots) |
| `phase` | out | step polarity: 0 gives +, 1 gives - |
| `chop` | out | chopper at the integrator's virtual ground reversed |
| `strobe` | out | comparator clock, one clock wide |
| `pd` | out | 1 turns off the replicas, step_gen, the sense and the comparator clock |
| `done` | out | result held |

## Sequence

While `rst_n` is low, and until the second rising edge of `clk` after it rises (two-flop
synchroniser), you get `pd = 1`, `pre = 1`, `code = 16`, all else 0. Then come 12 clocks of start
count (0.6 us) with `pd = 0`, `pre = 1`, `code = 16`, so bias and vcr settle. No strobe comes before
its end.

Each bit k, from 4 down to 0, then takes 8 clocks: six slots that integrate the half-step second
difference of the replicas' currents, in the order -d/2, +d, -d/2 and then +d/2, -d, +d/2 with
the chopper reversed, then the strobe and the reset.

| clock | slot | `step` | `half` | `phase` | `chop` | `pre` | `strobe` | step seen |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | S1 | 1 | 1 | 1 | 0 | 0 | 0 | -d/2 |
| 1 | S2 | 1 | 0 | 0 | 0 | 0 | 0 | +d |
| 2 | S3 | 1 | 1 | 1 | 0 | 0 | 0 | -d/2 |
| 3 | S4 | 1 | 1 | 0 | 1 | 0 | 0 | +d/2 |
| 4 | S5 | 1 | 0 | 1 | 1 | 0 | 0 | -d |
| 5 | S6 | 1 | 1 | 0 | 1 | 0 | 0 | +d/2 |
| 6 | A | 0 | 0 | 0 | 1 | 1 | 1 | comparator decides at the strobe's rise; `cmp` read and the next trial code set at the falling edge |
| 7 | B | 0 | 0 | 0 | 0 | 1 | 0 | sense reset, copiers and replica gates settle on the new code |

For a slot at x d (A at 2x d, B at x d) the replicas' difference i_A - 2 i_B is e x d + 6 g3 x^3 d^3
(e the linear residual between the replicas, plus even-order terms). Weighted by the chopper's sign,
the linear terms add to -1/2 + 1 - 1/2 = 0 in each half, and never stand at more than half a slot's
worth on the integrator. The full slots sit at positions 2 and 5, which add to 7, so a leak of the
integrator cancels on the linear term to first order. The chopper's signs (+ + + - - -) cancel
every constant current and the even-order terms, which are the same in both halves. The cubic term
adds to 2 (1 - 2/8) 6 = 9, so a decision integrates 9 g3 d^3 T. The sense resets (auto-zero,
copiers sampled) while `pre & ~strobe`, and holds its outputs in A.

The trial code is the result so far with bit k set. It changes half way through A, at the falling
edge of `clk`, where the controller reads `cmp`: the comparator has decided 25 ns earlier, and the
new code has 75 ns to reach the replicas' gates before `pre` falls. Bit k is kept when `cmp = 0`
and cleared when `cmp = 1`.

After bit 0's A you get `pd = 1`, `pre = 1`, `done = 1` and `code` = result, held until `rst_n`
falls. A new reset restarts the whole sequence. `done` rises 12 + 5 x 8 - 1 = 51 clocks after `pd`
falls, plus the synchroniser.

## Rounding

The replicas see the mid-tap half an LSB below the trial code. With g3 rising in code, the search
returns the code nearest the zero of g3, clipped to 0..31: for a zero at z the comparator answers
`cmp = (trial - 0.5 > z)` and the result is round(z). A comparator stuck at 0 gives 31; stuck at 1
gives 0.

## Logic bench

Run from the project root:

    bash benches/logic.sh

It builds and runs `tests/logic/tb_baglin_cal.sv` in Icarus (`build/logic/`) and ends with `failures = N` and `unknown_outputs = N`. The bench checks every output an eighth of a period after each rising edge and the code a quarter of a period after each falling edge against the table above, allows a code change only at a falling edge or a reset, for zeros at k + 0.3 and k + 0.7, stuck comparators, resets released at random clock phases (fixed seed), a reset during a strobe and the hold. An output that is X or Z after reset is counted in `unknown_outputs` and fails.

## In ngspice

`benches/cosim/baglin_cal.inc` runs the compiled controller through d_cosim between adc_bridge inputs on `clk`, `rst_n`, `cmp` and dac_bridge outputs on `dcode4` … `dcode0`, `dpre`, `dstep`, `dhalf`, `dphase`, `dchop`, `dstrobe`, `dpd`, `ddone` (0 V / vdd, 0.1 ns edges). Drive each output into one standard-cell input. The deck must define `.param vdd`, and `baglin_cal_cosim.so` must be in the run folder (python/baglin/calrun.py copies it there).

`make rtl` builds `build/rtl/baglin_cal_cosim.so` with ngspice's vlnggen (Verilator) when its sources are newer; every bench that uses it runs `make -s rtl` first. Verilator is two-state, so an unknown output can only be found by the Icarus bench above. Icarus's own co-simulation (ivlng) was used first: it runs vvp in a thread of its own, and after an `alterparam` and `reset` in the same ngspice process the two threads now and then both waited on their condition variables for ever, which stopped calcode's samples in their g3 runs until signoff's time-out (doc/failures.md). The Verilator library is called in ngspice's own thread and survives a reset: the controller comes up in reset again with `rst_n` low.

The whole loop on transistors (sense, comparator and all) is the calcode and whole benches of
signoff/baglin.toml; `make bench B=whole` runs one at typical.

## Flow

`bash flow/run.sh RUN_DIR [--update]` takes `rtl/baglin_cal.sv` through the kit's stock OpenROAD
flow (ORFS in `$FLOW_HOME`, platform ihp-sg13g2) with `flow/config.mk` and `flow/constraint.sdc`:
50 ns clock, 5 % derate early and late on cells and nets, timing repaired at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, two cores. All output goes under RUN_DIR.
Synthesis runs under a bound of 300 s in a short TMPDIR of its own (`/tmp/bgl.*`): Yosys's ABC pass
has hung where TMPDIR was long and TERM unset (a sign-off run stopped in the first ABC call until
the bench's 10 minutes ran out, while three reruns finished in about 70 s). After a hang the
script says so, removes the synthesis results and runs it once more; a second hang fails the bench,
and figures are printed only from a run that finished.
It then reads the routed design (6_final.odb and its SPEF) in OpenROAD one corner at a time
(`flow/report.tcl`) for the worst setup and hold slack, and at the typical Liberty for the supply
current in hold: clock running at 20 MHz, no toggles on the inputs or the register outputs, the
reset synchroniser's outputs high. `--update` writes that current to `flow/hold_current.txt`,
which the whole bench adds to its idd_hold.

`bash benches/flow.sh` (the flow bench of signoff/baglin.toml) runs the flow in its own folder and
prints setup_slack_ns, hold_slack_ns (worst of both corners), route_violations, gate_failures and
gate_unknown_outputs (the logic bench on the synthesised and on the final gate netlist with the
kit's cell models, summed), ctl_hold_ua and hold_current_excess_pct against the committed file.
