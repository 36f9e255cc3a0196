#include <gtest/gtest.h>

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "common/error.h"
#include "grid/unseen.h"
#include "ledger/ledger.h"
#include "test_support.h"

namespace {

using pl::expect_input_error;

const std::string kGroup = "setup_rising.D.rise";
const std::string kTable = "rise_constraint";
const std::string kHigh = "!SE & SI";
const std::string kLow = "!SE & !SI";
const std::string kHash = "898992b8a9cf5f1107b3ad22e6dd25cfa5dba94e73764edee996765983af435b";

// A joined constraint row of one side state
pl::LedgerRow row(const std::string& when, double index_1, double index_2, std::optional<double> value) {
  pl::LedgerRow entry;
  entry.group = kGroup;
  entry.pin = "D";
  entry.related_pin = "CLK";
  entry.timing_type = "setup_rising";
  entry.table = kTable;
  entry.when = when;
  entry.index_1 = index_1;
  entry.index_2 = index_2;
  entry.has_value = value.has_value();
  entry.value = value.value_or(0);
  entry.status = value ? "ok" : "unconverged: no pass after 20 runs";
  entry.runs = 12;
  entry.cache_hits = 2;
  entry.step_divisor = 1;
  entry.reference_ps = value.value_or(0) - 0.25;
  entry.reference_origin_ps = 102.25;
  entry.reference_coarse_ps = 5;
  entry.reference_fine_ps = 1;
  entry.reference_runs = 25;
  entry.reference_status = "ok";
  entry.reference_nonmonotone = "no";
  return entry;
}

// Values of both side states at the same points: (index_1, index_2, high, low)
struct Pair {
  double index_1, index_2;
  std::optional<double> high, low;
};

std::vector<pl::LedgerRow> table_rows(const std::vector<Pair>& pairs) {
  std::vector<pl::LedgerRow> rows;
  for (const Pair& pair : pairs) {
    rows.push_back(row(kHigh, pair.index_1, pair.index_2, pair.high));
    rows.push_back(row(kLow, pair.index_1, pair.index_2, pair.low));
  }
  return rows;
}

const pl::LedgerRow& at(const std::vector<pl::LedgerRow>& rows, double index_1, double index_2) {
  for (const auto& entry : rows)
    if (entry.index_1 == index_1 && entry.index_2 == index_2) return entry;
  throw std::runtime_error("no row at " + std::to_string(index_1) + ":" + std::to_string(index_2));
}

// The larger state changes from point to point, and one of them is a hold-like negative pair
const std::vector<Pair> kAlternating = {
    {5, 5, 12.0, 11.5}, {5, 10, 9.0, 9.75}, {10, 5, 14.5, 14.25}, {10, 10, -3.0, -1.25}};

const std::vector<std::vector<std::string>> kBothOrders = {{kHigh, kLow}, {kLow, kHigh}};

// Unseen points

pl::UnseenResult measured(const pl::UnseenResult& planned, std::optional<double> direct) {
  pl::UnseenResult point = planned;
  point.direct = direct;
  point.runs = 9;
  point.status = direct ? "ok" : "error: no convergence after 3 runs";
  return point;
}

// A 2 x 2 table whose larger state is the low one at (10, 10) and the high one at the other corners
std::vector<pl::LedgerRow> crossing_rows() {
  return table_rows({{10, 10, 10, 13}, {10, 20, 14, 11}, {20, 10, 12, 11}, {20, 20, 16, 15}});
}

// One third and two thirds through the cell
const std::vector<pl::UnseenPoint> kPoints = {{40.0 / 3, 40.0 / 3, 0, 0, 1}, {50.0 / 3, 50.0 / 3, 0, 0, 2}};

// The side states' points, measured at these direct values
std::vector<pl::UnseenResult> side_points(const std::vector<pl::LedgerRow>& ledger,
                                          const std::vector<std::optional<double>>& high,
                                          const std::vector<std::optional<double>>& low) {
  std::vector<pl::UnseenResult> rows;
  for (const auto& [when, directs] : {std::make_pair(kHigh, high), std::make_pair(kLow, low)}) {
    auto planned = pl::plan_unseen(pl::table_from_rows(ledger, kGroup, kTable, "ledger", when), kPoints);
    for (std::size_t k = 0; k < planned.size(); ++k) rows.push_back(measured(planned[k], directs[k]));
  }
  return rows;
}

class UnconditionedUnseen : public pl::FolderTest {
 protected:
  std::string file_path(const std::string& name) const { return FolderTest::file(name); }
};

std::vector<pl::LedgerRow> with_unconditioned(std::vector<pl::LedgerRow> rows) {
  for (const auto& derived : pl::unconditioned_rows(rows, kGroup, kTable, {kHigh, kLow})) rows.push_back(derived);
  return rows;
}

}  // namespace

