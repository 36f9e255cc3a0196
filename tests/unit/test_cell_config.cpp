#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "cell/cell_config.h"
#include "common/error.h"
#include "test_support.h"

namespace {

using pl::expect_input_error;

const std::string kFlop = std::string(PROJECT_ROOT) + "/cells/DFFHQNx1_ASAP7_75t_R.toml";
const std::string kCases = std::string(PROJECT_ROOT) + "/tests/cases/cells/";
const std::string kFallingFlop = kCases + "falling_flop.toml";

// Variants of the real flop description with one line changed
class CellVariant : public pl::FolderTest {
 protected:
  void SetUp() override {
    FolderTest::SetUp();
    start_from(kFlop);
  }

  void start_from(const std::string& source) {
    std::ifstream in(source);
    std::stringstream text;
    text << in.rdbuf();
    original_ = text.str();
  }

  // Replaces the last occurrence of `from`, so that the hold arc is the one changed
  std::string variant(const std::string& from, const std::string& to) {
    std::string text = original_;
    std::size_t at = text.rfind(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) text.replace(at, from.size(), to);
    std::string path = file("cell.toml");
    std::ofstream(path) << text;
    return path;
  }

  std::string original_;
};

}  // namespace

TEST(CellConfig, ReadsFlopDescription) {
  pl::CellConfig cell = pl::read_cell_config(kFlop);
  EXPECT_EQ(cell.path, kFlop);
  EXPECT_EQ(cell.name, "DFFHQNx1_ASAP7_75t_R");
  EXPECT_EQ(cell.flavour, "RVT");
  EXPECT_EQ(cell.netlist, "asap7sc7p5t_28_R.sp");
  EXPECT_EQ(cell.liberty, "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib");
  EXPECT_EQ(cell.lef, "asap7sc7p5t_28_R_1x_220121a.lef");
  EXPECT_EQ(cell.output, "QN");
  EXPECT_TRUE(cell.output_inverted);
  EXPECT_DOUBLE_EQ(cell.nominal_delay_ps, 48);
  EXPECT_EQ(cell.storage, "ff");
  EXPECT_EQ(cell.storage_variables, (std::vector<std::string>{"IQN", "IQNN"}));
  EXPECT_EQ(cell.clocked_on, "CLK");
  EXPECT_EQ(cell.storage_clock.pin, "CLK");
  EXPECT_FALSE(cell.storage_clock.falling);
  EXPECT_EQ(cell.next_state, "!D");

  ASSERT_EQ(cell.pins.size(), 3u);
  EXPECT_TRUE(cell.pin("CLK").clock);
  EXPECT_FALSE(cell.pin("D").clock);
  EXPECT_EQ(cell.pin("D").direction, "input");
  EXPECT_EQ(cell.pin("QN").direction, "output");
  EXPECT_EQ(cell.pin("QN").function, "IQN");

  ASSERT_EQ(cell.arcs.size(), 3u);
  EXPECT_EQ(cell.arcs[0].kind, "delay");
  EXPECT_EQ(cell.arcs[0].timing_sense, "non_unate");
  EXPECT_EQ(cell.arcs[1].timing_type, "setup_rising");
  EXPECT_EQ(cell.arcs[2].timing_type, "hold_rising");

  EXPECT_EQ(cell.groups(), (std::vector<std::string>{"setup_rising.D.rise", "setup_rising.D.fall",
                                                     "hold_rising.D.rise", "hold_rising.D.fall",
                                                     "delay.CLK.QN", "pins"}));
}

TEST(CellConfig, UnknownPinThrows) {
  pl::CellConfig cell = pl::read_cell_config(kFlop);
  expect_input_error([&] { cell.pin("SE"); }, "SE");
}

TEST(CellConfig, MissingFileFails) {
  expect_input_error([] { pl::read_cell_config(kCases + "absent.toml"); }, "absent.toml");
}

TEST(CellConfig, GarbledTomlFails) {
  expect_input_error([] { pl::read_cell_config(kCases + "garbled.toml"); }, "garbled.toml:4:");
}

TEST(CellConfig, MissingKeyFails) {
  try {
    pl::read_cell_config(kCases + "missing_key.toml");
    FAIL() << "missing netlist key was accepted";
  } catch (const pl::InputError& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("missing_key.toml"), std::string::npos) << message;
    EXPECT_NE(message.find("'netlist'"), std::string::npos) << message;
  }
}

TEST(CellConfig, UndeclaredArcPinFails) {
  expect_input_error([] { pl::read_cell_config(kCases + "undeclared_pin.toml"); },
                     "undeclared_pin.toml:47:");
}

