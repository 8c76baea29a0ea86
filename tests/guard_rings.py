# ------------------------------------------------------------------------
# guard_rings.py                    tests of tools/check_guard_rings
# ------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import guard_ring_cases

TOOL    = os.path.join(ROOT, "tools", "check_guard_rings")
FOLDER  = os.path.join(ROOT, "build", "test", "guard_rings")
SCRATCH = os.path.join(ROOT, "build", "scratch", "guard_rings")
PATCH   = os.path.join(ROOT, "tests", "faults", "guard_ring_removed.patch")
SUMMARY = re.compile(r"^(\S+): (\d+) nfet, (\d+) pfet in rings: (pass|fail)$")

OUTSIDE_P = "outside a closed p+ ring tied to VSS"
OUTSIDE_N = "outside a closed n+ ring tied to VDD in its n-well"

# drawn layouts: case, options, exit status, phrase of every failure line
DRAWN = [
    ("clean_nfet",       [],               0, None),
    ("clean_pfet",       [],               0, None),
    ("ground_nfet",      ["--vss", "GND"], 0, None),
    ("ground_nfet",      [],               1, "in a p+ ring tied to GND, not VSS"),
    ("clean_pfet",       ["--vdd", "VCC"], 1, "in an n+ ring tied to VDD, not VCC"),
    ("gap_nfet",         [],               1, "in an open p+ ring (gap in the tap)"),
    ("gap_pfet",         [],               1, "in an open n+ ring (gap in the tap)"),
    ("short_nfet",       [],               1, OUTSIDE_P),
    ("short_pfet",       [],               1, OUTSIDE_N),
    ("swapped_nfet",     [],               1, OUTSIDE_P),
    ("swapped_pfet",     [],               1, OUTSIDE_N),
    ("wrong_net",        [],               1, "in a p+ ring tied to VDD, not VSS"),
    ("no_net",           [],               1, "in a p+ ring tied to no named net"),
    ("other_well",       [],               1, "in an n+ ring outside its n-well"),
    ("left_enclosed",    [],               1, OUTSIDE_P),
    ("right_enclosed",   [],               1, OUTSIDE_P),
    ("hierarchy",        [],               0, None),
    ("hierarchy_moved",  [],               1, OUTSIDE_P),
    ("ladder",           [],               0, None),
]

# files the check must refuse to read, with the reason it gives
UNREADABLE = [
    ("missing",          "cannot read: No such file or directory"),
    ("empty",            "cannot read: empty file"),
    ("random_bytes",     "cannot read: not a GDS stream"),
    ("truncated",        "cannot read: Unexpected end-of-file"),
    ("truncated_record", "cannot read: Unexpected end-of-file"),
    ("no_top_cell",      "cannot read: no top cell"),
    ("two_top_cells",    "cannot read: several top cells"),
    ("no_kit_layers",    "cannot read: no shape on any sky130 layer"),
]

BUILT = ["prim_pair", "prim_quad", "prim_guard", "prim_mirror"]

# cases that fail wrongly and are reported without failing the run
MISSES = {}


