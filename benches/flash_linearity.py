#!/usr/bin/env python3
# ------------------------------------------------------------------------
# flash_linearity.py                DNL and INL of the flash's crossings
# ------------------------------------------------------------------------
"""usage: python3 benches/flash_linearity.py [CROSSINGS], else $SIGNOFF_DIR/crossings.txt"""

import os
import pathlib
import sys

import numpy

TRANSITIONS = 31
LIMIT       = 0.5
TIE         = 1e-3


class Refused(Exception):
    pass


def listed(transitions):
    return "{" + ", ".join(str(k) for k in sorted(transitions)) + "}"


# ---------------------------------------------------------------- reading

def read(path):
    """Final crossings in mV of a crossings file that passes every check."""
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    lines = [(line, text.split()) for line, text in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if text.strip()]

    # header
    if not lines or lines[0][1][0] != "mismatch":
        raise Refused(f"{path}: no 'mismatch 0' or 'mismatch 1' header on the first line")
    line, header = lines[0]
    try:
        mismatch = float(header[1]) if len(header) == 2 else None
    except ValueError:
        mismatch = None
    if mismatch not in (0, 1):
        raise Refused(f"{path} line {line}: garbled header '{' '.join(header)}'")

    # rows
    rows = []
    for line, fields in lines[1:]:
        if len(fields) != 4:
            raise Refused(f"{path} line {line}: {len(fields)} fields, not 4")
        values = []
        for text in fields:
            try:
                values.append(float(text))
            except ValueError:
                raise Refused(f"{path} line {line}: {text} is not a number") from None
            if not numpy.isfinite(values[-1]):
                raise Refused(f"{path} line {line}: {text} is not finite")
        rows.append(values)
    if len(rows) != TRANSITIONS:
        raise Refused(f"{path}: {len(rows)} transitions, not {TRANSITIONS}")
    k, static, final, flags = numpy.array(rows).T

    # order and flags
    for row, value in enumerate(k, 1):
        if value != row:
            raise Refused(f"{path}: row {row} holds k = {value:g}, not {row}")
    for row, flag in enumerate(flags, 1):
        if flag not in (0, 1):
            raise Refused(f"{path}: flag {flag:g} at k = {row} is neither 0 nor 1")
    for name, crossings in (("static", static), ("final", final)):
        steps = numpy.flatnonzero(numpy.diff(crossings) <= 0)
        if steps.size:
            raise Refused(f"{path}: {name} crossings out of order at k = {steps[0] + 1} to {steps[0] + 2}"
                          f" ({crossings[steps[0]]:g} then {crossings[steps[0] + 1]:g} mV)")

    # confirmation
    confirmed = {row for row, flag in enumerate(flags, 1) if flag}
    if mismatch:
        if confirmed:
            raise Refused(f"{path}: a mismatch run confirms nothing on the clock, this one flags {listed(confirmed)}")
        differ = numpy.flatnonzero(final != static)
        if differ.size:
            raise Refused(f"{path}: a mismatch run keeps its static crossings, this one moves k = {differ[0] + 1}")
    elif confirmed not in picks(static):
        options = picks(static)
        shown = " or ".join(listed(chosen) for chosen in options[:3])
        more = f" ({len(options)} sets in all)" if len(options) > 3 else ""
        raise Refused(f"{path}: flagged transitions {listed(confirmed)},"
                      f" but its static crossings pick {shown}{more}")
    return final


# ---------------------------------------------------------------- linearity

def linearity(crossings):
    """LSB, DNL of every step and INL of every crossing, against the line through the ends."""
    crossings = numpy.asarray(crossings, dtype=float)
    if crossings.size < 3:
        raise Refused(f"{crossings.size} transitions, at least 3 needed")
    span = crossings[-1] - crossings[0]
    if not span > 0:
        raise Refused(f"span of the crossings {span:g} mV is not positive")
    lsb = span / (crossings.size - 1)
    dnl = numpy.diff(crossings) / lsb - 1
    inl = (crossings - crossings[0]) / lsb - numpy.arange(crossings.size)
    return lsb, dnl, inl


# The bench picks on its own crossings in full precision, while the file
# holds six digits, and a ladder without mismatch gives steps equal to
# within rounding.  Every step and crossing within TIE of the largest is
# therefore taken as the bench's possible choice.
def picks(crossings):
    """Sets of transitions the bench may confirm: both ends, the worst step and the worst crossing."""
    lsb, dnl, inl = linearity(crossings)
    dnl, inl = numpy.abs(dnl), numpy.abs(inl)
    steps  = numpy.flatnonzero(dnl >= dnl.max() - TIE) + 1
    worsts = numpy.flatnonzero(inl >= inl.max() - TIE) + 1
    return [{1, len(crossings), int(step), int(step) + 1, int(worst)} for step in steps for worst in worsts]


# ---------------------------------------------------------------- figures

def main(argv):
    if len(argv) > 2:
        print("usage: flash_linearity.py [CROSSINGS]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = pathlib.Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "crossings.txt"
    else:
        print("flash_linearity: no crossings file given and no SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        lsb, dnl, inl = linearity(read(path))
    except Refused as error:
        print(f"flash_linearity: {error}", file=sys.stderr)
        return 1

    dnl, inl = numpy.abs(dnl), numpy.abs(inl)
    print(f"dnl_max_lsb = {dnl.max():.6f}")
    print(f"inl_max_lsb = {inl.max():.6f}")
    print(f"dnl_pass = {int(bool(numpy.all(dnl <= LIMIT)))}")
    print(f"inl_pass = {int(bool(numpy.all(inl <= LIMIT)))}")
    print(f"lsb_mv = {lsb:.6f}")
    print(f"dnl_worst = {int(numpy.argmax(dnl)) + 1}")
    print(f"inl_worst = {int(numpy.argmax(inl)) + 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