TEST(CellConfig, ZeroNominalDelayFails) {
  expect_input_error([] { pl::read_cell_config(kCases + "zero_delay.toml"); }, "zero_delay.toml:10:");
}

TEST(CellConfig, SmallNominalDelayPasses) {
  EXPECT_DOUBLE_EQ(pl::read_cell_config(kCases + "small_delay.toml").nominal_delay_ps, 0.001);
}

TEST_F(CellVariant, NegativeNominalDelayFails) {
  std::string path = variant("nominal_delay_ps = 48", "nominal_delay_ps = -1");
  expect_input_error([&] { pl::read_cell_config(path); }, "nominal_delay_ps");
}

TEST_F(CellVariant, WrongTypeFails) {
  std::string path = variant("nominal_delay_ps = 48", "nominal_delay_ps = \"48\"");
  expect_input_error([&] { pl::read_cell_config(path); }, "cell.toml:10:");
  path = variant("output_inverted = true", "output_inverted = 1");
  expect_input_error([&] { pl::read_cell_config(path); }, "output_inverted");
  path = variant("clock = true", "clock = \"yes\"");
  expect_input_error([&] { pl::read_cell_config(path); }, "clock");
}

TEST_F(CellVariant, Flavours) {
  for (const char* flavour : {"LVT", "SLVT", "SRAM"})
    EXPECT_EQ(pl::read_cell_config(variant("\"RVT\"", std::string("\"") + flavour + "\"")).flavour,
              flavour);
  expect_input_error([&] { pl::read_cell_config(variant("\"RVT\"", "\"HVT\"")); }, "flavour");
  expect_input_error([&] { pl::read_cell_config(variant("\"RVT\"", "\"rvt\"")); }, "flavour");
}

TEST_F(CellVariant, UnknownArcKindFails) {
  std::string path = variant("kind = \"constraint\"", "kind = \"removal\"");
  expect_input_error([&] { pl::read_cell_config(path); }, "kind");
}

TEST_F(CellVariant, ConstraintTimingTypes) {
  for (const char* type : {"setup_falling", "hold_falling"})
    expect_input_error(
        [&] {
          pl::read_cell_config(
              variant("timing_type = \"hold_rising\"", std::string("timing_type = \"") + type + "\""));
        },
        "cell.toml:49:");
  expect_input_error(
      [&] { pl::read_cell_config(variant("timing_type = \"hold_rising\"", "timing_type = \"rising_edge\"")); },
      "timing_type");
  expect_input_error(
      [&] { pl::read_cell_config(variant("timing_type = \"hold_rising\"", "timing_type = \"recovery_rising\"")); },
      "timing_type");
}

TEST_F(CellVariant, DelayTimingTypes) {
  expect_input_error([&] { pl::read_cell_config(variant("\"rising_edge\"", "\"falling_edge\"")); },
                     "cell.toml:36:");
  expect_input_error([&] { pl::read_cell_config(variant("\"rising_edge\"", "\"setup_rising\"")); },
                     "timing_type");
}

TEST_F(CellVariant, OutputMustBeDeclaredOutput) {
  expect_input_error([&] { pl::read_cell_config(variant("output = \"QN\"", "output = \"D\"")); },
                     "cell.toml:7:");
  expect_input_error([&] { pl::read_cell_config(variant("output = \"QN\"", "output = \"Q\"")); },
                     "cell.toml:7:");
}

TEST_F(CellVariant, RelatedPinMustBeClock) {
  std::string path = variant("related_pin = \"CLK\"", "related_pin = \"D\"");
  expect_input_error([&] { pl::read_cell_config(path); }, "related_pin");
}

TEST_F(CellVariant, DuplicateArcFails) {
  std::string path = variant("timing_type = \"hold_rising\"", "timing_type = \"setup_rising\"");
  expect_input_error([&] { pl::read_cell_config(path); }, "setup_rising.D.rise");
}

TEST_F(CellVariant, UnknownKeyFails) {
  std::string path = variant("clock = true", "clok = true");
  expect_input_error([&] { pl::read_cell_config(path); }, "clok");
}

TEST_F(CellVariant, MissingStorageKeyFails) {
  std::string path = variant("next_state = \"!D\"\n", "");
  expect_input_error([&] { pl::read_cell_config(path); }, "next_state");
}

