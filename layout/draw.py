# Draw sintap's layouts into a folder:  python3 layout/draw.py build/gds [core] [taildac]
# (no block named: every block). Each block is one module under layout/ with draw(out_gds_path):
# the core (layout/core.py) and the tail DAC (layout/taildac.py), each its own GDS and its own
# signoff configuration (signoff/core.toml, signoff/taildac.toml). The DAC is meant to abut the
# core's bottom edge with its TAIL output at the core's TAIL pin (layout/core.py's TAIL_PIN, x = 0
# on the core's lower edge); the two are not yet assembled into one cell.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core  # noqa: E402
import taildac  # noqa: E402

BLOCKS = {"core": core, "taildac": taildac}

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
names = sys.argv[2:] or list(BLOCKS)
unknown = [n for n in names if n not in BLOCKS]
if unknown:
    sys.exit(f"draw.py: no block {', '.join(unknown)}; the blocks are {', '.join(BLOCKS)}")
os.makedirs(out, exist_ok=True)
for name in names:
    print("layout:", BLOCKS[name].draw(os.path.join(out, f"{name}.gds")))
