#include <gtest/gtest.h>

#include <algorithm>
#include <functional>
#include <string>
#include <vector>

#include "common/error.h"
#include "grid/joint.h"
#include "grid/refine.h"
#include "ledger/ledger.h"

namespace {

const std::string kGroup = "setup_rising.D.rise";
const std::string kTable = "rise_constraint";
const std::string kHigh = "!SE & SI";
const std::string kLow = "!SE & !SI";

using Surface = std::function<double(double, double)>;

// One side state's table, measured on the grid index_1 x index_2
void add_table(std::vector<pl::LedgerRow>& rows, const std::string& when, const std::vector<double>& index_1,
               const std::vector<double>& index_2, const Surface& value) {
  for (double x : index_1) {
    for (double y : index_2) {
      pl::LedgerRow row;
      row.group = kGroup;
      row.pin = "D";
      row.related_pin = "CLK";
      row.timing_type = "setup_rising";
      row.table = kTable;
      row.when = when;
      row.index_1 = x;
      row.index_2 = y;
      row.has_value = true;
      row.value = value(x, y);
      row.status = "ok";
      row.runs = 10;
      row.step_divisor = 1;
      rows.push_back(row);
    }
  }
}

std::vector<double> merged(std::vector<double> axis, const std::vector<double>& inserted) {
  axis.insert(axis.end(), inserted.begin(), inserted.end());
  std::sort(axis.begin(), axis.end());
  return axis;
}

pl::GroupPlan plan(const std::vector<pl::LedgerRow>& rows, const std::vector<std::string>& whens,
                   const std::vector<double>& shipped_1, const std::vector<double>& shipped_2) {
  std::vector<pl::GroupTable> tables;
  for (const auto& when : whens) tables.emplace_back(kTable, when);
  return pl::plan_group(rows, tables, shipped_1, shipped_2, pl::constraint_bound(), kGroup, false);
}

const std::vector<std::vector<std::string>> kBothOrders = {{kHigh, kLow}, {kLow, kHigh}};

// Doubling slews, as the kit's constraint tables have them
const std::vector<double> kSlews = {5, 10, 20, 40, 80, 160, 320};

// Curved along index_1 only: h^2/8 x 2 x 0.0005 is 3.2 ps on [160, 320] and 0.8 ps on [80, 160]
double along_first(double x, double y) { return 0.0005 * x * x + 0.01 * y; }
// Curved along index_2 only, near its start: 200/y gives 1.25 ps on [5, 10] and 0.625 ps on [10, 20]
double along_second(double x, double y) { return 0.01 * x + 200 / y; }

// Even steps of 10 ps, where interval i of a line is over half the 2 ps bound when the second
// difference v[s + 2] - 2 v[s + 1] + v[s] exceeds 8 ps, s being i or the last window
const std::vector<double> kEven = {0, 10, 20, 30, 40, 50, 60, 70};
const std::vector<double> kEvenSecond = {0, 10, 20};

// A line along index_1 of these values, the same on every index_2
Surface line(const std::vector<double>& values) {
  return [values](double x, double) {
    for (std::size_t i = 0; i < kEven.size(); ++i)
      if (kEven[i] == x) return values[i];
    ADD_FAILURE() << "no value at " << x;
    return 0.0;
  };
}

// Second differences 25 and -10 at the start: [0, 10] and [10, 20]
const Surface kStartTwo = line({20, 0, 5, 0, 0, 0, 0, 0});
// 25 at the start only: [0, 10]
const Surface kStartOne = line({20, 0, 0, 0, 0, 0, 0, 0});
// 20 in the last window, which serves the last two intervals: [50, 60] and [60, 70]
const Surface kEndTwo = line({0, 0, 0, 0, 0, 0, 0, 20});

}  // namespace

