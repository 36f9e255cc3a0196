#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <limits>
#include <string>
#include <vector>

#include "check/curve.h"
#include "test_support.h"

namespace pl {
namespace {

// Synthetic delay against offset: flat at the baseline far out, an optional hump, then a rise
// into the cliff; no capture below cliff_ps
struct Response {
  double baseline_ps = 20;
  double cliff_ps = -20.3;
  double hump_at_ps = 1000;  // far away: no hump
  double hump_pct = 0;
  bool error_below = false;
  double error_at = 0;
  std::vector<double> offsets;

  CurveRun operator()(double offset, bool) {
    offsets.push_back(offset);
    CurveRun run;
    if (error_below && offset < error_at) {
      run.reason = "output ends the window between the rails at 0.3 V";
      return run;
    }
    if (offset < cliff_ps) {
      run.outcome = Outcome::Fail;
      run.reason = "output stayed on its old rail";
      return run;
    }
    double hump = hump_pct * std::exp(-std::pow((offset - hump_at_ps) / 3, 2));
    double rise = 30 * std::exp((cliff_ps - offset) / 2);
    run.outcome = Outcome::Pass;
    run.delay_ps = baseline_ps * (1 + (hump + rise) / 100);
    return run;
  }
};

CurveSweep sweep(Response& response, double step = 0.5, double origin = 101.25) {
  return curve_sweep(origin, step, -origin, response.baseline_ps,
                     [&](double offset, bool first) { return response(offset, first); });
}

TEST(CurveSweep, StopsAfterTheFirstNonCaptureAndKeepsIt) {
  Response response;
  CurveSweep result = sweep(response);
  ASSERT_TRUE(result.ok) << result.status;
  const auto& points = result.curve.points;
  ASSERT_GE(points.size(), 2u);
  EXPECT_DOUBLE_EQ(points.front().offset_ps, 101.25);
  EXPECT_DOUBLE_EQ(points[points.size() - 2].offset_ps, -20.25);
  EXPECT_DOUBLE_EQ(points.back().offset_ps, -20.75);
  EXPECT_FALSE(points.back().captured);
  EXPECT_FALSE(points.back().delay_ps);
  EXPECT_FALSE(points.back().degradation_pct);
  for (size_t i = 0; i + 1 < points.size(); ++i) EXPECT_TRUE(points[i].captured) << points[i].offset_ps;
  EXPECT_EQ(response.offsets.size(), points.size());
}

TEST(CurveSweep, OffsetsLieOnTheLatticeFromTheOrigin) {
  Response response;
  CurveSweep result = sweep(response, 0.3, 50.1);
  ASSERT_TRUE(result.ok) << result.status;
  for (size_t n = 0; n < result.curve.points.size(); ++n)
    EXPECT_EQ(result.curve.points[n].offset_ps, 50.1 - n * 0.3) << n;
}

TEST(CurveSweep, DegradationIsDelayOverBaseline) {
  Response response;
  CurveSweep result = sweep(response);
  ASSERT_TRUE(result.ok) << result.status;
  for (const auto& point : result.curve.points) {
    if (!point.captured) continue;
    ASSERT_TRUE(point.degradation_pct);
    EXPECT_NEAR(*point.degradation_pct, (*point.delay_ps / 20 - 1) * 100, 1e-12);
  }
  EXPECT_NEAR(*result.curve.points.front().degradation_pct, 0, 1e-9);
}

TEST(CurveSweep, HumpOverFivePercentIsSweptThrough) {
  Response response;
  response.hump_at_ps = -3;
  response.hump_pct = 6;
  CurveSweep result = sweep(response);
  ASSERT_TRUE(result.ok) << result.status;
  double largest = 0;
  double after_hump = 100;
  for (const auto& point : result.curve.points) {
    if (!point.captured) continue;
    largest = std::max(largest, point.offset_ps > -8 ? *point.degradation_pct : 0);
    if (point.offset_ps < -3 && point.offset_ps > -12) after_hump = std::min(after_hump, *point.degradation_pct);
  }
  EXPECT_GT(largest, 5);
  EXPECT_LT(after_hump, 5);
  EXPECT_DOUBLE_EQ(result.curve.points.back().offset_ps, -20.75);
}

TEST(CurveSweep, DelayOfARunThatDoesNotCaptureIsKept) {
  CurveSweep result = curve_sweep(10, 1, -10, 20, [&](double offset, bool) {
    CurveRun run;
    run.outcome = offset < 2.5 ? Outcome::Fail : Outcome::Pass;
    run.delay_ps = 21;
    return run;
  });
  ASSERT_TRUE(result.ok) << result.status;
  const CurvePoint& cliff = result.curve.points.back();
  EXPECT_DOUBLE_EQ(cliff.offset_ps, 2);
  EXPECT_FALSE(cliff.captured);
  ASSERT_TRUE(cliff.degradation_pct);
  EXPECT_NEAR(*cliff.degradation_pct, 5, 1e-12);
}

TEST(CurveSweep, ErrorRunFailsNamingTheOffset) {
  Response response;
  response.error_below = true;
  response.error_at = 30;
  CurveSweep result = sweep(response);
  EXPECT_FALSE(result.ok);
  EXPECT_EQ(result.status, "error: at 29.7500 ps output ends the window between the rails at 0.3 V");
  EXPECT_DOUBLE_EQ(response.offsets.back(), 29.75);
}

TEST(CurveSweep, QuarterPeriodRunMustCapture) {
  Response response;
  response.cliff_ps = 200;
  CurveSweep result = sweep(response);
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.status.find("quarter-period run at 101.2500 ps does not capture"), std::string::npos)
      << result.status;
  EXPECT_EQ(response.offsets.size(), 1u);
}

TEST(CurveSweep, NoNonCaptureDownToTheFarLimitFails) {
  Response response;
  response.cliff_ps = -101.5;  // just past the last offset, -101.25
  CurveSweep result = sweep(response);
  EXPECT_FALSE(result.ok);
  EXPECT_EQ(result.status, "error: no failing offset within a quarter period, down to -101.2500 ps");
  EXPECT_DOUBLE_EQ(response.offsets.back(), -101.25);
}

TEST(CurveSweep, NonCaptureAtTheFarLimitIsFound) {
  Response response;
  response.cliff_ps = -101;
  CurveSweep result = sweep(response);
  ASSERT_TRUE(result.ok) << result.status;
  EXPECT_DOUBLE_EQ(result.curve.points.back().offset_ps, -101.25);
}

TEST(CurveSweep, StepThatIsNotPositiveFails) {
  for (double step : {0.0, -0.5, std::numeric_limits<double>::quiet_NaN()}) {
    Response response;
    CurveSweep result = sweep(response, step);
    EXPECT_FALSE(result.ok) << step;
    EXPECT_NE(result.status.find("the step must be a positive number of ps"), std::string::npos) << result.status;
    EXPECT_TRUE(response.offsets.empty());
  }
}

TEST(CurveSweep, StepTooSmallForTheRangeFails) {
  // Binary fractions keep the run counts exact: 100001 runs here, 100000 below
  double step = 1.0 / 1024;
  Response response;
  CurveSweep result = curve_sweep(50, step, 50 - 100000 * step, 20,
                                  [&](double offset, bool first) { return response(offset, first); });
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.status.find("would take 100001 runs"), std::string::npos) << result.status;
  EXPECT_TRUE(response.offsets.empty());

