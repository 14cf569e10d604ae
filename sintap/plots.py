"""The datasheet's plots, drawn from the logs of signoff runs (schematic figures).

    python3 -m sintap.plots tune  RUN_DIR_OR_LOG ...   tuning curves: one log of the tune bench per corner
    python3 -m sintap.plots thr   VALUES_CSV           threshold over the mismatch samples, by supply end

Each PNG goes to docs/plots/ and names, in its title, the runs that it was drawn from. A log whose
figures are missing or garbled stops the script (exit 1); nothing is drawn from a part of a run.
"""

import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "docs" / "plots"
BANKS = 4
POINTS = 5


class PlotError(RuntimeError):
    pass


def tune_curves(log_text):
    """{bank: [(vtune, f_ghz)]} from the figures of one tune bench log."""
    figures = dict(re.findall(r"^\s*(fosc_b\d_v\d|vtune_v\d)\s*=\s*(\S+)", log_text, re.M))
    curves = {}
    for bank in range(BANKS):
        points = []
        for k in range(POINTS):
            try:
                points.append((float(figures[f"vtune_v{k}"]), float(figures[f"fosc_b{bank}_v{k}"])))
            except (KeyError, ValueError):
                raise PlotError(f"the tune log lacks a number for bank {bank}, point {k}") from None
        curves[bank] = points
    return curves


def run_name(log):
    """The corner of a run folder (signoff names each run's folder after its corner)."""
    return log.parent.name


def plot_tune(logs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    styles = ["-", "--", ":"]
    names = []
    for index, log in enumerate(logs):
        corner = run_name(log)
        names.append(corner)
        curves = tune_curves(log.read_text())
        for bank, points in curves.items():
            ax.plot([v for v, _ in points], [f for _, f in points], styles[index % 3], marker="o", markersize=3,
                    color=f"C{bank}", label=f"bank {bank:02b}, {corner}")
    ax.axhspan(2.36, 2.52, color="0.9", zorder=0, label="2.36-2.52 GHz")
    ax.set_xlabel("VTUNE (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("tune bench, code 16, schematic; runs: " + ", ".join(names), fontsize=9)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    return save(fig, "tuning.png")


def thr_samples(csv_path):
    """{(vdd, vddl): [threshold_mv]} from a signoff values.csv."""
    groups = {}
    with open(csv_path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != "threshold":
                continue
            match = re.search(r"vdd=(\S+) vddl=(\S+) sample (\d+)", row["where"])
            if not match:
                raise PlotError(f"unread threshold place: {row['where']!r}")
            groups.setdefault((float(match[1]), float(match[2])), []).append(float(row["value"]))
    if not groups:
        raise PlotError(f"no threshold rows in {csv_path}")
    return groups


def plot_thr(csv_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    groups = thr_samples(csv_path)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for index, (key, values) in enumerate(sorted(groups.items())):
        ax.plot([index] * len(values), values, "o", alpha=0.5, markersize=4)
    ax.axhline(455, color="r", lw=0.8)
    ax.axhline(545, color="r", lw=0.8)
    ax.axhline(500, color="0.5", lw=0.8, ls="--")
    ax.set_xticks(range(len(groups)))
    ax.set_xticklabels([f"VCC {a} V\nVDDL {b} V" for a, b in sorted(groups)], fontsize=8)
    ax.set_ylabel("threshold (mV, differential peak)")
    ax.set_title(f"thr bench, tt, {sum(map(len, groups.values()))} mismatch samples, schematic; limits 455-545 mV",
                 fontsize=9)
    ax.grid(alpha=0.3)
    return save(fig, "threshold.png")


def save(fig, name):
    OUT.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(OUT / name)
    return OUT / name


def main(argv):
    if len(argv) < 2 or argv[0] not in ("tune", "thr"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[0] == "tune":
            logs = [Path(arg) / "run.log" if Path(arg).is_dir() else Path(arg) for arg in argv[1:]]
            print(plot_tune(logs))
        else:
            print(plot_thr(Path(argv[1])))
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