TEST(JointRefinement, StatesCurvedAlongEitherAxisShareOneGrid) {
  std::vector<pl::LedgerRow> rows;
  add_table(rows, kHigh, kSlews, kSlews, along_first);
  add_table(rows, kLow, kSlews, kSlews, along_second);

  // Each state alone plans its own axis
  pl::GroupPlan high = plan(rows, {kHigh}, kSlews, kSlews);
  EXPECT_EQ(high.insert_1, (std::vector<double>{240}));
  EXPECT_TRUE(high.insert_2.empty());
  pl::GroupPlan low = plan(rows, {kLow}, kSlews, kSlews);
  EXPECT_TRUE(low.insert_1.empty());
  EXPECT_EQ(low.insert_2, (std::vector<double>{7.5}));

  // Together, both take both points
  for (const auto& whens : kBothOrders) {
    pl::GroupPlan both = plan(rows, whens, kSlews, kSlews);
    EXPECT_EQ(both.insert_1, (std::vector<double>{240})) << whens.front();
    EXPECT_EQ(both.insert_2, (std::vector<double>{7.5})) << whens.front();
    EXPECT_EQ(both.stop, "");
    EXPECT_FALSE(both.misses);
  }

  // Both states measured on the shared grid: nothing more to insert
  std::vector<double> grid_1 = merged(kSlews, {240});
  std::vector<double> grid_2 = merged(kSlews, {7.5});
  std::vector<pl::LedgerRow> refined;
  add_table(refined, kHigh, grid_1, grid_2, along_first);
  add_table(refined, kLow, grid_1, grid_2, along_second);
  for (const auto& whens : kBothOrders) {
    pl::GroupPlan done = plan(refined, whens, kSlews, kSlews);
    EXPECT_TRUE(done.insert_1.empty());
    EXPECT_TRUE(done.insert_2.empty());
    EXPECT_EQ(done.stop, "no interval needs a point");
    EXPECT_FALSE(done.misses);
  }
}

TEST(JointRefinement, UnionUpToTheCapIsPlanned) {
  std::vector<pl::LedgerRow> rows;
  add_table(rows, kHigh, kEven, kEvenSecond, kStartOne);
  add_table(rows, kLow, kEven, kEvenSecond, kEndTwo);
  for (const auto& whens : kBothOrders) {
    pl::GroupPlan both = plan(rows, whens, kEven, kEvenSecond);
    EXPECT_EQ(both.insert_1, (std::vector<double>{5, 55, 65})) << whens.front();
    EXPECT_TRUE(both.insert_2.empty());
    EXPECT_FALSE(both.misses) << both.stop;
  }
}

TEST(JointRefinement, UnionPastTheCapMisses) {
  std::vector<pl::LedgerRow> rows;
  add_table(rows, kHigh, kEven, kEvenSecond, kStartTwo);
  add_table(rows, kLow, kEven, kEvenSecond, kEndTwo);

  // Two points each, within the cap alone
  EXPECT_EQ(plan(rows, {kHigh}, kEven, kEvenSecond).insert_1, (std::vector<double>{5, 15}));
  EXPECT_EQ(plan(rows, {kLow}, kEven, kEvenSecond).insert_1, (std::vector<double>{55, 65}));

  for (const auto& whens : kBothOrders) {
    pl::GroupPlan both = plan(rows, whens, kEven, kEvenSecond);
    EXPECT_TRUE(both.misses) << whens.front();
    EXPECT_EQ(both.stop, "the tables together need 4 points past the shipped grid on axis 1, more than 3");
    EXPECT_TRUE(both.insert_1.empty());
    EXPECT_TRUE(both.insert_2.empty());
  }
}

TEST(JointRefinement, StatePastTheCapAloneMisses) {
  std::vector<pl::LedgerRow> rows;
  add_table(rows, kHigh, kEven, kEvenSecond, line({20, 0, 5, 0, 0, 0, 0, 20}));
  add_table(rows, kLow, kEven, kEvenSecond, kStartOne);
  for (const auto& whens : kBothOrders) {
    pl::GroupPlan both = plan(rows, whens, kEven, kEvenSecond);
    EXPECT_TRUE(both.misses);
    EXPECT_EQ(both.stop.rfind("rise_constraint when \"!SE & SI\": refinement needs a fourth point on axis 1", 0), 0u)
        << both.stop;
    EXPECT_TRUE(both.insert_1.empty());
  }
}

TEST(JointRefinement, StateWithAnEntryWithoutValueStops) {
  std::vector<pl::LedgerRow> rows;
  add_table(rows, kHigh, kEven, kEvenSecond, kStartOne);
  add_table(rows, kLow, kEven, kEvenSecond, kEndTwo);
  rows.back().has_value = false;
  rows.back().status = "error: no output edge";
  for (const auto& whens : kBothOrders) {
    pl::GroupPlan both = plan(rows, whens, kEven, kEvenSecond);
    EXPECT_EQ(both.stop, "rise_constraint when \"!SE & !SI\" has an entry without value");
    EXPECT_FALSE(both.misses);
    EXPECT_TRUE(both.insert_1.empty());
    EXPECT_TRUE(both.insert_2.empty());
  }
}

