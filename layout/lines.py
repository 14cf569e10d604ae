# Heavy drawn lines: what each layout script declares for the current table (layout/currents.py).
from typing import NamedTuple


class Line(NamedTuple):
    """A stretch of one net's wiring. box (x0, y0, x1, y1, um, the block's top cell after
    flattening) holds only this net's metal on the named layers; the current flows along `along`
    ("x" or "y"), so the narrowest cross-section across it inside the box is the width judged.
    layer is one layer name of the kit's technology LEF, or several joined by "+" for a line drawn
    on stacked layers of equal sheet resistance (strapped along its length). current is an
    expression over the currents record's figures (i_tail_ma / 2, for example)."""
    name: str
    layer: str
    box: tuple
    along: str
    current: str


class Cuts(NamedTuple):
    """The cuts of one via layer (Via1..Via4, TopVia1, TopVia2) inside box, in parallel for one
    current: each carries current / count."""
    name: str
    layer: str
    box: tuple
    current: str
