#include <gtest/gtest.h>

#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.h"
#include "grid/unseen.h"
#include "measure/interpolate.h"
#include "grid/joint.h"
#include "pulse/commands.h"
#include "search/context.h"
#include "search/pulse.h"
#include "check/replay.h"
#include "synthetic_entry.h"
#include "test_support.h"

using namespace pl;

namespace {

const std::string kCells = std::string(PROJECT_ROOT) + "/cells/";
constexpr double kVdd = 0.7;

std::vector<std::pair<double, double>> corners(const std::string& pwl) {
  std::istringstream in(pwl);
  std::vector<std::pair<double, double>> list;
  std::string time, value;
  while (in >> time >> value) {
    double t = time == "0" ? 0 : std::stod(time.substr(0, time.size() - 1));
    list.push_back({t, std::stod(value)});
  }
  return list;
}

void expect_time_order(const std::vector<std::pair<double, double>>& list) {
  for (std::size_t i = 1; i < list.size(); ++i) EXPECT_GT(list[i].first, list[i - 1].first) << "corner " << i;
}

Stimulus pulse(double width, double ramp) {
  Stimulus stimulus;
  stimulus.edges = {{1000, ramp, true}, {1000 + width, ramp, false}};
  return stimulus;
}

}  // namespace

// A 100 ps pulse at a 320 ps slew has a 400 ps ramp: the ramps meet halfway and peak at
// 0.5 + 100 / 800 = 0.625 of the supply
TEST(PulsePwl, NarrowPulsePeaksWhereTheRampsCross) {
  auto list = corners(pwl_values(pulse(100, 400), kVdd));
  ASSERT_EQ(list.size(), 4u);
  expect_time_order(list);
  EXPECT_DOUBLE_EQ(list[1].first, 800);
  EXPECT_NEAR(list[2].first, 1050, 1e-4);
  EXPECT_NEAR(list[2].second, 0.625 * kVdd, 1e-6);
  EXPECT_DOUBLE_EQ(list[3].first, 1300);
  EXPECT_DOUBLE_EQ(list[3].second, 0);
}

TEST(PulsePwl, JustUnderAndJustOverTheRamp) {
  auto under = corners(pwl_values(pulse(399.9, 400), kVdd));
  ASSERT_EQ(under.size(), 4u);
  expect_time_order(under);
  EXPECT_NEAR(under[2].second, (0.5 + 399.9 / 800) * kVdd, 1e-6);
  EXPECT_LT(under[2].second, kVdd);

  auto over = corners(pwl_values(pulse(400.1, 400), kVdd));
  ASSERT_EQ(over.size(), 5u);
  expect_time_order(over);
  EXPECT_DOUBLE_EQ(over[2].second, kVdd);
  EXPECT_DOUBLE_EQ(over[3].second, kVdd);
  EXPECT_NEAR(over[3].first - over[2].first, 0.1, 1e-4);
}

TEST(PulsePwl, LowPulseDipsToTheMirrorLevel) {
  Stimulus low;
  low.start_high = true;
  low.edges = {{1000, 400, false}, {1100, 400, true}};
  auto list = corners(pwl_values(low, kVdd));
  ASSERT_EQ(list.size(), 4u);
  expect_time_order(list);
  EXPECT_NEAR(list[2].second, (1 - 0.625) * kVdd, 1e-6);
}

// The capturing edge of each arc class
TEST(PulseArcClass, CapturingEdgeOfEachCell) {
  CellConfig rising = read_cell_config(kCells + "DFFHQNx1_ASAP7_75t_R.toml");
  CellConfig falling = read_cell_config(kCells + "DFFLQNx2_ASAP7_75t_L.toml");
  CellConfig latch = read_cell_config(kCells + "DHLx1_ASAP7_75t_SL.toml");
  EXPECT_TRUE(first_edge_captures(rising, true));
  EXPECT_FALSE(first_edge_captures(rising, false));
  EXPECT_FALSE(first_edge_captures(falling, true));
  EXPECT_TRUE(first_edge_captures(falling, false));
  EXPECT_TRUE(first_edge_captures(latch, true));
}

namespace {

struct PointCase {
  std::string cell, group;
  bool capture_rising;
  std::vector<std::pair<std::string, bool>> held;
};

}  // namespace

