#include <gtest/gtest.h>

#include <cmath>

#include "search/linear.h"

namespace pl {
namespace {

// A failing window of 3 ps, 40 ps before the edge, lies between two coarse offsets. The
// study's sweep steps over it and reports the limit near the edge, so the reference cannot
// see such a window; the plain 1 ps sweep finds it.
TEST(LinearReferenceMiss, CoarsePassFindsANarrowWindowFarFromTheEdge) {
  auto response = [](double offset, bool) {
    bool in_window = offset >= 43 && offset <= 46;
    SweepJudgement verdict;
    verdict.passfail = offset >= 4.3 && !in_window ? Outcome::Pass : Outcome::Fail;
    verdict.pushout = offset >= 7.6 && !in_window ? Outcome::Pass : Outcome::Fail;
    return verdict;
  };
  double origin = 102.25;
  int last = static_cast<int>(std::floor(2 * origin));
  SweepResult plain = linear_sweep(origin, 1, 1, last, response);
  SweepResult coarse = linear_sweep(origin, 1, kReferenceCoarseSteps, last, response);
  ASSERT_TRUE(plain.ok && coarse.ok);
  EXPECT_EQ(coarse.passfail_ps, plain.passfail_ps);
  EXPECT_EQ(coarse.pushout_ps, plain.pushout_ps);
}

}  // namespace
}  // namespace pl
