#include <gtest/gtest.h>

#include "test_support.h"
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <string>
#include <vector>

#include "build_info.h"
#include "cache/cache.h"
#include "common/error.h"
#include "ledger/ledger.h"
#include "ledger/tool.h"
#include "measure/waveform.h"
#include "search/constraint.h"
#include "search/context.h"
#include "check/replay.h"
#include "check/kit_implied.h"
#include "kit/liberty_header.h"
#include "liberty/writer.h"
#include "search/delay.h"
#include "grid/unseen.h"
#include "search/linear.h"
#include "search/runner.h"
#include "spice/deck.h"
#include "spice/session.h"

namespace fs = std::filesystem;

namespace pl {
namespace {

const std::string kCell = std::string(PROJECT_ROOT) + "/cells/DFFHQNx1_ASAP7_75t_R.toml";
const std::string kGroup = "setup_rising.D.rise";

double seconds_since(std::chrono::steady_clock::time_point start) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// Sets or clears one environment variable and puts the old value back at the end of the scope
class EnvironmentOverride {
 public:
  EnvironmentOverride(const char* name, const char* value) : name_(name) {
    const char* old = std::getenv(name);
    if (old) old_ = old;
    if (value) {
      setenv(name, value, 1);
    } else {
      unsetenv(name);
    }
  }
  ~EnvironmentOverride() {
    if (old_) {
      setenv(name_.c_str(), old_->c_str(), 1);
    } else {
      unsetenv(name_.c_str());
    }
  }

 private:
  std::string name_;
  std::optional<std::string> old_;
};

// Every test gets its own folder, and with it its own run cache
class KitTest : public FolderTest {
 protected:
  void SetUp() override {
    kit_environment();
    FolderTest::SetUp();
  }
};

// Session: an RC low-pass with tau = 10 ps, driven by a 10 ps ramp from 10 ps

const std::vector<std::string> kLowPass = {"* rc low-pass", "v1 in 0 pwl(0 0 10p 0 20p 0.7)", "r1 in out 1k",
                                           "c1 out 0 10f"};
const char* kLowPassTran = "tran 0.1p 100p";

class Session : public KitTest {
 protected:
  void SetUp() override {
    KitTest::SetUp();
    osdi_ = kit_path("PDK_ROOT", "asap7/models/osdi/bsimcmg.osdi");
  }

  std::string osdi_;
};

TEST_F(Session, LowPassRun) {
  SpiceSession session(osdi_);
  EXPECT_EQ(session.version().rfind("ngspice-", 0), 0u) << session.version();
  session.load(kLowPass);
  Waveforms waves = session.transient(kLowPassTran, {"out"}, 100e-12);

  const auto& time = waves.at("time");
  const auto& out = waves.at("out");
  ASSERT_EQ(time.size(), out.size());
  EXPECT_NEAR(time.back(), 100e-12, 1e-15);

  // After the ramp, v = 0.7 - 0.07 x 10 ps x (e - 1) x exp(-t'/10 ps), which is 0.35 V at t' = 12.3448 ps
  auto found = crossings(time, out, 0.35);
  ASSERT_EQ(found.size(), 1u);
  EXPECT_NEAR(found[0].time_ps, 22.3448, 0.05);
  EXPECT_NEAR(out.back(), 0.7, 0.001);
}

TEST_F(Session, StopTimePastTheTranIsCutShort) {
  SpiceSession session(osdi_);
  session.load(kLowPass);

  std::string message =
      simulation_error_of([&] { session.transient(kLowPassTran, {"out"}, 100e-12 + 2e-15); });
  EXPECT_NE(message.find("cut short"), std::string::npos) << message;

  // Within the 1 fs that the printed stop time can lose, and the session still serves the next run
  EXPECT_NO_THROW(session.transient(kLowPassTran, {"out"}, 100e-12 + 0.5e-15));
  EXPECT_THROW(session.transient(kLowPassTran, {"out"}, 200e-12), SimulationError);
}

TEST_F(Session, UnknownSubcircuitThrows) {
  SpiceSession session(osdi_);
  std::string message = simulation_error_of(
      [&] { session.load({"* unknown cell", "v1 in 0 0.7", "x1 in out nokit_cell", "r1 out 0 1k"}); });
  EXPECT_NE(message.find("loading the circuit"), std::string::npos) << message;
  EXPECT_NE(message.find("nokit_cell"), std::string::npos) << message;

  // A good circuit loads afterwards
  session.load(kLowPass);
  EXPECT_NO_THROW(session.transient(kLowPassTran, {"out"}, 100e-12));
}

TEST_F(Session, MissingVectorThrows) {
  SpiceSession session(osdi_);
  session.load(kLowPass);
  std::string message = simulation_error_of([&] { session.transient(kLowPassTran, {"out", "nokit_node"}, 100e-12); });
  EXPECT_NE(message.find("nokit_node"), std::string::npos) << message;

  Waveforms waves = session.transient(kLowPassTran, {"out"}, 100e-12);
  EXPECT_THROW(waves.at("nokit_node"), SimulationError);
  EXPECT_THROW(waves.at("in"), SimulationError);
}

TEST_F(Session, UnknownModelNamedInError) {
  SpiceSession session(osdi_);
  std::string message = simulation_error_of(
      [&] { session.load({"* unknown model", "v1 in 0 0.7", "r1 in out 1k", "n1 out in 0 0 nokit_model l=2e-08 nfin=2"}); });
  EXPECT_NE(message.find("nokit_model"), std::string::npos) << message;
}

// A session whose start fails is run in a child process, so that a library it leaves loaded
// cannot reach the sessions of later tests

bool library_loaded() {
  std::ifstream maps("/proc/self/maps");
  for (std::string line; std::getline(maps, line);) {
    if (line.find("libngspice") != std::string::npos) return true;
  }
  return false;
}

std::string absent_osdi() { return (fs::temp_directory_path() / "pushout_no_such_folder" / "nokit.osdi").string(); }

TEST(SessionDeathTest, MissingOsdiThrows) {
  GTEST_FLAG_SET(death_test_style, "threadsafe");
  kit_environment();
  EXPECT_EXIT(
      {
        try {
          SpiceSession session(absent_osdi());
        } catch (const SimulationError& error) {
          std::fprintf(stderr, "%s\n", error.what());
          std::exit(0);
        }
        std::exit(1);
      },
      ::testing::ExitedWithCode(0), "nokit.osdi");
}

TEST(SessionDeathTest, FailedStartUnloadsTheLibrary) {
  // A copy left loaded is reused by the next session, and there the OSDI models are not found
  GTEST_FLAG_SET(death_test_style, "threadsafe");
  kit_environment();
  EXPECT_EXIT(
      {
        try {
          SpiceSession session(absent_osdi());
        } catch (const SimulationError&) {
        }
        std::exit(library_loaded() ? 1 : 0);
      },
      ::testing::ExitedWithCode(0), "")
      << "libngspice is still loaded after a session failed to start";
}

// Constraint search on the kit flop

class Simulation : public KitTest {
 protected:
  void SetUp() override {
    KitTest::SetUp();
    context_ = load_cell_context(kCell);
    cache_ = file("runs.sqlite");
  }

