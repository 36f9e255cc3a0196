#include <gtest/gtest.h>

#include <stdexcept>
#include <vector>

#include <nlohmann/json.hpp>

#include "measure/waveform.h"

namespace pl {
namespace {

// Sample times i x 1 ps, built the way the code converts ps to seconds
std::vector<double> picoseconds(int count) {
  std::vector<double> time;
  for (int i = 0; i < count; ++i) time.push_back(i * 1e-12);
  return time;
}

// Crossings

TEST(WaveformCrossings, RisingBetweenSamples) {
  // 0.2 V at 1 ps to 0.6 V at 2 ps crosses 0.35 V three eighths of the way
  auto found = crossings(picoseconds(4), {0, 0.2, 0.6, 0.7}, 0.35);
  ASSERT_EQ(found.size(), 1u);
  EXPECT_NEAR(found[0].time_ps, 1.375, 1e-9);
  EXPECT_TRUE(found[0].rising);
}

TEST(WaveformCrossings, FallingBetweenSamples) {
  // 0.6 V at 1 ps to 0.1 V at 2 ps crosses 0.35 V half way
  auto found = crossings(picoseconds(4), {0.7, 0.6, 0.1, 0}, 0.35);
  ASSERT_EQ(found.size(), 1u);
  EXPECT_NEAR(found[0].time_ps, 1.5, 1e-9);
  EXPECT_FALSE(found[0].rising);
}

TEST(WaveformCrossings, UnevenStepsAndBothDirections) {
  std::vector<double> time = {0, 2e-12, 2.5e-12, 6e-12, 10e-12};
  std::vector<double> values = {0, 0.7, 0.7, 0, 0.4};

  // Up at 1 ps, down at 2.5 + 3.5 x 0.5 = 4.25 ps, up again at 6 + 4 x 7/8 = 9.5 ps
  auto found = crossings(time, values, 0.35);
  ASSERT_EQ(found.size(), 3u);
  EXPECT_NEAR(found[0].time_ps, 1.0, 1e-9);
  EXPECT_TRUE(found[0].rising);
  EXPECT_NEAR(found[1].time_ps, 4.25, 1e-9);
  EXPECT_FALSE(found[1].rising);
  EXPECT_NEAR(found[2].time_ps, 9.5, 1e-9);
  EXPECT_TRUE(found[2].rising);
}

TEST(WaveformCrossings, SampleOnTheLevelCountedOnce) {
  auto rising = crossings(picoseconds(3), {0, 0.35, 0.7}, 0.35);
  ASSERT_EQ(rising.size(), 1u);
  EXPECT_DOUBLE_EQ(rising[0].time_ps, 1.0);
  EXPECT_TRUE(rising[0].rising);

  auto falling = crossings(picoseconds(3), {0.7, 0.35, 0}, 0.35);
  ASSERT_EQ(falling.size(), 1u);
  EXPECT_DOUBLE_EQ(falling[0].time_ps, 1.0);
  EXPECT_FALSE(falling[0].rising);

  // Two samples on the level in a row
  auto flat = crossings(picoseconds(4), {0, 0.35, 0.35, 0.7}, 0.35);
  ASSERT_EQ(flat.size(), 1u);
  EXPECT_TRUE(flat[0].rising);
}

TEST(WaveformCrossings, NoCrossingWhenLevelIsNotReached) {
  EXPECT_TRUE(crossings(picoseconds(3), {0, 0.34, 0.1}, 0.35).empty());
  EXPECT_TRUE(crossings(picoseconds(3), {0.7, 0.36, 0.7}, 0.35).empty());
}

TEST(WaveformCrossings, MismatchedVectorsThrow) {
  EXPECT_THROW(crossings(picoseconds(3), {0, 0.7}, 0.35), std::invalid_argument);
  EXPECT_THROW(crossings(picoseconds(2), {0, 0.7, 0}, 0.35), std::invalid_argument);
}

TEST(WaveformCrossings, TooShortVectorsThrow) {
  // Two points are the least that can hold a crossing
  EXPECT_EQ(crossings(picoseconds(2), {0, 0.7}, 0.35).size(), 1u);
  EXPECT_THROW(crossings(picoseconds(1), {0}, 0.35), std::invalid_argument);
  EXPECT_THROW(crossings({}, {}, 0.35), std::invalid_argument);
}

// Integral

TEST(WaveformIntegral, WindowInsideSamples) {
  // Trapezoid 0, 2, 2, 0 V over 0..3 ps, cut at 0.5 and 2.5 ps: 0.75 + 2 + 0.75 V ps
  double sum = integral(picoseconds(4), {0, 2, 2, 0}, 0.5, 2.5);
  EXPECT_NEAR(sum, 3.5e-12, 1e-24);
}

TEST(WaveformIntegral, WindowOnTheWholeRun) {
  EXPECT_NEAR(integral(picoseconds(4), {0, 2, 2, 0}, 0, 3), 4e-12, 1e-24);
}

TEST(WaveformIntegral, WindowInsideOneStep) {
  // 0..2 V over 0..1 ps, from 0.25 to 0.75 ps: mean 1 V over 0.5 ps
  EXPECT_NEAR(integral(picoseconds(2), {0, 2}, 0.25, 0.75), 0.5e-12, 1e-24);
}

TEST(WaveformIntegral, WindowOutsideTheRunThrows) {
  auto time = picoseconds(4);
  std::vector<double> values = {0, 2, 2, 0};
  EXPECT_THROW(integral(time, values, -0.001, 2), std::invalid_argument);
  EXPECT_THROW(integral(time, values, 1, 3.001), std::invalid_argument);
  EXPECT_THROW(integral(time, values, 4, 5), std::invalid_argument);
}

TEST(WaveformIntegral, EmptyOrReversedWindowThrows) {
  auto time = picoseconds(4);
  std::vector<double> values = {0, 2, 2, 0};
  EXPECT_THROW(integral(time, values, 2, 2), std::invalid_argument);
  EXPECT_THROW(integral(time, values, 2.5, 0.5), std::invalid_argument);
}

TEST(WaveformIntegral, MismatchedOrShortVectorsThrow) {
  EXPECT_THROW(integral(picoseconds(3), {0, 1}, 0, 1), std::invalid_argument);
  EXPECT_THROW(integral(picoseconds(1), {0}, 0, 0), std::invalid_argument);
}

// First and last crossing

const std::vector<Crossing> kRiseThenFall = {{10, true}, {20, false}, {30, true}, {40, false}};
const std::vector<Crossing> kFallThenRise = {{10, false}, {20, true}, {30, false}, {40, true}};

TEST(WaveformPickCrossing, RiseThenFall) {
  EXPECT_DOUBLE_EQ(first_crossing(kRiseThenFall, true, 0), 10);
  EXPECT_DOUBLE_EQ(last_crossing(kRiseThenFall, true, 0), 30);
  EXPECT_DOUBLE_EQ(first_crossing(kRiseThenFall, false, 0), 20);
  EXPECT_DOUBLE_EQ(last_crossing(kRiseThenFall, false, 0), 40);
}

TEST(WaveformPickCrossing, FallThenRise) {
  EXPECT_DOUBLE_EQ(first_crossing(kFallThenRise, false, 0), 10);
  EXPECT_DOUBLE_EQ(last_crossing(kFallThenRise, false, 0), 30);
  EXPECT_DOUBLE_EQ(first_crossing(kFallThenRise, true, 0), 20);
  EXPECT_DOUBLE_EQ(last_crossing(kFallThenRise, true, 0), 40);
}

TEST(WaveformPickCrossing, StartTimeIsInclusive) {
  EXPECT_DOUBLE_EQ(first_crossing(kRiseThenFall, true, 30), 30);
  EXPECT_DOUBLE_EQ(last_crossing(kRiseThenFall, true, 30), 30);
  EXPECT_DOUBLE_EQ(first_crossing(kRiseThenFall, true, 29.999), 30);
  EXPECT_DOUBLE_EQ(first_crossing(kRiseThenFall, true, 10.001), 30);
}

TEST(WaveformPickCrossing, NoneAfterStartGivesNegative) {
  EXPECT_LT(first_crossing(kRiseThenFall, true, 30.001), 0);
  EXPECT_LT(last_crossing(kRiseThenFall, true, 30.001), 0);
  EXPECT_LT(first_crossing(kRiseThenFall, false, 40.001), 0);
  EXPECT_LT(last_crossing({}, true, 0), 0);
  EXPECT_LT(first_crossing({}, false, 0), 0);
}

// Node figures

TEST(WaveformNodeFigures, ThresholdsAndExtremes) {
  // Rises from 0 to 0.7 V over 0..7 ps, then falls to 0.2 V
  std::vector<double> time = picoseconds(9);
  std::vector<double> values = {0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.2};
  NodeFigures figures = node_figures(time, values, 0.7, Thresholds{});

  ASSERT_EQ(figures.low.size(), 1u);
  EXPECT_NEAR(figures.low[0].time_ps, 0.7, 1e-9);
  ASSERT_EQ(figures.mid.size(), 2u);
  EXPECT_NEAR(figures.mid[0].time_ps, 3.5, 1e-9);
  EXPECT_TRUE(figures.mid[0].rising);
  EXPECT_NEAR(figures.mid[1].time_ps, 7.7, 1e-9);
  EXPECT_FALSE(figures.mid[1].rising);
  ASSERT_EQ(figures.high.size(), 2u);
  EXPECT_NEAR(figures.high[0].time_ps, 6.3, 1e-9);
  EXPECT_DOUBLE_EQ(figures.final_value, 0.2);
  EXPECT_DOUBLE_EQ(figures.minimum, 0);
  EXPECT_DOUBLE_EQ(figures.maximum, 0.7);
}

TEST(WaveformNodeFigures, ExtremesInBothOrders) {
  NodeFigures low_first = node_figures(picoseconds(4), {0.3, -0.05, 0.75, 0.4}, 0.7, Thresholds{});
  EXPECT_DOUBLE_EQ(low_first.minimum, -0.05);
  EXPECT_DOUBLE_EQ(low_first.maximum, 0.75);

  NodeFigures high_first = node_figures(picoseconds(4), {0.3, 0.75, -0.05, 0.4}, 0.7, Thresholds{});
  EXPECT_DOUBLE_EQ(high_first.minimum, -0.05);
  EXPECT_DOUBLE_EQ(high_first.maximum, 0.75);
}

TEST(WaveformNodeFigures, JsonRoundTrip) {
  std::vector<double> values = {0.7, 0.65, 0.2, 0.01, 0.3, 0.69};
  NodeFigures figures = node_figures(picoseconds(6), values, 0.7, Thresholds{});
  ASSERT_FALSE(figures.mid.empty());

  // Through text, as the cache stores it
  NodeFigures back = node_figures_from_json(nlohmann::json::parse(to_json(figures).dump()));

  auto same = [](const std::vector<Crossing>& left, const std::vector<Crossing>& right) {
    ASSERT_EQ(left.size(), right.size());
    for (size_t i = 0; i < left.size(); ++i) {
      EXPECT_DOUBLE_EQ(left[i].time_ps, right[i].time_ps);
      EXPECT_EQ(left[i].rising, right[i].rising);
    }
  };
  same(back.low, figures.low);
  same(back.mid, figures.mid);
  same(back.high, figures.high);
  EXPECT_DOUBLE_EQ(back.final_value, 0.69);
  EXPECT_DOUBLE_EQ(back.minimum, 0.01);
  EXPECT_DOUBLE_EQ(back.maximum, 0.7);
}

TEST(WaveformNodeFigures, MissingOrGarbledJsonThrows) {
  NodeFigures figures = node_figures(picoseconds(3), {0, 0.7, 0.7}, 0.7, Thresholds{});
  nlohmann::json good = to_json(figures);

  nlohmann::json missing = good;
  missing.erase("final");
  EXPECT_THROW(node_figures_from_json(missing), nlohmann::json::exception);

  nlohmann::json text_value = good;
  text_value["max"] = "0.7";
  EXPECT_THROW(node_figures_from_json(text_value), nlohmann::json::exception);

  nlohmann::json short_crossing = good;
  short_crossing["mid"] = nlohmann::json::array({nlohmann::json::array({3.5})});
  EXPECT_THROW(node_figures_from_json(short_crossing), nlohmann::json::exception);

  EXPECT_THROW(node_figures_from_json(nlohmann::json::array()), nlohmann::json::exception);
}

}  // namespace
}  // namespace pl
