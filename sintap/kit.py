"""The kit overlay: ihp-sg13g2 as installed, with the varactor well-diode correction of
IHP-Open-PDK pull request 1102.

The installed kit gives the well-to-substrate diode `dsubw` of `sg13_hv_svaricap` vj = 0.1 V. Under
ngspice's junction-potential temperature law that crosses zero at 52.47 C, and every transient that
holds the varactor stops above it (IHP-Open-PDK issue 1098). The kit's maintainers merged
vj = 0.3357 V for that card (pull request 1102), in sg13g2_svaricaphv_mod.lib and its mismatch twin.

`python3 -m sintap.kit build/kit` makes an overlay of $PDK_ROOT in which every entry is a link to
the installed kit except those two files, copied with that one token changed on the dsubw card.
Where the installed files already carry the correction, it says so and links them unchanged. Any
other content (a missing file, no dsubw card, a card with another vj, more than one card) fails:
the overlay changes exactly one token in each file, or nothing is built.
"""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")
FILES = ("sg13g2_svaricaphv_mod.lib", "sg13g2_svaricaphv_mod_mismatch.lib")
OLD_VJ = "0.1"
NEW_VJ = "0.3357"  # IHP-Open-PDK pull request 1102
CARD = re.compile(r"^(\.model\s+dsubw\s+d\b.*?\bvj\s*=\s*)(\S+)(.*)$", re.M | re.I)


class KitError(RuntimeError):
    """The installed kit is not what the correction was written for: nothing is built."""


def corrected(text, name="model file"):
    """(text with dsubw's vj corrected, True) or (text, False) where it already carries the fix."""
    cards = CARD.findall(text)
    if len(cards) != 1:
        raise KitError(f"{name}: expected one '.model dsubw d' card with a vj, found {len(cards)}")
    vj = cards[0][1]
    if vj == NEW_VJ:
        return text, False
    if vj != OLD_VJ:
        raise KitError(f"{name}: dsubw has vj = {vj}, neither the installed {OLD_VJ} nor the corrected {NEW_VJ}")
    return CARD.sub(lambda m: f"{m[1]}{NEW_VJ}{m[3]}", text), True


def changed_tokens(before, after):
    """The (old, new) pairs of whitespace-separated tokens that differ between two texts of equal shape."""
    a, b = before.split(), after.split()
    if len(a) != len(b):
        raise KitError("the two texts differ in their number of tokens")
    return [(x, y) for x, y in zip(a, b) if x != y]


def _link_all(src, dst, keep):
    """Link each entry of src into dst, except the one named keep (which the caller descends into)."""
    dst.mkdir(parents=True, exist_ok=True)
    for entry in sorted(src.iterdir()):
        if entry.name != keep:
            (dst / entry.name).symlink_to(entry)


def build(installed, overlay):
    """Build the overlay of the kit root `installed` at `overlay`. Returns a line for each model file."""
    installed, overlay = Path(installed).resolve(), Path(overlay).absolute()
    if overlay.resolve() == installed or installed.is_relative_to(overlay.resolve()):
        raise KitError(f"the overlay {overlay} can't be the installed kit {installed}: unset PDK_ROOT's overlay first")
    models = installed / MODELS
    texts = {}
    for name in FILES:
        path = models / name
        if not path.is_file():
            raise KitError(f"{path} is missing")
        texts[name] = corrected(path.read_text(), str(path))
    if overlay.exists() or overlay.is_symlink():
        shutil.rmtree(overlay) if overlay.is_dir() and not overlay.is_symlink() else overlay.unlink()
    # every level from the kit root down to the models folder is a real folder of links
    parts = MODELS.parts
    src, dst = installed, overlay
    for depth, part in enumerate(parts):
        _link_all(src, dst, part)
        src, dst = src / part, dst / part
    _link_all(src, dst, None)
    lines = []
    for name, (text, changed) in texts.items():
        target = dst / name
        if changed:
            target.unlink()
            target.write_text(text)
            diff = changed_tokens((models / name).read_text(), text)
            if diff != [(f"{OLD_VJ}", f"{NEW_VJ}")] and diff != [(f"vj={OLD_VJ}", f"vj={NEW_VJ}")]:
                raise KitError(f"{name}: the overlay differs from the installed file in {diff}, not in dsubw's vj alone")
            lines.append(f"kit: {name}: dsubw vj {OLD_VJ} -> {NEW_VJ} (IHP-Open-PDK pull request 1102)")
        else:
            lines.append(f"kit: {name}: the installed kit already carries dsubw vj = {NEW_VJ}; linked unchanged")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("overlay", help="folder to build, e.g. build/kit")
    parser.add_argument("--installed", default=os.environ.get("SINTAP_INSTALLED_PDK_ROOT") or os.environ.get("PDK_ROOT"),
                        help="the installed kit's PDK_ROOT (default: $SINTAP_INSTALLED_PDK_ROOT, else $PDK_ROOT)")
    args = parser.parse_args(argv)
    if not args.installed:
        print("kit: neither --installed nor PDK_ROOT names the installed kit", file=sys.stderr)
        return 2
    try:
        for line in build(args.installed, args.overlay):
            print(line)
    except (KitError, OSError) as error:
        print(f"kit: {error}", file=sys.stderr)
        return 1
    print(f"kit: overlay of {Path(args.installed).resolve()} at {Path(args.overlay).absolute()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
