#include <gtest/gtest.h>

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "common/error.h"
#include "measure/waveform.h"
#include "search/constraint.h"
#include "check/replay.h"
#include "search/runner.h"
#include "spice/deck.h"

namespace pl {
namespace {

constexpr double kVdd = 0.7;
constexpr double kTestEdge = 300;
constexpr double kClockRamp = 10;
constexpr double kBaseline = 40;

// Judging: a flop run with the test clock edge at 300 ps

ConstraintPoint flop_point(bool output_rising) {
  ConstraintPoint point;
  point.test_edge_ps = kTestEdge;
  point.clock_ramp_ps = kClockRamp;
  point.output_rising = output_rising;
  point.offset_ps = 20;
  point.period_ps = 270;

  Stimulus clock;
  clock.start_high = false;
  clock.edges = {{30, 5, true}, {165, 5, false}, {kTestEdge, kClockRamp, true}};
  Stimulus data;
  data.start_high = false;
  data.edges = {{kTestEdge - 20, 10, true}};

  point.spec.inputs["CLK"] = clock;
  point.spec.inputs["D"] = data;
  point.spec.output = "QN";
  point.spec.saved = {"CLK", "D", "QN"};
  return point;
}

NodeFigures node(std::vector<Crossing> mid, double final_value) {
  NodeFigures figures;
  figures.mid = std::move(mid);
  figures.low = figures.mid;
  figures.high = figures.mid;
  figures.final_value = final_value;
  figures.minimum = 0;
  figures.maximum = kVdd;
  return figures;
}

// Figures as the runner writes them; the store edge sets the output to the old rail at 70 ps
RunFigures run_with(bool output_rising, std::vector<Crossing> output_mid, double output_final) {
  output_mid.insert(output_mid.begin(), Crossing{70, !output_rising});
  NodeFigures clock = node({{30, true}, {165, false}, {kTestEdge, true}}, kVdd);
  NodeFigures data = node({{kTestEdge - 20, true}}, kVdd);
  NodeFigures output = node(output_mid, output_final);

  RunFigures run;
  run.figures = {{"nodes", {{"clk", to_json(clock)}, {"d", to_json(data)}, {"qn", to_json(output)}}},
                 {"charges", nlohmann::json::object()},
                 {"stop_ps", 600}};
  return run;
}

// Output switches to the expected rail with the given CLK-to-output delay
RunFigures switched(bool output_rising, double delay_ps) {
  return run_with(output_rising, {{kTestEdge + delay_ps, output_rising}}, output_rising ? kVdd : 0);
}

Judgement judge(const ConstraintPoint& point, const RunFigures& run, Criterion criterion = Criterion::PushOut,
                double baseline = kBaseline, bool must_switch = false) {
  return judge_constraint_run(point, run, kVdd, Thresholds{}, criterion, baseline, must_switch);
}

TEST(JudgeConstraintRun, PushOutJustUnderLimitPasses) {
  for (bool rising : {false, true}) {
    Judgement result = judge(flop_point(rising), switched(rising, 41.999));
    EXPECT_EQ(result.outcome, Outcome::Pass) << "output rising " << rising << ": " << result.reason;
    EXPECT_NEAR(result.delay_ps, 41.999, 1e-9);
  }
}

TEST(JudgeConstraintRun, PushOutJustOverLimitFails) {
  for (bool rising : {false, true}) {
    Judgement result = judge(flop_point(rising), switched(rising, 42.001));
    EXPECT_EQ(result.outcome, Outcome::Fail) << "output rising " << rising;
    EXPECT_NEAR(result.delay_ps, 42.001, 1e-9);
    EXPECT_NE(result.reason.find("push-out"), std::string::npos) << result.reason;
  }
}

TEST(JudgeConstraintRun, FasterThanBaselinePasses) {
  Judgement result = judge(flop_point(false), switched(false, 39));
  EXPECT_EQ(result.outcome, Outcome::Pass) << result.reason;
  EXPECT_NEAR(result.delay_ps, 39, 1e-9);
}

TEST(JudgeConstraintRun, PassFailIgnoresDelayOnTheRightRail) {
  for (bool rising : {false, true}) {
    Judgement slow = judge(flop_point(rising), switched(rising, 80), Criterion::PassFail);
    EXPECT_EQ(slow.outcome, Outcome::Pass) << "output rising " << rising << ": " << slow.reason;
    EXPECT_NEAR(slow.delay_ps, 80, 1e-9);

    // The same run under push-out fails
    EXPECT_EQ(judge(flop_point(rising), switched(rising, 80)).outcome, Outcome::Fail);
  }
}

TEST(JudgeConstraintRun, NoBaselineYetPasses) {
  // Baseline runs are judged before any baseline delay exists
  Judgement result = judge(flop_point(false), switched(false, 80), Criterion::PushOut, 0, true);
  EXPECT_EQ(result.outcome, Outcome::Pass) << result.reason;
  EXPECT_NEAR(result.delay_ps, 80, 1e-9);
}

TEST(JudgeConstraintRun, FarSideWithoutOutputEdgeFails) {
  for (bool rising : {false, true}) {
    RunFigures run = run_with(rising, {}, rising ? 0 : kVdd);
    Judgement result = judge(flop_point(rising), run, Criterion::PushOut, kBaseline, false);
    EXPECT_EQ(result.outcome, Outcome::Fail) << "output rising " << rising << ": " << result.reason;
    EXPECT_LT(result.delay_ps, 0);
  }
}

TEST(JudgeConstraintRun, MustSwitchWithoutOutputEdgeIsError) {
  for (bool rising : {false, true}) {
    RunFigures run = run_with(rising, {}, rising ? 0 : kVdd);
    Judgement result = judge(flop_point(rising), run, Criterion::PushOut, kBaseline, true);
    EXPECT_EQ(result.outcome, Outcome::Error) << "output rising " << rising << ": " << result.reason;
    EXPECT_FALSE(result.reason.empty());
  }
}

TEST(JudgeConstraintRun, RunCutShortIsError) {
  RunFigures run;
  run.error = true;
  run.reason = "run cut short at 120 ps of 600 ps";
  for (bool must_switch : {false, true}) {
    for (Criterion criterion : {Criterion::PushOut, Criterion::PassFail}) {
      Judgement result = judge(flop_point(false), run, criterion, kBaseline, must_switch);
      EXPECT_EQ(result.outcome, Outcome::Error);
      EXPECT_EQ(result.reason, run.reason);
    }
  }
}

TEST(JudgeConstraintRun, OutputBetweenTheRailsIsError) {
  double low = kVdd * 10 / 100;
  double high = kVdd * 90 / 100;
  for (double final_value : {kVdd / 2, low + 1e-4, high - 1e-4}) {
    for (bool must_switch : {false, true}) {
      RunFigures run = run_with(false, {{kTestEdge + 40, false}}, final_value);
      Judgement result = judge(flop_point(false), run, Criterion::PassFail, kBaseline, must_switch);
      EXPECT_EQ(result.outcome, Outcome::Error) << "final " << final_value << " V";
      EXPECT_NE(result.reason.find("between the rails"), std::string::npos) << result.reason;
    }
  }
}

TEST(JudgeConstraintRun, OutputOnTheThresholdCountsAsRail) {
  double low = kVdd * 10 / 100;
  double high = kVdd * 90 / 100;
  EXPECT_EQ(judge(flop_point(false), run_with(false, {{kTestEdge + 40, false}}, low)).outcome, Outcome::Pass);
  EXPECT_EQ(judge(flop_point(true), run_with(true, {{kTestEdge + 40, true}}, high)).outcome, Outcome::Pass);
}

TEST(JudgeConstraintRun, WrongRailFails) {
  // The output makes its edge, then goes back to the old rail
  for (bool rising : {false, true}) {
    RunFigures run = run_with(rising, {{kTestEdge + 40, rising}, {kTestEdge + 60, !rising}}, rising ? 0 : kVdd);
    Judgement result = judge(flop_point(rising), run, Criterion::PassFail, kBaseline, false);
    EXPECT_EQ(result.outcome, Outcome::Fail) << "output rising " << rising << ": " << result.reason;
    EXPECT_NE(result.reason.find("wrong rail"), std::string::npos) << result.reason;
  }
}

TEST(JudgeConstraintRun, WrongRailInMustSwitchRunIsError) {
  for (bool rising : {false, true}) {
    RunFigures run = run_with(rising, {{kTestEdge + 40, rising}, {kTestEdge + 60, !rising}}, rising ? 0 : kVdd);
    Judgement result = judge(flop_point(rising), run, Criterion::PushOut, kBaseline, true);
    EXPECT_EQ(result.outcome, Outcome::Error) << "output rising " << rising << ": " << result.reason;
  }
}

TEST(JudgeConstraintRun, LastOutputEdgeIsTheOneJudged) {
  // A glitch through the threshold before the real edge: the later edge gives the delay
  RunFigures run = run_with(false, {{kTestEdge + 10, false}, {kTestEdge + 12, true}, {kTestEdge + 41, false}}, 0);
  Judgement result = judge(flop_point(false), run);
  EXPECT_EQ(result.outcome, Outcome::Pass) << result.reason;
  EXPECT_NEAR(result.delay_ps, 41, 1e-9);
}

TEST(JudgeConstraintRun, FirstClockEdgeInTheWindowIsTheTestEdge) {
  // A clock that rises again 30 ps later: the delay runs from the first of the two
  RunFigures run = switched(false, 40);
  run.figures["nodes"]["clk"] =
      to_json(node({{30, true}, {165, false}, {kTestEdge, true}, {kTestEdge + 20, false}, {kTestEdge + 30, true}}, kVdd));
  Judgement result = judge(flop_point(false), run);
  EXPECT_EQ(result.outcome, Outcome::Pass) << result.reason;
  EXPECT_NEAR(result.delay_ps, 40, 1e-9);
}

TEST(JudgeConstraintRun, OutputEdgesBeforeTheTestClockAreIgnored) {
  // The window opens 1 ps before the test clock ramp starts, at 294 ps
  double opens = kTestEdge - kClockRamp / 2 - 1;
  Judgement early = judge(flop_point(false), run_with(false, {{opens - 0.001, false}}, 0));
  EXPECT_EQ(early.outcome, Outcome::Fail) << early.reason;

  Judgement inside = judge(flop_point(false), run_with(false, {{opens + 0.001, false}}, 0));
  EXPECT_EQ(inside.outcome, Outcome::Pass) << inside.reason;
  EXPECT_NEAR(inside.delay_ps, opens + 0.001 - kTestEdge, 1e-9);
}

TEST(JudgeConstraintRun, MissingTestClockEdgeIsError) {
  RunFigures run = switched(false, 40);
  run.figures["nodes"]["clk"] = to_json(node({{30, true}, {165, false}}, 0));
  Judgement result = judge(flop_point(false), run);
  EXPECT_EQ(result.outcome, Outcome::Error);
  EXPECT_NE(result.reason.find("clock"), std::string::npos) << result.reason;
}

TEST(JudgeConstraintRun, MissingOrGarbledFiguresThrow) {
  RunFigures no_nodes = switched(false, 40);
  no_nodes.figures.erase("nodes");
  EXPECT_THROW(judge(flop_point(false), no_nodes), nlohmann::json::exception);

  RunFigures no_output = switched(false, 40);
  no_output.figures["nodes"].erase("qn");
  EXPECT_THROW(judge(flop_point(false), no_output), nlohmann::json::exception);

  RunFigures garbled = switched(false, 40);
  garbled.figures["nodes"]["qn"]["final"] = "low";
  EXPECT_THROW(judge(flop_point(false), garbled), nlohmann::json::exception);
}

TEST(Criterion, NamesRoundTripAndUnknownThrows) {
  EXPECT_EQ(parse_criterion("pushout"), Criterion::PushOut);
  EXPECT_EQ(parse_criterion("passfail"), Criterion::PassFail);
  EXPECT_EQ(criterion_name(parse_criterion("pushout")), "pushout");
  EXPECT_EQ(criterion_name(parse_criterion("passfail")), "passfail");
  EXPECT_THROW(parse_criterion("PushOut"), InputError);
  EXPECT_THROW(parse_criterion(""), InputError);
}

// Deck text

TEST(DeckPwl, EdgesFormatted) {
  Stimulus stimulus;
  stimulus.edges = {{100, 10, true}, {200, 20, false}};
  EXPECT_EQ(pwl_values(stimulus, 0.7), "0 0 95.0000p 0 105.0000p 0.7 190.0000p 0.7 210.0000p 0");

  Stimulus high;
  high.start_high = true;
  high.edges = {{50.25, 0.5, false}};
  EXPECT_EQ(pwl_values(high, 0.7), "0 0.7 50.0000p 0.7 50.5000p 0");

  Stimulus still;
  EXPECT_EQ(pwl_values(still, 0.7), "0 0");
}

TEST(DeckPwl, OverlappingEdgesThrow) {
  // Two edges of one sense cannot overlap; opposite ones meet (DeckPwl.NarrowPulse...)
  Stimulus overlap;
  overlap.edges = {{100, 10, true}, {104, 10, true}};
  EXPECT_THROW(pwl_values(overlap, 0.7), std::logic_error);
  Stimulus touching;
  touching.edges = {{100, 10, true}, {110, 10, true}};
  EXPECT_THROW(pwl_values(touching, 0.7), std::logic_error);
  Stimulus apart;
  apart.edges = {{100, 10, true}, {110.001, 10, false}};
  EXPECT_NO_THROW(pwl_values(apart, 0.7));
  // The first edge cannot start at or before 0 ps
  Stimulus early;
  early.edges = {{5, 10, true}};
  EXPECT_THROW(pwl_values(early, 0.7), std::logic_error);

  Stimulus reversed;
  reversed.edges = {{200, 10, true}, {100, 10, false}};
  EXPECT_THROW(pwl_values(reversed, 0.7), std::logic_error);
}

TEST(DeckPwl, EdgeAtTimeZeroThrows) {
  Stimulus at_zero;
  at_zero.edges = {{5, 10, true}};
  EXPECT_THROW(pwl_values(at_zero, 0.7), std::logic_error);

  Stimulus after_zero;
  after_zero.edges = {{5.001, 10, true}};
  EXPECT_NO_THROW(pwl_values(after_zero, 0.7));
}

class DeckText : public ::testing::Test {
 protected:
  void SetUp() override {
    setup_.model_path = "/models/7nm_TT.pm";
    setup_.osdi_path = "/models/bsimcmg.osdi";
    setup_.vdd = 0.7;
    setup_.temperature = 25;

    netlist_.cell = "DFFa";
    netlist_.ports = {"VSS", "VDD", "CLK", "D", "QN"};
    netlist_.text = ".SUBCKT DFFa VSS VDD CLK D QN\nNM0 QN D VSS VSS nmos_rvt l=2e-08 nfin=2\n.ENDS";

    spec_.kind = "constraint";
    spec_.title = "flop deck CLK to QN";
    spec_.setup = &setup_;
    spec_.netlist = &netlist_;
    spec_.inputs["CLK"].edges = {{100, 10, true}};
    spec_.inputs["D"].edges = {{60, 20, true}};
    spec_.clock_pin = "CLK";
    spec_.data_pin = "D";
    spec_.output = "QN";
    spec_.load_ff = 0.72;
    spec_.stop_ps = 500;
    spec_.max_step_ps = 2;
    spec_.saved = {"CLK", "D", "QN"};
    spec_.fields = {{"clock_pin", "CLK"}, {"output_pin", "QN"}, {"mid", "0.35"}, {"clock_edge", "rise"},
                    {"output_edge", "fall"}, {"final_at", "499.9900p"}};
    measures_ = {".meas tran t_clk when v(CLK)=0.35 rise=2", ".meas tran t_out when v(QN)=0.35 fall=last",
                 ".meas tran out_final find v(QN) at=499.9900p", ".meas tran clk_to_out param='t_out-t_clk'"};
  }

