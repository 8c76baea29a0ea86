#!/usr/bin/env python3
# ------------------------------------------------------------------------
# flash_characterise.py             flash figures outside sign-off, plots
# ------------------------------------------------------------------------
"""usage: python3 benches/flash_characterise.py FOLDER [SVG_FOLDER]

FOLDER holds the signoff sim folders every, history, montecarlo and
crossings of `make characterise-flash`."""

import csv
import importlib.util
import pathlib
import re
import sys

import numpy

TRANSITIONS = 31
LSB_MV      = 28.125
LIMIT       = 0.5
HISTORY     = (1, 8, 24, 31)
SAMPLES     = 40
CLOCKED     = (0, 1, 2, 3)
CROSSINGS   = ("ss_cold_typical", "ff_hot_typical", "ss_passives_low", "ff_passives_high")
ROWS        = ("dnl_nominal", "inl_nominal", "kick", "ends_confirmed")
HISTORY_FIGURES = ("history_same_mv", "history_other_mv", "history_shift_mv",
                   "history_residue_mv", "reset_kick_mv")

spec = importlib.util.spec_from_file_location(
    "flash_linearity", pathlib.Path(__file__).with_name("flash_linearity.py"))
flash_linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flash_linearity)
Refused = flash_linearity.Refused
linearity = flash_linearity.linearity


# ---------------------------------------------------------------- reading

def run_folder(folder, name):
    path = pathlib.Path(folder) / "spec" / "flash" / name
    if not path.is_dir():
        raise Refused(f"{path}: no such run folder")
    return path


def sample_name(sample, corner="tt"):
    return corner if sample == 0 else f"{corner}_sample_{sample}"


def figures(path):
    """name = value lines of a run's log, each a finite number"""
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    table = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", path.read_text(errors="replace"), re.M):
        try:
            table[name] = float(value)
        except ValueError:
            raise Refused(f"{path}: {name} = {value} is not a number") from None
        if not numpy.isfinite(table[name]):
            raise Refused(f"{path}: {name} = {value} is not finite")
    return table


def needed(table, names, path):
    missing = [name for name in names if name not in table]
    if missing:
        raise Refused(f"{path}: no {', '.join(missing)}")
    return [table[name] for name in names]


def clocked(path, mismatch):
    """static, quarter-LSB and clocked levels in mV and the bisected flags of a clocked.txt"""
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    lines = [text.split() for text in path.read_text(errors="replace").splitlines() if text.strip()]
    if not lines or lines[0] != ["mismatch", str(mismatch)]:
        raise Refused(f"{path}: the first line is not 'mismatch {mismatch}'")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise Refused(f"{path} line {number}: garbled row '{' '.join(fields)}'") from None
        if len(row) != 5 or not numpy.all(numpy.isfinite(row)):
            raise Refused(f"{path} line {number}: garbled row '{' '.join(fields)}'")
        rows.append(row)
    if len(rows) != TRANSITIONS:
        raise Refused(f"{path}: {len(rows)} transitions, not {TRANSITIONS}")
    k, static, quarter, level, flags = numpy.array(rows).T
    if not numpy.array_equal(k, numpy.arange(1, TRANSITIONS + 1)):
        raise Refused(f"{path}: transitions out of order")
    if not numpy.all((flags == 0) | (flags == 1)):
        raise Refused(f"{path}: a bisected flag is neither 0 nor 1")
    if numpy.any((flags == 0) & (level != static)):
        raise Refused(f"{path}: a transition that was not bisected moved")
    for name, values in (("static", static), ("quarter", quarter), ("clocked", level)):
        if numpy.any(numpy.diff(values) <= 0):
            raise Refused(f"{path}: {name} levels out of order")
    return static, quarter, level, flags


def crossings(path):
    """static crossings in mV of a Monte Carlo run's crossings.txt"""
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    return flash_linearity.read(path)


# ---------------------------------------------------------------- figures

def largest(values):
    """index and value of the largest magnitude, the first of equals"""
    values = numpy.asarray(values, dtype=float)
    index = int(numpy.argmax(numpy.abs(values)))
    return index, values[index]