class PulseKit : public FolderTest {
 protected:
  void SetUp() override {
    kit_environment();
    FolderTest::SetUp();
  }
};

// In both side states the data pin holds the opposite level through the store, the output must
// move to the state's next state, and the capturing edge is the second of its sense
TEST_F(PulseKit, StoresTheOppositeValueAndChecksTheCapturingEdge) {
  const std::vector<PointCase> cases = {
      {"DFFHQNx1_ASAP7_75t_R", "min_pulse_width.CLK.high", true, {}},
      {"DFFHQNx1_ASAP7_75t_R", "min_pulse_width.CLK.low", true, {}},
      {"DFFLQNx2_ASAP7_75t_L", "min_pulse_width.CLK.high", false, {}},
      {"DFFLQNx2_ASAP7_75t_L", "min_pulse_width.CLK.low", false, {}},
      {"DHLx1_ASAP7_75t_SL", "min_pulse_width.CLK.high", true, {}},
      {"SDFHx1_ASAP7_75t_R", "min_pulse_width.CLK.low", true, {{"SE", false}, {"SI", true}}},
  };
  for (const auto& item : cases) {
    SCOPED_TRACE(item.cell + " " + item.group);
    CellContext context = load_cell_context(kCells + item.cell + ".toml");
    Runner runner(context.setup, context.thresholds, kPrivateCache);
    for (const PulseTable& table : pulse_tables(context.cell, item.group)) {
      SCOPED_TRACE(table.when());
      PulseSearch search(context, runner, table);
      PulsePoint point = search.point(20, 30, 400);
      bool level = table.side.level("D");
      const Stimulus& data = point.spec.inputs.at("D");
      EXPECT_EQ(data.start_high, !level);
      ASSERT_EQ(data.edges.size(), 1u);
      EXPECT_EQ(data.edges[0].rising, level);
      EXPECT_LT(data.edges[0].t50, point.first_edge_ps);

      std::map<std::string, bool> now(table.side.levels.begin(), table.side.levels.end());
      std::map<std::string, bool> before = now;
      before["D"] = !level;
      EXPECT_NE(context.cell.next_state_level(now), context.cell.next_state_level(before));
      EXPECT_EQ(point.output_rising, context.cell.next_state_level(now));

      EXPECT_EQ(point.capture_rising, item.capture_rising);
      EXPECT_EQ(point.spec.fields.at("clock_edge"), item.capture_rising ? "rise" : "fall");
      int same_sense = 0;
      const Stimulus& clock = point.spec.inputs.at("CLK");
      for (const Edge& edge : clock.edges) {
        if (edge.rising != item.capture_rising) continue;
        ++same_sense;
        if (same_sense == 2) EXPECT_DOUBLE_EQ(edge.t50, point.capture_edge_ps);
      }
      EXPECT_EQ(same_sense, 2);
      EXPECT_DOUBLE_EQ(clock.edges.back().t50 - point.first_edge_ps, 30);
      EXPECT_EQ(point.spec.held, item.held);
    }
  }
}

// A side state that a cell does not list is refused
TEST(PulsePoint, UnknownGroupOrStateRefused) {
  CellConfig latch = read_cell_config(kCells + "DHLx1_ASAP7_75t_SL.toml");
  EXPECT_THROW(pulse_tables(latch, "min_pulse_width.CLK.low"), InputError);
  EXPECT_THROW(pulse_table(latch, "min_pulse_width.CLK.high", "D & Q"), InputError);
  EXPECT_NO_THROW(pulse_table(latch, "min_pulse_width.CLK.high", "!D"));
}

namespace {

NodeFigures node(std::vector<Crossing> mid, double final_value) {
  NodeFigures figures;
  figures.mid = std::move(mid);
  figures.final_value = final_value;
  return figures;
}

// A falling QN 40 ps after a clock edge at 1000 ps, ending at final_value
PulsePoint falling_output_point() {
  PulsePoint point;
  point.spec.output = "QN";
  point.spec.clock_pin = "CLK";
  point.capture_edge_ps = 1000;
  point.capture_rising = true;
  point.clock_ramp_ps = 6.25;
  point.output_rising = false;
  return point;
}

RunFigures run_with(double output_time, double final_value) {
  RunFigures run;
  run.figures = {{"nodes",
                  {{"clk", to_json(node({{200, true}, {600, false}, {1000, true}, {1036, false}}, 0))},
                   {"qn", to_json(node({{output_time, false}}, final_value))}}}};
  return run;
}

}  // namespace