  void record_seconds(const char* name, double seconds) {
    RecordProperty(name, std::to_string(seconds));
    std::printf("  %s: %.1f s\n", name, seconds);
  }

  void record_figure(const char* name, double value) {
    RecordProperty(name, std::to_string(value));
    std::printf("  %s: %.4f\n", name, value);
  }

  // Push-out search of the 5:5 entry, its time recorded under `name`
  EntryResult timed_measure(ConstraintSearch& search, const char* name) {
    auto start = std::chrono::steady_clock::now();
    EntryResult result = search.measure(5, 5, Criterion::PushOut, std::nullopt);
    record_seconds(name, seconds_since(start));
    return result;
  }

  CellContext context_;
  std::string cache_;
};

TEST_F(Simulation, SessionRestartAfterExit) {
  Runner runner(context_.setup, context_.thresholds, cache_);
  ConstraintSearch search(context_, runner, parse_constraint_group(context_.cell, kGroup));
  double period = search.initial_period(5, 5);
  ConstraintPoint point = search.point(5, 5, period / 4, period);
  std::vector<std::string> saved = {"clk", "d", "qn"};
  double stop = point.spec.stop_ps * 1e-12;

  SpiceSession session(context_.setup.osdi_path);
  session.load(circuit_lines(point.spec));
  for (const auto& line : alter_lines(point.spec)) session.command(line);
  Waveforms before = session.transient(tran_line(point.spec), saved, stop);

  // ngspice calls its exit on quit; the session loads a fresh copy and the flop again
  std::string message = simulation_error_of([&] { session.command("quit"); });
  EXPECT_NE(message.find("exit"), std::string::npos) << message;
  EXPECT_EQ(session.restarts(), 1);

  for (const auto& line : alter_lines(point.spec)) session.command(line);
  Waveforms after = session.transient(tran_line(point.spec), saved, stop);
  EXPECT_EQ(after.at("time"), before.at("time"));
  EXPECT_EQ(after.at("qn"), before.at("qn"));
}

TEST_F(Simulation, PushOutConvergesBothWays) {
  Runner runner(context_.setup, context_.thresholds, cache_);
  ConstraintSearch search(context_, runner, parse_constraint_group(context_.cell, kGroup));

  EntryResult result = timed_measure(search, "measure_seconds");
  ASSERT_EQ(result.status, "ok");
  EXPECT_TRUE(result.ok);
  record_figure("value_ps", result.value_ps);
  record_figure("baseline_ps", result.baseline_ps);
  record_figure("runs", result.runs);
  EXPECT_GT(result.baseline_ps, 0);
  EXPECT_GT(result.value_ps, -result.period_ps / 4);
  EXPECT_LT(result.value_ps, result.period_ps / 4);

  auto start = std::chrono::steady_clock::now();
  EXPECT_EQ(search.converged(5, 5, Criterion::PushOut, result.value_ps, result.period_ps), "");

  // Moved out, both probes pass; moved in, both fail
  std::string outer = search.converged(5, 5, Criterion::PushOut, result.value_ps + 0.6, result.period_ps);
  EXPECT_NE(outer, "");
  EXPECT_NE(outer.find("pass at +0.5 ps and pass at -0.5 ps"), std::string::npos) << outer;
  std::string inner = search.converged(5, 5, Criterion::PushOut, result.value_ps - 0.6, result.period_ps);
  EXPECT_NE(inner, "");
  EXPECT_NE(inner.find("fail at +0.5 ps and fail at -0.5 ps"), std::string::npos) << inner;
  record_seconds("converged_seconds", seconds_since(start));
}

TEST_F(Simulation, BatchRunAgreesWithLibrary) {
  Runner runner(context_.setup, context_.thresholds, cache_);
  ConstraintSearch search(context_, runner, parse_constraint_group(context_.cell, kGroup));
  EntryResult result = timed_measure(search, "measure_seconds");
  ASSERT_EQ(result.status, "ok");

  // Written offset and baseline, each as a standalone deck in batch ngspice
  auto start = std::chrono::steady_clock::now();
  ConstraintPoint written = search.point(5, 5, result.value_ps, result.period_ps);
  ConstraintPoint baseline = search.point(5, 5, result.period_ps / 4, result.period_ps);
  auto batch = run_batch(standalone_deck(written.spec), file("batch"), "written");
  auto batch_baseline = run_batch(standalone_deck(baseline.spec), file("batch"), "baseline");
  record_seconds("batch_seconds", seconds_since(start));
  ASSERT_EQ(batch.count("clk_to_out"), 1u) << "see " << file("batch/written.out");
  ASSERT_EQ(batch_baseline.count("clk_to_out"), 1u) << "see " << file("batch/baseline.out");
  ASSERT_EQ(batch.count("out_final"), 1u);
  EXPECT_LE(batch.at("out_final"), context_.setup.vdd * context_.thresholds.lower_pct / 100);

  double degradation = batch.at("clk_to_out") / batch_baseline.at("clk_to_out") - 1;
  record_figure("batch_degradation_pct", degradation * 100);
  EXPECT_NEAR(degradation, kPushOutLimit, 0.005)
      << "batch " << batch.at("clk_to_out") * 1e12 << " ps against " << batch_baseline.at("clk_to_out") * 1e12
      << " ps";

  // The same point through libngspice
  Judgement library = judge_constraint_run(written, runner.run(written.spec), context_.setup.vdd,
                                           context_.thresholds, Criterion::PushOut, result.baseline_ps, false);
  EXPECT_EQ(library.outcome, Outcome::Pass) << library.reason;
  record_figure("library_minus_batch_ps", library.delay_ps - batch.at("clk_to_out") * 1e12);
  EXPECT_NEAR(library.delay_ps, batch.at("clk_to_out") * 1e12, 0.05);

  Judgement library_baseline = judge_constraint_run(baseline, runner.run(baseline.spec), context_.setup.vdd,
                                                    context_.thresholds, Criterion::PushOut, 0, true);
  EXPECT_NEAR(library_baseline.delay_ps, result.baseline_ps, 1e-9);
  record_figure("baseline_library_minus_batch_ps",
                library_baseline.delay_ps - batch_baseline.at("clk_to_out") * 1e12);
  EXPECT_NEAR(library_baseline.delay_ps, batch_baseline.at("clk_to_out") * 1e12, 0.05);
}

// Reference offsets against batch ngspice: at each criterion's offset the standalone deck passes
// by its own .meas figures, and one lattice step nearer it fails
TEST_F(Simulation, ReferenceOffsetsAgreeWithBatchRuns) {
  Runner runner(context_.setup, context_.thresholds, cache_);
  ConstraintSearch search(context_, runner, parse_constraint_group(context_.cell, kGroup));
  auto start = std::chrono::steady_clock::now();
  SweepResult sweep = sweep_entry(search, 5, 5, kReferenceCoarseSteps);
  record_seconds("sweep_seconds", seconds_since(start));
  ASSERT_TRUE(sweep.ok) << sweep.status;
  record_figure("passfail_reference_ps", sweep.passfail_ps);
  record_figure("pushout_reference_ps", sweep.pushout_ps);
  EXPECT_DOUBLE_EQ(sweep.origin_ps, sweep.period_ps / 4);
  EXPECT_LT(sweep.passfail_ps, sweep.pushout_ps);

  auto batch = [&](double offset, const std::string& name) {
    auto figures = run_batch(standalone_deck(search.point(5, 5, offset, sweep.period_ps).spec), file("batch"), name);
    EXPECT_EQ(figures.count("out_final"), 1u) << "see " << file("batch/" + name + ".out");
    return figures;
  };
  auto baseline = batch(sweep.origin_ps, "baseline");
  ASSERT_EQ(baseline.count("clk_to_out"), 1u);
  double low = context_.setup.vdd * context_.thresholds.lower_pct / 100;

  // D rises, so QN must fall: captured means QN ends low with its edge after the test edge
  auto captured = [&](std::map<std::string, double>& figures) {
    return figures.count("clk_to_out") == 1 && figures.at("out_final") <= low;
  };
  auto pushed_out = [&](std::map<std::string, double>& figures) {
    return !captured(figures) || figures.at("clk_to_out") / baseline.at("clk_to_out") - 1 > kPushOutLimit;
  };
  auto passfail_at = batch(sweep.passfail_ps, "passfail");
  auto passfail_nearer = batch(sweep.passfail_ps - kReferenceFinePs, "passfail_nearer");
  EXPECT_TRUE(captured(passfail_at));
  EXPECT_FALSE(captured(passfail_nearer));
  auto pushout_at = batch(sweep.pushout_ps, "pushout");
  auto pushout_nearer = batch(sweep.pushout_ps - kReferenceFinePs, "pushout_nearer");
  EXPECT_FALSE(pushed_out(pushout_at)) << pushout_at.at("clk_to_out") / baseline.at("clk_to_out") - 1;
  EXPECT_TRUE(pushed_out(pushout_nearer));
}

// Direct values at unseen points against batch ngspice: a constraint point's offset passes and
// 0.1 ps nearer fails there; a delay point's four figures agree with .meas
TEST_F(Simulation, UnseenDirectValuesAgreeWithBatchRuns) {
  Runner runner(context_.setup, context_.thresholds, cache_);
  ConstraintSearch search(context_, runner, parse_constraint_group(context_.cell, kGroup));
  UnseenPoint point = unseen_ci_points(context_.constraint_index_1, context_.constraint_index_2).front();
  SearchOptions options;
  options.warm_width_ps = 2.5;
  options.convergence = false;
  EntryResult result = search.measure(point.index_1, point.index_2, Criterion::PushOut, 12.0, options);
  ASSERT_TRUE(result.ok) << result.status;
  record_figure("unseen_direct_ps", result.value_ps);

  auto batch = [&](double offset, const std::string& name) {
    return run_batch(standalone_deck(search.point(point.index_1, point.index_2, offset, result.period_ps).spec),
                     file("batch"), name);
  };
  auto baseline = batch(result.period_ps / 4, "baseline");
  auto at = batch(result.value_ps, "direct");
  auto nearer = batch(result.value_ps - kResolutionPs, "nearer");
  ASSERT_EQ(baseline.count("clk_to_out"), 1u);
  ASSERT_EQ(at.count("clk_to_out"), 1u);
  EXPECT_LE(at.at("clk_to_out") / baseline.at("clk_to_out") - 1, kPushOutLimit);
  bool nearer_fails = nearer.count("clk_to_out") == 0 ||
                      nearer.at("clk_to_out") / baseline.at("clk_to_out") - 1 > kPushOutLimit;
  EXPECT_TRUE(nearer_fails);

  const ArcConfig* arc = nullptr;
  for (const auto& candidate : context_.cell.arcs)
    if (candidate.kind == "delay") arc = &candidate;
  ASSERT_NE(arc, nullptr);
  UnseenPoint delay = unseen_ci_points(context_.delay_index_1, context_.delay_index_2).back();
  DelayPoint delay_run = delay_point(context_, *arc, delay.index_1, delay.index_2);
  DelayFigures library = judge_delay_run(context_, delay_run, runner.run(delay_run.spec));
  ASSERT_TRUE(library.ok) << library.reason;
  auto figures = run_batch(standalone_deck(delay_run.spec), file("batch"), "delay");
  // QN falls at the first test edge and rises at the second
  double derate = context_.header.number("slew_derate_from_library");
  ASSERT_EQ(figures.count("delay_a"), 1u);
  ASSERT_EQ(figures.count("delay_b"), 1u);
  ASSERT_EQ(figures.count("slew_a"), 1u);
  ASSERT_EQ(figures.count("slew_b"), 1u);
  record_figure("unseen_cell_fall_ps", library.cell_fall);
  EXPECT_NEAR(library.cell_fall, figures.at("delay_a") * 1e12, 0.005 * library.cell_fall);
  EXPECT_NEAR(library.cell_rise, figures.at("delay_b") * 1e12, 0.005 * library.cell_rise);
  EXPECT_NEAR(library.fall_transition, figures.at("slew_a") * 1e12 / derate, 0.005 * library.fall_transition);
  EXPECT_NEAR(library.rise_transition, figures.at("slew_b") * 1e12 / derate, 0.005 * library.rise_transition);
}

// The kit's implied push-out at one entry against batch ngspice of the same two decks
TEST_F(Simulation, KitImpliedPushOutAgreesWithBatchRuns) {
  Runner runner(context_.setup, context_.thresholds, cache_);
  ConstraintSearch search(context_, runner, parse_constraint_group(context_.cell, kGroup));
  KitTable kit = read_kit_table(context_.liberty_path, context_.cell.name, "D", "CLK", "setup_rising", "rise_constraint");
  double scale = library_picoseconds(context_.header);
  double data_slew = kit.index_1[2] * scale;
  double clock_slew = kit.index_2[3] * scale;
  double kit_ps = kit.values[2][3] * scale;
  KitImplied implied = kit_implied_entry(search, data_slew, clock_slew, kit_ps);
  ASSERT_TRUE(implied.captured) << implied.status;
  record_figure("kit_implied_pct", implied.degradation_pct);

  double period = search.initial_period(data_slew, clock_slew);
  auto baseline = run_batch(standalone_deck(search.point(data_slew, clock_slew, period / 4, period).spec),
                            file("batch"), "baseline");
  auto at_kit = run_batch(standalone_deck(search.point(data_slew, clock_slew, kit_ps, period).spec), file("batch"), "kit");
  ASSERT_EQ(baseline.count("clk_to_out"), 1u);
  ASSERT_EQ(at_kit.count("clk_to_out"), 1u);
  double batch_pct = (at_kit.at("clk_to_out") / baseline.at("clk_to_out") - 1) * 100;
  record_figure("batch_pct", batch_pct);
  EXPECT_NEAR(implied.degradation_pct, batch_pct, 0.05);
  EXPECT_NEAR(implied.baseline_ps, baseline.at("clk_to_out") * 1e12, 0.05);
}

TEST_F(Simulation, KitImpliedOfAFlopThatDoesNotCaptureIsAFail) {
  Runner runner(context_.setup, context_.thresholds, cache_);
  ConstraintSearch search(context_, runner, parse_constraint_group(context_.cell, kGroup));
  KitImplied implied = kit_implied_entry(search, 5, 5, -20);
  EXPECT_TRUE(implied.ok);
  EXPECT_FALSE(implied.captured);
  EXPECT_EQ(implied.status.rfind("fails to capture", 0), 0u) << implied.status;
}

TEST_F(Simulation, RunsCountedAgainstTheCache) {
  EntryResult first;
  {
    Runner runner(context_.setup, context_.thresholds, cache_);
    ConstraintSearch search(context_, runner, parse_constraint_group(context_.cell, kGroup));
    first = timed_measure(search, "measure_seconds");
  }
  ASSERT_EQ(first.status, "ok");
  EXPECT_GT(first.runs, first.cache_hits);
  EXPECT_EQ(first.runs - first.cache_hits, RunCache(cache_).count());

  // A second search of the same entry, from a fresh runner, simulates nothing
  Runner runner(context_.setup, context_.thresholds, cache_);
  ConstraintSearch search(context_, runner, parse_constraint_group(context_.cell, kGroup));
  EntryResult second = timed_measure(search, "cached_measure_seconds");
  EXPECT_EQ(second.status, "ok");
  EXPECT_EQ(second.runs, first.runs);
  EXPECT_EQ(second.cache_hits, second.runs);
  EXPECT_DOUBLE_EQ(second.value_ps, first.value_ps);
  EXPECT_EQ(RunCache(cache_).count(), first.runs - first.cache_hits);
}

// Kit lookup

TEST_F(KitTest, WrongKitNetlistNameThrows) {
  std::string message =
      input_error_of([] { load_cell_context(std::string(PROJECT_ROOT) + "/tests/cases/search/nokit_netlist.toml"); });
  EXPECT_NE(message.find("nokit.sp"), std::string::npos) << message;
  EXPECT_NE(message.find("PDK_ROOT"), std::string::npos) << message;
}

TEST_F(KitTest, UnsetPdkRootThrows) {
  std::string before = std::getenv("PDK_ROOT");
  {
    EnvironmentOverride unset("PDK_ROOT", nullptr);
    std::string message = input_error_of([] { load_cell_context(kCell); });
    EXPECT_NE(message.find("PDK_ROOT"), std::string::npos) << message;
  }
  {
    EnvironmentOverride empty("PDK_ROOT", "");
    std::string message = input_error_of([] { load_cell_context(kCell); });
    EXPECT_NE(message.find("PDK_ROOT"), std::string::npos) << message;
  }
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr);
  EXPECT_EQ(std::getenv("PDK_ROOT"), before);
  EXPECT_NO_THROW(load_cell_context(kCell));
}

TEST_F(KitTest, PdkRootWithoutKitThrows) {
  EnvironmentOverride elsewhere("PDK_ROOT", folder_.c_str());
  std::string message = input_error_of([] { load_cell_context(kCell); });
  EXPECT_NE(message.find(folder_.string()), std::string::npos) << message;
  EXPECT_NE(message.find("asap7sc7p5t_28_R.sp"), std::string::npos) << message;
}

TEST_F(KitTest, UnsetFlowHomeThrows) {
  EnvironmentOverride unset("FLOW_HOME", nullptr);
  std::string message = input_error_of([] { load_cell_context(kCell); });
  EXPECT_NE(message.find("FLOW_HOME"), std::string::npos) << message;
}

// The tool binary: the replay gate on a ledger without the listed entries

std::string tool_path() {
  // The pushout binary of the same build, else the project's own build
  std::error_code error;
  fs::path self = fs::read_symlink("/proc/self/exe", error);
  if (!error && fs::exists(self.parent_path() / "pushout")) return (self.parent_path() / "pushout").string();
  fs::path project = fs::path(PROJECT_ROOT) / "build" / "pushout";
  if (fs::exists(project)) return project.string();
  return "";
}

struct ToolRun {
  int status = -1;
  std::string output;
};

ToolRun run_tool(const std::string& arguments) {
  ToolRun result;
  std::string command = "'" + tool_path() + "' " + arguments + " 2>&1";
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return result;
  char buffer[4096];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) result.output.append(buffer, count);
  int status = pclose(pipe);
  if (WIFEXITED(status)) result.status = WEXITSTATUS(status);
  return result;
}

