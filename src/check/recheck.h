#pragma once

#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "cell/cell_config.h"
#include "kit/liberty_header.h"
#include "search/constraint.h"

namespace pl {

// A written library's constraint table turned into the table that the search measures: timing
// type, pins and data edge as the library states them, the arc class from the cell's storage
ConstraintTable library_table(const CellConfig& cell, const LibraryConstraint& stated);

// The written value in ps at one entry, or an empty optional with the reason when the entry is
// not on the written grid or the table's template does not name the transitions
std::optional<double> written_entry(const LibraryConstraint& stated, double ps_per_unit, double data_slew,
                                    double clock_slew, std::string* problem);

// A fresh bisection against the written value: agreement within the tolerance in either
// direction; a run without a value never agrees
bool recheck_agrees(double written_ps, const EntryResult& fresh, double tolerance_ps, std::string* detail);

struct RecheckEntry {
  double data_slew = 0;
  double clock_slew = 0;
};

using RecheckMeasure = std::function<EntryResult(const ConstraintTable&, double data_slew, double clock_slew)>;

struct RecheckReport {
  std::vector<std::string> lines;  // each from PASS or FAIL onward
  int misses = 0;
};

// Every constraint table of the cell in a written library, re-measured at the entries and
// compared with the written values. A library that cannot be read, lacks the cell or states no
// constraint of it is a miss, and so is each constraint table of the cell's description that the
// library neither states nor lists as left out (omitted_arcs, as CELL/TIMING_TYPE/PIN/EDGE).
RecheckReport recheck_library(const std::string& liberty_path, const CellConfig& cell, const std::string& criterion,
                              const std::vector<RecheckEntry>& entries, double tolerance_ps,
                              const RecheckMeasure& measure, const std::vector<std::string>& omitted_arcs);

}  // namespace pl
