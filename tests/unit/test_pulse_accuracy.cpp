#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "check/accuracy.h"
#include "common/error.h"
#include "grid/joint.h"

namespace pl {
namespace {

const std::vector<double> kSlews = {5, 10, 20, 40, 80, 160, 320};
const std::string kHash = std::string(64, 'b');
const std::string kGroup = "min_pulse_width.CLK.high";

// Linear in slew, so no interval asks for a point
double width(double slew) { return 30 + 0.25 * slew; }

std::vector<LedgerRow> pulse_rows(double reference_offset = 0.3) {
  std::vector<LedgerRow> rows;
  for (double slew : kSlews) {
    LedgerRow row;
    row.group = kGroup;
    row.pin = row.related_pin = "CLK";
    row.timing_type = "min_pulse_width";
    row.table = "rise_constraint";
    row.index_1 = slew;
    row.has_value = true;
    row.value = width(slew);
    row.runs = 17;
    row.status = "ok";
    row.step_divisor = 1;
    row.reference_ps = width(slew) + reference_offset;
    row.reference_origin_ps = 102.25;
    row.reference_coarse_ps = 5;
    row.reference_fine_ps = 1;
    row.reference_runs = 20;
    row.reference_status = "ok";
    rows.push_back(row);
  }
  return rows;
}

// Twelve points, one third and two thirds into every interval; `error` at the point of `slew`
UnseenFile unseen_of(const std::vector<LedgerRow>& rows, double error = 0, double slew = 0) {
  UnseenFile file;
  file.cell = "DFFHQNx1_ASAP7_75t_R";
  file.criterion = "pushout";
  file.ledger_sha256 = kHash;
  auto results = plan_unseen(table_from_rows(lift_one_axis(rows), kGroup, "rise_constraint"),
                             unseen_points(kSlews, {0, 3}));
  for (auto& result : results) {
    result.index_2 = 0;
    result.direct = result.interpolated + (std::abs(result.index_1 - slew) < 1e-6 ? error : 0);
    result.status = "ok";
    result.runs = 12;
  }
  file.rows = results;
  return file;
}

TableAccuracy assess(const std::vector<LedgerRow>& rows, const UnseenFile& unseen) {
  auto tables = assess_pulse_tables(rows, kSlews, unseen, kHash);
  EXPECT_EQ(tables.size(), 1u);
  return tables.front();
}

TEST(PulseAccuracy, PassesWithinEveryBound) {
  auto rows = pulse_rows();
  TableAccuracy table = assess(rows, unseen_of(rows, 1.99, 266.666666667));
  EXPECT_TRUE(table.misses().empty()) << table.misses().front();
  EXPECT_EQ(table.unseen.points, 12u);
  EXPECT_NEAR(table.worst_reference_ps, -0.3, 1e-9);
  EXPECT_TRUE(table.inserted_1.empty());
}

TEST(PulseAccuracy, UnseenJustPastTwoPicosecondsMisses) {
  auto rows = pulse_rows();
  TableAccuracy table = assess(rows, unseen_of(rows, 2.01, 266.666666667));
  ASSERT_EQ(table.misses().size(), 1u);
  EXPECT_NE(table.unseen.reason.find("2.01"), std::string::npos) << table.unseen.reason;
}

// The worst reference difference is the larger one, in either order of the entries
TEST(PulseAccuracy, WorstReferenceInBothOrders) {
  for (bool first_larger : {true, false}) {
    SCOPED_TRACE(first_larger);
    auto rows = pulse_rows();
    rows[1].reference_ps = rows[1].value + (first_larger ? 2.01 : 1.5);
    rows[5].reference_ps = rows[5].value - (first_larger ? 1.5 : 2.01);
    TableAccuracy table = assess(rows, unseen_of(rows));
    EXPECT_NEAR(std::abs(table.worst_reference_ps), 2.01, 1e-9);
    EXPECT_EQ(table.worst_reference_1, first_larger ? 10 : 160);
    ASSERT_FALSE(table.reference_miss.empty());
    EXPECT_NE(table.reference_miss.find(first_larger ? "at 10" : "at 160"), std::string::npos)
        << table.reference_miss;
  }
  auto rows = pulse_rows();
  rows[3].reference_ps = rows[3].value - 1.99;
  EXPECT_TRUE(assess(rows, unseen_of(rows)).reference_miss.empty());
}

// A bent table asks for a midpoint that was never measured
TEST(PulseAccuracy, CurvatureOverHalfTheBoundMisses) {
  auto rows = pulse_rows();
  rows[5].value += 12;  // 160 ps
  rows[5].reference_ps = rows[5].value;
  TableAccuracy table = assess(rows, unseen_of(rows));
  EXPECT_NE(table.refinement_miss.find("refinement not finished"), std::string::npos) << table.refinement_miss;
}

TEST(PulseAccuracy, StaleMissingOrForeignInputFails) {
  auto rows = pulse_rows();
  UnseenFile stale = unseen_of(rows);
  stale.ledger_sha256 = std::string(64, 'c');
  EXPECT_THROW(assess_pulse_tables(rows, kSlews, stale, kHash), InputError);
  UnseenFile short_file = unseen_of(rows);
  short_file.rows.pop_back();
  EXPECT_THROW(assess_pulse_tables(rows, kSlews, short_file, kHash), InputError);
  auto foreign = rows;
  for (auto& row : foreign) row.timing_type = "setup_rising";
  EXPECT_THROW(assess_pulse_tables(foreign, kSlews, unseen_of(rows), kHash), InputError);
  auto lifted = rows;
  lifted[0].index_2 = 1;
  EXPECT_THROW(assess_pulse_tables(lifted, kSlews, unseen_of(rows), kHash), InputError);
}

}  // namespace
}  // namespace pl

namespace pl {
namespace {

// An unconverged bracket leaves the point without a direct value, written as an error
TEST(UnseenStatus, UnconvergedIsAnErrorOfThePoint) {
  EXPECT_EQ(unseen_status(true, "ok"), "ok");
  EXPECT_EQ(unseen_status(true, "cliff"), "cliff");
  EXPECT_EQ(unseen_status(false, "error: at 3 ps timestep too small"), "error: at 3 ps timestep too small");
  EXPECT_EQ(unseen_status(false, "unconverged: push-out 4.484% at the passing end"),
            "error: unconverged: push-out 4.484% at the passing end");
}

}  // namespace
}  // namespace pl