// Unconditioned ledger rows

TEST(UnconditionedRows, LargerValueInEitherOrderOfTheStates) {
  const std::vector<pl::LedgerRow> rows = table_rows(kAlternating);
  for (const auto& whens : kBothOrders) {
    SCOPED_TRACE(whens.front());
    auto derived = pl::unconditioned_rows(rows, kGroup, kTable, whens);
    ASSERT_EQ(derived.size(), 4u);
    const std::vector<std::tuple<double, double, double, std::string>> expected = {
        {5, 5, 12.0, kHigh}, {5, 10, 9.75, kLow}, {10, 5, 14.5, kHigh}, {10, 10, -1.25, kLow}};
    for (const auto& [index_1, index_2, value, setter] : expected) {
      const pl::LedgerRow& entry = at(derived, index_1, index_2);
      EXPECT_TRUE(entry.has_value) << index_1 << ":" << index_2;
      EXPECT_EQ(entry.value, value) << index_1 << ":" << index_2;
      EXPECT_EQ(entry.set_by, setter) << index_1 << ":" << index_2;
      EXPECT_EQ(entry.when, "") << index_1 << ":" << index_2;
      EXPECT_TRUE(entry.derived());
    }
  }
}

TEST(UnconditionedRows, TieTakesTheFirstState) {
  std::vector<pl::LedgerRow> rows = table_rows({{5, 5, 12.0, 12.0}, {5, 10, 9.0, 8.0}});
  // Unequal figures behind the equal values show which row was taken
  rows[1].status = "cliff";
  rows[1].step_divisor = 2;
  for (const auto& whens : kBothOrders) {
    auto derived = pl::unconditioned_rows(rows, kGroup, kTable, whens);
    const pl::LedgerRow& tie = at(derived, 5, 5);
    EXPECT_EQ(tie.set_by, whens.front());
    EXPECT_EQ(tie.status, whens.front() == kHigh ? "ok" : "cliff");
    EXPECT_EQ(tie.step_divisor, whens.front() == kHigh ? 1 : 2);
    EXPECT_EQ(at(derived, 5, 10).set_by, kHigh);
  }
}

TEST(UnconditionedRows, StateWithoutValueLeavesThePointWithout) {
  const std::vector<pl::LedgerRow> rows = table_rows({{5, 5, 12.0, std::nullopt}, {5, 10, 9.0, 9.5}});
  for (const auto& whens : kBothOrders) {
    auto derived = pl::unconditioned_rows(rows, kGroup, kTable, whens);
    const pl::LedgerRow& gap = at(derived, 5, 5);
    EXPECT_FALSE(gap.has_value) << whens.front();
    EXPECT_EQ(gap.set_by, kLow);
    EXPECT_EQ(gap.status, "error: no value with \"!SE & !SI\"");
    EXPECT_EQ(gap.runs, 0);
    EXPECT_EQ(at(derived, 5, 10).value, 9.5);
  }

  // Neither has a value: the first state in the order names the gap
  const std::vector<pl::LedgerRow> none = table_rows({{5, 5, std::nullopt, std::nullopt}});
  for (const auto& whens : kBothOrders) {
    auto derived = pl::unconditioned_rows(none, kGroup, kTable, whens);
    const pl::LedgerRow& gap = at(derived, 5, 5);
    EXPECT_FALSE(gap.has_value);
    EXPECT_EQ(gap.set_by, whens.front());
    EXPECT_EQ(gap.status, "error: no value with \"" + whens.front() + "\"");
  }
}

