#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>
#include <iterator>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "cell/cell_config.h"
#include "common/error.h"
#include "search/constraint.h"
#include "test_support.h"

namespace {

using Levels = std::vector<std::pair<std::string, bool>>;

const std::string kScanFlop = std::string(PROJECT_ROOT) + "/cells/SDFHx1_ASAP7_75t_R.toml";

// The scan flop's description up to its arcs
const std::string kHead = R"toml(name = "SDFHx1_ASAP7_75t_R"
flavour = "RVT"
netlist = "asap7sc7p5t_28_R.sp"
liberty = "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
lef = "asap7sc7p5t_28_R_1x_220121a.lef"
output = "QN"
output_inverted = true
nominal_delay_ps = 48

[storage]
kind = "ff"
variables = ["IQN", "IQNN"]
clocked_on = "CLK"
next_state = "!((SE & SI) | (!SE & D))"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "SE"
direction = "input"

[[pin]]
name = "SI"
direction = "input"

[[pin]]
name = "QN"
direction = "output"
function = "IQN"
)toml";

std::string side(const std::string& when, const std::string& sdf_cond) {
  return "\n[[arc.side]]\nwhen = \"" + when + "\"\nsdf_cond = \"" + sdf_cond + "\"\n";
}

// With the sdf_cond that agrees with a product of pin levels, and a placeholder where the when is
// refused before its sdf_cond is read
std::string side(const std::string& when) {
  std::optional<Levels> literals;
  try {
    literals = pl::BoolExpr::parse(when).product();
  } catch (const std::invalid_argument&) {
  }
  if (!literals) return side(when, "SE == 1'b0");
  std::string sdf_cond;
  for (const auto& [pin, high] : *literals)
    sdf_cond += (sdf_cond.empty() ? "" : " && ") + pin + " == 1'b" + (high ? "1" : "0");
  return side(when, sdf_cond);
}

std::string delay_arc(const std::vector<std::string>& whens = {"!SE & !SI", "D & SE"}) {
  std::string text =
      "\n[[arc]]\nkind = \"delay\"\npin = \"QN\"\nrelated_pin = \"CLK\"\ntiming_type = \"rising_edge\"\n"
      "timing_sense = \"non_unate\"\n";
  for (const auto& when : whens) text += side(when);
  return text;
}

std::string setup_arc(const std::vector<std::string>& whens = {"!SE & SI", "!SE & !SI"}) {
  std::string text =
      "\n[[arc]]\nkind = \"constraint\"\npin = \"D\"\nrelated_pin = \"CLK\"\ntiming_type = \"setup_rising\"\n";
  for (const auto& when : whens) text += side(when);
  return text;
}

// 1-based line of the last occurrence of `marker`
int line_of(const std::string& text, const std::string& marker) {
  std::size_t at = text.rfind(marker);
  EXPECT_NE(at, std::string::npos) << marker;
  if (at == std::string::npos) return 0;
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(at), '\n'));
}

class SideStateReader : public pl::FolderTest {
 protected:
  std::string write(const std::string& text) {
    std::string path = file("scan.toml");
    std::ofstream(path) << text;
    return path;
  }

  // The description is refused, naming the file, the line of the `when` given and the reason
  void expect_refused(const std::string& text, const std::string& when, const std::string& reason) {
    std::string path = write(text);
    std::string message = pl::input_error_of([&] { pl::read_cell_config(path); });
    std::string place = "scan.toml:" + std::to_string(line_of(text, "when = \"" + when + "\"")) + ": ";
    EXPECT_NE(message.find(place), std::string::npos) << "expected " << place << "\n" << message;
    EXPECT_NE(message.find(reason), std::string::npos) << "expected " << reason << "\n" << message;
  }
};

pl::BoolExpr parse(const std::string& text) { return pl::BoolExpr::parse(text); }

bool eval(const std::string& text, bool a, bool b, bool c) {
  return parse(text).eval({{"A", a}, {"B", b}, {"C", c}});
}

