#pragma once

#include <optional>
#include <string>
#include <vector>

#include "search/context.h"
#include "search/runner.h"

namespace pl {

enum class Criterion { PassFail, PushOut };
enum class Outcome { Pass, Fail, Error };

// What the test edge does to the output: a flop's edge moves it, a latch's closing edge keeps the
// value that D carried through, and after a latch has closed a data edge must leave it alone
enum class ArcClass { Edge, ClosingEdge, Glitch };
std::string arc_class_name(ArcClass arc_class);

Criterion parse_criterion(const std::string& name);
std::string criterion_name(Criterion criterion);
std::string outcome_name(Outcome outcome);

// Degradation that ends a push-out pass
inline constexpr double kPushOutLimit = 0.05;
// Band around the push-out limit that a written push-out entry must lie in
inline constexpr double kPushOutBand = 0.005;
// Bisection resolution, half-step probe distance and baseline flatness
inline constexpr double kResolutionPs = 0.1;
inline constexpr double kFinestBracketPs = 0.001;
inline constexpr double kConvergenceProbePs = 0.5;
inline constexpr double kFlatnessShiftPs = 20;
inline constexpr double kFlatnessTolerance = 0.001;
inline constexpr int kMaxPeriodDoublings = 3;
// Glitch arcs, as shares of the swing: push-out over the baseline's glitch, pass-fail, and the
// most that a checking run may show; the flatness run's glitch within 1 mV of the baseline's
inline constexpr double kGlitchPushOut = 0.05;
inline constexpr double kGlitchPassFail = 0.5;
inline constexpr double kGlitchChecking = 0.05;
inline constexpr double kGlitchFlatnessV = 0.001;
// An entry whose half-step proof fails is measured again at half the step, at most this often
inline constexpr int kMaxStepRetries = 2;
inline constexpr double kRetryWarmWidthPs = 2.5;
// Warm brackets: half widths around a plane through three neighbours, around a line through two
// (at least), and around a single neighbour
inline constexpr double kPlaneWarmWidthPs = 0.3;
inline constexpr double kLineWarmWidthPs = 0.75;
inline constexpr double kNeighbourWarmWidthPs = 10;
// Status of a push-out entry whose limit is the capture cliff
inline constexpr const char* kCliffStatus = "cliff";

// One constraint table: timing type, constrained pin and data edge
struct ConstraintTable {
  std::string timing_type;  // setup_rising, hold_rising, setup_falling, hold_falling
  std::string pin;
  std::string related_pin;
  bool data_rising = true;
  ArcClass arc_class = ArcClass::Edge;
  std::optional<SideState> side;  // the other inputs' levels, where the arc lists side states

