#include <gtest/gtest.h>

#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "cell/cell_config.h"
#include "measure/waveform.h"
#include "search/constraint.h"
#include "search/runner.h"

namespace pl {
namespace {

constexpr double kVdd = 0.7;
constexpr double kTestEdge = 300;
constexpr double kWindowFrom = 290;

// A latch hold run: the latch closes at 300 ps and Q holds its rail from then on

ConstraintPoint glitch_point(bool holds_high) {
  ConstraintPoint point;
  point.arc_class = ArcClass::Glitch;
  point.test_edge_ps = kTestEdge;
  point.clock_ramp_ps = 10;
  point.data_edge_ps = kTestEdge + 20;
  point.data_ramp_ps = 10;
  point.output_rising = holds_high;
  point.window_from_ps = kWindowFrom;
  point.spec.output = "Q";
  point.spec.data_pin = "D";
  point.spec.saved = {"CLK", "D", "Q"};
  return point;
}

NodeFigures held(std::vector<Crossing> mid, double final_value) {
  NodeFigures figures;
  figures.mid = std::move(mid);
  figures.final_value = final_value;
  return figures;
}

RunFigures glitch_run(std::vector<Crossing> mid, double final_value, double minimum, double maximum) {
  RunFigures run;
  run.figures["nodes"]["q"] = to_json(held(std::move(mid), final_value));
  run.figures["extremes"]["window"] = {minimum, maximum};
  return run;
}

Judgement judge(const ConstraintPoint& point, const RunFigures& run, Criterion criterion, double baseline_v,
                bool checking = false) {
  return judge_constraint_run(point, run, kVdd, Thresholds{10, 50, 90}, criterion, baseline_v, checking);
}

// Checking runs of a glitch arc

TEST(GlitchJudge, CheckingRunThatStaysLowPasses) {
  auto judgement = judge(glitch_point(false), glitch_run({}, 0.001, -0.004, 0.012), Criterion::PushOut, 0, true);
  EXPECT_EQ(judgement.outcome, Outcome::Pass) << judgement.reason;
  EXPECT_NEAR(judgement.glitch_v, 0.012, 1e-12);
}

TEST(GlitchJudge, CheckingRunThatPulsesIsError) {
  // Q leaves its low rail and comes back before the window ends
  auto run = glitch_run({{320, true}, {345, false}}, 0.001, 0, 0.69);
  auto judgement = judge(glitch_point(false), run, Criterion::PushOut, 0, true);
  EXPECT_EQ(judgement.outcome, Outcome::Error);
  EXPECT_NE(judgement.reason.find("transition in a checking run"), std::string::npos) << judgement.reason;
}

TEST(GlitchJudge, CheckingRunThatSwitchesIsError) {
  auto run = glitch_run({{320, true}}, kVdd, 0, kVdd);
  EXPECT_EQ(judge(glitch_point(false), run, Criterion::PassFail, 0, true).outcome, Outcome::Error);
}

TEST(GlitchJudge, CheckingRunGlitchAtFivePercentIsError) {
  // 4.99% of the swing passes, 5.01% is an error
  auto under = judge(glitch_point(true), glitch_run({}, kVdd, kVdd - 0.0499 * kVdd, kVdd), Criterion::PushOut, 0, true);
  EXPECT_EQ(under.outcome, Outcome::Pass) << under.reason;
  auto over = judge(glitch_point(true), glitch_run({}, kVdd, kVdd - 0.0501 * kVdd, kVdd), Criterion::PushOut, 0, true);
  EXPECT_EQ(over.outcome, Outcome::Error);
}

TEST(GlitchJudge, CrossingBeforeTheWindowIsNotAGlitch) {
  // Q followed D to its rail while the latch was open, before the window
  auto run = glitch_run({{150, true}}, 0.0005, 0, 0.01);
  EXPECT_EQ(judge(glitch_point(false), run, Criterion::PushOut, 0, true).outcome, Outcome::Pass);
}

// Push-out: the baseline's glitch plus 5% of the swing

TEST(GlitchJudge, PushOutJustUnderTheLimitPasses) {
  double baseline = 0.010;
  auto run = glitch_run({}, 0, 0, baseline + 0.0499 * kVdd);
  auto judgement = judge(glitch_point(false), run, Criterion::PushOut, baseline);
  EXPECT_EQ(judgement.outcome, Outcome::Pass) << judgement.reason;
}

TEST(GlitchJudge, PushOutJustOverTheLimitFails) {
  double baseline = 0.010;
  auto run = glitch_run({}, 0, 0, baseline + 0.0501 * kVdd);
  auto judgement = judge(glitch_point(false), run, Criterion::PushOut, baseline);
  EXPECT_EQ(judgement.outcome, Outcome::Fail);
  EXPECT_NE(judgement.reason.find("baseline"), std::string::npos) << judgement.reason;
}

TEST(GlitchJudge, PushOutOnTheHighRailMeasuresTheDip) {
  double baseline = 0.005;
  auto under = glitch_run({}, kVdd, kVdd - baseline - 0.0499 * kVdd, kVdd + 0.001);
  EXPECT_EQ(judge(glitch_point(true), under, Criterion::PushOut, baseline).outcome, Outcome::Pass);
  auto over = glitch_run({}, kVdd, kVdd - baseline - 0.0501 * kVdd, kVdd + 0.001);
  EXPECT_EQ(judge(glitch_point(true), over, Criterion::PushOut, baseline).outcome, Outcome::Fail);
}

// Pass-fail: the output stays under 50% of the swing and ends right

TEST(GlitchJudge, PassFailIgnoresAGlitchUnderHalfTheSwing) {
  auto run = glitch_run({}, 0, 0, 0.49 * kVdd);
  EXPECT_EQ(judge(glitch_point(false), run, Criterion::PassFail, 0.01).outcome, Outcome::Pass);
  EXPECT_EQ(judge(glitch_point(false), run, Criterion::PushOut, 0.01).outcome, Outcome::Fail);
}

TEST(GlitchJudge, PassFailFailsAtHalfTheSwing) {
  auto run = glitch_run({{330, true}, {340, false}}, 0, 0, 0.51 * kVdd);
  auto judgement = judge(glitch_point(false), run, Criterion::PassFail, 0.01);
  EXPECT_EQ(judgement.outcome, Outcome::Fail);
  EXPECT_NE(judgement.reason.find("left its rail"), std::string::npos) << judgement.reason;
}

TEST(GlitchJudge, WrongRailFailsUnderBothCriteria) {
  auto run = glitch_run({{330, true}}, kVdd, 0, kVdd);
  for (auto criterion : {Criterion::PassFail, Criterion::PushOut}) {
    auto judgement = judge(glitch_point(false), run, criterion, 0.01);
    EXPECT_EQ(judgement.outcome, Outcome::Fail);
    EXPECT_NE(judgement.reason.find("wrong rail"), std::string::npos) << judgement.reason;
  }
}

TEST(GlitchJudge, BetweenTheRailsIsError) {
  auto run = glitch_run({{330, true}}, 0.35, 0, 0.36);
  EXPECT_EQ(judge(glitch_point(false), run, Criterion::PassFail, 0.01).outcome, Outcome::Error);
}

TEST(GlitchJudge, MissingOrGarbledWindowThrows) {
  auto missing = glitch_run({}, 0, 0, 0.01);
  missing.figures.erase("extremes");
  EXPECT_ANY_THROW(judge(glitch_point(false), missing, Criterion::PushOut, 0.01));
  auto garbled = glitch_run({}, 0, 0, 0.01);
  garbled.figures["extremes"]["window"] = "low";
  EXPECT_ANY_THROW(judge(glitch_point(false), garbled, Criterion::PushOut, 0.01));
}

// The largest excursion from the rail, either way, wins

TEST(GlitchPeak, LargestExcursionInBothOrders) {
  EXPECT_NEAR(glitch_peak({-0.02, 0.10}, 0), 0.10, 1e-12);
  EXPECT_NEAR(glitch_peak({-0.10, 0.02}, 0), 0.10, 1e-12);
  EXPECT_NEAR(glitch_peak({0.60, 0.71}, kVdd), 0.10, 1e-12);
  EXPECT_NEAR(glitch_peak({0.69, 0.80}, kVdd), 0.10, 1e-12);
  EXPECT_EQ(glitch_peak({0.01, 0.02}, 0), 0.02);
}

TEST(WindowExtremes, HighPeakBeforeALowOneAndAfter) {
  std::vector<double> time = {0, 10e-12, 20e-12, 30e-12, 40e-12, 50e-12};
  std::vector<double> high_first = {0, 0.08, 0, -0.03, 0, 0};
  std::vector<double> low_first = {0, -0.03, 0, 0.08, 0, 0};
  for (const auto& values : {high_first, low_first}) {
    auto extremes = window_extremes(time, values, 5, 45);
    EXPECT_NEAR(extremes.maximum, 0.08, 1e-12);
    EXPECT_NEAR(extremes.minimum, -0.03, 1e-12);
    EXPECT_NEAR(glitch_peak(extremes, 0), 0.08, 1e-12);
  }
}

TEST(WindowExtremes, SamplesOutsideTheWindowAreLeftOut) {
  std::vector<double> time = {0, 10e-12, 20e-12, 30e-12, 40e-12};
  std::vector<double> values = {0.5, 0.5, 0.0, 0.02, 0.9};
  auto extremes = window_extremes(time, values, 15, 35);
  // Ends interpolated: 0.25 at 15 ps, 0.46 at 35 ps
  EXPECT_NEAR(extremes.maximum, 0.46, 1e-12);
  EXPECT_NEAR(extremes.minimum, 0.0, 1e-12);
}

TEST(WindowExtremes, WindowOutsideTheRunThrows) {
  std::vector<double> time = {0, 10e-12, 20e-12};
  std::vector<double> values = {0, 0.1, 0};
  EXPECT_THROW(window_extremes(time, values, 5, 25), std::invalid_argument);
  EXPECT_THROW(window_extremes(time, values, 15, 10), std::invalid_argument);
  EXPECT_THROW(window_extremes({0}, {0}, 0, 1), std::invalid_argument);
}

// A latch's closing-edge setup takes its delay from the data edge

ConstraintPoint closing_point() {
  ConstraintPoint point;
  point.arc_class = ArcClass::ClosingEdge;
  point.test_edge_ps = kTestEdge;
  point.clock_ramp_ps = 10;
  point.data_edge_ps = kTestEdge - 100;
  point.data_ramp_ps = 10;
  point.data_rising = true;
  point.output_rising = true;
  point.spec.output = "Q";
  point.spec.data_pin = "D";
  point.spec.saved = {"CLK", "D", "Q"};
  return point;
}

RunFigures closing_run(double data_at, double output_at, double final_value) {
  RunFigures run;
  run.figures["nodes"]["d"] = to_json(held({{data_at, true}}, kVdd));
  std::vector<Crossing> output;
  if (output_at > 0) output.push_back({output_at, true});
  run.figures["nodes"]["q"] = to_json(held(output, final_value));
  return run;
}

TEST(ClosingEdgeJudge, DelayRunsFromTheDataEdge) {
  auto judgement = judge(closing_point(), closing_run(200, 230, kVdd), Criterion::PushOut, 30);
  EXPECT_EQ(judgement.outcome, Outcome::Pass) << judgement.reason;
  EXPECT_NEAR(judgement.delay_ps, 30, 1e-9);
}

TEST(ClosingEdgeJudge, PushOutEitherSideOfTheLimit) {
  EXPECT_EQ(judge(closing_point(), closing_run(200, 231.49, kVdd), Criterion::PushOut, 30).outcome, Outcome::Pass);
  EXPECT_EQ(judge(closing_point(), closing_run(200, 231.51, kVdd), Criterion::PushOut, 30).outcome, Outcome::Fail);
  EXPECT_EQ(judge(closing_point(), closing_run(200, 231.51, kVdd), Criterion::PassFail, 30).outcome, Outcome::Pass);
}

TEST(ClosingEdgeJudge, OutputThatNeverFollowsFailsAndMissingDataEdgeIsError) {
  EXPECT_EQ(judge(closing_point(), closing_run(200, -1, 0), Criterion::PassFail, 30).outcome, Outcome::Fail);
  EXPECT_EQ(judge(closing_point(), closing_run(200, -1, 0), Criterion::PassFail, 30, true).outcome, Outcome::Error);
  EXPECT_EQ(judge(closing_point(), closing_run(150, 230, kVdd), Criterion::PassFail, 30).outcome, Outcome::Error);
}

TEST(Bisection, GlitchArcsEndOnTheOffsetAlone) {
  EXPECT_TRUE(bracket_done(10.0, 9.95, Criterion::PushOut, 0.01, true));
  EXPECT_FALSE(bracket_done(10.0, 9.95, Criterion::PushOut, 0.01, false));
  EXPECT_FALSE(bracket_done(10.0, 9.85, Criterion::PushOut, 0.01, true));
}

TEST(Bisection, PushOutShortOfItsBandIsACliffWhereTheNearerEndDoesNotCapture) {
  EXPECT_EQ(closed_bracket_status(Criterion::PushOut, false, 0.0449, false), "cliff");
  EXPECT_EQ(closed_bracket_status(Criterion::PushOut, false, -0.027, false), "cliff");
  EXPECT_EQ(closed_bracket_status(Criterion::PushOut, false, 0.0451, false), "ok");
  EXPECT_EQ(closed_bracket_status(Criterion::PushOut, false, 0.046, false), "ok");
  EXPECT_EQ(closed_bracket_status(Criterion::PushOut, false, 0.05, true), "ok");
  EXPECT_EQ(closed_bracket_status(Criterion::PassFail, false, -0.027, false), "ok");
  EXPECT_EQ(closed_bracket_status(Criterion::PushOut, true, -0.027, false), "ok");
}

TEST(Bisection, PushOutShortOfItsBandWithACapturingNearerEndIsUnconverged) {
  std::string status = closed_bracket_status(Criterion::PushOut, false, 0.0449, true);
  EXPECT_EQ(status.rfind("unconverged: push-out 4.490%", 0), 0u) << status;
}

TEST(ArcClass, LatchArcsAtTheClosingEdgeOnly) {
  CellConfig latch;
  latch.storage = "latch";
  latch.storage_clock = {"CLK", true};
  EXPECT_EQ(constraint_arc_class(latch, "setup_falling", "CLK"), ArcClass::ClosingEdge);
  EXPECT_EQ(constraint_arc_class(latch, "hold_falling", "CLK"), ArcClass::Glitch);
  EXPECT_EQ(constraint_arc_class(latch, "setup_rising", "CLK"), ArcClass::Edge);
  EXPECT_EQ(constraint_arc_class(latch, "hold_rising", "CLK"), ArcClass::Edge);
  EXPECT_EQ(constraint_arc_class(latch, "setup_falling", "EN"), ArcClass::Edge);

  CellConfig opens_low = latch;
  opens_low.storage_clock = {"CLK", false};
  EXPECT_EQ(constraint_arc_class(opens_low, "setup_rising", "CLK"), ArcClass::ClosingEdge);
  EXPECT_EQ(constraint_arc_class(opens_low, "hold_falling", "CLK"), ArcClass::Edge);

  CellConfig flop = latch;
  flop.storage = "ff";
  EXPECT_EQ(constraint_arc_class(flop, "setup_falling", "CLK"), ArcClass::Edge);
  EXPECT_EQ(constraint_arc_class(flop, "hold_falling", "CLK"), ArcClass::Edge);
}

}  // namespace
}  // namespace pl