// Every assignment of A, B and C
template <typename Expected>
void expect_truth_table(const std::string& text, Expected expected) {
  for (int bits = 0; bits < 8; ++bits) {
    bool a = bits & 4, b = bits & 2, c = bits & 1;
    EXPECT_EQ(eval(text, a, b, c), expected(a, b, c)) << text << " at A=" << a << " B=" << b << " C=" << c;
  }
}

}  // namespace

// Cell description

TEST_F(SideStateReader, ScanFlopReads) {
  pl::CellConfig cell = pl::read_cell_config(kScanFlop);
  ASSERT_EQ(cell.arcs.size(), 3u);

  const pl::ArcConfig& setup = cell.arcs[1];
  ASSERT_EQ(setup.sides.size(), 2u);
  const pl::SideState& high = setup.sides[0];
  EXPECT_EQ(high.when, "!SE & SI");
  EXPECT_EQ(high.sdf_cond, "SE == 1'b0 && SI == 1'b1");
  EXPECT_EQ(high.levels, (Levels{{"SE", false}, {"SI", true}}));
  EXPECT_EQ(high.label(), "SE0_SI1");
  EXPECT_EQ(high.drive, "");
  EXPECT_FALSE(high.level("SE"));
  EXPECT_TRUE(high.level("SI"));
  EXPECT_TRUE(high.sets("SE"));
  EXPECT_FALSE(high.sets("D"));
  EXPECT_THROW(high.level("D"), std::logic_error);
  std::ifstream in(kScanFlop);
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  std::size_t table = text.find("[[arc.side]]", text.find("timing_type = \"setup_rising\""));
  EXPECT_EQ(high.line, 1 + std::count(text.begin(), text.begin() + static_cast<long>(table), '\n'));
  EXPECT_EQ(setup.sides[1].label(), "SE0_SI0");
  EXPECT_EQ(cell.side_pins(setup), (std::vector<std::string>{"SE", "SI"}));

  // The delay arc moves D in one state and SI in the other
  const pl::ArcConfig& delay = cell.arcs[0];
  ASSERT_EQ(delay.sides.size(), 2u);
  EXPECT_EQ(delay.sides[0].drive, "D");
  EXPECT_EQ(delay.sides[0].label(), "SE0_SI1");
  EXPECT_EQ(delay.sides[1].drive, "SI");
  EXPECT_EQ(delay.sides[1].levels, (Levels{{"D", false}, {"SE", true}}));
  EXPECT_EQ(delay.sides[1].label(), "D0_SE1");
  EXPECT_EQ(cell.side_pins(delay), (std::vector<std::string>{"D", "SE", "SI"}));

  EXPECT_EQ(cell.arcs[2].sides.size(), 2u);
}

TEST_F(SideStateReader, LevelsFollowThePinOrder) {
  std::string text = kHead + delay_arc() + setup_arc({"SI & !SE", "!SI & !SE"});
  pl::CellConfig cell = pl::read_cell_config(write(text));
  const pl::SideState& state = cell.arcs[1].sides[0];
  EXPECT_EQ(state.when, "SI & !SE");
  EXPECT_EQ(state.levels, (Levels{{"SE", false}, {"SI", true}}));
  EXPECT_EQ(state.label(), "SE0_SI1");
  EXPECT_EQ(state.line, line_of(text, "[[arc.side]]\nwhen = \"SI & !SE\""));
}

TEST_F(SideStateReader, CellWithoutSidePinsHasNoSideStates) {
  pl::CellConfig cell = pl::read_cell_config(std::string(PROJECT_ROOT) + "/cells/DFFHQNx1_ASAP7_75t_R.toml");
  for (const auto& arc : cell.arcs) {
    EXPECT_TRUE(arc.sides.empty()) << arc.timing_type;
    // The delay arc's one data input is the pin it moves, so it needs no side state
    EXPECT_EQ(cell.side_pins(arc), arc.kind == "delay" ? std::vector<std::string>{"D"} : std::vector<std::string>{})
        << arc.timing_type;
  }
}

TEST_F(SideStateReader, UnknownPinFails) {
  expect_refused(kHead + delay_arc() + setup_arc({"!SE & SI", "!SE & !SX"}), "!SE & !SX",
                 "names pin SX, which is not declared");
}

