"""Corner header and deck runner"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

from bench import cores

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "notch_relay.limits.toml"
CROSSED = ROOT / "bench" / "crossed_corners.toml"
NETLIST_DIR = ROOT / "build" / "netlist"
SPICE_DIR = ROOT / "spice"


class KitError(RuntimeError):
    pass


def read_corners(path):
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corners():
    """The locked corners, the only ones that sign-off and the corner groups know."""
    return read_corners(LIMITS)


def corner_list(name):
    """A locked corner by name, or every corner of a group (ss, ff)."""
    known = corners()
    if name in known:
        return [name]
    group = [corner for corner in known if corner.startswith(name + "_")]
    if not group:
        raise SystemExit(f"unknown corner {name}; choose from {', '.join(known)}, ss or ff")
    return group


def crossed_corners(path=CROSSED):
    """Corners that are run outside sign-off. A name may neither repeat a locked one nor start like a
    locked group (ss_, ff_), which would slip it into that group."""
    locked = corners()
    groups = {f"{corner['process']}_" for corner in locked.values()}
    found = read_corners(path)
    for name in found:
        if name in locked or any(name.startswith(group) for group in groups):
            raise ValueError(f"crossed corner {name} clashes with the locked corners")
    return found


def find_corner(name):
    """A corner by name, locked or crossed."""
    known = corners()
    if name in known:
        return known[name]
    crossed = crossed_corners()
    if name in crossed:
        return crossed[name]
    raise KeyError(f"unknown corner {name}")


def pdk_root():
    """The kit's folder from PDK_ROOT, which has no default."""
    path = os.environ.get("PDK_ROOT", "").strip()
    if not path:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds the asap7 kit")
    return Path(path)


def header(corner_name):
    """The same model, temperature and parameter lines that the sign-off header holds."""
    corner = find_corner(corner_name)
    pdk = pdk_root()
    lines = [f"* {corner_name}",
             f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    pdk = pdk_root()
    text = "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi",
                      f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n"
    (Path(folder) / ".spiceinit").write_text(text)


def leaf_netlist():
    """Every leaf cell netlisted from xschem, in one text."""
    files = sorted(NETLIST_DIR.glob("*.spice"))
    if not files:
        raise FileNotFoundError(f"no leaf netlists in {NETLIST_DIR}; run make first")
    return "\n".join(path.read_text() for path in files)


def environment(folder):
    """Environment for ngspice: SIGNOFF_HEADER and SIGNOFF_NETLIST when signoff runs us, else our own copies."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if not header_path:
        header_path = folder / "header.spice"
        header_path.write_text(header(corner))
    if not netlist_path:
        netlist_path = folder / "cells.spice"
        netlist_path.write_text(leaf_netlist())
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        write_spiceinit(folder)
        env["SPICE_USERINIT_DIR"] = str(folder)
    return Path(header_path), Path(netlist_path), corner, env


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|undefined parameter|"
                        r"unable to open|too (few|many) parameters", re.I | re.M)


def run_ngspice(deck_path, env, timeout_s=3600):
    """Run one deck in its own folder, once a core is free. Raise on an error line or an analysis that never finished."""
    deck_path = Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    with cores.held(), open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=env,
                              stdout=log, stderr=subprocess.STDOUT, timeout=timeout_s)
    text = log_path.read_text(errors="replace")
    errors = ERROR_LINE.findall(text)
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck_path} (exit {done.returncode}); see {log_path}")
    return text
