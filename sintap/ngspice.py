"""Runs a small ngspice deck on the IHP SG13G2 kit's models, for the project's own tables.

The sign-off benches are run by `signoff`, which supplies models and cells itself; this module is
only for scripts such as the gm/I tables, which need the kit's models outside a bench.
"""

import os
import subprocess
import tempfile
from pathlib import Path

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"


class SimulationError(RuntimeError):
    """ngspice failed, or printed an error: the run's figures are worthless."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SimulationError(f"PDK_ROOT ({root!r}) has no {MODELS}: the IHP SG13G2 kit is needed")
    return Path(root)


def header(process="tt", res="typ", cap="typ", hbt="typ", temp=27):
    """The .lib lines of one corner, as the kit names its sections."""
    models = pdk_root() / MODELS
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{res}",
                "CAP": f"cap_{cap}", "HBT": f"hbt_{hbt}", "DIO": f"dio_{process}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    return "\n".join(lines + [f".temp {temp}", ".option method=gear reltol=1e-4"]) + "\n"


def run(body, timeout=600, **corner):
    """Run `body` (circuit and .control, no models, no .end) at a corner; return ngspice's output."""
    osdi = pdk_root() / OSDI
    with tempfile.TemporaryDirectory(prefix="sintap-ngspice-") as folder:
        init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
        Path(folder, ".spiceinit").write_text("\n".join(init) + "\n")
        deck = Path(folder, "run.sp")
        deck.write_text("* sintap table run\n" + header(**corner) + body + "\n.end\n")
        env = dict(os.environ, SPICE_USERINIT_DIR=folder, HOME=folder)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout)
    text = done.stdout + done.stderr
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed (exit {done.returncode}): {bad[:3] or text[-500:]}")
    return text