TEST(UnconditionedRows, PointOfOneStateOnlyFails) {
  std::vector<pl::LedgerRow> rows = table_rows(kAlternating);
  std::vector<pl::LedgerRow> high_only = rows;
  high_only.push_back(row(kHigh, 20, 20, 7.0));
  std::vector<pl::LedgerRow> low_only = rows;
  low_only.push_back(row(kLow, 20, 20, 7.0));
  for (const auto& whens : kBothOrders) {
    expect_input_error([&] { pl::unconditioned_rows(high_only, kGroup, kTable, whens); },
                       "setup_rising.D.rise (20, 20) is measured with \"!SE & SI\" but not with \"!SE & !SI\"");
    expect_input_error([&] { pl::unconditioned_rows(low_only, kGroup, kTable, whens); },
                       "setup_rising.D.rise (20, 20) is measured with \"!SE & !SI\" but not with \"!SE & SI\"");
  }
}

TEST(UnconditionedRows, DerivedRowTakesTheSettersFigures) {
  std::vector<pl::LedgerRow> rows = table_rows({{5, 5, 12.0, 12.5}, {5, 10, 9.0, 8.0}});
  pl::LedgerRow& setter = rows[1];  // low at (5, 5)
  setter.status = "cliff";
  setter.step_divisor = 4;
  setter.runs = 31;
  setter.cache_hits = 5;
  setter.reference_ps = 11.75;
  setter.reference_origin_ps = 96.5;
  setter.reference_coarse_ps = 2.5;
  setter.reference_fine_ps = 0.5;
  setter.reference_runs = 40;
  setter.reference_nonmonotone = "yes";

  auto derived = pl::unconditioned_rows(rows, kGroup, kTable, {kHigh, kLow});
  const pl::LedgerRow& entry = at(derived, 5, 5);
  EXPECT_EQ(entry.group, kGroup);
  EXPECT_EQ(entry.pin, "D");
  EXPECT_EQ(entry.related_pin, "CLK");
  EXPECT_EQ(entry.timing_type, "setup_rising");
  EXPECT_EQ(entry.table, kTable);
  EXPECT_EQ(entry.value, 12.5);
  EXPECT_EQ(entry.status, "cliff");
  EXPECT_EQ(entry.step_divisor, 4);
  EXPECT_EQ(entry.reference_ps, 11.75);
  EXPECT_EQ(entry.reference_origin_ps, 96.5);
  EXPECT_EQ(entry.reference_coarse_ps, 2.5);
  EXPECT_EQ(entry.reference_fine_ps, 0.5);
  EXPECT_EQ(entry.reference_runs, 40);
  EXPECT_EQ(entry.reference_status, "ok");
  EXPECT_EQ(entry.reference_nonmonotone, "yes");
  for (const auto& each : derived) {
    EXPECT_EQ(each.runs, 0);
    EXPECT_EQ(each.cache_hits, 0);
  }
  EXPECT_EQ(at(derived, 5, 10).reference_ps, 8.75);
  EXPECT_EQ(at(derived, 5, 10).status, "ok");
}

TEST(UnconditionedRows, OtherTablesAndEarlierDerivedRowsAreLeftAside) {
  std::vector<pl::LedgerRow> rows = table_rows(kAlternating);
  pl::LedgerRow other = row(kHigh, 5, 5, 99.0);
  other.group = "hold_rising.D.rise";
  other.timing_type = "hold_rising";
  rows.push_back(other);
  pl::LedgerRow fall = row(kLow, 5, 5, 98.0);
  fall.table = "fall_constraint";
  rows.push_back(fall);
  auto derived = pl::unconditioned_rows(rows, kGroup, kTable, {kHigh, kLow});
  ASSERT_EQ(derived.size(), 4u);
  EXPECT_EQ(at(derived, 5, 5).value, 12.0);

  // Deriving again from a ledger that holds the derived rows gives the same rows
  std::vector<pl::LedgerRow> joined = rows;
  joined.insert(joined.end(), derived.begin(), derived.end());
  auto again = pl::unconditioned_rows(joined, kGroup, kTable, {kHigh, kLow});
  ASSERT_EQ(again.size(), derived.size());
  for (std::size_t k = 0; k < again.size(); ++k) {
    EXPECT_EQ(again[k].value, derived[k].value);
    EXPECT_EQ(again[k].set_by, derived[k].set_by);
  }
}