def run(arguments):
    result = subprocess.run([sys.executable, TOOL] + arguments, capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines(), result.stderr


def summary(lines):
    match = SUMMARY.match(lines[-1]) if lines else None
    if not match:
        raise AssertionError("no summary line in %r" % lines)
    return match


# ---------------------------------------------------------------- checks

def check_drawn(path, centres, options, status, phrase):
    code, lines, errors = run(options + [path])
    assert code == status, "exit %d, expected %d: %s %s" % (code, status, lines, errors)
    verdict = summary(lines)
    failures = lines[:-1]
    if phrase is None:
        assert verdict.group(4) == "pass" and not failures, lines
        devices = int(verdict.group(2)) + int(verdict.group(3))
        assert devices == len(centres), "%d devices, drawn %d" % (devices, len(centres))
        return
    assert verdict.group(4) == "fail", lines
    for line in failures:
        assert phrase in line, "%r lacks %r" % (line, phrase)
    places = sorted(re.search(r"at (\(\S+, \S+\)) um", line).group(1) for line in failures)
    expected = sorted("(%.3f, %.3f)" % centre for centre in centres)
    assert places == expected, "failures at %s, expected %s" % (places, expected)


def check_unreadable(path, phrase):
    code, lines, errors = run([path])
    assert code == 1, "exit %d: %s %s" % (code, lines, errors)
    assert len(lines) == 2 and lines[1] == "%s: no devices checked: fail" % path, lines
    assert lines[0].startswith("%s: %s" % (path, phrase)), "%r lacks %r" % (lines[0], phrase)


def check_usage(arguments):
    code, lines, errors = run(arguments)
    assert code == 2, "exit %d: %s %s" % (code, lines, errors)
    assert "usage:" in errors, errors


def check_built(cell):
    path = os.path.join(ROOT, "build", "gds", cell + ".gds")
    assert os.path.exists(path), "%s absent, run make build" % path
    code, lines, errors = run([path])
    verdict = summary(lines)
    assert code == 0 and verdict.group(4) == "pass", "exit %d: %s %s" % (code, lines, errors)
    assert int(verdict.group(2)) + int(verdict.group(3)) > 0, lines


def check_quad_without_ring():
    built = os.path.join(ROOT, "build", "gds", "prim_quad.gds")
    assert os.path.exists(built), "%s absent, run make build" % built
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"

    # a scratch copy with the planted fault's patch applied
    shutil.rmtree(SCRATCH, ignore_errors=True)
    shutil.copytree(os.path.join(ROOT, "lib"), os.path.join(SCRATCH, "lib"))
    shutil.copytree(os.path.join(ROOT, "cells", "prim_quad"), os.path.join(SCRATCH, "cells", "prim_quad"))
    os.makedirs(os.path.join(SCRATCH, "tools"))
    shutil.copy(os.path.join(ROOT, "tools", "build_layout.tcl"), os.path.join(SCRATCH, "tools"))
    patched = subprocess.run(["patch", "-p1", "-i", PATCH], cwd=SCRATCH, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    magicrc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, "tools/build_layout.tcl"],
                            cwd=SCRATCH, env=dict(os.environ, CELL="prim_quad"),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    path = os.path.join(SCRATCH, "build", "gds", "prim_quad.gds")
    assert result.returncode == 0 and os.path.exists(path), result.stdout[-500:] + result.stderr[-500:]

    code, lines, errors = run([path])
    verdict = summary(lines)
    assert code == 1 and verdict.group(4) == "fail", "exit %d: %s %s" % (code, lines, errors)
    reference = summary(run([built])[1])
    assert verdict.group(2) == reference.group(2), "%s devices, built %s" % (verdict.group(2), reference.group(2))
    failures = lines[:-1]
    assert len(failures) == int(verdict.group(2)), lines
    for line in failures:
        assert OUTSIDE_P in line, line


# ---------------------------------------------------------------- run

def main():
    os.chdir(ROOT)
    cases = guard_ring_cases.build(FOLDER)
    tests = []
    for case, options, status, phrase in DRAWN:
        path, centres = cases[case]
        name = " ".join([case] + options)
        tests.append((name, lambda p=path, c=centres, o=options, s=status, f=phrase:
                      check_drawn(p, c, o, s, f)))
    for case, phrase in UNREADABLE:
        tests.append((case, lambda p=cases[case][0], f=phrase: check_unreadable(p, f)))
    for arguments in [[], ["--bogus", cases["clean_nfet"][0]], [cases["clean_nfet"][0], "--vss"]]:
        tests.append(("usage " + " ".join(os.path.basename(a) for a in arguments),
                      lambda a=arguments: check_usage(a)))
    for cell in BUILT:
        tests.append(("built " + cell, lambda c=cell: check_built(c)))
    tests.append(("prim_quad with the removed-ring fault", check_quad_without_ring))

    passed = failed = missed = 0
    for name, test in tests:
        start = time.time()
        try:
            test()
            outcome, detail = "pass", ""
        except Exception as error:
            outcome, detail = "FAIL", "  %s" % error
        if outcome == "FAIL" and name in MISSES:
            outcome, detail = "miss", "  %s (listed: %s)" % (detail.strip(), MISSES[name])
        print("%-4s %-36s %6.2f s%s" % (outcome, name, time.time() - start, detail))
        if outcome == "pass":
            passed += 1
        elif outcome == "miss":
            missed += 1
        else:
            failed += 1

    if missed:
        print("%d listed misses" % missed)
    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
