#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <vector>

#include "check/replay.h"
#include "ledger/tool.h"
#include "search/constraint.h"
#include "search/context.h"
#include "search/delay.h"
#include "search/runner.h"
#include "synthetic_entry.h"
#include "test_support.h"

namespace pl {
namespace {

// Step cap against a hand calculation. The kit's header gives 10% and 90% slew thresholds and a
// derate of 1, so a 5 ps slew is a 6.25 ps ramp and a 320 ps slew a 400 ps ramp.
class StepCap : public FolderTest {};

TEST_F(StepCap, ConstraintRunFollowsTheFasterOfDataAndTestEdge) {
  CellContext context = kit_flop_context();
  ASSERT_DOUBLE_EQ(context.ramp(5), 6.25);
  ASSERT_DOUBLE_EQ(context.ramp(320), 400);
  Runner runner(context.setup, context.thresholds, file("cache.sqlite"));
  ConstraintSearch search(context, runner, parse_constraint_group(context.cell, "setup_rising.D.rise"));
  auto cap = [&](double data_slew, double clock_slew, int step_divisor = 1) {
    return search.point(data_slew, clock_slew, 30, 1000, step_divisor).spec.max_step_ps;
  };

  // 6.25 / 10 at either fast edge, 2 ps where both ramps are 400 ps
  EXPECT_DOUBLE_EQ(cap(5, 5), 0.625);
  EXPECT_DOUBLE_EQ(cap(5, 320), 0.625);
  EXPECT_DOUBLE_EQ(cap(320, 5), 0.625);
  EXPECT_DOUBLE_EQ(cap(320, 320), 2);

  // 10 ps slews: a 12.5 ps ramp, so 1.25 ps. 20 ps: 2.5 ps, which the 2 ps limit cuts
  EXPECT_DOUBLE_EQ(cap(10, 320), 1.25);
  EXPECT_DOUBLE_EQ(cap(20, 20), 2);
  EXPECT_DOUBLE_EQ(cap(320, 320, 4), 0.5);
}

TEST_F(StepCap, DelayRunFollowsItsInputRamp) {
  CellContext context = kit_flop_context();
  const ArcConfig* arc = nullptr;
  for (const auto& candidate : context.cell.arcs) {
    if (candidate.kind == "delay") arc = &candidate;
  }
  ASSERT_NE(arc, nullptr);
  EXPECT_DOUBLE_EQ(delay_point(context, *arc, 5, 0.72).spec.max_step_ps, 0.625);
  EXPECT_DOUBLE_EQ(delay_point(context, *arc, 10, 0.72).spec.max_step_ps, 1.25);
  EXPECT_DOUBLE_EQ(delay_point(context, *arc, 320, 0.72).spec.max_step_ps, 2);
}

TEST_F(StepCap, LatchArcsKeepATenthOfTheFastestRamp) {
  kit_environment();
  CellContext context = load_cell_context(std::string(PROJECT_ROOT) + "/cells/DHLx1_ASAP7_75t_SL.toml");
  ASSERT_DOUBLE_EQ(context.ramp(5), 6.25);
  Runner runner(context.setup, context.thresholds, file("cache.sqlite"));
  for (const char* group : {"setup_falling.D.rise", "hold_falling.D.rise"}) {
    ConstraintSearch search(context, runner, parse_constraint_group(context.cell, group));
    EXPECT_DOUBLE_EQ(search.point(320, 320, 30, 2000).spec.max_step_ps, 0.625) << group;
    EXPECT_DOUBLE_EQ(search.point(40, 40, 30, 400, 2).spec.max_step_ps, 0.3125) << group;
  }
  EXPECT_DOUBLE_EQ(constraint_step_cap_ps(ArcClass::Edge, 6.25, 400, 400), 2);
  EXPECT_DOUBLE_EQ(constraint_step_cap_ps(ArcClass::ClosingEdge, 6.25, 400, 400), 0.625);
  EXPECT_DOUBLE_EQ(constraint_step_cap_ps(ArcClass::Glitch, 6.25, 400, 400), 0.625);
}

TEST(StepCapLimit, JustPastTheTwoPicosecondLimit) {
  EXPECT_DOUBLE_EQ(step_cap_ps(19.99, 19.99), 1.999);
  EXPECT_DOUBLE_EQ(step_cap_ps(20.01, 20.01), 2);
  EXPECT_DOUBLE_EQ(step_cap_ps(30, 12), 1.2);
  EXPECT_DOUBLE_EQ(step_cap_ps(12, 30), 1.2);
  EXPECT_DOUBLE_EQ(step_cap_ps(12), 1.2);
}

// A constraint surface that is not a plane, so the warm centre is only near the limit
double surface(double data_slew, double clock_slew) {
  return 10 + 0.12 * data_slew - 0.05 * clock_slew + 0.0002 * data_slew * clock_slew;
}

Neighbour known(double data_slew, double clock_slew) {
  return {data_slew, clock_slew, surface(data_slew, clock_slew), true};
}

TEST(WarmBracket, PlaneThroughThreeNeighboursHoldsTheLimit) {
  std::vector<Neighbour> table = {known(20, 40), known(40, 20), known(20, 20)};
  WarmBracket bracket = warm_bracket(40, 40, table);
  ASSERT_TRUE(bracket.centre_ps);
  EXPECT_NEAR(*bracket.centre_ps, surface(40, 20) + surface(20, 40) - surface(20, 20), 1e-9);
  EXPECT_DOUBLE_EQ(bracket.half_width_ps, kPlaneWarmWidthPs);
  EXPECT_LE(std::abs(surface(40, 40) - *bracket.centre_ps), bracket.half_width_ps);
  EXPECT_NE(bracket.note.find("plane"), std::string::npos) << bracket.note;
}

TEST(WarmBracket, NeighboursInEitherOrderGiveTheSameBracket) {
  std::vector<Neighbour> row = {known(40, 10), known(40, 20)};
  std::vector<Neighbour> reversed = {row[1], row[0]};
  WarmBracket forward = warm_bracket(40, 40, row);
  WarmBracket backward = warm_bracket(40, 40, reversed);
  ASSERT_TRUE(forward.centre_ps && backward.centre_ps);
  EXPECT_DOUBLE_EQ(*forward.centre_ps, *backward.centre_ps);
  EXPECT_DOUBLE_EQ(forward.half_width_ps, backward.half_width_ps);
  EXPECT_EQ(forward.note, backward.note);

  // Linear in slew through 10 and 20 ps, evaluated at 40 ps
  double expected = surface(40, 20) + (surface(40, 20) - surface(40, 10)) * 2;
  EXPECT_NEAR(*forward.centre_ps, expected, 1e-9);
  EXPECT_DOUBLE_EQ(forward.half_width_ps, std::max(kLineWarmWidthPs, std::abs(expected - surface(40, 20)) / 2));

  std::vector<Neighbour> plane = {known(20, 40), known(40, 20), known(20, 20)};
  std::vector<Neighbour> shuffled = {plane[2], plane[0], plane[1]};
  EXPECT_DOUBLE_EQ(*warm_bracket(40, 40, plane).centre_ps, *warm_bracket(40, 40, shuffled).centre_ps);
}

TEST(WarmBracket, ColumnLineWhenTheRowIsEmpty) {
  WarmBracket bracket = warm_bracket(40, 80, {known(10, 80), known(20, 80)});
  ASSERT_TRUE(bracket.centre_ps);
  EXPECT_NEAR(*bracket.centre_ps, surface(20, 80) + 2 * (surface(20, 80) - surface(10, 80)), 1e-9);
  EXPECT_NE(bracket.note.find("line"), std::string::npos) << bracket.note;
}

TEST(WarmBracket, SingleNeighbourKeepsTheWideBracket) {
  WarmBracket bracket = warm_bracket(5, 10, {known(5, 5)});
  ASSERT_TRUE(bracket.centre_ps);
  EXPECT_DOUBLE_EQ(*bracket.centre_ps, surface(5, 5));
  EXPECT_DOUBLE_EQ(bracket.half_width_ps, kNeighbourWarmWidthPs);
}

TEST(WarmBracket, ErrorNeighbourIsNeverUsed) {
  // The error entry's figure would pull the plane far off; it must be passed over
  Neighbour error = {40, 20, 1000, false};
  WarmBracket bracket = warm_bracket(40, 40, {known(20, 40), error, known(20, 20), known(40, 10)});
  ASSERT_TRUE(bracket.centre_ps);
  EXPECT_LT(std::abs(*bracket.centre_ps - surface(40, 40)), 20);
  EXPECT_EQ(bracket.note.find("40:20"), std::string::npos) << bracket.note;

  WarmBracket alone = warm_bracket(40, 40, {error});
  EXPECT_FALSE(alone.centre_ps);
  EXPECT_NE(alone.note.find("cold bracket"), std::string::npos) << alone.note;
}

TEST(WarmBracket, GarbledOrMissingNeighbourFallsBackCold) {
  Neighbour garbled = known(40, 20);
  garbled.value_ps = std::numeric_limits<double>::quiet_NaN();
  WarmBracket nan = warm_bracket(40, 40, {known(20, 40), garbled, known(20, 20)});
  EXPECT_FALSE(nan.centre_ps);
  EXPECT_NE(nan.note.find("40:20 has no finite value"), std::string::npos) << nan.note;

  Neighbour no_slew = known(40, 20);
  no_slew.clock_slew = 0;
  EXPECT_FALSE(warm_bracket(40, 40, {no_slew}).centre_ps);

  Neighbour twice = known(40, 20);
  twice.value_ps += 1;
  WarmBracket conflict = warm_bracket(40, 40, {known(40, 20), twice});
  EXPECT_FALSE(conflict.centre_ps);
  EXPECT_NE(conflict.note.find("twice"), std::string::npos) << conflict.note;

  WarmBracket none = warm_bracket(40, 40, {});
  EXPECT_FALSE(none.centre_ps);
  EXPECT_NE(none.note.find("no neighbour"), std::string::npos) << none.note;
}

// A synthetic delay arc whose push-out limit lies at a given offset
ResponseCurve limit_at(double limit_ps) {
  return [limit_ps](double offset, int) {
    CellResponse response;
    if (offset < limit_ps - 3) {
      response.captured = false;
      return response;
    }
    response.degradation = 0.05 + 0.01 * (limit_ps - offset);
    return response;
  };
}

TEST(WarmBracket, BisectionFromAPlaneBracketFindsTheLimit) {
  double limit = surface(40, 40);
  SyntheticEntry warm_entry(limit_at(limit));
  SearchOptions options;
  options.warm_width_ps = kPlaneWarmWidthPs;
  WarmBracket bracket = warm_bracket(40, 40, {known(20, 40), known(40, 20), known(20, 20)});
  EntryResult warm = measure_entry(warm_entry, ArcClass::Edge, Criterion::PushOut, bracket.centre_ps, options);

  SyntheticEntry cold_entry(limit_at(limit));
  EntryResult cold = measure_entry(cold_entry, ArcClass::Edge, Criterion::PushOut, std::nullopt);
  ASSERT_TRUE(warm.ok) << warm.status;
  ASSERT_TRUE(cold.ok) << cold.status;
  EXPECT_NEAR(warm.value_ps, limit, 0.1);
  EXPECT_NEAR(cold.value_ps, limit, 0.1);
  EXPECT_LE(warm.runs, 13);
  EXPECT_LT(warm.runs, cold.runs);
}

TEST(WarmBracket, BracketWidensWhenItDoesNotHoldTheLimit) {
  // The limit lies 2 ps above the centre, so the passing end doubles from 0.3 ps to 2.4 ps
  for (double miss : {2.0, -2.0}) {
    double centre = 20;
    SyntheticEntry entry(limit_at(centre + miss));
    SearchOptions options;
    options.warm_width_ps = kPlaneWarmWidthPs;
    EntryResult result = measure_entry(entry, ArcClass::Edge, Criterion::PushOut, centre, options);
    ASSERT_TRUE(result.ok) << result.status;
    EXPECT_NEAR(result.value_ps, centre + miss, 0.1) << miss;
  }
}

TEST(WarmBracket, FarSideIsProbedWhenTheWarmBracketNeverFails) {
  // No failure within the quarter period: the widening reaches the far side, and its probe says so
  SyntheticEntry entry([](double, int) { return CellResponse{}; });
  SearchOptions options;
  options.warm_width_ps = kPlaneWarmWidthPs;
  EntryResult result = measure_entry(entry, ArcClass::Edge, Criterion::PushOut, 10.0, options);
  EXPECT_FALSE(result.ok);
  EXPECT_EQ(result.status, "error: no failing offset within a quarter period");
}

}  // namespace
}  // namespace pl

