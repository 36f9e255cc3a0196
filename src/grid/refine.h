#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace pl {

// Allowed interpolation error of a table entry: max(absolute_ps, relative * |value|)
struct ErrorBound {
  double absolute_ps = 2;
  double relative = 0;
  double at(double value) const;
};

ErrorBound constraint_bound();  // 2 ps
ErrorBound delay_bound();       // 5% or 2 ps, whichever is larger

// Points we may add to one axis of a shipped grid
inline constexpr int kMaxInsertedPoints = 3;

// Bilinear error of one interval of one axis, on the line where it is worst against half the bound
struct IntervalEstimate {
  int axis = 0;  // 1 or 2
  std::size_t interval = 0;
  double from = 0, to = 0;
  double estimate_ps = 0, half_bound_ps = 0;
  double ratio() const;
};

// Every interval of index_1, then every interval of index_2. The curvature is twice the second
// divided difference over the interval and the next one; the last interval takes the curvature
// of the one before it. Throws InputError on an axis with fewer than 3 points, an axis that does
// not increase, a values shape that does not match the axes, or a value that is not finite.
std::vector<IntervalEstimate> estimate_intervals(const std::vector<double>& index_1,
                                                 const std::vector<double>& index_2,
                                                 const std::vector<std::vector<double>>& values,
                                                 const ErrorBound& bound);

struct RefinementPlan {
  std::vector<double> insert_1, insert_2;  // midpoints to add, sorted
  bool misses = false;
  std::string reason;
  IntervalEstimate largest;  // largest ratio over both axes
  bool done() const;         // nothing to insert and no miss
};

// Midpoints of the intervals whose estimate is over half the bound. Points of index_1 and index_2
// that are not in shipped_1 and shipped_2 count as already inserted; an axis that would go past
// kMaxInsertedPoints makes the table miss, and then nothing is planned on either axis. Throws
// InputError also when a shipped point is missing from the current axis or when an axis already
// holds more than kMaxInsertedPoints points past the shipped grid.
RefinementPlan plan_refinement(const std::vector<double>& shipped_1,
                               const std::vector<double>& shipped_2,
                               const std::vector<double>& index_1,
                               const std::vector<double>& index_2,
                               const std::vector<std::vector<double>>& values,
                               const ErrorBound& bound);

}  // namespace pl