TEST_F(KitTest, ReplayOfEntryWithoutWrittenValueFailsUnlessItsTableIsLeftOut) {
  ASSERT_FALSE(tool_path().empty()) << "no pushout binary next to the test binary or in " << PROJECT_ROOT << "/build";

  // 20:20 has a value but is not listed, 10:10 is listed without a value, 5:5 is absent
  LedgerRow measured;
  measured.group = kGroup;
  measured.pin = "D";
  measured.related_pin = "CLK";
  measured.timing_type = "setup_rising";
  measured.table = "rise_constraint";
  measured.index_1 = 20;
  measured.index_2 = 20;
  measured.has_value = true;
  measured.value = 12.5;
  measured.runs = 14;
  measured.status = "ok";
  measured.step_divisor = 1;
  measured.reference_status = "error: no sweep in this test";
  LedgerRow failed = measured;
  failed.index_1 = 10;
  failed.index_2 = 10;
  failed.has_value = false;
  failed.value = 0;
  failed.status = "error: baseline: no output edge in a run that must switch";
  write_ledger(file("ledger.csv"), {measured, failed});
  ASSERT_EQ(read_ledger(file("ledger.csv")).size(), 2u);

  // Without the tool file beside it, the replay cannot know the step rule and stops
  ToolRun no_tool = run_tool("replay --cell '" + kCell + "' --group " + kGroup + " --ledger '" + file("ledger.csv") +
                             "' --entries 10:10 --folder '" + file("replay") + "'");
  EXPECT_EQ(no_tool.status, 2) << no_tool.output;
  EXPECT_NE(no_tool.output.find(file("ledger.tool")), std::string::npos) << no_tool.output;

  ToolRecord tool;
  tool.command = "join";
  tool.cell = "DFFHQNx1_ASAP7_75t_R";
  tool.criterion = "pushout";
  tool.measure_hash = std::string(64, 'a');
  tool.cell_hash = std::string(64, 'b');
  tool.step_cap = kStepCapMeasuredEdges;
  write_tool_record(file("ledger.tool"), tool);

  ToolRun run = run_tool("replay --cell '" + kCell + "' --group " + kGroup + " --ledger '" + file("ledger.csv") +
                         "' --entries 5:5,10:10 --folder '" + file("replay") + "' --report '" +
                         file("replay/report.txt") + "'");
  EXPECT_EQ(run.status, 1) << run.output;
  EXPECT_NE(run.output.find("FAIL setup_rising.D.rise 5:5 has no written value"), std::string::npos) << run.output;
  // An entry that records its error leaves its table out of the library, which the unmet list names
  EXPECT_NE(run.output.find("LEFT OUT setup_rising.D.rise 10:10 has no written value (error: baseline"),
            std::string::npos)
      << run.output;
  EXPECT_EQ(run.output.find("PASS"), std::string::npos) << run.output;

  // Without the absent entry, the left-out one alone does not fail the replay
  ToolRun left_out = run_tool("replay --cell '" + kCell + "' --group " + kGroup + " --ledger '" + file("ledger.csv") +
                              "' --entries 10:10 --folder '" + file("replay") + "'");
  EXPECT_EQ(left_out.status, 0) << left_out.output;
  EXPECT_NE(left_out.output.find("LEFT OUT setup_rising.D.rise 10:10"), std::string::npos) << left_out.output;
}

