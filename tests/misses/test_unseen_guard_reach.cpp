#include <gtest/gtest.h>

#include "../unit/synthetic_entry.h"
#include "search/linear.h"

namespace pl {
namespace {

// The guard sweeps 30 ps above the bisection's value, so a hump 35 ps above it, over 5% from
// 31.6 to 38.4 ps above, is out of reach, and the point keeps the value near the cliff.
TEST(UnseenGuardMiss, HumpThirtyFivePsAboveIsFound) {
  double cliff = 10;
  double limit = hump_limit(cliff + 35);
  SyntheticEntry entry(hump_above(cliff, cliff + 35));
  SearchOptions options;
  options.warm_width_ps = 2.5;
  options.convergence = false;
  EntryResult found = measure_entry(entry, ArcClass::Edge, Criterion::PushOut, cliff + 0.5, options);
  ASSERT_TRUE(found.ok) << found.status;
  GuardResult guard = guard_pushout_point(entry, ArcClass::Edge, found);
  EXPECT_EQ(guard.status, "moved");
  EXPECT_GE(guard.value_ps, limit);
}

}  // namespace
}  // namespace pl
