#include <gtest/gtest.h>

#include <sstream>
#include <string>

#include "check/compare.h"
#include "common/error.h"
#include "synthetic_entry.h"
#include "test_support.h"

namespace pl {
namespace {

LedgerRow committed_row(double value, double reference, double origin) {
  LedgerRow row;
  row.has_value = true;
  row.value = value;
  row.status = "ok";
  row.reference_ps = reference;
  row.reference_origin_ps = origin;
  return row;
}

SweepResult sweep(double passfail, double pushout, double origin) {
  SweepResult result;
  result.ok = true;
  result.status = "ok";
  result.passfail_ps = passfail;
  result.pushout_ps = pushout;
  result.origin_ps = origin;
  return result;
}

TEST(CompareReference, SameLatticeAndWithinTwoPicoseconds) {
  std::ostringstream lines;
  LedgerRow row = committed_row(36.30, 37.25, 102.25);
  EXPECT_EQ(compare_reference("high 5", sweep(37.25, 38.25, 102.25), Criterion::PassFail, &row, lines), 0);
  EXPECT_NE(lines.str().find("PASS high 5 plain sweep 37.2500 ps against bisection 36.3000 ps"), std::string::npos)
      << lines.str();
  // Another lattice or another offset fails; so does a bisection just past 2 ps
  EXPECT_EQ(compare_reference("a", sweep(37.25, 38.25, 102.5), Criterion::PassFail, &row, lines), 1);
  EXPECT_EQ(compare_reference("b", sweep(38.25, 37.25, 102.25), Criterion::PassFail, &row, lines), 1);
  EXPECT_EQ(compare_reference("c", sweep(38.25, 37.25, 102.25), Criterion::PushOut, &row, lines), 0);
  LedgerRow far = committed_row(35.24, 37.25, 102.25);
  EXPECT_EQ(compare_reference("d", sweep(37.25, 0, 102.25), Criterion::PassFail, &far, lines), 1);
  LedgerRow near = committed_row(35.26, 37.25, 102.25);
  EXPECT_EQ(compare_reference("e", sweep(37.25, 0, 102.25), Criterion::PassFail, &near, lines), 0);
  // No sweep value, no row, or a row without reference figures
  SweepResult failed;
  failed.status = "error: at 30 ps timestep too small";
  EXPECT_EQ(compare_reference("f", failed, Criterion::PassFail, &row, lines), 1);
  EXPECT_EQ(compare_reference("g", sweep(37.25, 38.25, 102.25), Criterion::PassFail, nullptr, lines), 1);
  LedgerRow bare = row;
  bare.reference_ps.reset();
  EXPECT_EQ(compare_reference("h", sweep(37.25, 38.25, 102.25), Criterion::PassFail, &bare, lines), 1);
}

TEST(ReferenceEntry, FiguresOfASweepWithAndWithoutValue) {
  SweepResult result = sweep(37.25, 38.25, 102.25);
  result.coarse_ps = 5;
  result.fine_ps = 1;
  result.runs = 18;
  result.cache_hits = 3;
  result.pushout_nonmonotone = true;
  ReferenceEntry entry = reference_entry("D", 5, 0, result);
  EXPECT_EQ(entry.when, "D");
  EXPECT_EQ(entry.index_1, 5);
  EXPECT_EQ(*entry.passfail_ps, 37.25);
  EXPECT_EQ(*entry.pushout_ps, 38.25);
  EXPECT_EQ(*entry.origin_ps, 102.25);
  EXPECT_EQ(*entry.coarse_ps, 5);
  EXPECT_TRUE(*entry.pushout_nonmonotone);
  EXPECT_EQ(entry.runs, 18);
  SweepResult failed;
  failed.status = "error: baseline: timestep too small";
  ReferenceEntry none = reference_entry("!D", 320, 0, failed);
  EXPECT_FALSE(none.passfail_ps);
  EXPECT_FALSE(none.origin_ps);
  EXPECT_EQ(none.status, failed.status);
}

TEST(SampleVerdict, ToleranceAndStatus) {
  LedgerRow ledger = committed_row(36.30, 37.25, 102.25);
  EntryResult fresh;
  fresh.ok = true;
  fresh.status = "ok";
  fresh.value_ps = 36.79;
  EXPECT_TRUE(sample_verdict(ledger, fresh, 0.5).agree);
  fresh.value_ps = 36.81;
  EXPECT_FALSE(sample_verdict(ledger, fresh, 0.5).agree);
  fresh.value_ps = 35.81;
  EXPECT_TRUE(sample_verdict(ledger, fresh, 0.5).agree);
  fresh.value_ps = 35.79;
  EXPECT_FALSE(sample_verdict(ledger, fresh, 0.5).agree);
  fresh.value_ps = 36.30;
  fresh.status = "cliff";
  SampleVerdict status = sample_verdict(ledger, fresh, 0.5);
  EXPECT_FALSE(status.agree);
  EXPECT_NE(status.detail.find("ledger status ok, fresh cliff"), std::string::npos) << status.detail;
  // Both without value agree only for the same kind of reason
  LedgerRow missing;
  missing.status = "error: baseline: timestep too small";
  EntryResult none;
  none.status = "error: quarter-period probe error";
  EXPECT_TRUE(sample_verdict(missing, none, 0.5).agree);
  none.status = "unconverged: push-out 4.5%";
  EXPECT_FALSE(sample_verdict(missing, none, 0.5).agree);
  EXPECT_FALSE(sample_verdict(ledger, none, 0.5).agree);
}

TEST(SampleLine, NamesVerdictCriterionEntryRunsAndSeconds) {
  LedgerRow ledger = committed_row(36.30, 37.25, 102.25);
  EntryResult fresh;
  fresh.ok = true;
  fresh.status = "ok";
  fresh.value_ps = 36.40;
  fresh.runs = 17;
  fresh.cache_hits = 2;
  EXPECT_EQ(sample_line(sample_verdict(ledger, fresh, 0.5), Criterion::PushOut, "setup_rising.D.rise 5:5", fresh, 20.61),
            "PASS pushout setup_rising.D.rise 5:5 ledger 36.3000 ps, fresh 36.4000 ps, difference 0.1000 ps "
            "(17 runs, 2 cached, 20.6 s)");
  fresh.value_ps = 36.90;
  EXPECT_EQ(sample_line(sample_verdict(ledger, fresh, 0.5), Criterion::PassFail, "x", fresh, 1).rfind("FAIL passfail x ", 0),
            0u);
}

class CompareUnseen : public FolderTest {
 protected:
  UnseenFile results(double direct, const std::string& hash = std::string(64, 'a')) {
    UnseenFile result;
    result.cell = "DFFHQNx1_ASAP7_75t_R";
    result.criterion = "passfail";
    result.ledger_sha256 = hash;
    UnseenResult row;
    row.group = "min_pulse_width.CLK.low";
    row.pin = row.related_pin = "CLK";
    row.timing_type = "min_pulse_width";
    row.table = "fall_constraint";
    row.when = "D";
    row.index_1 = 266.666666667;
    row.interpolated = 80;
    row.direct = direct;
    row.runs = 12;
    row.status = "ok";
    result.rows = {row};
    return result;
  }
};

TEST_F(CompareUnseen, FreshPointAgainstTheCommittedOne) {
  write_unseen(file("committed.csv"), results(80.2));
  std::ostringstream lines;
  EXPECT_EQ(compare_unseen(results(80.6), file("committed.csv"), "min_pulse_width.CLK.low", {}, {}, true, lines), 0);
  EXPECT_NE(lines.str().find("PASS passfail min_pulse_width.CLK.low fall_constraint when D 266.667 committed"),
            std::string::npos)
      << lines.str();
  EXPECT_EQ(compare_unseen(results(80.8), file("committed.csv"), "min_pulse_width.CLK.low", {}, {}, true, lines), 1);
  UnseenFile none = results(0);
  none.rows[0].direct.reset();
  none.rows[0].status = "error: at 70 ps timestep too small";
  EXPECT_EQ(compare_unseen(none, file("committed.csv"), "min_pulse_width.CLK.low", {}, {}, true, lines), 1);
  // A table left without point must have none committed
  EXPECT_EQ(compare_unseen(results(80.2), file("committed.csv"), "min_pulse_width.CLK.low", {"fall_constraint when D"},
                           {"D"}, true, lines),
            1);
  EXPECT_THROW(compare_unseen(results(80.2, std::string(64, 'b')), file("committed.csv"), "min_pulse_width.CLK.low", {},
                              {}, true, lines),
               InputError);
  EXPECT_THROW(compare_unseen(results(80.2), file("missing.csv"), "min_pulse_width.CLK.low", {}, {}, true, lines),
               InputError);
}

// The unseen point's direct value: bisection alone under pass-fail, and under push-out the guard,
// which moves it to a hump's limit farther out
TEST(MeasuredUnseenPoint, GuardMovesOnlyPushOutPoints) {
  double cliff = 10;
  SearchOptions options;
  options.warm_width_ps = 2.5;
  options.convergence = false;
  for (Criterion criterion : {Criterion::PassFail, Criterion::PushOut}) {
    SyntheticEntry probe(hump_above(cliff, cliff + 12));
    EntryResult entry = measure_entry(probe, ArcClass::Edge, criterion, cliff + 0.5, options);
    ASSERT_TRUE(entry.ok) << entry.status;
    UnseenResult result;
    std::string text = measured_unseen_point(probe, ArcClass::Edge, criterion, entry, result);
    ASSERT_TRUE(result.direct);
    if (criterion == Criterion::PassFail) {
      EXPECT_EQ(result.guard, "");
      EXPECT_EQ(*result.direct, entry.value_ps);
      EXPECT_EQ(result.runs, entry.runs);
    } else {
      EXPECT_EQ(result.guard, "moved");
      EXPECT_EQ(*result.found, entry.value_ps);
      EXPECT_GE(*result.direct, hump_limit(cliff + 12));
      EXPECT_GT(result.runs, entry.runs);
      EXPECT_NE(text.find("guard moved it from"), std::string::npos) << text;
    }
  }
  // A point whose bisection gives no value gets no guard and an error status
  SyntheticEntry probe([](double, int) { return CellResponse{false, 0}; });
  EntryResult entry = measure_entry(probe, ArcClass::Edge, Criterion::PushOut, 5.0, options);
  UnseenResult result;
  EXPECT_EQ(measured_unseen_point(probe, ArcClass::Edge, Criterion::PushOut, entry, result), "");
  EXPECT_FALSE(result.direct);
  EXPECT_EQ(result.status.rfind("error: ", 0), 0u) << result.status;
  EXPECT_EQ(result.guard, "");
}

TEST(CheckJoinParts, CellCriterionDescriptionAndTool) {
  CellConfig cell;
  cell.name = "DFFHQNx1_ASAP7_75t_R";
  LedgerPart part;
  part.cell = cell.name;
  part.criterion = "pushout";
  part.group = "min_pulse_width.CLK.high";
  part.measure_hash = std::string(64, 'c');
  std::string path = std::string(PROJECT_ROOT) + "/cells/DFFHQNx1_ASAP7_75t_R.toml";
  part.cell_hash = sha256_file(path);
  EXPECT_NO_THROW(check_join_parts({part}, cell, "pushout", path, part.measure_hash));
  EXPECT_THROW(check_join_parts({part}, cell, "passfail", path, part.measure_hash), InputError);
  EXPECT_THROW(check_join_parts({part}, cell, "pushout", path, std::string(64, 'd')), InputError);
  LedgerPart other = part;
  other.cell_hash = std::string(64, 'e');
  EXPECT_THROW(check_join_parts({part, other}, cell, "pushout", path, part.measure_hash), InputError);
}

}  // namespace
}  // namespace pl