TEST_F(SideStateReader, ConstrainedPinFails) {
  expect_refused(kHead + delay_arc() + setup_arc({"!SE & SI", "!SE & D"}), "!SE & D",
                 "sets the constrained pin D itself");
}

TEST_F(SideStateReader, ClockFails) {
  expect_refused(kHead + delay_arc() + setup_arc({"!SE & SI & CLK", "!SE & !SI"}), "!SE & SI & CLK",
                 "sets the clock pin CLK");
  expect_refused(kHead + delay_arc({"!SE & !SI", "D & SE & !CLK"}) + setup_arc(), "D & SE & !CLK",
                 "sets the clock pin CLK");
}

TEST_F(SideStateReader, OutputFails) {
  expect_refused(kHead + delay_arc() + setup_arc({"!SE & SI & QN", "!SE & !SI"}), "!SE & SI & QN", "sets output QN");
}

TEST_F(SideStateReader, ConstrainedPinWithoutEffectFails) {
  // With SE high the flop takes SI, whichever level SI has
  expect_refused(kHead + delay_arc() + setup_arc({"!SE & SI", "SE & SI"}), "SE & SI",
                 "pin D has no effect on the next state (0 at either level)");
  expect_refused(kHead + delay_arc() + setup_arc({"SE & !SI", "!SE & !SI"}), "SE & !SI",
                 "pin D has no effect on the next state (1 at either level)");

  // The delay arc's moving pin likewise: SI with SE low
  expect_refused(kHead + delay_arc({"!SE & !SI", "D & !SE"}) + setup_arc(), "D & !SE",
                 "pin SI has no effect on the next state");
}

TEST_F(SideStateReader, OutputOfTheWrongSenseFails) {
  std::string text = kHead + setup_arc() + delay_arc();
  text.replace(text.find("output_inverted = true"), 22, "output_inverted = false");
  expect_refused(text, "!SE & SI", "a high D stores the level that the output shows inverted, against output_inverted");
}

TEST_F(SideStateReader, SidePinLeftUnsetFails) {
  expect_refused(kHead + delay_arc() + setup_arc({"!SE", "!SE & !SI"}), "!SE",
                 "does not set input SI");
  expect_refused(kHead + delay_arc() + setup_arc({"!SE & SI", "SI"}), "SI", "does not set input SE");
}

TEST_F(SideStateReader, DisjunctionFails) {
  for (const char* when : {"!SE | SI", "!SE + SI", "!SE ^ SI", "!(SE | !SI)", "!!SE & SI", "!SE & SI & 1"})
    expect_refused(kHead + delay_arc() + setup_arc({"!SE & !SI", when}), when, "is not one product of pin levels");
}

TEST_F(SideStateReader, PinSetTwiceFails) {
  expect_refused(kHead + delay_arc() + setup_arc({"!SE & SI & !SE", "!SE & !SI"}), "!SE & SI & !SE",
                 "sets pin SE twice");
  expect_refused(kHead + delay_arc() + setup_arc({"!SE & SI & SE", "!SE & !SI"}), "!SE & SI & SE",
                 "sets pin SE twice");
}

TEST_F(SideStateReader, SideStateGivenTwiceFails) {
  // The second, whether written alike or in another order
  expect_refused(kHead + delay_arc() + setup_arc({"!SE & SI", "!SE & !SI", "!SE & SI"}), "!SE & SI",
                 "side state \"!SE & SI\" is given twice");
  expect_refused(kHead + delay_arc() + setup_arc({"!SE & SI", "!SE & !SI", "SI & !SE"}), "SI & !SE",
                 "side state \"SI & !SE\" is given twice");
}

TEST_F(SideStateReader, DelaySideStateMovesExactlyOneInput) {
  expect_refused(kHead + delay_arc({"!SE & !SI", "SE"}) + setup_arc(), "SE",
                 "must leave exactly one data input to move, not D, SI");
  expect_refused(kHead + delay_arc({"!SE & !SI", "D & SE & SI"}) + setup_arc(), "D & SE & SI",
                 "must leave exactly one data input to move, not none");
}

