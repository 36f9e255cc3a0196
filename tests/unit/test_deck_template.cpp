#include <fstream>
#include <sstream>

#include "search/constraint.h"
#include "search/delay.h"
#include "spice/deck_template.h"
#include "test_support.h"

namespace pl {
namespace {

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  EXPECT_TRUE(in.good()) << path;
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string case_deck(const std::string& name) {
  return read_text(std::string(PROJECT_ROOT) + "/tests/cases/decks/" + name);
}

DeckTemplate parse_case(const std::string& name) {
  return parse_deck_template(name, case_deck(name), deck_fields("constraint"));
}

// Parsing

TEST(DeckTemplate, GoodTemplateParses) {
  DeckTemplate deck = parse_case("good_constraint.sp");
  EXPECT_EQ(deck.name, "good_constraint.sp");
  EXPECT_EQ(deck.lines.front(), "* {title}");
  EXPECT_EQ(deck.lines.back(), ".end");
}

TEST(DeckTemplate, BuiltInTemplatesParse) {
  for (const char* kind : {"constraint", "delay", "capacitance"}) {
    const DeckTemplate& deck = deck_template(kind);
    EXPECT_EQ(deck.name, std::string("decks/") + kind + ".sp");
    EXPECT_EQ(deck.lines.front(), "* {title}");
  }
  expect_input_error([] { deck_template("latch"); }, "no deck template of kind 'latch'");
}

TEST(DeckTemplate, BuiltInTemplatesAreTheFilesInDecks) {
  for (const char* kind : {"constraint", "delay", "capacitance"}) {
    std::string text = read_text(std::string(PROJECT_ROOT) + "/decks/" + kind + ".sp");
    EXPECT_EQ(parse_deck_template(kind, text, deck_fields(kind)).lines, deck_template(kind).lines) << kind;
  }
}

TEST(DeckTemplate, UnknownFieldFails) {
  expect_input_error([] { parse_case("unknown_field.sp"); }, "unknown_field.sp:16: unknown field {final_time}");
}

TEST(DeckTemplate, NoTitleLineFails) {
  expect_input_error([] { parse_case("no_title.sp"); }, "no_title.sp:1: no title line");
  expect_input_error([] { parse_case("title_without_field.sp"); }, "title_without_field.sp:1: no title line");
  expect_input_error([] { parse_deck_template("empty.sp", "", deck_fields("constraint")); },
                     "empty.sp:1: no title line");
}

TEST(DeckTemplate, UnclosedFieldFails) {
  expect_input_error([] { parse_case("unclosed_field.sp"); }, "unclosed_field.sp:9: field opened at column 32");
}

TEST(DeckTemplate, StrayClosingBraceFails) {
  expect_input_error([] { parse_case("stray_brace.sp"); }, "stray_brace.sp:6: '}' without an opening '{'");
}

TEST(DeckTemplate, FieldNeverUsedFails) {
  expect_input_error([] { parse_case("unused_field.sp"); }, "field {final_at} is never used");
}

TEST(DeckTemplate, MeasureBeforeTranFails) {
  expect_input_error([] { parse_case("meas_before_tran.sp"); }, "meas_before_tran.sp:13: .meas before the .tran line");
}

TEST(DeckTemplate, NoTranLineFails) {
  expect_input_error([] { parse_case("no_tran.sp"); }, "no_tran.sp:13: no .tran line");
}

// Filling

TEST(DeckTemplate, FieldLeftUnfilledFails) {
  DeckTemplate deck = parse_case("good_constraint.sp");
  std::map<std::string, std::string> values;
  for (const auto& field : deck_fields("constraint")) values[field] = "x";
  EXPECT_NO_THROW(fill_deck_template(deck, values));
  values.erase("final_at");
  expect_input_error([&] { fill_deck_template(deck, values); },
                     "good_constraint.sp:16: field {final_at} left unfilled");
}

TEST(DeckTemplate, FillReplacesEveryField) {
  DeckTemplate deck = parse_deck_template("two.sp", "* {title} {title}\n.tran {step} 1p\n.end\n", {"title", "step"});
  EXPECT_EQ(fill_deck_template(deck, {{"title", "a"}, {"step", "0.1p"}}), "* a a\n.tran 0.1p 1p\n.end\n");
}

// Held inputs: a field alone on its line and filled with nothing leaves the line out
TEST(DeckTemplate, EmptyFieldAloneOnItsLineIsLeftOut) {
  DeckTemplate deck = parse_deck_template("held.sp", "* {title}\n{held_sources}\n.tran {step} 1p\n.end\n",
                                          {"title", "step", "held_sources"});
  EXPECT_EQ(fill_deck_template(deck, {{"title", "a"}, {"step", "0.1p"}, {"held_sources", ""}}),
            "* a\n.tran 0.1p 1p\n.end\n");
  EXPECT_EQ(fill_deck_template(deck, {{"title", "a"}, {"step", "0.1p"}, {"held_sources", "vse se 0 0\nvsi si 0 0.7"}}),
            "* a\nvse se 0 0\nvsi si 0 0.7\n.tran 0.1p 1p\n.end\n");

  // Left unfilled, the line is an error all the same
  expect_input_error([&] { fill_deck_template(deck, {{"title", "a"}, {"step", "0.1p"}}); },
                     "held.sp:2: field {held_sources} left unfilled");
}

TEST(DeckTemplate, EmptyFieldBesideOtherTextKeepsItsLine) {
  DeckTemplate deck =
      parse_deck_template("beside.sp", "* {title}\n* held: {held_sources}\n {held_sources}\n.tran {step} 1p\n.end\n",
                          {"title", "step", "held_sources"});
  EXPECT_EQ(fill_deck_template(deck, {{"title", "a"}, {"step", "0.1p"}, {"held_sources", ""}}),
            "* a\n* held: \n \n.tran 0.1p 1p\n.end\n");
}

TEST(DeckTemplate, HeldSourcesOneLineEach) {
  SimulationSetup setup;
  setup.vdd = 0.7;
  DeckSpec spec;
  spec.kind = "constraint";
  spec.setup = &setup;
  spec.clock_pin = "CLK";
  spec.data_pin = "D";
  spec.inputs["CLK"] = Stimulus();
  spec.inputs["D"] = Stimulus();
  EXPECT_EQ(held_source_lines(spec), "");
  spec.held = {{"SE", false}, {"SI", true}};
  EXPECT_EQ(held_source_lines(spec), "vse se 0 0\nvsi si 0 0.7");
  spec.held = {{"SI", true}, {"SE", false}};
  EXPECT_EQ(held_source_lines(spec), "vsi si 0 0.7\nvse se 0 0");

  // A pin that is also driven, as data, as clock or as another input
  for (const char* pin : {"D", "CLK"}) {
    spec.held = {{"SE", false}, {pin, true}};
    EXPECT_THROW(held_source_lines(spec), std::logic_error) << pin;
  }
  spec.inputs["SI"] = Stimulus();
  spec.held = {{"SI", true}};
  EXPECT_THROW(held_source_lines(spec), std::logic_error);
}

// The decks written before the templates, by `pushout deck` of the same points (commit 00f18f1),
// kept in tests/fixtures/previous_decks; the filled templates must give the same text
class PreviousDecks : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    context_ = new CellContext(load_cell_context(std::string(PROJECT_ROOT) + "/cells/DFFHQNx1_ASAP7_75t_R.toml"));
  }
  static void TearDownTestSuite() {
    delete context_;
    context_ = nullptr;
  }

