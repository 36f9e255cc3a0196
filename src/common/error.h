#pragma once

#include <stdexcept>
#include <string>

namespace pl {

// Bad or missing input: the message names the file and, where known, the line
class InputError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

inline InputError input_error(const std::string& file, int line, const std::string& what) {
  if (line > 0) return InputError(file + ":" + std::to_string(line) + ": " + what);
  return InputError(file + ": " + what);
}

}  // namespace pl
