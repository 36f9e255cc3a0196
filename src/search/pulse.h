#pragma once

#include <optional>
#include <string>
#include <vector>

#include "search/constraint.h"
#include "search/linear.h"

namespace pl {

// Minimum pulse width of the storage clock. A run stores the value opposite to the side state's
// next state, sets the data pin to the side state's level a quarter period before the pulse, and
// then gives one clock pulse whose two edges have the table's slew. The width is taken between
// their 50% points. The offset of the constraint search is the width here: wider passes.

// Narrowest pulse that a search tries; a table with no failing width above it has no limit
inline constexpr double kNarrowestPulsePs = 1;
// Capture: the output ends the window within this share of the swing from the new rail
inline constexpr double kPulseCaptureShare = 0.1;

struct PulseTable {
  std::string pin;       // the clock
  std::string data_pin;  // the input that moves before the pulse
  bool high = true;      // high pulse (rise_constraint) or low pulse (fall_constraint)
  SideState side;

  std::string group() const;       // min_pulse_width.CLK.high
  std::string table_name() const;  // rise_constraint or fall_constraint
  std::string when() const { return side.when; }
};

// One table a side state, in the order of the cell description; throws on a group the cell lacks
std::vector<PulseTable> pulse_tables(const CellConfig& cell, const std::string& group);
PulseTable pulse_table(const CellConfig& cell, const std::string& group, const std::string& when);

// Where the run's edges lie and what the output must do
struct PulsePoint {
  DeckSpec spec;
  double width_ps = 0;
  double period_ps = 0;
  double first_edge_ps = 0;    // 50% time of the pulse's first edge
  double capture_edge_ps = 0;  // 50% time of the edge that captures: the first or the second
  bool capture_rising = true;
  double clock_ramp_ps = 0;
  bool output_rising = true;   // the edge that the output must make
};

// The pulse's first edge captures on a rising-edge flop's high pulse, a falling-edge flop's low
// pulse and a latch's opening pulse; on the others the second edge does
bool first_edge_captures(const CellConfig& cell, bool high);

// Judges a run: capture from the output's level at the end of the window, within 10% of the
// swing from the new rail, and under push-out the delay from the capturing edge against the
// baseline's. A run that does not capture fails, or is an error where it must capture (checking).
Judgement judge_pulse_run(const PulsePoint& point, const RunFigures& run, double vdd, const Thresholds& thresholds,
                          Criterion criterion, double baseline_ps, bool checking);

class PulseSearch {
 public:
  PulseSearch(const CellContext& context, Runner& runner, PulseTable table);

  double initial_period(double slew) const;
  PulsePoint point(double slew, double width_ps, double period_ps, int step_divisor = 1) const;

  // Baseline pulse of half the period, proven flat by one 20 ps wider; with a fixed period, the
  // baseline run alone
  Baseline baseline(double slew, int step_divisor, double fixed_period = 0);
  Judgement judge_at(double slew, double width_ps, double period_ps, int step_divisor, Criterion criterion,
                     double reference, bool checking);
  EntryResult measure(double slew, Criterion criterion, std::optional<double> warm_start,
                      const SearchOptions& options = {});
  std::string converged(double slew, Criterion criterion, double value_ps, double period_ps, int step_divisor = 2);

  const PulseTable& table() const { return table_; }
  const CellContext& context() const { return context_; }
  Runner& runner() const { return runner_; }

 private:
  const CellContext& context_;
  Runner& runner_;
  PulseTable table_;
};

// The simulator behind one entry of a pulse table: the offset is the width, and the far side of
// the search is the narrowest pulse
class SimulatedPulseProbe : public EntryProbe {
 public:
  SimulatedPulseProbe(PulseSearch& search, double slew) : search_(search), slew_(slew) {}
  Baseline baseline(int step_divisor, double fixed_period) override {
    return search_.baseline(slew_, step_divisor, fixed_period);
  }
  Judgement judge(double width_ps, double period_ps, int step_divisor, Criterion criterion, double reference,
                  bool checking) override {
    return search_.judge_at(slew_, width_ps, period_ps, step_divisor, criterion, reference, checking);
  }
  double far_offset_ps(double) const override { return kNarrowestPulsePs; }
  int runs() const override { return search_.runner().runs(); }
  int cache_hits() const override { return search_.runner().cache_hits(); }

 private:
  PulseSearch& search_;
  double slew_;
};

// The linear reference of one entry: from a quarter period down in the reference's steps to the
// narrowest pulse
SweepResult sweep_pulse_entry(PulseSearch& search, double slew, int coarse_steps);

}  // namespace pl