  bool setup() const;
  std::string when() const { return side ? side->when : ""; }
  bool by_offset() const { return arc_class == ArcClass::Glitch; }
  bool clock_rising() const;
  std::string table_name() const;  // rise_constraint or fall_constraint
  std::string group() const;       // setup_rising.D.rise
};

// Latch arcs at the closing edge: setup is a closing-edge arc, hold a glitch arc
ArcClass constraint_arc_class(const CellConfig& cell, const std::string& timing_type,
                              const std::string& related_pin);
// The group's arc with no side state chosen: for its timing type, pin, edge and class
ConstraintTable parse_constraint_group(const CellConfig& cell, const std::string& group);
// One table a side state, in the order of the cell description, or one table where the arc has none
std::vector<ConstraintTable> constraint_tables(const CellConfig& cell, const std::string& group);
// The table of one side state, named by its when or its label (SE0_SI1); empty when the arc has none
ConstraintTable constraint_table(const CellConfig& cell, const std::string& group, const std::string& when);

// A planned run: its deck and where its test edge lies
struct ConstraintPoint {
  DeckSpec spec;
  ArcClass arc_class = ArcClass::Edge;
  double test_edge_ps = 0;  // planned 50% time of the test clock edge
  double clock_ramp_ps = 0;
  double data_edge_ps = 0;  // planned 50% time of the data edge that the table times
  double data_ramp_ps = 0;
  bool data_rising = true;
  bool output_rising = true;  // glitch arcs: the output holds the high rail
  double window_from_ps = 0;  // glitch arcs: where the glitch window opens
  double offset_ps = 0;
  double period_ps = 0;
};

struct Judgement {
  Outcome outcome = Outcome::Error;
  double delay_ps = -1;  // CLK-to-output (closing edge: D-to-output) delay of the expected edge
  double glitch_v = -1;  // glitch arcs: the largest excursion from the held rail
  std::string reason;
  bool captured = false;  // delay arcs: the expected edge came and the output ended on its rail
};

// Judges a run against the baseline's figure: its delay in ps, or on glitch arcs its glitch
// peak in V. checking marks the baseline, flatness and quarter-period runs: on delay arcs their
// output edge must exist, on glitch arcs the output must stay on its rail.
Judgement judge_constraint_run(const ConstraintPoint& point, const RunFigures& run, double vdd,
                               const Thresholds& thresholds, Criterion criterion, double baseline,
                               bool checking);

// Bisection ends at 0.1 ps. Where the delay climbs faster than 5% a picosecond, a push-out
// bracket keeps halving, down to 1 fs, until its passing end lies within 0.5% of the limit. A
// bracket whose nearer end does not capture ends at 0.1 ps all the same, because halving
// toward a capture cliff only brings the runs nearer its metastable point, where the output
// can end the window between the rails. Glitch arcs are judged by offset alone.
bool bracket_done(double pass_ps, double fail_ps, Criterion criterion, double pass_degradation,
                  bool by_offset = false, bool fail_captured = true);

// Status of a closed bracket: ok; cliff, where push-out on a delay arc stops short of the band
// because the nearer end does not capture; unconverged: ..., where the nearer end captures late
// and the delay jumps past the limit within the finest bracket
std::string closed_bracket_status(Criterion criterion, bool by_offset, double pass_degradation,
                                  bool fail_captured);

// The run 20 ps further out agrees with the baseline within 0.1%
bool baseline_flat(double baseline_ps, double further_ps);

struct Baseline {
  bool ok = false;
  std::string reason;
  double period_ps = 0;
  double delay_ps = 0;
  double glitch_v = 0;

  double figure(ArcClass arc_class) const { return arc_class == ArcClass::Glitch ? glitch_v : delay_ps; }
};

// Bisection settings: the half width of a warm bracket, and whether the half-step proof runs
struct SearchOptions {
  double warm_width_ps = kNeighbourWarmWidthPs;
  bool convergence = true;
};

// Time-step cap of a constraint run, before any step divisor. An edge arc follows its data ramp
// and its test edge's clock ramp (step_cap_ps). The latch's closing-edge and glitch arcs keep a
// tenth of the grid's fastest ramp, because their figure is set by the latch's own internal
// nodes: at 2 ps a glitch peak at 266.7/266.7 came out 4 mV low and its limit 0.78 ps early.
double constraint_step_cap_ps(ArcClass arc_class, double fastest_ramp_ps, double data_ramp_ps,
                              double clock_ramp_ps);

// A measured entry of the same table, as a warm bracket sees it
struct Neighbour {
  double data_slew = 0;
  double clock_slew = 0;
  double value_ps = 0;
  bool has_value = false;  // an entry without value (an error) is never used
};

// Where the bisection of an entry starts. With three neighbours on the corners of a grid cell the
// centre lies on their plane, with two in a row or column on their line, with one at its value.
// No centre means the cold bracket, and note says why.
struct WarmBracket {
  std::optional<double> centre_ps;
  double half_width_ps = kNeighbourWarmWidthPs;
  std::string note;
};
WarmBracket warm_bracket(double data_slew, double clock_slew, const std::vector<Neighbour>& known);

struct EntryResult {
  bool ok = false;  // has a value: status ok or cliff
  double value_ps = 0;
  int runs = 0;
  int cache_hits = 0;
  std::string status;  // ok, cliff, error: ..., unconverged: ...
  int step_divisor = 1;  // the time-step cap was divided by this
  double baseline_ps = 0;
  double baseline_glitch_v = 0;
  double period_ps = 0;
};

// One entry as the search sees it: a baseline and judged runs at a step divisor. The
// simulator stands behind it in the study, a synthetic response in the tests.
class EntryProbe {
 public:
  virtual ~EntryProbe() = default;
  // Quarter-period baseline proven flat, or with fixed_period > 0 that period's baseline alone
  virtual Baseline baseline(int step_divisor, double fixed_period) = 0;
  virtual Judgement judge(double offset_ps, double period_ps, int step_divisor, Criterion criterion,
                          double reference, bool checking) = 0;
  // The far end of the search, which must fail: a quarter period past the edge
  virtual double far_offset_ps(double period_ps) const { return -period_ps / 4; }
  virtual int runs() const = 0;
  virtual int cache_hits() const = 0;
};

// Bisection of one entry, with its half-step proof. An entry whose proof fails is measured
// again at half the step and proven at a quarter, at most kMaxStepRetries times.
EntryResult measure_entry(EntryProbe& probe, ArcClass arc_class, Criterion criterion,
                          std::optional<double> warm_start, const SearchOptions& options = {});

// Proof of a result at a step divisor: empty when the offset 0.5 ps farther passes and 0.5 ps
// nearer fails against a baseline at that step, otherwise what was seen
std::string converged_entry(EntryProbe& probe, ArcClass arc_class, Criterion criterion, double value_ps,
                            double period_ps, int step_divisor);

// An open bracket whose ends pass and fail, halved until bracket_done
struct Bracket {
  double pass_ps = 0;
  double fail_ps = 0;
  double pass_delay_ps = 0;
  bool fail_captured = false;
};
// Halves the bracket at the entry's period and step against its baseline; empty, or "error: ..."
std::string bisect_bracket(EntryProbe& probe, ArcClass arc_class, Criterion criterion, const Baseline& base,
                           int step_divisor, Bracket& bracket);

class ConstraintSearch {
 public:
  ConstraintSearch(const CellContext& context, Runner& runner, ConstraintTable table);

