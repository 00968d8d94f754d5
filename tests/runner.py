"""Case runner of the Python tests"""


def run_cases(label, cases):
    """Run (name, check) cases, print a line for each and the tally, and give the exit status."""
    passed = failed = 0
    for name, check in cases:
        try:
            ok, detail = check()
        except Exception as error:
            ok, detail = False, f"{type(error).__name__}: {error}"
        passed, failed = (passed + 1, failed) if ok else (passed, failed + 1)
        print(f"{label}: {'ok  ' if ok else 'FAIL'} {name}: {detail}", flush=True)
    print(f"{label}: {passed} passed, {failed} failed")
    return 1 if failed else 0
