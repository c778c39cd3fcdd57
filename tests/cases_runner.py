"""A small runner for the known-answer tests of the measurement scripts."""

CASES = []


def case(function):
    CASES.append(function)
    return function


def main(label):
    passed = failed = 0
    for test in CASES:
        try:
            test()
            passed += 1
        except AssertionError as error:
            failed += 1
            print(f"FAIL {test.__name__}: {error}")
    print(f"{label}: {passed} passed, {failed} failed")
    return 1 if failed else 0
