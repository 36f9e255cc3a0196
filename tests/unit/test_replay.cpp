#include <gtest/gtest.h>

#include <string>

#include "check/replay.h"

namespace pl {
namespace {

constexpr double kVdd = 0.7;
const Thresholds kThresholds{10, 50, 90};

// Synthetic .meas figures of the four decks of one entry

Measures delay_deck(const std::string& measure, double delay_ps, double final_value = kVdd) {
  return {{measure, delay_ps * 1e-12}, {"out_final", final_value}};
}

ReplayDecks closing_decks(double written_ps, double nearer_ps) {
  return {delay_deck("data_to_out", 14.8), delay_deck("data_to_out", 14.801), delay_deck("data_to_out", written_ps),
          delay_deck("data_to_out", nearer_ps)};
}

Measures glitch_deck(double maximum, double minimum, double final_value) {
  return {{"out_max", maximum}, {"out_min", minimum}, {"out_final", final_value}};
}

// The output holds the low rail; the baseline's glitch is 4.3 mV, so the bound is 39.3 mV
ReplayDecks low_glitch_decks(double written_v, double nearer_v, double nearer_final = 1e-5) {
  return {glitch_deck(0.0043, -0.001, 1e-5), glitch_deck(0.0045, -0.001, 1e-5), glitch_deck(written_v, -0.002, 1e-5),
          glitch_deck(nearer_v, -0.002, nearer_final)};
}

ReplayResult judge(ArcClass arc_class, const ReplayDecks& decks, bool output_rising = true) {
  return judge_replay(arc_class, decks, output_rising, kVdd, kThresholds);
}

// Closing edge

TEST(ReplayClosingEdge, DegradationInTheBandAndNearerFailingPasses) {
  auto result = judge(ArcClass::ClosingEdge, closing_decks(15.54, 15.7));
  EXPECT_TRUE(result.pass) << result.reason;
  EXPECT_NEAR(result.baseline, 14.8, 1e-9);
  EXPECT_NEAR(result.degradation_pct, 5.0, 0.01);
  EXPECT_EQ(result.nearer_outcome, "fail");
}

TEST(ReplayClosingEdge, DegradationJustOutsideTheBandFailsOnBothSides) {
  auto over = judge(ArcClass::ClosingEdge, closing_decks(14.8 * 1.0551, 16));
  EXPECT_FALSE(over.pass);
  EXPECT_NE(over.reason.find("outside 5 +- 0.5%"), std::string::npos) << over.reason;
  auto inside_over = judge(ArcClass::ClosingEdge, closing_decks(14.8 * 1.0549, 16));
  EXPECT_TRUE(inside_over.pass) << inside_over.reason;
  auto under = judge(ArcClass::ClosingEdge, closing_decks(14.8 * 1.0449, 16));
  EXPECT_FALSE(under.pass);
  EXPECT_NE(under.reason.find("outside 5 +- 0.5%"), std::string::npos) << under.reason;
  auto inside_under = judge(ArcClass::ClosingEdge, closing_decks(14.8 * 1.0451, 16));
  EXPECT_TRUE(inside_under.pass) << inside_under.reason;
}

TEST(ReplayClosingEdge, CliffWithoutPushOutFails) {
  // The output follows D faster than the baseline and 0.5 ps nearer ends on the old rail
  auto decks = closing_decks(14.4, 14.5);
  decks.nearer["out_final"] = 0;
  auto result = judge(ArcClass::ClosingEdge, decks);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.reason.find("degradation -2.703% outside"), std::string::npos) << result.reason;
}

// A cliff entry: a capture under 5.5% at the written offset and none 0.5 ps nearer

ReplayResult judge_cliff(const ReplayDecks& decks) {
  return judge_replay(ArcClass::ClosingEdge, decks, true, kVdd, kThresholds, true);
}

ReplayDecks cliff_decks(double written_ps) {
  auto decks = closing_decks(written_ps, 14.5);
  decks.nearer["out_final"] = 0;
  return decks;
}

TEST(ReplayCliff, CaptureUnderTheBoundAndNoCaptureNearerPasses) {
  auto result = judge_cliff(cliff_decks(14.4));
  EXPECT_TRUE(result.pass) << result.reason;
  EXPECT_TRUE(result.cliff);
  EXPECT_NEAR(result.degradation_pct, -2.703, 0.001);
}

TEST(ReplayCliff, DegradationJustUnderFivePointFivePercentPassesAndAtItFails) {
  auto under = judge_cliff(cliff_decks(14.8 * 1.054));
  EXPECT_TRUE(under.pass) << under.reason;
  auto at = judge_cliff(cliff_decks(14.8 * 1.055));
  EXPECT_FALSE(at.pass);
  EXPECT_NE(at.reason.find("not under 5.5%"), std::string::npos) << at.reason;
}

TEST(ReplayCliff, NearerThatStillCapturesFails) {
  // 0.5 ps nearer captures late, which fails push-out but is no cliff
  auto decks = closing_decks(14.4, 14.8 * 1.2);
  auto result = judge_cliff(decks);
  EXPECT_FALSE(result.pass);
  EXPECT_EQ(result.reason, "0.5 ps nearer the edge still captures");
  EXPECT_TRUE(judge(ArcClass::ClosingEdge, closing_decks(15.54, 14.8 * 1.2)).pass);
}

TEST(ReplayCliff, WrittenOffsetThatDoesNotCaptureFails) {
  auto decks = cliff_decks(14.4);
  decks.written["out_final"] = 0;
  auto result = judge_cliff(decks);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.reason.find("the written offset gives fail"), std::string::npos) << result.reason;
}

