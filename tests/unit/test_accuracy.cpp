#include <gtest/gtest.h>

#include <algorithm>
#include <optional>
#include <string>
#include <vector>

#include "check/accuracy.h"
#include "common/error.h"
#include "test_support.h"

namespace pl {
namespace {

const std::vector<double> kAxis = {5, 10, 20};
const std::string kHash = std::string(64, 'a');

double plane(double x1, double x2) { return 3 + 0.5 * x1 + 0.25 * x2; }

LedgerRow constraint_row(double x1, double x2, double value, double reference) {
  LedgerRow row;
  row.group = "setup_rising.D.rise";
  row.pin = "D";
  row.related_pin = "CLK";
  row.timing_type = "setup_rising";
  row.table = "rise_constraint";
  row.index_1 = x1;
  row.index_2 = x2;
  row.has_value = true;
  row.value = value;
  row.runs = 17;
  row.status = "ok";
  row.reference_ps = reference;
  row.reference_origin_ps = 102.25;
  row.reference_coarse_ps = 5;
  row.reference_fine_ps = 1;
  row.reference_runs = 30;
  row.reference_status = "ok";
  return row;
}

// A plane of constraint values whose references lie 0.3 ps above bisection
std::vector<LedgerRow> plane_rows() {
  std::vector<LedgerRow> rows;
  for (double x1 : kAxis)
    for (double x2 : kAxis) rows.push_back(constraint_row(x1, x2, plane(x1, x2), plane(x1, x2) + 0.3));
  return rows;
}

LedgerRow& entry(std::vector<LedgerRow>& rows, double x1, double x2) {
  for (auto& row : rows)
    if (row.index_1 == x1 && row.index_2 == x2) return row;
  throw std::logic_error("no entry");
}

// Unseen results whose direct values differ from the interpolation by `error` at the last point
UnseenFile unseen_of(const std::vector<LedgerRow>& rows, double error = 0) {
  UnseenFile file;
  file.cell = "DFFHQNx1_ASAP7_75t_R";
  file.criterion = "pushout";
  file.ledger_sha256 = kHash;
  auto results = plan_unseen(table_from_rows(rows, "setup_rising.D.rise", "rise_constraint"), unseen_points(kAxis, kAxis));
  for (auto& result : results) {
    result.direct = result.interpolated;
    result.status = "ok";
    result.runs = 10;
  }
  *results.back().direct += error;
  file.rows = results;
  return file;
}

ShippedGrids grids() { return {kAxis, kAxis, kAxis, kAxis}; }

TableAccuracy assess(const std::vector<LedgerRow>& rows, double unseen_error = 0) {
  auto tables = assess_tables(rows, grids(), unseen_of(rows, unseen_error), kHash);
  EXPECT_EQ(tables.size(), 1u);
  return tables.front();
}

TEST(Accuracy, TableWithAnEntryWithoutValueHasNoUnseenPointAndMisses) {
  auto rows = plane_rows();
  auto& missing = entry(rows, kAxis[1], kAxis[2]);
  missing.has_value = false;
  missing.status = "unconverged: push-out -1.663% at the passing end, outside 5 +- 0.5%";
  UnseenFile none;
  none.cell = "DFFHQNx1_ASAP7_75t_R";
  none.criterion = "pushout";
  none.ledger_sha256 = kHash;
  auto tables = assess_tables(rows, grids(), none, kHash);
  ASSERT_EQ(tables.size(), 1u);
  EXPECT_FALSE(tables[0].unseen.pass);
  auto misses = tables[0].misses();
  ASSERT_FALSE(misses.empty());
  EXPECT_NE(misses.back().find("no value at"), std::string::npos) << misses.back();
  EXPECT_NE(misses.back().find("unconverged: push-out -1.663%"), std::string::npos) << misses.back();
}

TEST(Accuracy, UnseenPointsOfATableWithoutValueAreRefused) {
  auto rows = plane_rows();
  UnseenFile file = unseen_of(rows);
  entry(rows, kAxis[0], kAxis[0]).has_value = false;
  EXPECT_THROW(assess_tables(rows, grids(), file, kHash), InputError);
}

TEST(Accuracy, PlaneWithNearReferencesPasses) {
  TableAccuracy table = assess(plane_rows());
  EXPECT_TRUE(table.misses().empty());
  EXPECT_EQ(table.entries, 9u);
  EXPECT_NEAR(table.worst_reference_ps, -0.3, 1e-12);
  EXPECT_EQ(table.label(), "D/setup_rising/rise_constraint");
  EXPECT_EQ(table.arc("DFFHQNx1_ASAP7_75t_R"), "DFFHQNx1_ASAP7_75t_R/setup_rising/D/rise");
  EXPECT_TRUE(table.inserted_1.empty());
  EXPECT_TRUE(table.inserted_2.empty());
}

TEST(Accuracy, ReferenceJustPastTwoPicosecondsMisses) {
  auto rows = plane_rows();
  entry(rows, 10, 20).reference_ps = entry(rows, 10, 20).value + 2.01;
  TableAccuracy table = assess(rows);
  ASSERT_EQ(table.misses().size(), 1u);
  EXPECT_EQ(table.reference_miss, "linear reference 2.01 ps over 2 ps at 10:20");

  entry(rows, 10, 20).reference_ps = entry(rows, 10, 20).value + 1.99;
  EXPECT_TRUE(assess(rows).misses().empty());
}

TEST(Accuracy, WorstReferenceInBothOrders) {
  auto rows = plane_rows();
  entry(rows, 5, 10).reference_ps = entry(rows, 5, 10).value + 1.5;
  entry(rows, 20, 5).reference_ps = entry(rows, 20, 5).value - 1.8;
  TableAccuracy forward = assess(rows);
  EXPECT_NEAR(forward.worst_reference_ps, 1.8, 1e-9);
  EXPECT_EQ(forward.worst_reference_1, 20);
  EXPECT_EQ(forward.worst_reference_2, 5);

  entry(rows, 5, 10).reference_ps = entry(rows, 5, 10).value - 1.8;
  entry(rows, 20, 5).reference_ps = entry(rows, 20, 5).value + 1.5;
  TableAccuracy backward = assess(rows);
  EXPECT_NEAR(backward.worst_reference_ps, 1.8, 1e-9);
  EXPECT_EQ(backward.worst_reference_1, 5);
  EXPECT_EQ(backward.worst_reference_2, 10);
}

TEST(Accuracy, EntryWithoutReferenceMisses) {
  auto rows = plane_rows();
  auto& row = entry(rows, 20, 20);
  row.reference_ps.reset();
  row.reference_status = "error: at 3.2500 ps output ends the window between the rails";
  TableAccuracy table = assess(rows);
  EXPECT_EQ(table.reference_miss,
            "no linear reference at 20:20 (error: at 3.2500 ps output ends the window between the rails)");
}

TEST(Accuracy, UnseenErrorJustPastTheBoundMisses) {
  EXPECT_FALSE(assess(plane_rows(), 2.01).unseen.pass);
  EXPECT_FALSE(assess(plane_rows(), 2.01).misses().empty());
  EXPECT_TRUE(assess(plane_rows(), 1.99).misses().empty());
}

TEST(Accuracy, StaleUnseenResultsFail) {
  auto rows = plane_rows();
  expect_input_error([&] { assess_tables(rows, grids(), unseen_of(rows), std::string(64, 'b')); }, "stale");
}

TEST(Accuracy, UnseenResultsWithoutTheTableFail) {
  auto rows = plane_rows();
  UnseenFile file = unseen_of(rows);
  file.rows.pop_back();
  expect_input_error([&] { assess_tables(rows, grids(), file, kHash); }, "");
}

TEST(Accuracy, TableThatStillNeedsAPointMisses) {
  // A bend of 40 ps in the middle of axis 2, so the estimate there is far over 1 ps
  auto rows = plane_rows();
  for (double x1 : kAxis) {
    entry(rows, x1, 10).value += 40;
    entry(rows, x1, 10).reference_ps = entry(rows, x1, 10).value;
  }
  TableAccuracy table = assess(rows);
  EXPECT_NE(table.refinement_miss.find("refinement not finished"), std::string::npos) << table.refinement_miss;
  EXPECT_EQ(table.largest.axis, 2);
}

TEST(Accuracy, TableThatNeedsAFourthPointMisses) {
  // Three points already inserted on axis 2, and a bend of 40 ps at 10 ps still over the bound
  std::vector<LedgerRow> rows;
  for (double x1 : kAxis) {
    for (double x2 : {5.0, 6.25, 7.5, 8.75, 10.0, 20.0}) {
      double value = plane(x1, x2) + (x2 == 10 ? 40 : 0);
      rows.push_back(constraint_row(x1, x2, value, value));
    }
  }
  TableAccuracy table = assess(rows);
  EXPECT_NE(table.refinement_miss.find("axis 2"), std::string::npos) << table.refinement_miss;
  EXPECT_EQ(table.refinement_miss.find("not finished"), std::string::npos) << table.refinement_miss;
  EXPECT_EQ(table.inserted_2, (std::vector<double>{6.25, 7.5, 8.75}));
  EXPECT_TRUE(table.inserted_1.empty());
  EXPECT_EQ(accuracy_misses({table}).count("D/setup_rising/rise_constraint"), 1u);
}

TEST(Accuracy, MissesJoinForTheWriter) {
  auto rows = plane_rows();
  entry(rows, 10, 20).reference_ps = entry(rows, 10, 20).value + 3;
  auto tables = assess_tables(rows, grids(), unseen_of(rows, 2.5), kHash);
  auto misses = accuracy_misses(tables);
  ASSERT_EQ(misses.size(), 1u);
  const std::string& reason = misses.at("D/setup_rising/rise_constraint");
  EXPECT_NE(reason.find("linear reference 3.00 ps over 2 ps at 10:20; unseen points"), std::string::npos) << reason;
}

TEST(OmittedLine, NamesTheArcAsTheUnmetListDoes) {
  EXPECT_EQ(omitted_line("DFFHQNx1_ASAP7_75t_R", "D/hold_rising/fall_constraint: unseen points 3.1 ps over 2 ps"),
            "DFFHQNx1_ASAP7_75t_R/hold_rising/D/fall\tunseen points 3.1 ps over 2 ps");
  EXPECT_EQ(omitted_line("DFFHQNx1_ASAP7_75t_R", "QN/rising_edge/cell_rise: 1 entry without value (error: x)"),
            "DFFHQNx1_ASAP7_75t_R/rising_edge/QN/cell_rise\t1 entry without value (error: x)");
  EXPECT_EQ(omitted_line("DFFHQNx1_ASAP7_75t_R", "D/capacitance: no ledger row"),
            "DFFHQNx1_ASAP7_75t_R/pin/D/capacitance\tno ledger row");
}

TEST(OmittedLine, GarbledItemFails) {
  EXPECT_THROW(omitted_line("DFFHQNx1_ASAP7_75t_R", "D/hold_rising/fall_constraint"), std::runtime_error);
  EXPECT_THROW(omitted_line("DFFHQNx1_ASAP7_75t_R", "D//fall_constraint: x"), std::runtime_error);
  EXPECT_THROW(omitted_line("DFFHQNx1_ASAP7_75t_R", "a/b/c/d: x"), std::runtime_error);
}

}  // namespace
}  // namespace pl