  Response allowed;
  allowed.cliff_ps = 49.5;
  result = curve_sweep(50, step, 50 - 99999 * step, 20, [&](double offset, bool first) { return allowed(offset, first); });
  EXPECT_TRUE(result.ok) << result.status;
}

TEST(CurveSweep, ProgressSeesEveryPoint) {
  Response response;
  std::vector<double> seen;
  CurveSweep result = curve_sweep(10, 1, -10, 20, [&](double offset, bool first) { return response(offset, first); },
                                  [&](const CurvePoint& point) { seen.push_back(point.offset_ps); });
  EXPECT_FALSE(result.ok);
  EXPECT_EQ(seen.size(), 21u);
}

TEST(MeasureCurve, GlitchArcIsRefused) {
  kit_environment();
  CellContext context = load_cell_context(std::string(PROJECT_ROOT) + "/cells/DHLx1_ASAP7_75t_SL.toml");
  std::string cache = std::filesystem::temp_directory_path() / ("pushout_curve_glitch_" + std::to_string(::getpid()));
  {
    Runner runner(context.setup, context.thresholds, cache);
    ConstraintSearch search(context, runner, parse_constraint_group(context.cell, "hold_falling.D.rise"));
    expect_input_error([&] { measure_curve(search, 5, 5, 0.5); }, "hold_falling.D.rise is a glitch arc");
    EXPECT_EQ(runner.runs(), 0);
  }
  std::filesystem::remove_all(cache);
}

// Curve files

Curve small_curve() {
  Curve curve;
  curve.cell = "DFFHQNx1_ASAP7_75t_R";
  curve.group = "setup_rising.D.fall";
  curve.data_slew = 5;
  curve.clock_slew = 80;
  curve.step_ps = 0.5;
  curve.baseline_ps = 17.25;
  curve.period_ps = 405;
  curve.points = {{101.25, 17.25, 0, true}, {100.75, 17.9, 3.7681, true}, {100.25, 18.2, 5.5072, true},
                  {99.75, std::nullopt, std::nullopt, false}};
  return curve;
}