TEST(ReplayCliff, OrdinaryRuleStillAsksForTheBand) {
  EXPECT_FALSE(judge(ArcClass::ClosingEdge, cliff_decks(14.4)).pass);
}

TEST(ReplayCliff, GlitchArcHasNoCliff) {
  auto result = judge_replay(ArcClass::Glitch, low_glitch_decks(0.02, 0.05), false, kVdd, kThresholds, true);
  EXPECT_FALSE(result.pass);
  EXPECT_EQ(result.reason, "a glitch arc has no cliff entry");
}

TEST(ReplayClosingEdge, NearerThatStillPassesFails) {
  auto result = judge(ArcClass::ClosingEdge, closing_decks(15.54, 15.5));
  EXPECT_FALSE(result.pass);
  EXPECT_EQ(result.reason, "0.5 ps nearer the edge still passes");
}

TEST(ReplayClosingEdge, ReadsDataToOutNotClockToOut) {
  ReplayDecks decks{delay_deck("clk_to_out", 14.8), delay_deck("clk_to_out", 14.8), delay_deck("clk_to_out", 15.54),
                    delay_deck("clk_to_out", 15.7)};
  auto result = judge(ArcClass::ClosingEdge, decks);
  EXPECT_FALSE(result.pass);
  EXPECT_EQ(result.reason, "baseline: no data_to_out in a deck that must switch");
  EXPECT_TRUE(judge(ArcClass::Edge, decks).pass);
}

TEST(ReplayClosingEdge, UnflatBaselineFails) {
  auto decks = closing_decks(15.54, 15.7);
  decks.flatness = delay_deck("data_to_out", 14.8 * 1.0011);
  auto result = judge(ArcClass::ClosingEdge, decks);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.reason.find("not flat within 0.1%"), std::string::npos) << result.reason;
  decks.flatness = delay_deck("data_to_out", 14.8 * 1.0009);
  EXPECT_TRUE(judge(ArcClass::ClosingEdge, decks).pass);
}