def extremes(levels):
    """largest |DNL| and |INL| in LSB of a set of transition levels"""
    lsb, dnl, inl = linearity(levels)
    return float(numpy.abs(dnl).max()), float(numpy.abs(inl).max())


def worst_sample(samples):
    """the sample whose larger of largest |DNL| and |INL| is greatest, the first of equals"""
    if not samples:
        raise Refused("no Monte Carlo samples")
    scores = [max(extremes(levels)) for levels in samples.values()]
    return list(samples)[int(numpy.argmax(scores))]


def clocked_rows(every, montecarlo):
    rows = []
    for sample in CLOCKED:
        folder = run_folder(every, sample_name(sample, "tt_every_1.0"))
        static, quarter, level, flags = clocked(folder / "clocked.txt", int(sample > 0))
        if sample:
            signed = crossings(run_folder(montecarlo, sample_name(sample)) / "crossings.txt")
            if numpy.abs(signed - static).max() > 1e-3:
                raise Refused(f"{folder}: its static crossings are not those of sample {sample}"
                              f" of the Monte Carlo run")
        log = figures(folder / "run.log")
        evaluations, = needed(log, ["evaluations"], folder / "run.log")
        k, difference = largest(level - static)
        rows.append(dict(sample=sample, evaluations=int(evaluations), bisected=int(flags.sum()),
                         k=k + 1, difference=difference,
                         static=extremes(static), clocked=extremes(level),
                         quarter=largest(quarter - static),
                         static_levels=static, clocked_levels=level))
    return rows


def history_rows(history):
    rows = []
    for k in HISTORY:
        path = run_folder(history, f"tt_history_{k}.0") / "run.log"
        rows.append([k] + needed(figures(path), HISTORY_FIGURES, path))
    return rows


def crossing_table(crossings):
    """every row's value at every crossing corner, from the sim's values.csv"""
    path = pathlib.Path(crossings) / "spec" / "values.csv"
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    table = {}
    with open(path, newline="") as values:
        for record in csv.DictReader(values):
            try:
                table[record["row"], record["where"]] = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise Refused(f"{path}: garbled record {record}") from None
    missing = [f"{row} at {corner}" for row in ROWS for corner in CROSSINGS if (row, corner) not in table]
    if missing:
        raise Refused(f"{path}: no {', '.join(missing)}")
    return [[row] + [table[row, corner] for corner in CROSSINGS] for row in ROWS]


def montecarlo_levels(montecarlo):
    return {sample: crossings(run_folder(montecarlo, sample_name(sample)) / "crossings.txt")
            for sample in range(1, SAMPLES + 1)}


# ---------------------------------------------------------------- plots

def svg_frame(width, height):
    return [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}"'
            f' font-family="sans-serif" font-size="11">',
            '<!-- drawn by benches/flash_characterise.py from the runs of make characterise-flash -->',
            f'<rect width="{width}" height="{height}" fill="white"/>']


def svg_axes(lines, box, xs, ys, xlabel, ylabel, xticks, yticks):
    """axes in box (left, top, width, height) and the mapping of data to it"""
    left, top, width, height = box
    x0, x1 = xs
    y0, y1 = ys
    def at(x, y):
        return left + (x - x0) / (x1 - x0) * width, top + (y1 - y) / (y1 - y0) * height
    lines.append(f'<rect x="{left}" y="{top}" width="{width}" height="{height}" fill="none" stroke="black"/>')
    for tick in yticks:
        _, y = at(x0, tick)
        lines.append(f'<line x1="{left}" y1="{y:.1f}" x2="{left + width}" y2="{y:.1f}" stroke="#ddd"/>')
        lines.append(f'<text x="{left - 4}" y="{y + 4:.1f}" text-anchor="end">{tick:g}</text>')
    for tick in xticks:
        x, _ = at(tick, y0)
        lines.append(f'<text x="{x:.1f}" y="{top + height + 14}" text-anchor="middle">{tick:g}</text>')
    lines.append(f'<text x="{left + width / 2}" y="{top + height + 28}" text-anchor="middle">{xlabel}</text>')
    lines.append(f'<text x="{left}" y="{top - 6}">{ylabel}</text>')
    return at


