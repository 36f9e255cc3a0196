#include "grid/unseen.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "common/csv.h"
#include "common/error.h"
#include "common/shard.h"
#include "measure/interpolate.h"

namespace pl {

namespace {

const char* const kPrefix = "# unseen ";
const char* const kHeader =
    "group,pin,related_pin,timing_type,table,index_1,index_2,interpolated,direct,error,runs,status,guard,found,"
    "when,set_by";
constexpr std::size_t kFieldCount = 16;
// Results measured before side states
const char* const kSecondHeader =
    "group,pin,related_pin,timing_type,table,index_1,index_2,interpolated,direct,error,runs,status,guard,found";
constexpr std::size_t kSecondFieldCount = 14;
// Results measured before push-out points had their guard sweep
const char* const kFirstHeader =
    "group,pin,related_pin,timing_type,table,index_1,index_2,interpolated,direct,error,runs,status";
constexpr std::size_t kFirstFieldCount = 12;

// The error column is rounded on its own, so it may differ from direct - interpolated of the
// rounded columns by up to three half units of the last decimal.
constexpr double kErrorSlack = 2e-4;

constexpr double kConstraintBound = 2.0;
constexpr double kDelayShare = 0.05;
constexpr double kConstraintAgreement = 0.5;
constexpr double kDelayAgreement = 0.01;

// Table kinds

enum class Kind { Constraint, DelayOrSlew, Unknown };

Kind kind_of(const std::string& table) {
  if (table == "rise_constraint" || table == "fall_constraint") return Kind::Constraint;
  if (table == "cell_rise" || table == "cell_fall" || table == "rise_transition" ||
      table == "fall_transition")
    return Kind::DelayOrSlew;
  return Kind::Unknown;
}

Kind known_kind(const std::string& table, const char* caller) {
  Kind kind = kind_of(table);
  if (kind == Kind::Unknown)
    throw std::invalid_argument(std::string(caller) + ": no unseen-point bound for table '" +
                                table + "'");
  return kind;
}

// Numbers and text

std::string point_text(double index_1, double index_2) {
  return format_number("%.5g", index_1) + ":" + format_number("%.5g", index_2);
}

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

UnseenPoint point_in(const std::vector<double>& shipped_1, const std::vector<double>& shipped_2,
                     std::size_t i, std::size_t j, int third) {
  UnseenPoint point;
  point.cell_1 = i;
  point.cell_2 = j;
  point.third = third;
  point.index_1 = shipped_1[i] + third * (shipped_1[i + 1] - shipped_1[i]) / 3;
  point.index_2 = shipped_2[j] + third * (shipped_2[j + 1] - shipped_2[j]) / 3;
  return point;
}

bool is_sha256(const std::string& text) {
  return text.size() == 64 && text.find_first_not_of("0123456789abcdef") == std::string::npos;
}

// Rows

std::string row_problem(const UnseenResult& row) {
  if (row.group.empty()) return "empty group";
  if (row.pin.empty()) return "empty pin";
  if (row.related_pin.empty()) return "empty related_pin";
  if (row.timing_type.empty()) return "empty timing_type";
  if (kind_of(row.table) == Kind::Unknown)
    return "table '" + row.table + "' is not a constraint, delay or slew table";
  if (!std::isfinite(row.index_1) || !std::isfinite(row.index_2)) return "index is not a finite number";
  if (!std::isfinite(row.interpolated)) return "interpolated is not a finite number";
  if (row.direct && !std::isfinite(*row.direct)) return "direct is not a finite number";
  if (row.runs < 0) return "negative runs";
  if (!row.when.empty() && !row.set_by.empty()) return "a point with set_by is unconditioned and has no when";
  if (!row.set_by.empty() && row.runs != 0) return "an unconditioned point costs no run, but runs is not 0";
  if (row.status == "ok" || row.status == "cliff") {
    if (!row.direct) return "status " + row.status + " but no direct value";
  } else if (row.status.rfind("error:", 0) == 0) {
    if (row.direct) return "direct value given with status '" + row.status + "'";
  } else {
    return "unknown status '" + row.status + "' (expected ok, cliff or error: ...)";
  }
  if (row.status == "cliff" && kind_of(row.table) != Kind::Constraint)
    return "status cliff on a " + row.table + " point";
  if (!row.guard.empty() && row.guard != "clear" && row.guard != "moved")
    return "guard is '" + row.guard + "', expected clear, moved or empty";
  if (!row.guard.empty() && kind_of(row.table) != Kind::Constraint)
    return "guard on a " + row.table + " point";
  if (!row.guard.empty() && !row.direct) return "guard " + row.guard + " on a point without a direct value";
  if (row.guard == "moved" && !row.found) return "guard moved but no found value";
  if (row.guard != "moved" && row.found) return "found value given without a moved guard";
  if (row.found && !std::isfinite(*row.found)) return "found is not a finite number";
  return "";
}

// A file of another criterion holds no guard, because only push-out points get one
std::string guard_criterion_problem(const UnseenFile& file, const UnseenResult& row) {
  if (row.guard.empty() || file.criterion == "pushout") return "";
  return "guard on a point of a " + file.criterion + " file, but only push-out points have one";
}

using PointKey = std::tuple<std::string, std::string, std::string, double, double>;

PointKey point_key(const UnseenResult& row) {
  return std::make_tuple(row.group, row.table, row.when, row.index_1, row.index_2);
}

std::string row_name(const UnseenResult& row) {
  return row.group + " " + row.table + (row.when.empty() ? "" : " when \"" + row.when + "\"") + " at " +
         point_text(row.index_1, row.index_2);
}

std::string file_name(const UnseenFile& file) {
  if (!file.path.empty()) return file.path;
  std::string name = "unseen results of " + file.cell + " " + file.criterion;
  if (!file.group.empty()) name += " group " + file.group;
  if (file.shard.count != 0) name += " shard " + unseen_shard_text(file.shard);
  return name;
}

// Shard parts

// The shards of one group by index (slot 0 unused). Throws InputError when they differ in count,
// a shard comes twice or one is missing.
std::vector<const UnseenFile*> complete_shards(const std::string& group,
                                               const std::vector<const UnseenFile*>& shards) {
  const UnseenFile& first = *shards.front();
  const int count = first.shard.count;
  std::vector<const UnseenFile*> by_index(count + 1, nullptr);
  for (const UnseenFile* part : shards) {
    const std::string shard = "shard " + unseen_shard_text(part->shard) + " of group " + group;
    if (part->shard.count != count)
      throw input_error(file_name(*part), 0,
                        shard + " is one of " + std::to_string(part->shard.count) + ", but " +
                            file_name(first) + " is shard " + unseen_shard_text(first.shard));
    if (part->shard.index < 1 || part->shard.index > count)
      throw input_error(file_name(*part), 0, shard + " is not 1 <= K <= N");
    const UnseenFile*& slot = by_index[part->shard.index];
    if (slot) throw input_error(file_name(*part), 0, shard + " is also " + file_name(*slot));
    slot = part;
  }

  std::string missing, given;
  for (int index = 1; index <= count; ++index) {
    if (!by_index[index])
      missing += (missing.empty() ? "" : ", ") + std::to_string(index);
    else
      given += (given.empty() ? "" : ", ") + file_name(*by_index[index]);
  }
  if (!missing.empty())
    throw input_error("unseen results of group " + group, 0,
                      "shard " + missing + " of " + std::to_string(count) + " missing, given " + given);
  return by_index;
}

// Appends the shards' rows in the order of their point list. Shard K holds list positions
// K-1, K-1+N, ..., so its point count follows from the total. A point is a run of rows at one
// index pair: one row of a constraint table, or one row of each table of a delay arc.
void interleave_shards(const std::string& group, const std::vector<const UnseenFile*>& by_index,
                       std::vector<UnseenResult>& joined) {
  const std::size_t count = by_index.size() - 1;
  std::vector<std::vector<std::pair<std::size_t, std::size_t>>> points(count + 1);
  std::size_t total = 0;
  for (std::size_t index = 1; index <= count; ++index) {
    const std::vector<UnseenResult>& rows = by_index[index]->rows;
    for (std::size_t begin = 0; begin < rows.size();) {
      std::size_t end = begin + 1;
      while (end < rows.size() && rows[end].index_1 == rows[begin].index_1 &&
             rows[end].index_2 == rows[begin].index_2)
        ++end;
      points[index].emplace_back(begin, end);
      begin = end;
    }
    total += points[index].size();
  }

  std::string held, split, files;
  bool uneven = false;
  for (std::size_t index = 1; index <= count; ++index) {
    std::size_t expected = (total + count - index) / count;
    uneven = uneven || points[index].size() != expected;
    const std::string separator = index == 1 ? "" : ", ";
    held += separator + std::to_string(points[index].size());
    split += separator + std::to_string(expected);
    files += separator + file_name(*by_index[index]);
  }
  if (uneven)
    throw input_error("unseen results of group " + group, 0,
                      "shards 1 to " + std::to_string(count) + " hold " + held + " points (" + files +
                          "), but a list of " + std::to_string(total) + " points splits into " + split +
                          ", so the shards come from different point lists");

  for (std::size_t position = 0; position < total; ++position) {
    std::size_t index = position % count + 1;
    auto [begin, end] = points[index][position / count];
    const std::vector<UnseenResult>& rows = by_index[index]->rows;
    joined.insert(joined.end(), rows.begin() + begin, rows.begin() + end);
  }
}

// First line

const std::vector<std::string>& required_keys() {
  static const std::vector<std::string> keys = {"cell", "criterion", "ledger_sha256"};
  return keys;
}

void read_first_line(std::istream& in, const std::string& path, UnseenFile& file) {
  const std::string expected =
      "expected '# unseen cell=... criterion=... ledger_sha256=...' (and group=... in a part, "
      "then shard=K/N in a shard part)";
  std::string line;
  if (!std::getline(in, line)) throw input_error(path, 1, "empty file, " + expected);
  strip_cr(line);
  if (line.rfind(kPrefix, 0) != 0) throw input_error(path, 1, expected);

  auto values = parse_key_values(line.substr(std::string(kPrefix).size()), path, 1,
                                 required_keys(), {"group", "shard"}, "first line");
  file.cell = values["cell"];
  file.criterion = values["criterion"];
  file.ledger_sha256 = values["ledger_sha256"];
  file.group = values.count("group") ? values["group"] : std::string();
  if (!is_sha256(file.ledger_sha256))
    throw input_error(path, 1, "ledger_sha256 is not 64 lowercase hex digits: '" +
                                   file.ledger_sha256 + "'");
  if (values.count("shard")) {
    if (file.group.empty()) throw input_error(path, 1, "shard=" + values["shard"] + " without group=...");
    try {
      file.shard = parse_unseen_shard(values["shard"]);
    } catch (const InputError& error) {
      throw input_error(path, 1, error.what());
    }
  }
}

UnseenResult parse_row(const std::vector<std::string>& fields, const std::string& path, int number) {
  UnseenResult row;
  row.group = fields[0];
  row.pin = fields[1];
  row.related_pin = fields[2];
  row.timing_type = fields[3];
  row.table = fields[4];
  row.index_1 = parse_number(fields[5], "index_1", path, number);
  row.index_2 = parse_number(fields[6], "index_2", path, number);
  row.interpolated = parse_number(fields[7], "interpolated", path, number);
  row.direct = parse_optional_number(fields[8], "direct", path, number);
  row.runs = parse_count(fields[10], "runs", path, number);
  row.status = fields[11];
  if (fields.size() >= kSecondFieldCount) {
    row.guard = fields[12];
    row.found = parse_optional_number(fields[13], "found", path, number);
  }
  if (fields.size() == kFieldCount) {
    row.when = fields[14];
    row.set_by = fields[15];
  }

  std::string problem = row_problem(row);
  if (!problem.empty()) throw input_error(path, number, problem);

  if (row.direct) {
    double error = parse_number(fields[9], "error", path, number);
    if (std::fabs(error - row.error()) > kErrorSlack)
      throw input_error(path, number,
                        "error " + fields[9] + " is not direct - interpolated (" +
                            format_number("%.4f", row.error()) + ")");
  } else if (!fields[9].empty()) {
    throw input_error(path, number, "error given without a direct value");
  }
  return row;
}

}  // namespace

// Points

std::vector<UnseenPoint> unseen_points(const std::vector<double>& shipped_1,
                                       const std::vector<double>& shipped_2) {
  check_axis(shipped_1, "shipped index_1");
  check_axis(shipped_2, "shipped index_2");

  std::vector<UnseenPoint> points;
  for (std::size_t i = 0; i + 1 < shipped_1.size(); ++i)
    for (std::size_t j = 0; j + 1 < shipped_2.size(); ++j)
      for (int third : {1, 2}) points.push_back(point_in(shipped_1, shipped_2, i, j, third));
  return points;
}

std::vector<UnseenPoint> unseen_ci_points(const std::vector<double>& shipped_1,
                                          const std::vector<double>& shipped_2) {
  check_axis(shipped_1, "shipped index_1");
  check_axis(shipped_2, "shipped index_2");

  std::vector<UnseenPoint> points;
  for (int third : {1, 2}) points.push_back(point_in(shipped_1, shipped_2, 0, 0, third));

  // A grid of one cell has no separate last cell
  std::size_t last_1 = shipped_1.size() - 2;
  std::size_t last_2 = shipped_2.size() - 2;
  if (last_1 > 0 || last_2 > 0)
    for (int third : {1, 2}) points.push_back(point_in(shipped_1, shipped_2, last_1, last_2, third));
  return points;
}

UnseenPoint unseen_last_point(const std::vector<double>& shipped_1, const std::vector<double>& shipped_2) {
  check_axis(shipped_1, "shipped index_1");
  check_axis(shipped_2, "shipped index_2");
  return point_in(shipped_1, shipped_2, shipped_1.size() - 2, shipped_2.size() - 2, 2);
}

// Shards

UnseenShard parse_unseen_shard(const std::string& text) {
  auto [index, count] = parse_shard(text);
  UnseenShard shard;
  shard.index = index;
  shard.count = count;
  return shard;
}

std::string unseen_shard_text(const UnseenShard& shard) {
  return std::to_string(shard.index) + "/" + std::to_string(shard.count);
}

std::vector<UnseenPoint> shard_points(const std::vector<UnseenPoint>& points, const UnseenShard& shard) {
  if (shard.count == 0) return points;
  if (shard.index < 1 || shard.index > shard.count)
    throw std::invalid_argument("shard_points: shard " + unseen_shard_text(shard) + " is not 1 <= K <= N");
  std::vector<UnseenPoint> mine;
  for (std::size_t k = shard.index - 1; k < points.size(); k += shard.count) mine.push_back(points[k]);
  return mine;
}

// Ledger table

std::string first_entry_without_value(const std::vector<LedgerRow>& rows, const std::string& group,
                                      const std::string& table, const std::string& when) {
  for (const auto& row : rows) {
    if (row.group != group || row.table != table || row.when != when || row.has_value) continue;
    char text[64];
    std::snprintf(text, sizeof text, "%g:%g", row.index_1, row.index_2);
    return std::string(text) + " (" + row.status + ")";
  }
  return "";
}

bool table_complete(const std::vector<LedgerRow>& rows, const std::string& group, const std::string& table,
                    const std::string& when) {
  return first_entry_without_value(rows, group, table, when).empty();
}

UnseenTable table_from_rows(const std::vector<LedgerRow>& rows, const std::string& group,
                            const std::string& table, const std::string& source, const std::string& when) {
  const std::string name = "group " + group + " table " + table + (when.empty() ? "" : " when \"" + when + "\"");
  UnseenTable result;
  result.group = group;
  result.table = table;
  result.when = when;

  std::vector<const LedgerRow*> entries;
  for (const LedgerRow& row : rows)
    if (row.group == group && row.table == table && row.when == when) entries.push_back(&row);
  if (entries.empty()) throw input_error(source, 0, name + " has no rows");

  const LedgerRow& first = *entries.front();
  result.pin = first.pin;
  result.related_pin = first.related_pin;
  result.timing_type = first.timing_type;

  std::set<double> axis_1, axis_2;
  std::map<std::pair<double, double>, const LedgerRow*> by_point;
  for (const LedgerRow* row : entries) {
    if (row->pin != first.pin || row->related_pin != first.related_pin ||
        row->timing_type != first.timing_type)
      throw input_error(source, 0,
                        name + " mixes pins or timing types: " + first.pin + "/" +
                            first.related_pin + "/" + first.timing_type + " and " + row->pin +
                            "/" + row->related_pin + "/" + row->timing_type);
    if (!std::isfinite(row->index_1) || !std::isfinite(row->index_2))
      throw input_error(source, 0, name + " has an index that is not a finite number");
    if (!by_point.emplace(std::make_pair(row->index_1, row->index_2), row).second)
      throw input_error(source, 0,
                        name + " has the entry at " + point_text(row->index_1, row->index_2) +
                            " twice");
    axis_1.insert(row->index_1);
    axis_2.insert(row->index_2);
  }
  if (axis_1.size() < 2 || axis_2.size() < 2)
    throw input_error(source, 0,
                      name + " is " + std::to_string(axis_1.size()) + " x " +
                          std::to_string(axis_2.size()) + ", needs at least 2 x 2 points");

  result.index_1.assign(axis_1.begin(), axis_1.end());
  result.index_2.assign(axis_2.begin(), axis_2.end());
  result.values.assign(result.index_1.size(), std::vector<double>(result.index_2.size()));
  for (std::size_t i = 0; i < result.index_1.size(); ++i) {
    for (std::size_t j = 0; j < result.index_2.size(); ++j) {
      auto found = by_point.find(std::make_pair(result.index_1[i], result.index_2[j]));
      std::string where = point_text(result.index_1[i], result.index_2[j]);
      if (found == by_point.end())
        throw input_error(source, 0, name + " has no entry at " + where);
      const LedgerRow& row = *found->second;
      if (!row.has_value || !std::isfinite(row.value))
        throw input_error(source, 0,
                          name + " has no value at " + where + " (status '" + row.status + "')");
      result.values[i][j] = row.value;
    }
  }
  return result;
}

std::string unseen_status(bool has_value, const std::string& search_status) {
  if (has_value || search_status.rfind("error: ", 0) == 0) return search_status;
  return "error: " + search_status;
}

double interpolate_unseen(const UnseenTable& table, double index_1, double index_2) {
  return bilinear(table.index_1, table.index_2, table.values, index_1, index_2);
}

std::vector<UnseenResult> plan_unseen(const UnseenTable& table,
                                      const std::vector<UnseenPoint>& points) {
  std::vector<UnseenResult> results;
  for (const UnseenPoint& point : points) {
    // The gate judges interpolation, so a point beyond the table would judge extrapolation.
    if (table.index_1.empty() || table.index_2.empty() || point.index_1 < table.index_1.front() ||
        point.index_1 > table.index_1.back() || point.index_2 < table.index_2.front() ||
        point.index_2 > table.index_2.back())
      throw input_error("ledger group " + table.group + " table " + table.table, 0,
                        "unseen point " + point_text(point.index_1, point.index_2) +
                            " lies outside the table");

    UnseenResult result;
    result.group = table.group;
    result.pin = table.pin;
    result.related_pin = table.related_pin;
    result.timing_type = table.timing_type;
    result.table = table.table;
    result.when = table.when;
    result.index_1 = point.index_1;
    result.index_2 = point.index_2;
    result.interpolated = interpolate_unseen(table, point.index_1, point.index_2);
    result.status = "error: not measured";
    results.push_back(result);
  }
  return results;
}

std::vector<UnseenResult> unconditioned_unseen(const std::vector<UnseenResult>& rows,
                                               const std::vector<LedgerRow>& ledger, const std::string& group,
                                               const std::string& table, const std::vector<std::string>& whens) {
  if (whens.size() < 2) throw std::invalid_argument("unconditioned_unseen: fewer than two side states");
  const std::string name = "unseen points of " + group + " " + table;
  using Point = std::pair<double, double>;
  std::vector<Point> order;
  std::vector<std::map<Point, const UnseenResult*>> by_state(whens.size());
  for (const UnseenResult& row : rows) {
    if (row.group != group || row.table != table || !row.set_by.empty()) continue;
    auto state = std::find(whens.begin(), whens.end(), row.when);
    if (state == whens.end())
      throw InputError(name + ": " + row_name(row) + " has a side state that the cell does not list");
    std::size_t index = static_cast<std::size_t>(state - whens.begin());
    if (!by_state[index].emplace(Point(row.index_1, row.index_2), &row).second)
      throw InputError(name + ": " + row_name(row) + " is given twice");
    if (index == 0) order.emplace_back(row.index_1, row.index_2);
  }
  for (std::size_t i = 0; i < whens.size(); ++i)
    for (std::size_t j = 0; j < whens.size(); ++j)
      for (const auto& [point, row] : by_state[i])
        if (!by_state[j].count(point))
          throw InputError(name + ": " + point_text(point.first, point.second) + " is measured with \"" +
                           whens[i] + "\" but not with \"" + whens[j] + "\"");

  UnseenTable unconditioned;
  bool have_table = false;
  std::vector<UnseenResult> derived;
  for (const Point& point : order) {
    if (!have_table) {
      unconditioned = table_from_rows(ledger, group, table, "ledger", "");
      have_table = true;
    }
    const UnseenResult* setter = nullptr;
    for (std::size_t i = 0; i < whens.size(); ++i) {
      const UnseenResult* row = by_state[i].at(point);
      if (!row->direct) {
        setter = row;
        break;
      }
      if (!setter || *row->direct > *setter->direct) setter = row;
    }
    UnseenResult result = *setter;
    result.set_by = setter->when;
    result.when.clear();
    result.runs = 0;
    result.interpolated = interpolate_unseen(unconditioned, point.first, point.second);
    if (!setter->direct) result.status = "error: no direct value with \"" + setter->when + "\"";
    derived.push_back(result);
  }
  return derived;
}

// Results file

double UnseenResult::error() const {
  if (!direct) throw std::logic_error("unseen result " + row_name(*this) + " has no direct value");
  return *direct - interpolated;
}

UnseenFile read_unseen(const std::string& path) {
  std::ifstream in = open_input(path, "unseen results file");

  UnseenFile file;
  file.path = path;
  read_first_line(in, path, file);

  int number = 1;
  int format = read_csv_header_of(in, path, number, {kHeader, kSecondHeader, kFirstHeader});
  std::size_t count = format == 0 ? kFieldCount : format == 1 ? kSecondFieldCount : kFirstFieldCount;

  std::map<PointKey, int> seen;
  std::vector<std::string> fields;
  while (read_csv_row(in, path, number, count, fields)) {
    UnseenResult row = parse_row(fields, path, number);
    std::string problem = guard_criterion_problem(file, row);
    if (!problem.empty()) throw input_error(path, number, problem);
    if (!file.group.empty() && row.group != file.group)
      throw input_error(path, number,
                        "row group '" + row.group + "' differs from the part group '" +
                            file.group + "'");
    auto [found, added] = seen.emplace(point_key(row), number);
    if (!added)
      throw input_error(path, number,
                        row_name(row) + " is also on line " + std::to_string(found->second));
    file.rows.push_back(row);
  }
  return file;
}

void write_unseen(const std::string& path, const UnseenFile& file) {
  auto fail = [&](const std::string& what) {
    throw std::runtime_error("unseen results " + path + ": " + what);
  };

  std::ostringstream out;
  out << kPrefix;
  const std::vector<std::pair<std::string, const std::string*>> keys = {
      {"cell", &file.cell}, {"criterion", &file.criterion}, {"ledger_sha256", &file.ledger_sha256}};
  for (std::size_t i = 0; i < keys.size(); ++i) {
    const std::string& value = *keys[i].second;
    if (value.empty() || value.find_first_of(" \t\r\n") != std::string::npos)
      fail(keys[i].first + " '" + value + "' is empty or contains white space");
    out << (i ? " " : "") << keys[i].first << '=' << value;
  }
  if (!is_sha256(file.ledger_sha256)) fail("ledger_sha256 is not 64 lowercase hex digits");
  if (!file.group.empty()) {
    if (file.group.find_first_of(" \t\r\n") != std::string::npos) fail("group contains white space");
    out << " group=" << file.group;
  }
  if (file.shard.count != 0) {
    if (file.group.empty()) fail("shard " + unseen_shard_text(file.shard) + " without a group");
    if (file.shard.index < 1 || file.shard.index > file.shard.count)
      fail("shard " + unseen_shard_text(file.shard) + " is not 1 <= K <= N");
    out << " shard=" << unseen_shard_text(file.shard);
  }
  out << '\n' << kHeader << '\n';

  std::set<PointKey> seen;
  for (std::size_t i = 0; i < file.rows.size(); ++i) {
    UnseenResult row = file.rows[i];
    row.status = one_line(row.status);

    std::string problem = row_problem(row);
    for (const std::string* text : {&row.group, &row.pin, &row.related_pin, &row.timing_type, &row.when, &row.set_by})
      if (text->find_first_of("\r\n") != std::string::npos) problem = "line break in a text field";
    if (problem.empty()) problem = guard_criterion_problem(file, row);
    if (problem.empty() && !file.group.empty() && row.group != file.group)
      problem = "row group differs from the part group " + file.group;
    if (problem.empty() && !seen.insert(point_key(row)).second) problem = "point given twice";
    if (!problem.empty())
      fail("row " + std::to_string(i + 1) + " (" + row_name(row) + "): " + problem);

    out << csv_field(row.group) << ',' << csv_field(row.pin) << ',' << csv_field(row.related_pin)
        << ',' << csv_field(row.timing_type) << ',' << csv_field(row.table) << ','
        << format_number("%.10g", row.index_1) << ',' << format_number("%.10g", row.index_2) << ','
        << format_number("%.4f", row.interpolated) << ','
        << optional_number("%.4f", row.direct) << ','
        << (row.direct ? format_number("%.4f", row.error()) : std::string()) << ',' << row.runs
        << ',' << csv_field(row.status) << ',' << row.guard << ',' << optional_number("%.4f", row.found) << ','
        << csv_field(row.when) << ',' << csv_field(row.set_by) << '\n';
  }
  write_via_temporary(path, out.str(), "unseen results");
}

UnseenFile join_unseen(const std::vector<UnseenFile>& parts) {
  if (parts.empty()) throw InputError("unseen results: no parts to join");

  const UnseenFile& first = parts.front();
  for (const UnseenFile& part : parts) {
    if (part.group.empty())
      throw input_error(file_name(part), 0, "is not a job part (no group in the first line)");
    if (part.cell != first.cell)
      throw input_error(file_name(part), 0,
                        "cell " + part.cell + " differs from cell " + first.cell + " of " +
                            file_name(first));
    if (part.criterion != first.criterion)
      throw input_error(file_name(part), 0,
                        "criterion " + part.criterion + " differs from criterion " +
                            first.criterion + " of " + file_name(first));
    if (part.ledger_sha256 != first.ledger_sha256)
      throw input_error(file_name(part), 0,
                        "ledger_sha256 " + part.ledger_sha256 + " differs from " +
                            first.ledger_sha256 + " of " + file_name(first) +
                            ", so one of them judged another ledger");
  }

  // Parts by group in name order, so the joined file does not depend on the order of the jobs
  std::map<std::string, std::vector<const UnseenFile*>> by_group;
  for (const UnseenFile& part : parts) by_group[part.group].push_back(&part);

  UnseenFile joined;
  joined.cell = first.cell;
  joined.criterion = first.criterion;
  joined.ledger_sha256 = first.ledger_sha256;
  std::map<PointKey, const UnseenFile*> seen;
  for (const auto& [group, members] : by_group) {
    std::vector<const UnseenFile*> shards;
    const UnseenFile* whole = nullptr;
    for (const UnseenFile* part : members) {
      if (part->shard.count != 0)
        shards.push_back(part);
      else if (!whole)
        whole = part;
    }
    if (whole && !shards.empty())
      throw input_error(file_name(*whole), 0,
                        "holds group " + group + " whole, but " + file_name(*shards.front()) +
                            " holds its shard " + unseen_shard_text(shards.front()->shard));
    std::vector<const UnseenFile*> by_index;
    if (!shards.empty()) by_index = complete_shards(group, shards);

    for (const UnseenFile* part : members) {
      for (const UnseenResult& row : part->rows) {
        if (row.group != part->group)
          throw input_error(file_name(*part), 0,
                            "row group " + row.group + " differs from the part group " + part->group);
        auto [found, added] = seen.emplace(point_key(row), part);
        if (!added)
          throw input_error(file_name(*part), 0,
                            row_name(row) + " is also in " + file_name(*found->second));
      }
    }

    if (shards.empty()) {
      for (const UnseenFile* part : members)
        joined.rows.insert(joined.rows.end(), part->rows.begin(), part->rows.end());
    } else {
      interleave_shards(group, by_index, joined.rows);
    }
  }
  return joined;
}

// Gate

double unseen_bound_ps(const std::string& table, double direct_ps) {
  if (known_kind(table, "unseen_bound_ps") == Kind::Constraint) return kConstraintBound;
  return std::max(kDelayShare * std::fabs(direct_ps), kConstraintBound);
}

bool within_unseen_bound(const std::string& table, double error_ps, double direct_ps) {
  double bound = unseen_bound_ps(table, direct_ps);
  return std::isfinite(error_ps) && std::isfinite(direct_ps) && std::fabs(error_ps) <= bound;
}

std::vector<UnseenVerdict> judge_unseen(
    const UnseenFile& file, const std::string& ledger_sha256,
    const std::vector<UnseenTableKey>& expected_tables,
    std::size_t points_per_table) {
  if (points_per_table == 0) throw std::invalid_argument("judge_unseen: zero points per table");
  for (const auto& key : expected_tables) known_kind(key.table, "judge_unseen");
  auto key_text = [](const UnseenTableKey& key) {
    return key.group + " " + key.table + (key.when.empty() ? "" : " when \"" + key.when + "\"");
  };

  const std::string name = file_name(file);
  const int first_line = file.path.empty() ? 0 : 1;
  if (file.ledger_sha256 != ledger_sha256)
    throw input_error(name, first_line,
                      "stale: results judged ledger " + file.ledger_sha256 + ", ledger is now " +
                          ledger_sha256);
  if (!file.group.empty())
    throw input_error(name, first_line, "is a job part of group " + file.group + ", join the parts first");

  std::map<UnseenTableKey, std::vector<const UnseenResult*>> by_table;
  for (const auto& key : expected_tables)
    if (!by_table.emplace(key, std::vector<const UnseenResult*>()).second)
      throw std::invalid_argument("judge_unseen: table " + key_text(key) + " expected twice");
  for (const UnseenResult& row : file.rows) {
    UnseenTableKey key{row.group, row.table, row.when};
    auto found = by_table.find(key);
    if (found == by_table.end())
      throw input_error(name, 0, "holds table " + key_text(key) + ", which is not expected");
    found->second.push_back(&row);
  }

  std::vector<UnseenVerdict> verdicts;
  for (const auto& key : expected_tables) {
    const std::vector<const UnseenResult*>& rows = by_table[key];
    if (rows.size() != points_per_table)
      throw input_error(name, 0,
                        "table " + key_text(key) + " has " +
                            std::to_string(rows.size()) + " unseen points, expected " +
                            std::to_string(points_per_table) +
                            (rows.size() < points_per_table ? " (missing points)" : ""));

    UnseenVerdict verdict;
    verdict.group = key.group;
    verdict.table = key.table;
    verdict.when = key.when;
    verdict.points = rows.size();

    // Worst relative to its own bound, which differs between points of a delay table
    double worst_share = -1;
    double worst_bound = 0;
    std::size_t out_of_bound = 0;
    std::size_t without_direct = 0;
    const UnseenResult* first_without = nullptr;
    for (const UnseenResult* row : rows) {
      if (!row->direct) {
        if (!first_without) first_without = row;
        ++without_direct;
        continue;
      }
      double error = row->error();
      double bound = unseen_bound_ps(row->table, *row->direct);
      if (!within_unseen_bound(row->table, error, *row->direct)) ++out_of_bound;
      double share = std::fabs(error) / bound;
      if (share > worst_share) {
        worst_share = share;
        worst_bound = bound;
        verdict.worst_error_ps = error;
        verdict.worst_index_1 = row->index_1;
        verdict.worst_index_2 = row->index_2;
      }
    }

    std::vector<std::string> reasons;
    if (out_of_bound > 0)
      reasons.push_back("unseen points " + format_number("%.2f", std::fabs(verdict.worst_error_ps)) +
                        " ps over " + format_number("%.2f", worst_bound) + " ps at " +
                        point_text(verdict.worst_index_1, verdict.worst_index_2) + " (" +
                        std::to_string(out_of_bound) + " of " + std::to_string(rows.size()) +
                        " points out of bound)");
    if (without_direct > 0)
      reasons.push_back(std::to_string(without_direct) + " of " + std::to_string(rows.size()) +
                        " points without a direct value, first at " +
                        point_text(first_without->index_1, first_without->index_2) + " (" +
                        first_without->status + ")");
    verdict.pass = reasons.empty();
    for (std::size_t i = 0; i < reasons.size(); ++i) verdict.reason += (i ? "; " : "") + reasons[i];
    verdicts.push_back(verdict);
  }
  return verdicts;
}

bool unseen_agrees(const std::string& table, double committed_ps, double fresh_ps) {
  Kind kind = known_kind(table, "unseen_agrees");
  if (!std::isfinite(committed_ps) || !std::isfinite(fresh_ps)) return false;
  double difference = std::fabs(fresh_ps - committed_ps);
  if (kind == Kind::Constraint) return difference <= kConstraintAgreement;
  return difference <= kDelayAgreement * std::fabs(committed_ps);
}

}  // namespace pl
