# ------------------------------------------------------------------------
# latch_share.py                    tests of benches/latch_share.py
# ------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

from harness import expect, run_tests

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "latch_share.py")
FOLDER = os.path.join(ROOT, "build", "test", "latch_share")


def write_runs(name, runs):
    """runs maps a run folder's name to its log text; returns the folder"""
    folder = os.path.join(FOLDER, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    for run, text in runs.items():
        os.makedirs(os.path.join(folder, run))
        if text is not None:
            with open(os.path.join(folder, run, "run.log"), "w") as log:
                log.write(text)
    return folder


def log(vos, crossing):
    return "Note: run\nvos_dc_mv = %s\ntrip_low_mv = 1\nvos_mv = %s\npower_uw = 100\n" % (crossing, vos)


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def rows(stdout):
    """corner, tap -> (samples, sigma vos, sigma vos_dc, sigma latch)"""
    table = {}
    for line in stdout.splitlines()[1:]:
        corner, tap, samples, vos, crossing, latch = line.split()
        table[(corner, int(tap))] = (int(samples), float(vos), float(crossing), float(latch))
    return table


# ---------------------------------------------------------------- cases

# vos 1, 3 and 5 over a crossing of 0, 0 and 3: the differences 1, 3 and
# 2 have a sample sigma of 1, vos one of 2 and the crossing one of sqrt 3.
def known_sigma():
    folder = write_runs("known", {
        "tt_tap_31_sample_1": log(1, 0),
        "tt_tap_31_sample_2": log(3, 0),
        "tt_tap_31_sample_3": log(5, 3),
        "tt_tap_31": log(100, -100),
    })
    status, stdout, stderr = run(folder)
    expect(status == 0, "exit %d: %s" % (status, stderr))
    table = rows(stdout)
    expect(list(table) == [("tt", 31)], "groups %s" % list(table))
    samples, vos, crossing, latch = table[("tt", 31)]
    expect(samples == 3, "samples %d" % samples)
    expect(abs(vos - 2.0) < 1e-3, "sigma vos %g" % vos)
    expect(abs(crossing - 3 ** 0.5) < 1e-3, "sigma vos_dc %g" % crossing)
    expect(abs(latch - 1.0) < 1e-3, "sigma latch %g" % latch)


# two corners kept apart, whichever sorts first holds the larger spread
def corners_apart():
    for name, spreads in (("wide_first", (4, 1)), ("wide_second", (1, 4))):
        folder = write_runs(name, {
            "ff_hot_tap_31_sample_1": log(0, 0),
            "ff_hot_tap_31_sample_2": log(spreads[0], 0),
            "ss_cold_tap_31_sample_1": log(0, 0),
            "ss_cold_tap_31_sample_2": log(spreads[1], 0),
        })
        status, stdout, stderr = run(folder)
        expect(status == 0, "exit %d: %s" % (status, stderr))
        table = rows(stdout)
        for corner, spread in zip(("ff_hot", "ss_cold"), spreads):
            latch = table[(corner, 31)][3]
            expect(abs(latch - spread / 2 ** 0.5) < 1e-3, "%s %s: latch %g" % (name, corner, latch))


def refused(name, runs, phrase):
    folder = write_runs(name, runs) if runs is not None else os.path.join(FOLDER, "absent")
    status, stdout, stderr = run(folder)
    expect(status == 1, "exit %d" % status)
    expect(phrase in stderr, "said %r" % stderr.strip())
    expect(stdout == "", "printed %r" % stdout)


REFUSED = [
    ("missing folder",  None, "no such folder"),
    ("no samples",      {"tt_tap_31": log(1, 0)}, "no Monte Carlo runs"),
    ("one sample",      {"tt_tap_31_sample_1": log(1, 0)}, "one sample at tt tap 31"),
    ("missing log",     {"tt_tap_31_sample_1": log(1, 0), "tt_tap_31_sample_2": None}, "no run log"),
    ("no crossing",     {"tt_tap_31_sample_1": log(1, 0),
                         "tt_tap_31_sample_2": "vos_mv = 2\n"}, "no vos_dc_mv"),
    ("garbled figure",  {"tt_tap_31_sample_1": log(1, 0),
                         "tt_tap_31_sample_2": log("1.2.3", 0)}, "vos_mv = 1.2.3 is not a number"),
    ("not finite",      {"tt_tap_31_sample_1": log(1, 0),
                         "tt_tap_31_sample_2": log("nan", 0)}, "vos_mv = nan is not finite"),
    ("printed twice",   {"tt_tap_31_sample_1": log(1, 0),
                         "tt_tap_31_sample_2": log(1, 0) + "vos_mv = 2\n"}, "vos_mv is printed twice"),
]


def main():
    tests = [("known sigma", known_sigma), ("corners apart", corners_apart)]
    for name, runs, phrase in REFUSED:
        tests.append((name, lambda r=runs, p=phrase, n=name: refused(n.replace(" ", "_"), r, p)))

    return run_tests(tests, 24)


if __name__ == "__main__":
    sys.exit(main())