// A push-out part of the flop's setup group whose one entry has no value
LedgerPart part_without_value(const std::string& measure_hash, const std::string& cell_hash) {
  LedgerRow failed;
  failed.group = kGroup;
  failed.pin = "D";
  failed.related_pin = "CLK";
  failed.timing_type = "setup_rising";
  failed.table = "rise_constraint";
  failed.index_1 = 10;
  failed.index_2 = 10;
  failed.status = "error: baseline: no output edge in a run that must switch";
  failed.step_divisor = 1;
  LedgerPart part;
  part.cell = "DFFHQNx1_ASAP7_75t_R";
  part.criterion = "pushout";
  part.group = kGroup;
  part.measure_hash = measure_hash;
  part.cell_hash = cell_hash;
  part.rows = {failed};
  return part;
}

// A part of this tool's measuring code needs no tool file; a part of another tool does
TEST_F(KitTest, ReplayOfAPartFollowsItsMeasureHash) {
  ASSERT_FALSE(tool_path().empty()) << "no pushout binary next to the test binary or in " << PROJECT_ROOT << "/build";
  write_ledger_part(file("own.csv"), part_without_value(kMeasureHash, std::string(64, 'b')));
  write_ledger_part(file("other.csv"), part_without_value(std::string(64, 'c'), std::string(64, 'b')));

  ToolRun own = run_tool("replay --cell '" + kCell + "' --group " + kGroup + " --ledger '" + file("own.csv") +
                         "' --entries 10:10 --folder '" + file("replay") + "'");
  EXPECT_EQ(own.status, 0) << own.output;
  EXPECT_NE(own.output.find("LEFT OUT setup_rising.D.rise 10:10"), std::string::npos) << own.output;

  ToolRun other = run_tool("replay --cell '" + kCell + "' --group " + kGroup + " --ledger '" + file("other.csv") +
                           "' --entries 10:10 --folder '" + file("replay") + "'");
  EXPECT_EQ(other.status, 2) << other.output;
  EXPECT_NE(other.output.find("no tool file " + file("other.tool")), std::string::npos) << other.output;
}

