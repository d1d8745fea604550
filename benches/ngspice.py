# ------------------------------------------------------------------------------
# ngspice.py : batch ngspice runs for the command benches
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""

# ngspice reports most failures in its log and still exits 0. A singular
# matrix at the operating point is only a warning when gmin stepping recovers.
FAILURE = re.compile(
    r"(^\s*error\b|\berror:|simulation interrupted|timestep too small"
    r"|no simulations run|could not find|unknown subckt|aborted)",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist, folder and corner values that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def search_header(header_text):
    """The corner's header with its process kept and supply and temperature at 1.2 V, 27 C."""
    text, temps = re.subn(r"^\.temp\s+\S+", ".temp 27", header_text, flags=re.MULTILINE)
    text, vdds = re.subn(r"^\.param\s+vdd\s*=\s*\S+", ".param vdd=1.2", text, flags=re.MULTILINE)
    if temps != 1 or vdds != 1:
        raise SimulationError("header: expected one .temp and one .param vdd line")
    return text


def run(folder, name, deck):
    """Write deck into its own folder and run it; raise on any ngspice failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
        env={**os.environ, "PDK": "ihp-sg13g2"},
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder}/{name}: ngspice exit {result.returncode}")
    found = FAILURE.search(log)
    if found:
        raise SimulationError(f"{folder}/{name}: {found.group(0).strip()}")
    return folder


def run_all(jobs, workers=None):
    """Run (folder, name, deck) jobs, a few at a time, each in its own folder."""
    workers = workers or int(os.environ.get("BUDSET_JOBS", "4"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
