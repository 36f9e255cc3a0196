#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "ledger/ledger.h"

namespace pl {

// Points that grid refinement never sees

// A point one third (third = 1) or two thirds (third = 2) of the way through both axes of
// the shipped cell (cell_1, cell_2)
struct UnseenPoint {
  double index_1 = 0, index_2 = 0;
  std::size_t cell_1 = 0, cell_2 = 0;
  int third = 1;
};

// Two points in every cell of the shipped grid, by cell (index_1 first), third 1 before third 2.
// Throws std::invalid_argument on an axis with fewer than two points or one that does not increase.
std::vector<UnseenPoint> unseen_points(const std::vector<double>& shipped_1,
                                       const std::vector<double>& shipped_2);

// The points that CI measures again: both points of the first and of the last cell
std::vector<UnseenPoint> unseen_ci_points(const std::vector<double>& shipped_1,
                                          const std::vector<double>& shipped_2);

// The two-thirds point of the last cell, for a cell whose CI measures one point a table
UnseenPoint unseen_last_point(const std::vector<double>& shipped_1, const std::vector<double>& shipped_2);

// Shard K of N (index K, count N) takes every N-th point of a list from the K-th, so the costly
// points of the last cells spread over the shards. Count 0 stands for the whole list.
struct UnseenShard {
  int index = 0;
  int count = 0;
};

// "K/N" with whole numbers 1 <= K <= N. Throws InputError on anything else.
UnseenShard parse_unseen_shard(const std::string& text);
std::string unseen_shard_text(const UnseenShard& shard);

// The shard's points in list order; every point for count 0, none when K exceeds the list
std::vector<UnseenPoint> shard_points(const std::vector<UnseenPoint>& points, const UnseenShard& shard);

// Ledger table

struct UnseenTable {
  std::string group, pin, related_pin, timing_type, table;
  std::string when;  // side state; empty for a table without one and for an unconditioned table
  std::vector<double> index_1, index_2;
  std::vector<std::vector<double>> values;  // values[i][j] belongs to index_1[i] and index_2[j]
};

// The full grid of one table of the ledger, refined or not. Throws InputError naming `source`
// when the table has no rows, rows disagree on pin or timing type, an entry is given twice,
// an entry of the grid is missing or has no value, or an axis has fewer than two points.
// Every entry of the table that the rows hold has a value
// A table is its group, table name and side state (`when`, empty for none or unconditioned)
bool table_complete(const std::vector<LedgerRow>& rows, const std::string& group, const std::string& table,
                    const std::string& when = "");

// The first entry of the table without a value, as "DATA:CLOCK (status)"; empty when complete
std::string first_entry_without_value(const std::vector<LedgerRow>& rows, const std::string& group,
                                      const std::string& table, const std::string& when = "");

UnseenTable table_from_rows(const std::vector<LedgerRow>& rows, const std::string& group,
                            const std::string& table, const std::string& source = "ledger",
                            const std::string& when = "");

double interpolate_unseen(const UnseenTable& table, double index_1, double index_2);

// Results file

struct UnseenResult {
  std::string group, pin, related_pin, timing_type, table;
  std::string when;    // side state of a measured point; empty for none and for unconditioned points
  std::string set_by;  // unconditioned points: the side state whose direct value is the larger
  double index_1 = 0, index_2 = 0;
  double interpolated = 0;
  std::optional<double> direct;
  int runs = 0;
  std::string status;  // ok or cliff when direct is present, otherwise error: ...
  // Push-out constraint points: clear, or moved when the guard sweep found a failing window
  // farther out; empty where no guard ran (pass-fail, delays, results from before the guard)
  std::string guard;
  std::optional<double> found;  // moved points: the bisection's value before the move
  double error() const;  // direct - interpolated; throws std::logic_error without a direct value
};

// Status of a direct value in the results file: ok or cliff with a value, otherwise error: and the
// search's status (an unconverged bracket is an error of the point)
std::string unseen_status(bool has_value, const std::string& search_status);

// Results with the interpolated value filled in and the direct value still to be measured
// (status "error: not measured"). Throws InputError when a point lies outside the table.
std::vector<UnseenResult> plan_unseen(const UnseenTable& table,
                                      const std::vector<UnseenPoint>& points);

// The unconditioned table's points, from its side states' points without a run: at each point the
// interpolation of the unconditioned ledger table (rows with set_by) against the larger of the side
// states' direct values, taking the figures of the state that set it (the first on a tie). A point
// where a state has no direct value has none either. Throws InputError when the states' points differ.
std::vector<UnseenResult> unconditioned_unseen(const std::vector<UnseenResult>& rows,
                                               const std::vector<LedgerRow>& ledger, const std::string& group,
                                               const std::string& table, const std::vector<std::string>& whens);

// ledger/CRITERION/CELL.unseen.csv, or a job part of it when group is set
struct UnseenFile {
  std::string cell, criterion, ledger_sha256;
  std::string group;  // job parts only
  UnseenShard shard;  // shard parts only
  std::string path;   // set by read_unseen
  std::vector<UnseenResult> rows;
};

// Throws InputError with file and line on a missing file, a garbled first line (a shard that is
// not K/N, or one without a group), a wrong header, a row that does not parse, a bad number, an
// error column that is not direct - interpolated, a point given twice, or a row of another group
// than the part's. Files from before shards read as whole parts or whole files.
UnseenFile read_unseen(const std::string& path);

// Writes under a temporary name, then renames. A shard part names its shard after its group in
// the first line. Throws std::runtime_error on a row or key that cannot be written as it is.
void write_unseen(const std::string& path, const UnseenFile& file);

// Merges job parts into one file, groups in name order. The shards of a group are interleaved
// back into the order of their point list, so the result does not depend on how a group was
// split or on the order of the parts. Throws InputError naming the files when there are no
// parts, a file is not a part, the parts differ in cell, criterion or ledger_sha256, a point
// comes twice, a group comes both whole and in shards, or the shards of a group differ in
// count, repeat a shard, lack one, or hold point counts that no single list splits into.
UnseenFile join_unseen(const std::vector<UnseenFile>& parts);

// Gate

// Constraints: 2 ps. Delays and slews: 5% of |direct|, at least 2 ps.
// Throws std::invalid_argument on any other table.
double unseen_bound_ps(const std::string& table, double direct_ps);
bool within_unseen_bound(const std::string& table, double error_ps, double direct_ps);

struct UnseenVerdict {
  std::string group, table, when;
  std::size_t points = 0;
  bool pass = false;
  double worst_error_ps = 0;  // signed error of the point furthest out relative to its bound
  double worst_index_1 = 0, worst_index_2 = 0;
  std::string reason;  // empty on a pass
};

// One verdict per expected table, in the order given. Throws InputError naming the file when
// its ledger_sha256 is not `ledger_sha256` (stale), when it is a job part, when an expected
// table does not have exactly points_per_table points, or when it holds a table not expected.
// With no expected table, the file must hold no point.
// An expected table: group, table name and when (empty for none or unconditioned)
struct UnseenTableKey {
  std::string group, table, when;
  bool operator<(const UnseenTableKey& other) const {
    return std::tie(group, table, when) < std::tie(other.group, other.table, other.when);
  }
};

std::vector<UnseenVerdict> judge_unseen(
    const UnseenFile& file, const std::string& ledger_sha256,
    const std::vector<UnseenTableKey>& expected_tables,
    std::size_t points_per_table);

// CI measures the fixed list again from an empty cache and compares with the committed direct
// value: constraints within 0.5 ps, delays and slews within 1% of the committed value
bool unseen_agrees(const std::string& table, double committed_ps, double fresh_ps);

}  // namespace pl
