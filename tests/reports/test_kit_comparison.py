import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "reports"))
import kit_comparison  # noqa: E402

CASES = os.path.join(ROOT, "tests/cases/reports/kit")
FLOP = os.path.join(CASES, "DFFHQNx1_ASAP7_75t_R/setup_rising.D.rise.csv")
SETUP = os.path.join(CASES, "DHLx1_ASAP7_75t_SL/setup_falling.D.rise.csv")
HOLD = os.path.join(CASES, "DHLx1_ASAP7_75t_SL/hold_falling.D.rise.csv")
SCAN = "SDFHx1_ASAP7_75t_R"


def row_of(lines, cell, group):
    found = [line for line in lines if line.startswith(f"| {cell} | {group} |")]
    assert len(found) == 1, found
    return found[0]


class Implied(unittest.TestCase):
    def test_flop_file_without_arc_class_is_a_delay_arc(self):
        lines = kit_comparison.implied_section([FLOP])
        self.assertEqual(row_of(lines, "DFFHQNx1_ASAP7_75t_R", "setup_rising.D.rise"),
                         "| DFFHQNx1_ASAP7_75t_R | setup_rising.D.rise | 3 | 2 | 5.00 | 5.56 | 6.11 | 10:5 | none |")
        self.assertFalse(any("% of swing" in line for line in lines))

    def test_closing_edge_goes_with_the_delay_arcs(self):
        lines = kit_comparison.implied_section([FLOP, SETUP])
        delay_header = lines.index(next(line for line in lines if "degradation, lower quartile (%)" in line))
        self.assertGreater(lines.index(row_of(lines, "DHLx1_ASAP7_75t_SL", "setup_falling.D.rise")), delay_header)
        self.assertIn("| 2 | 2 | 3.38 | 4.05 | 4.73 | none | none |", row_of(lines, "DHLx1_ASAP7_75t_SL", "setup_falling.D.rise"))

    def test_glitch_arc_gets_its_own_table_in_percent_of_the_swing(self):
        lines = kit_comparison.implied_section([HOLD, FLOP])
        glitch_header = lines.index(next(line for line in lines if "glitch over the baseline's" in line))
        delay_header = lines.index(next(line for line in lines if "degradation, lower quartile (%)" in line))
        hold = lines.index(row_of(lines, "DHLx1_ASAP7_75t_SL", "hold_falling.D.rise"))
        self.assertGreater(hold, glitch_header)
        self.assertLess(delay_header, glitch_header)
        self.assertEqual(lines[hold], "| DHLx1_ASAP7_75t_SL | hold_falling.D.rise | 3 | 2 | 0.15 | 0.20 | 0.25 | 10:5 | none |")

    def test_glitch_row_without_its_figure_fails(self):
        with self.assertRaises(SystemExit) as caught:
            kit_comparison.implied_section([os.path.join(CASES, "garbled/DHLx1_ASAP7_75t_SL/hold_falling.D.rise.csv")])
        self.assertIn("unparsed row", str(caught.exception))

    def test_two_arc_classes_in_one_file_fail(self):
        with self.assertRaises(SystemExit) as caught:
            kit_comparison.implied_section([os.path.join(CASES, "mixed/DHLx1_ASAP7_75t_SL/hold_falling.D.rise.csv")])
        self.assertIn("several arc classes", str(caught.exception))

    def test_missing_file_fails(self):
        with self.assertRaises(SystemExit) as caught:
            kit_comparison.implied_section([os.path.join(CASES, "DHLx1_ASAP7_75t_SL/absent.csv")])
        self.assertIn("absent.csv", str(caught.exception))