TEST(ReplayClosingEdge, MissingOrBetweenTheRailsFails) {
  auto decks = closing_decks(15.54, 15.7);
  decks.written.erase("out_final");
  auto missing = judge(ArcClass::ClosingEdge, decks);
  EXPECT_FALSE(missing.pass);
  EXPECT_NE(missing.reason.find("printed no out_final"), std::string::npos) << missing.reason;

  decks = closing_decks(15.54, 15.7);
  decks.written.erase("data_to_out");
  EXPECT_FALSE(judge(ArcClass::ClosingEdge, decks).pass);

  decks = closing_decks(15.54, 15.7);
  decks.nearer["out_final"] = 0.35;
  auto between = judge(ArcClass::ClosingEdge, decks);
  EXPECT_FALSE(between.pass);
  EXPECT_NE(between.reason.find("between the rails"), std::string::npos) << between.reason;
}

// Glitch arcs, judged by offset

TEST(ReplayGlitch, WrittenUnderTheBoundAndNearerOverItPasses) {
  auto result = judge(ArcClass::Glitch, low_glitch_decks(0.0374, 0.0644), false);
  EXPECT_TRUE(result.pass) << result.reason;
  EXPECT_NEAR(result.baseline, 0.0043, 1e-12);
  EXPECT_NEAR(result.glitch_bound_v, 0.0043 + 0.035, 1e-12);
  EXPECT_NEAR(result.at_written, 0.0374, 1e-12);
}

TEST(ReplayGlitch, WrittenJustOverTheBoundFails) {
  auto result = judge(ArcClass::Glitch, low_glitch_decks(0.0394, 0.0644), false);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.reason.find("the written offset gives fail"), std::string::npos) << result.reason;
  EXPECT_TRUE(judge(ArcClass::Glitch, low_glitch_decks(0.0392, 0.0644), false).pass);
}

TEST(ReplayGlitch, NearerUnderTheBoundFails) {
  auto result = judge(ArcClass::Glitch, low_glitch_decks(0.0374, 0.0392), false);
  EXPECT_FALSE(result.pass);
  EXPECT_EQ(result.reason, "0.5 ps nearer the edge still passes");
}

TEST(ReplayGlitch, NearerOnTheWrongRailFailsAsItShould) {
  auto result = judge(ArcClass::Glitch, low_glitch_decks(0.0374, 0.7, 0.7), false);
  EXPECT_TRUE(result.pass) << result.reason;
  EXPECT_EQ(result.nearer_outcome, "fail");
}

TEST(ReplayGlitch, HighRailMeasuresTheDip) {
  ReplayDecks decks{glitch_deck(0.701, 0.6957, 0.7), glitch_deck(0.701, 0.6956, 0.7), glitch_deck(0.7, 0.665, 0.7),
                    glitch_deck(0.7, 0.64, 0.7)};
  auto result = judge(ArcClass::Glitch, decks, true);
  EXPECT_TRUE(result.pass) << result.reason;
  EXPECT_NEAR(result.baseline, 0.0043, 1e-9);
  // The same decks read against the low rail see a full swing
  EXPECT_FALSE(judge(ArcClass::Glitch, decks, false).pass);
}

TEST(ReplayGlitch, LargerExcursionCountsInBothOrders) {
  // Overshoot above the low rail larger than the undershoot, and the other way round
  auto up = low_glitch_decks(0.0374, 0.0644);
  up.written = glitch_deck(0.0394, -0.010, 1e-5);
  EXPECT_FALSE(judge(ArcClass::Glitch, up, false).pass);
  auto down = low_glitch_decks(0.0374, 0.0644);
  down.written = glitch_deck(0.010, -0.0394, 1e-5);
  EXPECT_FALSE(judge(ArcClass::Glitch, down, false).pass);
  down.written = glitch_deck(0.010, -0.0392, 1e-5);
  EXPECT_TRUE(judge(ArcClass::Glitch, down, false).pass);
}

TEST(ReplayGlitch, FlatnessWithinOneMillivolt) {
  auto decks = low_glitch_decks(0.0374, 0.0644);
  decks.flatness = glitch_deck(0.0053 + 1e-6, -0.001, 1e-5);
  auto result = judge(ArcClass::Glitch, decks, false);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.reason.find("not flat within 1 mV"), std::string::npos) << result.reason;
  decks.flatness = glitch_deck(0.0053 - 1e-6, -0.001, 1e-5);
  EXPECT_TRUE(judge(ArcClass::Glitch, decks, false).pass);
}

