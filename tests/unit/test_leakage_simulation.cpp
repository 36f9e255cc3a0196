#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <string>

#include "check/replay.h"
#include "leakage/leakage.h"
#include "test_support.h"

namespace pl {
namespace {

class LeakageSimulation : public FolderTest {
 protected:
  void SetUp() override {
    kit_environment();
    FolderTest::SetUp();
  }

  void record(const std::string& name, double value) {
    RecordProperty(name, std::to_string(value));
    std::printf("  %s: %.4f\n", name.c_str(), value);
  }

  // One state measured by the tool, then its two standalone decks in batch ngspice: the storing
  // transient must end on the when's rail, and the operating point must give the same figure
  void agrees_with_batch(const std::string& cell, const std::string& when) {
    CellContext context = load_cell_context(std::string(PROJECT_ROOT) + "/cells/" + cell + ".toml");
    double unit = header_leakage_unit_watts(context.header);
    LeakageState state = parse_leakage_state(context.cell, when, "case:1");
    LeakageRunner runner(context, {file("runs.sqlite"), "", ""});
    LeakageEntry entry = measure_leakage_state(context, runner, state, unit);
    ASSERT_TRUE(entry.row.has_value) << entry.row.status;
    EXPECT_EQ(entry.row.runs, 1);
    EXPECT_EQ(entry.row.cache_hits, 0);
    record(cell + " tool", entry.row.value);

    Measures stored = run_batch(entry.store_deck, file("batch"), "store");
    ASSERT_EQ(stored.count("out_final"), 1u) << "see " << file("batch/store.out");
    double vdd = context.setup.vdd;
    if (state.output_high) {
      EXPECT_GE(stored.at("out_final"), vdd * (1 - kLeakageRailShare));
    } else {
      EXPECT_LE(stored.at("out_final"), vdd * kLeakageRailShare);
    }

    Measures held = run_batch(entry.hold_deck, file("batch"), "hold");
    ASSERT_EQ(held.count("supply_start"), 1u) << "see " << file("batch/hold.out");
    double batch = leakage_in_unit(-held.at("supply_start"), vdd, unit);
    record(cell + " batch", batch);
    EXPECT_NEAR(batch / entry.row.value, 1, 0.02);

    // The same state again comes from the cache
    LeakageEntry again = measure_leakage_state(context, runner, state, unit);
    EXPECT_EQ(again.row.cache_hits, 1);
    EXPECT_EQ(again.row.value, entry.row.value);
  }
};


// A state measured afresh from an empty cache
LedgerRow measure_state(const std::string& folder, const std::string& cell, const std::string& when) {
  CellContext context = load_cell_context(std::string(PROJECT_ROOT) + "/cells/" + cell + ".toml");
  LeakageRunner runner(context, {folder + "/runs.sqlite", "", ""});
  LeakageState state = parse_leakage_state(context.cell, when, "case:1");
  return measure_leakage_state(context, runner, state, header_leakage_unit_watts(context.header)).row;
}

TEST_F(LeakageSimulation, FlopStateAgreesWithBatchNgspice) {
  agrees_with_batch("DFFHQNx1_ASAP7_75t_R", "(CLK * D * !QN)");
}

TEST_F(LeakageSimulation, FallingEdgeFlopStateAgreesWithBatchNgspice) {
  agrees_with_batch("DFFLQNx2_ASAP7_75t_L", "(CLK * D * QN)");
}

TEST_F(LeakageSimulation, LatchStateAgreesWithBatchNgspice) {
  agrees_with_batch("DHLx1_ASAP7_75t_SL", "(!CLK * D * !Q)");
}

TEST_F(LeakageSimulation, ScanFlopStateAgreesWithBatchNgspice) {
  agrees_with_batch("SDFHx1_ASAP7_75t_R", "(!CLK * !D * SE * SI * QN)");
}

// ngspice meets a singular matrix at a thermal node of this state's first Newton attempt and finds
// the point by gmin stepping, in the session and in batch alike
TEST_F(LeakageSimulation, ScanFlopStateFoundByGminSteppingAgreesWithBatchNgspice) {
  agrees_with_batch("SDFHx1_ASAP7_75t_R", "(CLK * D * !SE * !SI * !QN)");
}

// The two states of CLK and D high differ only in the stored value. Each one's transient judged
// against the other's operating point has landed in the other stored value, in either order.
TEST_F(LeakageSimulation, OperatingPointOfTheOtherStoredValueIsAnError) {
  CellContext context = kit_flop_context();
  LeakageRunner runner(context, {file("runs.sqlite"), "", ""});
  LeakageState low = parse_leakage_state(context.cell, "(CLK * D * !QN)", "case:1");
  LeakageState high = parse_leakage_state(context.cell, "(CLK * D * QN)", "case:2");
  LeakageRun low_run = runner.run(low);
  LeakageRun high_run = runner.run(high);
  ASSERT_FALSE(low_run.error) << low_run.reason;
  ASSERT_FALSE(high_run.error) << high_run.reason;
  double vdd = context.setup.vdd;
  std::vector<std::string> gates = output_stage_gates(context.netlist, "QN");
  ASSERT_TRUE(judge_leakage(low_run.stored, low_run.held, "QN", false, vdd, gates).ok);
  ASSERT_TRUE(judge_leakage(high_run.stored, high_run.held, "QN", true, vdd, gates).ok);

  for (const auto& [judgement, output] :
       {std::pair{judge_leakage(low_run.stored, high_run.held, "QN", false, vdd, gates), "QN at 0.700 V"},
        std::pair{judge_leakage(high_run.stored, low_run.held, "QN", true, vdd, gates), "QN at 0.000 V"}}) {
    EXPECT_FALSE(judgement.ok);
    EXPECT_NE(judgement.reason.find("the operating point landed in the other stored value"), std::string::npos)
        << judgement.reason;
    EXPECT_NE(judgement.reason.find(output), std::string::npos) << judgement.reason;
  }
}

// A latch open with Q unlike D is no state it can hold: an error with its reason and no run
TEST_F(LeakageSimulation, OpenLatchWithQUnlikeDIsAnErrorWithoutRuns) {
  CellContext context = load_cell_context(std::string(PROJECT_ROOT) + "/cells/DHLx1_ASAP7_75t_SL.toml");
  LeakageRunner runner(context, {file("runs.sqlite"), "", ""});
  LeakageState state = parse_leakage_state(context.cell, "(CLK * D * !Q)", "case:1");
  LeakageEntry entry = measure_leakage_state(context, runner, state, 1e-12);
  EXPECT_FALSE(entry.row.has_value);
  EXPECT_EQ(entry.row.status, "error: the latch is open with CLK high, so Q follows D and cannot be low as the when names");
  EXPECT_EQ(entry.row.runs, 0);
  EXPECT_EQ(entry.store_deck, "");
}

// The stack node between two transistors that are off (n_m2_d, one net of six nodes) ends the
// storing transient at 0.682 V and solves at 0.026 V, while QN and the storage loop keep their
// levels. The node relaxes with a time constant of microseconds (0.653 V after a 100 ns hold), so
// no short transient leaves it where the operating point puts it. Only the storage node (the
// output stage's gates) is judged, so the state has its value.
TEST_F(LeakageSimulation, FlopStackNodeLeftOnARailIsNotTheOtherStoredValue) {
  LedgerRow row = measure_state(folder_.string(), "DFFHQNx1_ASAP7_75t_R", "(CLK * !D * QN)");
  EXPECT_TRUE(row.has_value) << row.status;
}

// The same net of the falling-edge flop, from 0.688 V to 0.026 V
TEST_F(LeakageSimulation, FallingEdgeFlopStackNodeLeftOnARailIsNotTheOtherStoredValue) {
  LedgerRow row = measure_state(folder_.string(), "DFFLQNx2_ASAP7_75t_L", "(!CLK * !D * QN)");
  EXPECT_TRUE(row.has_value) << row.status;
}

// The open latch: its stack node n_m12_d (one net of eight nodes) ends the transient at -0.027 V
// and solves at 0.670 V, while Q stays high
TEST_F(LeakageSimulation, OpenLatchNodeLeftOnARailIsNotTheOtherStoredValue) {
  LedgerRow row = measure_state(folder_.string(), "DHLx1_ASAP7_75t_SL", "(CLK * D * Q)");
  EXPECT_TRUE(row.has_value) << row.status;
}

}  // namespace
}  // namespace pl
