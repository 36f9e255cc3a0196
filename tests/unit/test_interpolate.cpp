#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>
#include <vector>

#include "measure/interpolate.h"

namespace pl {
namespace {

// 3x4 table with uneven steps on both axes and four different corners
const std::vector<double> slews = {10, 20, 50};
const std::vector<double> loads = {1, 2, 4, 8};
const std::vector<std::vector<double>> delays = {
    {100, 110, 130, 170},
    {120, 135, 160, 210},
    {200, 230, 290, 400},
};

TEST(Bilinear, OffGridInBothAxes) {
  // Slew 15 is halfway between 10 and 20, load 3 halfway between 2 and 4:
  // 0.25 * (110 + 130 + 135 + 160) = 133.75
  EXPECT_DOUBLE_EQ(bilinear(slews, loads, delays, 15, 3), 133.75);

  // Slew 12 is 0.2 of the way from 10 to 20, load 1.5 is 0.5 of the way from 1 to 2:
  // row 10: 100 + 0.5 * 10 = 105, row 20: 120 + 0.5 * 15 = 127.5,
  // 105 + 0.2 * 22.5 = 109.5
  EXPECT_DOUBLE_EQ(bilinear(slews, loads, delays, 12, 1.5), 109.5);
}

TEST(Bilinear, LastIntervalOfEachAxis) {
  // Slew 40 is 2/3 of the way from 20 to 50, load 6 is 0.5 of the way from 4 to 8:
  // row 20: 160 + 0.5 * 50 = 185, row 50: 290 + 0.5 * 110 = 345,
  // 185 + (2/3) * 160 = 875/3
  EXPECT_NEAR(bilinear(slews, loads, delays, 40, 6), 875.0 / 3, 1e-9);
}

TEST(Bilinear, ExactGridPoints) {
  EXPECT_DOUBLE_EQ(bilinear(slews, loads, delays, 10, 1), 100);
  EXPECT_DOUBLE_EQ(bilinear(slews, loads, delays, 10, 8), 170);
  EXPECT_DOUBLE_EQ(bilinear(slews, loads, delays, 50, 1), 200);
  EXPECT_DOUBLE_EQ(bilinear(slews, loads, delays, 50, 8), 400);
  EXPECT_DOUBLE_EQ(bilinear(slews, loads, delays, 20, 2), 135);
  EXPECT_DOUBLE_EQ(bilinear(slews, loads, delays, 20, 4), 160);
}

TEST(Bilinear, JustPastTheLastIndexExtrapolates) {
  // Slew 51 on load 8: 210 + (31/30) * (400 - 210) = 210 + 5890/30
  EXPECT_NEAR(bilinear(slews, loads, delays, 51, 8), 210 + 5890.0 / 30, 1e-9);
  EXPECT_GT(bilinear(slews, loads, delays, 51, 8), 400);

  // Load 9 on slew 50: 290 + (5/4) * (400 - 290) = 427.5
  EXPECT_DOUBLE_EQ(bilinear(slews, loads, delays, 50, 9), 427.5);

  // Slew 60 and load 10 together: dx1 = 4/3, dx2 = 3/2,
  // row 20: 160 + 1.5 * 50 = 235, row 50: 290 + 1.5 * 110 = 455,
  // 235 + (4/3) * 220 = 1585/3
  EXPECT_NEAR(bilinear(slews, loads, delays, 60, 10), 1585.0 / 3, 1e-9);
}

TEST(Bilinear, BelowTheFirstIndexExtrapolates) {
  // Slew 5 on load 1: 100 + (-0.5) * (120 - 100) = 90
  EXPECT_DOUBLE_EQ(bilinear(slews, loads, delays, 5, 1), 90);
  // Load 0.5 on slew 10: 100 + (-0.5) * (110 - 100) = 95
  EXPECT_DOUBLE_EQ(bilinear(slews, loads, delays, 10, 0.5), 95);
}

TEST(Bilinear, SmallestTable) {
  // 2x2 is the smallest table: 0.25 * (1 + 2 + 3 + 4) = 2.5 in the middle
  EXPECT_DOUBLE_EQ(bilinear({0, 1}, {0, 1}, {{1, 2}, {3, 4}}, 0.5, 0.5), 2.5);
}

TEST(Bilinear, GarbledTableThrows) {
  // One point on an axis
  EXPECT_THROW(bilinear({10}, loads, {{100, 110, 130, 170}}, 10, 2), std::invalid_argument);
  EXPECT_THROW(bilinear(slews, {1}, {{100}, {120}, {200}}, 15, 1), std::invalid_argument);
  EXPECT_THROW(bilinear({}, {}, {}, 0, 0), std::invalid_argument);

  // Indices that repeat or fall, in either axis
  EXPECT_THROW(bilinear({10, 20, 20}, loads, delays, 15, 3), std::invalid_argument);
  EXPECT_THROW(bilinear({10, 50, 20}, loads, delays, 15, 3), std::invalid_argument);
  EXPECT_THROW(bilinear(slews, {1, 2, 8, 4}, delays, 15, 3), std::invalid_argument);
  EXPECT_THROW(bilinear(slews, {8, 4, 2, 1}, delays, 15, 3), std::invalid_argument);
  double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(bilinear({10, nan, 50}, loads, delays, 15, 3), std::invalid_argument);

  // Values of the wrong shape
  EXPECT_THROW(bilinear(slews, loads, {delays[0], delays[1]}, 15, 3), std::invalid_argument);
  std::vector<std::vector<double>> short_row = delays;
  short_row[2].pop_back();
  EXPECT_THROW(bilinear(slews, loads, short_row, 15, 3), std::invalid_argument);
  std::vector<std::vector<double>> long_row = delays;
  long_row[1].push_back(250);
  EXPECT_THROW(bilinear(slews, loads, long_row, 15, 3), std::invalid_argument);

  // A point that is not a number
  EXPECT_THROW(bilinear(slews, loads, delays, nan, 3), std::invalid_argument);
  EXPECT_THROW(bilinear(slews, loads, delays, 15, nan), std::invalid_argument);
}

// Uneven steps, values that fall and then rise
const std::vector<double> points = {1, 3, 7};
const std::vector<double> heights = {10, 4, 12};

TEST(Linear, BetweenAndOnPoints) {
  // 2 is halfway from 1 to 3: 10 + 0.5 * (4 - 10) = 7
  EXPECT_DOUBLE_EQ(linear(points, heights, 2), 7);
  // 5 is halfway from 3 to 7: 4 + 0.5 * (12 - 4) = 8
  EXPECT_DOUBLE_EQ(linear(points, heights, 5), 8);
  EXPECT_DOUBLE_EQ(linear(points, heights, 1), 10);
  EXPECT_DOUBLE_EQ(linear(points, heights, 3), 4);
  EXPECT_DOUBLE_EQ(linear(points, heights, 7), 12);
}

TEST(Linear, OutsideExtrapolates) {
  // 8 is a quarter step past 7 on the last interval: 12 + 0.25 * 8 = 14
  EXPECT_DOUBLE_EQ(linear(points, heights, 8), 14);
  // 7.5 just past the end: 12 + 0.125 * 8 = 13
  EXPECT_DOUBLE_EQ(linear(points, heights, 7.5), 13);
  // 0 is half a step before 1 on the first interval: 10 - 0.5 * (4 - 10) = 13
  EXPECT_DOUBLE_EQ(linear(points, heights, 0), 13);
}

TEST(Linear, GarbledInputThrows) {
  EXPECT_NO_THROW(linear({1, 3}, {10, 4}, 2));
  EXPECT_THROW(linear({1}, {10}, 1), std::invalid_argument);
  EXPECT_THROW(linear({}, {}, 1), std::invalid_argument);
  EXPECT_THROW(linear({1, 3, 3}, {10, 4, 12}, 2), std::invalid_argument);
  EXPECT_THROW(linear({3, 1}, {10, 4}, 2), std::invalid_argument);
  EXPECT_THROW(linear(points, {10, 4}, 2), std::invalid_argument);
  EXPECT_THROW(linear(points, {10, 4, 12, 20}, 2), std::invalid_argument);
  EXPECT_THROW(linear(points, heights, std::nan("")), std::invalid_argument);
}

}  // namespace
}  // namespace pl
