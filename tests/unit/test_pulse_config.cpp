#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "cell/cell_config.h"
#include "common/error.h"
#include "test_support.h"

namespace {

using Levels = std::vector<std::pair<std::string, bool>>;

const std::string kCases = std::string(PROJECT_ROOT) + "/tests/cases/cells/";

// 1-based line of the last line of the case that starts with `marker`
int line_of(const std::string& name, const std::string& marker) {
  std::ifstream in(kCases + name);
  std::string text;
  int found = 0;
  for (int number = 1; std::getline(in, text); ++number)
    if (text.rfind(marker, 0) == 0) found = number;
  EXPECT_NE(found, 0) << marker << " in " << name;
  return found;
}

// The case is refused, naming the file and the line that holds `marker`, with the reason
void expect_refused(const std::string& name, const std::string& marker, const std::string& reason) {
  std::string message = pl::input_error_of([&] { pl::read_cell_config(kCases + name); });
  std::string place = name + ":" + std::to_string(line_of(name, marker)) + ": ";
  EXPECT_NE(message.find(place), std::string::npos) << "expected " << place << "\n" << message;
  EXPECT_NE(message.find(reason), std::string::npos) << "expected " << reason << "\n" << message;
}

}  // namespace

TEST(PulseConfig, ReadsFlopPulses) {
  pl::CellConfig cell = pl::read_cell_config(kCases + "pulse_flop.toml");
  ASSERT_EQ(cell.pulses.size(), 1u);
  const pl::PulseConfig& pulse = cell.pulses[0];
  EXPECT_EQ(pulse.pin, "CLK");
  EXPECT_EQ(pulse.data_pin, "D");
  EXPECT_EQ(pulse.widths, (std::vector<std::string>{"high", "low"}));
  EXPECT_EQ(pulse.line, line_of("pulse_flop.toml", "[[pulse]]"));
  ASSERT_EQ(pulse.sides.size(), 2u);
  EXPECT_EQ(pulse.sides[0].when, "D");
  EXPECT_EQ(pulse.sides[0].sdf_cond, "D == 1'b1");
  EXPECT_EQ(pulse.sides[0].levels, (Levels{{"D", true}}));
  EXPECT_EQ(pulse.sides[0].drive, "D");
  EXPECT_EQ(pulse.sides[1].levels, (Levels{{"D", false}}));
  EXPECT_EQ(cell.pulse_groups(),
            (std::vector<std::string>{"min_pulse_width.CLK.high", "min_pulse_width.CLK.low"}));
}

TEST(PulseConfig, ReadsScanFlopPulses) {
  pl::CellConfig cell = pl::read_cell_config(kCases + "pulse_scan_flop.toml");
  ASSERT_EQ(cell.pulses.size(), 1u);
  ASSERT_EQ(cell.pulses[0].sides.size(), 2u);
  EXPECT_EQ(cell.pulses[0].sides[1].when, "!D & !SE & SI");
  EXPECT_EQ(cell.pulses[0].sides[1].levels, (Levels{{"D", false}, {"SE", false}, {"SI", true}}));
}

TEST(PulseConfig, LatchHasItsHighPulseOnly) {
  pl::CellConfig cell = pl::read_cell_config(kCases + "pulse_latch.toml");
  ASSERT_EQ(cell.pulses.size(), 1u);
  EXPECT_EQ(cell.pulse_groups(), (std::vector<std::string>{"min_pulse_width.CLK.high"}));

  expect_refused("pulse_latch_low.toml", "widths = ",
                 "a latch captures nothing while closed, so it has no low pulse table");

  // Open while CLK is low, the latch has its low pulse only
  expect_refused("pulse_latch_open_low.toml", "widths = ",
                 "a latch captures nothing while closed, so it has no high pulse table");
}

TEST(PulseConfig, SideStateWhereDataCannotChangeTheNextStateFails) {
  // With SE and SI high the scan flop stores SI, whichever level D has
  expect_refused("pulse_scan_no_effect.toml", "when = \"D & SE & SI\"",
                 "under when \"D & SE & SI\" pin D has no effect on the next state (0 at either level)");
}

TEST(PulseConfig, SideStateThatMissesAnInputFails) {
  expect_refused("pulse_scan_unset_input.toml", "when = \"!D & !SE\"",
                 "when \"!D & !SE\" does not set input SI; a pulse's side state sets every input but "
                 "the clock");
}

TEST(PulseConfig, WidthNeitherHighNorLowFails) {
  expect_refused("pulse_width_garbled.toml", "widths = ", "width 'wide' is neither high nor low");
}

TEST(PulseConfig, PinOtherThanTheStorageClockFails) {
  expect_refused("pulse_not_storage_clock.toml", "pin = \"D\"", "pin D is not the storage clock CLK");
}

TEST(PulseConfig, GarbledSdfCondFails) {
  expect_refused("pulse_sdf_cond_garbled.toml", "sdf_cond = \"D = 1'b0\"",
                 "sdf_cond \"D = 1'b0\" does not name the levels of when \"!D\"");
}