TEST(PulseJudge, CaptureIsTheLevelAtTheEndOfTheWindow) {
  PulsePoint point = falling_output_point();
  // QN crossed 50% and came back: not captured
  Judgement back = judge_pulse_run(point, run_with(1047.9, 0.7), kVdd, {}, Criterion::PassFail, 40, false);
  EXPECT_EQ(back.outcome, Outcome::Fail);
  EXPECT_FALSE(back.captured);
  // Just inside and just outside 10% of the new rail
  EXPECT_EQ(judge_pulse_run(point, run_with(1040, 0.069), kVdd, {}, Criterion::PassFail, 40, false).outcome,
            Outcome::Pass);
  EXPECT_EQ(judge_pulse_run(point, run_with(1040, 0.071), kVdd, {}, Criterion::PassFail, 40, false).outcome,
            Outcome::Fail);
  // A run that must capture and does not is an error
  EXPECT_EQ(judge_pulse_run(point, run_with(1047.9, 0.7), kVdd, {}, Criterion::PassFail, 40, true).outcome,
            Outcome::Error);
}

TEST(PulseJudge, PushOutFromTheCapturingEdge) {
  PulsePoint point = falling_output_point();
  Judgement under = judge_pulse_run(point, run_with(1000 + 41.9, 0), kVdd, {}, Criterion::PushOut, 40, false);
  EXPECT_EQ(under.outcome, Outcome::Pass);
  EXPECT_NEAR(under.delay_ps, 41.9, 1e-9);
  Judgement over = judge_pulse_run(point, run_with(1000 + 42.1, 0), kVdd, {}, Criterion::PushOut, 40, false);
  EXPECT_EQ(over.outcome, Outcome::Fail);
  EXPECT_TRUE(over.captured);
  EXPECT_EQ(judge_pulse_run(point, run_with(1000 + 42.1, 0), kVdd, {}, Criterion::PassFail, 40, false).outcome,
            Outcome::Pass);
  RunFigures failed;
  failed.error = true;
  failed.reason = "timestep too small";
  EXPECT_EQ(judge_pulse_run(point, failed, kVdd, {}, Criterion::PushOut, 40, false).outcome, Outcome::Error);
}

namespace {

// A pulse whose width is the offset: it captures from limit upward, and the narrowest width
// that the search may try is the far side
class SyntheticPulse : public SyntheticEntry {
 public:
  SyntheticPulse(ResponseCurve curve, std::vector<double>* widths)
      : SyntheticEntry([curve, widths](double width, int divisor) {
          widths->push_back(width);
          return curve(width, divisor);
        }) {}
  double far_offset_ps(double) const override { return kNarrowestPulsePs; }
};

}  // namespace

TEST(PulseSearchSynthetic, FindsTheLimitAndNeverGoesBelowTheNarrowestPulse) {
  std::vector<double> widths;
  SyntheticPulse probe([](double width, int) { return CellResponse{width >= 30, 0}; }, &widths);
  EntryResult result = measure_entry(probe, ArcClass::Edge, Criterion::PassFail, std::nullopt);
  ASSERT_TRUE(result.ok) << result.status;
  EXPECT_NEAR(result.value_ps, 30, 0.1);
  EXPECT_GE(result.value_ps, 30);
  for (double width : widths) EXPECT_GE(width, kNarrowestPulsePs);
  EXPECT_NE(std::find(widths.begin(), widths.end(), kNarrowestPulsePs), widths.end());
}

// A pulse that the cell cannot take at any width has no limit: an error entry with no value
TEST(PulseSearchSynthetic, PulseThatFailsAtEveryWidthIsAnError) {
  std::vector<double> widths;
  SyntheticPulse probe([](double, int) { return CellResponse{false, 0}; }, &widths);
  EntryResult result = measure_entry(probe, ArcClass::Edge, Criterion::PassFail, std::nullopt);
  EXPECT_FALSE(result.ok);
  EXPECT_EQ(result.status.rfind("error: ", 0), 0u) << result.status;
  EXPECT_EQ(result.value_ps, 0);
}