namespace pl {
namespace {

LedgerRow gap_row(const std::string& group, double x1, double x2, std::optional<double> value) {
  LedgerRow row;
  row.group = group;
  row.pin = "D";
  row.related_pin = "CLK";
  row.timing_type = "hold_falling";
  row.table = "rise_constraint";
  row.index_1 = x1;
  row.index_2 = x2;
  row.has_value = value.has_value();
  row.value = value.value_or(0);
  row.status = value ? "ok" : "unconverged: push-out -1.663% at the passing end";
  return row;
}

TEST(CriterionGap, MedianLeastAndGreatestInBothOrders) {
  std::vector<LedgerRow> passfail = {gap_row("g", 5, 5, 1.0), gap_row("g", 5, 10, 2.0), gap_row("g", 10, 5, 3.0)};
  std::vector<LedgerRow> pushout = {gap_row("g", 5, 5, 4.0), gap_row("g", 5, 10, 2.5), gap_row("g", 10, 5, 3.0)};
  auto gaps = criterion_gaps(pushout, passfail);
  ASSERT_EQ(gaps.size(), 1u);
  EXPECT_EQ(gaps[0].pairs, 3u);
  EXPECT_DOUBLE_EQ(gaps[0].median_ps, 0.5);
  EXPECT_DOUBLE_EQ(gaps[0].least_ps, 0.0);
  EXPECT_DOUBLE_EQ(gaps[0].greatest_ps, 3.0);
  EXPECT_DOUBLE_EQ(gaps[0].greatest_1, 5);
  EXPECT_DOUBLE_EQ(gaps[0].greatest_2, 5);

  std::reverse(pushout.begin(), pushout.end());
  auto reversed = criterion_gaps(pushout, passfail);
  EXPECT_DOUBLE_EQ(reversed[0].median_ps, 0.5);
  EXPECT_DOUBLE_EQ(reversed[0].least_ps, 0.0);
  EXPECT_DOUBLE_EQ(reversed[0].greatest_ps, 3.0);
}

TEST(CriterionGap, EvenCountTakesTheMiddlePairAndEntriesWithoutValueAreCounted) {
  std::vector<LedgerRow> passfail = {gap_row("g", 5, 5, 0.0), gap_row("g", 5, 10, 0.0), gap_row("g", 10, 5, 0.0),
                                     gap_row("g", 10, 10, 0.0), gap_row("g", 20, 20, 0.0)};
  std::vector<LedgerRow> pushout = {gap_row("g", 5, 5, 1.0), gap_row("g", 5, 10, 2.0), gap_row("g", 10, 5, 4.0),
                                    gap_row("g", 10, 10, 8.0), gap_row("g", 20, 20, std::nullopt)};
  auto gaps = criterion_gaps(pushout, passfail);
  ASSERT_EQ(gaps.size(), 1u);
  EXPECT_EQ(gaps[0].pairs, 4u);
  EXPECT_EQ(gaps[0].pushout_without_value, 1u);
  EXPECT_DOUBLE_EQ(gaps[0].median_ps, 3.0);
}

TEST(CriterionGap, EntriesMissingFromPassFailArePairedWithNothing) {
  std::vector<LedgerRow> pushout = {gap_row("g", 5, 5, 1.0), gap_row("h", 5, 5, 2.0)};
  std::vector<LedgerRow> passfail = {gap_row("g", 5, 5, 0.5)};
  auto gaps = criterion_gaps(pushout, passfail);
  ASSERT_EQ(gaps.size(), 2u);
  EXPECT_EQ(gaps[0].pairs, 1u);
  EXPECT_EQ(gaps[1].group, "h");
  EXPECT_EQ(gaps[1].pairs, 0u);
}

}  // namespace
}  // namespace pl

