#!/usr/bin/env bash
# ffhot_standin -- the project's own stand-in for the ff_hot runs that the kit's varactor model stops.
#
# The kit's sg13_hv_svaricap wrapper (sg13g2_svaricaphv_mod.lib and its mismatch twin) gives the
# well-to-substrate diode dsubw vj = 0.1 V with ngspice's default junction-potential temperature law;
# vj(T) crosses zero at 52.47 C, and above it every transient that holds the varactors stops at its
# first time point (IHP-Open-PDK issue 1098). Upstream mended it (IHP-Open-PDK pull request 1102) by
# giving that diode the junction potential of the kit's other n-well/substrate junctions; the kit on
# this machine predates the fix.
#
# This script builds, outside the repository, a shadow of the kit in which every file is a link to
# the installed kit except those two files, copied with dsubw's vj = 0.3357 V (the kit's own
# n-well/substrate area junction, doutcaparea_mod in diodes.lib), and runs the varactor benches at
# ff_hot against it with `signoff sim`. Its figures are a stand-in, not a sign-off: the rows stay
# open in signoff/pending until the kit itself is mended. Figures are schematic.
#
# usage: bash benches/ffhot_standin.sh [BENCH ...]     (default: startup tune top pn)
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root"

kit="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2"
models="$kit/libs.tech/ngspice/models"
[ -d "$models" ] || { echo "ffhot_standin: no kit models in $models" >&2; exit 1; }
shadow="${TMPDIR:-/tmp}/sintap-kit-ffhot"
rm -rf "$shadow"
mkdir -p "$shadow/ihp-sg13g2/libs.tech/ngspice/models"

# link everything, one level at a time, down to the models folder
link_all() {  # SRC DST SKIP: link each entry of SRC into DST, except SKIP
    local src=$1 dst=$2 skip=$3 entry
    for entry in "$src"/* "$src"/.[!.]*; do
        [ -e "$entry" ] || continue
        [ "$(basename "$entry")" = "$skip" ] && continue
        ln -s "$entry" "$dst/$(basename "$entry")"
    done
}
for other in "$PDK_ROOT"/*; do
    [ "$(basename "$other")" = ihp-sg13g2 ] || ln -s "$other" "$shadow/$(basename "$other")"
done
link_all "$kit" "$shadow/ihp-sg13g2" libs.tech
link_all "$kit/libs.tech" "$shadow/ihp-sg13g2/libs.tech" ngspice
link_all "$kit/libs.tech/ngspice" "$shadow/ihp-sg13g2/libs.tech/ngspice" models
link_all "$models" "$shadow/ihp-sg13g2/libs.tech/ngspice/models" none

for lib in sg13g2_svaricaphv_mod.lib sg13g2_svaricaphv_mod_mismatch.lib; do
    rm "$shadow/ihp-sg13g2/libs.tech/ngspice/models/$lib"
    sed -E '/^\.model dsubw d /s/ vj = 0\.1 / vj = 0.3357 /' "$models/$lib" \
        > "$shadow/ihp-sg13g2/libs.tech/ngspice/models/$lib"
    # the patch must have taken: exactly one changed card, and no vj = 0.1 left on it
    changed=$(diff "$models/$lib" "$shadow/ihp-sg13g2/libs.tech/ngspice/models/$lib" | grep -c '^>' || true)
    if [ "$changed" != 1 ]; then
        echo "ffhot_standin: expected one changed dsubw card in $lib, found $changed" >&2
        exit 1
    fi
done

benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(startup tune top pn)
echo "ffhot_standin: kit shadow in $shadow (dsubw vj 0.1 -> 0.3357 V); benches ${benches[*]} at ff_hot"
PDK_ROOT="$shadow" signoff sim signoff/sintap.toml "${benches[@]}" --corner ff_hot
