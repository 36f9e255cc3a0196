#include <gtest/gtest.h>

#include <cmath>
#include <vector>

#include "search/linear.h"

namespace pl {
namespace {

// Synthetic flop: pass-fail fails nearer the edge than pass_fail_limit, push-out nearer than
// pushout_limit, and optional failing windows farther out
struct Response {
  double passfail_limit = 4.3;
  double pushout_limit = 7.6;
  std::vector<std::pair<double, double>> failing_windows;  // [from, to] in ps, both criteria
  std::vector<std::pair<double, double>> pushout_windows;  // [from, to] in ps, push-out alone
  bool error_below = false;
  double error_at = 0;
  int calls = 0;

  SweepJudgement operator()(double offset, bool) {
    ++calls;
    SweepJudgement verdict;
    if (error_below && offset < error_at) return verdict;
    bool in_window = false;
    for (const auto& [from, to] : failing_windows) in_window |= offset >= from && offset <= to;
    verdict.passfail = offset >= passfail_limit && !in_window ? Outcome::Pass : Outcome::Fail;
    bool in_hump = false;
    for (const auto& [from, to] : pushout_windows) in_hump |= offset >= from && offset <= to;
    verdict.pushout = offset >= pushout_limit && !in_window && !in_hump ? Outcome::Pass : Outcome::Fail;
    return verdict;
  }
};

SweepResult sweep(Response& response, int coarse_steps, double origin = 102.25) {
  int last = static_cast<int>(std::floor(2 * origin));
  return linear_sweep(origin, 1, coarse_steps, last, [&](double offset, bool first) { return response(offset, first); });
}

TEST(LinearSweep, CoarseThenFineEqualsPlainOnMonotoneResponse) {
  Response coarse_response;
  Response plain_response;
  SweepResult coarse = sweep(coarse_response, kReferenceCoarseSteps);
  SweepResult plain = sweep(plain_response, 1);
  ASSERT_TRUE(coarse.ok) << coarse.status;
  ASSERT_TRUE(plain.ok) << plain.status;
  // Last lattice offsets at or above each limit: 102.25 - 97 and 102.25 - 94
  EXPECT_DOUBLE_EQ(coarse.passfail_ps, 5.25);
  EXPECT_DOUBLE_EQ(coarse.pushout_ps, 8.25);
  EXPECT_EQ(coarse.passfail_ps, plain.passfail_ps);
  EXPECT_EQ(coarse.pushout_ps, plain.pushout_ps);
  EXPECT_LT(coarse_response.calls, plain_response.calls / 3);
  EXPECT_EQ(coarse.coarse_ps, 5);
  EXPECT_EQ(plain.coarse_ps, 1);
  EXPECT_EQ(coarse.origin_ps, 102.25);
}

TEST(LinearSweep, EveryOffsetLiesOnTheLatticeFromTheOrigin) {
  std::vector<double> offsets;
  Response response;
  linear_sweep(50.5, 1, 5, 101, [&](double offset, bool first) {
    offsets.push_back(offset);
    return response(offset, first);
  });
  for (double offset : offsets) EXPECT_DOUBLE_EQ(offset - std::floor(offset), 0.5) << offset;
}

TEST(LinearSweep, NegativeLimitBeyondTheEdge) {
  Response response;
  response.passfail_limit = -12.2;
  response.pushout_limit = -3.9;
  SweepResult result = sweep(response, kReferenceCoarseSteps, 100);
  ASSERT_TRUE(result.ok) << result.status;
  EXPECT_DOUBLE_EQ(result.passfail_ps, -12);
  EXPECT_DOUBLE_EQ(result.pushout_ps, -3);
}

TEST(LinearSweep, LimitOnACoarseOffsetIsKept) {
  Response response;
  response.passfail_limit = 7.25;  // exactly 102.25 - 95, a coarse offset
  response.pushout_limit = 12.25;
  SweepResult result = sweep(response, kReferenceCoarseSteps);
  ASSERT_TRUE(result.ok) << result.status;
  EXPECT_DOUBLE_EQ(result.passfail_ps, 7.25);
  EXPECT_DOUBLE_EQ(result.pushout_ps, 12.25);
}

TEST(LinearSweep, ErrorEndsTheSweepWithoutReference) {
  Response response;
  response.error_below = true;
  response.error_at = 30;
  SweepResult result = sweep(response, kReferenceCoarseSteps);
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.status.find("error: at 27.2500 ps"), std::string::npos) << result.status;
}

TEST(LinearSweep, QuarterPeriodRunMustPass) {
  Response response;
  response.passfail_limit = 200;
  SweepResult result = sweep(response, kReferenceCoarseSteps);
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.status.find("quarter-period run"), std::string::npos) << result.status;
}