namespace pl {
namespace {

// A push-out row whose linear reference ran, with its non-monotone flag (empty before it was recorded)
LedgerRow swept_row(const std::string& group, double x1, double x2, const std::string& flag,
                    const std::string& status = "ok") {
  LedgerRow row = gap_row(group, x1, x2, 1.0);
  row.status = status;
  row.reference_ps = 1.3;
  row.reference_status = "ok";
  row.reference_nonmonotone = flag;
  return row;
}

std::string entries_text(const std::vector<std::pair<double, double>>& entries) {
  std::string text;
  for (const auto& [x1, x2] : entries)
    text += (text.empty() ? "" : " ") + std::to_string(int(x1)) + ":" + std::to_string(int(x2));
  return text;
}

TEST(CriterionGap, CliffEntriesAreCountedPerGroupAndPaired) {
  std::vector<LedgerRow> pushout = {swept_row("g", 5, 5, "no", "cliff"), swept_row("g", 5, 10, "no"),
                                    swept_row("g", 10, 5, "no", "cliff"), swept_row("h", 5, 5, "no", "cliff"),
                                    gap_row("g", 10, 10, std::nullopt)};
  std::vector<LedgerRow> passfail = {gap_row("g", 5, 5, 1.0), gap_row("g", 5, 10, 0.5), gap_row("g", 10, 5, 1.0),
                                     gap_row("g", 10, 10, 0.5), gap_row("h", 5, 5, 1.0)};
  auto gaps = criterion_gaps(pushout, passfail);
  ASSERT_EQ(gaps.size(), 2u);
  EXPECT_EQ(gaps[0].cliff, 2u);
  EXPECT_EQ(gaps[0].pairs, 3u);
  EXPECT_EQ(gaps[0].pushout_without_value, 1u);
  EXPECT_EQ(gaps[1].cliff, 1u);

  // Cliff is a push-out status, so pass-fail rows never add to it
  passfail[1].status = "cliff";
  EXPECT_EQ(criterion_gaps(pushout, passfail)[0].cliff, 2u);
}

TEST(CriterionGap, IllConditionedEntriesComeInTableOrderEitherWay) {
  std::vector<LedgerRow> pushout = {swept_row("g", 5, 5, "no"),   swept_row("g", 5, 10, "yes"),
                                    swept_row("g", 10, 5, "yes"), swept_row("g", 10, 10, "no"),
                                    swept_row("g", 20, 5, "yes"), swept_row("g", 20, 10, "no")};
  auto forward = criterion_gaps(pushout, {});
  ASSERT_EQ(forward.size(), 1u);
  EXPECT_TRUE(forward[0].nonmonotone_recorded);
  EXPECT_EQ(entries_text(forward[0].ill_conditioned), "5:10 10:5 20:5");

  std::reverse(pushout.begin(), pushout.end());
  auto backward = criterion_gaps(pushout, {});
  EXPECT_EQ(entries_text(backward[0].ill_conditioned), "5:10 10:5 20:5");
}

TEST(CriterionGap, TableWithoutFlagsIsNotRecorded) {
  std::vector<LedgerRow> pushout = {swept_row("g", 5, 5, ""), swept_row("g", 5, 10, ""), swept_row("h", 5, 5, "no"),
                                    swept_row("h", 5, 10, "no")};
  auto gaps = criterion_gaps(pushout, {});
  ASSERT_EQ(gaps.size(), 2u);
  EXPECT_FALSE(gaps[0].nonmonotone_recorded);
  EXPECT_TRUE(gaps[0].ill_conditioned.empty());
  EXPECT_TRUE(gaps[1].nonmonotone_recorded);
  EXPECT_TRUE(gaps[1].ill_conditioned.empty());
}

TEST(CriterionGap, ReferenceErrorCarriesNoFlagAndDoesNotHalfRecordTheTable) {
  LedgerRow failed = swept_row("g", 10, 10, "");
  failed.reference_ps.reset();
  failed.reference_status = "error: at 3.2500 ps output ends the window between the rails";
  auto gaps = criterion_gaps({swept_row("g", 5, 5, "yes"), failed}, {});
  ASSERT_EQ(gaps.size(), 1u);
  EXPECT_TRUE(gaps[0].nonmonotone_recorded);
  EXPECT_EQ(entries_text(gaps[0].ill_conditioned), "5:5");
}

TEST(CriterionGap, HalfRecordedTableFailsNamingTheGroup) {
  std::vector<LedgerRow> pushout = {swept_row("g", 5, 5, "no"), swept_row("setup_rising.D.fall", 5, 5, "yes"),
                                    swept_row("setup_rising.D.fall", 5, 10, "")};
  expect_input_error([&] { criterion_gaps(pushout, {}); }, "setup_rising.D.fall");
  std::reverse(pushout.begin(), pushout.end());
  expect_input_error([&] { criterion_gaps(pushout, {}); }, "setup_rising.D.fall");
}

UnseenResult unseen_row(const std::string& table, double x1, double x2, const std::string& guard,
                        std::optional<double> found = std::nullopt) {
  UnseenResult row;
  row.group = table == "cell_rise" ? "delay.CLK.QN" : "setup_rising.D.rise";
  row.table = table;
  row.index_1 = x1;
  row.index_2 = x2;
  row.interpolated = 8;
  row.direct = 8.5;
  row.status = "ok";
  row.guard = guard;
  row.found = found;
  return row;
}

UnseenFile guard_file(std::vector<UnseenResult> rows, const std::string& criterion = "pushout") {
  UnseenFile file;
  file.cell = "DFFHQNx1_ASAP7_75t_R";
  file.criterion = criterion;
  file.ledger_sha256 = kHash;
  file.rows = std::move(rows);
  return file;
}

TEST(GuardCount, ListsOnlyMovedPoints) {
  auto count = unseen_guard(guard_file({unseen_row("rise_constraint", 6.667, 6.667, "clear"),
                                        unseen_row("rise_constraint", 6.667, 13.33, "moved", 2.5),
                                        unseen_row("rise_constraint", 13.33, 6.667, "clear"),
                                        unseen_row("rise_constraint", 13.33, 13.33, "moved", 3.0),
                                        unseen_row("cell_rise", 6.667, 0.96, "")}));
  EXPECT_EQ(count.points, 4u);
  EXPECT_EQ(count.guarded, 4u);
  ASSERT_EQ(count.moved.size(), 2u);
  EXPECT_EQ(count.moved[0].index_2, 13.33);
  EXPECT_EQ(*count.moved[0].found, 2.5);
  EXPECT_EQ(count.moved[1].index_1, 13.33);
  EXPECT_EQ(*count.moved[1].found, 3.0);
}

TEST(GuardCount, ResultsFromBeforeTheGuardAreNotGuarded) {
  auto count = unseen_guard(
      guard_file({unseen_row("rise_constraint", 6.667, 6.667, ""), unseen_row("rise_constraint", 13.33, 13.33, "")}));
  EXPECT_EQ(count.points, 2u);
  EXPECT_EQ(count.guarded, 0u);
  EXPECT_TRUE(count.moved.empty());

  auto passfail = unseen_guard(guard_file({unseen_row("rise_constraint", 6.667, 6.667, "")}, "passfail"));
  EXPECT_EQ(passfail.points, 0u);
}

TEST(GuardCount, GarbledGuardFails) {
  auto moved = unseen_row("rise_constraint", 6.667, 13.33, "moved", 2.5);
  moved.direct.reset();
  moved.status = "error: not measured";
  expect_input_error([&] { unseen_guard(guard_file({moved})); }, "6.667:13.33");
  auto passfail = guard_file({unseen_row("rise_constraint", 6.667, 6.667, "clear")}, "passfail");
  expect_input_error([&] { unseen_guard(passfail); }, "only push-out points");
}

TEST(GuardCount, MissingLedgerOrUnseenFileFails) {
  std::string folder = std::string(PROJECT_ROOT) + "/tests/cases/ledger/";
  expect_input_error([&] { read_ledger(folder + "no_such_cell.csv"); }, "no_such_cell.csv");
  expect_input_error([&] { read_unseen(folder + "no_such_cell.unseen.csv"); }, "no_such_cell.unseen.csv");
}

}  // namespace
}  // namespace pl
