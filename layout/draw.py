# Draw sintap's layouts into a folder:  python3 layout/draw.py build/gds
# Each block is one module under layout/ with draw(out_gds_path). The core is drawn; the tail DAC
# (layout/taildac.py, drawn by the lead) abuts the core's bottom edge with its TAIL output at the
# core's TAIL pin, layout/core.py's TAIL_PIN (x = 0 on the core's lower edge); it is drawn here
# once that module exists.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core  # noqa: E402

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
os.makedirs(out, exist_ok=True)
print("layout:", core.draw(os.path.join(out, "core.gds")))
if os.path.exists(os.path.join(os.path.dirname(os.path.abspath(__file__)), "taildac.py")):
    import taildac  # noqa: E402
    print("layout:", taildac.draw(os.path.join(out, "taildac.gds")))
