#include <gtest/gtest.h>

#include <string>
#include <utility>
#include <vector>

#include "common/error.h"
#include "kit/liberty_header.h"
#include "search/context.h"
#include "search/delay.h"
#include "test_support.h"

namespace pl {
namespace {

using Levels = std::vector<std::pair<std::string, bool>>;

CellContext scan_flop() {
  kit_environment();
  return load_cell_context(std::string(PROJECT_ROOT) + "/cells/SDFHx1_ASAP7_75t_R.toml");
}

// Each pin of the scan flop is measured in every state of the other data inputs
TEST(CapacitanceStates, EveryStateOfTheOtherDataInputs) {
  CellContext context = scan_flop();
  auto states = capacitance_states(context, "SE");
  ASSERT_EQ(states.size(), 4u);
  EXPECT_EQ(states[0], (Levels{{"D", false}, {"SI", false}}));
  EXPECT_EQ(states[1], (Levels{{"D", true}, {"SI", false}}));
  EXPECT_EQ(states[2], (Levels{{"D", false}, {"SI", true}}));
  EXPECT_EQ(states[3], (Levels{{"D", true}, {"SI", true}}));

  // The clock's run moves CLK and holds D through its data source, so SE and SI are the held pins
  auto clock_states = capacitance_states(context, "CLK");
  ASSERT_EQ(clock_states.size(), 4u);
  EXPECT_EQ(clock_states[3], (Levels{{"SE", true}, {"SI", true}}));
}

TEST(CapacitanceStates, GivenStateIsHeldAndDataPinMoves) {
  CellContext context = scan_flop();
  Levels state = {{"D", false}, {"SI", true}};
  CapacitancePoint point = capacitance_point(context, "SE", &state);
  EXPECT_EQ(point.spec.data_pin, "SE");
  EXPECT_EQ(point.spec.held, state);
  const Stimulus& data = point.spec.inputs.at("SE");
  EXPECT_FALSE(data.start_high);
  ASSERT_EQ(data.edges.size(), 2u);
  EXPECT_TRUE(data.edges[0].rising);
  EXPECT_FALSE(data.edges[1].rising);
}

// A run whose operating point fails starts with its data pin high: the fall comes first, and the
// charge windows follow their edges
TEST(CapacitanceStates, HighStartFallsFirst) {
  CellContext context = scan_flop();
  Levels state = {{"D", true}, {"SE", true}};
  CapacitancePoint low = capacitance_point(context, "SI", &state);
  CapacitancePoint high = capacitance_point(context, "SI", &state, true);
  const Stimulus& data = high.spec.inputs.at("SI");
  EXPECT_TRUE(data.start_high);
  ASSERT_EQ(data.edges.size(), 2u);
  EXPECT_FALSE(data.edges[0].rising);
  EXPECT_TRUE(data.edges[1].rising);
  EXPECT_LT(high.spec.charges[1].from_ps, high.spec.charges[0].from_ps);
  EXPECT_LT(low.spec.charges[0].from_ps, low.spec.charges[1].from_ps);
  EXPECT_DOUBLE_EQ(high.spec.charges[0].from_ps, low.spec.charges[1].from_ps);
}

// Without given levels, the fewest inputs are raised that let the pin reach the next state
TEST(CapacitanceStates, DefaultStateLetsThePinReachTheNextState) {
  CellContext context = scan_flop();
  EXPECT_EQ(capacitance_point(context, "D").spec.held, (Levels{{"SE", false}, {"SI", false}}));
  EXPECT_EQ(capacitance_point(context, "SI").spec.held, (Levels{{"D", false}, {"SE", true}}));
}

// A cell without side pins holds nothing, so its decks are unchanged
TEST(CapacitanceStates, PlainFlopHasOneEmptyState) {
  kit_environment();
  CellContext context = load_cell_context(std::string(PROJECT_ROOT) + "/cells/DFFHQNx1_ASAP7_75t_R.toml");
  auto states = capacitance_states(context, "D");
  ASSERT_EQ(states.size(), 1u);
  EXPECT_TRUE(states[0].empty());
  EXPECT_TRUE(capacitance_point(context, "D").spec.held.empty());
}

// Kit conditions are matched by truth table
TEST(SameCondition, KitSpellingMatchesOurs) {
  EXPECT_TRUE(same_condition("(!SE * SI)", "!SE & SI"));
  EXPECT_TRUE(same_condition("SI * !SE", "!SE & SI"));
  EXPECT_FALSE(same_condition("(!SE * !SI)", "!SE & SI"));
  EXPECT_FALSE(same_condition("(!SE * SI)", "!SE"));
  EXPECT_FALSE(same_condition("!SE", "(!SE * SI)"));
  EXPECT_THROW(same_condition("(!SE * ", "!SE"), std::invalid_argument);
}

TEST(SameCondition, KitTableOfTheSameWhen) {
  CellContext context = scan_flop();
  KitTable high = read_kit_table(context.liberty_path, context.cell.name, "D", "CLK", "setup_rising",
                                 "fall_constraint", "!SE & SI");
  KitTable low = read_kit_table(context.liberty_path, context.cell.name, "D", "CLK", "setup_rising",
                                "fall_constraint", "!SE & !SI");
  KitTable plain = read_kit_table(context.liberty_path, context.cell.name, "D", "CLK", "setup_rising",
                                  "fall_constraint");
  ASSERT_FALSE(high.values.empty());
  ASSERT_FALSE(low.values.empty());
  ASSERT_FALSE(plain.values.empty());
  // At 5/5 ps the kit gives 17.73 ps with SI high and 10.31 ps with SI low
  EXPECT_NEAR(high.values[0][0], 17.73, 0.01);
  EXPECT_NEAR(low.values[0][0], 10.31, 0.01);
  EXPECT_THROW(read_kit_table(context.liberty_path, context.cell.name, "D", "CLK", "setup_rising",
                              "fall_constraint", "SE & SI"),
               InputError);
}

}  // namespace
}  // namespace pl
