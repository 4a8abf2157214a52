#!/usr/bin/env bash
# Controller flow bench: baglin_cal from RTL to a routed layout (flow/run.sh), then
#   setup_slack_ns, hold_slack_ns   worst of the slow and fast corners, routed, 5 % derate
#   route_violations                left after detailed routing
#   gate_failures, gate_unknown_outputs
#                                   tests/logic/tb_baglin_cal.sv, unchanged, in Icarus on the synthesised
#                                   and on the final gate netlist with the kit's cell models (sums of both)
#   ctl_hold_ua                     supply current in hold, typical Liberty, 1.2 V
#   hold_current_excess_pct         this run's hold current against flow/hold_current.txt
# Any figure missing from its report makes the bench exit non-zero.
set -euo pipefail

out=${SIGNOFF_DIR:-build/flow}
run=$out/run
mkdir -p "$out"

# the committed hold current, read before the flow runs
committed=$(sed -n 's/^ctl_hold_ua = \([-+0-9.eE]*\)$/\1/p' flow/hold_current.txt 2>/dev/null || true)
if [ -z "$committed" ]; then
  echo "flow: no ctl_hold_ua line in flow/hold_current.txt" >&2
  exit 1
fi

echo "flow: running flow/run.sh in $run"
bash flow/run.sh "$run" > "$out/flow_run.log" 2>&1 || { tail -40 "$out/flow_run.log"; echo "flow: flow/run.sh failed" >&2; exit 1; }
grep -E '^flow: ' "$out/flow_run.log"

# the logic bench on the gate netlists
results=$run/results/ihp-sg13g2/baglin_cal/base
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for net in 1_2_yosys 6_final; do
  echo "flow: tb_baglin_cal on $net.v"
  iverilog -g2012 -DGATE_NETLIST -o "$out/gate_$net.vvp" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" \
    "$results/$net.v" tests/logic/tb_baglin_cal.sv > "$out/gate_${net}_compile.log" 2>&1 || {
    cat "$out/gate_${net}_compile.log"; echo "flow: $net.v did not compile" >&2; exit 1; }
  vvp -n "$out/gate_$net.vvp" > "$out/gate_$net.log" 2>&1 || {
    tail -20 "$out/gate_$net.log"; echo "flow: simulation of $net.v failed" >&2; exit 1; }
done

python3 - "$run/figures.txt" "$out/gate_1_2_yosys.log" "$out/gate_6_final.log" "$committed" <<'PY'
import re, sys
figures_path, synth_log, final_log, committed = sys.argv[1:]
num = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
def one(path, name):
    hits = re.findall(rf"^{name} = {num}$", open(path).read(), re.M)
    if len(hits) != 1:
        sys.exit(f"flow: {len(hits)} lines '{name} = N' in {path}")
    return float(hits[0])
slack = {(k, c): one(figures_path, f"{k}_slack_{c}_ns") for k in ("setup", "hold") for c in ("slow", "fast")}
for (k, c), v in slack.items():
    print(f"{k}_slack_{c}_ns = {v:.4f}")
print(f"setup_slack_ns = {min(slack['setup', c] for c in ('slow', 'fast')):.4f}")
print(f"hold_slack_ns = {min(slack['hold', c] for c in ('slow', 'fast')):.4f}")
print(f"route_violations = {int(one(figures_path, 'route_violations'))}")
print(f"gate_failures = {int(sum(one(p, 'failures') for p in (synth_log, final_log)))}")
print(f"gate_unknown_outputs = {int(sum(one(p, 'unknown_outputs') for p in (synth_log, final_log)))}")
fresh = one(figures_path, "ctl_hold_ua")
committed = float(committed)
if not committed > 0:
    sys.exit(f"flow: committed hold current {committed} is not positive")
print(f"ctl_hold_ua = {fresh:.4f}")
print(f"hold_current_excess_pct = {100 * (fresh - committed) / committed:.3f}")
PY
