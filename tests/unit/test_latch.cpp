#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <string>

#include "check/replay.h"
#include "kit/liberty_header.h"
#include "measure/waveform.h"
#include "search/context.h"
#include "search/delay.h"
#include "search/runner.h"
#include "spice/deck.h"
#include "test_support.h"

namespace pl {
namespace {

const std::string kLatch = std::string(PROJECT_ROOT) + "/cells/DHLx1_ASAP7_75t_SL.toml";

const ArcConfig& arc_from(const CellContext& context, const std::string& related_pin) {
  for (const auto& arc : context.cell.arcs)
    if (arc.kind == "delay" && arc.related_pin == related_pin) return arc;
  throw std::logic_error("no delay arc from " + related_pin);
}

std::string deck_line(const std::string& deck, const std::string& start) {
  std::size_t at = deck.find("\n" + start);
  if (at == std::string::npos) return "";
  return deck.substr(at + 1, deck.find('\n', at + 1) - at - 1);
}

// The kit latch, loaded once
class Latch : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    kit_environment();
    context_ = new CellContext(load_cell_context(kLatch));
  }
  static void TearDownTestSuite() {
    delete context_;
    context_ = nullptr;
  }

  static CellContext* context_;
};
CellContext* Latch::context_ = nullptr;

// Grids

TEST_F(Latch, BothDelayArcsShareTheShippedGrid) {
  const CellContext& context = *context_;
  EXPECT_EQ(context.delay_index_1, (std::vector<double>{5, 10, 20, 40, 80, 160, 320}));
  EXPECT_EQ(context.delay_index_2, (std::vector<double>{0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08}));
  for (const char* table : {"cell_rise", "cell_fall"}) {
    KitTable data = read_kit_table(context.liberty_path, context.cell.name, "Q", "D", "combinational", table);
    EXPECT_EQ(data.index_1, context.delay_index_1) << table;
    EXPECT_EQ(data.index_2, context.delay_index_2) << table;
  }
  EXPECT_EQ(context.constraint_index_1.size(), 7u);
}

// Stimulus of the D-to-Q testbench

TEST_F(Latch, TransparentPointHoldsTheLatchOpen) {
  const CellContext& context = *context_;
  DelayPoint point = delay_point(context, arc_from(context, "D"), 20, 2.88);
  EXPECT_EQ(point.spec.kind, "transparent");
  EXPECT_EQ(point.input_pin, "D");
  EXPECT_EQ(point.spec.output, "Q");
  EXPECT_DOUBLE_EQ(point.input_ramp_ps, context.ramp(20));

  // CLK rises once with the fastest ramp, before D moves
  const Stimulus& clock = point.spec.inputs.at("CLK");
  EXPECT_FALSE(clock.start_high);
  ASSERT_EQ(clock.edges.size(), 1u);
  EXPECT_TRUE(clock.edges[0].rising);
  EXPECT_DOUBLE_EQ(clock.edges[0].ramp, context.fastest_ramp());

  // D rises, then falls, with the slew's ramp; Q follows each edge
  const Stimulus& data = point.spec.inputs.at("D");
  EXPECT_FALSE(data.start_high);
  ASSERT_EQ(data.edges.size(), 2u);
  EXPECT_TRUE(data.edges[0].rising);
  EXPECT_FALSE(data.edges[1].rising);
  EXPECT_GT(data.edges[0].t50 - data.edges[0].ramp / 2, clock.edges[0].t50 + clock.edges[0].ramp / 2);
  for (const Edge& edge : data.edges) EXPECT_DOUBLE_EQ(edge.ramp, context.ramp(20));
  EXPECT_DOUBLE_EQ(point.rise_edge_ps, data.edges[0].t50);
  EXPECT_DOUBLE_EQ(point.fall_edge_ps, data.edges[1].t50);
  EXPECT_TRUE(point.rise_input_rising);
  EXPECT_FALSE(point.fall_input_rising);
  EXPECT_GT(point.spec.stop_ps, data.edges[1].t50);

  std::string deck = standalone_deck(point.spec);
  EXPECT_EQ(deck_line(deck, ".meas tran t_in_a "), ".meas tran t_in_a when v(D)=0.35 rise=1");
  EXPECT_EQ(deck_line(deck, ".meas tran t_in_b "), ".meas tran t_in_b when v(D)=0.35 fall=1");
  EXPECT_EQ(deck_line(deck, ".meas tran t_out_a "), ".meas tran t_out_a when v(Q)=0.35 rise=last");
  EXPECT_EQ(deck_line(deck, ".meas tran t_out_b "), ".meas tran t_out_b when v(Q)=0.35 fall=last");
  EXPECT_EQ(deck_line(deck, ".meas tran delay_a "), ".meas tran delay_a param='t_out_a-t_in_a'");
  EXPECT_NE(deck.find("\nvclk clk 0 pwl(0 0 "), std::string::npos);
}

