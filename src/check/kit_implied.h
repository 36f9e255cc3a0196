#pragma once

#include <string>

#include "search/constraint.h"

namespace pl {

// One run with the constrained pin at the kit's own value, judged against our same-edge baseline.
// On delay arcs the figure is the delay's degradation; on glitch arcs, which have no delay, it is
// the glitch above the baseline's as a share of the swing.
struct KitImplied {
  ArcClass arc_class = ArcClass::Edge;
  bool has_baseline = false;
  bool ok = false;        // the run completed and the output ended on a rail
  bool captured = false;  // the output took (or on glitch arcs kept) the right value
  double kit_ps = 0;
  double baseline_ps = 0;
  double delay_ps = 0;
  double degradation_pct = 0;  // delay over the baseline, when captured
  double baseline_glitch_v = 0;
  double glitch_v = 0;
  double glitch_over_baseline_pct = 0;  // (glitch - baseline glitch) / swing, when held
  std::string status;                   // ok, fails to capture (...), error: ...
};

KitImplied kit_implied_entry(ConstraintSearch& search, double data_slew, double clock_slew, double kit_ps);

// CSV columns and one row of the kit-implied file
std::string kit_implied_columns();
std::string kit_implied_row(double data_slew, double clock_slew, const KitImplied& entry,
                            const std::string& when = "");

}  // namespace pl
