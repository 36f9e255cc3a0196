#include <gtest/gtest.h>

#include <string>

#include "leakage/leakage.h"
#include "../unit/test_support.h"

namespace pl {
namespace {

// A state measured afresh, which must give a value
class LeakageMiss : public FolderTest {
 protected:
  LedgerRow measure(const std::string& cell, const std::string& when) {
    kit_environment();
    CellContext context = load_cell_context(std::string(PROJECT_ROOT) + "/cells/" + cell + ".toml");
    LeakageRunner runner(context, {file("runs.sqlite"), "", ""});
    LeakageState state = parse_leakage_state(context.cell, when, "case:1");
    return measure_leakage_state(context, runner, state, header_leakage_unit_watts(context.header)).row;
  }
};

// The stack node between two transistors that are off (n_m2_d, one net of six nodes) ends the
// storing transient at 0.682 V and solves at 0.026 V, while QN and the storage loop keep their
// levels. The node relaxes with a time constant of microseconds (0.653 V after a 100 ns hold), so
// no short transient leaves it where the operating point puts it, and the rail check reads the
// relaxed node as the other stored value.
TEST_F(LeakageMiss, FlopStackNodeLeftOnARailIsNotTheOtherStoredValue) {
  LedgerRow row = measure("DFFHQNx1_ASAP7_75t_R", "(CLK * !D * QN)");
  EXPECT_TRUE(row.has_value) << row.status;
}

// The same net of the falling-edge flop, from 0.688 V to 0.026 V
TEST_F(LeakageMiss, FallingEdgeFlopStackNodeLeftOnARailIsNotTheOtherStoredValue) {
  LedgerRow row = measure("DFFLQNx2_ASAP7_75t_L", "(!CLK * !D * QN)");
  EXPECT_TRUE(row.has_value) << row.status;
}

// The open latch: its stack node n_m12_d (one net of eight nodes) ends the transient at -0.027 V
// and solves at 0.670 V, while Q stays high
TEST_F(LeakageMiss, OpenLatchNodeLeftOnARailIsNotTheOtherStoredValue) {
  LedgerRow row = measure("DHLx1_ASAP7_75t_SL", "(CLK * D * Q)");
  EXPECT_TRUE(row.has_value) << row.status;
}

// With D and SE high and SI low, ngspice finds no operating point (singular matrix at n_m15_g and
// n_13_12, gmin and source stepping fail) with the nodesets or without them, although the storing
// transient holds the state. The same holds for the three other states of those levels. The op
// finishes with abstol=1e-10 (100 pA, about a third of the figure) given in a second .option line.
TEST_F(LeakageMiss, ScanFlopWithDAndSeHighAndSiLowHasAnOperatingPoint) {
  LedgerRow row = measure("SDFHx1_ASAP7_75t_R", "(CLK * D * SE * !SI * !QN)");
  EXPECT_TRUE(row.has_value) << row.status;
}

}  // namespace
}  // namespace pl