TEST_F(Latch, NegativeUnateArcSwapsTheOutputEdges) {
  ArcConfig arc = arc_from(*context_, "D");
  arc.timing_sense = "negative_unate";
  DelayPoint point = delay_point(*context_, arc, 5, 0.72);
  const Stimulus& data = point.spec.inputs.at("D");
  EXPECT_DOUBLE_EQ(point.fall_edge_ps, data.edges[0].t50);
  EXPECT_DOUBLE_EQ(point.rise_edge_ps, data.edges[1].t50);
  EXPECT_FALSE(point.rise_input_rising);
  EXPECT_TRUE(point.fall_input_rising);
  EXPECT_NE(standalone_deck(point.spec).find(".meas tran t_out_a when v(Q)=0.35 fall=last"), std::string::npos);

  arc.timing_sense = "non_unate";
  EXPECT_THROW(delay_point(*context_, arc, 5, 0.72), InputError);
}

TEST_F(Latch, ComplementEnableOpensOnAFallingClock) {
  CellContext context = *context_;
  context.cell.enable = "!CLK";
  context.cell.storage_clock.falling = false;
  DelayPoint point = delay_point(context, arc_from(context, "D"), 5, 0.72);
  const Stimulus& clock = point.spec.inputs.at("CLK");
  EXPECT_TRUE(clock.start_high);
  ASSERT_EQ(clock.edges.size(), 1u);
  EXPECT_FALSE(clock.edges[0].rising);
}

TEST_F(Latch, CombinationalArcOfAFlopIsRefused) {
  CellContext context = *context_;
  context.cell.storage = "ff";
  expect_input_error([&] { delay_point(context, arc_from(context, "D"), 5, 0.72); }, "not the data path of a latch");
}

// The CLK-to-Q testbench opens the latch at each test edge, after D moved while it was closed
TEST_F(Latch, ClockPointMovesDWhileClosed) {
  const CellContext& context = *context_;
  DelayPoint point = delay_point(context, arc_from(context, "CLK"), 10, 1.44);
  EXPECT_EQ(point.spec.kind, "delay");
  EXPECT_EQ(point.input_pin, "CLK");
  const Stimulus& clock = point.spec.inputs.at("CLK");
  const Stimulus& data = point.spec.inputs.at("D");
  EXPECT_FALSE(clock.start_high);
  ASSERT_EQ(clock.edges.size(), 5u);
  ASSERT_EQ(data.edges.size(), 2u);
  EXPECT_DOUBLE_EQ(point.rise_edge_ps, clock.edges[2].t50);
  EXPECT_DOUBLE_EQ(point.fall_edge_ps, clock.edges[4].t50);
  EXPECT_TRUE(point.rise_input_rising);
  EXPECT_TRUE(point.fall_input_rising);
  for (int k = 0; k < 2; ++k) {
    const Edge& closing = clock.edges[1 + 2 * k];
    const Edge& opening = clock.edges[2 + 2 * k];
    EXPECT_FALSE(closing.rising);
    EXPECT_TRUE(opening.rising);
    EXPECT_GT(data.edges[k].t50, closing.t50);
    EXPECT_LT(data.edges[k].t50, opening.t50);
  }
}

// The capacitance testbench keeps the latch closed while D moves
TEST_F(Latch, CapacitancePointsRestClosed) {
  CapacitancePoint data = capacitance_point(*context_, "D");
  EXPECT_FALSE(data.spec.inputs.at("CLK").start_high);
  EXPECT_TRUE(data.spec.inputs.at("CLK").edges.empty());
  EXPECT_EQ(data.spec.inputs.at("D").edges.size(), 2u);

  CapacitancePoint clock = capacitance_point(*context_, "CLK");
  const Stimulus& stimulus = clock.spec.inputs.at("CLK");
  EXPECT_FALSE(stimulus.start_high);
  ASSERT_EQ(stimulus.edges.size(), 4u);
  EXPECT_TRUE(stimulus.edges[0].rising);
  EXPECT_TRUE(clock.spec.inputs.at("D").edges.empty());

  // Closed while high with enable "!CLK"
  CellContext context = *context_;
  context.cell.enable = "!CLK";
  context.cell.storage_clock.falling = false;
  EXPECT_TRUE(capacitance_point(context, "D").spec.inputs.at("CLK").start_high);
  EXPECT_FALSE(capacitance_point(context, "CLK").spec.inputs.at("CLK").edges.front().rising);
}

