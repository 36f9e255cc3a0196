#pragma once

#include <vector>

namespace pl {

// Table lookup as OpenSTA does it: the interval of each axis is clamped to the first or the
// last one, so points outside the table extrapolate linearly. Throws std::invalid_argument on
// an axis with fewer than two points, indices that do not increase, or values of the wrong shape.
double linear(const std::vector<double>& x, const std::vector<double>& y, double at);

// values[i][j] belongs to index_1[i] and index_2[j]
double bilinear(const std::vector<double>& index_1, const std::vector<double>& index_2,
                const std::vector<std::vector<double>>& values, double x1, double x2);

}  // namespace pl
