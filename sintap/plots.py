"""The datasheet's plots, drawn from the logs of signoff runs or from committed records.

    python3 -m sintap.plots tune  RUN_DIR_OR_LOG ...   tuning curves: one log of the tune bench per corner
    python3 -m sintap.plots thr   VALUES_CSV           threshold over the mismatch samples, by supply end
    python3 -m sintap.plots amp   RECORD               the model's amplitude at all 32 codes, each corner,
                                                       with the transistor runs at the SAR's codes
                                                       (record curves: make curves)
    python3 -m sintap.plots freq  RECORD               the model's frequency over 4 banks x 21 VTUNE points,
                                                       each corner, with the tune bench's transistor points;
                                                       prints the model's largest difference from them
    python3 -m sintap.plots pn    RECORD               the phase-noise estimate against offset with its
                                                       terms, each corner (record pn_terms: make pn-terms)

Each PNG goes to doc/plots/ and names, in its title, the runs or the record that it was drawn
from. A figure that is missing or garbled stops the script (exit 1); nothing is drawn from a part
of a run, nor from a record whose run exited non-zero.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from . import pnoise

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"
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
    ax.set_title("tune bench, code 16 (the drawn blocks extracted, tank schematic); runs: " + ", ".join(names), fontsize=8)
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
    ax.set_title(f"thr bench, tt, {sum(map(len, groups.values()))} mismatch samples, detector and comparator extracted; limits 455-545 mV",
                 fontsize=9)
    ax.grid(alpha=0.3)
    return save(fig, "threshold.png")


# ---- committed records (benches/record.sh): their tables and their run lines ------------------

TABLE_HEAD = re.compile(r"^# table: python3 -m sintap\.records table \S+\s+(\w+)\s")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def record_status(text):
    """The exit status that benches/record.sh wrote in a record's head; a record without one fails."""
    match = re.search(r"^# wall time: \d+ s; exit status: (\d+)$", text, re.M)
    if not match:
        raise PlotError("the record has no '# wall time: N s; exit status: S' line: not made by benches/record.sh")
    return int(match[1])


def record_tables(text):
    """{bench: {run: {figure: value}}} from the '# table:' blocks of a record (sintap.records table).

    Every cell must be a number ('-', a figure the run did not print, is left out, so asking for
    it fails); a row whose cells don't match its header, or a table without its 'misses:' line,
    is garbled and fails.
    """
    tables, lines = {}, text.splitlines()
    k = 0
    while k < len(lines):
        head = TABLE_HEAD.match(lines[k])
        if not head:
            k += 1
            continue
        bench = head[1]
        if k + 1 >= len(lines) or not lines[k + 1].startswith("run "):
            raise PlotError(f"table of {bench} at line {k + 1}: no header row")
        names = lines[k + 1].split()[1:]
        k += 2
        while k < len(lines) and not lines[k].startswith("misses:"):
            cells = lines[k].split()
            if lines[k].startswith("# table:") or len(cells) != len(names) + 1:
                raise PlotError(f"table of {bench}: garbled row {lines[k]!r}")
            figures = tables.setdefault(bench, {}).setdefault(cells[0], {})
            for name, cell in zip(names, cells[1:]):
                if cell == "-":
                    continue
                if not NUMBER.match(cell) or not math.isfinite(float(cell)):
                    raise PlotError(f"table of {bench}, run {cells[0]}: {name} is {cell!r}, not a number")
                figures[name] = float(cell)
            k += 1
        if k >= len(lines):
            raise PlotError(f"table of {bench}: no 'misses:' line at its end")
        k += 1
    if not tables:
        raise PlotError("the record has no '# table:' block")
    return tables


def figure(tables, bench, run, name):
    try:
        return tables[bench][run][name]
    except KeyError:
        raise PlotError(f"the record has no {name} of bench {bench} at {run}") from None