  static std::vector<std::string> lines(const std::string& text) {
    std::vector<std::string> result;
    size_t begin = 0;
    while (begin < text.size()) {
      size_t end = text.find('\n', begin);
      if (end == std::string::npos) end = text.size();
      result.push_back(text.substr(begin, end - begin));
      begin = end + 1;
    }
    return result;
  }

  static int line_of(const std::vector<std::string>& deck, const std::string& line) {
    for (size_t i = 0; i < deck.size(); ++i) {
      if (deck[i] == line) return static_cast<int>(i);
    }
    return -1;
  }

  SimulationSetup setup_;
  PreparedNetlist netlist_;
  DeckSpec spec_;
  std::vector<std::string> measures_;
};

TEST_F(DeckText, TranLine) {
  EXPECT_EQ(tran_line(spec_), "tran 0.2000p 500.0000p 0 2.0000p");
}

TEST_F(DeckText, StandaloneDeckContents) {
  std::string text = standalone_deck(spec_);
  auto deck = lines(text);
  ASSERT_FALSE(deck.empty());

  // Title first, because SPICE reads the first line as the title
  EXPECT_EQ(deck.front(), "* flop deck CLK to QN");
  EXPECT_EQ(deck.back(), ".end");
  EXPECT_EQ(deck[1].rfind(".option klu", 0), 0u) << deck[1];

  for (const std::string& line :
       {std::string(".temp 25"), std::string(".include /models/7nm_TT.pm"), std::string("vvdd vdd 0 0.7"),
        std::string("vvss vss 0 0"), std::string("vclk clk 0 pwl(0 0 95.0000p 0 105.0000p 0.7)"),
        std::string("vd d 0 pwl(0 0 50.0000p 0 70.0000p 0.7)"), std::string("xdut vss vdd clk d qn DFFa"),
        std::string("cload qn 0 0.72f")}) {
    EXPECT_GE(line_of(deck, line), 0) << line << "\n" << text;
  }

  // Analysis, measures, then the control block
  int tran = line_of(deck, ".tran 0.2000p 500.0000p 0 2.0000p");
  ASSERT_GE(tran, 0) << text;
  int previous = tran;
  for (const auto& measure : measures_) {
    int at = line_of(deck, measure);
    EXPECT_GT(at, previous) << measure << "\n" << text;
    previous = at;
  }
  int control = line_of(deck, ".control");
  int osdi = line_of(deck, "pre_osdi /models/bsimcmg.osdi");
  int threads = line_of(deck, "set num_threads=1");
  int endc = line_of(deck, ".endc");
  EXPECT_GT(control, previous) << text;
  EXPECT_GT(osdi, control) << text;
  EXPECT_GT(threads, control) << text;
  EXPECT_GT(endc, osdi) << text;
  EXPECT_GT(endc, threads) << text;
}

TEST_F(DeckText, NetlistTextIncludedWhole) {
  std::string text = standalone_deck(spec_);
  EXPECT_NE(text.find(netlist_.text + "\n"), std::string::npos) << text;
}

TEST_F(DeckText, AlterLinesCarryThePoint) {
  spec_.load_ff = 1.44;
  auto alter = alter_lines(spec_);
  ASSERT_EQ(alter.size(), 3u);
  EXPECT_EQ(alter[0], "alter @vclk[pwl] = [ 0 0 95.0000p 0 105.0000p 0.7 ]");
  EXPECT_EQ(alter[1], "alter @vd[pwl] = [ 0 0 50.0000p 0 70.0000p 0.7 ]");
  EXPECT_EQ(alter[2], "alter cload = 1.44e-15");
}

TEST_F(DeckText, OverlappingStimulusRefused) {
  spec_.inputs["CLK"].edges = {{100, 10, true}, {102, 10, true}};
  EXPECT_THROW(standalone_deck(spec_), std::logic_error);
  EXPECT_THROW(alter_lines(spec_), std::logic_error);
}

// Batch figures

TEST(ParseMeasures, ReadsNameValueLines) {
  auto figures = parse_measures(
      "Measurements for Transient Analysis\n"
      "\n"
      "t_clk               =   3.25500e-10\n"
      "t_out               =  3.654321e-10\n"
      "out_final           =  -1.234000e-05\n"
      "clk_to_out          =  3.99321e-11\n"
      "name = 1.23e-11\n"
      "a_to_y              =  7.34478e-12 targ=  2.23448e-11 trig=  1.50000e-11\n");
  ASSERT_EQ(figures.size(), 6u);
  EXPECT_DOUBLE_EQ(figures.at("t_clk"), 3.255e-10);
  EXPECT_DOUBLE_EQ(figures.at("t_out"), 3.654321e-10);
  EXPECT_DOUBLE_EQ(figures.at("out_final"), -1.234e-05);
  EXPECT_DOUBLE_EQ(figures.at("clk_to_out"), 3.99321e-11);
  EXPECT_DOUBLE_EQ(figures.at("name"), 1.23e-11);
  EXPECT_DOUBLE_EQ(figures.at("a_to_y"), 7.34478e-12);
}

TEST(ParseMeasures, FailedMeasureLeftOut) {
  auto figures = parse_measures(
      "Error: measure  t_out  when(WHEN) : out of interval\n"
      " .meas tran t_out when v(qn)=0.35 fall=last failed!\n"
      "t_clk               =   3.25500e-10\n"
      "name = failed\n"
      "clk_to_out          =   failed\n");
  EXPECT_EQ(figures.size(), 1u);
  EXPECT_EQ(figures.count("name"), 0u);
  EXPECT_EQ(figures.count("clk_to_out"), 0u);
  EXPECT_EQ(figures.count("t_out"), 0u);
  EXPECT_DOUBLE_EQ(figures.at("t_clk"), 3.255e-10);
}

TEST(ParseMeasures, OtherOutputLeftOut) {
  auto figures = parse_measures(
      "Total analysis time (seconds) = 0.0024\n"
      "Maximum ngspice program size =   16.801 MB.\n"
      "Netlist line no. 10:\n"
      "name2 = 1.2e-11x\n"
      "= 1e-12\n"
      "random words\n"
      "\n");
  EXPECT_TRUE(figures.empty()) << figures.size() << " figures read";
}

TEST(ParseMeasures, GarbledNumberLeftOut) {
  // Number characters that form no number are dropped, and the lines after them still count
  std::map<std::string, double> figures;
  ASSERT_NO_THROW(figures = parse_measures("t_dot = .\nt_sign = -\nt_letter = e\nt_ok = 2e-12\n"));
  EXPECT_EQ(figures.count("t_dot"), 0u);
  EXPECT_EQ(figures.count("t_sign"), 0u);
  EXPECT_EQ(figures.count("t_letter"), 0u);
  EXPECT_DOUBLE_EQ(figures.at("t_ok"), 2e-12);
}

TEST(ParseMeasures, NumberWithTrailingGarbageLeftOut) {
  auto figures = parse_measures("t_twice = 1.2.3\nt_signs = 1e-12-5\nt_ok = 2e-12\n");
  EXPECT_EQ(figures.count("t_twice"), 0u) << figures["t_twice"];
  EXPECT_EQ(figures.count("t_signs"), 0u) << figures["t_signs"];
  EXPECT_DOUBLE_EQ(figures.at("t_ok"), 2e-12);
}

TEST(ParseMeasures, EmptyOutputGivesNothing) { EXPECT_TRUE(parse_measures("").empty()); }

}  // namespace
}  // namespace pl
