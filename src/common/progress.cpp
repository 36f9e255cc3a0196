#include "common/progress.h"

#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "common/csv.h"

namespace pl {

namespace {

// "DHLx1_ASAP7_75t_SL unseen pushout hold_falling.D.rise"
std::string heading(const std::string& cell, const std::string& job, const std::string& criterion,
                    const std::string& group) {
  std::string text = cell;
  for (const auto* part : {&job, &criterion, &group}) {
    if (!part->empty()) text += " " + *part;
  }
  return text;
}

[[noreturn]] void fail(const std::string& name, const std::string& what) {
  throw std::invalid_argument("progress line of " + name + ": " + what);
}

void check_heading(const std::string& name, const std::string& cell, const std::string& job,
                   const std::string& criterion, const std::string& group) {
  if (cell.empty()) fail(name, "no cell");
  if (group.empty()) fail(name, "no group");
  if (job.empty() && criterion.empty()) fail(name, "neither a job nor a criterion");
}

void check_figures(const std::string& name, int runs, double seconds) {
  if (runs < 0) fail(name, std::to_string(runs) + " runs");
  if (!std::isfinite(seconds) || seconds < 0) fail(name, format_number("%g", seconds) + " seconds");
}

}  // namespace

std::string progress_line(const ProgressEntry& entry) {
  std::string name = heading(entry.cell, entry.job, entry.criterion, entry.group);
  check_heading(name, entry.cell, entry.job, entry.criterion, entry.group);
  std::string point = format_number("%g", entry.index_1) + ":" + format_number("%g", entry.index_2);
  if (entry.one_axis) {
    if (!std::isfinite(entry.index_1) || entry.index_1 <= 0 || entry.index_2 != 0)
      fail(name, "one-axis entry " + point + " is not one positive number and 0");
    point = format_number("%g", entry.index_1);
  } else if (!std::isfinite(entry.index_1) || !std::isfinite(entry.index_2) || entry.index_1 <= 0 ||
             entry.index_2 <= 0) {
    fail(name, "entry " + point + " is not two positive numbers");
  }
  if (entry.total == 0) fail(name, "entry " + point + " of a total of 0");
  if (entry.done == 0 || entry.done > entry.total)
    fail(name, "entry " + point + " counted " + std::to_string(entry.done) + " of " + std::to_string(entry.total));
  if (entry.value.empty() && entry.status.empty()) fail(name, "entry " + point + " has neither a value nor a status");
  check_figures(name + " " + point, entry.runs, entry.seconds);

  // A value shows its status only when that says more than ok (a cliff)
  std::string shown;
  if (entry.value.empty()) {
    shown = "no value (" + one_line(entry.status) + ")";
  } else {
    shown = one_line(entry.value);
    if (!entry.status.empty() && entry.status != "ok") shown += " (" + one_line(entry.status) + ")";
  }
  return name + " " + point + ": " + shown + ", " + std::to_string(entry.runs) + " runs, " +
         format_number("%.1f", entry.seconds) + " s, " + std::to_string(entry.done) + "/" +
         std::to_string(entry.total);
}

std::string progress_line(const ProgressGroup& group) {
  std::string name = heading(group.cell, group.job, group.criterion, group.group);
  check_heading(name, group.cell, group.job, group.criterion, group.group);
  if (group.without_value > group.entries)
    fail(name, std::to_string(group.without_value) + " entries without value of " + std::to_string(group.entries));
  check_figures(name, group.runs, group.seconds);
  if (group.cached < 0 || group.cached > group.runs)
    fail(name, std::to_string(group.cached) + " cached of " + std::to_string(group.runs) + " runs");
  return name + " done: " + std::to_string(group.entries) + " entries, " + std::to_string(group.without_value) +
         " without value, " + std::to_string(group.runs) + " runs, " + std::to_string(group.cached) + " cached, " +
         format_number("%.1f", group.seconds) + " s";
}

void print_progress(const std::string& line) {
  std::string text = line + "\n";
  std::fwrite(text.data(), 1, text.size(), stdout);
  std::fflush(stdout);
}

}  // namespace pl