CORNERS = ("tt", "ss_cold", "ff_hot")
FINE_MV = tuple(range(200, 1201, 50))   # the model bench's 21 VTUNE points (fmodel_b<B>_t<MV>)
SAR_STEPS = 5


def model_amplitudes(tables, corner):
    """([A at codes 0..31] of the model, [(code, A)] of the transistors at the SAR's codes)."""
    model = [figure(tables, "model", corner, f"amodel_c{code}_v") for code in range(32)]
    tran = []
    for step in range(1, SAR_STEPS + 1):
        code = figure(tables, "model", corner, f"sar_step{step}_code")
        if code != int(code) or not 0 <= code <= 31:
            raise PlotError(f"{corner}: sar_step{step}_code = {code} is not a code 0..31")
        tran.append((int(code), figure(tables, "model", corner, f"sar_step{step}_tran_v")))
    return model, tran


def model_frequencies(tables, corner):
    """({bank: [(VTUNE, GHz)] of the model at 21 points}, {bank: [(VTUNE, GHz)] of the tune bench})."""
    model, tune = {}, {}
    vtunes = [figure(tables, "tune", corner, f"vtune_v{k}") for k in range(POINTS)]
    for bank in range(BANKS):
        model[bank] = [(mv / 1000, figure(tables, "model", corner, f"fmodel_b{bank}_t{mv}")) for mv in FINE_MV]
        tune[bank] = [(v, figure(tables, "tune", corner, f"fosc_b{bank}_v{k}")) for k, v in enumerate(vtunes)]
        if any(f <= 0 for _, f in model[bank] + tune[bank]):
            raise PlotError(f"{corner}, bank {bank}: a frequency that is not positive")
    return model, tune


def freq_differences(model, tune):
    """[(bank, VTUNE, model GHz, tune GHz, %)] at the tune bench's points (the model's fine points
    there: VTUNE on the 50 mV grid), the model's difference relative to the tune bench."""
    out = []
    for bank, points in tune.items():
        at = {round(v * 1000): f for v, f in model[bank]}
        for v, f_tune in points:
            key = round(v * 1000)
            if key not in at:
                raise PlotError(f"the model has no point at VTUNE {v} V, bank {bank}")
            out.append((bank, v, at[key], f_tune, 100 * (at[key] - f_tune) / f_tune))
    return out


def _record(path):
    text = Path(path).read_text()
    status = record_status(text)
    if status != 0:
        raise PlotError(f"{path}: its run exited {status}; nothing is drawn from a failed record")
    return text


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}


def plot_amp(record):
    tables = record_tables(_record(record))
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        model, tran = model_amplitudes(tables, corner)
        ax.plot(range(32), model, STYLES[corner], color=f"C{index}", label=f"model, {corner}")
        ax.plot([c for c, _ in tran], [a for _, a in tran], "o", color=f"C{index}", markersize=5,
                markerfacecolor="none", label=f"transistors, SAR's codes, {corner}")
    ax.axhspan(0.40, 0.65, color="0.9", zorder=0, label="0.40-0.65 V window")
    ax.axhline(0.5, color="r", lw=0.8, ls="--", label="500 mV threshold")
    ax.set_xlabel("code (BANK 01, VTUNE 0.7 V, the corner's VCC)")
    ax.set_ylabel("differential peak amplitude (V)")
    ax.set_xlim(-0.5, 31.5)
    ax.set_title(f"model (lines) and static-code transistor runs (circles);\n"
                 f"record {Path(record).stem}, whose head says which blocks were extracted", fontsize=8)
    ax.legend(fontsize=6, ncol=2, loc="upper left")
    ax.grid(alpha=0.3)
    return save(fig, "model_amplitude.png")