TEST(JointRefinement, StateWithoutRowsFails) {
  std::vector<pl::LedgerRow> rows;
  add_table(rows, kHigh, kEven, kEvenSecond, kStartOne);
  EXPECT_THROW(plan(rows, {kHigh, kLow}, kEven, kEvenSecond), pl::InputError);
  EXPECT_THROW(plan(rows, {kLow, kHigh}, kEven, kEvenSecond), pl::InputError);
}

namespace {

// The message plan_group refuses with, or a failure when it plans
std::string refusal(const std::vector<pl::LedgerRow>& rows, const std::vector<std::string>& whens) {
  try {
    pl::GroupPlan planned = plan(rows, whens, kEven, kEvenSecond);
    ADD_FAILURE() << "planned, stop '" << planned.stop << "'";
  } catch (const pl::InputError& error) {
    return error.what();
  }
  return "";
}

const std::string kRefused = "group " + kGroup + " table " + kTable + ": side states ";

}  // namespace

TEST(JointRefinement, SideStatesOnEqualGridsPlan) {
  std::vector<pl::LedgerRow> rows;
  add_table(rows, kHigh, kEven, kEvenSecond, kStartOne);
  add_table(rows, kLow, kEven, kEvenSecond, kStartOne);
  for (const auto& whens : kBothOrders) {
    pl::GroupPlan both = plan(rows, whens, kEven, kEvenSecond);
    EXPECT_EQ(both.insert_1, (std::vector<double>{5})) << whens.front();
    EXPECT_TRUE(both.insert_2.empty());
    EXPECT_EQ(both.stop, "");
  }
}

TEST(JointRefinement, SideStateWithAnExtraPointOnAxisOneFails) {
  std::vector<pl::LedgerRow> rows;
  add_table(rows, kHigh, kEven, kEvenSecond, kStartOne);
  add_table(rows, kLow, merged(kEven, {75}), kEvenSecond, [](double x, double) { return x == 0 ? 20.0 : 0.0; });
  EXPECT_EQ(refusal(rows, {kHigh, kLow}),
            kRefused + "\"!SE & SI\" and \"!SE & !SI\" are not on one grid, axis 1 has 8 points with \"!SE & SI\" "
                       "and 9 with \"!SE & !SI\"");
  EXPECT_EQ(refusal(rows, {kLow, kHigh}),
            kRefused + "\"!SE & !SI\" and \"!SE & SI\" are not on one grid, axis 1 has 9 points with \"!SE & !SI\" "
                       "and 8 with \"!SE & SI\"");
}

TEST(JointRefinement, SideStateWithAnotherPointOnAxisTwoFails) {
  std::vector<pl::LedgerRow> rows;
  add_table(rows, kHigh, kEven, kEvenSecond, kStartOne);
  add_table(rows, kLow, kEven, {0, 10, 25}, kStartOne);
  EXPECT_EQ(refusal(rows, {kHigh, kLow}),
            kRefused + "\"!SE & SI\" and \"!SE & !SI\" are not on one grid, axis 2 point 3 is 20 with \"!SE & SI\" "
                       "and 25 with \"!SE & !SI\"");
  EXPECT_EQ(refusal(rows, {kLow, kHigh}),
            kRefused + "\"!SE & !SI\" and \"!SE & SI\" are not on one grid, axis 2 point 3 is 25 with \"!SE & !SI\" "
                       "and 20 with \"!SE & SI\"");
}

// A grid that does not match is refused even where an entry without value would stop refinement first
TEST(JointRefinement, SideStatesOffOneGridFailBeforeAnEntryWithoutValue) {
  std::vector<pl::LedgerRow> rows;
  add_table(rows, kHigh, kEven, kEvenSecond, kStartOne);
  rows.front().has_value = false;
  rows.front().status = "error: no output edge";
  add_table(rows, kLow, kEven, {0, 10, 25}, kStartOne);
  for (const auto& whens : kBothOrders)
    EXPECT_NE(refusal(rows, whens).find("are not on one grid, axis 2 point 3"), std::string::npos) << whens.front();
}