// Falling-edge storage
TEST(CellConfig, ReadsFallingEdgeFlop) {
  pl::CellConfig cell = pl::read_cell_config(kFallingFlop);
  EXPECT_EQ(cell.name, "DFFLQNx2_ASAP7_75t_L");
  EXPECT_EQ(cell.flavour, "LVT");
  EXPECT_EQ(cell.clocked_on, "!CLK");
  EXPECT_EQ(cell.storage_clock.pin, "CLK");
  EXPECT_TRUE(cell.storage_clock.falling);
  EXPECT_EQ(cell.next_state, "!D");

  ASSERT_EQ(cell.arcs.size(), 3u);
  EXPECT_EQ(cell.arcs[0].timing_type, "falling_edge");
  EXPECT_EQ(cell.arcs[1].timing_type, "setup_falling");
  EXPECT_EQ(cell.arcs[2].timing_type, "hold_falling");
  EXPECT_EQ(cell.groups(), (std::vector<std::string>{"setup_falling.D.rise", "setup_falling.D.fall",
                                                     "hold_falling.D.rise", "hold_falling.D.fall",
                                                     "delay.CLK.QN", "pins"}));
}

TEST(CellConfig, SetupRisingOnFallingFlopFails) {
  std::string message =
      pl::input_error_of([] { pl::read_cell_config(kCases + "falling_setup_rising.toml"); });
  EXPECT_NE(message.find("falling_setup_rising.toml:43:"), std::string::npos) << message;
  EXPECT_NE(message.find("setup_rising"), std::string::npos) << message;
  EXPECT_NE(message.find("falling_edge, setup_falling or hold_falling"), std::string::npos) << message;
}

TEST(CellConfig, RisingEdgeOnFallingFlopFails) {
  std::string message =
      pl::input_error_of([] { pl::read_cell_config(kCases + "falling_rising_edge.toml"); });
  EXPECT_NE(message.find("falling_rising_edge.toml:36:"), std::string::npos) << message;
  EXPECT_NE(message.find("falling edge of CLK"), std::string::npos) << message;
}

TEST(CellConfig, FallingEdgeOnRisingFlopFails) {
  std::string message =
      pl::input_error_of([] { pl::read_cell_config(kCases + "rising_falling_edge.toml"); });
  EXPECT_NE(message.find("rising_falling_edge.toml:36:"), std::string::npos) << message;
  EXPECT_NE(message.find("rising_edge, setup_rising or hold_rising"), std::string::npos) << message;
}

TEST_F(CellVariant, RisingArcsOnFallingFlopFail) {
  start_from(kFallingFlop);
  expect_input_error(
      [&] { pl::read_cell_config(variant("\"hold_falling\"", "\"hold_rising\"")); }, "cell.toml:49:");
  expect_input_error(
      [&] { pl::read_cell_config(variant("\"setup_falling\"", "\"setup_rising\"")); }, "cell.toml:43:");
  expect_input_error(
      [&] { pl::read_cell_config(variant("clocked_on = \"!CLK\"", "clocked_on = \"CLK\"")); },
      "cell.toml:36:");
}

TEST(CellConfig, ClockedOnUndeclaredPinFails) {
  std::string message = pl::input_error_of([] { pl::read_cell_config(kCases + "clock_undeclared.toml"); });
  EXPECT_NE(message.find("clock_undeclared.toml:15:"), std::string::npos) << message;
  EXPECT_NE(message.find("CK, which is not declared"), std::string::npos) << message;
}

TEST(CellConfig, ClockedOnNonClockPinFails) {
  std::string message = pl::input_error_of([] { pl::read_cell_config(kCases + "clock_not_clock.toml"); });
  EXPECT_NE(message.find("clock_not_clock.toml:15:"), std::string::npos) << message;
  EXPECT_NE(message.find("D, which is not a clock pin"), std::string::npos) << message;
}

TEST(CellConfig, ClockedOnBareComplementFails) {
  expect_input_error([] { pl::read_cell_config(kCases + "clock_bare_not.toml"); }, "clock_bare_not.toml:15:");
}

TEST(CellConfig, ClockedOnExpressionFails) {
  expect_input_error([] { pl::read_cell_config(kCases + "clock_expression.toml"); },
                     "clock_expression.toml:15:");
}

TEST_F(CellVariant, ClockedOnJustPastOnePin) {
  for (const char* garbled : {"!!CLK", " CLK", "CLK ", "CLK'", "!CLK & D", "(CLK)"})
    expect_input_error(
        [&] {
          std::string line = std::string("clocked_on = \"") + garbled + "\"";
          pl::read_cell_config(variant("clocked_on = \"CLK\"", line));
        },
        "cell.toml:15:");
  expect_input_error([&] { pl::read_cell_config(variant("clocked_on = \"CLK\"", "clocked_on = \"!D\"")); },
                     "not a clock pin");
  expect_input_error([&] { pl::read_cell_config(variant("clocked_on = \"CLK\"", "clocked_on = \"!CK\"")); },
                     "not declared");
  expect_input_error([&] { pl::read_cell_config(variant("clocked_on = \"CLK\"", "clocked_on = \"clk\"")); },
                     "not declared");
}