TEST_F(SideStateReader, ArcWithoutSideStatesFails) {
  std::string text = kHead + delay_arc() + setup_arc({});
  std::string message = pl::input_error_of([&] { pl::read_cell_config(write(text)); });
  std::string place = "scan.toml:" + std::to_string(line_of(text, "[[arc]]")) + ": ";
  EXPECT_NE(message.find(place), std::string::npos) << place << "\n" << message;
  EXPECT_NE(message.find("the arc lists no side state, but inputs SE, SI are neither its pin nor a clock"),
            std::string::npos)
      << message;

  text = kHead + delay_arc({}) + setup_arc();
  message = pl::input_error_of([&] { pl::read_cell_config(write(text)); });
  place = "scan.toml:" + std::to_string(line_of(text, "[[arc]]\nkind = \"delay\"")) + ": ";
  EXPECT_NE(message.find(place), std::string::npos) << place << "\n" << message;
  EXPECT_NE(message.find("inputs D, SE, SI"), std::string::npos) << message;
}

TEST_F(SideStateReader, GarbledWhenFails) {
  expect_refused(kHead + delay_arc() + setup_arc({"!SE &", "!SE & !SI"}), "!SE &",
                 "when: expression ends where a pin name was expected");
  expect_refused(kHead + delay_arc() + setup_arc({"!SE & (SI", "!SE & !SI"}), "!SE & (SI", "'(' is not closed");
  expect_refused(kHead + delay_arc() + setup_arc({"!SE $ SI", "!SE & !SI"}), "!SE $ SI", "unexpected '$'");
}

TEST_F(SideStateReader, GarbledSideTableFails) {
  std::string text = kHead + delay_arc() + setup_arc() + side("!SE & SI", "SE == \\\"0\\\"");
  std::string message = pl::input_error_of([&] { pl::read_cell_config(write(text)); });
  EXPECT_NE(message.find("scan.toml:" + std::to_string(line_of(text, "sdf_cond = ")) + ": sdf_cond contains a quote"),
            std::string::npos)
      << message;

  text = kHead + delay_arc() + setup_arc() + "\n[[arc.side]]\nwhen = \"!SE & SI\"\n";
  message = pl::input_error_of([&] { pl::read_cell_config(write(text)); });
  EXPECT_NE(message.find("missing key 'sdf_cond'"), std::string::npos) << message;
  EXPECT_NE(message.find("scan.toml:" + std::to_string(line_of(text, "[[arc.side]]")) + ": "), std::string::npos)
      << message;

  text = kHead + delay_arc() + setup_arc({"!SE & SI"}) +
         "\n[[arc.side]]\nwhen = \"!SE & !SI\"\nsdf_cond = \"x\"\nlevel = 1\n";
  message = pl::input_error_of([&] { pl::read_cell_config(write(text)); });
  EXPECT_NE(message.find("scan.toml:" + std::to_string(line_of(text, "level = 1")) + ": unknown key 'level'"),
            std::string::npos)
      << message;

  text = kHead + delay_arc() + setup_arc({"", "!SE & !SI"});
  message = pl::input_error_of([&] { pl::read_cell_config(write(text)); });
  EXPECT_NE(message.find("scan.toml:" + std::to_string(line_of(text, "when = \"\"")) + ": key 'when' is empty"),
            std::string::npos)
      << message;
}

TEST_F(SideStateReader, SdfCondDisagreeingWithWhenFails) {
  const std::string head = kHead + delay_arc() + setup_arc({"!SE & !SI"});
  auto read = [&](const std::string& sdf_cond) {
    return pl::read_cell_config(write(head + side("!SE & SI", sdf_cond)));
  };
  for (const char* sdf_cond : {"SE == 1'b0 && SI == 1'b1", "SI == 1'b1 && SE == 1'b0", "SE==1'b0&&SI==1'b1"})
    EXPECT_EQ(read(sdf_cond).arcs[1].sides[1].sdf_cond, sdf_cond);

  for (const char* sdf_cond : {"SE == 1'b1 && SI == 1'b1", "SE == 1'b0 && SI == 1'b0", "SE == 1'b0",
                               "SE == 1'b0 && SI == 1'b1 && D == 1'b0", "SE == 1'b0 && SE == 1'b0 && SI == 1'b1",
                               "SE == 0 && SI == 1", "SE == 1'b0 || SI == 1'b1", "SE == 1'b0 &&", "!SE && SI"}) {
    std::string text = head + side("!SE & SI", sdf_cond);
    std::string message = pl::input_error_of([&] { pl::read_cell_config(write(text)); });
    std::string place = "scan.toml:" + std::to_string(line_of(text, "sdf_cond = ")) + ": sdf_cond \"" + sdf_cond +
                        "\" does not name the levels of when \"!SE & SI\"";
    EXPECT_NE(message.find(place), std::string::npos) << place << "\n" << message;
  }
}

