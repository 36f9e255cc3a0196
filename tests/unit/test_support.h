#pragma once

#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include "common/error.h"
#include "search/context.h"
#include "spice/session.h"

namespace pl {

// The message of the expected exception, or a test failure when none is thrown
template <typename Error, typename Call>
std::string error_of(Call&& call) {
  try {
    call();
  } catch (const Error& error) {
    return error.what();
  }
  ADD_FAILURE() << "expected exception was not thrown";
  return "";
}

template <typename Call>
std::string input_error_of(Call&& call) {
  return error_of<InputError>(call);
}

template <typename Call>
std::string simulation_error_of(Call&& call) {
  return error_of<SimulationError>(call);
}

// Expects InputError whose message contains `part` (file and line, or a name)
template <typename Call>
void expect_input_error(Call call, const std::string& part) {
  try {
    call();
    FAIL() << "no error, expected one mentioning " << part;
  } catch (const InputError& error) {
    EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
  }
}

// Every test gets its own empty folder, removed again after the test
class FolderTest : public ::testing::Test {
 protected:
  void SetUp() override {
    const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
    folder_ = std::filesystem::temp_directory_path() /
              ("pushout_" + std::string(info->test_suite_name()) + "_" + std::string(info->name()) +
               "_" + std::to_string(::getpid()));
    std::filesystem::remove_all(folder_);
    std::filesystem::create_directories(folder_);
  }
  void TearDown() override { std::filesystem::remove_all(folder_); }

  std::string file(const std::string& name) const { return (folder_ / name).string(); }

  std::filesystem::path folder_;
};

// Kit locations as the Makefile exports them, unless the caller set its own
inline void kit_environment() {
  setenv("PDK_ROOT", "/opt/pdk", 0);
  setenv("FLOW_HOME", "/opt/orfs/flow", 0);
}

// The kit flop, loaded with the kit locations in place
inline CellContext kit_flop_context() {
  kit_environment();
  return load_cell_context(std::string(PROJECT_ROOT) + "/cells/DFFHQNx1_ASAP7_75t_R.toml");
}

}  // namespace pl