def plot_freq(record):
    tables = record_tables(_record(record))
    plt = _pyplot()
    fig, axes = plt.subplots(1, 3, figsize=(6.4, 4.2), dpi=100, sharey=True)
    rows = []
    for ax, corner in zip(axes, CORNERS):
        model, tune = model_frequencies(tables, corner)
        for bank in range(BANKS):
            ax.plot([v for v, _ in model[bank]], [f for _, f in model[bank]], "-", color=f"C{bank}", lw=1,
                    label=f"bank {bank:02b}, model")
            ax.plot([v for v, _ in tune[bank]], [f for _, f in tune[bank]], "o", color=f"C{bank}", markersize=3.5,
                    markerfacecolor="none", label=f"bank {bank:02b}, transistors")
        ax.axhspan(2.36, 2.52, color="0.9", zorder=0)
        ax.set_title(corner, fontsize=8)
        ax.set_xlabel("VTUNE (V)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
        rows += [(corner,) + d for d in freq_differences(model, tune)]
    axes[0].set_ylabel("frequency (GHz); band 2.36-2.52 GHz shaded", fontsize=8)
    handles, labels = axes[0].get_legend_handles_labels()
    fig.legend(handles, labels, fontsize=6, ncol=4, loc="lower center")
    fig.suptitle(f"model (lines) and tune bench at code 16 (circles);\n"
                 f"record {Path(record).stem}, whose head says which blocks were extracted", fontsize=8)
    fig.tight_layout(rect=(0, 0.1, 1, 1))
    path = save(fig, "model_frequency.png", tight=False)
    return path, rows


def pn_points(text):
    """{corner: {figure: value}} from the run lines ('pn CORNER: name=value, ...') of record pn_terms."""
    found = {}
    for corner, rest in re.findall(r"^pn (\w+): (.*)$", text, re.M):
        if " and " in rest and re.search(r"and \d+ more$", rest):
            raise PlotError(f"pn {corner}: the record's line is cut short")
        figures = {}
        for item in rest.split(", "):
            name, sep, value = item.partition("=")
            if not sep or not NUMBER.match(value) or not math.isfinite(float(value)):
                raise PlotError(f"pn {corner}: {item!r} is not name=number")
            figures[name] = float(value)
        found[corner] = figures
    if not found:
        raise PlotError("no 'pn CORNER: ...' line in the record")
    return found


PN_NEEDS = ("f0_ghz", "amp_v", "rp_ohm", "q_loaded", "f_total", "kvco_mhz_per_v", "sv_ctrl_v2hz",
            "pn_tank_dbc", "pn_leeson_dbc", "pn_fm_dbc", "pn_total_dbc")


def corner_temps(limits):
    """{corner: temperature (K)} from the locked limits file's [[corner]] tables."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    temps = {c["name"]: float(c["temp"]) + 273.15 for c in corners if "name" in c and "temp" in c}
    if not temps:
        raise PlotError(f"{limits} names no corner with a temperature")
    return temps


def pn_terms(figures, temp_k, offsets):
    """{term: [dBc/Hz at each offset]}: the tank alone (F = 1), Leeson with F, the FM term, their sum
    (sintap.pnoise, from the figures that the pn bench printed). The terms at 1 MHz must give the
    record's own figures within 0.05 dB, or the inputs are not the ones it printed from."""
    for name in PN_NEEDS:
        if name not in figures:
            raise PlotError(f"the pn line lacks {name}")
    g = figures
    f0, kvco = g["f0_ghz"] * 1e9, g["kvco_mhz_per_v"] * 1e6

    def at(offset):
        tank = pnoise.leeson_dbc(offset, f0, g["q_loaded"], g["rp_ohm"], g["amp_v"], 1.0, temp_k)
        leeson = pnoise.leeson_dbc(offset, f0, g["q_loaded"], g["rp_ohm"], g["amp_v"], g["f_total"], temp_k)
        fm = pnoise.fm_dbc(offset, kvco, g["sv_ctrl_v2hz"])
        return {"tank": tank, "leeson": leeson, "fm": fm, "total": pnoise.add_dbc(leeson, fm)}

    check = at(1e6)
    for term, name in (("tank", "pn_tank_dbc"), ("leeson", "pn_leeson_dbc"), ("fm", "pn_fm_dbc"), ("total", "pn_total_dbc")):
        if abs(check[term] - g[name]) > 0.05:
            raise PlotError(f"{name}: {check[term]:.3f} dBc/Hz from the printed inputs against {g[name]} printed")
    terms = {term: [] for term in check}
    for offset in offsets:
        for term, value in at(offset).items():
            terms[term].append(value)
    return terms


def plot_pn(record, limits):
    text = _record(record)
    points, temps = pn_points(text), corner_temps(limits)
    offsets = [10 ** (5 + k / 20) for k in range(41)]      # 100 kHz .. 10 MHz, 20 points a decade
    plt = _pyplot()
    fig, axes = plt.subplots(1, 3, figsize=(6.4, 4.2), dpi=100, sharey=True)
    styles = {"tank": ("C0", ":"), "leeson": ("C1", "--"), "fm": ("C2", "-."), "total": ("k", "-")}
    labels = {"tank": "tank alone (F = 1)", "leeson": "Leeson with F", "fm": "FM (control noise)", "total": "sum"}
    for ax, corner in zip(axes, CORNERS):
        if corner not in points or corner not in temps:
            raise PlotError(f"the record or the limits file lacks corner {corner}")
        terms = pn_terms(points[corner], temps[corner], offsets)
        for term, values in terms.items():
            color, style = styles[term]
            ax.semilogx(offsets, values, style, color=color, lw=1.5 if term == "total" else 1.0, label=labels[term])
        ax.set_title(f"{corner}: {terms['total'][20]:.1f} dBc/Hz at 1 MHz", fontsize=8)
        ax.set_xlabel("offset (Hz)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("L (dBc/Hz), ESTIMATE", fontsize=8)
    handles, names = axes[0].get_legend_handles_labels()
    fig.legend(handles, names, fontsize=7, ncol=4, loc="lower center")
    fig.suptitle(f"phase noise, an ESTIMATE (Leeson with the tapped tank's F, sintap.pnoise; no periodic noise\n"
                 f"analysis) at the calibrated code; record {Path(record).stem} (its head says which blocks were extracted)",
                 fontsize=7.5)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    return save(fig, "phase_noise.png", tight=False)


def save(fig, name, tight=True):
    OUT.mkdir(parents=True, exist_ok=True)
    if tight:
        fig.tight_layout()
    fig.savefig(OUT / name)
    return OUT / name


LIMITS = ROOT / "signoff" / "sintap.limits.toml"


def main(argv):
    if len(argv) < 2 or argv[0] not in ("tune", "thr", "amp", "freq", "pn"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[0] == "tune":
            logs = [Path(arg) / "run.log" if Path(arg).is_dir() else Path(arg) for arg in argv[1:]]
            print(plot_tune(logs))
        elif argv[0] == "thr":
            print(plot_thr(Path(argv[1])))
        elif argv[0] == "amp":
            print(plot_amp(Path(argv[1])))
        elif argv[0] == "pn":
            print(plot_pn(Path(argv[1]), LIMITS))
        else:
            path, rows = plot_freq(Path(argv[1]))
            print(f"figures: model against the tune bench's transistor runs (code 16), record {Path(argv[1]).stem}")
            print("corner    bank  VTUNE (V)  model (GHz)  tune (GHz)  model - tune (%)")
            for corner, bank, v, fm, ft, pct in rows:
                print(f"{corner:8s}  {bank:02b}    {v:9.2f}  {fm:11.5f}  {ft:10.5f}  {pct:+16.3f}")
            for corner in CORNERS:
                worst = max((r for r in rows if r[0] == corner), key=lambda r: abs(r[5]))
                print(f"freq_err_pct_{corner} = {worst[5]:.3f}")
            print(path)
    except (PlotError, OSError, tomllib.TOMLDecodeError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