TEST(UnconditionedRows, BadInputFails) {
  const std::vector<pl::LedgerRow> rows = table_rows(kAlternating);
  EXPECT_THROW(pl::unconditioned_rows(rows, kGroup, kTable, {kHigh}), std::invalid_argument);
  EXPECT_THROW(pl::unconditioned_rows(rows, kGroup, kTable, {}), std::invalid_argument);

  // A state that the cell does not list, a row without a state, a state without rows, a point twice
  expect_input_error([&] { pl::unconditioned_rows(rows, kGroup, kTable, {kHigh, "SE & SI"}); },
                     "has side state \"!SE & !SI\", which the cell does not list");
  std::vector<pl::LedgerRow> plain = rows;
  plain.push_back(row("", 20, 20, 1.0));
  expect_input_error([&] { pl::unconditioned_rows(plain, kGroup, kTable, {kHigh, kLow}); },
                     "has side state \"\", which the cell does not list");
  std::vector<pl::LedgerRow> high_only;
  for (const auto& entry : rows)
    if (entry.when == kHigh) high_only.push_back(entry);
  expect_input_error([&] { pl::unconditioned_rows(high_only, kGroup, kTable, {kLow, kHigh}); },
                     "side state \"!SE & !SI\" has no rows");
  expect_input_error([&] { pl::unconditioned_rows(high_only, kGroup, kTable, {kHigh, kLow}); },
                     "(5, 5) is measured with \"!SE & SI\" but not with \"!SE & !SI\"");
  std::vector<pl::LedgerRow> twice = rows;
  twice.push_back(row(kLow, 5, 10, 1.0));
  expect_input_error([&] { pl::unconditioned_rows(twice, kGroup, kTable, {kHigh, kLow}); },
                     "setup_rising.D.rise (5, 10) when \"!SE & !SI\" is given twice");
}

TEST(UnconditionedRows, DerivedRowsWriteAndMatchTheCaseFile) {
  std::vector<pl::LedgerRow> measured;
  std::vector<pl::LedgerRow> committed;
  for (const auto& entry : pl::read_ledger(std::string(PROJECT_ROOT) + "/tests/cases/ledger/side_states.csv"))
    (entry.derived() ? committed : measured).push_back(entry);
  ASSERT_EQ(committed.size(), 2u);
  auto derived = pl::unconditioned_rows(measured, "hold_rising.D.rise", kTable, {kHigh, kLow});
  ASSERT_EQ(derived.size(), committed.size());
  for (std::size_t k = 0; k < derived.size(); ++k) {
    EXPECT_EQ(derived[k].index_2, committed[k].index_2);
    EXPECT_EQ(derived[k].value, committed[k].value);
    EXPECT_EQ(derived[k].set_by, committed[k].set_by);
    EXPECT_EQ(derived[k].status, committed[k].status);
    EXPECT_EQ(derived[k].step_divisor, committed[k].step_divisor);
    EXPECT_EQ(derived[k].reference_ps, committed[k].reference_ps);
    EXPECT_EQ(derived[k].reference_runs, committed[k].reference_runs);
    EXPECT_EQ(derived[k].reference_nonmonotone, committed[k].reference_nonmonotone);
  }
}

// Unconditioned unseen points

TEST_F(UnconditionedUnseen, InterpolatesTheLargerTableAgainstTheLargerDirectValue) {
  const std::vector<pl::LedgerRow> ledger = with_unconditioned(crossing_rows());

  // The larger table: 13 at (10, 10) from the low state, 14, 12 and 16 from the high one
  pl::UnseenTable larger = pl::table_from_rows(ledger, kGroup, kTable, "ledger", "");
  EXPECT_EQ(larger.values, (std::vector<std::vector<double>>{{13, 14}, {12, 16}}));

  auto rows = side_points(ledger, {12.5, 14.5}, {13.0, 12.0});
  // Bilinear at one third: 4/9, 2/9, 2/9 and 1/9 of the corners; at two thirds the other way round
  EXPECT_NEAR(rows[0].interpolated, 108.0 / 9, 1e-9);
  EXPECT_NEAR(rows[1].interpolated, 126.0 / 9, 1e-9);
  EXPECT_NEAR(rows[2].interpolated, 111.0 / 9, 1e-9);
  EXPECT_NEAR(rows[3].interpolated, 117.0 / 9, 1e-9);

  for (const auto& whens : kBothOrders) {
    SCOPED_TRACE(whens.front());
    auto derived = pl::unconditioned_unseen(rows, ledger, kGroup, kTable, whens);
    ASSERT_EQ(derived.size(), 2u);

    // One third: the low state's 13.0 against 120/9, where the states' own errors are +0.5 and +0.667
    EXPECT_EQ(derived[0].index_1, 40.0 / 3);
    EXPECT_NEAR(derived[0].interpolated, 120.0 / 9, 1e-9);
    EXPECT_EQ(derived[0].direct, 13.0);
    EXPECT_EQ(derived[0].set_by, kLow);
    EXPECT_NEAR(derived[0].error(), 13.0 - 120.0 / 9, 1e-9);
    EXPECT_NEAR(rows[0].error(), 0.5, 1e-9);
    EXPECT_NEAR(rows[2].error(), 13.0 - 111.0 / 9, 1e-9);

    // Two thirds: the high state's 14.5 against 129/9, where the states' own errors are +0.5 and -1
    EXPECT_EQ(derived[1].index_1, 50.0 / 3);
    EXPECT_NEAR(derived[1].interpolated, 129.0 / 9, 1e-9);
    EXPECT_EQ(derived[1].direct, 14.5);
    EXPECT_EQ(derived[1].set_by, kHigh);
    EXPECT_NEAR(derived[1].error(), 14.5 - 129.0 / 9, 1e-9);
    EXPECT_NEAR(rows[1].error(), 0.5, 1e-9);
    EXPECT_NEAR(rows[3].error(), -1.0, 1e-9);

    for (const auto& point : derived) {
      EXPECT_EQ(point.when, "");
      EXPECT_EQ(point.runs, 0);
      EXPECT_EQ(point.status, "ok");
      EXPECT_EQ(point.group, kGroup);
      EXPECT_EQ(point.table, kTable);
      EXPECT_EQ(point.pin, "D");
    }
  }
}