  double initial_period(double data_slew, double clock_slew) const;
  ConstraintPoint point(double data_slew, double clock_slew, double offset_ps, double period_ps,
                        int step_divisor, bool data_rising) const;
  ConstraintPoint point(double data_slew, double clock_slew, double offset_ps, double period_ps,
                        int step_divisor = 1) const {
    return point(data_slew, clock_slew, offset_ps, period_ps, step_divisor, table_.data_rising);
  }

  // Baseline at a quarter period, proven flat by a run 20 ps further out; with a fixed
  // period, the baseline run alone
  Baseline baseline(double data_slew, double clock_slew, int step_divisor, double fixed_period = 0);

  EntryResult measure(double data_slew, double clock_slew, Criterion criterion,
                      std::optional<double> warm_start, const SearchOptions& options = {});

  // Proof of a result at a step divisor (half step by default), as converged_entry
  std::string converged(double data_slew, double clock_slew, Criterion criterion, double value_ps,
                        double period_ps, int step_divisor = 2);

  // One run at a point, judged
  Judgement judge_at(double data_slew, double clock_slew, double offset_ps, double period_ps, int step_divisor,
                     Criterion criterion, double reference, bool checking);

  const ConstraintTable& table() const { return table_; }
  const CellContext& context() const { return context_; }
  Runner& runner() const { return runner_; }

 private:
  Judgement run_and_judge(const ConstraintPoint& point, Criterion criterion, double baseline_ps,
                          bool must_switch);

  const CellContext& context_;
  Runner& runner_;
  ConstraintTable table_;
};

// The simulator behind one entry of a table
class SimulatedEntryProbe : public EntryProbe {
 public:
  SimulatedEntryProbe(ConstraintSearch& search, double data_slew, double clock_slew)
      : search_(search), data_slew_(data_slew), clock_slew_(clock_slew) {}

  Baseline baseline(int step_divisor, double fixed_period) override {
    return search_.baseline(data_slew_, clock_slew_, step_divisor, fixed_period);
  }
  Judgement judge(double offset_ps, double period_ps, int step_divisor, Criterion criterion, double reference,
                  bool checking) override {
    return search_.judge_at(data_slew_, clock_slew_, offset_ps, period_ps, step_divisor, criterion, reference,
                            checking);
  }
  int runs() const override { return search_.runner().runs(); }
  int cache_hits() const override { return search_.runner().cache_hits(); }

 private:
  ConstraintSearch& search_;
  double data_slew_;
  double clock_slew_;
};

}  // namespace pl
