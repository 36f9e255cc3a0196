#include <gtest/gtest.h>

#include <stdexcept>
#include <string>

#include "search/constraint.h"
#include "search/context.h"
#include "search/delay.h"
#include "search/runner.h"
#include "../unit/test_support.h"

namespace pl {
namespace {

// SDFHx1 CLK to QN with D captured and SI low (SE, SI and CLK low at the start): ngspice stops with
// "timestep too small" at 0.737 ps on internal node n_m14_g, in the session as in batch, at 7 of
// the 49 grid points (slews of 20 ps and more, mostly at 1.44 fF). With SI high every grid point
// runs, so the cell's delay arc captures D with SI high. Batch ngspice finishes the failing decks of
// this file once abstol=1e-10 is added to their .option line.
class ScanFlopDelayMiss : public FolderTest {
 protected:
  static CellContext scan_flop() {
    kit_environment();
    return load_cell_context(std::string(PROJECT_ROOT) + "/cells/SDFHx1_ASAP7_75t_R.toml");
  }

  // One run of the cell's delay arc in the given side state
  RunFigures delay_run(const CellContext& context, const SideState& side, double clock_slew, double load) {
    Runner runner(context.setup, context.thresholds, file("runs.sqlite"));
    const ArcConfig& arc = delay_arc(context);
    DelayPoint point = delay_point(context, arc, clock_slew, load, &side);
    return runner.run(point.spec);
  }

  static const ArcConfig& delay_arc(const CellContext& context) {
    for (const ArcConfig& item : context.cell.arcs)
      if (item.kind == "delay") return item;
    throw std::runtime_error("SDFHx1 has no delay arc");
  }
};

TEST_F(ScanFlopDelayMiss, DCapturedWithSiLowRunsAt20PsAnd1p44Ff) {
  CellContext context = scan_flop();
  SideState side = delay_arc(context).sides.front();
  side.when = "!SE & !SI";
  side.levels = {{"SE", false}, {"SI", false}};
  side.drive = "D";
  RunFigures run = delay_run(context, side, 20, 1.44);
  EXPECT_FALSE(run.error) << run.reason;
}

// SDFHx1 CLK to QN with SI captured (!D & SE), at the unseen point of clock slew 6.667 ps and
// 30.72 fF: ngspice stops with "timestep too small" on vse#branch, the held SE source, at 1.083 ns
// of the 3.906 ns run, in the session and in batch. The study met it there and at 66.67 ps / 1.2 fF,
// so the delay arc's unseen points miss and the arc is left out of both libraries.
TEST_F(ScanFlopDelayMiss, SiCapturedRunsAt6p667PsAnd30p72Ff) {
  CellContext context = scan_flop();
  const SideState* side = nullptr;
  for (const SideState& item : delay_arc(context).sides)
    if (item.when == "!D & SE") side = &item;
  ASSERT_NE(side, nullptr);
  RunFigures run = delay_run(context, *side, 20.0 / 3.0, 30.72);
  EXPECT_FALSE(run.error) << run.reason;
}

}  // namespace
}  // namespace pl

namespace pl {
namespace {

// SDFHx1 setup with D rising and SI low at 10 ps / 160 ps: in the session the baseline run stops with
// "timestep too small" at 572.9 ps on internal node n_m2_g, near the test edge, while batch ngspice
// finishes the same standalone deck. Batch fails the same way when the deck's PWL sources are set
// again by alter before tran, as the session sets them. The study met the failure in the baselines at
// 5 ps / 320 ps and 80 ps / 320 ps too, and at an offset at five more entries, so the table has eight
// entries without value.
class ScanFlopSetupMiss : public FolderTest {};

TEST_F(ScanFlopSetupMiss, DRiseWithSiLowBaselineRunsAt10And160) {
  kit_environment();
  CellContext context = load_cell_context(std::string(PROJECT_ROOT) + "/cells/SDFHx1_ASAP7_75t_R.toml");
  Runner runner(context.setup, context.thresholds, file("runs.sqlite"));
  ConstraintSearch search(context, runner, constraint_table(context.cell, "setup_rising.D.rise", "!SE & !SI"));
  Baseline baseline = search.baseline(10, 160, 1, search.initial_period(10, 160));
  EXPECT_TRUE(baseline.ok) << baseline.reason;
}

}  // namespace
}  // namespace pl