// The join writes the step rule of this tool only, so parts of another tool are refused
TEST_F(KitTest, JoinOfPartsOfAnotherToolFails) {
  ASSERT_FALSE(tool_path().empty()) << "no pushout binary next to the test binary or in " << PROJECT_ROOT << "/build";
  write_ledger_part(file("other.csv"), part_without_value(std::string(64, 'c'), sha256_file(kCell)));

  ToolRun run = run_tool("join --cell '" + kCell + "' --criterion pushout --out '" + file("ledger.csv") + "' -- '" +
                         file("other.csv") + "'");
  EXPECT_EQ(run.status, 2) << run.output;
  EXPECT_NE(run.output.find("measured by the tool of measure_hash " + std::string(64, 'c')), std::string::npos)
      << run.output;
  EXPECT_FALSE(std::filesystem::exists(file("ledger.tool")));
}

TEST_F(KitTest, ReplayOfMissingLedgerFails) {
  ASSERT_FALSE(tool_path().empty()) << "no pushout binary next to the test binary or in " << PROJECT_ROOT << "/build";
  ToolRun run = run_tool("replay --cell '" + kCell + "' --group " + kGroup + " --ledger '" + file("absent.csv") +
                         "' --entries 5:5 --folder '" + file("replay") + "'");
  EXPECT_EQ(run.status, 2) << run.output;
  EXPECT_NE(run.output.find("absent.csv"), std::string::npos) << run.output;
}

}  // namespace
}  // namespace pl

