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