TEST(LinearSweep, NoFailureWithinAQuarterPeriodPastTheEdgeIsAnError) {
  Response response;
  response.passfail_limit = -150;
  response.pushout_limit = -150;
  SweepResult result = sweep(response, kReferenceCoarseSteps);
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.status.find("no pass-fail failure down to -101.7500 ps"), std::string::npos) << result.status;
}

TEST(LinearSweep, PlainSweepFindsANarrowWindowFarFromTheEdge) {
  Response response;
  response.failing_windows = {{43, 46}};  // between the coarse offsets 47.25 and 42.25
  SweepResult result = sweep(response, 1);
  ASSERT_TRUE(result.ok) << result.status;
  EXPECT_DOUBLE_EQ(result.passfail_ps, 46.25);
  EXPECT_DOUBLE_EQ(result.pushout_ps, 46.25);
}

// Push-out that passes again nearer the edge after a failure

using Outcomes = std::vector<std::pair<double, Outcome>>;

Outcomes reversed(Outcomes outcomes) { return Outcomes(outcomes.rbegin(), outcomes.rend()); }

TEST(NonMonotone, PassFailPassFailIsFlaggedInBothOrders) {
  Outcomes descending = {{20, Outcome::Pass}, {15, Outcome::Fail}, {10, Outcome::Pass}, {5, Outcome::Fail}};
  EXPECT_TRUE(passes_after_failure(descending));
  EXPECT_TRUE(passes_after_failure(reversed(descending)));
}

TEST(NonMonotone, PassPassFailIsNotFlaggedInBothOrders) {
  Outcomes descending = {{20, Outcome::Pass}, {15, Outcome::Pass}, {10, Outcome::Fail}};
  EXPECT_FALSE(passes_after_failure(descending));
  EXPECT_FALSE(passes_after_failure(reversed(descending)));
}

TEST(NonMonotone, FailThenPassFartherOutIsNotFlagged) {
  EXPECT_FALSE(passes_after_failure({{5, Outcome::Fail}, {10, Outcome::Pass}, {4, Outcome::Fail}}));
}

TEST(NonMonotone, GarbledSweepFails) {
  EXPECT_THROW(passes_after_failure({{20, Outcome::Pass}, {NAN, Outcome::Fail}}), std::invalid_argument);
  EXPECT_THROW(passes_after_failure({{20, Outcome::Pass}, {20, Outcome::Fail}}), std::invalid_argument);
  EXPECT_THROW(passes_after_failure({{20, Outcome::Pass}, {15, Outcome::Error}}), std::invalid_argument);
}

TEST(NonMonotone, SweepRecordsAPushOutHumpBeforeThePassFailFailure) {
  Response response;
  response.pushout_windows = {{30, 38}};
  SweepResult result = sweep(response, kReferenceCoarseSteps);
  ASSERT_TRUE(result.ok) << result.status;
  EXPECT_TRUE(result.pushout_nonmonotone);
  EXPECT_DOUBLE_EQ(result.pushout_ps, 38.25);

  Response monotone;
  SweepResult plain = sweep(monotone, kReferenceCoarseSteps);
  ASSERT_TRUE(plain.ok) << plain.status;
  EXPECT_FALSE(plain.pushout_nonmonotone);
}

}  // namespace
}  // namespace pl