TEST(ReplayGlitch, BaselineAtFivePercentOfTheSwingIsError) {
  auto decks = low_glitch_decks(0.0374, 0.0644);
  decks.baseline = glitch_deck(0.035, -0.001, 1e-5);
  auto result = judge(ArcClass::Glitch, decks, false);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.reason.find("baseline: glitch 35.00 mV in a checking run"), std::string::npos) << result.reason;
}

TEST(ReplayGlitch, MissingMeasureFails) {
  for (const char* name : {"out_max", "out_min", "out_final"}) {
    auto decks = low_glitch_decks(0.0374, 0.0644);
    decks.written.erase(name);
    auto result = judge(ArcClass::Glitch, decks, false);
    EXPECT_FALSE(result.pass) << name;
    EXPECT_NE(result.reason.find(std::string("printed no ") + name), std::string::npos) << result.reason;
  }
  auto decks = low_glitch_decks(0.0374, 0.0644);
  decks.baseline.clear();
  EXPECT_FALSE(judge(ArcClass::Glitch, decks, false).pass);
}

TEST(ReplayGlitch, BetweenTheRailsFails) {
  auto result = judge(ArcClass::Glitch, low_glitch_decks(0.0374, 0.4, 0.35), false);
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.reason.find("0.5 ps nearer the edge: output ends the window between the rails"), std::string::npos)
      << result.reason;
}

// Report lines name the class and print its figures

TEST(ReplayLine, GlitchLineGivesMillivolts) {
  auto result = judge(ArcClass::Glitch, low_glitch_decks(0.0374, 0.0644), false);
  result.written_ps = 3.125;
  result.period_ps = 400;
  EXPECT_EQ(replay_line("hold_falling.D.rise 5:5", result),
            "PASS hold_falling.D.rise 5:5 (glitch) written 3.1250 ps, period 400.00 ps, baseline glitch 4.30 mV "
            "(flatness 4.50 mV), written glitch 37.40 mV against 39.30 mV, 0.5 ps nearer fail (glitch 64.40 mV)");
}

TEST(ReplayLine, ClosingEdgeLineGivesDataToOut) {
  auto result = judge(ArcClass::ClosingEdge, closing_decks(15.54, 15.7));
  result.written_ps = 5.8594;
  result.period_ps = 400;
  EXPECT_EQ(replay_line("setup_falling.D.rise 5:5", result),
            "PASS setup_falling.D.rise 5:5 (closing edge) written 5.8594 ps, period 400.00 ps, data_to_out baseline "
            "14.800 ps, written 15.540 ps, degradation 5.000%, 0.5 ps nearer fail");
}

TEST(ReplayLeftOut, OnlyAnEntryThatRecordsItsMissIsLeftOut) {
  EXPECT_TRUE(left_out_entry(false, "unconverged: push-out -2.729% at the passing end"));
  EXPECT_TRUE(left_out_entry(false, "error: no failing offset within a quarter period"));
  EXPECT_FALSE(left_out_entry(false, "ok"));
  EXPECT_FALSE(left_out_entry(false, ""));
  EXPECT_FALSE(left_out_entry(true, "ok"));
}

TEST(SampleMisses, SameKindOfMissAgreesInBothOrders) {
  std::string unconverged = "unconverged: push-out -2.729% at the passing end";
  std::string error = "error: no failing offset within a quarter period";
  EXPECT_TRUE(misses_agree(unconverged, "unconverged: push-out -2.731% at the passing end"));
  EXPECT_TRUE(misses_agree(error, error));
  EXPECT_FALSE(misses_agree(unconverged, error));
  EXPECT_FALSE(misses_agree(error, unconverged));
  EXPECT_FALSE(misses_agree("ok", unconverged));
  EXPECT_FALSE(misses_agree(unconverged, "ok"));
  EXPECT_FALSE(misses_agree("", ""));
}

}  // namespace
}  // namespace pl
