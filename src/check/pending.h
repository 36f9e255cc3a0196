#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace pl {

// One row of signoff/pending: KEY, white space, reason
struct PendingRow {
  std::string key, reason;
  int line = 0;
};

// Rows of the unmet list; blank lines and lines whose first non-blank character is # are
// skipped. Throws InputError naming the file and line on a missing file, a row that starts
// with white space, a garbled key, a row without a reason and a key that stands twice.
std::vector<PendingRow> read_pending(const std::string& path);

// One table that the Liberty writer left out of a library, ARC as CELL/TIMING_TYPE/PIN/EDGE
struct OmittedTable {
  std::string arc, reason;
};

// Lines ARC<TAB>REASON of one library's omitted file. Throws InputError naming the file and
// line on a missing file, a line without a TAB, an arc not of the form CELL/A/B/C or with a
// part that is not letters, digits and underscores, an empty reason and an arc listed twice.
std::vector<OmittedTable> read_omitted(const std::string& path);

// One test of the known-miss executable, SUITE.NAME
struct KnownMiss {
  std::string name;
  bool failed = false;
};

// Tests of a GoogleTest JSON report (--gtest_output=json:FILE). Throws InputError on a
// missing or unparsable report, one without tests, a skipped or disabled test and a failure
// outside any test, since then it is unknown whether the misses still fail.
std::vector<KnownMiss> read_gtest_report(const std::string& path);

// Problems of the unmet list against the built cells, the omitted tables of every written
// library by criterion and the known-miss report; empty when the list is right. With the
// described arcs (CELL/TIMING_TYPE/PIN/EDGE of every constraint table in the built cells'
// descriptions), a study:arc row of a built cell's arc that its description lacks stands for a
// part not built yet, and its reason must begin "not built yet".
std::vector<std::string> pending_problems(
    const std::vector<PendingRow>& rows, const std::vector<std::string>& built_cells,
    const std::map<std::string, std::vector<OmittedTable>>& omitted_by_criterion,
    const std::vector<KnownMiss>& misses, const std::set<std::string>* described_arcs = nullptr);

}  // namespace pl
