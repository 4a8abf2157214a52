"""bench.ngspice turns an ngspice error into a failure, and figures need their lines."""

import pytest

from baglin import bench


GOOD = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
echo "half = $&half"
.endc
.end
"""


def test_a_clean_run_gives_its_figures(tmp_path):
    log = bench.ngspice(GOOD, tmp_path, "good")
    assert bench.figures(log, ["half"])["half"] == pytest.approx(0.5)


def test_a_control_error_fails(tmp_path):
    deck = GOOD.replace("let half = v(b)", "let half = v(nosuchnode)")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        bench.ngspice(deck, tmp_path, "control_error")


def test_a_netlist_error_fails(tmp_path):
    deck = GOOD.replace("r2 b 0 1k", "r2 b 0 1k nosuchparam=3")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        bench.ngspice(deck, tmp_path, "netlist_error")
