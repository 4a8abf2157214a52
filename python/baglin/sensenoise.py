"""Sense noise in LSB for calcode: benches/sense.sp run inside the calling bench.

benches/sense.sp takes .noise of the sense path in its integrating state, weights it by the
slot sequence's own transfer function, adds the sampled kT/C of the trim and integration
capacitors, and divides by the signal of one LSB at the comparator from its own transient
decisions; it prints noise_lsb and sig_mv_per_lsb. Here it runs at the caller's corner,
in the caller's run folder, with the caller's header and netlist.
"""
import os
import pathlib

from . import bench

DECK = bench.ROOT / "benches/sense.sp"


def deck_text():
    lines = DECK.read_text().splitlines()
    stdcells = [k for k, line in enumerate(lines) if bench.STDCELLS in line]
    if len(stdcells) != 1:
        raise RuntimeError(f"{DECK} should include the kit's standard cells once")
    del lines[stdcells[0]]
    title = lines.pop(0)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    body = "\n".join(lines).replace("$ROOT", str(bench.ROOT)).replace("$PDK_ROOT", pdk)
    return f"* {title}\n{bench.prelude()}{body}\n"


def noise_lsb(folder, vdd):
    """noise_lsb (one sigma, LSB) and mv_per_lsb of the sense at this corner."""
    log = bench.ngspice(deck_text(), pathlib.Path(folder), "sense_noise")
    found = bench.figures(log, ["noise_lsb", "sig_mv_per_lsb"])
    if not found["noise_lsb"] > 0 or found["sig_mv_per_lsb"] == 0:
        raise RuntimeError(f"sense noise figures out of range: {found}")
    return dict(noise_lsb=found["noise_lsb"], mv_per_lsb=abs(found["sig_mv_per_lsb"]))
