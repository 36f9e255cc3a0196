#pragma once

#include <map>
#include <string>

#include "ledger/tool.h"
#include "search/constraint.h"

namespace pl {

// Replay band around the push-out limit: 5 +- 0.5 %
bool within_replay_band(double degradation_pct);

// A fresh measurement agrees with the ledger within the tolerance, in either direction
bool sample_agrees(double ledger_ps, double fresh_ps, double tolerance_ps);

// An entry without value comes back without value for the same kind of reason (error,
// unconverged), which is the status up to its first colon
bool misses_agree(const std::string& ledger_status, const std::string& fresh_status);

// A ledger entry without value that records why (error, unconverged): its table is left out
// of the library, so replay has no written value to judge
bool left_out_entry(bool has_value, const std::string& status);

// Figures that batch ngspice printed with .meas, by name; a failed measure is absent
using Measures = std::map<std::string, double>;
Measures parse_measures(const std::string& output);

// Runs a standalone deck in batch ngspice in its own folder and returns its .meas figures
Measures run_batch(const std::string& deck_text, const std::string& folder, const std::string& name);

// The delay that a deck of the class prints: clk_to_out, or data_to_out at a latch's closing edge
std::string replay_delay_measure(ArcClass arc_class);

// One standalone deck judged as the search judges a run. The figure is the delay in ps, or on
// glitch arcs the glitch peak in V; the baseline is the same kind of figure. checking marks the
// baseline and flatness decks.
struct DeckJudgement {
  Outcome outcome = Outcome::Error;
  double figure = -1;
  std::string reason;
};
// With level_capture (pulse widths) a deck captures only when out_final lies within 10% of the
// swing from the new rail, and one that ends anywhere else fails, or is an error where it must capture.
DeckJudgement judge_replay_deck(ArcClass arc_class, const Measures& figures, bool output_rising, double vdd,
                                const Thresholds& thresholds, double baseline, bool checking,
                                bool level_capture = false);

struct ReplayDecks {
  Measures baseline;
  Measures flatness;
  Measures written;
  Measures nearer;
};

struct ReplayResult {
  ArcClass arc_class = ArcClass::Edge;
  bool cliff = false;  // the entry's limit is the capture cliff
  int step_divisor = 1;
  bool pass = false;
  double written_ps = 0;
  double period_ps = 0;
  double baseline = -1;  // delay in ps, or glitch in V
  double flatness = -1;
  double at_written = -1;
  double at_nearer = -1;
  double degradation_pct = 0;  // delay arcs
  double nearer_degradation_pct = 0;
  double glitch_bound_v = 0;   // glitch arcs: the baseline's glitch plus 5% of the swing
  std::string written_outcome;
  std::string nearer_outcome;
  std::string reason;
};

// Verdict from the four decks of one entry. Delay arcs: a switching, flat baseline, degradation
// within 5 +- 0.5 % at the written offset, and a fail 0.5 ps nearer. A cliff entry instead asks
// for a capture under 5.5 % at the written offset and no capture 0.5 ps nearer. Glitch arcs are
// judged by offset: a baseline on its rail whose glitch is flat within 1 mV, a pass at the
// written offset and a fail 0.5 ps nearer.
ReplayResult judge_replay(ArcClass arc_class, const ReplayDecks& decks, bool output_rising, double vdd,
                          const Thresholds& thresholds, bool cliff = false, bool level_capture = false);

// Baseline and flatness decks agree, so the period can stay
bool replay_baseline_flat(ArcClass arc_class, const Measures& baseline, const Measures& flatness,
                          bool output_rising, double vdd, const Thresholds& thresholds);

// The time-step cap of a replay deck under the step rule of the tool that measured the ledger
// (kStepCapFastestRamp or kStepCapMeasuredEdges of ledger/tool.h); an unknown rule throws
double replay_step_cap_ps(const std::string& step_cap, const CellContext& context, const ConstraintPoint& point,
                          int step_divisor);

// Replay of a written push-out constraint in batch ngspice against a fresh same-edge baseline,
// its period doubled as the search doubles it, at the step rule of the ledger's tool
ReplayResult replay_pushout(const ConstraintSearch& search, double data_slew, double clock_slew,
                            double written_ps, double vdd, const Thresholds& thresholds,
                            const std::string& folder, int step_divisor = 1, bool cliff = false,
                            const std::string& step_cap = kStepCapMeasuredEdges);

// Replay of a written push-out pulse width: baseline and flatness pulses of half the period and
// 20 ps more, the written width and 0.5 ps narrower, capture judged by the output's level at the
// end of the window
class PulseSearch;
ReplayResult replay_pulse(const PulseSearch& search, double slew, double written_ps, double vdd,
                          const std::string& folder, int step_divisor = 1, bool cliff = false);

// The report line of one entry, from PASS or FAIL onward
std::string replay_line(const std::string& name, const ReplayResult& result);

}  // namespace pl
