"""Shared pieces of the sigvtm benches: corner headers, netlist assembly and parallel ngspice runs."""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
LIMITS = ROOT / "signoff" / "sigvtm.limits.toml"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = MODELS.parent / "osdi"

T_CLK = 1 / 256e6

# leaf cells in dependency order, then the generated banks and the top
LEAVES = ["sigvtm_stage", "sigvtm_pi", "sigvtm_ring", "sigvtm_mux", "sigvtm_div", "sigvtm_bias", "sigvtm_lock",
          "sigvtm_sadff", "sigvtm_loop", "sigvtm_pgate"]
PARENTS = ["sigvtm_fbank", "sigvtm_tbank", "sigvtm"]


class SimError(RuntimeError):
    pass


def corners():
    """Corner table of the locked limits file, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner_name, seed=None, vrail=None):
    """Models, temperature and parameters of a corner, as signoff writes them.

    A seed selects the kit's mismatch sections and one draw of them. Under a signoff command bench the
    header signoff wrote is used instead, so the corner and seed are exactly the run's own.
    """
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        text = pathlib.Path(given).read_text()
    else:
        corner = corners()[corner_name]
        mismatch = "_mismatch" if seed else ""
        process = corner["process"]
        res = corner.get("res", "typ")
        cap = corner.get("cap", "typ")
        hbt = corner.get("hbt", "typ")
        lines = [
            f".lib {MODELS}/cornerMOSlv.lib mos_{process}{mismatch}",
            f".lib {MODELS}/cornerMOShv.lib mos_{process}{mismatch}",
            f".lib {MODELS}/cornerRES.lib res_{res}{mismatch}",
            f".lib {MODELS}/cornerCAP.lib cap_{cap}{mismatch}",
            f".lib {MODELS}/cornerHBT.lib hbt_{hbt}{mismatch}",
            f".lib {MODELS}/cornerDIO.lib dio_{process}",
            f".option seed={seed or 1}",
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}",
        ]
        lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
        text = "\n".join(lines) + "\n"
    if vrail is not None:
        text += f".param vrail={vrail}\n"
    return text


def netlist_text(leaves=LEAVES, parents=PARENTS):
    """The macro's cells as one text: signoff's copy of the leaf cells when it gave one, then banks and top."""
    given = os.environ.get("SIGNOFF_NETLIST")
    parts = [pathlib.Path(given).read_text()] if given else [(CELLS / f"{name}.sp").read_text() for name in leaves]
    parts += [(CELLS / f"{name}.sp").read_text() for name in parents]
    return "\n".join(parts)


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def run_deck(folder, deck, minutes=60):
    """Run one ngspice deck single-threaded in its own folder; returns the log text.

    Any error line, a missing end of run or a non-zero exit raises SimError, so a run that fails never
    passes for a result.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=environment)
    except subprocess.TimeoutExpired:
        raise SimError(f"{folder}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                        r"Unable to open|no such command|^Undefined parameter", line)]
    if done.returncode != 0 or bad:
        raise SimError(f"{folder}: ngspice failed: {(bad or [f'exit {done.returncode}'])[0].strip()}")
    return log


def parallel(function, items, workers=None):
    """function(item) for each item in separate processes, results in order; the first error is raised."""
    workers = workers or int(os.environ.get("SIGVTM_JOBS", os.cpu_count() or 2))
    with concurrent.futures.ProcessPoolExecutor(max(1, min(workers, len(items)))) as pool:
        return list(pool.map(function, items))


def measured(log, name):
    """Value of 'name = number' printed by a deck; raises if it is missing or not a number."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise SimError(f"no value printed for {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise SimError(f"{name} is not a number: {found[-1]}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SimError(f"{name} is not finite")
    return value
