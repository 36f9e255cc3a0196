#include <gtest/gtest.h>

#include <string>

#include "search/constraint.h"
#include "search/context.h"
#include "search/runner.h"
#include "../unit/test_support.h"

namespace pl {
namespace {

// DHLx1 setup with D rising at 320 ps / 60 ps, 238 ps before the closing edge: ngspice stops
// with "timestep too small" at the run's stop time (1274.625 ps), far from any PWL corner, in
// the session as in batch. pushout curve met it while sweeping that entry in 0.5 ps steps.
class StopTimeMiss : public FolderTest {};

TEST_F(StopTimeMiss, LatchSetupRunAt238PsReachesItsStopTime) {
  kit_environment();
  CellContext context = load_cell_context(std::string(PROJECT_ROOT) + "/cells/DHLx1_ASAP7_75t_SL.toml");
  Runner runner(context.setup, context.thresholds, file("runs.sqlite"));
  ConstraintSearch search(context, runner, parse_constraint_group(context.cell, "setup_falling.D.rise"));
  ConstraintPoint point = search.point(320, 60, 238, search.initial_period(320, 60));
  RunFigures run = runner.run(point.spec);
  EXPECT_FALSE(run.error) << run.reason;
}

}  // namespace
}  // namespace pl
