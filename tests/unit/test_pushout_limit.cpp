#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <string>

#include "search/constraint.h"
#include "search/linear.h"
#include "synthetic_entry.h"

namespace pl {
namespace {

EntryResult measure(const ResponseCurve& curve, Criterion criterion = Criterion::PushOut,
                    std::optional<double> warm = std::nullopt, SearchOptions options = {}) {
  SyntheticEntry entry(curve);
  return measure_entry(entry, ArcClass::ClosingEdge, criterion, warm, options);
}

// The latch's closing edge: the delay falls toward the cliff at 8.04 ps and never grows
CellResponse falling_into_cliff(double offset, int) {
  if (offset < 8.04) return {false, 0};
  return {true, -0.0273 * std::exp(-(offset - 8.04) / 5)};
}

TEST(PushOutCliff, BracketClosingOnACliffGivesACliffValue) {
  EntryResult result = measure(falling_into_cliff);
  EXPECT_EQ(result.status, "cliff");
  EXPECT_TRUE(result.ok);
  EXPECT_GE(result.value_ps, 8.04);
  EXPECT_LT(result.value_ps, 8.04 + kResolutionPs);
  EXPECT_EQ(result.step_divisor, 1);
}

TEST(PushOutCliff, PassFailOnTheSameCliffIsAnOrdinaryValue) {
  EntryResult result = measure(falling_into_cliff, Criterion::PassFail);
  EXPECT_EQ(result.status, "ok");
  EXPECT_NEAR(result.value_ps, 8.04, kResolutionPs);
}

TEST(PushOutCliff, BracketClosingOnAFivePercentCrossingGivesAnOrdinaryValue) {
  // The delay grows smoothly through 5% at 6 ps, and capture stops at 2 ps
  auto rising = [](double offset, int) -> CellResponse {
    if (offset < 2) return {false, 0};
    return {true, 0.05 * std::exp(-(offset - 6) / 1.5)};
  };
  EntryResult result = measure(rising);
  EXPECT_EQ(result.status, "ok");
  EXPECT_GE(result.value_ps, 6);
  EXPECT_LT(result.value_ps, 6 + kResolutionPs);
}

TEST(PushOutCliff, CliffWhosePassingEndIsJustInsideTheBandIsOrdinary) {
  // 4.6% up to the cliff: inside 5 +- 0.5%, so replay sees an ordinary push-out entry
  auto flat = [](double offset, int) -> CellResponse {
    if (offset < 8.04) return {false, 0};
    return {true, 0.046};
  };
  EXPECT_EQ(measure(flat).status, "ok");

  auto just_outside = [](double offset, int) -> CellResponse {
    if (offset < 8.04) return {false, 0};
    return {true, 0.0449};
  };
  EXPECT_EQ(measure(just_outside).status, "cliff");
}

TEST(PushOutCliff, LateCaptureThatJumpsPastTheLimitIsUnconverged) {
  // Captures on both sides of 8.04 ps, but the delay jumps from 1% to 9% there
  auto jump = [](double offset, int) -> CellResponse {
    if (offset < 0) return {false, 0};
    return {true, offset < 8.04 ? 0.09 : 0.01};
  };
  EntryResult result = measure(jump);
  EXPECT_FALSE(result.ok);
  EXPECT_EQ(result.status.rfind("unconverged: push-out 1.000%", 0), 0u) << result.status;
}

// Half-step retry: the limit moves with the step until it settles

ResponseCurve limit_by_step(double at_1, double at_2, double at_4, double at_8) {
  return [=](double offset, int step_divisor) -> CellResponse {
    double limit = step_divisor == 1 ? at_1 : step_divisor == 2 ? at_2 : step_divisor == 4 ? at_4 : at_8;
    return {offset >= limit, 0};
  };
}

TEST(StepRetry, EntryProvenOnlyAtAQuarterStepIsMeasuredAtHalfStep) {
  EntryResult result = measure(limit_by_step(5.0, 4.0, 3.9, 3.85), Criterion::PassFail);
  EXPECT_EQ(result.status, "ok");
  EXPECT_EQ(result.step_divisor, 2);
  EXPECT_NEAR(result.value_ps, 4.0, kResolutionPs);
}

TEST(StepRetry, EntryProvenAtHalfStepKeepsTheFullStep) {
  EntryResult result = measure(limit_by_step(5.0, 4.9, 4.8, 4.7), Criterion::PassFail);
  EXPECT_EQ(result.status, "ok");
  EXPECT_EQ(result.step_divisor, 1);
  EXPECT_NEAR(result.value_ps, 5.0, kResolutionPs);
}

TEST(StepRetry, EntryThatNeverConvergesKeepsNoValue) {
  EntryResult result = measure(limit_by_step(4, 3, 1, -3), Criterion::PassFail);
  EXPECT_FALSE(result.ok);
  EXPECT_EQ(result.status.rfind("unconverged: half step gives pass at +0.5 ps and pass at -0.5 ps", 0), 0u)
      << result.status;
  EXPECT_NE(result.status.find("measured again at half step, quarter step gives"), std::string::npos);
  EXPECT_NE(result.status.find("measured again at quarter step, eighth step gives"), std::string::npos);
  EXPECT_EQ(result.step_divisor, 4);
}

TEST(StepRetry, WithoutTheProofNoRetry) {
  SearchOptions options;
  options.convergence = false;
  EntryResult result = measure(limit_by_step(4, 3, 1, -3), Criterion::PassFail, std::nullopt, options);
  EXPECT_EQ(result.status, "ok");
  EXPECT_EQ(result.step_divisor, 1);
  EXPECT_NEAR(result.value_ps, 4, kResolutionPs);
}

// Guard of an unseen push-out point: a hump whose 5% crossing lies above the point's bracket

struct Guarded {
  EntryResult found;
  GuardResult guard;
};

Guarded measure_and_guard(const ResponseCurve& curve, double interpolated) {
  SyntheticEntry entry(curve);
  SearchOptions options;
  options.warm_width_ps = 2.5;
  options.convergence = false;
  Guarded result;
  result.found = measure_entry(entry, ArcClass::Edge, Criterion::PushOut, interpolated, options);
  result.guard = guard_pushout_point(entry, ArcClass::Edge, result.found);
  return result;
}

TEST(UnseenGuard, HumpTwelvePsAboveMovesTheValueToItsLimit) {
  double cliff = 10;
  double limit = hump_limit(cliff + 12);
  auto result = measure_and_guard(hump_above(cliff, cliff + 12), cliff + 0.5);
  ASSERT_TRUE(result.found.ok) << result.found.status;
  EXPECT_LT(result.found.value_ps, cliff + 2);
  EXPECT_EQ(result.guard.status, "moved");
  EXPECT_GE(result.guard.value_ps, limit);
  EXPECT_LT(result.guard.value_ps, limit + kResolutionPs);
  EXPECT_EQ(result.guard.value_status, "ok");
  EXPECT_GT(result.guard.runs, 6);
}

TEST(UnseenGuard, CurveWithoutHumpLeavesTheValue) {
  double cliff = 10;
  auto result = measure_and_guard(hump_above(cliff, -1000), cliff + 0.5);
  ASSERT_TRUE(result.found.ok) << result.found.status;
  EXPECT_EQ(result.guard.status, "clear");
  EXPECT_EQ(result.guard.value_ps, result.found.value_ps);
  EXPECT_EQ(result.guard.runs, 6);
}

TEST(UnseenGuard, SweepStopsAtTheQuarterPeriod) {
  // The point lies 10 ps under the quarter period, so only offsets below it are swept
  double cliff = kPeriod / 4 - 11;
  auto result = measure_and_guard(hump_above(cliff, -1000), cliff + 0.5);
  ASSERT_TRUE(result.found.ok) << result.found.status;
  EXPECT_EQ(result.guard.status, "clear");
  EXPECT_EQ(result.guard.runs, 2);
}

TEST(UnseenGuard, RunErrorInTheSweepIsAnError) {
  auto broken = [](double offset, int) -> CellResponse {
    if (offset < 10) return {false, 0};
    if (offset > 24 && offset < kPeriod / 4) return {true, 0, true};
    return {true, 0.01};
  };
  SyntheticEntry entry(broken);
  EntryResult found;
  found.ok = true;
  found.status = "ok";
  found.value_ps = 10;
  found.period_ps = kPeriod;
  found.baseline_ps = kBaselinePs;
  GuardResult guard = guard_pushout_point(entry, ArcClass::Edge, found);
  EXPECT_EQ(guard.status.rfind("error: guard sweep at 40.0000 ps", 0), 0u) << guard.status;
}

TEST(UnseenGuard, PointWithoutValueIsNotGuarded) {
  SyntheticEntry entry(hump_above(10, -1000));
  EntryResult found;
  found.status = "error: baseline: no output edge";
  GuardResult guard = guard_pushout_point(entry, ArcClass::Edge, found);
  EXPECT_EQ(guard.status.rfind("error: no found value", 0), 0u) << guard.status;
  EXPECT_EQ(guard.runs, 0);
}

}  // namespace
}  // namespace pl