// Latch storage

namespace {

const std::string kLatch = std::string(PROJECT_ROOT) + "/cells/DHLx1_ASAP7_75t_SL.toml";

// Message of the refusal of one case file, which must name the file and line
void expect_case_refused(const std::string& name, int line, const std::string& part) {
  std::string message = pl::input_error_of([&] { pl::read_cell_config(kCases + name); });
  EXPECT_NE(message.find(name + ":" + std::to_string(line) + ":"), std::string::npos) << message;
  EXPECT_NE(message.find(part), std::string::npos) << message;
}

}  // namespace

TEST(CellConfig, ReadsLatchDescription) {
  pl::CellConfig cell = pl::read_cell_config(kLatch);
  EXPECT_EQ(cell.name, "DHLx1_ASAP7_75t_SL");
  EXPECT_EQ(cell.flavour, "SLVT");
  EXPECT_EQ(cell.netlist, "asap7sc7p5t_28_SL.sp");
  EXPECT_EQ(cell.liberty, "asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib");
  EXPECT_EQ(cell.lef, "asap7sc7p5t_28_SL_1x_220121a.lef");
  EXPECT_EQ(cell.output, "Q");
  EXPECT_FALSE(cell.output_inverted);
  EXPECT_EQ(cell.storage, "latch");
  EXPECT_EQ(cell.storage_variables, (std::vector<std::string>{"IQ", "IQN"}));
  EXPECT_EQ(cell.enable, "CLK");
  EXPECT_EQ(cell.data_in, "D");
  EXPECT_TRUE(cell.clocked_on.empty());
  EXPECT_TRUE(cell.next_state.empty());
  EXPECT_EQ(cell.storage_clock.pin, "CLK");
  EXPECT_TRUE(cell.storage_clock.falling);
  EXPECT_FALSE(cell.idle_high());
  EXPECT_EQ(cell.pin("Q").function, "IQ");

  ASSERT_EQ(cell.arcs.size(), 4u);
  EXPECT_EQ(cell.arcs[0].timing_type, "rising_edge");
  EXPECT_EQ(cell.arcs[0].related_pin, "CLK");
  EXPECT_EQ(cell.arcs[1].timing_type, "combinational");
  EXPECT_EQ(cell.arcs[1].related_pin, "D");
  EXPECT_EQ(cell.arcs[1].timing_sense, "positive_unate");
  EXPECT_EQ(cell.arcs[2].timing_type, "setup_falling");
  EXPECT_EQ(cell.arcs[3].timing_type, "hold_falling");
  EXPECT_EQ(cell.groups(), (std::vector<std::string>{"setup_falling.D.rise", "setup_falling.D.fall",
                                                     "hold_falling.D.rise", "hold_falling.D.fall",
                                                     "delay.CLK.Q", "delay.D.Q", "pins"}));
}

TEST(CellConfig, IdleLevelOfEachStorage) {
  EXPECT_FALSE(pl::read_cell_config(kFlop).idle_high());
  EXPECT_TRUE(pl::read_cell_config(kFallingFlop).idle_high());
  EXPECT_FALSE(pl::read_cell_config(kLatch).idle_high());
}

TEST(CellConfig, LatchWithoutEnableFails) {
  expect_case_refused("latch_no_enable.toml", 13, "missing key 'enable' in [storage]");
}

TEST(CellConfig, LatchWithoutDataInFails) {
  expect_case_refused("latch_no_data_in.toml", 13, "missing key 'data_in' in [storage]");
}

TEST(CellConfig, UnknownStorageKindFails) {
  expect_case_refused("latch_unknown_kind.toml", 14, "expected one of ff, latch");
}

TEST(CellConfig, FlopKeyOnLatchFails) {
  expect_case_refused("latch_with_next_state.toml", 18, "key 'next_state' belongs to kind ff");
}

TEST(CellConfig, LatchKeyOnFlopFails) {
  expect_case_refused("flop_with_enable.toml", 17, "key 'enable' belongs to kind latch");
}

TEST(CellConfig, CombinationalArcOnFlopFails) {
  expect_case_refused("flop_combinational.toml", 55, "combinational needs [storage] kind = \"latch\"");
}

TEST(CellConfig, CombinationalArcFromEnableFails) {
  expect_case_refused("latch_combinational_from_clock.toml", 43, "must be data_in D");
}

