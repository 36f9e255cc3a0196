#include "grid/refine.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "common/error.h"

namespace pl {

double ErrorBound::at(double value) const {
  return std::max(absolute_ps, relative * std::fabs(value));
}

ErrorBound constraint_bound() { return {2, 0}; }

ErrorBound delay_bound() { return {2, 0.05}; }

double IntervalEstimate::ratio() const {
  return half_bound_ps > 0 ? estimate_ps / half_bound_ps : 0;
}

bool RefinementPlan::done() const { return insert_1.empty() && insert_2.empty() && !misses; }

namespace {

void check_axis(const std::vector<double>& axis, const std::string& name) {
  if (axis.size() < 3)
    throw input_error(name, 0, "needs at least 3 points, has " + std::to_string(axis.size()));
  for (std::size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i]))
      throw input_error(name, 0, "point " + std::to_string(i) + " is not a finite number");
    if (i > 0 && !(axis[i] > axis[i - 1]))
      throw input_error(name, 0, "point " + std::to_string(i) + " does not increase");
  }
}

void check_values(const std::vector<double>& index_1, const std::vector<double>& index_2,
                  const std::vector<std::vector<double>>& values) {
  if (values.size() != index_1.size())
    throw input_error("values", 0,
                      "has " + std::to_string(values.size()) + " rows for " +
                          std::to_string(index_1.size()) + " index_1 points");
  for (std::size_t row = 0; row < values.size(); ++row) {
    if (values[row].size() != index_2.size())
      throw input_error("values", 0,
                        "row " + std::to_string(row) + " has " +
                            std::to_string(values[row].size()) + " columns for " +
                            std::to_string(index_2.size()) + " index_2 points");
    for (std::size_t column = 0; column < values[row].size(); ++column)
      if (!std::isfinite(values[row][column]))
        throw input_error("values", 0,
                          "row " + std::to_string(row) + " column " + std::to_string(column) +
                              " is not a finite number");
  }
}

void check_bound(const ErrorBound& bound) {
  if (!std::isfinite(bound.absolute_ps) || !(bound.absolute_ps > 0))
    throw input_error("error bound", 0, "absolute part must be a positive number");
  if (!std::isfinite(bound.relative) || bound.relative < 0)
    throw input_error("error bound", 0, "relative part must not be negative");
}

// Twice the second divided difference over points start, start + 1 and start + 2
double curvature(const std::vector<double>& x, const std::vector<double>& f, std::size_t start) {
  double left = (f[start + 1] - f[start]) / (x[start + 1] - x[start]);
  double right = (f[start + 2] - f[start + 1]) / (x[start + 2] - x[start + 1]);
  return 2 * (right - left) / (x[start + 2] - x[start]);
}

// Intervals of one axis, with `lines` giving the values along that axis on every line across it
void estimate_axis(int axis_number, const std::vector<double>& axis,
                   const std::vector<std::vector<double>>& lines, const ErrorBound& bound,
                   std::vector<IntervalEstimate>& estimates) {
  std::size_t intervals = axis.size() - 1;
  for (std::size_t i = 0; i < intervals; ++i) {
    std::size_t start = std::min(i, intervals - 2);
    double h = axis[i + 1] - axis[i];

    IntervalEstimate worst;
    worst.axis = axis_number;
    worst.interval = i;
    worst.from = axis[i];
    worst.to = axis[i + 1];
    bool first = true;
    for (const auto& line : lines) {
      IntervalEstimate candidate = worst;
      candidate.estimate_ps = h * h / 8 * std::fabs(curvature(axis, line, start));
      candidate.half_bound_ps =
          bound.at(std::min(std::fabs(line[i]), std::fabs(line[i + 1]))) / 2;
      if (first || candidate.ratio() > worst.ratio()) worst = candidate;
      first = false;
    }
    estimates.push_back(worst);
  }
}

std::string format(double value, int digits) {
  std::ostringstream text;
  text.precision(digits);
  text << value;
  return text.str();
}

