import os
import shutil
import sqlite3
import subprocess
import sys
import unittest

from report_support import ROOT, scratch_folder

CRITERIA = ["pushout", "passfail"]
ENTRIES = ["5:5", "40:40"]


def line(verdict, criterion, entry, runs, cached):
    return (f"{verdict} {criterion} setup_rising.D.rise {entry} ledger -10.0 ps, fresh -10.1 ps, "
            f"difference -0.1 ps ({runs} runs, {cached} cached, 12.5 s)\n")


def job_cache(path, keys):
    with sqlite3.connect(path) as database:
        database.execute("CREATE TABLE runs(key TEXT PRIMARY KEY, figures TEXT NOT NULL, created TEXT)")
        database.executemany("INSERT INTO runs VALUES(?, '{}', '')", [(key,) for key in keys])
    database.close()


class SlurmPasses(unittest.TestCase):
    def setUp(self):
        self.folder = scratch_folder()
        # Pass 1: each job makes 12 runs; the two criteria of an entry share two of them
        for number in (1, 2):
            for criterion in CRITERIA:
                os.makedirs(os.path.join(self.folder, f"pass{number}", criterion))
                for entry in ENTRIES:
                    stem = self.stem(number, criterion, entry)
                    cached = 0 if number == 1 else 12
                    self.write(stem + ".txt", line("PASS", criterion, entry, 12, cached))
                    shared = [f"{entry}-shared-{index}" for index in range(2)]
                    own = [f"{entry}-{criterion}-{index}" for index in range(10)]
                    job_cache(stem + ".runs.sqlite", shared + own if number == 1 else [])
        self.write("merge1.txt", "build/slurm/cache.sqlite: merged 4 job caches, 48 rows, 44 new, "
                                 "0 already present; 44 rows in all\n")
        self.write("merge2.txt", "build/slurm/cache.sqlite: merged 4 job caches, 0 rows, 0 new, "
                                 "0 already present; 44 rows in all\n")
        self.write("cache-before-pass2.sha256", "ab12  -\n")
        self.write("cache-after-pass2.sha256", "ab12  -\n")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def stem(self, number, criterion, entry):
        return os.path.join(self.folder, f"pass{number}", criterion, entry.replace(":", "_"))

    def write(self, name, text):
        with open(os.path.join(self.folder, name), "w", encoding="utf-8") as handle:
            handle.write(text)

    def run_check(self):
        command = [sys.executable, "tests/slurm/check_passes.py", "--folder", self.folder,
                   "--criteria", *CRITERIA, "--entries", ",".join(ENTRIES)]
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    def expect_failure(self, part):
        result = self.run_check()
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("FAIL", result.stdout)
        self.assertIn(part, result.stdout)

    def test_good_passes(self):
        result = self.run_check()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("pass 1: 4 jobs", result.stdout)
        self.assertIn("44 rows in all", result.stdout)
        self.assertIn("all 48 from the merged cache", result.stdout)
        self.assertTrue(result.stdout.endswith("Slurm passes PASS\n"))

    def test_entry_off_the_ledger_fails(self):
        self.write(self.stem(1, "passfail", "40:40") + ".txt", line("FAIL", "passfail", "40:40", 12, 0))
        self.expect_failure("40_40.txt")

    def test_unparsed_line_fails(self):
        self.write(self.stem(1, "pushout", "5:5") + ".txt", "PASS pushout setup_rising.D.rise 5:5 (12 runs)\n")
        self.expect_failure("unparsed line")

    def test_report_of_another_entry_fails(self):
        self.write(self.stem(1, "pushout", "5:5") + ".txt", line("PASS", "pushout", "40:40", 12, 0))
        self.expect_failure("expected pushout 5:5")

    def test_missing_report_fails(self):
        os.remove(self.stem(2, "pushout", "40:40") + ".txt")
        self.expect_failure("40_40.txt")

    def test_one_run_afresh_in_the_second_pass_fails(self):
        self.write(self.stem(2, "pushout", "40:40") + ".txt", line("PASS", "pushout", "40:40", 12, 11))
        self.expect_failure("1 of 48 runs afresh")

    def test_merge_total_one_off_the_distinct_keys_fails(self):
        for total in (43, 45):
            self.write("merge1.txt", f"build/slurm/cache.sqlite: merged 4 job caches, 48 rows, 44 new, "
                                     f"0 already present; {total} rows in all\n")
            self.expect_failure("44 distinct keys")

    def test_second_pass_handing_back_a_row_fails(self):
        stem = self.stem(2, "passfail", "5:5")
        os.remove(stem + ".runs.sqlite")
        job_cache(stem + ".runs.sqlite", ["late"])
        self.expect_failure("handed back 1 rows")

    def test_garbled_or_missing_job_cache_fails(self):
        stem = self.stem(1, "passfail", "5:5")
        with open(stem + ".runs.sqlite", "wb") as handle:
            handle.write(b"x" * 4096)
        self.expect_failure("5_5.runs.sqlite")
        os.remove(stem + ".runs.sqlite")
        self.expect_failure("missing or empty")

    def test_changed_shared_cache_fails(self):
        self.write("cache-after-pass2.sha256", "cd34  -\n")
        self.expect_failure("shared cache changed")

    def test_missing_merge_summary_fails(self):
        self.write("merge2.txt", "")
        self.expect_failure("no merge summary")


if __name__ == "__main__":
    unittest.main()
