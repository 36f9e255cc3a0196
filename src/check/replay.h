#pragma once

#include <map>
#include <string>

#include "search/constraint.h"

namespace pl {

// Replay band around the push-out limit: 5 +- 0.5 %
bool within_replay_band(double degradation_pct);

// A fresh measurement agrees with the ledger within the tolerance, in either direction
bool sample_agrees(double ledger_ps, double fresh_ps, double tolerance_ps);

// Figures that batch ngspice printed with .meas, by name; a failed measure is absent
std::map<std::string, double> parse_measures(const std::string& output);

// Runs a standalone deck in batch ngspice in its own folder and returns its .meas figures
std::map<std::string, double> run_batch(const std::string& deck_text, const std::string& folder,
                                        const std::string& name);

struct ReplayResult {
  bool pass = false;
  double written_ps = 0;
  double baseline_ps = 0;
  double delay_ps = 0;
  double degradation_pct = 0;
  double nearer_degradation_pct = 0;
  std::string nearer_outcome;
  std::string reason;
};

// Replay of a written push-out constraint: degradation within 5 +- 0.5 % against a fresh
// same-edge baseline, and 0.5 ps nearer the edge must fail
ReplayResult replay_pushout(const ConstraintSearch& search, double data_slew, double clock_slew,
                            double written_ps, double vdd, const Thresholds& thresholds,
                            const std::string& folder);

}  // namespace pl