// Points of `current` that are not in `shipped`; every shipped point must be there
int inserted_points(const std::vector<double>& shipped, const std::vector<double>& current,
                    const std::string& name) {
  for (double point : shipped) {
    bool found = std::any_of(current.begin(), current.end(), [point](double candidate) {
      return std::fabs(candidate - point) <= 1e-9 * std::max(1.0, std::fabs(point));
    });
    if (!found)
      throw input_error(name, 0, "shipped point " + format(point, 6) + " is missing");
  }
  int inserted = static_cast<int>(current.size() - shipped.size());
  if (inserted > kMaxInsertedPoints)
    throw input_error(name, 0,
                      std::to_string(inserted) + " points past the shipped grid, at most " +
                          std::to_string(kMaxInsertedPoints));
  return inserted;
}

}  // namespace

std::vector<IntervalEstimate> estimate_intervals(const std::vector<double>& index_1,
                                                 const std::vector<double>& index_2,
                                                 const std::vector<std::vector<double>>& values,
                                                 const ErrorBound& bound) {
  check_axis(index_1, "index_1");
  check_axis(index_2, "index_2");
  check_values(index_1, index_2, values);
  check_bound(bound);

  // Lines along index_1 are the columns of values
  std::vector<std::vector<double>> columns(index_2.size(), std::vector<double>(index_1.size()));
  for (std::size_t i = 0; i < index_1.size(); ++i)
    for (std::size_t j = 0; j < index_2.size(); ++j) columns[j][i] = values[i][j];

  std::vector<IntervalEstimate> estimates;
  estimate_axis(1, index_1, columns, bound, estimates);
  estimate_axis(2, index_2, values, bound, estimates);
  return estimates;
}

RefinementPlan plan_refinement(const std::vector<double>& shipped_1,
                               const std::vector<double>& shipped_2,
                               const std::vector<double>& index_1,
                               const std::vector<double>& index_2,
                               const std::vector<std::vector<double>>& values,
                               const ErrorBound& bound) {
  check_axis(shipped_1, "shipped index_1");
  check_axis(shipped_2, "shipped index_2");
  std::vector<IntervalEstimate> estimates = estimate_intervals(index_1, index_2, values, bound);
  int inserted[2] = {inserted_points(shipped_1, index_1, "index_1"),
                     inserted_points(shipped_2, index_2, "index_2")};

  RefinementPlan plan;
  plan.largest = estimates.front();
  for (const auto& estimate : estimates)
    if (estimate.ratio() > plan.largest.ratio()) plan.largest = estimate;

  // Midpoints and the worst exceeding interval of each axis
  std::vector<double> midpoints[2];
  const IntervalEstimate* worst[2] = {nullptr, nullptr};
  for (const auto& estimate : estimates) {
    if (!(estimate.estimate_ps > estimate.half_bound_ps)) continue;
    int axis = estimate.axis - 1;
    midpoints[axis].push_back((estimate.from + estimate.to) / 2);
    if (!worst[axis] || estimate.ratio() > worst[axis]->ratio()) worst[axis] = &estimate;
  }

  for (int axis = 0; axis < 2; ++axis) {
    int needed = inserted[axis] + static_cast<int>(midpoints[axis].size());
    if (needed <= kMaxInsertedPoints) continue;
    const IntervalEstimate& interval = *worst[axis];
    std::string count = needed == 4
                            ? "a fourth point"
                            : std::to_string(needed) + " points past the shipped grid";
    if (!plan.reason.empty()) plan.reason += "; ";
    plan.reason += "refinement needs " + count + " on axis " + std::to_string(axis + 1) +
                   ": estimate " + format(interval.estimate_ps, 4) + " ps over " +
                   format(interval.half_bound_ps, 4) + " ps in [" + format(interval.from, 6) +
                   ", " + format(interval.to, 6) + "]";
    plan.misses = true;
  }
  if (plan.misses) return plan;

  plan.insert_1 = midpoints[0];
  plan.insert_2 = midpoints[1];
  std::sort(plan.insert_1.begin(), plan.insert_1.end());
  std::sort(plan.insert_2.begin(), plan.insert_2.end());
  return plan;
}

}  // namespace pl
