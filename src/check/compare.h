#pragma once

#include <ostream>
#include <set>
#include <string>
#include <vector>

#include "cell/cell_config.h"
#include "grid/unseen.h"
#include "ledger/ledger.h"
#include "search/constraint.h"
#include "search/linear.h"

namespace pl {

// CI's comparisons of fresh runs with the committed ledgers. Each writes its PASS, FAIL or LEFT OUT
// lines to stderr and to lines, and returns the number of FAIL lines.

// A plain sweep against the committed row of its entry: the same lattice offset exactly, and
// bisection within 2 ps of it
int compare_reference(const std::string& name, const SweepResult& result, Criterion criterion, const LedgerRow* row,
                      std::ostream& lines);

// Fresh unseen points against the committed results file, which must have judged the same ledger
// (InputError otherwise). A table that the fresh run left without point (incomplete, by when) must
// have no committed point either. A one-axis table names its points by index_1 alone.
int compare_unseen(const UnseenFile& fresh, const std::string& committed_path, const std::string& group,
                   const std::vector<std::string>& incomplete, const std::set<std::string>& incomplete_whens,
                   bool one_axis, std::ostream& lines);

// A fresh bisection against its ledger entry: within the tolerance and with the same status, or
// both without value for the same kind of reason
struct SampleVerdict {
  bool agree = false;
  std::string detail;
};
SampleVerdict sample_verdict(const LedgerRow& ledger, const EntryResult& fresh, double tolerance_ps);
// Its report line: PASS or FAIL, the criterion, the entry's name, the detail, runs and seconds
std::string sample_line(const SampleVerdict& verdict, Criterion criterion, const std::string& name,
                        const EntryResult& fresh, double seconds);

// The reference part's entry of one sweep
ReferenceEntry reference_entry(const std::string& when, double index_1, double index_2, const SweepResult& result);

// The direct value of one unseen point from its bisection, and under push-out the guard sweep,
// which can move it to a failing window farther out. Returns the progress text of a move.
std::string measured_unseen_point(EntryProbe& probe, ArcClass arc_class, Criterion criterion, const EntryResult& entry,
                                  UnseenResult& result);

// The parts of one join: of this cell and criterion, measured from this description by this tool
void check_join_parts(const std::vector<LedgerPart>& parts, const CellConfig& cell, const std::string& criterion,
                      const std::string& cell_path, const std::string& measure_hash);

}  // namespace pl
