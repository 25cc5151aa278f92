"""Unit test runner."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def main():
    suite = unittest.defaultTestLoader.discover(str(ROOT / "tests"), pattern="test_*.py",
                                                top_level_dir=str(ROOT))
    result = unittest.TextTestRunner(verbosity=2, stream=sys.stdout).run(suite)
    failed = len(result.failures) + len(result.errors)
    misses = len(result.expectedFailures)
    passed = result.testsRun - failed - misses - len(result.skipped) - len(result.unexpectedSuccesses)

    # Listed misses are printed and do not fail; one that passes now must leave the list
    for test, _ in result.expectedFailures:
        print(f"listed miss: {test.id()}")
    for test in result.unexpectedSuccesses:
        print(f"listed miss passes now, remove it from the list: {test.id()}")
    print(f"{passed} passed, {failed} failed, {misses} listed misses")
    clean = failed == 0 and not result.unexpectedSuccesses and not result.skipped
    return 0 if clean and result.testsRun > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
