#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <set>
#include <vector>

#include "grid/refine.h"
#include "test_support.h"

namespace pl {
namespace {

using Table = std::vector<std::vector<double>>;

Table make_table(const std::vector<double>& index_1, const std::vector<double>& index_2,
                 const std::function<double(double, double)>& value) {
  Table values(index_1.size(), std::vector<double>(index_2.size()));
  for (std::size_t i = 0; i < index_1.size(); ++i)
    for (std::size_t j = 0; j < index_2.size(); ++j) values[i][j] = value(index_1[i], index_2[j]);
  return values;
}

Table transpose(const Table& values) {
  Table result(values.front().size(), std::vector<double>(values.size()));
  for (std::size_t i = 0; i < values.size(); ++i)
    for (std::size_t j = 0; j < values[i].size(); ++j) result[j][i] = values[i][j];
  return result;
}

void expect_all_differ(const Table& values) {
  std::set<double> seen;
  std::size_t count = 0;
  for (const auto& row : values)
    for (double value : row) {
      seen.insert(value);
      ++count;
    }
  EXPECT_EQ(seen.size(), count) << "table has repeated values";
}

std::vector<IntervalEstimate> on_axis(const std::vector<IntervalEstimate>& estimates, int axis) {
  std::vector<IntervalEstimate> result;
  for (const auto& estimate : estimates)
    if (estimate.axis == axis) result.push_back(estimate);
  return result;
}

// Bounds
TEST(Refine, BoundsOfConstraintsAndDelays) {
  EXPECT_DOUBLE_EQ(constraint_bound().at(-300), 2);
  EXPECT_DOUBLE_EQ(delay_bound().at(10), 2);
  EXPECT_DOUBLE_EQ(delay_bound().at(40), 2);
  EXPECT_DOUBLE_EQ(delay_bound().at(100), 5);
  EXPECT_DOUBLE_EQ(delay_bound().at(-100), 5);
}

// Quadratic along one axis, linear along the other
TEST(Refine, QuadraticEstimateOnEachAxis) {
  const std::vector<double> x = {0, 10, 30, 40};
  const std::vector<double> y = {5, 7, 12};
  const double a = 0.01;
  Table values = make_table(x, y, [a](double u, double v) {
    return a * u * u + 0.3 * v + 0.01 * u * v;
  });
  expect_all_differ(values);

  // h^2 a / 4 with h = 10, 20, 10
  auto estimates = estimate_intervals(x, y, values, constraint_bound());
  auto first = on_axis(estimates, 1);
  ASSERT_EQ(first.size(), 3u);
  EXPECT_NEAR(first[0].estimate_ps, 0.25, 1e-12);
  EXPECT_NEAR(first[1].estimate_ps, 1.0, 1e-12);
  EXPECT_NEAR(first[2].estimate_ps, 0.25, 1e-12);
  EXPECT_DOUBLE_EQ(first[1].from, 10);
  EXPECT_DOUBLE_EQ(first[1].to, 30);
  EXPECT_DOUBLE_EQ(first[1].half_bound_ps, 1);
  for (const auto& estimate : on_axis(estimates, 2)) EXPECT_NEAR(estimate.estimate_ps, 0, 1e-12);

  auto swapped = estimate_intervals(y, x, transpose(values), constraint_bound());
  auto second = on_axis(swapped, 2);
  ASSERT_EQ(second.size(), 3u);
  EXPECT_NEAR(second[0].estimate_ps, 0.25, 1e-12);
  EXPECT_NEAR(second[1].estimate_ps, 1.0, 1e-12);
  EXPECT_NEAR(second[2].estimate_ps, 0.25, 1e-12);
  EXPECT_EQ(second[1].interval, 1u);
  for (const auto& estimate : on_axis(swapped, 1)) EXPECT_NEAR(estimate.estimate_ps, 0, 1e-12);
}

// Axis {0, 20, 30}: estimates 100 a and 25 a, so only the first interval can exceed
RefinementPlan plan_for(double base, double a, const ErrorBound& bound, bool swap) {
  const std::vector<double> x = {0, 20, 30};
  const std::vector<double> y = {0, 1, 2};
  Table values = make_table(x, y, [base, a](double u, double v) { return base + v + a * u * u; });
  expect_all_differ(values);
  if (swap) return plan_refinement(y, x, y, x, transpose(values), bound);
  return plan_refinement(x, y, x, y, values, bound);
}

TEST(Refine, ConstraintJustPastHalfTheBound) {
  for (bool swap : {false, true}) {
    auto past = plan_for(-30, 0.01001, constraint_bound(), swap);
    EXPECT_FALSE(past.misses);
    EXPECT_FALSE(past.done());
    EXPECT_EQ(swap ? past.insert_2 : past.insert_1, std::vector<double>({10}));
    EXPECT_TRUE((swap ? past.insert_1 : past.insert_2).empty());
    EXPECT_NEAR(past.largest.estimate_ps, 1.001, 1e-9);
    EXPECT_DOUBLE_EQ(past.largest.half_bound_ps, 1);

    auto under = plan_for(-30, 0.00999, constraint_bound(), swap);
    EXPECT_TRUE(under.done());
    EXPECT_TRUE(under.insert_1.empty());
    EXPECT_TRUE(under.insert_2.empty());
    EXPECT_NEAR(under.largest.estimate_ps, 0.999, 1e-9);
  }
}

TEST(Refine, DelayJustPastHalfTheBoundAboveAndBelow40ps) {
  // Above 40 ps the half bound is 2.5% of the smaller end value, 100 ps on line 0
  auto past = plan_for(100, 0.02501, delay_bound(), false);
  EXPECT_EQ(past.insert_1, std::vector<double>({10}));
  EXPECT_NEAR(past.largest.estimate_ps, 2.501, 1e-9);
  EXPECT_NEAR(past.largest.half_bound_ps, 2.5, 1e-12);
  EXPECT_TRUE(plan_for(100, 0.02499, delay_bound(), false).done());

  // Below 40 ps it is 1 ps
  auto low = plan_for(10, 0.01001, delay_bound(), false);
  EXPECT_EQ(low.insert_1, std::vector<double>({10}));
  EXPECT_NEAR(low.largest.half_bound_ps, 1, 1e-12);
  EXPECT_TRUE(plan_for(10, 0.00999, delay_bound(), false).done());
}

TEST(Refine, LastIntervalUsesTheCurvatureBeforeIt) {
  // Line f = 0, 1, 4, 20 at 0, 10, 20, 40: curvature 0.02 from points 0..2, 1/30 from points 1..3
  const std::vector<double> x = {0, 10, 20, 40};
  const std::vector<double> y = {0, 1, 3};
  const std::vector<double> f = {0, 1, 4, 20};
  Table values(x.size(), std::vector<double>(y.size()));
  for (std::size_t i = 0; i < x.size(); ++i)
    for (std::size_t j = 0; j < y.size(); ++j) values[i][j] = f[i] + 0.1 * y[j];
  expect_all_differ(values);

  for (int axis : {1, 2}) {
    auto estimates = axis == 1 ? estimate_intervals(x, y, values, constraint_bound())
                               : estimate_intervals(y, x, transpose(values), constraint_bound());
    auto along = on_axis(estimates, axis);
    ASSERT_EQ(along.size(), 3u);
    EXPECT_NEAR(along[0].estimate_ps, 100.0 / 8 * 0.02, 1e-12);
    EXPECT_NEAR(along[1].estimate_ps, 100.0 / 8 / 30, 1e-12);

    // Own width 20 with the curvature of interval 1; the curvature of interval 0 would give 1
    EXPECT_NEAR(along[2].estimate_ps, 400.0 / 8 / 30, 1e-12);
    EXPECT_DOUBLE_EQ(along[2].from, 20);
    EXPECT_DOUBLE_EQ(along[2].to, 40);
  }
}

TEST(Refine, FourthPointAfterThreeInsertedMisses) {
  // Only point 0 is off a plane, which bends interval [0, 10] alone: 100 / 8 * 10 / 100 = 1.25
  const std::vector<double> shipped_1 = {0, 40, 80};
  const std::vector<double> x = {0, 10, 20, 40, 60, 80};
  const std::vector<double> y = {0, 5, 10};
  Table values = make_table(x, y, [](double u, double v) {
    return (u == 0 ? 10 : 0) + 0.3 * u + 0.7 * v + 0.01 * u * v;
  });
  expect_all_differ(values);

  auto plan = plan_refinement(shipped_1, y, x, y, values, constraint_bound());
  EXPECT_TRUE(plan.misses);
  EXPECT_FALSE(plan.done());
  EXPECT_TRUE(plan.insert_1.empty());
  EXPECT_TRUE(plan.insert_2.empty());
  EXPECT_EQ(plan.reason,
            "refinement needs a fourth point on axis 1: estimate 1.25 ps over 1 ps in [0, 10]");
  EXPECT_EQ(plan.largest.axis, 1);
  EXPECT_NEAR(plan.largest.estimate_ps, 1.25, 1e-12);

  // With 20 shipped only two points are inserted, so the third one fits
  auto fits = plan_refinement({0, 20, 40, 80}, y, x, y, values, constraint_bound());
  EXPECT_FALSE(fits.misses);
  EXPECT_EQ(fits.insert_1, std::vector<double>({5}));
}

TEST(Refine, FourExceedingIntervalsOnAFreshGridMiss) {
  // Axis 2 quadratic 0.1 y^2: 2.5 ps on the 10 ps intervals, 5.625 ps on [30, 45].
  // Axis 1 quadratic 0.02 x^2 exceeds too, with 2 ps, but gets no points on a miss.
  const std::vector<double> x = {0, 20, 40};
  const std::vector<double> y = {0, 10, 20, 30, 45};
  Table values = make_table(x, y, [](double u, double v) {
    return 0.02 * u * u + 0.1 * v * v + 0.37 * u;
  });
  expect_all_differ(values);

  auto plan = plan_refinement(x, y, x, y, values, constraint_bound());
  EXPECT_TRUE(plan.misses);
  EXPECT_TRUE(plan.insert_1.empty());
  EXPECT_TRUE(plan.insert_2.empty());
  EXPECT_EQ(plan.reason,
            "refinement needs a fourth point on axis 2: estimate 5.625 ps over 1 ps in [30, 45]");
  EXPECT_EQ(plan.largest.axis, 2);
  EXPECT_EQ(plan.largest.interval, 3u);

  // Five exceeding intervals give the count instead
  const std::vector<double> longer = {0, 10, 20, 30, 40, 55};
  Table more = make_table(x, longer, [](double u, double v) {
    return 0.1 * v * v + 0.3 * u + 0.01 * u * v;
  });
  expect_all_differ(more);
  auto five = plan_refinement(x, longer, x, longer, more, constraint_bound());
  EXPECT_TRUE(five.misses);
  EXPECT_NE(five.reason.find("needs 5 points past the shipped grid on axis 2"), std::string::npos)
      << five.reason;
  EXPECT_NE(five.reason.find("in [40, 55]"), std::string::npos) << five.reason;
}

TEST(Refine, BothAxesMissingAreNamed) {
  const std::vector<double> x = {0, 10, 20, 30, 40};
  Table values = make_table(x, x, [](double u, double v) {
    return 0.1 * u * u + 0.2 * v * v + 0.01 * u;
  });
  expect_all_differ(values);
  auto plan = plan_refinement(x, x, x, x, values, constraint_bound());
  EXPECT_TRUE(plan.misses);
  EXPECT_NE(plan.reason.find("on axis 1: estimate 2.5 ps"), std::string::npos) << plan.reason;
  EXPECT_NE(plan.reason.find("on axis 2: estimate 5 ps"), std::string::npos) << plan.reason;
}

TEST(Refine, MidpointsOnBothAxesSorted) {
  // Axis 1: 0.01001 x^2 gives 1.001 ps on both intervals. Axis 2: 0.04 y^2 gives 0.25 ps on
  // the 5 ps intervals and 2.25 ps on [10, 25].
  const std::vector<double> x = {0, 20, 40};
  const std::vector<double> y = {0, 5, 10, 25};
  Table values = make_table(x, y, [](double u, double v) {
    return 0.01001 * u * u + 0.04 * v * v + 0.01 * u * v;
  });
  expect_all_differ(values);
  auto plan = plan_refinement(x, y, x, y, values, constraint_bound());
  EXPECT_FALSE(plan.misses);
  EXPECT_EQ(plan.insert_1, std::vector<double>({10, 30}));
  EXPECT_EQ(plan.insert_2, std::vector<double>({17.5}));
  EXPECT_EQ(plan.largest.axis, 2);
  EXPECT_NEAR(plan.largest.estimate_ps, 225.0 / 8 * 0.08, 1e-12);
}

// Worst line
TEST(Refine, WorstLineInBothOrders) {
  // Two lines along axis 1 with curvature 2 a: a = 0.01 gives 1 ps, a = 0.02 gives 2 ps
  const std::vector<double> x = {0, 20, 40};
  const std::vector<double> y = {0, 1, 2};
  for (bool steep_first : {true, false}) {
    Table values = make_table(x, y, [steep_first](double u, double v) {
      double a = (v == 0) == steep_first ? 0.02 : 0.01;
      return a * u * u + v;
    });
    expect_all_differ(values);
    auto first = on_axis(estimate_intervals(x, y, values, constraint_bound()), 1);
    EXPECT_NEAR(first[0].estimate_ps, 2, 1e-12) << steep_first;
    EXPECT_NEAR(first[1].estimate_ps, 2, 1e-12) << steep_first;
  }
}

TEST(Refine, WorstLineIsByRatioNotEstimate) {
  // 3 ps around 200 ps has ratio 0.6 against 5 ps; 2 ps around 10 ps has ratio 2 against 1 ps
  const std::vector<double> x = {0, 20, 40};
  const std::vector<double> y = {0, 1, 2};
  for (bool large_first : {true, false}) {
    Table values = make_table(x, y, [large_first](double u, double v) {
      bool large = (v == 0) == large_first;
      return large ? 200 + v + 0.03 * u * u : 10 + v + 0.02 * u * u;
    });
    expect_all_differ(values);
    auto first = on_axis(estimate_intervals(x, y, values, delay_bound()), 1);
    EXPECT_NEAR(first[0].estimate_ps, 2, 1e-12) << large_first;
    EXPECT_NEAR(first[0].half_bound_ps, 1, 1e-12) << large_first;
    EXPECT_NEAR(first[0].ratio(), 2, 1e-12) << large_first;
  }
}

TEST(Refine, LargestOverAxesInBothOrders) {
  // 0.03 x^2 on axis 1 gives 3 ps, 0.01 y^2 on axis 2 gives 1 ps
  const std::vector<double> x = {0, 20, 40};
  const std::vector<double> y = {0, 20, 40};
  Table values = make_table(x, y, [](double u, double v) {
    return 0.03 * u * u + 0.01 * v * v + 0.001 * u;
  });
  expect_all_differ(values);

  auto on_first = plan_refinement(x, y, x, y, values, constraint_bound());
  EXPECT_EQ(on_first.largest.axis, 1);
  EXPECT_NEAR(on_first.largest.estimate_ps, 3, 1e-9);

  auto on_second = plan_refinement(y, x, y, x, transpose(values), constraint_bound());
  EXPECT_EQ(on_second.largest.axis, 2);
  EXPECT_NEAR(on_second.largest.estimate_ps, 3, 1e-9);
}

// Garbled input
TEST(Refine, GarbledInputFails) {
  const std::vector<double> x = {0, 20, 40};
  const std::vector<double> y = {0, 1, 2};
  Table values = make_table(x, y, [](double u, double v) {
    return 0.01 * u * u + v;
  });

  expect_input_error([&] { plan_refinement({0, 30, 40}, y, x, y, values, constraint_bound()); },
                     "index_1: shipped point 30 is missing");
  expect_input_error([&] { plan_refinement(x, {0, 1.5, 2}, x, y, values, constraint_bound()); },
                     "index_2: shipped point 1.5 is missing");
  expect_input_error(
      [&] { estimate_intervals({0, 40}, y, {values[0], values[2]}, constraint_bound()); },
      "index_1: needs at least 3 points, has 2");
  expect_input_error(
      [&] { estimate_intervals(x, {0, 2}, {{1, 2}, {3, 4}, {5, 6}}, constraint_bound()); },
      "index_2: needs at least 3 points, has 2");
  const std::vector<double> crowded = {0, 5, 10, 15, 20, 30, 40};
  Table flat = make_table(crowded, y, [](double u, double v) { return 0.3 * u + v; });
  expect_input_error([&] { plan_refinement(x, y, crowded, y, flat, constraint_bound()); },
                     "index_1: 4 points past the shipped grid, at most 3");
  expect_input_error([&] { estimate_intervals({0, 20, 20}, y, values, constraint_bound()); },
                     "index_1: point 2 does not increase");

  Table ragged = values;
  ragged[1].pop_back();
  expect_input_error([&] { estimate_intervals(x, y, ragged, constraint_bound()); },
                     "values: row 1 has 2 columns for 3 index_2 points");
  expect_input_error([&] { estimate_intervals(x, y, {values[0], values[1]}, constraint_bound()); },
                     "values: has 2 rows for 3 index_1 points");

  Table holed = values;
  holed[2][1] = std::numeric_limits<double>::quiet_NaN();
  expect_input_error([&] { estimate_intervals(x, y, holed, constraint_bound()); },
                     "values: row 2 column 1 is not a finite number");
  const double infinity = std::numeric_limits<double>::infinity();
  expect_input_error(
      [&] { estimate_intervals({0, 20, infinity}, y, values, constraint_bound()); },
      "index_1: point 2 is not a finite number");
  expect_input_error([&] { estimate_intervals(x, y, values, ErrorBound{0, 0.05}); },
                     "error bound: absolute part must be a positive number");
}

}  // namespace
}  // namespace pl
