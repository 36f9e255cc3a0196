#pragma once

#include <cstddef>
#include <string>

namespace pl {

// Console lines of a running study, one per finished entry and one per finished group

struct ProgressEntry {
  std::string cell;
  std::string job;        // empty for characterise; reference, unseen or kit-implied
  std::string criterion;  // empty where one job serves both criteria
  std::string group;
  double index_1 = 0;  // data slew, or the input slew of a delay point
  double index_2 = 0;  // clock slew, or the load
  std::string value;   // with its unit, empty when the entry has none
  std::string status;
  int runs = 0;
  double seconds = 0;
  std::size_t done = 0;
  std::size_t total = 0;
  bool one_axis = false;  // a pulse-width entry: index_1 alone, index_2 is 0
};

struct ProgressGroup {
  std::string cell;
  std::string job;
  std::string criterion;
  std::string group;
  std::size_t entries = 0;
  std::size_t without_value = 0;
  int runs = 0;
  int cached = 0;
  double seconds = 0;
};

// Both throw std::invalid_argument naming the line and what is wrong with it
std::string progress_line(const ProgressEntry& entry);
std::string progress_line(const ProgressGroup& group);

// Writes the line to stdout in one piece and flushes, so that the lines of parallel jobs stay whole
void print_progress(const std::string& line);

}  // namespace pl
