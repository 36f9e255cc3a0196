#include <gtest/gtest.h>

#include <algorithm>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "check/pending.h"
#include "common/error.h"
#include "test_support.h"

namespace {

using pl::expect_input_error;
using pl::KnownMiss;
using pl::OmittedTable;
using pl::PendingRow;

const std::string kCases = std::string(PROJECT_ROOT) + "/tests/cases/pending/";
const std::string kCell = "DFFHQNx1_ASAP7_75t_R";
const std::string kUnbuilt = "DFFMADEUPx1_ASAP7_75t_R";
const std::string kHoldFall = kCell + "/hold_rising/D/fall";
const std::string kScanFlop = "SDFHx1_ASAP7_75t_R";
const std::string kScanFlopSetupRise = kScanFlop + "/setup_rising/D/rise";

using Omitted = std::map<std::string, std::vector<OmittedTable>>;

// A list that passes with the inputs below; tests add or change rows
std::vector<PendingRow> base_rows() {
  return {{"study:report", "reports/study.md not written yet", 1},
          {"study:miss:MadeUpMiss.FailsToday", "the made-up miss fails on purpose", 2}};
}

Omitted nothing_omitted() { return {{"pushout", {}}, {"passfail", {}}}; }

std::vector<KnownMiss> base_misses() {
  return {{"MadeUpMiss.FailsToday", true}, {"MadeUpMiss.PassesToday", false}};
}

std::vector<std::string> problems_of(const std::vector<PendingRow>& rows,
                                     const Omitted& omitted = nothing_omitted(),
                                     const std::vector<KnownMiss>& misses = base_misses()) {
  return pl::pending_problems(rows, {kCell}, omitted, misses);
}

std::vector<PendingRow> with_row(const std::string& key, const std::string& reason) {
  auto rows = base_rows();
  rows.push_back({key, reason, 7});
  return rows;
}

std::string joined(const std::vector<std::string>& problems) {
  std::string text;
  for (const std::string& problem : problems) text += problem + "\n";
  return text;
}

bool mentions(const std::vector<std::string>& problems, const std::string& part) {
  return std::any_of(problems.begin(), problems.end(), [&](const std::string& problem) {
    return problem.find(part) != std::string::npos;
  });
}

// Reading the list

TEST(PendingList, ReadsRowsAndSkipsCommentsAndBlankLines) {
  auto rows = pl::read_pending(kCases + "list_good");
  ASSERT_EQ(rows.size(), 6u);
  EXPECT_EQ(rows[0].key, "study:cell:" + kUnbuilt);
  EXPECT_EQ(rows[0].reason, "not built yet: the made-up flop has no cell description");
  EXPECT_EQ(rows[0].line, 3);
  EXPECT_EQ(rows[1].key, "study:reference:" + kUnbuilt + "/setup_rising/D/rise");
  EXPECT_EQ(rows[1].reason, "linear reference of the unbuilt flop not built yet");
  EXPECT_EQ(rows[3].key, "study:arc:" + kCell + "/pin/D/capacitance");
  EXPECT_EQ(rows[3].reason, "pushout: no ledger row");
  EXPECT_EQ(rows[3].line, 7);
  EXPECT_EQ(rows[5].key, "pushout:arcs:" + kCell);
}

TEST(PendingList, MissingFileFails) {
  expect_input_error([] { pl::read_pending(kCases + "no_such_list"); }, "no_such_list");
  expect_input_error([] { pl::read_pending(kCases); }, "no pending list");
}

TEST(PendingList, RowWithoutReasonFails) {
  expect_input_error([] { pl::read_pending(kCases + "list_no_reason"); },
                     "list_no_reason:1: row study:report has no reason");
  expect_input_error([] { pl::read_pending(kCases + "list_blank_reason"); },
                     "list_blank_reason:1: row study:report has no reason");
}

TEST(PendingList, GarbledKeyFails) {
  expect_input_error([] { pl::read_pending(kCases + "list_indented"); },
                     "list_indented:2: row starts with white space");
  expect_input_error([] { pl::read_pending(kCases + "list_nbsp_key"); },
                     "list_nbsp_key:2: key 'study:cell:DFFMADEUPx1");
  expect_input_error([] { pl::read_pending(kCases + "list_empty_part"); },
                     "list_empty_part:2: key 'study:reference:' has an empty part");
  expect_input_error([] { pl::read_pending(kCases + "list_three_part_arc"); },
                     "list_three_part_arc:1: key 'study:arc:" + kCell +
                         "/hold_rising/D': arc '" + kCell +
                         "/hold_rising/D' is not of the form CELL/TIMING_TYPE/PIN/EDGE");
}

TEST(PendingList, SameKeyTwiceFails) {
  expect_input_error([] { pl::read_pending(kCases + "list_twice_apart"); },
                     "list_twice_apart:4: key study:report stands twice (first on line 1)");
  expect_input_error([] { pl::read_pending(kCases + "list_twice_adjacent"); },
                     "list_twice_adjacent:5: key study:report stands twice (first on line 4)");
}

// Reading omitted files

TEST(PendingOmitted, ReadsArcsAndReasons) {
  auto tables = pl::read_omitted(kCases + "omitted_pushout");
  ASSERT_EQ(tables.size(), 2u);
  EXPECT_EQ(tables[0].arc, kHoldFall);
  EXPECT_EQ(tables[0].reason, "unseen points 3.1 ps over 2 ps at 213.33:266.67");
  EXPECT_EQ(tables[1].arc, kCell + "/pin/D/capacitance");
  EXPECT_EQ(tables[1].reason, "no ledger row");
  EXPECT_TRUE(pl::read_omitted(kCases + "omitted_empty").empty());
}

TEST(PendingOmitted, MissingFileFails) {
  expect_input_error([] { pl::read_omitted(kCases + "omitted_none"); }, "omitted_none: no omitted file");
}

TEST(PendingOmitted, GarbledLineFails) {
  expect_input_error([] { pl::read_omitted(kCases + "omitted_no_tab"); },
                     "omitted_no_tab:2: no TAB between arc and reason");
  expect_input_error([] { pl::read_omitted(kCases + "omitted_empty_arc"); },
                     "omitted_empty_arc:2: empty arc");
  expect_input_error([] { pl::read_omitted(kCases + "omitted_three_parts"); },
                     "omitted_three_parts:1: arc '" + kCell + "/hold_rising/D' is not of the form");
  expect_input_error([] { pl::read_omitted(kCases + "omitted_five_parts"); },
                     "omitted_five_parts:1: arc '" + kHoldFall + "/x' is not of the form");
  expect_input_error([] { pl::read_omitted(kCases + "omitted_empty_part"); },
                     "omitted_empty_part:1: arc '" + kCell + "//D/fall' is not of the form");
  expect_input_error([] { pl::read_omitted(kCases + "omitted_no_reason"); },
                     "omitted_no_reason:1: arc " + kHoldFall + " has no reason");
  expect_input_error([] { pl::read_omitted(kCases + "omitted_twice"); },
                     "omitted_twice:3: arc " + kHoldFall + " listed twice (first on line 1)");
}

TEST(PendingOmitted, ArcNamingASideStateFails) {
  expect_input_error([] { pl::read_omitted(kCases + "omitted_side_state_when"); },
                     "omitted_side_state_when:1: arc '" + kScanFlopSetupRise +
                         "(!SE&SI)' has the part 'rise(!SE&SI)', which is not letters, digits and "
                         "underscores");
  expect_input_error([] { pl::read_pending(kCases + "list_side_state_when"); },
                     "list_side_state_when:2: key 'study:arc:" + kScanFlopSetupRise + "(!SE&SI)'");
  EXPECT_EQ(pl::read_omitted(kCases + "omitted_side_state").size(), 1u);
}

// Reading the known-miss report

TEST(PendingReport, ReadsFailingAndPassingTests) {
  auto misses = pl::read_gtest_report(kCases + "report_misses.json");
  ASSERT_EQ(misses.size(), 2u);
  EXPECT_EQ(misses[0].name, "MadeUpMiss.FailsToday");
  EXPECT_TRUE(misses[0].failed);
  EXPECT_EQ(misses[1].name, "MadeUpMiss.PassesToday");
  EXPECT_FALSE(misses[1].failed);
}

TEST(PendingReport, MissingEmptyOrGarbledReportFails) {
  expect_input_error([] { pl::read_gtest_report(kCases + "report_none.json"); },
                     "report_none.json: no GoogleTest report");
  expect_input_error([] { pl::read_gtest_report(kCases + "report_no_tests.json"); },
                     "report_no_tests.json: the report holds no tests");
  expect_input_error([] { pl::read_gtest_report(kCases + "report_truncated.json"); },
                     "report_truncated.json:27: not JSON");
  expect_input_error([] { pl::read_gtest_report(kCases + "report_not_gtest.json"); },
                     "report_not_gtest.json: not a GoogleTest report: no \"testsuites\" array");
}

TEST(PendingReport, TestsThatDidNotRunFail) {
  expect_input_error([] { pl::read_gtest_report(kCases + "report_skipped.json"); },
                     "test MadeUpMiss.PassesToday did not complete (result SKIPPED)");
  expect_input_error([] { pl::read_gtest_report(kCases + "report_setup_failure.json"); },
                     "suite MadeUpMiss has a failure outside any test");
}

// The whole check

TEST(PendingProblems, CaseFilesPass) {
  auto rows = pl::read_pending(kCases + "list_good");
  Omitted omitted = {{"pushout", pl::read_omitted(kCases + "omitted_pushout")},
                     {"passfail", pl::read_omitted(kCases + "omitted_passfail")}};
  auto misses = pl::read_gtest_report(kCases + "report_misses.json");
  auto problems = pl::pending_problems(rows, {kCell}, omitted, misses);
  EXPECT_TRUE(problems.empty()) << joined(problems);
}

TEST(PendingProblems, AccuracyCheckOfBuiltCellFails) {
  for (std::string check : {"kit_median", "reference", "unseen", "timed_paths"}) {
    for (std::string key : {"study:" + check + ":" + kCell, "study:" + check + ":" + kHoldFall}) {
      auto problems = problems_of(with_row(key, "not built yet"));
      ASSERT_EQ(problems.size(), 1u) << key << "\n" << joined(problems);
      EXPECT_EQ(problems[0], "line 7: " + key +
                                 ": an accuracy check of a built part never stands on the list; an "
                                 "arc that misses it is left out and listed as study:arc");
    }
  }
}

TEST(PendingProblems, AccuracyCheckOfUnbuiltCellPasses) {
  for (std::string check : {"kit_median", "reference", "unseen", "timed_paths"}) {
    for (std::string key : {"study:" + check + ":" + kUnbuilt,
                            "study:" + check + ":" + kUnbuilt + "/hold_rising/D/fall"}) {
      auto problems = problems_of(with_row(key, "not built yet"));
      EXPECT_TRUE(problems.empty()) << key << "\n" << joined(problems);
    }
  }
}

TEST(PendingProblems, CellNamedByPrefixIsNotTheBuiltCell) {
  auto longer = with_row("study:reference:" + kCell + "X", "not built yet");
  EXPECT_TRUE(problems_of(longer).empty()) << joined(problems_of(longer));

  // The other way round: the built cell's name is the longer one
  auto shorter = with_row("study:reference:" + kCell, "not built yet");
  auto problems = pl::pending_problems(shorter, {kCell + "X"}, nothing_omitted(), base_misses());
  EXPECT_TRUE(problems.empty()) << joined(problems);
}

TEST(PendingProblems, OmittedArcNeedsItsRow) {
  Omitted omitted = {{"pushout", {{kHoldFall, "unseen points 3.1 ps over 2 ps"}}}, {"passfail", {}}};
  auto problems = problems_of(base_rows(), omitted);
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_EQ(problems[0], "arc " + kHoldFall +
                             " is left out of the pushout library but has no row study:arc:" +
                             kHoldFall);

  auto rows = with_row("study:arc:" + kHoldFall, "pushout: unseen points 3.1 ps over 2 ps");
  EXPECT_TRUE(problems_of(rows, omitted).empty()) << joined(problems_of(rows, omitted));
}

TEST(PendingProblems, SideStateSetNeedsItsRow) {
  // The writer leaves out the set of every side state under one arc
  Omitted omitted = {{"pushout", pl::read_omitted(kCases + "omitted_side_state")}, {"passfail", {}}};
  std::vector<std::string> built = {kCell, kScanFlop};
  auto problems = pl::pending_problems(pl::read_pending(kCases + "list_side_state_set"), built,
                                       omitted, base_misses());
  EXPECT_TRUE(problems.empty()) << joined(problems);

  problems = pl::pending_problems(base_rows(), built, omitted, base_misses());
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_EQ(problems[0], "arc " + kScanFlopSetupRise +
                             " is left out of the pushout library but has no row study:arc:" +
                             kScanFlopSetupRise);

  // A row that names one side state does not stand for the set
  problems = pl::pending_problems(pl::read_pending(kCases + "list_side_state_only"), built, omitted,
                                  base_misses());
  ASSERT_EQ(problems.size(), 2u) << joined(problems);
  EXPECT_TRUE(mentions(problems, "has no row study:arc:" + kScanFlopSetupRise)) << joined(problems);
  EXPECT_TRUE(mentions(problems, "line 1: study:arc:" + kScanFlopSetupRise +
                                     "_SE0_SI1 stands on the list but is written in every library"))
      << joined(problems);
}

TEST(PendingProblems, ArcOmittedByBothCriteriaNeedsBothNames) {
  Omitted omitted = {{"pushout", {{kHoldFall, "unseen points 3.1 ps over 2 ps"}}},
                     {"passfail", {{kHoldFall, "unseen points 2.4 ps over 2 ps"}}}};
  std::string key = "study:arc:" + kHoldFall;

  auto only_pushout = problems_of(with_row(key, "pushout: unseen points 3.1 ps over 2 ps"), omitted);
  ASSERT_EQ(only_pushout.size(), 1u) << joined(only_pushout);
  EXPECT_EQ(only_pushout[0], "line 7: " + key +
                                 ": the reason does not say passfail: although the passfail "
                                 "library leaves the arc out");

  auto only_passfail = problems_of(with_row(key, "passfail: unseen points 2.4 ps over 2 ps"), omitted);
  ASSERT_EQ(only_passfail.size(), 1u) << joined(only_passfail);
  EXPECT_TRUE(mentions(only_passfail, "does not say pushout:")) << joined(only_passfail);

  auto both = problems_of(with_row(key, "passfail: 2.4 ps over 2 ps; pushout: 3.1 ps over 2 ps"), omitted);
  EXPECT_TRUE(both.empty()) << joined(both);

  auto neither = problems_of(base_rows(), omitted);
  EXPECT_EQ(neither.size(), 2u) << joined(neither);
  EXPECT_TRUE(mentions(neither, "left out of the passfail library")) << joined(neither);
  EXPECT_TRUE(mentions(neither, "left out of the pushout library")) << joined(neither);
}

TEST(PendingProblems, CriterionInsideALongerWordDoesNotCount) {
  Omitted omitted = {{"pushout", {{kHoldFall, "unseen points 3.1 ps over 2 ps"}}}, {"passfail", {}}};
  auto problems = problems_of(with_row("study:arc:" + kHoldFall, "nopushout: 3.1 ps over 2 ps"), omitted);
  EXPECT_TRUE(mentions(problems, "does not say pushout:")) << joined(problems);
}

TEST(PendingProblems, ArcRowWrittenInEveryLibraryIsStale) {
  std::string key = "study:arc:" + kHoldFall;
  auto problems = problems_of(with_row(key, "pushout: unseen points 3.1 ps over 2 ps"));
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_EQ(problems[0], "line 7: " + key + " stands on the list but is written in every library");

  // Omitted by the other criterion only: not stale, but the reason must name that one
  Omitted omitted = {{"pushout", {}}, {"passfail", {{kHoldFall, "unseen points 2.4 ps over 2 ps"}}}};
  auto other = problems_of(with_row(key, "pushout: unseen points 3.1 ps over 2 ps"), omitted);
  ASSERT_EQ(other.size(), 1u) << joined(other);
  EXPECT_TRUE(mentions(other, "does not say passfail:")) << joined(other);
}

TEST(PendingProblems, ArcNotInTheDescriptionIsNotBuiltYet) {
  // SDFHx1 is built with its D arcs only; SI and SE stand as parts not built yet
  std::set<std::string> described = {kScanFlopSetupRise, kScanFlop + "/setup_rising/D/fall"};
  std::vector<std::string> built = {kCell, kScanFlop};
  Omitted omitted = {{"pushout", {}}, {"passfail", {}}};
  std::string si = "study:arc:" + kScanFlop + "/setup_rising/SI/rise";

  auto rows = with_row(si, "not built yet: SI follows in its own issue");
  auto problems = pl::pending_problems(rows, built, omitted, base_misses(), &described);
  EXPECT_TRUE(problems.empty()) << joined(problems);

  // Another reason, or a described arc written in every library, fails
  rows = with_row(si, "pushout: unseen points 3.1 ps over 2 ps");
  problems = pl::pending_problems(rows, built, omitted, base_misses(), &described);
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_TRUE(mentions(problems, "does not have, so its reason must begin \"not built yet\"")) << joined(problems);

  rows = with_row("study:arc:" + kScanFlopSetupRise, "not built yet");
  problems = pl::pending_problems(rows, built, omitted, base_misses(), &described);
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_TRUE(mentions(problems, "stands on the list but is written in every library")) << joined(problems);
}

TEST(PendingProblems, ArcRowOfUnbuiltCellPasses) {
  auto rows = with_row("study:arc:" + kUnbuilt + "/hold_rising/D/fall", "pushout: not measured yet");
  EXPECT_TRUE(problems_of(rows).empty()) << joined(problems_of(rows));
}

TEST(PendingProblems, OmittedInputsThatCannotBeCheckedFail) {
  auto none = problems_of(base_rows(), {});
  ASSERT_EQ(none.size(), 1u) << joined(none);
  EXPECT_EQ(none[0], "no omitted files were given, so the written libraries cannot be checked");

  std::string arc = kUnbuilt + "/hold_rising/D/fall";
  Omitted unbuilt = {{"pushout", {{arc, "no ledger row"}}}};
  auto problems = problems_of(with_row("study:arc:" + arc, "pushout: no ledger row"), unbuilt);
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_EQ(problems[0], "the pushout library leaves out " + arc +
                             ", but its cell is not among the built cells");

  Omitted garbled = {{"pushout", {{kCell + "/hold_rising/D", "no ledger row"}}}};
  EXPECT_TRUE(mentions(problems_of(base_rows(), garbled), "is not of the form"));
  Omitted unnamed = {{"", {}}};
  EXPECT_TRUE(mentions(problems_of(base_rows(), unnamed), "criterion '' is not letters"));
}

TEST(PendingProblems, FailingMissNeedsItsRow) {
  std::vector<PendingRow> rows = {base_rows()[0]};
  auto problems = problems_of(rows);
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_EQ(problems[0],
            "known miss MadeUpMiss.FailsToday fails but has no row study:miss:MadeUpMiss.FailsToday");
}

TEST(PendingProblems, MissRowOfPassingOrAbsentTestIsStale) {
  auto passing = problems_of(with_row("study:miss:MadeUpMiss.PassesToday", "fails today"));
  ASSERT_EQ(passing.size(), 1u) << joined(passing);
  EXPECT_EQ(passing[0], "line 7: study:miss:MadeUpMiss.PassesToday is stale: the test passes");

  auto absent = problems_of(with_row("study:miss:MadeUpMiss.GoneToday", "fails today"));
  ASSERT_EQ(absent.size(), 1u) << joined(absent);
  EXPECT_EQ(absent[0],
            "line 7: study:miss:MadeUpMiss.GoneToday is stale: the known-miss report has no test "
            "MadeUpMiss.GoneToday");
}

TEST(PendingProblems, EmptyMissReportFails) {
  auto problems = problems_of({base_rows()[0]}, nothing_omitted(), {});
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_EQ(problems[0], "the known-miss report holds no tests");
}

TEST(PendingProblems, SameKeyTwiceFailsInBothOrders) {
  PendingRow first = {"study:corner:ff", "FF corner not characterised yet", 3};
  PendingRow second = {"study:corner:ff", "FF corner still not characterised", 5};
  PendingRow other = {"study:corner:ss", "SS corner not characterised yet", 4};

  auto forward = base_rows();
  forward.insert(forward.end(), {first, other, second});
  auto problems = problems_of(forward);
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_EQ(problems[0], "line 5: key study:corner:ff stands twice (first on line 3)");

  auto backward = base_rows();
  backward.insert(backward.begin(), {second, other, first});
  problems = problems_of(backward);
  ASSERT_EQ(problems.size(), 1u) << joined(problems);
  EXPECT_EQ(problems[0], "line 3: key study:corner:ff stands twice (first on line 5)");
}

TEST(PendingProblems, GarbledRowsFail) {
  EXPECT_TRUE(mentions(problems_of(with_row("study:report:again", "")), "line 7: row study:report:again has no reason"));
  EXPECT_TRUE(mentions(problems_of(with_row("", "a reason")), "line 7: empty key"));
  EXPECT_TRUE(mentions(problems_of(with_row("study:cell: x", "a reason")), "holds white space"));
  EXPECT_TRUE(mentions(problems_of(with_row("study::x", "a reason")), "has an empty part"));
  EXPECT_TRUE(mentions(problems_of(with_row("study:arc:" + kCell, "pushout: no row")),
                       "is not of the form CELL/TIMING_TYPE/PIN/EDGE"));
}

}  // namespace
