#include <gtest/gtest.h>

#include <algorithm>
#include <sstream>
#include <string>
#include <vector>

#include "kit/liberty_header.h"
#include "search/constraint.h"
#include "search/context.h"
#include "search/delay.h"
#include "search/runner.h"
#include "spice/deck.h"
#include "test_support.h"

namespace pl {
namespace {

const std::string kRisingFlop = std::string(PROJECT_ROOT) + "/cells/DFFHQNx1_ASAP7_75t_R.toml";
const std::string kFallingFlop = std::string(PROJECT_ROOT) + "/cells/DFFLQNx2_ASAP7_75t_L.toml";

// The deck line that starts with `start`, or an empty string
std::string deck_line(const std::string& deck, const std::string& start) {
  std::istringstream lines(deck);
  for (std::string line; std::getline(lines, line);)
    if (line.rfind(start, 0) == 0) return line;
  return "";
}

std::string edge_word(bool rising) { return rising ? "rise" : "fall"; }

// Time of the count-th mid-level crossing of the clock in direction `rising`, counted from 1 as
// .meas counts them; a PWL edge from rail to rail crosses the mid level once
double nth_edge(const Stimulus& clock, bool rising, int count) {
  for (const auto& edge : clock.edges)
    if (edge.rising == rising && --count == 0) return edge.t50;
  return -1;
}

// Starts at the level its active edge leaves, then alternates active and opposite edges
void expect_alternating(const Stimulus& clock, bool active_rising, size_t edges, const std::string& what) {
  EXPECT_EQ(clock.start_high, !active_rising) << what;
  ASSERT_EQ(clock.edges.size(), edges) << what;
  for (size_t index = 0; index < clock.edges.size(); ++index) {
    bool active = index % 2 == 0;
    EXPECT_EQ(clock.edges[index].rising, active ? active_rising : !active_rising) << what << " edge " << index;
    if (index > 0) {
      EXPECT_GT(clock.edges[index].t50, clock.edges[index - 1].t50) << what << " edge " << index;
    }
  }
}

class FallingEdge : public FolderTest {
 protected:
  // Every point that the tool plans for one cell, checked against the cell's own storage edge
  void check_cell(const std::string& cell_toml, bool expect_falling) {
    kit_environment();
    CellContext context = load_cell_context(cell_toml);
    const auto& cell = context.cell;
    ASSERT_EQ(cell.storage_clock.falling, expect_falling) << cell.name;
    bool active_rising = !expect_falling;
    const std::string clock_pin = cell.storage_clock.pin;
    const std::string active = edge_word(active_rising);

    // Constraint runs: store edge, opposite edge, test edge
    Runner runner(context.setup, context.thresholds, file(cell.name + ".sqlite"));
    int constraint_groups = 0;
    for (const auto& group : cell.groups()) {
      if (group.rfind("setup_", 0) != 0 && group.rfind("hold_", 0) != 0) continue;
      ++constraint_groups;
      ConstraintSearch search(context, runner, parse_constraint_group(cell, group));
      EXPECT_EQ(search.table().clock_rising(), active_rising) << group;
      double period = search.initial_period(5, 5);
      ConstraintPoint point = search.point(5, 5, period / 8, period);
      std::string what = cell.name + " " + group;

      ASSERT_EQ(point.spec.inputs.count(clock_pin), 1u) << what;
      const Stimulus& clock = point.spec.inputs.at(clock_pin);
      expect_alternating(clock, active_rising, 3, what);
      EXPECT_DOUBLE_EQ(clock.edges.back().t50, point.test_edge_ps) << what;
      EXPECT_DOUBLE_EQ(point.test_edge_ps - clock.edges.front().t50, period) << what;
      EXPECT_DOUBLE_EQ(nth_edge(clock, active_rising, 2), point.test_edge_ps) << what;
      EXPECT_DOUBLE_EQ(point.clock_ramp_ps, clock.edges.back().ramp) << what;

      // The data edge that the offset places lies on the right side of the test edge
      const Stimulus& data = point.spec.inputs.at(search.table().pin);
      double data_edge = data.edges.back().t50;
      double expected = search.table().setup() ? point.test_edge_ps - point.offset_ps
                                               : point.test_edge_ps + point.offset_ps;
      EXPECT_DOUBLE_EQ(data_edge, expected) << what;

      std::string deck = standalone_deck(point.spec);
      std::string t_clk = deck_line(deck, ".meas tran t_clk ");
      EXPECT_EQ(t_clk.rfind(".meas tran t_clk when v(" + clock_pin + ")=", 0), 0u) << what << ": " << t_clk;
      EXPECT_EQ(t_clk.substr(t_clk.rfind(' ') + 1), active + "=2") << what << ": " << t_clk;
      std::string t_out = deck_line(deck, ".meas tran t_out ");
      EXPECT_EQ(t_out.substr(t_out.rfind(' ') + 1), edge_word(point.output_rising) + "=last") << what << ": " << t_out;
    }
    EXPECT_EQ(constraint_groups, 4) << cell.name;

    // Delay run: store edge, then two test edges with an opposite edge between each pair
    const ArcConfig* arc = nullptr;
    for (const auto& candidate : cell.arcs)
      if (candidate.kind == "delay") arc = &candidate;
    ASSERT_NE(arc, nullptr) << cell.name;
    DelayPoint delay = delay_point(context, *arc, context.delay_index_1[1], context.delay_index_2[1]);
    const Stimulus& delay_clock = delay.spec.inputs.at(clock_pin);
    std::string what = cell.name + " delay";
    expect_alternating(delay_clock, active_rising, 5, what);
    double first_test = std::min(delay.rise_edge_ps, delay.fall_edge_ps);
    double second_test = std::max(delay.rise_edge_ps, delay.fall_edge_ps);
    EXPECT_DOUBLE_EQ(nth_edge(delay_clock, active_rising, 2), first_test) << what;
    EXPECT_DOUBLE_EQ(nth_edge(delay_clock, active_rising, 3), second_test) << what;
    EXPECT_DOUBLE_EQ(delay_clock.edges[2].ramp, delay.input_ramp_ps) << what;
    EXPECT_DOUBLE_EQ(delay_clock.edges[4].ramp, delay.input_ramp_ps) << what;

    // The inverted output falls at the first test edge, after D rose
    EXPECT_DOUBLE_EQ(delay.fall_edge_ps, first_test) << what;
    std::string delay_deck = standalone_deck(delay.spec);
    std::string t_clk_a = deck_line(delay_deck, ".meas tran t_clk_a ");
    std::string t_clk_b = deck_line(delay_deck, ".meas tran t_clk_b ");
    EXPECT_EQ(t_clk_a.rfind(".meas tran t_clk_a when v(" + clock_pin + ")=", 0), 0u) << t_clk_a;
    EXPECT_EQ(t_clk_a.substr(t_clk_a.rfind(' ') + 1), active + "=2") << t_clk_a;
    EXPECT_EQ(t_clk_b.substr(t_clk_b.rfind(' ') + 1), active + "=3") << t_clk_b;

    // Capacitance runs: the clock rests where its active edge starts
    int pins = 0;
    for (const auto& pin : cell.pins) {
      if (pin.direction != "input") continue;
      ++pins;
      CapacitancePoint point = capacitance_point(context, pin.name);
      std::string what = cell.name + " capacitance of " + pin.name;
      const Stimulus& clock = point.spec.inputs.at(clock_pin);
      if (pin.clock) {
        expect_alternating(clock, active_rising, 4, what);
      } else {
        EXPECT_EQ(clock.start_high, !active_rising) << what;
        EXPECT_TRUE(clock.edges.empty()) << what;
      }

      // Each window holds exactly one edge of the measured pin, in its own direction
      const Stimulus& measured = point.spec.inputs.at(pin.name);
      ASSERT_EQ(point.spec.charges.size(), 2u) << what;
      for (const auto& window : point.spec.charges) {
        bool rising = window.name == point.rise_window;
        EXPECT_EQ(window.pin, pin.name) << what;
        int inside = 0;
        for (const auto& edge : measured.edges) {
          if (edge.t50 < window.from_ps || edge.t50 > window.to_ps) continue;
          ++inside;
          EXPECT_EQ(edge.rising, rising) << what << " window " << window.name;
        }
        EXPECT_EQ(inside, 1) << what << " window " << window.name;
      }
      EXPECT_FALSE(standalone_deck(point.spec).empty()) << what;
    }
    EXPECT_EQ(pins, 2) << cell.name;
  }
};

TEST_F(FallingEdge, StorageClockedOnNotClockGetsFallingTestEdges) { check_cell(kFallingFlop, true); }

TEST_F(FallingEdge, StorageClockedOnClockGetsRisingTestEdges) { check_cell(kRisingFlop, false); }

// The tool reads cell_rise; the shipped cell_fall table must have the same grid
void expect_shipped_grid(const CellContext& context, const std::string& timing_type, double first_load,
                         double last_load) {
  ASSERT_GE(context.delay_index_2.size(), 2u);
  EXPECT_DOUBLE_EQ(context.delay_index_2.front(), first_load);
  EXPECT_DOUBLE_EQ(context.delay_index_2.back(), last_load);
  KitTable fall = read_kit_table(context.liberty_path, context.cell.name, "QN", "CLK", timing_type, "cell_fall");
  EXPECT_EQ(context.delay_index_1, fall.index_1);
  EXPECT_EQ(context.delay_index_2, fall.index_2);
}

// The x2 flop's loads are twice its template's, so its grid must come from its own tables
TEST_F(FallingEdge, FallingFlopDelayGridIsTheCellsOwn) {
  kit_environment();
  CellContext context = load_cell_context(kFallingFlop);
  expect_shipped_grid(context, "falling_edge", 1.44, 92.16);

  const auto& template_loads = context.header.table_template(context.delay_template).indices.at(1);
  EXPECT_NE(context.delay_index_2, template_loads);
  EXPECT_EQ(context.delay_index_2.size(), template_loads.size());
}

TEST_F(FallingEdge, RisingFlopDelayGridIsTheCellsOwn) {
  kit_environment();
  expect_shipped_grid(load_cell_context(kRisingFlop), "rising_edge", 0.72, 46.08);
}

}  // namespace
}  // namespace pl