TEST_F(SideStateReader, ConstraintTablesOneASideState) {
  pl::CellConfig cell = pl::read_cell_config(kScanFlop);
  std::vector<pl::ConstraintTable> tables = pl::constraint_tables(cell, "hold_rising.D.fall");
  ASSERT_EQ(tables.size(), 2u);
  EXPECT_EQ(tables[0].when(), "!SE & SI");
  EXPECT_EQ(tables[1].when(), "!SE & !SI");
  for (const auto& table : tables) {
    EXPECT_EQ(table.group(), "hold_rising.D.fall");
    EXPECT_FALSE(table.data_rising);
  }
  EXPECT_EQ(pl::constraint_table(cell, "setup_rising.D.rise", "!SE & !SI").side->label(), "SE0_SI0");
  EXPECT_EQ(pl::constraint_table(cell, "setup_rising.D.rise", "SE0_SI1").when(), "!SE & SI");
  pl::expect_input_error([&] { pl::constraint_table(cell, "setup_rising.D.rise", "SE & SI"); },
                         "has no side state \"SE & SI\"; it has \"!SE & SI\", \"!SE & !SI\"");
  pl::expect_input_error([&] { pl::constraint_table(cell, "setup_rising.D.rise", ""); }, "has no side state \"\"");

  pl::CellConfig plain = pl::read_cell_config(std::string(PROJECT_ROOT) + "/cells/DFFHQNx1_ASAP7_75t_R.toml");
  ASSERT_EQ(pl::constraint_tables(plain, "setup_rising.D.rise").size(), 1u);
  EXPECT_FALSE(pl::constraint_table(plain, "setup_rising.D.rise", "").side);
  pl::expect_input_error([&] { pl::constraint_table(plain, "setup_rising.D.rise", "!SE & SI"); },
                         "group setup_rising.D.rise has no side states");
}

// Boolean expressions

TEST(BoolExpr, AndBindsTighterThanOr) {
  expect_truth_table("!A & B | C", [](bool a, bool b, bool c) { return (!a && b) || c; });
  expect_truth_table("C | !A & B", [](bool a, bool b, bool c) { return c || (!a && b); });
  expect_truth_table("A | B & C", [](bool a, bool b, bool c) { return a || (b && c); });
  expect_truth_table("!(A | B) & C", [](bool a, bool b, bool c) { return !(a || b) && c; });
}

TEST(BoolExpr, StarAndPlus) {
  expect_truth_table("A * B + C", [](bool a, bool b, bool c) { return (a && b) || c; });
  expect_truth_table("A + B * C", [](bool a, bool b, bool c) { return a || (b && c); });
  expect_truth_table("A*B+C", [](bool a, bool b, bool c) { return (a && b) || c; });
}

TEST(BoolExpr, ExclusiveOrBetweenAndAndOr) {
  expect_truth_table("A ^ B", [](bool a, bool b, bool) { return a != b; });
  expect_truth_table("A | B ^ C", [](bool a, bool b, bool c) { return a || (b != c); });
  expect_truth_table("A ^ B | C", [](bool a, bool b, bool c) { return (a != b) || c; });
  expect_truth_table("A ^ B & C", [](bool a, bool b, bool c) { return a != (b && c); });
  expect_truth_table("A & B ^ C", [](bool a, bool b, bool c) { return (a && b) != c; });
}

