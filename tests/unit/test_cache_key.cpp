#include <gtest/gtest.h>

#include <string>

#include "build_info.h"
#include "cache/cache.h"
#include "search/constraint.h"
#include "search/context.h"
#include "search/runner.h"
#include "test_support.h"

namespace pl {
namespace {

class CacheKey : public FolderTest {};

// The key follows the standalone deck text to its last digit and carries the measuring code's hash
TEST_F(CacheKey, FollowsDeckTextAndMeasureHash) {
  CellContext context = kit_flop_context();
  Runner runner(context.setup, context.thresholds, file("cache.sqlite"));
  ConstraintSearch search(context, runner, parse_constraint_group(context.cell, "setup_rising.D.rise"));
  double period = search.initial_period(5, 5);

  auto first = search.point(5, 5, 10.0, period).spec;
  auto same = search.point(5, 5, 10.0, period).spec;
  auto nearer = search.point(5, 5, 10.0001, period).spec;
  auto half_step = search.point(5, 5, 10.0, period, 2).spec;
  EXPECT_EQ(runner.key(first), runner.key(same));
  EXPECT_NE(runner.key(first), runner.key(nearer));
  EXPECT_NE(runner.key(first), runner.key(half_step));

  std::string expected = sha256_hex(standalone_deck(first) + "\nmodels " +
                                    sha256_file(context.setup.model_path) + " " +
                                    sha256_file(context.setup.osdi_path) + "\nsimulator " +
                                    runner.ngspice_version() + "\nmeasure " + kMeasureHash);
  EXPECT_EQ(runner.key(first), expected);
  EXPECT_EQ(std::string(kMeasureHash).size(), 64u);
  EXPECT_NE(runner.ngspice_version().find("ngspice-"), std::string::npos) << runner.ngspice_version();
}

}  // namespace
}  // namespace pl