namespace pl {
namespace {

// Hold at data 5 ps, clock 10 ps, offset 14.1875 ps: the stop time of this deck rounds so that a
// .meas find at the stop time itself falls outside the run, which the replay once read as a fail
TEST_F(Simulation, StandaloneDeckPrintsFinalLevelAtRoundedStop) {
  Runner runner(context_.setup, context_.thresholds, cache_);
  ConstraintSearch search(context_, runner, parse_constraint_group(context_.cell, "hold_rising.D.fall"));
  double period = search.initial_period(5, 10);
  auto point = search.point(5, 10, 14.1875, period);
  auto figures = run_batch(standalone_deck(point.spec), file("batch"), "hold");
  ASSERT_TRUE(figures.count("out_final")) << "the deck printed no out_final";
  ASSERT_TRUE(figures.count("clk_to_out"));
  EXPECT_LT(figures["out_final"], context_.setup.vdd * 0.1);
}

}  // namespace
}  // namespace pl

namespace pl {
namespace {

// A run that ngspice cannot complete is an error and leaves nothing in the cache, so the same
// point is simulated again next time instead of being read back
TEST_F(Simulation, ErrorRunIsNotCached) {
  Runner runner(context_.setup, context_.thresholds, cache_);
  ConstraintSearch search(context_, runner, parse_constraint_group(context_.cell, kGroup));
  PreparedNetlist broken = context_.netlist;
  broken.cell = "nokit_cell";
  auto point = search.point(5, 5, 10.0, search.initial_period(5, 5));
  point.spec.netlist = &broken;

  for (int attempt = 0; attempt < 2; ++attempt) {
    RunFigures run = runner.run(point.spec);
    EXPECT_TRUE(run.error);
    EXPECT_FALSE(run.from_cache);
  }
  EXPECT_EQ(runner.runs(), 2);
  EXPECT_EQ(runner.cache_hits(), 0);
  EXPECT_EQ(RunCache(cache_).count(), 0);

  // The session still serves a good point afterwards
  auto good = search.point(5, 5, 10.0, search.initial_period(5, 5));
  EXPECT_FALSE(runner.run(good.spec).error);
  EXPECT_EQ(RunCache(cache_).count(), 1);
}

}  // namespace
}  // namespace pl

