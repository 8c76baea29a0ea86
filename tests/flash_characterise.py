# ------------------------------------------------------------------------
# flash_characterise.py             tests of benches/flash_characterise.py
# ------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys

from harness import expect, run_tests

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "flash_characterise.py")
FOLDER = os.path.join(ROOT, "build", "test", "flash_characterise")
LSB    = 28.125

spec  = importlib.util.spec_from_file_location("flash_characterise_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def ladder(offsets=None):
    offsets = offsets or {}
    return [(k - 16) * LSB + offsets.get(k, 0.0) for k in range(1, 32)]


def write(path, lines):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def clocked_text(static, level=None, quarter=None, mismatch=1):
    level = static if level is None else level
    quarter = static if quarter is None else quarter
    lines = ["mismatch %d" % mismatch]
    for k, row in enumerate(zip(static, quarter, level), 1):
        lines.append("%d %r %r %r %d" % (k, row[0], row[1], row[2], row[2] != row[0]))
    return lines


def crossings_text(static, mismatch=1):
    return ["mismatch %d" % mismatch] + ["%d %r %r 0" % (k, c, c) for k, c in enumerate(static, 1)]


def refused(call, phrase):
    try:
        call()
    except bench.Refused as error:
        expect(phrase in str(error), "said %r" % str(error))
    else:
        raise AssertionError("accepted")


# ---------------------------------------------------------------- picks

# the largest magnitude in both orders and both signs, the first of equals
def largest_both_orders():
    for values, want in (([0.5, -2.0, 1.0], (1, -2.0)), ([1.0, -2.0, 0.5], (1, -2.0)),
                         ([2.0, -1.0, 0.5], (0, 2.0)), ([0.5, -1.0, 2.0], (2, 2.0)),
                         ([-3.0, 3.0], (0, -3.0))):
        got = bench.largest(values)
        expect(got == want, "largest of %s is %s, not %s" % (values, got, want))


# sample 2's DNL of 0.40 LSB beats sample 1's INL of 0.30 LSB, in both orders
def worst_both_orders():
    low, high = ladder({10: 0.3 * LSB}), ladder({10: 0.2 * LSB, 11: -0.2 * LSB})
    expect(bench.worst_sample({1: low, 2: high}) == 2, "worst of low, high")
    expect(bench.worst_sample({1: high, 2: low}) == 1, "worst of high, low")
    dnl, inl = bench.extremes(high)
    expect(abs(dnl - 0.4) < 1e-9 and abs(inl - 0.2) < 1e-9, "extremes %g, %g" % (dnl, inl))
    refused(lambda: bench.worst_sample({}), "no Monte Carlo samples")


# ---------------------------------------------------------------- reading

def clocked_files():
    folder = os.path.join(FOLDER, "clocked")
    shutil.rmtree(folder, ignore_errors=True)
    good = os.path.join(folder, "good.txt")
    write(good, clocked_text(ladder(), ladder({5: 2.5}), mismatch=0))
    static, quarter, level, flags = bench.clocked(bench.pathlib.Path(good), 0)
    expect(list(flags).count(1) == 1 and flags[4] == 1, "flags %s" % list(flags))
    cases = [
        ("missing", None, "no such file"),
        ("header", clocked_text(ladder(), mismatch=1), "is not 'mismatch 0'"),
        ("short", clocked_text(ladder(), mismatch=0)[:-1], "30 transitions"),
        ("garbled", clocked_text(ladder(), mismatch=0)[:5] + ["5 x y z 0"] + clocked_text(ladder(), mismatch=0)[6:],
         "garbled row"),
        ("four fields", clocked_text(ladder(), mismatch=0)[:5] + ["5 1 2 3"] + clocked_text(ladder(), mismatch=0)[6:],
         "garbled row"),
        ("moved unflagged", [line if not line.startswith("7 ") else line[:-1] + "0"
                             for line in clocked_text(ladder(), ladder({7: 1.0}), mismatch=0)],
         "was not bisected moved"),
        ("out of order", clocked_text(ladder(), ladder({7: -40.0}), mismatch=0), "clocked levels out of order"),
    ]
    for name, lines, phrase in cases:
        path = os.path.join(folder, name.replace(" ", "_") + ".txt")
        if lines is not None:
            write(path, lines)
        refused(lambda p=path: bench.clocked(bench.pathlib.Path(p), 0), phrase)


def crossing_values():
    folder = os.path.join(FOLDER, "crossings")
    path = os.path.join(folder, "spec", "values.csv")
    records = ["row,where,value,unit,netlist"] + ["%s,%s,%d,,layout" % (row, corner, n)
                                                  for n, (row, corner) in enumerate(
                                                      (r, c) for r in bench.ROWS for c in bench.CROSSINGS)]
    write(path, records)
    table = bench.crossing_table(folder)
    expect(table[1] == ["inl_nominal", 4.0, 5.0, 6.0, 7.0], "row %s" % table[1])
    write(path, records[:-1])
    refused(lambda: bench.crossing_table(folder), "no ends_confirmed at ff_passives_high")
    write(path, records[:3] + ["kick,tt,high,,layout"])
    refused(lambda: bench.crossing_table(folder), "garbled record")


def history_figures():
    folder = os.path.join(FOLDER, "history")
    shutil.rmtree(folder, ignore_errors=True)
    path = os.path.join(folder, "run.log")
    write(path, ["history_same_mv = 0.1", "history_shift_mv = 0.2"])
    figures = bench.figures(bench.pathlib.Path(path))
    refused(lambda: bench.needed(figures, bench.HISTORY_FIGURES, path), "no history_other_mv")
    write(path, ["history_same_mv = 0.1", "history_other_mv = text"])
    refused(lambda: bench.figures(bench.pathlib.Path(path)), "is not a number")
    write(path, ["history_same_mv = nan"])
    refused(lambda: bench.figures(bench.pathlib.Path(path)), "is not finite")


# ---------------------------------------------------------------- whole runs

def tree(name, sample_offset=0.0, drop=None, moves=None, worst=None):
    """a characterisation folder: 40 samples, four clocked runs, four history runs"""
    root = os.path.join(FOLDER, name)
    shutil.rmtree(root, ignore_errors=True)
    moves = moves or {9: 1.5}
    samples = {n: ladder({(n % 31) + 1: 0.1 * n}) for n in range(1, 41)}
    if worst:
        samples[worst] = ladder({20: 10.0})
    for n, levels in samples.items():
        write(os.path.join(root, "montecarlo", "spec", "flash", "tt_sample_%d" % n, "crossings.txt"),
              crossings_text(levels))
    for n in range(4):
        run = os.path.join(root, "every", "spec", "flash", "tt_every_1.0" + ("_sample_%d" % n if n else ""))
        static = ladder() if not n else [c + (sample_offset if k == 3 else 0.0)
                                          for k, c in enumerate(samples[n], 1)]
        level = [c + moves.get(k, 0.0) for k, c in enumerate(static, 1)]
        write(os.path.join(run, "clocked.txt"), clocked_text(static, level, mismatch=int(n > 0)))
        write(os.path.join(run, "run.log"), ["evaluations = 70"])
    for k in bench.HISTORY:
        write(os.path.join(root, "history", "spec", "flash", "tt_history_%d.0" % k, "run.log"),
              ["%s = 0.25" % figure for figure in bench.HISTORY_FIGURES])
    records = ["row,where,value,unit,netlist"]
    for row in bench.ROWS:
        records += ["%s,%s,1.5,,layout" % (row, corner) for corner in bench.CROSSINGS]
    write(os.path.join(root, "crossings", "spec", "values.csv"), records)
    if drop:
        os.remove(os.path.join(root, drop))
    return root


def run(arguments):
    result = subprocess.run([sys.executable, SCRIPT] + arguments, capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout, result.stderr


def whole_tree():
    root = tree("whole")
    status, stdout, stderr = run([root, root])
    expect(status == 0, "exit %d: %s" % (status, stderr.strip()))
    expect("+1.500 at T9" in stdout, "no clocked difference of 1.5 mV at T9 in\n%s" % stdout)
    expect("worst Monte Carlo sample 40" in stdout, "worst sample in\n%s" % stdout)
    for plot in ("flash_5bit_linearity.svg", "flash_5bit_offsets.svg"):
        expect(os.path.isfile(os.path.join(root, plot)), "no %s" % plot)


# Each of the four series draws its own marker at its 30 DNL and 31 INL
# points and once in the legend.
def series_apart():
    root = tree("series")
    status, stdout, stderr = run([root, root])
    expect(status == 0, "exit %d: %s" % (status, stderr.strip()))
    with open(os.path.join(root, "flash_5bit_linearity.svg")) as plot:
        svg = plot.read()
    for marker, pattern in (("tt circles", '<circle '), ("worst sample squares", 'width="5" height="5" fill="#c0392b"'),
                            ("static diamonds", 'fill="white" stroke="#2e86c1"'),
                            ("clocked triangles", '" fill="#1a5276"/>')):
        expect(svg.count(pattern) == 62, "%d %s, not 62" % (svg.count(pattern), marker))
    dashed = [line for line in svg.splitlines() if "stroke-dasharray" in line]
    expect(len(dashed) == 3 and all('stroke="#2e86c1"' in line for line in dashed),
           "dashed lines %s" % dashed)


# Sample 1 of the clocked runs must be the Monte Carlo run's sample 1:
# 0.5 uV apart passes, 2 uV fails.
def same_sample():
    status, stdout, stderr = run([tree("same", 0.5e-3)])
    expect(status == 0, "0.5 uV apart: exit %d: %s" % (status, stderr.strip()))
    status, stdout, stderr = run([tree("other", 2e-3)])
    expect(status == 1 and "are not those of sample 1" in stderr, "2 uV apart: exit %d: %s" % (status, stderr))


# Sample 1 made the worst of the 40 must be read and named.
def every_sample():
    root = tree("first", worst=1)
    samples = bench.montecarlo_levels(bench.pathlib.Path(root) / "montecarlo")
    expect(sorted(samples) == list(range(1, 41)), "samples read %s" % sorted(samples))
    status, stdout, stderr = run([root])
    expect(status == 0, "exit %d: %s" % (status, stderr.strip()))
    expect("worst Monte Carlo sample 1: largest |DNL| 0.356 LSB, |INL| 0.356 LSB" in stdout,
           "sample 1 at 10 mV not the worst in\n%s" % stdout)
    expect("offsets over 40 samples" in stdout, "sample count in\n%s" % stdout)


# T9 up and T10 down by 1.5 mV at tt on the clock: a clocked DNL of
# 3 / 28.125 LSB and an INL of half that, each in its own column.
def clocked_columns():
    status, stdout, stderr = run([tree("columns", moves={9: 1.5, 10: -1.5})])
    expect(status == 0, "exit %d: %s" % (status, stderr.strip()))
    row = [line.split() for line in stdout.splitlines() if line.startswith("tt ")]
    expect(len(row) == 1, "no single tt row in\n%s" % stdout)
    columns = row[0][6:10]
    expect(columns == ["0.000", "0.000", "0.107", "0.053"],
           "static DNL, INL, clocked DNL, INL are %s" % columns)


def missing_runs():
    for drop, phrase in (("crossings/spec/values.csv", "values.csv: no such file"),
                         ("history/spec/flash/tt_history_24.0/run.log", "tt_history_24.0/run.log: no such file"),
                         ("every/spec/flash/tt_every_1.0_sample_3/clocked.txt", "no such file"),
                         ("montecarlo/spec/flash/tt_sample_40/crossings.txt", "no such file")):
        status, stdout, stderr = run([tree("drop", drop=drop)])
        expect(status == 1 and phrase in stderr, "without %s: exit %d: %s" % (drop, status, stderr.strip()))
    status, stdout, stderr = run([])
    expect(status == 2, "no arguments: exit %d" % status)


def main():
    tests = [("largest, both orders", largest_both_orders), ("worst sample, both orders", worst_both_orders),
             ("clocked files", clocked_files), ("history figures", history_figures),
             ("crossing values", crossing_values),
             ("whole tree", whole_tree), ("series apart", series_apart), ("same sample", same_sample), ("every sample", every_sample),
             ("clocked columns", clocked_columns), ("missing runs", missing_runs)]
    return run_tests(tests)


if __name__ == "__main__":
    sys.exit(main())
