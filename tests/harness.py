# ------------------------------------------------------------------------
# harness.py                        pass and fail lines of the Python tests
# ------------------------------------------------------------------------


def expect(condition, message):
    if not condition:
        raise AssertionError(message)


def run_tests(tests, width=28):
    """runs (name, function) pairs, prints a line each; 1 if any failed"""
    passed = failed = 0
    for name, test in tests:
        try:
            test()
            outcome, detail = "pass", ""
        except Exception as error:
            outcome, detail = "FAIL", "  %s" % error
        print("%-4s %-*s%s" % (outcome, width, name, detail))
        if outcome == "pass":
            passed += 1
        else:
            failed += 1
    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0
