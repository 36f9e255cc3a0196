#include "measure/interpolate.h"

#include <cmath>
#include <cstddef>
#include <stdexcept>
#include <string>

namespace pl {

namespace {

void check_axis(const std::vector<double>& axis, const char* name) {
  if (axis.size() < 2)
    throw std::invalid_argument(std::string(name) + ": needs at least 2 points, has " +
                                std::to_string(axis.size()));
  for (std::size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i]))
      throw std::invalid_argument(std::string(name) + ": point " + std::to_string(i) +
                                  " is not a finite number");
    if (i > 0 && !(axis[i] > axis[i - 1]))
      throw std::invalid_argument(std::string(name) + ": point " + std::to_string(i) +
                                  " does not increase");
  }
}

void check_point(double at, const char* name) {
  if (!std::isfinite(at))
    throw std::invalid_argument(std::string(name) + ": lookup point is not a finite number");
}

// Lower end of the interval used for `at`; outside the axis the first or last interval
std::size_t interval(const std::vector<double>& axis, double at) {
  std::size_t last = axis.size() - 1;
  if (at <= axis.front()) return 0;
  if (at >= axis.back()) return last - 1;
  std::size_t lower = 0;
  std::size_t upper = last;
  while (upper - lower > 1) {
    std::size_t middle = (lower + upper) / 2;
    if (at >= axis[middle])
      lower = middle;
    else
      upper = middle;
  }
  return lower;
}

double fraction(const std::vector<double>& axis, std::size_t lower, double at) {
  return (at - axis[lower]) / (axis[lower + 1] - axis[lower]);
}

}  // namespace

double linear(const std::vector<double>& x, const std::vector<double>& y, double at) {
  check_axis(x, "x");
  if (y.size() != x.size())
    throw std::invalid_argument("y: has " + std::to_string(y.size()) + " values for " +
                                std::to_string(x.size()) + " points");
  check_point(at, "x");

  std::size_t lower = interval(x, at);
  double dx = fraction(x, lower, at);
  return (1 - dx) * y[lower] + dx * y[lower + 1];
}

double bilinear(const std::vector<double>& index_1, const std::vector<double>& index_2,
                const std::vector<std::vector<double>>& values, double x1, double x2) {
  check_axis(index_1, "index_1");
  check_axis(index_2, "index_2");
  if (values.size() != index_1.size())
    throw std::invalid_argument("values: has " + std::to_string(values.size()) + " rows for " +
                                std::to_string(index_1.size()) + " index_1 points");
  for (std::size_t row = 0; row < values.size(); ++row)
    if (values[row].size() != index_2.size())
      throw std::invalid_argument("values: row " + std::to_string(row) + " has " +
                                  std::to_string(values[row].size()) + " columns for " +
                                  std::to_string(index_2.size()) + " index_2 points");
  check_point(x1, "index_1");
  check_point(x2, "index_2");

  std::size_t i = interval(index_1, x1);
  std::size_t j = interval(index_2, x2);
  double dx1 = fraction(index_1, i, x1);
  double dx2 = fraction(index_2, j, x2);
  return (1 - dx1) * (1 - dx2) * values[i][j] + dx1 * (1 - dx2) * values[i + 1][j] +
         (1 - dx1) * dx2 * values[i][j + 1] + dx1 * dx2 * values[i + 1][j + 1];
}

}  // namespace pl