  static std::string previous(const std::string& name) {
    std::string text = read_text(std::string(PROJECT_ROOT) + "/tests/fixtures/previous_decks/" + name);
    // The fixtures were written with the kit in /opt/pdk
    std::string root = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "/opt/pdk";
    for (std::size_t at = text.find("/opt/pdk/"); root != "/opt/pdk" && at != std::string::npos;
         at = text.find("/opt/pdk/", at + root.size()))
      text.replace(at, 8, root);
    return text;
  }

  // The previous decks capped every run at a tenth of the 6.25 ps store-edge ramp. The cap now
  // follows the ramps that set the measurement, so only the .tran line's step and largest step
  // may differ: this swaps in the hand-calculated pair after checking the old one.
  static std::string restepped(std::string text, const std::string& old_step, const std::string& old_largest,
                               const std::string& step, const std::string& largest) {
    std::size_t at = text.find("\n.tran ");
    EXPECT_NE(at, std::string::npos);
    if (at == std::string::npos) return text;
    std::size_t end = text.find('\n', at + 1);
    std::istringstream line(text.substr(at + 1, end - at - 1));
    std::string command, first, stop, zero, last;
    line >> command >> first >> stop >> zero >> last;
    EXPECT_EQ(first, old_step);
    EXPECT_EQ(last, old_largest);
    return text.substr(0, at + 1) + ".tran " + step + " " + stop + " " + zero + " " + largest + text.substr(end);
  }