class CurveFile : public FolderTest {
 protected:
  std::string cases(const std::string& name) const { return std::string(PROJECT_ROOT) + "/tests/cases/curve/" + name; }

  std::string write(const std::string& name, const std::string& text) const {
    std::ofstream(file(name)) << text;
    return file(name);
  }
};

TEST_F(CurveFile, RoundTrip) {
  Curve curve = small_curve();
  write_curve(file("curve.csv"), curve);
  EXPECT_FALSE(std::filesystem::exists(file("curve.csv.tmp")));
  Curve back = read_curve(file("curve.csv"));
  EXPECT_EQ(back.cell, curve.cell);
  EXPECT_EQ(back.group, curve.group);
  EXPECT_EQ(back.data_slew, 5);
  EXPECT_EQ(back.clock_slew, 80);
  EXPECT_EQ(back.step_ps, 0.5);
  EXPECT_EQ(back.baseline_ps, 17.25);
  EXPECT_EQ(back.period_ps, 405);
  ASSERT_EQ(back.points.size(), 4u);
  for (size_t i = 0; i < back.points.size(); ++i) {
    EXPECT_EQ(back.points[i].offset_ps, curve.points[i].offset_ps);
    EXPECT_EQ(back.points[i].delay_ps, curve.points[i].delay_ps);
    EXPECT_EQ(back.points[i].degradation_pct, curve.points[i].degradation_pct);
    EXPECT_EQ(back.points[i].captured, curve.points[i].captured);
  }

  std::ifstream in(file("curve.csv"));
  std::string first, header, row, cliff;
  std::getline(in, first);
  std::getline(in, header);
  std::getline(in, row);
  for (int i = 0; i < 3; ++i) std::getline(in, cliff);
  EXPECT_EQ(first,
            "# curve cell=DFFHQNx1_ASAP7_75t_R group=setup_rising.D.fall data_slew=5 clock_slew=80 step=0.5 "
            "baseline_ps=17.2500 period_ps=405.0000");
  EXPECT_EQ(header, "offset,delay,degradation_pct,captured");
  EXPECT_EQ(row, "101.2500,17.2500,0.0000,yes");
  EXPECT_EQ(cliff, "99.7500,,,no");
}

TEST_F(CurveFile, CommittedCaseReads) {
  Curve curve = read_curve(cases("good.csv"));
  EXPECT_EQ(curve.points.size(), 6u);
  EXPECT_FALSE(curve.points.back().captured);
}

TEST_F(CurveFile, MissingFileFails) { expect_input_error([&] { read_curve(cases("absent.csv")); }, "absent.csv: curve file not found"); }

TEST_F(CurveFile, GarbledFilesFailWithFileAndLine) {
  const std::vector<std::pair<std::string, std::string>> garbled = {
      {"empty.csv", "empty.csv:1: empty file"},
      {"no_first_line.csv", "no_first_line.csv:1: expected a '# curve"},
      {"no_baseline.csv", "no_baseline.csv:1: curve line has no baseline_ps"},
      {"zero_step.csv", "zero_step.csv:1: step is not positive"},
      {"wrong_header.csv", "wrong_header.csv:2: wrong header"},
      {"bad_offset.csv", "bad_offset.csv:4: "},
      {"three_fields.csv", "three_fields.csv:3: 3 fields, expected 4"},
      {"captured_maybe.csv", "captured_maybe.csv:5: captured is 'maybe'"},
      {"delay_without_degradation.csv", "delay_without_degradation.csv:4: delay and degradation_pct"},
      {"captured_without_delay.csv", "captured_without_delay.csv:4: captured without a delay"},
      {"rising_offset.csv", "rising_offset.csv:5: offset 101.2500 does not fall"},
      {"row_after_cliff.csv", "row_after_cliff.csv:6: row after the first offset that does not capture"},
      {"no_rows.csv", "no_rows.csv:2: no rows"},
      {"ends_captured.csv", "ends_captured.csv:5: the curve ends on a row that captures"},
  };
  for (const auto& [name, part] : garbled) expect_input_error([&] { read_curve(cases(name)); }, part);
}

TEST_F(CurveFile, WriterRefusesACurveWithoutPoints) {
  Curve curve = small_curve();
  curve.points.clear();
  EXPECT_THROW(write_curve(file("curve.csv"), curve), std::runtime_error);
  EXPECT_FALSE(std::filesystem::exists(file("curve.csv")));
}

}  // namespace
}  // namespace pl