def svg_marker(lines, px, py, colour, marker):
    """one point, drawn as a circle, square, triangle or open diamond"""
    if marker == "circle":
        lines.append(f'<circle cx="{px:.1f}" cy="{py:.1f}" r="2.5" fill="{colour}"/>')
    elif marker == "square":
        lines.append(f'<rect x="{px - 2.5:.1f}" y="{py - 2.5:.1f}" width="5" height="5" fill="{colour}"/>')
    elif marker == "triangle":
        lines.append(f'<polygon points="{px:.1f},{py - 3.5:.1f} {px + 3.2:.1f},{py + 2.2:.1f}'
                     f' {px - 3.2:.1f},{py + 2.2:.1f}" fill="{colour}"/>')
    elif marker == "diamond":
        lines.append(f'<polygon points="{px:.1f},{py - 3.5:.1f} {px + 3.5:.1f},{py:.1f} {px:.1f},{py + 3.5:.1f}'
                     f' {px - 3.5:.1f},{py:.1f}" fill="white" stroke="{colour}" stroke-width="1.2"/>')
    else:
        raise ValueError(f"no marker {marker}")


def svg_trace(lines, at, xs, ys, colour, dashed, marker):
    points = " ".join("%.1f,%.1f" % at(x, y) for x, y in zip(xs, ys))
    dash = ' stroke-dasharray="6,4"' if dashed else ""
    lines.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.2"{dash}/>')
    for x, y in zip(xs, ys):
        svg_marker(lines, *at(x, y), colour, marker)


def linearity_svg(traces):
    """DNL and INL per transition; traces are (label, colour, dashed, marker, levels)"""
    lines = svg_frame(560, 440 + 16 * len(traces))
    for panel, (name, top) in enumerate((("DNL (LSB)", 24), ("INL (LSB)", 234))):
        at = svg_axes(lines, (60, top, 480, 150), (0, 32), (-0.5, 0.5),
                      "code k" if panel == 0 else "transition k", name,
                      range(0, 33, 4), (-0.5, -0.25, 0, 0.25, 0.5))
        for label, colour, dashed, marker, levels in traces:
            lsb, dnl, inl = linearity(levels)
            if panel == 0:
                svg_trace(lines, at, range(1, TRANSITIONS), dnl, colour, dashed, marker)
            else:
                svg_trace(lines, at, range(1, TRANSITIONS + 1), inl, colour, dashed, marker)
    for row, (label, colour, dashed, marker, levels) in enumerate(traces):
        y = 444 + 16 * row
        dash = ' stroke-dasharray="6,4"' if dashed else ""
        lines.append(f'<line x1="64" y1="{y - 4}" x2="100" y2="{y - 4}" stroke="{colour}" stroke-width="1.2"{dash}/>')
        svg_marker(lines, 82, y - 4, colour, marker)
        lines.append(f'<text x="108" y="{y}">{label}</text>')
    return "\n".join(lines + ["</svg>"]) + "\n"


def histogram_svg(offsets, width_mv=0.5):
    """histogram of the transitions' offsets from their ideal thresholds"""
    edges = numpy.arange(numpy.floor(offsets.min() / width_mv) * width_mv,
                         offsets.max() + width_mv, width_mv)
    counts, edges = numpy.histogram(offsets, edges)
    tick = max(10, int(numpy.ceil(counts.max() / 50.0)) * 10)
    top = int(numpy.ceil(counts.max() / tick) * tick)
    lines = svg_frame(560, 310)
    span = 2 * numpy.ceil(max(abs(edges[0]), abs(edges[-1])) / 2)
    at = svg_axes(lines, (60, 30, 480, 230), (-span, span), (0, top),
                  "offset from the ideal threshold (mV)", "count",
                  range(-int(span), int(span) + 1, 2), range(0, top + 1, tick))
    for count, low, high in zip(counts, edges[:-1], edges[1:]):
        x0, y0 = at(low, count)
        x1, y1 = at(high, 0)
        lines.append(f'<rect x="{x0:.1f}" y="{y0:.1f}" width="{x1 - x0:.1f}" height="{y1 - y0:.1f}"'
                     f' fill="#4a7ab5" stroke="white"/>')
    sigma = offsets.std(ddof=1)
    lines.append(f'<text x="540" y="24" text-anchor="end">{offsets.size} offsets, mean {offsets.mean():.2f} mV,'
                 f' sigma {sigma:.2f} mV</text>')
    return "\n".join(lines + ["</svg>"]) + "\n"