  static std::string constraint(const std::string& group, double data_slew, double clock_slew, double offset,
                                int step_divisor) {
    Runner runner(context_->setup, context_->thresholds, ":memory:");
    ConstraintSearch search(*context_, runner, parse_constraint_group(context_->cell, group));
    double period = search.initial_period(data_slew, clock_slew);
    return standalone_deck(search.point(data_slew, clock_slew, offset, period, step_divisor).spec);
  }

  static CellContext* context_;
};
CellContext* PreviousDecks::context_ = nullptr;

TEST_F(PreviousDecks, SetupPointUnchanged) {
  // 20 ps data slew: a 25 ps ramp, so the 2 ps limit
  EXPECT_EQ(constraint("setup_rising.D.rise", 20, 40, 8.4, 1),
            restepped(previous("setup_rising.D.rise_20_40_8.4.sp"), "0.0625p", "0.6250p", "0.2000p", "2.0000p"));
}

TEST_F(PreviousDecks, HalfStepHoldPointUnchanged) {
  // 10 ps data slew: a 12.5 ps ramp, 1.25 ps, halved
  EXPECT_EQ(constraint("hold_rising.D.fall", 10, 80, 3.25, 2),
            restepped(previous("hold_rising.D.fall_10_80_3.25_half.sp"), "0.0312p", "0.3125p", "0.0625p", "0.6250p"));
}

TEST_F(PreviousDecks, DelayPointUnchanged) {
  const ArcConfig* arc = nullptr;
  for (const auto& candidate : context_->cell.arcs)
    if (candidate.kind == "delay") arc = &candidate;
  ASSERT_NE(arc, nullptr);
  EXPECT_EQ(standalone_deck(delay_point(*context_, *arc, 20, 2.88).spec),
            restepped(previous("delay.CLK.QN_20_2.88.sp"), "0.0625p", "0.6250p", "0.2000p", "2.0000p"));
}

TEST_F(PreviousDecks, CapacitancePointsUnchanged) {
  EXPECT_EQ(standalone_deck(capacitance_point(*context_, "D").spec), previous("pins.D.sp"));
  EXPECT_EQ(standalone_deck(capacitance_point(*context_, "CLK").spec), previous("pins.CLK.sp"));
}

// DFFLQNx2's decks as the tool of its study wrote them (commit de3417e)
class StudyDecks : public PreviousDecks {
 protected:
  static void SetUpTestSuite() {
    context_ = new CellContext(load_cell_context(std::string(PROJECT_ROOT) + "/cells/DFFLQNx2_ASAP7_75t_L.toml"));
  }
};

TEST_F(StudyDecks, FallingFlopDecksUnchanged) {
  EXPECT_EQ(constraint("setup_falling.D.rise", 20, 40, 8.4, 1),
            restepped(previous("DFFLQNx2.setup_falling.D.rise_20_40_8.4.sp"), "0.0625p", "0.6250p", "0.2000p",
                      "2.0000p"));
  const ArcConfig* arc = nullptr;
  for (const auto& candidate : context_->cell.arcs)
    if (candidate.kind == "delay") arc = &candidate;
  ASSERT_NE(arc, nullptr);
  EXPECT_EQ(standalone_deck(delay_point(*context_, *arc, 20, 5.76).spec),
            restepped(previous("DFFLQNx2.delay.CLK.QN_20_5.76.sp"), "0.0625p", "0.6250p", "0.2000p", "2.0000p"));
  EXPECT_EQ(standalone_deck(capacitance_point(*context_, "CLK").spec), previous("DFFLQNx2.pins.CLK.sp"));
}

}  // namespace
}  // namespace pl