TEST_F(UnconditionedUnseen, TieTakesTheFirstState) {
  const std::vector<pl::LedgerRow> ledger = with_unconditioned(crossing_rows());
  auto rows = side_points(ledger, {13.0, 14.5}, {13.0, 12.0});
  rows[2].guard = "moved";  // the low state's point at one third
  rows[2].found = 12.8;
  for (const auto& whens : kBothOrders) {
    auto derived = pl::unconditioned_unseen(rows, ledger, kGroup, kTable, whens);
    EXPECT_EQ(derived[0].set_by, whens.front());
    EXPECT_EQ(derived[0].guard, whens.front() == kLow ? "moved" : "");
    EXPECT_EQ(derived[0].found, whens.front() == kLow ? std::optional<double>(12.8) : std::nullopt);
    EXPECT_NEAR(derived[0].interpolated, 120.0 / 9, 1e-9);
  }
}

TEST_F(UnconditionedUnseen, StateWithoutDirectValueLeavesThePointWithout) {
  const std::vector<pl::LedgerRow> ledger = with_unconditioned(crossing_rows());
  auto rows = side_points(ledger, {12.5, 14.5}, {13.0, std::nullopt});
  for (const auto& whens : kBothOrders) {
    auto derived = pl::unconditioned_unseen(rows, ledger, kGroup, kTable, whens);
    EXPECT_EQ(derived[0].direct, 13.0);
    EXPECT_FALSE(derived[1].direct) << whens.front();
    EXPECT_EQ(derived[1].set_by, kLow);
    EXPECT_EQ(derived[1].status, "error: no direct value with \"!SE & !SI\"");
    EXPECT_NEAR(derived[1].interpolated, 129.0 / 9, 1e-9);
    EXPECT_THROW(derived[1].error(), std::logic_error);
  }
}

TEST_F(UnconditionedUnseen, PointOfOneStateOnlyFails) {
  const std::vector<pl::LedgerRow> ledger = with_unconditioned(crossing_rows());
  auto rows = side_points(ledger, {12.5, 14.5}, {13.0, 12.0});
  for (std::size_t dropped : {0, 2}) {
    std::vector<pl::UnseenResult> fewer = rows;
    fewer.erase(fewer.begin() + static_cast<long>(dropped));
    std::string kept = dropped == 0 ? kLow : kHigh;
    std::string missing = dropped == 0 ? kHigh : kLow;
    for (const auto& whens : kBothOrders)
      expect_input_error([&] { pl::unconditioned_unseen(fewer, ledger, kGroup, kTable, whens); },
                         "13.333:13.333 is measured with \"" + kept + "\" but not with \"" + missing + "\"");
  }
}