// Judging a D-to-Q run from figures: D at 50% at 300 ps and 700 ps

NodeFigures node(std::vector<Crossing> low, std::vector<Crossing> mid, std::vector<Crossing> high) {
  NodeFigures figures;
  figures.low = std::move(low);
  figures.mid = std::move(mid);
  figures.high = std::move(high);
  figures.final_value = 0;
  figures.maximum = 0.7;
  return figures;
}

RunFigures run_of(const NodeFigures& data, const NodeFigures& output) {
  RunFigures run;
  run.figures = {{"nodes", {{"d", to_json(data)}, {"q", to_json(output)}}},
                 {"charges", nlohmann::json::object()},
                 {"stop_ps", 1000}};
  return run;
}

DelayPoint judged_point() {
  DelayPoint point;
  point.input_pin = "D";
  point.spec.output = "Q";
  point.rise_edge_ps = 300;
  point.fall_edge_ps = 700;
  point.rise_input_rising = true;
  point.fall_input_rising = false;
  point.input_ramp_ps = 10;
  return point;
}

const NodeFigures kData = node({{296, true}, {704, false}}, {{300, true}, {700, false}}, {{304, true}, {696, false}});

TEST_F(Latch, JudgesEachEdgeFromItsOwnInputEdge) {
  // Q rises 15 ps after D rose and falls 17 ps after D fell
  NodeFigures output = node({{310, true}, {722, false}}, {{315, true}, {717, false}}, {{320, true}, {712, false}});
  DelayFigures figures = judge_delay_run(*context_, judged_point(), run_of(kData, output));
  ASSERT_TRUE(figures.ok) << figures.reason;
  double derate = context_->header.number("slew_derate_from_library");
  EXPECT_DOUBLE_EQ(figures.cell_rise, 15);
  EXPECT_DOUBLE_EQ(figures.cell_fall, 17);
  EXPECT_DOUBLE_EQ(figures.rise_transition, 10 / derate);
  EXPECT_DOUBLE_EQ(figures.fall_transition, 10 / derate);
}

TEST_F(Latch, OutputThatDoesNotFollowIsAnError) {
  NodeFigures still = node({}, {}, {});
  DelayFigures figures = judge_delay_run(*context_, judged_point(), run_of(kData, still));
  EXPECT_FALSE(figures.ok);
  EXPECT_EQ(figures.reason, "rising output edge incomplete");

  // Q follows the rise only
  NodeFigures half = node({{310, true}}, {{315, true}}, {{320, true}});
  figures = judge_delay_run(*context_, judged_point(), run_of(kData, half));
  EXPECT_FALSE(figures.ok);
  EXPECT_EQ(figures.reason, "falling output edge incomplete");
}

TEST_F(Latch, SwappedOutputEdgesAreAnError) {
  // Q falls when D rises and rises when D falls: the rise must not be timed from the rising D
  NodeFigures inverted = node({{322, false}, {710, true}}, {{317, false}, {715, true}}, {{312, false}, {720, true}});
  DelayFigures figures = judge_delay_run(*context_, judged_point(), run_of(kData, inverted));
  EXPECT_FALSE(figures.ok);
  EXPECT_EQ(figures.reason, "rising output edge incomplete");

  // Just before the next test edge still counts, at it no longer
  NodeFigures late = node({{690, true}, {722, false}}, {{693, true}, {717, false}}, {{694.9, true}, {712, false}});
  EXPECT_TRUE(judge_delay_run(*context_, judged_point(), run_of(kData, late)).ok);
  late.high[0].time_ps = 695;
  EXPECT_FALSE(judge_delay_run(*context_, judged_point(), run_of(kData, late)).ok);
}

// Against batch ngspice running the same standalone decks

class LatchSimulation : public FolderTest {
 protected:
  void SetUp() override {
    kit_environment();
    FolderTest::SetUp();
    context_ = load_cell_context(kLatch);
  }