# ---------------------------------------------------------------- report

def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    root = pathlib.Path(argv[1])
    try:
        samples = montecarlo_levels(root / "montecarlo")
        rows = clocked_rows(root / "every", root / "montecarlo")
        history = history_rows(root / "history")
        crossing = crossing_table(root / "crossings")
    except Refused as error:
        print(f"flash_characterise: {error}", file=sys.stderr)
        return 1

    print("every transition on the clock (mV, LSB)")
    print("run          evaluations  bisected  largest clocked - static  "
          "static DNL  static INL  clocked DNL  clocked INL  largest quarter - one-LSB")
    for row in rows:
        name = "tt" if not row["sample"] else f"sample {row['sample']}"
        k, quarter = row["quarter"]
        print(f"{name:<12} {row['evaluations']:>11}  {row['bisected']:>8}  "
              f"{row['difference']:>+11.3f} at T{row['k']:<10} "
              f"{row['static'][0]:>10.3f}  {row['static'][1]:>10.3f}  "
              f"{row['clocked'][0]:>11.3f}  {row['clocked'][1]:>11.3f}  "
              f"{quarter:>+13.4f} at T{k + 1}")

    print("\nhistory after a full-scale cycle at tt (mV)")
    print("transition  own sign  other sign   shift  tap residue  reset kick")
    for k, same, other, shift, residue, kick in history:
        print(f"T{k:<10} {same:>+8.3f}  {other:>+10.3f}  {shift:>+6.3f}  {residue:>+11.3f}  {kick:>10.3f}")

    print("\ncrossing corners, nominal runs")
    print("row              " + "  ".join(f"{corner:>16}" for corner in CROSSINGS))
    for row in crossing:
        print(f"{row[0]:<16} " + "  ".join(f"{value:>16.4g}" for value in row[1:]))

    worst = worst_sample(samples)
    dnl, inl = extremes(samples[worst])
    print(f"\nworst Monte Carlo sample {worst}: largest |DNL| {dnl:.3f} LSB, |INL| {inl:.3f} LSB")
    ideal = (numpy.arange(1, TRANSITIONS + 1) - 16) * LSB_MV
    offsets = numpy.concatenate([levels - ideal for levels in samples.values()])
    print(f"offsets over {len(samples)} samples: sigma {offsets.std(ddof=1):.3f} mV,"
          f" mean {offsets.mean():+.3f} mV, largest {largest(offsets)[1]:+.3f} mV")

    if len(argv) == 3:
        folder = pathlib.Path(argv[2])
        clocked_worst = max(rows[1:], key=lambda row: max(row["clocked"]))
        traces = [("tt, on the clock", "#000000", False, "circle", rows[0]["clocked_levels"]),
                  (f"Monte Carlo sample {worst}, static crossings", "#c0392b", False, "square", samples[worst]),
                  (f"Monte Carlo sample {clocked_worst['sample']}, static crossings", "#2e86c1", True,
                   "diamond", clocked_worst["static_levels"]),
                  (f"Monte Carlo sample {clocked_worst['sample']}, on the clock", "#1a5276", False,
                   "triangle", clocked_worst["clocked_levels"])]
        (folder / "flash_5bit_linearity.svg").write_text(linearity_svg(traces))
        (folder / "flash_5bit_offsets.svg").write_text(histogram_svg(offsets))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
