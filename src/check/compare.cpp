#include "check/compare.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "cache/cache.h"
#include "check/accuracy.h"
#include "check/replay.h"
#include "common/error.h"

namespace pl {

namespace {

std::string format(double value, const char* pattern = "%.4f") {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

bool same_point(double a, double b) { return std::abs(a - b) <= 1e-6 * std::max(1.0, std::abs(a)); }

int emit(const std::string& line, std::ostream& lines) {
  std::fprintf(stderr, "%s\n", line.c_str());
  lines << line << "\n";
  return line.rfind("FAIL", 0) == 0;
}

}  // namespace

int compare_reference(const std::string& name, const SweepResult& result, Criterion criterion, const LedgerRow* row,
                      std::ostream& lines) {
  if (!result.ok) return emit("FAIL " + name + " sweep gave no reference (" + result.status + ")", lines);
  if (!row || !row->reference_ps || !row->reference_origin_ps)
    return emit("FAIL " + name + " the ledger has no reference figures for this entry", lines);
  double fresh = result.reference(criterion);
  bool same =
      format(fresh) == format(*row->reference_ps) && format(result.origin_ps) == format(*row->reference_origin_ps);
  int misses = emit(std::string(same ? "PASS" : "FAIL") + " " + name + " plain sweep " + format(fresh) + " ps from " +
                        format(result.origin_ps) + " ps, committed " + format(*row->reference_ps) + " ps from " +
                        format(*row->reference_origin_ps) + " ps",
                    lines);
  if (!same) return misses;
  double difference = fresh - row->value;
  bool near = row->has_value && std::abs(difference) <= kReferenceBoundPs;
  return emit(std::string(near ? "PASS" : "FAIL") + " " + name + " plain sweep " + format(fresh) +
                  " ps against bisection " +
                  (row->has_value ? format(row->value) + " ps, difference " + format(difference) + " ps"
                                  : "without value"),
              lines);
}

int compare_unseen(const UnseenFile& fresh, const std::string& committed_path, const std::string& group,
                   const std::vector<std::string>& incomplete, const std::set<std::string>& incomplete_whens,
                   bool one_axis, std::ostream& lines) {
  UnseenFile committed = read_unseen(committed_path);
  if (committed.ledger_sha256 != fresh.ledger_sha256)
    throw InputError(committed_path + ": stale: results judged ledger " + committed.ledger_sha256 +
                     ", ledger is now " + fresh.ledger_sha256);
  int misses = 0;
  for (const auto& text : incomplete) {
    bool committed_rows = std::any_of(committed.rows.begin(), committed.rows.end(), [&](const UnseenResult& row) {
      return row.group == group && row.set_by.empty() && incomplete_whens.count(row.when);
    });
    misses += emit(std::string(committed_rows ? "FAIL " : "LEFT OUT ") + fresh.criterion + " " + group + " " + text +
                       (committed_rows ? ", but the committed results hold points of it"
                                       : ": no unseen point, as in the committed results"),
                   lines);
  }
  for (const auto& point : fresh.rows) {
    const UnseenResult* found = nullptr;
    for (const auto& row : committed.rows)
      if (row.group == point.group && row.table == point.table && row.when == point.when && row.set_by.empty() &&
          same_point(row.index_1, point.index_1) && same_point(row.index_2, point.index_2))
        found = &row;
    std::string name = fresh.criterion + " " + point.group + " " + point.table +
                       (point.when.empty() ? "" : " when " + point.when) + " " + format(point.index_1, "%g") +
                       (one_axis ? "" : ":" + format(point.index_2, "%g"));
    if (!found || !found->direct) {
      misses += emit("FAIL " + name + " has no committed direct value", lines);
    } else if (!point.direct) {
      misses += emit("FAIL " + name + " fresh run gave no value (" + point.status + ")", lines);
    } else {
      bool agree = unseen_agrees(point.table, *found->direct, *point.direct);
      misses += emit(std::string(agree ? "PASS " : "FAIL ") + name + " committed " + format(*found->direct) +
                         ", fresh " + format(*point.direct) + ", difference " +
                         format(*point.direct - *found->direct),
                     lines);
    }
  }
  return misses;
}

SampleVerdict sample_verdict(const LedgerRow& ledger, const EntryResult& fresh, double tolerance_ps) {
  SampleVerdict verdict;
  if (!ledger.has_value || !fresh.ok) {
    verdict.agree = !ledger.has_value && !fresh.ok && misses_agree(ledger.status, fresh.status);
    verdict.detail = "ledger " + (ledger.has_value ? format(ledger.value) : ledger.status) + ", fresh " +
                     (fresh.ok ? format(fresh.value_ps) : fresh.status);
    return verdict;
  }
  verdict.agree = sample_agrees(ledger.value, fresh.value_ps, tolerance_ps) && ledger.status == fresh.status;
  verdict.detail = "ledger " + format(ledger.value) + " ps, fresh " + format(fresh.value_ps) + " ps, difference " +
                   format(fresh.value_ps - ledger.value) + " ps";
  if (ledger.status != fresh.status) verdict.detail += ", ledger status " + ledger.status + ", fresh " + fresh.status;
  return verdict;
}

ReferenceEntry reference_entry(const std::string& when, double index_1, double index_2, const SweepResult& result) {
  ReferenceEntry item;
  item.when = when;
  item.index_1 = index_1;
  item.index_2 = index_2;
  if (result.origin_ps > 0) {
    item.origin_ps = result.origin_ps;
    item.coarse_ps = result.coarse_ps;
    item.fine_ps = result.fine_ps;
  }
  item.runs = result.runs;
  item.cache_hits = result.cache_hits;
  if (result.ok) {
    item.passfail_ps = result.passfail_ps;
    item.pushout_ps = result.pushout_ps;
    item.pushout_nonmonotone = result.pushout_nonmonotone;
  }
  item.status = result.status;
  return item;
}

std::string measured_unseen_point(EntryProbe& probe, ArcClass arc_class, Criterion criterion, const EntryResult& entry,
                                  UnseenResult& result) {
  result.runs = entry.runs;
  result.status = unseen_status(entry.ok, entry.status);
  if (entry.ok) result.direct = entry.value_ps;

  // Push-out need not be monotone: a failing window farther out than the bracket moves the point
  if (criterion != Criterion::PushOut || !entry.ok) return "";
  GuardResult guard = guard_pushout_point(probe, arc_class, entry);
  result.runs += guard.runs;
  if (guard.status == "moved") {
    result.guard = "moved";
    result.found = entry.value_ps;
    result.direct = guard.value_ps;
    result.status = guard.value_status;
    return ", guard moved it from " + format(entry.value_ps) + " ps (failure at " + format(guard.failure_ps) + " ps)";
  }
  if (guard.status == "clear") {
    result.guard = "clear";
  } else {
    result.direct.reset();
    result.status = guard.status;
  }
  return "";
}

std::string sample_line(const SampleVerdict& verdict, Criterion criterion, const std::string& name,
                        const EntryResult& fresh, double seconds) {
  return std::string(verdict.agree ? "PASS" : "FAIL") + " " + criterion_name(criterion) + " " + name + " " +
         verdict.detail + " (" + std::to_string(fresh.runs) + " runs, " + std::to_string(fresh.cache_hits) +
         " cached, " + format(seconds, "%.1f") + " s)";
}

void check_join_parts(const std::vector<LedgerPart>& parts, const CellConfig& cell, const std::string& criterion,
                      const std::string& cell_path, const std::string& measure_hash) {
  for (const auto& part : parts) {
    if (part.cell != cell.name || part.criterion != criterion)
      throw InputError("ledger part of " + part.cell + "/" + part.criterion + " given for " + cell.name + "/" +
                       criterion);
    if (part.cell_hash != sha256_file(cell_path))
      throw InputError("ledger part " + part.group + " was measured from another version of " + cell_path);

    // The tool file names this tool's step rule, which is known only for parts of this tool
    if (part.measure_hash != measure_hash)
      throw InputError("ledger part " + part.group + " was measured by the tool of measure_hash " +
                       part.measure_hash + ", not by this one (" + measure_hash +
                       "); write its tool file with pushout tool-file");
  }
}

}  // namespace pl
