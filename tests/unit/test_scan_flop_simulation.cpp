#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include "check/replay.h"
#include "common/csv.h"
#include "search/constraint.h"
#include "search/context.h"
#include "search/runner.h"
#include "spice/deck.h"
#include "test_support.h"

namespace pl {
namespace {

const std::string kScanFlop = std::string(PROJECT_ROOT) + "/cells/SDFHx1_ASAP7_75t_R.toml";
const std::string kGroup = "setup_rising.D.rise";

bool has_line(const std::string& deck, const std::string& line) {
  return deck.find("\n" + line + "\n") != std::string::npos;
}

// The deck's instance line, split into words
std::vector<std::string> instance_words(const std::string& deck) {
  std::size_t at = deck.find("\nxdut ");
  std::vector<std::string> words;
  if (at == std::string::npos) return words;
  std::istringstream line(deck.substr(at + 1, deck.find('\n', at + 1) - at - 1));
  for (std::string word; line >> word;) words.push_back(word);
  return words;
}

class ScanFlopSimulation : public FolderTest {
 protected:
  void SetUp() override {
    kit_environment();
    FolderTest::SetUp();
    context_ = load_cell_context(kScanFlop);
  }

  void record(const char* name, double value) {
    RecordProperty(name, std::to_string(value));
    std::printf("  %s: %.4f\n", name, value);
  }

  CellContext context_;
};

}  // namespace

TEST_F(ScanFlopSimulation, DEntryAgreesWithBatchNgspice) {
  std::string cache = file("runs.sqlite");
  Runner runner(context_.setup, context_.thresholds, cache);
  ConstraintTable table = constraint_table(context_.cell, kGroup, "!SE & SI");
  ASSERT_TRUE(table.side);
  EXPECT_EQ(table.when(), "!SE & SI");
  ConstraintSearch search(context_, runner, table);

  // Both side states' decks hold SE and SI, each at its own levels, and drive CLK and D alone
  std::string vdd = format_number("%.6g", context_.setup.vdd);
  double period = search.initial_period(5, 5);
  std::string held = standalone_deck(search.point(5, 5, period / 4, period).spec);
  EXPECT_TRUE(has_line(held, "vse se 0 0")) << held;
  EXPECT_TRUE(has_line(held, "vsi si 0 " + vdd)) << held;
  EXPECT_NE(held.find(" when !SE & SI,"), std::string::npos);
  ConstraintSearch other(context_, runner, constraint_table(context_.cell, kGroup, "SE0_SI0"));
  std::string other_held = standalone_deck(other.point(5, 5, period / 4, period).spec);
  EXPECT_TRUE(has_line(other_held, "vse se 0 0")) << other_held;
  EXPECT_TRUE(has_line(other_held, "vsi si 0 0")) << other_held;
  // One cache entry a side state
  EXPECT_NE(runner.key(search.point(5, 5, period / 4, period).spec),
            runner.key(other.point(5, 5, period / 4, period).spec));
  for (const std::string& deck : {held, other_held}) {
    std::vector<std::string> words = instance_words(deck);
    for (const char* node : {"clk", "d", "se", "si", "qn"})
      EXPECT_NE(std::find(words.begin(), words.end(), node), words.end()) << node;
    EXPECT_NE(deck.find("\nvd d 0 pwl("), std::string::npos);
    EXPECT_NE(deck.find("\nvclk clk 0 pwl("), std::string::npos);
  }

  // One run at the baseline and one just outside the push-out limit, which a full search puts at
  // 26.36 ps for this entry
  const double offset_ps = 26.4;
  auto start = std::chrono::steady_clock::now();
  Baseline base = search.baseline(5, 5, 1);
  ASSERT_TRUE(base.ok) << base.reason;
  ConstraintPoint written = search.point(5, 5, offset_ps, base.period_ps);
  RunFigures run = runner.run(written.spec);
  Judgement library = judge_constraint_run(written, run, context_.setup.vdd, context_.thresholds,
                                           Criterion::PushOut, base.delay_ps, false);
  record("session_seconds", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
  record("runs", runner.runs());
  EXPECT_LE(runner.runs(), 3);
  ASSERT_EQ(library.outcome, Outcome::Pass) << library.reason;
  double degradation = library.delay_ps / base.delay_ps - 1;
  record("degradation_pct", degradation * 100);
  EXPECT_GT(degradation, kPushOutLimit - 0.01);
  EXPECT_LE(degradation, kPushOutLimit);

  // The same two points as standalone decks in batch ngspice
  std::string deck = standalone_deck(written.spec);
  EXPECT_TRUE(has_line(deck, "vse se 0 0"));
  EXPECT_TRUE(has_line(deck, "vsi si 0 " + vdd));
  Measures batch = run_batch(deck, file("batch"), "written");
  ConstraintPoint quarter = search.point(5, 5, base.period_ps / 4, base.period_ps);
  Measures batch_baseline = run_batch(standalone_deck(quarter.spec), file("batch"), "baseline");
  ASSERT_EQ(batch.count("clk_to_out"), 1u) << "see " << file("batch/written.out");
  ASSERT_EQ(batch.count("out_final"), 1u) << "see " << file("batch/written.out");
  ASSERT_EQ(batch_baseline.count("clk_to_out"), 1u) << "see " << file("batch/baseline.out");

  // D rises with SE low, so QN falls to the low rail
  EXPECT_FALSE(written.output_rising);
  EXPECT_LE(batch.at("out_final"), context_.setup.vdd * context_.thresholds.lower_pct / 100);
  EXPECT_NEAR(run.node("qn").final_value, batch.at("out_final"), 0.001);
  record("library_minus_batch_ps", library.delay_ps - batch.at("clk_to_out") * 1e12);
  EXPECT_NEAR(library.delay_ps, batch.at("clk_to_out") * 1e12, 0.05);
  EXPECT_NEAR(base.delay_ps, batch_baseline.at("clk_to_out") * 1e12, 0.05);
  EXPECT_NEAR(batch.at("clk_to_out") / batch_baseline.at("clk_to_out") - 1, degradation, 0.001);
}

// SE high hands the flop SI, so D moves nothing: the reader refuses such a state, and a table
// built around the reader must end without a value
TEST_F(ScanFlopSimulation, IneffectiveSideStateIsAnErrorEntry) {
  Runner runner(context_.setup, context_.thresholds, file("runs.sqlite"));
  ConstraintTable table = parse_constraint_group(context_.cell, kGroup);
  SideState side;
  side.when = "SE & !SI";
  side.sdf_cond = "SE == 1'b1 && SI == 1'b0";
  side.levels = {{"SE", true}, {"SI", false}};
  table.side = side;
  ConstraintSearch search(context_, runner, table);

  double period = search.initial_period(5, 5);
  std::string deck = standalone_deck(search.point(5, 5, period / 4, period).spec);
  EXPECT_TRUE(has_line(deck, "vse se 0 " + format_number("%.6g", context_.setup.vdd))) << deck;
  EXPECT_TRUE(has_line(deck, "vsi si 0 0")) << deck;

  EntryResult result = search.measure(5, 5, Criterion::PushOut, std::nullopt);
  record("runs", result.runs);
  std::printf("  status: %s\n", result.status.c_str());
  EXPECT_FALSE(result.ok);
  EXPECT_EQ(result.status.rfind("error:", 0), 0u) << result.status;
}

}  // namespace pl