class SideStates(unittest.TestCase):
    def test_each_condition_of_a_table_is_compared_on_its_own(self):
        rows = kit_comparison.read_rows(os.path.join(CASES, "signoff/models/reference.tt.csv"))
        lines = kit_comparison.table_lines("pushout", rows)
        self.assertEqual(row_of(lines, "pushout", f"{SCAN} | hold_rising | fall_constraint when !SE&SI"),
                         f"| pushout | {SCAN} | hold_rising | fall_constraint when !SE&SI | 2 | 30.0 | +2.50 | 50.0 |")
        self.assertEqual(row_of(lines, "pushout", f"{SCAN} | hold_rising | fall_constraint when !SE&!SI"),
                         f"| pushout | {SCAN} | hold_rising | fall_constraint when !SE&!SI | 2 | 30.0 | -3.00 | 50.0 |")
        self.assertEqual(row_of(lines, "pushout", f"{SCAN} | hold_rising | fall_constraint"),
                         f"| pushout | {SCAN} | hold_rising | fall_constraint | 2 | 15.0 | +0.50 | 20.0 |")
        self.assertEqual(row_of(lines, "pushout", "DFFHQNx1_ASAP7_75t_R | hold_rising | fall_constraint"),
                         "| pushout | DFFHQNx1_ASAP7_75t_R | hold_rising | fall_constraint | 1 | 50.0 | +1.00 | 50.0 |")
        self.assertEqual(len(lines), 4)

    def test_arc_with_two_conditions_fails(self):
        rows = kit_comparison.read_rows(os.path.join(CASES, "signoff_garbled/models/reference.tt.csv"))
        with self.assertRaises(SystemExit) as caught:
            kit_comparison.table_lines("pushout", rows)
        self.assertIn("unparsed arc", str(caught.exception))

    def test_each_side_state_is_a_line_of_its_own(self):
        lines = kit_comparison.implied_section([os.path.join(CASES, f"{SCAN}/setup_rising.D.rise.csv"), FLOP])
        first = lines.index(row_of(lines, SCAN, "setup_rising.D.rise when !SE & SI"))
        second = lines.index(row_of(lines, SCAN, "setup_rising.D.rise when !SE & !SI"))
        self.assertEqual(second, first + 1)
        self.assertEqual(lines[first], f"| {SCAN} | setup_rising.D.rise when !SE & SI | 3 | 2 | 5.00 | 5.56 | 6.11 | 10:5 | none |")
        self.assertEqual(lines[second], f"| {SCAN} | setup_rising.D.rise when !SE & !SI | 3 | 3 | 3.00 | 4.00 | 5.00 | none | none |")
        self.assertFalse(any(line.startswith(f"| {SCAN} | setup_rising.D.rise |") for line in lines))
        self.assertTrue(any("A cell with side states has a line for each" in line for line in lines))
        self.assertFalse(any("A cell with side states" in line for line in kit_comparison.implied_section([FLOP])))

        # A file from before side states has no when column and stays one line
        self.assertIn("| DFFHQNx1_ASAP7_75t_R | setup_rising.D.rise | 3 | 2 |",
                      row_of(lines, "DFFHQNx1_ASAP7_75t_R", "setup_rising.D.rise"))

    def test_simulator_error_is_named_and_kept_out_of_the_quartiles(self):
        lines = kit_comparison.implied_section([os.path.join(CASES, f"errors/{SCAN}/setup_rising.D.rise.csv")])
        self.assertEqual(row_of(lines, SCAN, "setup_rising.D.rise when !SE & SI"),
                         f"| {SCAN} | setup_rising.D.rise when !SE & SI | 3 | 2 | 5.00 | 5.56 | 6.11 | none | 10:5 |")
        self.assertEqual(row_of(lines, SCAN, "setup_rising.D.rise when !SE & !SI"),
                         f"| {SCAN} | setup_rising.D.rise when !SE & !SI | 3 | 1 | 2.00 | 2.00 | 2.00 | 10:5 | 5:10 |")
        self.assertTrue(any(line.endswith("| fails to capture | simulator error |") for line in lines))

    def test_status_that_is_neither_outcome_nor_error_fails(self):
        with self.assertRaises(SystemExit) as caught:
            kit_comparison.implied_section([os.path.join(CASES, f"unknown_status/{SCAN}/setup_rising.D.rise.csv")])
        self.assertIn("has no outcome (errored: no colon)", str(caught.exception))

    def test_rows_with_and_without_a_side_state_fail(self):
        with self.assertRaises(SystemExit) as caught:
            kit_comparison.implied_section([os.path.join(CASES, f"mixed/{SCAN}/setup_rising.D.rise.csv")])
        self.assertIn("rows with and without a side state", str(caught.exception))

    def test_row_without_its_when_fails(self):
        with self.assertRaises(SystemExit) as caught:
            kit_comparison.implied_section([os.path.join(CASES, f"garbled/{SCAN}/setup_rising.D.rise.csv")])
        self.assertIn("unparsed row", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