// And one that the cell takes down to the narrowest pulse has none either
TEST(PulseSearchSynthetic, PulseThatPassesAtEveryWidthIsAnError) {
  std::vector<double> widths;
  SyntheticPulse probe([](double, int) { return CellResponse{true, 0}; }, &widths);
  EntryResult result = measure_entry(probe, ArcClass::Edge, Criterion::PassFail, std::nullopt);
  EXPECT_FALSE(result.ok);
  EXPECT_EQ(result.status.rfind("error: ", 0), 0u) << result.status;
}

// One-axis interpolation off the grid and in the last interval, on a table whose values all differ
TEST(PulseInterpolation, OffTheGridAndInTheLastInterval) {
  const std::vector<double> slews = {5, 10, 20, 40};
  const std::vector<double> widths = {35, 31, 42, 60};
  EXPECT_NEAR(linear(slews, widths, 7.5), 33, 1e-12);
  EXPECT_NEAR(linear(slews, widths, 30), 51, 1e-12);
  EXPECT_NEAR(linear(slews, widths, 40), 60, 1e-12);

  // The same table lifted to two axes, as the unseen points and refinement read it
  std::vector<LedgerRow> rows;
  for (std::size_t i = 0; i < slews.size(); ++i) {
    LedgerRow row;
    row.group = "min_pulse_width.CLK.high";
    row.pin = row.related_pin = "CLK";
    row.timing_type = "min_pulse_width";
    row.table = "rise_constraint";
    row.index_1 = slews[i];
    row.has_value = true;
    row.value = widths[i];
    row.status = "ok";
    rows.push_back(row);
  }
  UnseenTable table = table_from_rows(lift_one_axis(rows), "min_pulse_width.CLK.high", "rise_constraint");
  EXPECT_NEAR(interpolate_unseen(table, 7.5, 1), 33, 1e-12);
  EXPECT_NEAR(interpolate_unseen(table, 30, 2), 51, 1e-12);
  EXPECT_NEAR(interpolate_unseen(table, 26.6667, 0), 42 + 18 * 6.6667 / 20, 1e-9);

  rows[1].index_2 = 1;
  EXPECT_THROW(lift_one_axis(rows), InputError);
}

// DFFHQNx1's high pulse with D=1 at 5 ps: at 36 ps QN crosses 50% near 47.9 ps, dips and returns
// to its old rail. The session and batch ngspice both judge it a failure by the output's level at
// the end of the window, and at 40 ps both capture with the same CLK-to-QN delay.
TEST_F(PulseKit, OneEntryAgainstBatchNgspice) {
  CellContext context = load_cell_context(kCells + "DFFHQNx1_ASAP7_75t_R.toml");
  Runner runner(context.setup, context.thresholds, file("cache.sqlite"));
  PulseSearch search(context, runner, pulse_table(context.cell, "min_pulse_width.CLK.high", "D"));
  double period = search.initial_period(5);
  for (double width : {36.0, 40.0}) {
    SCOPED_TRACE(width);
    PulsePoint point = search.point(5, width, period);
    Judgement session = search.judge_at(5, width, period, 1, Criterion::PassFail, 0, false);
    Measures batch = run_batch(standalone_deck(point.spec), file("batch"), "w" + std::to_string(int(width)));
    DeckJudgement deck = judge_replay_deck(ArcClass::Edge, batch, point.output_rising, context.setup.vdd,
                                           context.thresholds, 0, false, true);
    EXPECT_EQ(session.outcome, width < 38 ? Outcome::Fail : Outcome::Pass) << session.reason;
    EXPECT_EQ(deck.outcome, session.outcome) << deck.reason;
    ASSERT_EQ(batch.count("t_out"), 1u);
    ASSERT_EQ(batch.count("t_clk"), 1u);
    EXPECT_NEAR(batch.at("t_clk") * 1e12, point.capture_edge_ps, 0.5);
    if (session.outcome == Outcome::Pass) EXPECT_NEAR(deck.figure, session.delay_ps, 0.1);
    else EXPECT_NEAR((batch.at("t_out") - batch.at("t_clk")) * 1e12, 47.9, 0.5);
  }
}