namespace pl {
namespace {

// The falling-edge flop's setup entry under both criteria against batch ngspice: the written
// offset passes by the standalone deck's own .meas figures, and 0.5 ps nearer the edge fails
TEST_F(Simulation, FallingEdgeEntryAgreesWithBatchRuns) {
  CellContext context = load_cell_context(std::string(PROJECT_ROOT) + "/cells/DFFLQNx2_ASAP7_75t_L.toml");
  ASSERT_TRUE(context.cell.storage_clock.falling);
  double vdd = context.setup.vdd;
  double low = vdd * context.thresholds.lower_pct / 100;
  double high = vdd * context.thresholds.upper_pct / 100;

  for (Criterion criterion : {Criterion::PassFail, Criterion::PushOut}) {
    std::string name = criterion_name(criterion);
    SCOPED_TRACE(name);
    std::string cache = file(name + ".sqlite");
    Runner runner(context.setup, context.thresholds, cache);
    ConstraintSearch search(context, runner, parse_constraint_group(context.cell, "setup_falling.D.rise"));
    ASSERT_EQ(RunCache(cache).count(), 0);

    // The quarter-period probe repeats the baseline run, so a search hits its own cache once
    auto start = std::chrono::steady_clock::now();
    EntryResult result = search.measure(5, 5, criterion, std::nullopt);
    record_seconds((name + "_measure_seconds").c_str(), seconds_since(start));
    ASSERT_EQ(result.status, "ok");
    EXPECT_EQ(RunCache(cache).count(), result.runs - result.cache_hits);
    record_figure((name + "_runs").c_str(), result.runs);
    record_figure((name + "_value_ps").c_str(), result.value_ps);
    record_figure((name + "_baseline_ps").c_str(), result.baseline_ps);
    record_figure((name + "_period_ps").c_str(), result.period_ps);

    std::string folder = file("batch_" + name);
    auto point_at = [&](double offset) { return search.point(5, 5, offset, result.period_ps); };
    auto batch = [&](double offset, const std::string& run) {
      auto figures = run_batch(standalone_deck(point_at(offset).spec), folder, run);
      EXPECT_EQ(figures.count("out_final"), 1u) << "see " << folder << "/" << run << ".out";
      return figures;
    };
    auto baseline = batch(result.period_ps / 4, "baseline");
    auto written = batch(result.value_ps, "written");
    auto nearer = batch(result.value_ps - kConvergenceProbePs, "nearer");
    ASSERT_EQ(baseline.count("clk_to_out"), 1u) << "see " << folder << "/baseline.out";
    record_figure((name + "_batch_baseline_ps").c_str(), baseline.at("clk_to_out") * 1e12);

    // D rises, so QN must fall to its new rail after the falling test edge
    bool output_rising = point_at(result.value_ps).output_rising;
    EXPECT_FALSE(output_rising);
    auto captured = [&](std::map<std::string, double>& figures) {
      if (!figures.count("clk_to_out") || !figures.count("out_final")) return false;
      return output_rising ? figures.at("out_final") >= high : figures.at("out_final") <= low;
    };
    auto degradation = [&](std::map<std::string, double>& figures) {
      return figures.at("clk_to_out") / baseline.at("clk_to_out") - 1;
    };
    auto passes = [&](std::map<std::string, double>& figures) {
      if (!captured(figures)) return false;
      return criterion == Criterion::PassFail || degradation(figures) <= kPushOutLimit;
    };

    ASSERT_TRUE(captured(written)) << "see " << folder << "/written.out";
    record_figure((name + "_batch_written_ps").c_str(), written.at("clk_to_out") * 1e12);
    record_figure((name + "_batch_written_pct").c_str(), degradation(written) * 100);
    if (captured(nearer)) {
      record_figure((name + "_batch_nearer_ps").c_str(), nearer.at("clk_to_out") * 1e12);
      record_figure((name + "_batch_nearer_pct").c_str(), degradation(nearer) * 100);
    } else {
      std::printf("  %s_batch_nearer: output stays on its old rail\n", name.c_str());
    }
    EXPECT_TRUE(passes(written)) << degradation(written) * 100 << "%";
    EXPECT_FALSE(passes(nearer));

    // The library's delay at the written offset is the batch clk_to_out
    ConstraintPoint point = point_at(result.value_ps);
    Judgement library = judge_constraint_run(point, runner.run(point.spec), vdd, context.thresholds, criterion,
                                             result.baseline_ps, false);
    EXPECT_EQ(library.outcome, Outcome::Pass) << library.reason;
    record_figure((name + "_library_minus_batch_ps").c_str(), library.delay_ps - written.at("clk_to_out") * 1e12);
    EXPECT_NEAR(library.delay_ps, written.at("clk_to_out") * 1e12, 0.05);
    EXPECT_NEAR(result.baseline_ps, baseline.at("clk_to_out") * 1e12, 0.05);
  }
}

}  // namespace
}  // namespace pl
