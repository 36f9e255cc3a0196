#include <gtest/gtest.h>

#include "search/context.h"
#include "search/delay.h"

namespace pl {
namespace {

// The capacitance testbench takes the clock's active edge from the storage clock, so a !CLK
// flop without a delay arc still starts its clock high and stores on the falling edge
TEST(CapacitanceEdge, FallingFlopWithoutDelayArcStartsItsClockHigh) {
  CellContext context =
      load_cell_context(std::string(PROJECT_ROOT) + "/tests/cases/cells/falling_flop_no_delay_arc.toml");
  ASSERT_TRUE(context.cell.storage_clock.falling);
  CapacitancePoint point = capacitance_point(context, "CLK");
  const Stimulus& clock = point.spec.inputs.at("CLK");
  EXPECT_TRUE(clock.start_high);
  ASSERT_FALSE(clock.edges.empty());
  EXPECT_FALSE(clock.edges.front().rising);
}

}  // namespace
}  // namespace pl
