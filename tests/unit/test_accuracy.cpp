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

namespace pl {
namespace {

const std::string kFirst = "!SE & SI";
const std::string kSecond = "!SE & !SI";

// A push-out or pass-fail row of one side state, or unconditioned with set_by
LedgerRow state_row(const std::string& when, double x1, double x2, std::optional<double> value,
                    const std::string& set_by = "") {
  LedgerRow row = gap_row("setup_rising.D.rise", x1, x2, value);
  row.timing_type = "setup_rising";
  row.when = when;
  row.set_by = set_by;
  return row;
}

// Both states of a 2 x 2 grid, the first state's value first at each point, and the rows that the
// ledger derives from them
std::vector<LedgerRow> state_rows(const std::vector<std::pair<std::optional<double>, std::optional<double>>>& values) {
  const double points[][2] = {{5, 5}, {5, 10}, {10, 5}, {10, 10}};
  std::vector<LedgerRow> rows;
  for (std::size_t k = 0; k < values.size(); ++k) {
    rows.push_back(state_row(kFirst, points[k][0], points[k][1], values[k].first));
    rows.push_back(state_row(kSecond, points[k][0], points[k][1], values[k].second));
  }
  auto derived = unconditioned_rows(rows, "setup_rising.D.rise", "rise_constraint", {kFirst, kSecond});
  rows.insert(rows.end(), derived.begin(), derived.end());
  return rows;
}

SideStateSpread spread_of(const std::vector<LedgerRow>& rows) {
  return side_state_spread(rows, "setup_rising.D.rise", "rise_constraint", {kFirst, kSecond});
}

TEST(SideStateSpread, DifferenceInBothOrders) {
  // The first state is larger at 5:10 and the second at 10:5, then the other way round
  auto forward = spread_of(state_rows({{1.0, 1.0}, {4.0, 1.0}, {1.0, 3.0}, {2.0, 1.5}}));
  ASSERT_EQ(forward.differences.size(), 1u);
  const auto& ahead = forward.differences[0];
  EXPECT_EQ(ahead.other, kSecond);
  EXPECT_EQ(ahead.points, 4u);
  EXPECT_DOUBLE_EQ(ahead.median_ps, 0.25);
  EXPECT_DOUBLE_EQ(ahead.least_ps, -2.0);
  EXPECT_EQ(ahead.least_1, 10);
  EXPECT_EQ(ahead.least_2, 5);
  EXPECT_DOUBLE_EQ(ahead.greatest_ps, 3.0);
  EXPECT_EQ(ahead.greatest_1, 5);
  EXPECT_EQ(ahead.greatest_2, 10);

  auto backward = spread_of(state_rows({{1.0, 1.0}, {1.0, 3.0}, {4.0, 1.0}, {2.0, 1.5}}));
  const auto& behind = backward.differences[0];
  EXPECT_DOUBLE_EQ(behind.least_ps, -2.0);
  EXPECT_EQ(behind.least_1, 5);
  EXPECT_EQ(behind.least_2, 10);
  EXPECT_DOUBLE_EQ(behind.greatest_ps, 3.0);
  EXPECT_EQ(behind.greatest_1, 10);
  EXPECT_EQ(behind.greatest_2, 5);

  // The order of the ledger's rows does not matter
  auto rows = state_rows({{1.0, 1.0}, {4.0, 1.0}, {1.0, 3.0}, {2.0, 1.5}});
  std::reverse(rows.begin(), rows.end());
  auto reversed = spread_of(rows);
  EXPECT_DOUBLE_EQ(reversed.differences[0].least_ps, -2.0);
  EXPECT_EQ(reversed.differences[0].least_1, 10);
  EXPECT_EQ(reversed.set_by, forward.set_by);
}

TEST(SideStateSpread, TieCountsToTheFirstStateAndJustPastItToTheSecond) {
  auto tie = spread_of(state_rows({{2.0, 2.0}, {3.0, 1.0}, {1.0, 3.0}, {1.0, 3.0}}));
  EXPECT_EQ(tie.set_by, (std::vector<std::size_t>{2, 2}));
  EXPECT_EQ(tie.unconditioned, 4u);

  auto past = spread_of(state_rows({{2.0, 2.0001}, {3.0, 1.0}, {1.0, 3.0}, {1.0, 3.0}}));
  EXPECT_EQ(past.set_by, (std::vector<std::size_t>{1, 3}));

  auto first_past = spread_of(state_rows({{2.0001, 2.0}, {3.0, 1.0}, {1.0, 3.0}, {1.0, 3.0}}));
  EXPECT_EQ(first_past.set_by, (std::vector<std::size_t>{2, 2}));
}

TEST(SideStateSpread, EntriesWithoutValueAreCountedApart) {
  auto spread = spread_of(state_rows({{1.0, 2.0}, {std::nullopt, 1.0}, {1.0, std::nullopt}, {3.0, 1.0}}));
  EXPECT_EQ(spread.differences[0].points, 2u);
  EXPECT_EQ(spread.differences[0].without_value, 2u);
  EXPECT_DOUBLE_EQ(spread.differences[0].median_ps, 0.5);
  EXPECT_EQ(spread.set_by, (std::vector<std::size_t>{1, 1}));
  EXPECT_EQ(spread.unconditioned, 4u);
}

TEST(SideStateSpread, SetByThatIsNotTheLargerStateFails) {
  auto rows = state_rows({{1.0, 2.0}, {3.0, 1.0}});
  for (auto& row : rows)
    if (row.derived() && row.index_2 == 5) row.set_by = kFirst;
  expect_input_error([&] { spread_of(rows); }, "names set_by \"!SE & SI\"");

  // On a tie the first state sets the entry, so the second is wrong there
  rows = state_rows({{2.0, 2.0}});
  rows.back().set_by = kSecond;
  expect_input_error([&] { spread_of(rows); }, "5:5 names set_by \"!SE & !SI\"");
}

TEST(SideStateSpread, UnconditionedValueThatIsNotTheSettersFails) {
  auto rows = state_rows({{1.0, 2.0}, {3.0, 1.0}});
  rows.back().value += 0.0001;
  expect_input_error([&] { spread_of(rows); }, "is not the value of");
  rows = state_rows({{1.0, 2.0}, {3.0, 1.0}});
  rows.back().has_value = false;
  expect_input_error([&] { spread_of(rows); }, "is not the value of");
}

TEST(SideStateSpread, MissingOrGarbledRowsFail) {
  auto rows = state_rows({{1.0, 2.0}, {3.0, 1.0}});
  auto without = [&](auto keep) {
    std::vector<LedgerRow> kept;
    for (const auto& row : rows)
      if (keep(row)) kept.push_back(row);
    return kept;
  };
  expect_input_error([&] { spread_of(without([](const LedgerRow& row) { return row.when != kSecond; })); },
                     "side state \"!SE & !SI\" has no rows");
  expect_input_error([&] { spread_of(without([](const LedgerRow& row) { return !row.derived(); })); },
                     "no unconditioned rows");
  expect_input_error(
      [&] {
        spread_of(without([](const LedgerRow& row) { return !(row.when == kFirst && row.index_2 == 10); }));
      },
      "not on one grid");

  auto twice = rows;
  twice.push_back(rows.front());
  expect_input_error([&] { spread_of(twice); }, "given twice");

  auto unknown = rows;
  unknown.front().when = "SE & SI";
  expect_input_error([&] { spread_of(unknown); }, "has side state \"SE & SI\", which the cell does not list");

  auto both = rows;
  both.back().when = kFirst;
  expect_input_error([&] { spread_of(both); }, "both when and set_by");

  expect_input_error([&] { side_state_spread(rows, "setup_rising.D.rise", "rise_constraint", {kFirst}); },
                     "fewer than two");
}

TEST(CriterionGap, EachSideStatePairsWithItsOwn) {
  // Values of the states and the unconditioned table differ, so a pairing across them would show
  std::vector<LedgerRow> pushout = {state_row(kFirst, 5, 5, 4.0), state_row(kFirst, 5, 10, 5.0),
                                    state_row(kSecond, 5, 5, 14.0), state_row(kSecond, 5, 10, 25.0),
                                    state_row("", 5, 5, 14.0, kSecond), state_row("", 5, 10, 25.0, kSecond)};
  std::vector<LedgerRow> passfail = {state_row(kFirst, 5, 5, 3.0), state_row(kFirst, 5, 10, 3.0),
                                     state_row(kSecond, 5, 5, 10.0), state_row(kSecond, 5, 10, 10.0),
                                     state_row("", 5, 5, 10.0, kSecond), state_row("", 5, 10, 11.0, kSecond)};
  for (int order = 0; order < 2; ++order) {
    auto gaps = criterion_gaps(pushout, passfail);
    ASSERT_EQ(gaps.size(), 3u);
    auto of = [&](const std::string& when, bool unconditioned) {
      auto found = std::find_if(gaps.begin(), gaps.end(), [&](const CriterionGap& gap) {
        return gap.when == when && gap.unconditioned == unconditioned;
      });
      EXPECT_NE(found, gaps.end()) << when;
      return *found;
    };
    CriterionGap first = of(kFirst, false);
    EXPECT_EQ(first.pairs, 2u);
    EXPECT_DOUBLE_EQ(first.least_ps, 1.0);
    EXPECT_DOUBLE_EQ(first.greatest_ps, 2.0);
    CriterionGap second = of(kSecond, false);
    EXPECT_EQ(second.pairs, 2u);
    EXPECT_DOUBLE_EQ(second.least_ps, 4.0);
    EXPECT_DOUBLE_EQ(second.greatest_ps, 15.0);
    EXPECT_EQ(second.greatest_2, 10);
    CriterionGap unconditioned = of("", true);
    EXPECT_EQ(unconditioned.pairs, 2u);
    EXPECT_DOUBLE_EQ(unconditioned.least_ps, 4.0);
    EXPECT_DOUBLE_EQ(unconditioned.greatest_ps, 14.0);
    std::reverse(pushout.begin(), pushout.end());
    std::reverse(passfail.begin(), passfail.end());
  }
}

TEST(CriterionGap, SideStateWithoutPassFailRowsPairsWithNothing) {
  std::vector<LedgerRow> pushout = {state_row(kFirst, 5, 5, 4.0), state_row(kSecond, 5, 5, 14.0)};
  std::vector<LedgerRow> passfail = {state_row(kFirst, 5, 5, 3.0)};
  auto gaps = criterion_gaps(pushout, passfail);
  ASSERT_EQ(gaps.size(), 2u);
  EXPECT_EQ(gaps[0].when, kFirst);
  EXPECT_EQ(gaps[0].pairs, 1u);
  EXPECT_EQ(gaps[1].when, kSecond);
  EXPECT_EQ(gaps[1].pairs, 0u);
}

TEST(CriterionGap, GarbledSideStateRowsFail) {
  auto both = state_row(kFirst, 5, 5, 4.0, kFirst);
  expect_input_error([&] { criterion_gaps({both}, {}); }, "neither measured nor derived");
  expect_input_error([&] { criterion_gaps({}, {both}); }, "neither measured nor derived");

  std::vector<LedgerRow> twice = {state_row(kFirst, 5, 5, 4.0), state_row(kFirst, 5, 5, 4.5)};
  expect_input_error([&] { criterion_gaps(twice, {}); }, "push-out setup_rising.D.rise when \"!SE & SI\": 5:5");
  expect_input_error([&] { criterion_gaps({}, twice); }, "pass-fail setup_rising.D.rise when \"!SE & SI\": 5:5");

  // The same point in two states is no duplicate
  EXPECT_EQ(criterion_gaps({state_row(kFirst, 5, 5, 4.0), state_row(kSecond, 5, 5, 4.0)}, {}).size(), 2u);

  // A half-recorded flag is judged per side state and names it
  std::vector<LedgerRow> half = {swept_row("setup_rising.D.rise", 5, 5, "no"), swept_row("setup_rising.D.rise", 5, 10, "")};
  half[0].when = kFirst;
  half[1].when = kSecond;
  EXPECT_EQ(criterion_gaps(half, {}).size(), 2u);
  half[1].when = kFirst;
  expect_input_error([&] { criterion_gaps(half, {}); }, "setup_rising.D.rise when \"!SE & SI\"");
}

TEST(GuardCount, UnconditionedPointsAreNotCounted) {
  auto first = unseen_row("rise_constraint", 6.667, 6.667, "moved", 2.5);
  first.when = kFirst;
  auto second = unseen_row("rise_constraint", 6.667, 6.667, "clear");
  second.when = kSecond;
  auto derived = first;
  derived.when.clear();
  derived.set_by = kFirst;
  derived.runs = 0;
  auto count = unseen_guard(guard_file({first, second, derived}));
  EXPECT_EQ(count.points, 2u);
  EXPECT_EQ(count.guarded, 2u);
  ASSERT_EQ(count.moved.size(), 1u);
  EXPECT_EQ(count.moved[0].when, kFirst);

  first.direct.reset();
  first.status = "error: not measured";
  expect_input_error([&] { unseen_guard(guard_file({first, second})); }, "when \"!SE & SI\" 6.667:6.667");
}

TableAccuracy set_member(const std::string& table, const std::string& when, const std::string& set_by,
                         const std::string& miss = "") {
  TableAccuracy accuracy;
  accuracy.group = table == "rise_constraint" ? "setup_rising.D.rise" : "setup_rising.D.fall";
  accuracy.pin = "D";
  accuracy.timing_type = "setup_rising";
  accuracy.table = table;
  accuracy.when = when;
  accuracy.set_by = set_by;
  accuracy.constraint = true;
  accuracy.unseen.pass = true;
  accuracy.reference_miss = miss;
  return accuracy;
}

TEST(TableVerdict, SetIsLeftOutWithTheMemberThatMisses) {
  const std::string miss = "linear reference 2.01 ps over 2 ps at 10:20";
  for (int missing = 0; missing < 3; ++missing) {
    std::vector<TableAccuracy> tables = {
        set_member("rise_constraint", "", kSecond, missing == 0 ? miss : ""),
        set_member("rise_constraint", kSecond, "", missing == 1 ? miss : ""),
        set_member("rise_constraint", kFirst, "", missing == 2 ? miss : ""),
        set_member("fall_constraint", kFirst, ""),
        set_member("fall_constraint", kSecond, ""),
        set_member("fall_constraint", "", kFirst)};
    auto verdicts = table_verdicts(tables);
    ASSERT_EQ(verdicts.size(), tables.size());
    const std::string member = missing == 0 ? "unconditioned" : missing == 1 ? "when \"!SE & !SI\"" : "when \"!SE & SI\"";
    for (int k = 0; k < 3; ++k)
      EXPECT_EQ(verdicts[k], k == missing ? "left out: " + miss : "left out with its set: " + member + " misses");
    for (int k = 3; k < 6; ++k) EXPECT_EQ(verdicts[k], "pass");
  }
}

TEST(TableVerdict, TablesWithoutSideStatesStandAlone) {
  auto plain = set_member("rise_constraint", "", "");
  auto missing = set_member("fall_constraint", "", "", "linear reference 2.01 ps over 2 ps at 10:20");
  missing.group = "setup_rising.D.rise";  // same group, so only the side states join tables
  auto verdicts = table_verdicts({plain, missing});
  EXPECT_EQ(verdicts[0], "pass");
  EXPECT_EQ(verdicts[1], "left out: linear reference 2.01 ps over 2 ps at 10:20");

  // Two members that miss are both named on the third
  auto first = set_member("rise_constraint", kFirst, "", "a");
  auto second = set_member("rise_constraint", kSecond, "", "b");
  auto unconditioned = set_member("rise_constraint", "", kFirst);
  EXPECT_EQ(table_verdicts({first, second, unconditioned})[2],
            "left out with its set: when \"!SE & SI\" misses, when \"!SE & !SI\" misses");
}

}  // namespace
}  // namespace pl