TEST(CellConfig, LatchDelayArcOnClosingEdgeFails) {
  expect_case_refused("latch_falling_edge.toml", 37, "opens the latch on the rising edge of CLK");
}

TEST(CellConfig, LatchSetupOnOpeningEdgeFails) {
  expect_case_refused("latch_setup_rising.toml", 51, "constraint arcs setup_falling or hold_falling");
}

// Variants of the latch with one line changed
class LatchVariant : public CellVariant {
 protected:
  void SetUp() override {
    CellVariant::SetUp();
    start_from(kLatch);
  }
};

TEST_F(LatchVariant, ComplementEnableOpensOnTheFallingEdge) {
  // With enable "!CLK" every arc from CLK must turn over, and the pulse that opens the latch
  std::string path = variant("enable = \"CLK\"", "enable = \"!CLK\"");
  expect_input_error([&] { pl::read_cell_config(path); }, "cell.toml:37:");

  std::string text = original_;
  for (auto [from, to] : {std::pair<std::string, std::string>{"\"rising_edge\"", "\"falling_edge\""},
                          {"\"setup_falling\"", "\"setup_rising\""},
                          {"\"hold_falling\"", "\"hold_rising\""},
                          {"enable = \"CLK\"", "enable = \"!CLK\""},
                          {"widths = [\"high\"]", "widths = [\"low\"]"}})
    text.replace(text.find(from), from.size(), to);
  std::ofstream(file("turned.toml")) << text;
  pl::CellConfig cell = pl::read_cell_config(file("turned.toml"));
  EXPECT_EQ(cell.storage_clock.pin, "CLK");
  EXPECT_FALSE(cell.storage_clock.falling);
  EXPECT_TRUE(cell.idle_high());
  EXPECT_EQ(cell.pulse_groups(), std::vector<std::string>{"min_pulse_width.CLK.low"});
}

TEST_F(LatchVariant, HoldOnOpeningEdgeFails) {
  expect_input_error([&] { pl::read_cell_config(variant("\"hold_falling\"", "\"hold_rising\"")); },
                     "cell.toml:57:");
}

TEST_F(LatchVariant, EnableIsOneClockPin) {
  for (const char* garbled : {"!!CLK", "CLK ", "!CLK & D", ""})
    expect_input_error(
        [&] {
          pl::read_cell_config(variant("enable = \"CLK\"", std::string("enable = \"") + garbled + "\""));
        },
        "cell.toml:16:");
  expect_input_error([&] { pl::read_cell_config(variant("enable = \"CLK\"", "enable = \"D\"")); },
                     "enable names pin D, which is not a clock pin");
  expect_input_error([&] { pl::read_cell_config(variant("enable = \"CLK\"", "enable = \"!EN\"")); },
                     "enable names pin EN, which is not declared");
}

TEST_F(LatchVariant, DataInIsADeclaredInput) {
  expect_input_error([&] { pl::read_cell_config(variant("data_in = \"D\"", "data_in = \"E\"")); },
                     "cell.toml:17:");
  expect_input_error([&] { pl::read_cell_config(variant("data_in = \"D\"", "data_in = \"Q\"")); },
                     "which is not an input");
  expect_input_error([&] { pl::read_cell_config(variant("data_in = \"D\"", "data_in = \"CLK\"")); },
                     "which is a clock pin");
}

TEST_F(LatchVariant, CombinationalArcNeedsAUnateSense) {
  expect_input_error(
      [&] { pl::read_cell_config(variant("\"positive_unate\"", "\"non_unate\"")); }, "cell.toml:45:");
  expect_input_error([&] { pl::read_cell_config(variant("timing_sense = \"positive_unate\"\n", "")); },
                     "missing key 'timing_sense'");
  EXPECT_EQ(pl::read_cell_config(variant("\"positive_unate\"", "\"negative_unate\"")).arcs[1].timing_sense,
            "negative_unate");
}

TEST_F(LatchVariant, CombinationalArcEndsAtAnOutput) {
  std::string text = original_;
  std::string from = "pin = \"Q\"\nrelated_pin = \"D\"";
  text.replace(text.find(from), from.size(), "pin = \"D\"\nrelated_pin = \"D\"");
  std::ofstream(file("to_input.toml")) << text;
  expect_input_error([&] { pl::read_cell_config(file("to_input.toml")); }, "to_input.toml:42:");
}

TEST_F(LatchVariant, CombinationalIsNoConstraintType) {
  expect_input_error(
      [&] { pl::read_cell_config(variant("timing_type = \"hold_falling\"", "timing_type = \"combinational\"")); },
      "cell.toml:57:");
}
