# Draw sintap's layouts into a folder:  python3 layout/draw.py build/gds [BLOCK ...]
# (no block named: every block). Each block is one module under layout/ with draw(out_gds_path),
# its own GDS and its own signoff configuration (signoff/BLOCK.toml); the detector also writes its
# two halves, detector_hold.gds and detector_bias.gds. The DAC is meant to abut the core's bottom
# edge with its TAIL output at the core's TAIL pin (layout/core.py's TAIL_PIN, x = 0 on the core's
# lower edge); the blocks are not yet assembled into one cell.
import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

BLOCKS = ["core", "taildac", "detector", "comparator", "buffer"]

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
names = sys.argv[2:] or list(BLOCKS)
unknown = [n for n in names if n not in BLOCKS]
if unknown:
    sys.exit(f"draw.py: no block {', '.join(unknown)}; the blocks are {', '.join(BLOCKS)}")
os.makedirs(out, exist_ok=True)
for name in names:
    # a block drawn in several cells writes a GDS for each and returns their paths
    written = importlib.import_module(name).draw(os.path.join(out, f"{name}.gds"))
    for path in [written] if isinstance(written, str) else written:
        print("layout:", path)
