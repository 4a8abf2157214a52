"""Deck assembly and ngspice runs for the command benches."""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# 1 V differential AC drive (vsp, whose current gives zin) from the 100 ohm differential
# source, and the 100 ohm differential load
AC_DRIVE = """vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp rfin_p 50
rsn sn rfin_n 50
rlp rfout_p 0 50
rln rfout_n 0 50
"""


def environment():
    """Run folder, header and netlist that the sign-off run hands over."""
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not set: {', '.join(missing)} (run through signoff)")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name in need[1:]:
        if not pathlib.Path(os.environ[name]).is_file():
            raise RuntimeError(f"{name} names no file: {os.environ[name]}")
    return folder


def corner_vdd():
    return float(os.environ["SIGNOFF_VDD"])


def prelude(blocks=()):
    """Header, library netlist, kit cells and the project's higher levels."""
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lines = [f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {pdk / STDCELLS}"]
    lines += [f".include {ROOT / 'spice' / (block + '.spice')}" for block in blocks]
    return "\n".join(lines) + "\n"


def ngspice(deck, folder, name, timeout=3000):
    """Run one deck in the run folder; raise on any ngspice error."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"running {path.name}", flush=True)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "simulation(s) aborted" in line
              or "timestep too small" in line]
    if proc.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {folder / name}.log: {errors[:2]}")
    return log


def all_figures(log):
    """Every 'name = number' line of a log, by name (a later line wins)."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def figures(log, names):
    """The 'name = number' lines of a log; every name must be there."""
    found = all_figures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"no figure line for {', '.join(missing)}")
    return {name: found[name] for name in names}


def code_sources(code, vdd, prefix="v"):
    """DC levels for canc_dac's true and complement code inputs."""
    lines = []
    for bit in range(5):
        level = (code >> bit) & 1
        lines.append(f"{prefix}c{bit} c{bit} 0 {level * vdd}")
        lines.append(f"{prefix}c{bit}b c{bit}b 0 {(1 - level) * vdd}")
    return "\n".join(lines) + "\n"


def hold(vdd, code, canceller=True):
    """The IP in hold (benches/hold.inc) at one code; canceller False ties vcb to vss."""
    text = (ROOT / "benches/hold.inc").read_text().replace("$ROOT", str(ROOT))
    return f".param vdd={vdd} code={int(code)} canc={1 if canceller else 0}\n{text}"
