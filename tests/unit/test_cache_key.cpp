#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include "build_info.h"
#include "cache/cache.h"
#include "search/constraint.h"
#include "search/context.h"
#include "search/runner.h"

namespace fs = std::filesystem;

namespace pl {
namespace {

// The key follows the standalone deck text to its last digit and carries the measuring code's hash
TEST(CacheKey, FollowsDeckTextAndMeasureHash) {
  setenv("PDK_ROOT", "/opt/pdk", 0);
  setenv("FLOW_HOME", "/opt/orfs/flow", 0);
  auto folder = fs::temp_directory_path() / ("pushout-key-" + std::to_string(getpid()));
  fs::remove_all(folder);
  CellContext context = load_cell_context(std::string(PROJECT_ROOT) + "/cells/DFFHQNx1_ASAP7_75t_R.toml");
  Runner runner(context.setup, context.thresholds, (folder / "cache.sqlite").string());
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
  fs::remove_all(folder);
}

}  // namespace
}  // namespace pl