  // Library figures of one point and the .meas figures of its standalone deck
  void compare_with_batch(const std::string& related_pin, double slew, double load, DelayFigures& library,
                          std::map<std::string, double>& batch) {
    Runner runner(context_.setup, context_.thresholds, file("runs.sqlite"));
    DelayPoint point = delay_point(context_, arc_from(context_, related_pin), slew, load);
    library = judge_delay_run(context_, point, runner.run(point.spec));
    ASSERT_TRUE(library.ok) << library.reason;
    batch = run_batch(standalone_deck(point.spec), file("batch"), "delay_" + related_pin);
    for (const char* name : {"delay_a", "delay_b", "slew_a", "slew_b"})
      ASSERT_EQ(batch.count(name), 1u) << name << ", see " << file("batch/delay_" + related_pin + ".out");

    // Q rises at the first test edge and falls at the second
    double derate = context_.header.number("slew_derate_from_library");
    EXPECT_NEAR(library.cell_rise, batch.at("delay_a") * 1e12, 0.005 * library.cell_rise);
    EXPECT_NEAR(library.cell_fall, batch.at("delay_b") * 1e12, 0.005 * library.cell_fall);
    EXPECT_NEAR(library.rise_transition, batch.at("slew_a") * 1e12 / derate, 0.005 * library.rise_transition);
    EXPECT_NEAR(library.fall_transition, batch.at("slew_b") * 1e12 / derate, 0.005 * library.fall_transition);
    std::printf("  %s to Q at %g ps, %g fF: rise %.3f ps, fall %.3f ps, transitions %.3f ps and %.3f ps\n",
                related_pin.c_str(), slew, load, library.cell_rise, library.cell_fall, library.rise_transition,
                library.fall_transition);
  }

  CellContext context_;
};

TEST_F(LatchSimulation, DataToOutputAgreesWithBatchRun) {
  DelayFigures library;
  std::map<std::string, double> batch;
  compare_with_batch("D", 5, 0.72, library, batch);
  if (HasFatalFailure()) return;
  EXPECT_GT(library.cell_rise, 5);
  EXPECT_LT(library.cell_rise, 40);
  EXPECT_GT(library.cell_fall, 5);
  EXPECT_LT(library.cell_fall, 40);
}

TEST_F(LatchSimulation, ClockToOutputAgreesWithBatchRun) {
  DelayFigures library;
  std::map<std::string, double> batch;
  compare_with_batch("CLK", 5, 0.72, library, batch);
  if (HasFatalFailure()) return;
  EXPECT_GT(library.cell_rise, 5);
  EXPECT_LT(library.cell_rise, 60);
  EXPECT_GT(library.cell_fall, 5);
  EXPECT_LT(library.cell_fall, 60);
}

// Input capacitance with the latch closed: Q holds, and the charge agrees with batch ngspice
TEST_F(LatchSimulation, CapacitanceRunsHoldTheOutput) {
  Runner runner(context_.setup, context_.thresholds, file("runs.sqlite"));
  auto rows = measure_pin_capacitances(context_, runner, "pins");
  ASSERT_EQ(rows.size(), 6u);
  for (const auto& row : rows) {
    ASSERT_EQ(row.status, "ok") << row.pin << " " << row.table;
    EXPECT_GT(row.value, 0.1) << row.pin;
    EXPECT_LT(row.value, 5.0) << row.pin;
    if (row.table == "capacitance") {
      std::printf("  %s capacitance %.4f fF\n", row.pin.c_str(), row.value);
      continue;
    }
    auto point = capacitance_point(context_, row.pin);
    auto figures = run_batch(standalone_deck(point.spec), file(row.pin), "capacitance");
    bool rise = row.table == "rise_capacitance";
    const char* name = rise ? "q_rise" : "q_fall";
    ASSERT_TRUE(figures.count(name)) << row.pin << ": batch deck printed no " << name;
    double batch = (rise ? -figures[name] : figures[name]) / context_.setup.vdd * 1e15;
    EXPECT_NEAR(row.value, batch, 0.01 * batch) << row.pin << " " << row.table;
  }

  // Q stays on one rail through each run
  for (const char* pin : {"CLK", "D"}) {
    auto point = capacitance_point(context_, pin);
    RunFigures run = runner.run(point.spec);
    ASSERT_FALSE(run.error) << run.reason;
    NodeFigures output = run.node("Q");
    double from = std::min(point.spec.charges[0].from_ps, point.spec.charges[1].from_ps);
    EXPECT_LT(first_crossing(output.mid, true, from), 0) << pin;
    EXPECT_LT(first_crossing(output.mid, false, from), 0) << pin;
    EXPECT_TRUE(output.final_value < 0.07 || output.final_value > 0.63) << pin << " " << output.final_value;
  }
}

}  // namespace
}  // namespace pl
