#pragma once

#include <gtest/gtest.h>

#include <string>

#include "common/error.h"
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

}  // namespace pl
