#pragma once

#include <string>
#include <vector>

#include <CLI/CLI.hpp>

#include "cache/cache.h"
#include "ledger/ledger.h"

namespace pl {

// The unconditioned pulse tables from their side states' rows, for each group and pulse of the cell
std::vector<LedgerRow> unconditioned_pulse_rows(const std::string& cell_path, const std::vector<LedgerRow>& rows);

// The pulse-width commands: pulse-characterise, pulse-reference, pulse-unseen, pulse-join,
// pulse-unseen-join, pulse-sample, pulse-replay, pulse-groups and pulse-deck
class PulseCommands {
 public:
  void add(CLI::App& app, std::string& cache_path);
  bool chosen() const;
  int run(const CacheFiles& cache) const;

 private:
  CLI::App* characterise_ = nullptr;
  CLI::App* reference_ = nullptr;
  CLI::App* unseen_ = nullptr;
  CLI::App* join_ = nullptr;
  CLI::App* unseen_join_ = nullptr;
  CLI::App* groups_ = nullptr;
  CLI::App* deck_ = nullptr;
  CLI::App* replay_ = nullptr;
  CLI::App* sample_ = nullptr;
  double tolerance_ = 0.5;
  std::string folder_ = "build/pulse-replay";
  std::string cell_, criterion_, group_, when_, slews_, out_, ledger_, points_ = "all", shard_, compare_, report_;
  std::vector<std::string> inputs_, parts_, references_, compares_;
  bool refine_ = false;
  int coarse_steps_ = 5;
  double slew_ = 0, width_ = 0, period_ = 0;
  int step_divisor_ = 1;
};

}  // namespace pl