namespace pl {
namespace {

// A replay deck takes the cap of the tool that measured the ledger. The tool before capped every
// run at a tenth of the 6.25 ps ramp of the grid's 5 ps slew, so 0.625 ps even at 40/40, where
// this tool's cap is min(2, 50 / 10) = 2 ps.
class ReplayStepCap : public FolderTest {};

TEST_F(ReplayStepCap, FollowsTheRuleOfTheLedgersTool) {
  CellContext context = kit_flop_context();
  Runner runner(context.setup, context.thresholds, file("cache.sqlite"));
  ConstraintSearch search(context, runner, parse_constraint_group(context.cell, "hold_rising.D.rise"));
  auto point = search.point(40, 40, -4.4, 584);
  EXPECT_DOUBLE_EQ(replay_step_cap_ps(kStepCapFastestRamp, context, point, 1), 0.625);
  EXPECT_DOUBLE_EQ(replay_step_cap_ps(kStepCapFastestRamp, context, point, 2), 0.3125);
  EXPECT_DOUBLE_EQ(replay_step_cap_ps(kStepCapMeasuredEdges, context, point, 1), 2);
  EXPECT_DOUBLE_EQ(replay_step_cap_ps(kStepCapMeasuredEdges, context, point, 4), 0.5);
  EXPECT_DOUBLE_EQ(replay_step_cap_ps(kStepCapMeasuredEdges, context, point, 1), point.spec.max_step_ps);

  // At 5/5 the two rules agree
  auto fast = search.point(5, 5, 10, 400);
  EXPECT_DOUBLE_EQ(replay_step_cap_ps(kStepCapFastestRamp, context, fast, 1),
                   replay_step_cap_ps(kStepCapMeasuredEdges, context, fast, 1));

  // A latch arc keeps the fine cap under this tool's rule too
  kit_environment();
  CellContext latch = load_cell_context(std::string(PROJECT_ROOT) + "/cells/DHLx1_ASAP7_75t_SL.toml");
  ConstraintSearch glitch(latch, runner, parse_constraint_group(latch.cell, "hold_falling.D.rise"));
  auto glitch_point = glitch.point(266.667, 266.667, 43, 1525.33);
  EXPECT_DOUBLE_EQ(replay_step_cap_ps(kStepCapMeasuredEdges, latch, glitch_point, 1), 0.625);
  EXPECT_DOUBLE_EQ(replay_step_cap_ps(kStepCapFastestRamp, latch, glitch_point, 1), 0.625);

  EXPECT_THROW(replay_step_cap_ps("fastest edge", context, point, 1), InputError);
  EXPECT_THROW(replay_step_cap_ps(kStepCapMeasuredEdges, context, point, 0), InputError);
}

}  // namespace
}  // namespace pl
