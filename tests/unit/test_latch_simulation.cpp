#include <gtest/gtest.h>

#include <chrono>
#include <cstdio>
#include <optional>
#include <string>

#include "check/replay.h"
#include "ledger/ledger.h"
#include "search/constraint.h"
#include "search/context.h"
#include "search/runner.h"
#include "spice/deck.h"
#include "test_support.h"

namespace pl {
namespace {

// One latch hold entry measured through the session and replayed as standalone decks in batch ngspice

class LatchHoldSimulation : public FolderTest {
 protected:
  void SetUp() override {
    FolderTest::SetUp();
    kit_environment();
    context_ = load_cell_context(std::string(PROJECT_ROOT) + "/cells/DHLx1_ASAP7_75t_SL.toml");
  }

  void record_figure(const char* name, double value) {
    RecordProperty(name, std::to_string(value));
    std::printf("  %s: %.4f\n", name, value);
  }

  CellContext context_;
};

TEST_F(LatchHoldSimulation, HoldEntryAgreesWithBatchRuns) {
  auto start = std::chrono::steady_clock::now();
  Runner runner(context_.setup, context_.thresholds, file("runs.sqlite"));
  ConstraintTable table = parse_constraint_group(context_.cell, "hold_falling.D.rise");
  ASSERT_EQ(table.arc_class, ArcClass::Glitch);
  ConstraintSearch search(context_, runner, table);
  EntryResult result = search.measure(5, 5, Criterion::PushOut, std::nullopt);
  ASSERT_TRUE(result.ok) << result.status;
  record_figure("session_value_ps", result.value_ps);
  record_figure("session_baseline_glitch_mv", result.baseline_glitch_v * 1000);

  double vdd = context_.setup.vdd;
  double period = result.period_ps;
  auto session = [&](double offset) {
    ConstraintPoint point = search.point(5, 5, offset, period);
    return judge_constraint_run(point, runner.run(point.spec), vdd, context_.thresholds, Criterion::PushOut,
                                result.baseline_glitch_v, false);
  };
  auto batch = [&](double offset, const std::string& name) {
    return run_batch(standalone_deck(search.point(5, 5, offset, period).spec), file("batch"), name);
  };

  // D rises back after the closing edge, so Q holds the low rail
  bool output_rising = search.point(5, 5, result.value_ps, period).output_rising;
  EXPECT_FALSE(output_rising);

  auto baseline = judge_replay_deck(ArcClass::Glitch, batch(period / 4, "baseline"), output_rising, vdd,
                                    context_.thresholds, 0, true);
  ASSERT_EQ(baseline.outcome, Outcome::Pass) << baseline.reason << " (see " << file("batch/baseline.out") << ")";
  record_figure("batch_baseline_glitch_mv", baseline.figure * 1000);
  EXPECT_NEAR(baseline.figure, result.baseline_glitch_v, 0.02e-3);

  // The written offset passes and 0.5 ps nearer fails, in batch as in the session
  auto written = judge_replay_deck(ArcClass::Glitch, batch(result.value_ps, "written"), output_rising, vdd,
                                   context_.thresholds, baseline.figure, false);
  auto nearer = judge_replay_deck(ArcClass::Glitch, batch(result.value_ps - kConvergenceProbePs, "nearer"),
                                  output_rising, vdd, context_.thresholds, baseline.figure, false);
  EXPECT_EQ(written.outcome, Outcome::Pass) << written.reason << " (see " << file("batch/written.out") << ")";
  EXPECT_EQ(nearer.outcome, Outcome::Fail) << nearer.reason << " (see " << file("batch/nearer.out") << ")";

  Judgement session_written = session(result.value_ps);
  Judgement session_nearer = session(result.value_ps - kConvergenceProbePs);
  EXPECT_EQ(session_written.outcome, Outcome::Pass) << session_written.reason;
  EXPECT_EQ(session_nearer.outcome, Outcome::Fail) << session_nearer.reason;
  record_figure("session_written_glitch_mv", session_written.glitch_v * 1000);
  record_figure("batch_written_glitch_mv", written.figure * 1000);
  record_figure("batch_nearer_glitch_mv", nearer.figure * 1000);
  EXPECT_NEAR(written.figure, session_written.glitch_v, 0.02e-3);
  if (session_nearer.glitch_v >= 0 && nearer.figure >= 0) EXPECT_NEAR(nearer.figure, session_nearer.glitch_v, 0.02e-3);

  std::printf("  seconds: %.1f\n", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
}

// The committed push-out setup with D falling at 5/5 is a cliff entry: in batch ngspice the
// written offset captures with a D-to-Q delay under 5.5% over its baseline and 0.5 ps nearer
// does not capture
TEST_F(LatchHoldSimulation, CliffEntryCapturesInBatchAndNotHalfAPicosecondNearer) {
  auto rows = read_ledger(std::string(PROJECT_ROOT) + "/ledger/pushout/DHLx1_ASAP7_75t_SL.csv");
  const LedgerRow* row = nullptr;
  for (const auto& item : rows)
    if (item.group == "setup_falling.D.fall" && item.index_1 == 5 && item.index_2 == 5) row = &item;
  ASSERT_NE(row, nullptr);
  ASSERT_EQ(row->status, "cliff");
  ASSERT_TRUE(row->has_value && row->step_divisor);

  Runner runner(context_.setup, context_.thresholds, file("runs.sqlite"));
  ConstraintSearch search(context_, runner, parse_constraint_group(context_.cell, "setup_falling.D.fall"));
  ReplayResult result = replay_pushout(search, 5, 5, row->value, context_.setup.vdd, context_.thresholds,
                                       file("batch"), *row->step_divisor, true);
  EXPECT_TRUE(result.pass) << replay_line("setup_falling.D.fall 5:5", result);
  EXPECT_EQ(result.written_outcome, "pass");
  EXPECT_EQ(result.nearer_outcome, "fail");
  EXPECT_LT(result.degradation_pct, 5.5);
  record_figure("written_ps", row->value);
  record_figure("batch_degradation_pct", result.degradation_pct);
}

}  // namespace
}  // namespace pl
