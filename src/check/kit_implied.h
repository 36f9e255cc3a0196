#pragma once

#include <string>

#include "search/constraint.h"

namespace pl {

// One run with the constrained pin at the kit's own value, judged against our same-edge baseline
struct KitImplied {
  bool ok = false;        // the run completed and the output ended on a rail
  bool captured = false;  // the flop took the new value
  double kit_ps = 0;
  double baseline_ps = 0;
  double delay_ps = 0;
  double degradation_pct = 0;  // CLK-to-output delay over the baseline, when captured
  std::string status;          // ok, fails to capture (...), error: ...
};

KitImplied kit_implied_entry(ConstraintSearch& search, double data_slew, double clock_slew, double kit_ps);

}  // namespace pl
