#include "check/curve.h"

#include <cmath>
#include <sstream>

#include "common/csv.h"
#include "common/error.h"

namespace pl {

namespace {

const std::string kCurvePrefix = "# curve ";
const std::vector<std::string> kCurveKeys = {"cell",     "group",       "data_slew", "clock_slew",
                                             "step",     "baseline_ps", "period_ps"};
constexpr std::size_t kCurveFieldCount = 4;

// A mistyped step must not start a sweep of millions of runs
constexpr double kMostRuns = 100000;

std::string offset_text(double offset_ps) { return format_number("%.4f ps", offset_ps); }

std::string step_problem(double step_ps) {
  if (!(step_ps > 0) || !std::isfinite(step_ps))
    return "the step must be a positive number of ps, not " + format_number("%g", step_ps);
  return "";
}

}  // namespace

CurveSweep curve_sweep(double origin_ps, double step_ps, double far_ps, double baseline_ps,
                       const std::function<CurveRun(double offset_ps, bool first)>& judge,
                       const std::function<void(const CurvePoint&)>& on_point) {
  CurveSweep result;
  result.curve.step_ps = step_ps;
  result.curve.baseline_ps = baseline_ps;
  auto error = [&](const std::string& reason) {
    result.status = "error: " + reason;
    return result;
  };

  std::string problem = step_problem(step_ps);
  if (!problem.empty()) return error(problem);
  if (!(baseline_ps > 0)) return error("baseline delay " + format_number("%g", baseline_ps) + " ps is not positive");
  if (!(origin_ps > far_ps)) return error("the sweep starts at " + offset_text(origin_ps) + ", not above " + offset_text(far_ps));
  double steps = std::floor((origin_ps - far_ps) / step_ps + 1e-9);
  if (steps + 1 > kMostRuns)
    return error("a step of " + format_number("%g", step_ps) + " ps would take " + format_number("%.0f", steps + 1) +
                 " runs to reach " + offset_text(far_ps));

  int last_step = static_cast<int>(steps);
  for (int step = 0; step <= last_step; ++step) {
    double offset = origin_ps - step * step_ps;
    CurveRun run = judge(offset, step == 0);
    if (run.outcome == Outcome::Error) return error("at " + offset_text(offset) + " " + run.reason);

    CurvePoint point;
    point.offset_ps = offset;
    point.captured = run.outcome == Outcome::Pass;
    point.delay_ps = run.delay_ps;
    if (run.delay_ps) point.degradation_pct = (*run.delay_ps / baseline_ps - 1) * 100;
    result.curve.points.push_back(point);
    if (on_point) on_point(point);

    if (point.captured) continue;
    if (step == 0) {
      return error("the quarter-period run at " + offset_text(offset) + " does not capture" +
                   (run.reason.empty() ? "" : ": " + run.reason));
    }
    result.ok = true;
    result.status = "ok";
    return result;
  }
  return error("no failing offset within a quarter period, down to " + offset_text(origin_ps - last_step * step_ps));
}

CurveSweep measure_curve(ConstraintSearch& search, double data_slew, double clock_slew, double step_ps,
                         const std::function<void(const CurvePoint&)>& on_point) {
  const ConstraintTable& table = search.table();
  const CellContext& context = search.context();
  if (table.arc_class == ArcClass::Glitch) {
    throw InputError(context.cell.path + ": group " + table.group() +
                     " is a glitch arc, whose output holds its rail, so it has no delay for a curve");
  }
  std::string problem = step_problem(step_ps);
  if (!problem.empty()) throw InputError(problem);

  Runner& runner = search.runner();
  int runs_before = runner.runs();
  int hits_before = runner.cache_hits();

  CurveSweep result;
  Baseline base = search.baseline(data_slew, clock_slew, 1);
  if (base.ok) {
    double quarter = base.period_ps / 4;
    result = curve_sweep(
        quarter, step_ps, -quarter, base.delay_ps,
        [&](double offset, bool first) {
          ConstraintPoint point = search.point(data_slew, clock_slew, offset, base.period_ps);
          Judgement judgement = judge_constraint_run(point, runner.run(point.spec), context.setup.vdd,
                                                     context.thresholds, Criterion::PassFail, base.delay_ps, first);
          CurveRun run;
          run.outcome = judgement.outcome;
          if (judgement.delay_ps >= 0) run.delay_ps = judgement.delay_ps;
          run.reason = judgement.reason;
          return run;
        },
        on_point);
  } else {
    result.status = "error: " + base.reason;
  }

  result.curve.cell = context.cell.name;
  result.curve.group = table.group();
  result.curve.data_slew = data_slew;
  result.curve.clock_slew = clock_slew;
  result.curve.step_ps = step_ps;
  result.curve.baseline_ps = base.delay_ps;
  result.curve.period_ps = base.period_ps;
  result.runs = runner.runs() - runs_before;
  result.cache_hits = runner.cache_hits() - hits_before;
  return result;
}

std::string curve_header() { return "offset,delay,degradation_pct,captured"; }

void write_curve(const std::string& path, const Curve& curve) {
  auto refuse = [&](const std::string& what) { throw std::runtime_error("curve " + path + ": " + what); };
  for (const std::string* name : {&curve.cell, &curve.group}) {
    if (name->empty() || name->find_first_of(" \t\r\n") != std::string::npos)
      refuse("name '" + *name + "' is empty or contains white space");
  }
  if (curve.points.empty()) refuse("no points");

  std::ostringstream out;
  out << kCurvePrefix << "cell=" << curve.cell << " group=" << curve.group
      << " data_slew=" << format_number("%g", curve.data_slew) << " clock_slew=" << format_number("%g", curve.clock_slew)
      << " step=" << format_number("%g", curve.step_ps) << " baseline_ps=" << format_number("%.4f", curve.baseline_ps)
      << " period_ps=" << format_number("%.4f", curve.period_ps) << '\n'
      << curve_header() << '\n';
  for (const auto& point : curve.points) {
    out << format_number("%.4f", point.offset_ps) << ',' << optional_number("%.4f", point.delay_ps) << ','
        << optional_number("%.4f", point.degradation_pct) << ',' << (point.captured ? "yes" : "no") << '\n';
  }
  write_via_temporary(path, out.str(), "curve");
}

Curve read_curve(const std::string& path) {
  std::ifstream in = open_input(path, "curve file");
  Curve curve;

  // First line
  std::string line;
  if (!std::getline(in, line)) throw input_error(path, 1, "empty file, expected a '# curve' line");
  strip_cr(line);
  if (line.rfind(kCurvePrefix, 0) != 0) throw input_error(path, 1, "expected a '# curve cell=... group=...' line");
  auto values = parse_key_values(line.substr(kCurvePrefix.size()), path, 1, kCurveKeys, {}, "curve line");
  curve.cell = values["cell"];
  curve.group = values["group"];
  curve.data_slew = parse_number(values["data_slew"], "data_slew", path, 1);
  curve.clock_slew = parse_number(values["clock_slew"], "clock_slew", path, 1);
  curve.step_ps = parse_number(values["step"], "step", path, 1);
  curve.baseline_ps = parse_number(values["baseline_ps"], "baseline_ps", path, 1);
  curve.period_ps = parse_number(values["period_ps"], "period_ps", path, 1);
  auto positive = [&](const std::string& key, double value) {
    if (!(value > 0)) throw input_error(path, 1, key + " is not positive");
  };
  positive("step", curve.step_ps);
  positive("baseline_ps", curve.baseline_ps);
  positive("period_ps", curve.period_ps);

  // Rows
  int number = 1;
  read_csv_header(in, path, number, curve_header());
  std::vector<std::string> fields;
  while (read_csv_row(in, path, number, kCurveFieldCount, fields)) {
    if (!curve.points.empty() && !curve.points.back().captured)
      throw input_error(path, number, "row after the first offset that does not capture");
    CurvePoint point;
    point.offset_ps = parse_number(fields[0], "offset", path, number);
    point.delay_ps = parse_optional_number(fields[1], "delay", path, number);
    point.degradation_pct = parse_optional_number(fields[2], "degradation_pct", path, number);
    if (fields[3] != "yes" && fields[3] != "no")
      throw input_error(path, number, "captured is '" + fields[3] + "', not yes or no");
    point.captured = fields[3] == "yes";
    if (point.delay_ps.has_value() != point.degradation_pct.has_value())
      throw input_error(path, number, "delay and degradation_pct must be given together");
    if (point.captured && !point.delay_ps) throw input_error(path, number, "captured without a delay");
    if (!curve.points.empty() && !(point.offset_ps < curve.points.back().offset_ps))
      throw input_error(path, number, "offset " + fields[0] + " does not fall below the row before it");
    curve.points.push_back(point);
  }
  if (curve.points.empty()) throw input_error(path, number, "no rows");
  if (curve.points.back().captured) throw input_error(path, number, "the curve ends on a row that captures");
  return curve;
}

}  // namespace pl
