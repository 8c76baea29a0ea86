# ------------------------------------------------------------------------
# flash_linearity.py                tests of benches/flash_linearity.py
# ------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys

from harness import expect, run_tests

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "flash_linearity.py")
FOLDER = os.path.join(ROOT, "build", "test", "flash_linearity")
LSB    = 28.125
NAMES  = ["dnl_max_lsb", "inl_max_lsb", "dnl_pass", "inl_pass", "lsb_mv", "dnl_worst", "inl_worst"]

# Load the script by its path: on the import path this file's own name
# would stand in for it.
spec  = importlib.util.spec_from_file_location("flash_linearity_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def ladder(offsets=None):
    """crossings in mV of the ideal ladder, k moved by offsets[k] LSB"""
    offsets = offsets or {}
    return [(k - 16 + offsets.get(k, 0)) * LSB for k in range(1, 32)]


def steps(dnl):
    """crossings in mV whose step k is 1 + dnl[k] LSB wide; dnl sums to 0"""
    crossings = [-15 * LSB]
    for k in range(1, 31):
        crossings.append(crossings[-1] + (1 + dnl.get(k, 0)) * LSB)
    return crossings


def text(static, final=None, flags=(), mismatch=1):
    """lines of a crossings file, flags the confirmed transitions"""
    final = static if final is None else final
    lines = ["mismatch %d" % mismatch]
    for k, (low, high) in enumerate(zip(static, final), 1):
        lines.append("%d %r %r %d" % (k, low, high, k in flags))
    return lines


def write(name, lines):
    """the case's crossings file, none if lines is None"""
    folder = os.path.join(FOLDER, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    path = os.path.join(folder, "crossings.txt")
    if lines is not None:
        with open(path, "w") as crossings:
            crossings.write("\n".join(lines) + "\n")
    return path


def run(arguments, signoff_dir=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = signoff_dir
    result = subprocess.run([sys.executable, SCRIPT] + arguments, capture_output=True, text=True,
                            cwd=ROOT, env=environment)
    return result.returncode, result.stdout, result.stderr


def figures(status, stdout, stderr):
    expect(status == 0, "exit %d: %s" % (status, stderr.strip()))
    table = {}
    for line in stdout.splitlines():
        name, equals, value = line.split()
        expect(equals == "=", "line %r" % line)
        table[name] = float(value)
    expect(list(table) == NAMES, "figures %s" % list(table))
    return table


def near(table, name, value):
    expect(abs(table[name] - value) < 1e-6, "%s %g, not %g" % (name, table[name], value))


def refused(status, stdout, stderr, phrase, code=1):
    expect(status == code, "exit %d, not %d" % (status, code))
    expect(phrase in stderr, "said %r" % stderr.strip())
    expect(stdout == "", "printed %r" % stdout)


def listed(transitions):
    return "{" + ", ".join(str(k) for k in sorted(transitions)) + "}"


# ---------------------------------------------------------------- core

# 0, 1.1, 1.9 and 3.0 mV: an LSB of 1 mV, steps of 1.1, 0.8 and 1.1 mV
def hand_example():
    lsb, dnl, inl = bench.linearity([0.0, 1.1, 1.9, 3.0])
    expect(abs(lsb - 1.0) < 1e-12, "lsb %r" % lsb)
    for name, got, want in (("dnl", dnl, [0.1, -0.2, 0.1]), ("inl", inl, [0.0, 0.1, -0.1, 0.0])):
        expect(len(got) == len(want), "%s %s" % (name, list(got)))
        expect(all(abs(a - b) < 1e-12 for a, b in zip(got, want)), "%s %s" % (name, list(got)))


def core_refusals():
    for crossings, phrase in (([0.0, 1.0, 0.0], "not positive"),
                              ([3.0, 2.0, 1.0], "not positive"),
                              ([0.0, 1.0], "at least 3")):
        try:
            bench.linearity(crossings)
        except bench.Refused as error:
            expect(phrase in str(error), "%s: said %r" % (crossings, str(error)))
        else:
            raise AssertionError("%s accepted" % crossings)


# ---------------------------------------------------------------- profiles

# name, crossings, largest |DNL| and its k, largest |INL| and its k, the
# transitions the bench confirms, and a wrong set a faulty pick would give.
# Every value is a multiple of LSB / 32, so equal magnitudes are exact ties.
PROFILES = [
    # DNL +0.375 at 3 over -0.3125 at 10; INL 0.375 over k = 4 to 10
    ("worst dnl lower",   steps({3: 0.375, 10: -0.3125, 20: 0.25, 25: -0.3125}),
     0.375, 3, 0.375, 4, {1, 3, 4, 31}, {1, 4, 10, 11, 31}),
    # DNL +0.375 at 28 over -0.3125 at 5; INL -0.375 over k = 16 to 28
    ("worst dnl higher",  steps({5: -0.3125, 10: 0.25, 15: -0.3125, 28: 0.375}),
     0.375, 28, 0.375, 16, {1, 16, 28, 29, 31}, {1, 5, 6, 16, 31}),
    # DNL -0.375 at 20 over +0.3125 at 5; INL 0.3125 over k = 6 to 20
    ("dnl negative wins", steps({5: 0.3125, 20: -0.375, 25: 0.0625}),
     0.375, 20, 0.3125, 6, {1, 6, 20, 21, 31}, {1, 5, 6, 31}),
    # DNL +0.375 at 20 over -0.3125 at 5; INL -0.3125 over k = 6 to 20
    ("dnl positive wins", steps({5: -0.3125, 20: 0.375, 25: -0.0625}),
     0.375, 20, 0.3125, 6, {1, 6, 20, 21, 31}, {1, 5, 6, 31}),
    # INL -0.375 at 9 over +0.3125 at 20; DNL 0.1875 at 7 to 10
    ("inl negative wins", ladder({8: -0.1875, 9: -0.375, 10: -0.1875, 19: 0.15625, 20: 0.3125, 21: 0.15625}),
     0.1875, 7, 0.375, 9, {1, 7, 8, 9, 31}, {1, 7, 8, 20, 31}),
    # INL +0.375 at 20 over -0.3125 at 9; DNL 0.1875 at 18 to 21
    ("inl positive wins", ladder({8: -0.15625, 9: -0.3125, 10: -0.15625, 19: 0.1875, 20: 0.375, 21: 0.1875}),
     0.1875, 18, 0.375, 20, {1, 18, 19, 20, 31}, {1, 9, 18, 19, 31}),
    # DNL 0.25 at 9, 10, 19 and 20; INL 0.25 at 10 and 20.  The figures name
    # the lower k, and the pick check takes either.
    ("tie to lower k",    ladder({10: 0.25, 20: -0.25}),
     0.25, 9, 0.25, 10, {1, 9, 10, 31}, {1, 9, 10, 21, 31}),
    ("ideal ladder",      ladder(),
     0.0, 1, 0.0, 1, {1, 2, 31}, {1, 31}),
]


def profile_figures(name, crossings, dnl, dnl_k, inl, inl_k, picks, wrong):
    table = figures(*run([write(name, text(crossings))]))
    near(table, "dnl_max_lsb", dnl)
    near(table, "inl_max_lsb", inl)
    for figure, value in (("dnl_pass", 1), ("inl_pass", 1), ("dnl_worst", dnl_k), ("inl_worst", inl_k)):
        expect(table[figure] == value, "%s %g, not %g" % (figure, table[figure], value))
    near(table, "lsb_mv", LSB)


def profile_picks(name, crossings, dnl, dnl_k, inl, inl_k, picks, wrong):
    options = bench.picks(crossings)
    expect(picks in options, "picks %s" % " or ".join(listed(option) for option in options))
    expect(wrong not in options, "wrong set %s taken as a pick" % listed(wrong))
    table = figures(*run([write(name + "_picks", text(crossings, flags=picks, mismatch=0))]))
    expect(table["dnl_worst"] == dnl_k, "dnl_worst %g" % table["dnl_worst"])
    refused(*run([write(name + "_wrong", text(crossings, flags=wrong, mismatch=0))]),
            "flagged transitions %s, but its static crossings pick " % listed(wrong))


# Two steps closer than TIE are both the bench's possible worst, and two
# steps TIE apart are not, in both orders.
def near_ties():
    for first, second in ((0.25, 0.25 - 0.5e-3), (0.25 - 0.5e-3, 0.25)):
        options = bench.picks(steps({5: first, 20: -second}))
        chosen = {min(option - {1, 31}) for option in options}
        expect({5, 20} <= chosen, "near tie %g, %g: %s" % (first, second, sorted(chosen)))
    for first, second, worst in ((0.25, 0.25 - 2e-3, 5), (0.25 - 2e-3, 0.25, 20)):
        options = bench.picks(steps({5: first, 20: -second}))
        for option in options:
            expect({worst, worst + 1} <= option, "apart %g, %g: %s" % (first, second, listed(option)))


# ---------------------------------------------------------------- limits

# Moving k = 10 and 11 apart by 2x LSB gives DNL 2x at 10 and INL x at
# both; a ramp over k = 9 to 11 gives INL y at 10 and DNL about y / 2.
# name, offsets, largest |DNL|, dnl_pass, largest |INL|, inl_pass, figure
# under test
LIMITS = [
    ("dnl +0.5001",   {10: -0.25005, 11: 0.25005},         0.5001, 0, 0.25005, 1, "dnl"),
    ("dnl +0.4999",   {10: -0.24995, 11: 0.24995},         0.4999, 1, 0.24995, 1, "dnl"),
    ("dnl -0.5001",   {10: 0.25005, 11: -0.25005},         0.5001, 0, 0.25005, 1, "dnl"),
    ("dnl -0.4999",   {10: 0.24995, 11: -0.24995},         0.4999, 1, 0.24995, 1, "dnl"),
    ("inl +0.5001",   {9: 0.25, 10: 0.5001, 11: 0.25},     0.2501, 1, 0.5001,  0, "inl"),
    ("inl +0.4999",   {9: 0.25, 10: 0.4999, 11: 0.25},     0.25,   1, 0.4999,  1, "inl"),
    ("inl -0.5001",   {9: -0.25, 10: -0.5001, 11: -0.25},  0.2501, 1, 0.5001,  0, "inl"),
    ("inl -0.4999",   {9: -0.25, 10: -0.4999, 11: -0.25},  0.25,   1, 0.4999,  1, "inl"),
    ("both at 0.5",   {10: 0.5},                           0.5,    1, 0.5,     1, "inl"),
]


def limit(name, offsets, dnl, dnl_pass, inl, inl_pass, figure):
    table = figures(*run([write(name.replace(" ", "_"), text(ladder(offsets)))]))
    near(table, "dnl_max_lsb", dnl)
    near(table, "inl_max_lsb", inl)
    expect(table["dnl_pass"] == dnl_pass, "dnl_pass %g" % table["dnl_pass"])
    expect(table["inl_pass"] == inl_pass, "inl_pass %g" % table["inl_pass"])
    expect(table[figure + "_worst"] == 10, "%s_worst %g" % (figure, table[figure + "_worst"]))


# ---------------------------------------------------------------- reading

# The static crossings pick {1, 4, 5, 31}; the final ones, with k = 5 back
# on the ladder and k = 1 one LSB low, span 31 LSB over 30 steps: an LSB of
# 29.0625 mV, DNL 29/31 at k = 1 and INL 1 - k/31 from k = 2 on.
def final_crossings():
    static = ladder({5: 0.25})
    final = ladder({1: -1})
    table = figures(*run([write("final", text(static, final, {1, 4, 5, 31}, mismatch=0))]))
    near(table, "lsb_mv", 29.0625)
    near(table, "dnl_max_lsb", 29 / 31)
    near(table, "inl_max_lsb", 29 / 31)
    for figure, value in (("dnl_pass", 0), ("inl_pass", 0), ("dnl_worst", 1), ("inl_worst", 2)):
        expect(table[figure] == value, "%s %g, not %g" % (figure, table[figure], value))


# numbers as ngspice's echo prints them
def echo_numbers():
    lines = ["mismatch 1"] + ["%d %g %g 0" % (k, value, value) for k, value in enumerate(ladder(), 1)]
    lines[16] = "16 -0.0123457 -0.0123457 0"
    lines[17] = "17 2.8125e+01 2.8125e+01 0"
    table = figures(*run([write("echo", lines)]))
    near(table, "lsb_mv", LSB)
    near(table, "dnl_max_lsb", 0.0123457 / LSB)


def signoff_dir():
    path = write("signoff_dir", text(PROFILES[0][1], flags=PROFILES[0][6], mismatch=0))
    table = figures(*run([], os.path.dirname(path)))
    expect(table["dnl_worst"] == 3, "dnl_worst %g" % table["dnl_worst"])

    empty = os.path.dirname(write("signoff_dir_empty", None))
    table = figures(*run([path], empty))
    expect(table["dnl_worst"] == 3, "argument: dnl_worst %g" % table["dnl_worst"])
    refused(*run([], empty), "no such file")


def no_path():
    refused(*run([]), "no crossings file given and no SIGNOFF_DIR set", code=2)
    refused(*run([], ""), "no crossings file given and no SIGNOFF_DIR set", code=2)
    refused(*run(["a", "b"]), "usage", code=2)


def edited(change, static=None, flags=(), mismatch=1):
    """a good file's lines, changed in place by change(lines)"""
    lines = text(static or ladder(), flags=flags, mismatch=mismatch)
    change(lines)
    return lines


def swap(lines, first, second, column):
    a, b = lines[first].split(), lines[second].split()
    a[column], b[column] = b[column], a[column]
    lines[first], lines[second] = " ".join(a), " ".join(b)


def put(lines, row, column, value):
    fields = lines[row].split()
    fields[column] = value
    lines[row] = " ".join(fields)


def final_disorder(lines):
    put(lines, 1, 2, repr(-14 * LSB + 1.0))


REFUSED = [
    ("missing file",        None, "no such file"),
    ("empty file",          [], "no 'mismatch 0' or 'mismatch 1' header"),
    ("no header",           edited(lambda lines: lines.pop(0)), "no 'mismatch 0' or 'mismatch 1' header"),
    ("garbled header",      edited(lambda lines: lines.__setitem__(0, "mismatch 2")), "garbled header 'mismatch 2'"),
    ("header alone",        edited(lambda lines: lines.__setitem__(0, "mismatch")), "garbled header 'mismatch'"),
    ("header worded",       edited(lambda lines: lines.__setitem__(0, "mismatch no")), "garbled header 'mismatch no'"),
    ("not a number",        edited(lambda lines: put(lines, 5, 1, "1.2.3")), "line 6: 1.2.3 is not a number"),
    ("nan",                 edited(lambda lines: put(lines, 5, 2, "nan")), "line 6: nan is not finite"),
    ("inf",                 edited(lambda lines: put(lines, 5, 1, "inf")), "line 6: inf is not finite"),
    ("30 rows",             edited(lambda lines: lines.pop()), "30 transitions, not 31"),
    ("32 rows",             edited(lambda lines: lines.append("32 450 450 0")), "32 transitions, not 31"),
    ("3 fields",            edited(lambda lines: lines.__setitem__(7, "7 -253.125 -253.125")), "line 8: 3 fields, not 4"),
    ("5 fields",            edited(lambda lines: lines.__setitem__(7, lines[7] + " 0")), "line 8: 5 fields, not 4"),
    ("k out of order",      edited(lambda lines: swap(lines, 2, 3, 0)), "row 2 holds k = 3, not 2"),
    ("static out of order", edited(lambda lines: (swap(lines, 10, 11, 1), swap(lines, 10, 11, 2))),
     "static crossings out of order at k = 10 to 11"),
    ("static repeated",     edited(lambda lines: (put(lines, 11, 1, repr(-6 * LSB)), put(lines, 11, 2, repr(-6 * LSB)))),
     "static crossings out of order at k = 10 to 11"),
    ("final out of order",  edited(final_disorder, flags={1, 2, 31}, mismatch=0),
     "final crossings out of order at k = 1 to 2"),
    ("flag of 2",           edited(lambda lines: put(lines, 5, 3, "2")), "flag 2 at k = 5 is neither 0 nor 1"),
    ("flag of 0.5",         edited(lambda lines: put(lines, 5, 3, "0.5")), "flag 0.5 at k = 5 is neither 0 nor 1"),
    ("mismatch flagged",    edited(lambda lines: put(lines, 5, 3, "1")), "this one flags {5}"),
    ("mismatch moved",      edited(lambda lines: put(lines, 7, 2, repr(-9 * LSB + 1.0))), "this one moves k = 7"),
    ("pick missed",         text(ladder(), flags={1, 31}, mismatch=0),
     "flagged transitions {1, 31}, but its static crossings pick "),
    ("pick added",          text(steps({5: 0.3125, 20: -0.375, 25: 0.0625}), flags={1, 6, 16, 20, 21, 31}, mismatch=0),
     "flagged transitions {1, 6, 16, 20, 21, 31}, but its static crossings pick "),
]


def main():
    tests = [("hand example", hand_example), ("core refusals", core_refusals)]
    for profile in PROFILES:
        tests.append((profile[0], lambda p=profile: profile_figures(p[0].replace(" ", "_"), *p[1:])))
        tests.append((profile[0] + ", picks", lambda p=profile: profile_picks(p[0].replace(" ", "_"), *p[1:])))
    for case in LIMITS:
        tests.append((case[0], lambda c=case: limit(*c)))
    tests += [("near ties", near_ties), ("final crossings", final_crossings), ("echo numbers", echo_numbers),
              ("SIGNOFF_DIR", signoff_dir), ("no path", no_path)]
    for name, lines, phrase in REFUSED:
        tests.append((name, lambda l=lines, p=phrase, n=name: refused(*run([write(n.replace(" ", "_"), l)]), p)))

    return run_tests(tests)


if __name__ == "__main__":
    sys.exit(main())