TEST_F(UnconditionedUnseen, BadInputFails) {
  const std::vector<pl::LedgerRow> ledger = with_unconditioned(crossing_rows());
  auto rows = side_points(ledger, {12.5, 14.5}, {13.0, 12.0});
  EXPECT_THROW(pl::unconditioned_unseen(rows, ledger, kGroup, kTable, {kHigh}), std::invalid_argument);
  expect_input_error([&] { pl::unconditioned_unseen(rows, ledger, kGroup, kTable, {kHigh, "SE & SI"}); },
                     "has a side state that the cell does not list");
  std::vector<pl::UnseenResult> twice = rows;
  twice.push_back(rows[3]);
  expect_input_error([&] { pl::unconditioned_unseen(twice, ledger, kGroup, kTable, {kHigh, kLow}); },
                     "when \"!SE & !SI\" at 16.667:16.667 is given twice");

  // A ledger without the unconditioned rows, or with a gap in them
  expect_input_error([&] { pl::unconditioned_unseen(rows, crossing_rows(), kGroup, kTable, {kHigh, kLow}); },
                     "group setup_rising.D.rise table rise_constraint has no rows");
  std::vector<pl::LedgerRow> gap = crossing_rows();
  gap[3].has_value = false;  // the low state at (10, 20)
  gap[3].status = "error: no output edge";
  expect_input_error([&] { pl::unconditioned_unseen(rows, with_unconditioned(gap), kGroup, kTable, {kHigh, kLow}); },
                     "has no value at 10:20");

  // Derived points given back are left aside
  std::vector<pl::UnseenResult> joined = rows;
  for (const auto& point : pl::unconditioned_unseen(rows, ledger, kGroup, kTable, {kHigh, kLow}))
    joined.push_back(point);
  EXPECT_EQ(pl::unconditioned_unseen(joined, ledger, kGroup, kTable, {kHigh, kLow}).size(), 2u);
}

TEST_F(UnconditionedUnseen, EachStateAndTheUnconditionedTableIsJudgedAlone) {
  const std::vector<pl::LedgerRow> ledger = with_unconditioned(crossing_rows());
  pl::UnseenFile file;
  file.cell = "SDFHx1_ASAP7_75t_R";
  file.criterion = "pushout";
  file.ledger_sha256 = kHash;
  file.rows = side_points(ledger, {12.5, 14.5}, {13.0, 12.0});
  // Past 2 ps in the low state only
  file.rows[3].direct = 10.9;
  for (const auto& point : pl::unconditioned_unseen(file.rows, ledger, kGroup, kTable, {kHigh, kLow}))
    file.rows.push_back(point);

  const std::vector<pl::UnseenTableKey> keys = {{kGroup, kTable, kHigh}, {kGroup, kTable, kLow}, {kGroup, kTable, ""}};
  auto verdicts = pl::judge_unseen(file, kHash, keys, 2);
  ASSERT_EQ(verdicts.size(), 3u);
  EXPECT_TRUE(verdicts[0].pass) << verdicts[0].reason;
  EXPECT_EQ(verdicts[0].when, kHigh);
  EXPECT_FALSE(verdicts[1].pass);
  EXPECT_EQ(verdicts[1].when, kLow);
  EXPECT_NEAR(verdicts[1].worst_error_ps, 10.9 - 117.0 / 9, 1e-9);
  EXPECT_TRUE(verdicts[2].pass) << verdicts[2].reason;
  EXPECT_EQ(verdicts[2].when, "");
  EXPECT_NEAR(verdicts[2].worst_error_ps, 13.0 - 120.0 / 9, 1e-9);

  // Written and read back, the same
  pl::write_unseen(file_path("unseen.csv"), file);
  auto again = pl::judge_unseen(pl::read_unseen(file_path("unseen.csv")), kHash, keys, 2);
  ASSERT_EQ(again.size(), 3u);
  for (std::size_t k = 0; k < again.size(); ++k) {
    EXPECT_EQ(again[k].pass, verdicts[k].pass) << k;
    EXPECT_NEAR(again[k].worst_error_ps, verdicts[k].worst_error_ps, 1e-3) << k;
  }

  // A table left out of the expected ones
  expect_input_error([&] { pl::judge_unseen(file, kHash, {keys[0], keys[1]}, 2); },
                     "holds table setup_rising.D.rise rise_constraint, which is not expected");
  expect_input_error([&] { pl::judge_unseen(file, kHash, {keys[0], keys[2]}, 2); },
                     "holds table setup_rising.D.rise rise_constraint when \"!SE & !SI\", which is not expected");
}