TEST(BoolExpr, PostfixComplement) {
  expect_truth_table("A'", [](bool a, bool, bool) { return !a; });
  expect_truth_table("A''", [](bool a, bool, bool) { return a; });
  expect_truth_table("(A | B)'", [](bool a, bool b, bool) { return !(a || b); });
  expect_truth_table("A' & B | C'", [](bool a, bool b, bool c) { return (!a && b) || !c; });
}

TEST(BoolExpr, JuxtapositionIsAnd) {
  expect_truth_table("A B", [](bool a, bool b, bool) { return a && b; });
  expect_truth_table("A B + C", [](bool a, bool b, bool c) { return (a && b) || c; });
  expect_truth_table("A (B | C)", [](bool a, bool b, bool c) { return a && (b || c); });
  expect_truth_table("!A B", [](bool a, bool b, bool) { return !a && b; });
  expect_truth_table("A'B C", [](bool a, bool b, bool c) { return !a && b && c; });
}

TEST(BoolExpr, Constants) {
  EXPECT_TRUE(parse("1").eval({}));
  EXPECT_FALSE(parse("0").eval({}));
  EXPECT_TRUE(parse("!0").eval({}));
  EXPECT_TRUE(parse("0'").eval({}));
  expect_truth_table("A & 1", [](bool a, bool, bool) { return a; });
  expect_truth_table("A | 1", [](bool, bool, bool) { return true; });
  expect_truth_table("A & 0", [](bool, bool, bool) { return false; });
  expect_truth_table("A ^ 1", [](bool a, bool, bool) { return !a; });
  EXPECT_TRUE(parse("1").names().empty());
}

TEST(BoolExpr, NamesAndProducts) {
  EXPECT_EQ(parse("B & A | B'").names(), (std::vector<std::string>{"B", "A"}));
  EXPECT_EQ(parse("!SE & SI").product(), (Levels{{"SE", false}, {"SI", true}}));
  EXPECT_EQ(parse("SE' SI").product(), (Levels{{"SE", false}, {"SI", true}}));
  EXPECT_EQ(parse("SI * !SE").product(), (Levels{{"SI", true}, {"SE", false}}));
  for (const char* text : {"!SE | SI", "!(SE & SI)", "SE & 1", "!!SE", "SE ^ SI", "0"})
    EXPECT_FALSE(parse(text).product()) << text;
}

TEST(BoolExpr, NameWithoutValueFails) {
  EXPECT_THROW(parse("A & B").eval({{"A", true}}), std::invalid_argument);
  EXPECT_THROW(parse("A").eval({{"B", true}}), std::invalid_argument);
  EXPECT_THROW(parse("A").eval({}), std::invalid_argument);

  // Also where the name that has a value decides the result alone, in either position
  EXPECT_THROW(parse("A & B").eval({{"A", false}}), std::invalid_argument);
  EXPECT_THROW(parse("B & A").eval({{"A", false}}), std::invalid_argument);
  EXPECT_THROW(parse("A | B").eval({{"A", true}}), std::invalid_argument);
  EXPECT_THROW(parse("B | A").eval({{"A", true}}), std::invalid_argument);
  EXPECT_THROW(parse("A & 0 & B").eval({{"A", true}}), std::invalid_argument);
}

TEST(BoolExpr, GarbledTextFails) {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"", "expression ends where a pin name was expected"},
      {"   ", "expression ends where a pin name was expected"},
      {"A &", "expression ends where a pin name was expected at column 4"},
      {"& A", "'&' where a pin name was expected at column 1"},
      {"A & & B", "'&' where a pin name was expected"},
      {"A | | B", "'|' where a pin name was expected"},
      {"A ^", "expression ends where a pin name was expected"},
      {"!", "expression ends where a pin name was expected"},
      {"(A", "'(' is not closed"},
      {"()", "')' where a pin name was expected"},
      {"A)", "unexpected ')'"},
      {"A $ B", "unexpected '$'"},
      {"1A", "name '1A' starts with a digit"},
      {"2", "name '2' starts with a digit"},
      {"'A", "''' where a pin name was expected"},
  };
  for (const auto& [text, reason] : cases) {
    std::string message = pl::error_of<std::invalid_argument>([&] { parse(text); });
    EXPECT_NE(message.find(reason), std::string::npos) << "\"" << text << "\": " << message;
  }
}
