#include <gtest/gtest.h>

#include "search/constraint.h"
#include "check/replay.h"

namespace pl {
namespace {

// Replay band: 4.5 to 5.5 % degradation
TEST(ReplayBand, JustInsideAndJustPastEachEdge) {
  EXPECT_TRUE(within_replay_band(5.0));
  EXPECT_TRUE(within_replay_band(4.501));
  EXPECT_TRUE(within_replay_band(5.499));
  EXPECT_FALSE(within_replay_band(4.499));
  EXPECT_FALSE(within_replay_band(5.501));
  EXPECT_FALSE(within_replay_band(6.6));
  EXPECT_FALSE(within_replay_band(3.5));
}

// Sample: 0.5 ps either way
TEST(SampleAgreement, JustPastTheToleranceInBothOrders) {
  EXPECT_TRUE(sample_agrees(10.0, 10.4999, 0.5));
  EXPECT_TRUE(sample_agrees(10.4999, 10.0, 0.5));
  EXPECT_FALSE(sample_agrees(10.0, 10.5001, 0.5));
  EXPECT_FALSE(sample_agrees(10.5001, 10.0, 0.5));
  EXPECT_TRUE(sample_agrees(-3.0, -3.4999, 0.5));
  EXPECT_FALSE(sample_agrees(-3.0, -3.5001, 0.5));
}

// Flatness: the run 20 ps further out within 0.1 % of the baseline, either way
TEST(BaselineFlatness, JustPastTheToleranceInBothOrders) {
  EXPECT_TRUE(baseline_flat(50.0, 50.0499));
  EXPECT_TRUE(baseline_flat(50.0, 49.9501));
  EXPECT_FALSE(baseline_flat(50.0, 50.0501));
  EXPECT_FALSE(baseline_flat(50.0, 49.9499));
}

}  // namespace
}  // namespace pl

namespace pl {
namespace {

// Bisection stops at 0.1 ps; a push-out passing end must also lie within 0.5% of the limit,
// unless the bracket is down to 1 fs
TEST(BracketDone, ResolutionAndPushOutBand) {
  EXPECT_FALSE(bracket_done(10.1001, 10.0, Criterion::PassFail, 0.0));
  EXPECT_TRUE(bracket_done(10.0999, 10.0, Criterion::PassFail, 0.0));
  EXPECT_FALSE(bracket_done(10.1001, 10.0, Criterion::PushOut, 0.049));
  EXPECT_TRUE(bracket_done(10.0999, 10.0, Criterion::PushOut, 0.0451));
  EXPECT_FALSE(bracket_done(10.0999, 10.0, Criterion::PushOut, 0.0449));
  EXPECT_FALSE(bracket_done(10.0011, 10.0, Criterion::PushOut, 0.0449));
  EXPECT_TRUE(bracket_done(10.0009, 10.0, Criterion::PushOut, 0.0449));
  // A nearer end that does not capture closes the bracket at 0.1 ps
  EXPECT_TRUE(bracket_done(10.0999, 10.0, Criterion::PushOut, 0.0449, false, false));
  EXPECT_FALSE(bracket_done(10.1001, 10.0, Criterion::PushOut, 0.0449, false, false));
  EXPECT_FALSE(bracket_done(10.0999, 10.0, Criterion::PushOut, 0.0449, false, true));
}

}  // namespace
}  // namespace pl
