"""Sense noise in LSB for calcode: benches/sense.sp at the caller's corner, without mismatch.

benches/sense.sp takes .noise of the sense path in its integrating state, weights it by the
slot sequence's own transfer function, adds the sampled kT/C of the trim and integration
capacitors, and divides by the signal of one LSB at the comparator from its own transient
decisions; it prints noise_lsb and sig_mv_per_lsb.

The sense deck is a circuit of its own, so under mismatch it would be another random draw than
the calibration it is added to; its noise is therefore taken at the corner's nominal models
(the header's mismatch sections replaced by the plain ones). Every sample at a corner then has
the same estimate: the first to need it runs the deck, under a file lock, and the others read
its figures from build/cache/sensenoise/, keyed by the text of the deck, the header, the
netlist and the project's files the deck includes, so a changed deck, corner or cell is run
afresh.
"""
import fcntl
import hashlib
import json
import os
import pathlib
import re

from . import bench

DECK = bench.ROOT / "benches/sense.sp"
CACHE = bench.ROOT / "build/cache/sensenoise"
MISMATCH = re.compile(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", re.M)


SEED = re.compile(r"^(\*.*|\.option\s+seed=\S+\s*)$\n?", re.M)


def nominal_header(text):
    """The corner's header with each mismatch model section replaced by the nominal one.

    Its comments and the seed, which name the sample and no longer draw anything, are dropped,
    so every sample at a corner has the same header.
    """
    nominal = SEED.sub("", MISMATCH.sub(r"\1", text))
    if "mismatch" in nominal:
        raise RuntimeError("the header keeps a mismatch section that is not a plain .lib line")
    return nominal


def deck_text(header):
    """benches/sense.sp with the given header, the netlist and kit cells, and $ROOT filled in."""
    lines = DECK.read_text().splitlines()
    stdcells = [k for k, line in enumerate(lines) if bench.STDCELLS in line]
    if len(stdcells) != 1:
        raise RuntimeError(f"{DECK} should include the kit's standard cells once")
    del lines[stdcells[0]]
    title = lines.pop(0)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    body = "\n".join(lines).replace("$ROOT", str(bench.ROOT)).replace("$PDK_ROOT", pdk)
    prelude = bench.prelude().replace(os.environ["SIGNOFF_HEADER"], str(header))
    return f"* {title}\n{prelude}{body}\n"


def noise_lsb(folder, vdd):
    """noise_lsb (one sigma, LSB) and mv_per_lsb of the sense at this corner, no mismatch."""
    folder = pathlib.Path(folder)
    header = folder / "sense_header.spice"
    header_text = nominal_header(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text())
    header.write_text(header_text)
    deck = deck_text(header)
    netlist = os.environ["SIGNOFF_NETLIST"]
    # the project's files that the deck includes (spice/cal_sense.spice) are part of the key
    ours = [line.split(None, 1)[1].strip() for line in deck.splitlines()
            if line.lower().startswith(".include ")]
    ours = [path for path in ours if path.startswith(str(bench.ROOT)) and path != netlist]
    key = hashlib.sha256("\n".join([
        deck.replace(str(header), "HEADER").replace(netlist, "NETLIST"), header_text,
        pathlib.Path(netlist).read_text(), str(vdd),
        *[pathlib.Path(path).read_text() for path in ours]]).encode()).hexdigest()
    CACHE.mkdir(parents=True, exist_ok=True)
    record = CACHE / f"{key[:20]}.json"
    with open(CACHE / f"{key[:20]}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.is_file():
            found = json.loads(record.read_text())
            print(f"sense noise at this corner, nominal, read from {record.name} "
                  f"(run in {found['folder']})", flush=True)
        else:
            log = bench.ngspice(deck, folder, "sense_noise")
            found = bench.figures(log, ["noise_lsb", "sig_mv_per_lsb"])
            found["folder"] = str(folder)
            record.write_text(json.dumps(found))
    if not found["noise_lsb"] > 0 or found["sig_mv_per_lsb"] == 0:
        raise RuntimeError(f"sense noise figures out of range: {found}")
    return dict(noise_lsb=found["noise_lsb"], mv_per_lsb=abs(found["sig_mv_per_lsb"]))
