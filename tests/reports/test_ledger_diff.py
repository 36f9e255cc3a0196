import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = "tests/cases/reports/ledger_diff"


def run(*arguments):
    return subprocess.run([sys.executable, "reports/ledger_diff.py", *arguments], cwd=ROOT, capture_output=True,
                          text=True)


class LedgerDiff(unittest.TestCase):
    def test_equal_ledgers_pass(self):
        result = run("--old", f"{CASES}/old.csv", "--new", f"{CASES}/old.csv")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| setup_falling.D.rise | 3 | +0.0000 | 5:5 | none | none |", result.stdout)
        self.assertNotIn("delay", result.stdout)

    def test_just_over_the_tolerance_either_way_is_listed(self):
        result = run("--old", f"{CASES}/old.csv", "--new", f"{CASES}/new.csv")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("5:5 (+0.5001), 5:10 (-0.5001)", result.stdout)
        # 0.4999 ps at 10:5 is under it
        self.assertNotIn("10:5 (", result.stdout)
        self.assertIn("3 entries over 0.5 ps or not compared", result.stderr)

    def test_largest_difference_in_both_orders(self):
        forward = run("--old", f"{CASES}/old.csv", "--new", f"{CASES}/new.csv", "--tolerance", "1")
        backward = run("--old", f"{CASES}/new.csv", "--new", f"{CASES}/old.csv", "--tolerance", "1")
        self.assertIn("| setup_falling.D.rise | 3 | +0.5001 | 5:5 | none | none |", forward.stdout)
        self.assertIn("| setup_falling.D.rise | 3 | -0.5001 | 5:5 | none | none |", backward.stdout)

    def test_entry_that_lost_its_value_is_not_compared_and_fails(self):
        result = run("--old", f"{CASES}/old.csv", "--new", f"{CASES}/new.csv", "--tolerance", "1")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("5:10 (cliff before, error: far-side probe vector holds NaN now)", result.stdout)

    def test_garbled_row_fails(self):
        result = run("--old", f"{CASES}/old.csv", "--new", f"{CASES}/garbled.csv")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(f"{CASES}/garbled.csv: line 4: unparsed row", result.stderr)

    def test_entry_given_twice_fails(self):
        result = run("--old", f"{CASES}/old.csv", "--new", f"{CASES}/twice.csv")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("entry 5:5 of hold_falling.D.fall given twice", result.stderr)

    def test_missing_ledger_fails(self):
        result = run("--old", f"{CASES}/absent.csv", "--new", f"{CASES}/new.csv")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(f"{CASES}/absent.csv: No such file or directory", result.stderr)

    def test_old_ledger_of_an_unknown_revision_fails(self):
        result = run("--old", f"{CASES}/old.csv", "--revision", "norevision", "--new", f"{CASES}/new.csv")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(f"norevision:{CASES}/old.csv", result.stderr)


if __name__ == "__main__":
    unittest.main()
