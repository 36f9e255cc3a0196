#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cache/cache.h"
#include "common/error.h"
#include "grid/unseen.h"
#include "ledger/ledger.h"
#include "test_support.h"

namespace fs = std::filesystem;

namespace {

using pl::expect_input_error;

const std::string kCases = std::string(PROJECT_ROOT) + "/tests/cases/unseen/";
const std::string kHashOne = "898992b8a9cf5f1107b3ad22e6dd25cfa5dba94e73764edee996765983af435b";
const std::string kHashTwo = "cfdaca55fdf968f6c81c1d8e9554340ae73c5f39c84e0f80902cf7f860f15b38";
const std::string kHeader =
    "group,pin,related_pin,timing_type,table,index_1,index_2,interpolated,direct,error,runs,status,guard,found,"
    "when,set_by";
// Results measured before side states
const std::string kSecondHeader =
    "group,pin,related_pin,timing_type,table,index_1,index_2,interpolated,direct,error,runs,status,guard,found";
const std::string kFirstHeader =
    "group,pin,related_pin,timing_type,table,index_1,index_2,interpolated,direct,error,runs,status";

const std::vector<double> kSlews = {5, 10, 20, 40, 80, 160, 320};
const std::vector<double> kLoads = {0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08};

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// Ledger rows

pl::LedgerRow entry(double index_1, double index_2, double value) {
  pl::LedgerRow row;
  row.group = "delay.CLK.QN";
  row.pin = "QN";
  row.related_pin = "CLK";
  row.timing_type = "rising_edge";
  row.table = "cell_rise";
  row.index_1 = index_1;
  row.index_2 = index_2;
  row.has_value = true;
  row.value = value;
  row.runs = 1;
  row.status = "ok";
  return row;
}

// Every corner differs: values[i][j] at {10, 20, 40} x {1, 2, 4}
std::vector<pl::LedgerRow> corner_rows() {
  const std::vector<double> index_1 = {10, 20, 40};
  const std::vector<double> index_2 = {1, 2, 4};
  const double values[3][3] = {{10, 13, 19}, {11, 15, 24}, {17, 22, 35}};
  std::vector<pl::LedgerRow> rows;
  for (std::size_t i = 3; i-- > 0;)
    for (std::size_t j = 0; j < 3; ++j) rows.push_back(entry(index_1[i], index_2[j], values[i][j]));
  return rows;
}

// Results

pl::UnseenResult result(const std::string& table, double index_1, double index_2,
                        double interpolated, double direct) {
  pl::UnseenResult row;
  bool constraint = table.find("constraint") != std::string::npos;
  row.group = constraint ? "setup_rising.D.rise" : "delay.CLK.QN";
  row.pin = constraint ? "D" : "QN";
  row.related_pin = "CLK";
  row.timing_type = constraint ? "setup_rising" : "rising_edge";
  row.table = table;
  row.index_1 = index_1;
  row.index_2 = index_2;
  row.interpolated = interpolated;
  row.direct = direct;
  row.runs = 11;
  row.status = "ok";
  return row;
}

pl::UnseenFile results(const std::vector<pl::UnseenResult>& rows, const std::string& group = "") {
  pl::UnseenFile file;
  file.cell = "DFFHQNx1_ASAP7_75t_R";
  file.criterion = "pushout";
  file.ledger_sha256 = kHashOne;
  file.group = group;
  file.rows = rows;
  return file;
}

const std::vector<pl::UnseenTableKey> kSetupTable = {{"setup_rising.D.rise", "rise_constraint", ""}};
const std::vector<pl::UnseenTableKey> kDelayTable = {{"delay.CLK.QN", "cell_rise", ""}};

pl::UnseenVerdict judge_one(const pl::UnseenFile& file,
                            const std::vector<pl::UnseenTableKey>& expected) {
  std::vector<pl::UnseenVerdict> verdicts =
      pl::judge_unseen(file, kHashOne, expected, file.rows.size());
  EXPECT_EQ(verdicts.size(), 1u);
  return verdicts.at(0);
}

// The same two values in both orders
template <typename T>
std::vector<std::vector<T>> both_orders(const T& first, const T& second) {
  return {{first, second}, {second, first}};
}

class UnseenFileTest : public pl::FolderTest {
 protected:
  std::string write_text(const std::string& name, const std::string& text) const {
    std::ofstream(file(name), std::ios::binary) << text;
    return file(name);
  }
};

}  // namespace

// Points

TEST(UnseenPoints, SevenBySevenGridHas72PointsInCellOrder) {
  std::vector<pl::UnseenPoint> points = pl::unseen_points(kSlews, kLoads);
  ASSERT_EQ(points.size(), 72u);

  EXPECT_EQ(points[0].cell_1, 0u);
  EXPECT_EQ(points[0].cell_2, 0u);
  EXPECT_EQ(points[0].third, 1);
  EXPECT_DOUBLE_EQ(points[0].index_1, 5 + 5.0 / 3);
  EXPECT_DOUBLE_EQ(points[0].index_2, 0.72 + 0.72 / 3);
  EXPECT_EQ(points[1].third, 2);
  EXPECT_DOUBLE_EQ(points[1].index_1, 5 + 10.0 / 3);
  EXPECT_DOUBLE_EQ(points[1].index_2, 0.72 + 1.44 / 3);

  // index_2 runs fastest
  EXPECT_EQ(points[2].cell_1, 0u);
  EXPECT_EQ(points[2].cell_2, 1u);
  EXPECT_EQ(points[12].cell_1, 1u);
  EXPECT_EQ(points[12].cell_2, 0u);

  // Last cell, last intervals of both axes
  EXPECT_EQ(points[70].cell_1, 5u);
  EXPECT_EQ(points[70].cell_2, 5u);
  EXPECT_EQ(points[70].third, 1);
  EXPECT_DOUBLE_EQ(points[70].index_1, 160 + 160.0 / 3);
  EXPECT_DOUBLE_EQ(points[70].index_2, 23.04 + 23.04 / 3);
  EXPECT_EQ(points[71].third, 2);
  EXPECT_DOUBLE_EQ(points[71].index_1, 160 + 320.0 / 3);
  EXPECT_DOUBLE_EQ(points[71].index_2, 23.04 + 46.08 / 3);

  for (const pl::UnseenPoint& point : points) {
    EXPECT_GT(point.index_1, kSlews[point.cell_1]);
    EXPECT_LT(point.index_1, kSlews[point.cell_1 + 1]);
    EXPECT_GT(point.index_2, kLoads[point.cell_2]);
    EXPECT_LT(point.index_2, kLoads[point.cell_2 + 1]);
  }
}

TEST(UnseenPoints, CiListHasBothPointsOfFirstAndLastCell) {
  std::vector<pl::UnseenPoint> all = pl::unseen_points(kSlews, kLoads);
  std::vector<pl::UnseenPoint> ci = pl::unseen_ci_points(kSlews, kLoads);
  ASSERT_EQ(ci.size(), 4u);
  for (std::size_t k = 0; k < 4; ++k) {
    const pl::UnseenPoint& expected = all[k < 2 ? k : 68 + k];
    EXPECT_EQ(ci[k].cell_1, expected.cell_1);
    EXPECT_EQ(ci[k].cell_2, expected.cell_2);
    EXPECT_EQ(ci[k].third, expected.third);
    EXPECT_DOUBLE_EQ(ci[k].index_1, expected.index_1);
    EXPECT_DOUBLE_EQ(ci[k].index_2, expected.index_2);
  }
}

TEST(UnseenPoints, LastPointIsTwoThirdsOfTheLastCell) {
  std::vector<pl::UnseenPoint> all = pl::unseen_points(kSlews, kLoads);
  pl::UnseenPoint last = pl::unseen_last_point(kSlews, kLoads);
  EXPECT_EQ(last.cell_1, kSlews.size() - 2);
  EXPECT_EQ(last.cell_2, kLoads.size() - 2);
  EXPECT_EQ(last.third, 2);
  EXPECT_DOUBLE_EQ(last.index_1, all.back().index_1);
  EXPECT_DOUBLE_EQ(last.index_2, all.back().index_2);
  EXPECT_DOUBLE_EQ(last.index_1, kSlews[kSlews.size() - 2] + (kSlews.back() - kSlews[kSlews.size() - 2]) * 2 / 3);
  EXPECT_DOUBLE_EQ(last.index_2, kLoads[kLoads.size() - 2] + (kLoads.back() - kLoads[kLoads.size() - 2]) * 2 / 3);
  EXPECT_THROW(pl::unseen_last_point({5}, {1, 2}), std::invalid_argument);
  EXPECT_THROW(pl::unseen_last_point({5, 10}, {2, 2}), std::invalid_argument);
}

TEST(UnseenPoints, GridOfOneCellHasTwoCiPoints) {
  EXPECT_EQ(pl::unseen_points({5, 10}, {1, 2}).size(), 2u);
  EXPECT_EQ(pl::unseen_ci_points({5, 10}, {1, 2}).size(), 2u);
}

TEST(UnseenPoints, RejectsShortOrUnsortedAxis) {
  EXPECT_THROW(pl::unseen_points({5}, {1, 2}), std::invalid_argument);
  EXPECT_THROW(pl::unseen_points({5, 10}, {2, 1}), std::invalid_argument);
  EXPECT_THROW(pl::unseen_ci_points({5, 5}, {1, 2}), std::invalid_argument);
}

// Ledger table

TEST(UnseenTable, InterpolatesOffGridInBothAxesAndInLastInterval) {
  pl::UnseenTable table = pl::table_from_rows(corner_rows(), "delay.CLK.QN", "cell_rise");
  EXPECT_EQ(table.index_1, (std::vector<double>{10, 20, 40}));
  EXPECT_EQ(table.index_2, (std::vector<double>{1, 2, 4}));
  EXPECT_EQ(table.pin, "QN");
  EXPECT_EQ(table.timing_type, "rising_edge");

  EXPECT_DOUBLE_EQ(pl::interpolate_unseen(table, 15, 1.5), (10 + 13 + 11 + 15) / 4.0);
  // 0.75 * 0.75 * 11 + 0.25 * 0.75 * 17 + 0.75 * 0.25 * 15 + 0.25 * 0.25 * 22
  EXPECT_DOUBLE_EQ(pl::interpolate_unseen(table, 25, 1.25), 13.5625);
  // last intervals: 0.25 * 0.25 * 15 + 0.75 * 0.25 * 22 + 0.25 * 0.75 * 24 + 0.75 * 0.75 * 35
  EXPECT_DOUBLE_EQ(pl::interpolate_unseen(table, 35, 3.5), 29.25);
}

TEST(UnseenTable, InsertedMidpointChangesInterpolation) {
  std::vector<pl::LedgerRow> rows = corner_rows();
  pl::UnseenTable shipped = pl::table_from_rows(rows, "delay.CLK.QN", "cell_rise");

  // Refinement adds index_1 = 30; the linear midpoints there would be 14, 18.5 and 29.5
  rows.push_back(entry(30, 1, 14));
  rows.push_back(entry(30, 2, 19));
  rows.push_back(entry(30, 4, 31));
  pl::UnseenTable refined = pl::table_from_rows(rows, "delay.CLK.QN", "cell_rise");
  EXPECT_EQ(refined.index_1, (std::vector<double>{10, 20, 30, 40}));

  // 0.5 * 0.25 * 19 + 0.5 * 0.25 * 22 + 0.5 * 0.75 * 31 + 0.5 * 0.75 * 35
  EXPECT_DOUBLE_EQ(pl::interpolate_unseen(refined, 35, 3.5), 29.875);
  EXPECT_DOUBLE_EQ(pl::interpolate_unseen(shipped, 35, 3.5), 29.25);
  // 0.5 * 0.75 * 11 + 0.5 * 0.75 * 14 + 0.5 * 0.25 * 15 + 0.5 * 0.25 * 19
  EXPECT_DOUBLE_EQ(pl::interpolate_unseen(refined, 25, 1.25), 13.625);
  // index_1 below the inserted row is untouched
  EXPECT_DOUBLE_EQ(pl::interpolate_unseen(refined, 15, 1.5), pl::interpolate_unseen(shipped, 15, 1.5));
}

TEST(UnseenTable, PlanFillsInterpolatedValuesAndLeavesDirectOpen) {
  pl::UnseenTable table = pl::table_from_rows(corner_rows(), "delay.CLK.QN", "cell_rise");
  std::vector<pl::UnseenPoint> points = pl::unseen_points({10, 20, 40}, {1, 2, 4});
  std::vector<pl::UnseenResult> planned = pl::plan_unseen(table, points);
  ASSERT_EQ(planned.size(), 8u);
  for (std::size_t k = 0; k < planned.size(); ++k) {
    EXPECT_EQ(planned[k].group, "delay.CLK.QN");
    EXPECT_EQ(planned[k].table, "cell_rise");
    EXPECT_EQ(planned[k].pin, "QN");
    EXPECT_EQ(planned[k].related_pin, "CLK");
    EXPECT_DOUBLE_EQ(planned[k].index_1, points[k].index_1);
    EXPECT_DOUBLE_EQ(planned[k].interpolated,
                     pl::interpolate_unseen(table, points[k].index_1, points[k].index_2));
    EXPECT_FALSE(planned[k].direct);
    EXPECT_EQ(planned[k].status, "error: not measured");
  }
  EXPECT_THROW(planned[0].error(), std::logic_error);
}

TEST(UnseenTable, PointOutsideTheTableFails) {
  pl::UnseenTable table = pl::table_from_rows(corner_rows(), "delay.CLK.QN", "cell_rise");
  expect_input_error([&] { pl::plan_unseen(table, pl::unseen_points({10, 20, 80}, {1, 2, 4})); },
                     "lies outside the table");
}

TEST(UnseenTable, MissingEntryFails) {
  std::vector<pl::LedgerRow> rows = corner_rows();
  rows.erase(rows.begin() + 4);
  expect_input_error([&] { pl::table_from_rows(rows, "delay.CLK.QN", "cell_rise", "ledger/x.csv"); },
                     "ledger/x.csv: group delay.CLK.QN table cell_rise has no entry at 20:2");
}

TEST(UnseenTable, EntryWithoutValueFails) {
  std::vector<pl::LedgerRow> rows = corner_rows();
  rows[1].has_value = false;
  rows[1].status = "error: no convergence";
  expect_input_error([&] { pl::table_from_rows(rows, "delay.CLK.QN", "cell_rise"); },
                     "has no value at 40:2 (status 'error: no convergence')");
}

TEST(UnseenTable, TableWithoutRowsFails) {
  expect_input_error([&] { pl::table_from_rows(corner_rows(), "delay.CLK.QN", "cell_fall"); },
                     "table cell_fall has no rows");
}

TEST(UnseenTable, EntryGivenTwiceFails) {
  std::vector<pl::LedgerRow> rows = corner_rows();
  rows.push_back(rows[0]);
  expect_input_error([&] { pl::table_from_rows(rows, "delay.CLK.QN", "cell_rise"); }, "twice");
}

TEST(UnseenTable, MixedPinsFail) {
  std::vector<pl::LedgerRow> rows = corner_rows();
  rows[3].pin = "Q";
  expect_input_error([&] { pl::table_from_rows(rows, "delay.CLK.QN", "cell_rise"); },
                     "mixes pins or timing types");
}

TEST(UnseenTable, SingleRowAxisFails) {
  std::vector<pl::LedgerRow> rows = {entry(10, 1, 5), entry(10, 2, 6)};
  expect_input_error([&] { pl::table_from_rows(rows, "delay.CLK.QN", "cell_rise"); },
                     "is 1 x 2, needs at least 2 x 2 points");
}

// Results file

TEST_F(UnseenFileTest, ReadsGoodFile) {
  pl::UnseenFile read = pl::read_unseen(kCases + "good.unseen.csv");
  EXPECT_EQ(read.cell, "DFFHQNx1_ASAP7_75t_R");
  EXPECT_EQ(read.criterion, "pushout");
  EXPECT_EQ(read.ledger_sha256, kHashOne);
  EXPECT_EQ(read.group, "");
  ASSERT_EQ(read.rows.size(), 4u);

  EXPECT_EQ(read.rows[0].group, "setup_rising.D.rise");
  EXPECT_DOUBLE_EQ(read.rows[0].index_1, 6.666666667);
  EXPECT_DOUBLE_EQ(read.rows[0].interpolated, 12.5);
  EXPECT_NEAR(read.rows[0].error(), -0.188, 1e-9);
  EXPECT_EQ(read.rows[0].runs, 11);

  EXPECT_FALSE(read.rows[1].direct);
  EXPECT_EQ(read.rows[1].status, "error: no convergence, 3 runs");
  EXPECT_EQ(read.rows[2].timing_type, "rising_edge");
  EXPECT_DOUBLE_EQ(read.rows[2].index_2, 0.96);
}

TEST_F(UnseenFileTest, WritesTheCommittedFormat) {
  pl::UnseenResult ok = result("rise_constraint", 20.0 / 3, 20.0 / 3, 12.5, 12.312);
  pl::UnseenResult failed = result("rise_constraint", 25.0 / 3, 25.0 / 3, 12.7, 0);
  failed.direct.reset();
  failed.runs = 0;
  failed.status = "error: no convergence,\nafter 3 runs";
  pl::write_unseen(file("out.csv"), results({ok, failed}));

  EXPECT_EQ(read_text(file("out.csv")),
            "# unseen cell=DFFHQNx1_ASAP7_75t_R criterion=pushout ledger_sha256=" + kHashOne + "\n" +
                kHeader + "\n" +
                "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,6.666666667,6.666666667,"
                "12.5000,12.3120,-0.1880,11,ok,,,,\n"
                "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,8.333333333,8.333333333,"
                "12.7000,,,0,\"error: no convergence, after 3 runs\",,,,\n");
  EXPECT_FALSE(fs::exists(file("out.csv.tmp")));
}

TEST_F(UnseenFileTest, PartRoundTrips) {
  pl::UnseenFile part = results({result("cell_rise", 6.5, 0.96, 51.2, 51.01)}, "delay.CLK.QN");
  pl::write_unseen(file("part.csv"), part);
  pl::UnseenFile read = pl::read_unseen(file("part.csv"));
  EXPECT_EQ(read.group, "delay.CLK.QN");
  EXPECT_EQ(read.path, file("part.csv"));
  ASSERT_EQ(read.rows.size(), 1u);
  EXPECT_DOUBLE_EQ(*read.rows[0].direct, 51.01);
  EXPECT_EQ(read_text(file("part.csv")).substr(0, read_text(file("part.csv")).find('\n')),
            "# unseen cell=DFFHQNx1_ASAP7_75t_R criterion=pushout ledger_sha256=" + kHashOne +
                " group=delay.CLK.QN");
}

TEST_F(UnseenFileTest, WriteRejectsRowsThatCannotBeRead) {
  pl::UnseenResult ok_without_direct = result("cell_rise", 6.5, 0.96, 51.2, 0);
  ok_without_direct.direct.reset();
  EXPECT_THROW(pl::write_unseen(file("a.csv"), results({ok_without_direct})), std::runtime_error);

  pl::UnseenResult row = result("cell_rise", 6.5, 0.96, 51.2, 51.0);
  EXPECT_THROW(pl::write_unseen(file("b.csv"), results({row, row})), std::runtime_error);
  EXPECT_THROW(pl::write_unseen(file("c.csv"), results({row}, "setup_rising.D.rise")),
               std::runtime_error);

  pl::UnseenFile short_hash = results({row});
  short_hash.ledger_sha256 = "abc";
  EXPECT_THROW(pl::write_unseen(file("d.csv"), short_hash), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("a.csv")));
}

TEST_F(UnseenFileTest, MissingFileFails) {
  expect_input_error([&] { pl::read_unseen(file("absent.unseen.csv")); },
                     file("absent.unseen.csv") + ": unseen results file not found");
}

TEST_F(UnseenFileTest, GarbledFirstLineFails) {
  expect_input_error([&] { pl::read_unseen(kCases + "garbled_first_line.unseen.csv"); },
                     "garbled_first_line.unseen.csv:1: 'DFFHQNx1_ASAP7_75t_R' is not key=value");
  expect_input_error([&] { pl::read_unseen(write_text("plain.csv", kHeader + "\n")); },
                     "plain.csv:1: expected '# unseen cell=");
  expect_input_error(
      [&] {
        pl::read_unseen(
            write_text("nohash.csv", "# unseen cell=A criterion=pushout\n" + kHeader + "\n"));
      },
      "nohash.csv:1: first line has no ledger_sha256");
  expect_input_error(
      [&] {
        pl::read_unseen(write_text(
            "upper.csv", "# unseen cell=A criterion=pushout ledger_sha256=" +
                             std::string(64, 'A') + "\n" + kHeader + "\n"));
      },
      "upper.csv:1: ledger_sha256 is not 64 lowercase hex digits");
}

TEST_F(UnseenFileTest, WrongHeaderFails) {
  expect_input_error([&] { pl::read_unseen(kCases + "wrong_header.unseen.csv"); },
                     "wrong_header.unseen.csv:2: wrong header");
}

TEST_F(UnseenFileTest, UnparsedRowFails) {
  expect_input_error([&] { pl::read_unseen(kCases + "unparsed_row.unseen.csv"); },
                     "unparsed_row.unseen.csv:4: 11 fields, expected 12");
}

TEST_F(UnseenFileTest, BadNumberFails) {
  expect_input_error([&] { pl::read_unseen(kCases + "bad_number.unseen.csv"); },
                     "bad_number.unseen.csv:4: direct is not a number: '51.01x0'");
}

TEST_F(UnseenFileTest, ErrorColumnThatIsNotDirectMinusInterpolatedFails) {
  expect_input_error([&] { pl::read_unseen(kCases + "error_mismatch.unseen.csv"); },
                     "error_mismatch.unseen.csv:4: error 0.1900 is not direct - interpolated "
                     "(-0.1900)");
}

TEST_F(UnseenFileTest, InconsistentRowsFail) {
  const std::string first = "# unseen cell=A criterion=pushout ledger_sha256=" + kHashOne;
  const std::string row =
      "delay.CLK.QN,QN,CLK,rising_edge,cell_rise,6.5,0.96,51.2000,51.0100,-0.1900,1,ok,,,,";
  expect_input_error(
      [&] {
        pl::read_unseen(
            write_text("twice.csv", first + "\n" + kHeader + "\n" + row + "\n" + row + "\n"));
      },
      "twice.csv:4: delay.CLK.QN cell_rise at 6.5:0.96 is also on line 3");
  expect_input_error(
      [&] {
        pl::read_unseen(write_text("okempty.csv", first + "\n" + kHeader + "\n" +
                                                      "delay.CLK.QN,QN,CLK,rising_edge,cell_rise,6.5,0.96,"
                                                      "51.2000,,,1,ok,,,,\n"));
      },
      "okempty.csv:3: status ok but no direct value");
  expect_input_error(
      [&] {
        pl::read_unseen(write_text("capacitance.csv", first + "\n" + kHeader + "\n" +
                                                          "pins,D,CLK,x,capacitance,0,0,0.5000,0.5000,"
                                                          "0.0000,1,ok,,,,\n"));
      },
      "capacitance.csv:3: table 'capacitance' is not a constraint, delay or slew table");
  expect_input_error(
      [&] {
        pl::read_unseen(write_text("group.csv", first + " group=setup_rising.D.rise\n" + kHeader +
                                                    "\n" + row + "\n"));
      },
      "group.csv:3: row group 'delay.CLK.QN' differs from the part group 'setup_rising.D.rise'");
}

TEST_F(UnseenFileTest, JoinMergesPartsInGroupOrder) {
  pl::UnseenFile setup = pl::read_unseen(kCases + "part_setup.unseen.csv");
  pl::UnseenFile delay = pl::read_unseen(kCases + "part_delay.unseen.csv");
  pl::UnseenFile whole = pl::read_unseen(kCases + "good.unseen.csv");

  for (const auto& parts : both_orders(setup, delay)) {
    pl::UnseenFile joined = pl::join_unseen(parts);
    EXPECT_EQ(joined.cell, "DFFHQNx1_ASAP7_75t_R");
    EXPECT_EQ(joined.ledger_sha256, kHashOne);
    EXPECT_EQ(joined.group, "");
    ASSERT_EQ(joined.rows.size(), 4u);
    EXPECT_EQ(joined.rows[0].group, "delay.CLK.QN");
    EXPECT_EQ(joined.rows[2].group, "setup_rising.D.rise");

    pl::write_unseen(file("joined.csv"), joined);
    EXPECT_EQ(pl::read_unseen(file("joined.csv")).rows.size(), whole.rows.size());
  }
}

// Guard and cliff

TEST_F(UnseenFileTest, FirstFormatReadsWithoutGuard) {
  std::string text = read_text(kCases + "good.unseen.csv");
  ASSERT_EQ(text.substr(text.find('\n') + 1, kFirstHeader.size() + 1), kFirstHeader + "\n");
  pl::UnseenFile read = pl::read_unseen(kCases + "good.unseen.csv");
  ASSERT_EQ(read.rows.size(), 4u);
  for (const pl::UnseenResult& row : read.rows) {
    EXPECT_EQ(row.guard, "") << row.group;
    EXPECT_FALSE(row.found) << row.group;
  }

  // Written back in the current format
  pl::write_unseen(file("out.csv"), read);
  std::string written = read_text(file("out.csv"));
  EXPECT_NE(written.find("\n" + kHeader + "\n"), std::string::npos) << written;
  EXPECT_NE(written.find("\nsetup_rising.D.rise,D,CLK,setup_rising,rise_constraint,6.666666667,6.666666667,"
                         "12.5000,12.3120,-0.1880,11,ok,,,,\n"),
            std::string::npos)
      << written;
  pl::UnseenFile again = pl::read_unseen(file("out.csv"));
  ASSERT_EQ(again.rows.size(), read.rows.size());
  for (const pl::UnseenResult& row : again.rows) {
    EXPECT_EQ(row.guard, "");
    EXPECT_FALSE(row.found);
  }
}

TEST_F(UnseenFileTest, FieldCountFollowsTheHeader) {
  const std::string first = "# unseen cell=A criterion=pushout ledger_sha256=" + kHashOne;
  const std::string row = "delay.CLK.QN,QN,CLK,rising_edge,cell_rise,6.5,0.96,51.2000,51.0100,-0.1900,1,ok";
  auto read = [&](const std::string& name, const std::string& header, const std::string& line) {
    return pl::read_unseen(write_text(name, first + "\n" + header + "\n" + line + "\n"));
  };
  EXPECT_NO_THROW(read("first.csv", kFirstHeader, row));
  EXPECT_NO_THROW(read("second.csv", kSecondHeader, row + ",,"));
  EXPECT_NO_THROW(read("current.csv", kHeader, row + ",,,,"));
  expect_input_error([&] { read("a.csv", kHeader, row); }, "a.csv:3: 12 fields, expected 16");
  expect_input_error([&] { read("b.csv", kHeader, row + ",,"); }, "b.csv:3: 14 fields, expected 16");
  expect_input_error([&] { read("c.csv", kHeader, row + ",,,"); }, "c.csv:3: 15 fields, expected 16");
  expect_input_error([&] { read("d.csv", kHeader, row + ",,,,,"); }, "d.csv:3: 17 fields, expected 16");
  expect_input_error([&] { read("e.csv", kSecondHeader, row); }, "e.csv:3: 12 fields, expected 14");
  expect_input_error([&] { read("f.csv", kSecondHeader, row + ","); }, "f.csv:3: 13 fields, expected 14");
  expect_input_error([&] { read("g.csv", kSecondHeader, row + ",,,,"); }, "g.csv:3: 16 fields, expected 14");
  expect_input_error([&] { read("h.csv", kFirstHeader, row + ",,"); }, "h.csv:3: 14 fields, expected 12");
}

TEST_F(UnseenFileTest, GuardAndFoundRoundTrip) {
  pl::UnseenFile read = pl::read_unseen(kCases + "guard.unseen.csv");
  ASSERT_EQ(read.rows.size(), 5u);

  const pl::UnseenResult& clear = read.rows[0];
  EXPECT_EQ(clear.guard, "clear");
  EXPECT_FALSE(clear.found);
  EXPECT_EQ(clear.status, "ok");

  const pl::UnseenResult& moved = read.rows[1];
  EXPECT_EQ(moved.guard, "moved");
  ASSERT_TRUE(moved.found && moved.direct);
  EXPECT_DOUBLE_EQ(*moved.found, 12.65);
  EXPECT_DOUBLE_EQ(*moved.direct, 13.9);
  EXPECT_NEAR(moved.error(), 1.2, 1e-9);

  const pl::UnseenResult& cliff = read.rows[2];
  EXPECT_EQ(cliff.status, "cliff");
  ASSERT_TRUE(cliff.direct);
  EXPECT_DOUBLE_EQ(*cliff.direct, 11.8);
  EXPECT_EQ(cliff.guard, "clear");

  for (std::size_t k : {3, 4}) {
    EXPECT_EQ(read.rows[k].guard, "") << k;
    EXPECT_FALSE(read.rows[k].found) << k;
  }
  EXPECT_FALSE(read.rows[3].direct);
  EXPECT_EQ(read.rows[4].table, "cell_rise");

  pl::write_unseen(file("out.csv"), read);
  EXPECT_EQ(read_text(file("out.csv")), read_text(kCases + "guard.unseen.csv"));
}

TEST_F(UnseenFileTest, SecondFormatReadsWithoutSideStates) {
  std::string text = read_text(kCases + "guard_second.unseen.csv");
  ASSERT_EQ(text.substr(text.find('\n') + 1, kSecondHeader.size() + 1), kSecondHeader + "\n");
  pl::UnseenFile read = pl::read_unseen(kCases + "guard_second.unseen.csv");
  ASSERT_EQ(read.rows.size(), 5u);
  for (const pl::UnseenResult& row : read.rows) {
    EXPECT_EQ(row.when, "") << row.index_1;
    EXPECT_EQ(row.set_by, "") << row.index_1;
  }
  EXPECT_EQ(read.rows[1].guard, "moved");
  pl::write_unseen(file("out.csv"), read);
  EXPECT_EQ(read_text(file("out.csv")), read_text(kCases + "guard.unseen.csv"));
}

// Side states

TEST_F(UnseenFileTest, SideStateColumnsRoundTrip) {
  pl::UnseenResult high = result("rise_constraint", 20.0 / 3, 20.0 / 3, 12.5, 12.75);
  high.when = "!SE & SI";
  pl::UnseenResult low = result("rise_constraint", 20.0 / 3, 20.0 / 3, 12.25, 12.0);
  low.when = "!SE & !SI";
  pl::UnseenResult derived = result("rise_constraint", 20.0 / 3, 20.0 / 3, 12.625, 12.75);
  derived.set_by = "!SE & SI";
  derived.runs = 0;
  pl::write_unseen(file("out.csv"), results({high, low, derived}));

  std::string text = read_text(file("out.csv"));
  EXPECT_NE(text.find("\n" + kHeader + "\n"), std::string::npos) << text;
  EXPECT_NE(text.find(",12.5000,12.7500,0.2500,11,ok,,,!SE & SI,\n"), std::string::npos) << text;
  EXPECT_NE(text.find(",12.2500,12.0000,-0.2500,11,ok,,,!SE & !SI,\n"), std::string::npos) << text;
  EXPECT_NE(text.find(",12.6250,12.7500,0.1250,0,ok,,,,!SE & SI\n"), std::string::npos) << text;

  pl::UnseenFile read = pl::read_unseen(file("out.csv"));
  ASSERT_EQ(read.rows.size(), 3u);
  EXPECT_EQ(read.rows[0].when, "!SE & SI");
  EXPECT_EQ(read.rows[1].when, "!SE & !SI");
  EXPECT_EQ(read.rows[2].when, "");
  EXPECT_EQ(read.rows[2].set_by, "!SE & SI");
  EXPECT_NEAR(read.rows[2].error(), 0.125, 1e-9);
}

TEST_F(UnseenFileTest, SideStateChecks) {
  const std::string first = "# unseen cell=A criterion=pushout ledger_sha256=" + kHashOne;
  const std::string point = "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,6.5,6.5,12.5000,12.3120,-0.1880,";
  auto read = [&](const std::string& rows) {
    return pl::read_unseen(write_text("unseen.csv", first + "\n" + kHeader + "\n" + rows));
  };
  EXPECT_NO_THROW(read(point + "11,ok,,,!SE & SI,\n" + point + "11,ok,,,!SE & !SI,\n" + point + "0,ok,,,,!SE & SI\n"));
  expect_input_error([&] { read(point + "11,ok,,,!SE & SI,\n" + point + "9,ok,,,!SE & SI,\n"); },
                     "unseen.csv:4: setup_rising.D.rise rise_constraint when \"!SE & SI\" at 6.5:6.5 "
                     "is also on line 3");
  expect_input_error([&] { read(point + "0,ok,,,!SE & SI,!SE & SI\n"); },
                     "unseen.csv:3: a point with set_by is unconditioned and has no when");
  expect_input_error([&] { read(point + "1,ok,,,,!SE & SI\n"); },
                     "unseen.csv:3: an unconditioned point costs no run, but runs is not 0");

  pl::UnseenResult both = result("rise_constraint", 6.5, 6.5, 12.5, 12.312);
  both.when = "!SE & SI";
  both.set_by = "!SE & SI";
  both.runs = 0;
  pl::UnseenResult costly = result("rise_constraint", 6.5, 6.5, 12.5, 12.312);
  costly.set_by = "!SE & SI";
  pl::UnseenResult broken = result("rise_constraint", 6.5, 6.5, 12.5, 12.312);
  broken.when = "!SE &\nSI";
  for (const auto& row : {both, costly, broken}) {
    EXPECT_THROW(pl::write_unseen(file("out.csv"), results({row})), std::runtime_error) << row.when;
    EXPECT_FALSE(fs::exists(file("out.csv")));
  }
}

TEST_F(UnseenFileTest, GuardAndCliffChecks) {
  const std::string first = "# unseen cell=A criterion=pushout ledger_sha256=" + kHashOne;
  auto read = [&](const std::string& row) {
    return pl::read_unseen(write_text("unseen.csv", first + "\n" + kHeader + "\n" + row + ",,\n"));
  };
  const std::string constraint = "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,6.5,6.5,12.5000,";
  const std::string measured = constraint + "12.3120,-0.1880,11,";
  const std::string delay = "delay.CLK.QN,QN,CLK,rising_edge,cell_rise,6.5,0.96,51.2000,51.0100,-0.1900,1,";

  for (const char* tail : {"ok,clear,", "ok,moved,12.1000", "ok,,", "cliff,,", "cliff,clear,"})
    EXPECT_NO_THROW(read(measured + tail)) << tail;
  EXPECT_EQ(read(measured + "cliff,,").rows.at(0).status, "cliff");

  const std::vector<std::pair<std::string, std::string>> cases = {
      {measured + "ok,moved,", "guard moved but no found value"},
      {measured + "ok,clear,12.1000", "found value given without a moved guard"},
      {measured + "ok,,12.1000", "found value given without a moved guard"},
      {measured + "ok,maybe,", "guard is 'maybe', expected clear, moved or empty"},
      {measured + "ok,Moved,12.1000", "guard is 'Moved', expected clear, moved or empty"},
      {measured + "ok,moved,12.1ps", "found is not a number: '12.1ps'"},
      {measured + "ok,moved,nan", "found is not a number: 'nan'"},
      {delay + "ok,clear,", "guard on a cell_rise point"},
      {delay + "ok,moved,50.0000", "guard on a cell_rise point"},
      {constraint + ",,0,cliff,,", "status cliff but no direct value"},
      {delay + "cliff,,", "status cliff on a cell_rise point"},
      {measured + "cliffs,,", "unknown status 'cliffs'"},
      {constraint + ",,0,error: at 2 ps vector holds NaN,moved,12.1000", "guard moved on a point without a direct value"},
      {constraint + ",,0,error: at 2 ps vector holds NaN,clear,", "guard clear on a point without a direct value"},
  };
  for (const auto& [row, message] : cases) expect_input_error([&] { read(row); }, "unseen.csv:3: " + message);

  // Only push-out points have a guard
  const std::string passfail = "# unseen cell=A criterion=passfail ledger_sha256=" + kHashOne;
  expect_input_error(
      [&] {
        pl::read_unseen(write_text("passfail.csv", passfail + "\n" + kHeader + "\n" + measured + "ok,clear,,,\n"));
      },
      "passfail.csv:3: guard on a point of a passfail file");
  EXPECT_NO_THROW(pl::read_unseen(write_text("plain.csv", passfail + "\n" + kHeader + "\n" + measured + "ok,,,,\n")));

  // The writer refuses the same rows
  pl::UnseenResult unfound = result("rise_constraint", 6.5, 6.5, 12.5, 12.312);
  unfound.guard = "moved";
  pl::UnseenResult stray = result("rise_constraint", 6.5, 6.5, 12.5, 12.312);
  stray.guard = "clear";
  stray.found = 12.1;
  pl::UnseenResult guarded_delay = result("cell_rise", 6.5, 0.96, 51.2, 51.01);
  guarded_delay.guard = "clear";
  pl::UnseenResult cliff_delay = result("cell_rise", 6.5, 0.96, 51.2, 51.01);
  cliff_delay.status = "cliff";
  pl::UnseenResult bare_cliff = result("rise_constraint", 6.5, 6.5, 12.5, 0);
  bare_cliff.direct.reset();
  bare_cliff.status = "cliff";
  for (const auto& row : {unfound, stray, guarded_delay, cliff_delay, bare_cliff}) {
    EXPECT_THROW(pl::write_unseen(file("out.csv"), results({row})), std::runtime_error) << row.table;
    EXPECT_FALSE(fs::exists(file("out.csv")));
  }
}

TEST(UnseenJoin, PartsWithDifferingHashesFail) {
  std::vector<pl::UnseenFile> parts = {pl::read_unseen(kCases + "part_setup.unseen.csv"),
                                       pl::read_unseen(kCases + "part_delay_other_ledger.unseen.csv")};
  expect_input_error([&] { pl::join_unseen(parts); },
                     "part_delay_other_ledger.unseen.csv: ledger_sha256 " + kHashTwo + " differs from " +
                         kHashOne);
}

TEST(UnseenJoin, DuplicatePointAcrossPartsFails) {
  std::vector<pl::UnseenFile> parts = {pl::read_unseen(kCases + "part_setup.unseen.csv"),
                                       pl::read_unseen(kCases + "part_setup_again.unseen.csv")};
  expect_input_error([&] { pl::join_unseen(parts); },
                     "setup_rising.D.rise rise_constraint at 6.6667:6.6667 is also in");
}

TEST(UnseenJoin, WholeFileOrNoPartsFail) {
  expect_input_error([&] { pl::join_unseen({}); }, "no parts to join");
  std::vector<pl::UnseenFile> parts = {pl::read_unseen(kCases + "part_setup.unseen.csv"),
                                       pl::read_unseen(kCases + "good.unseen.csv")};
  expect_input_error([&] { pl::join_unseen(parts); }, "good.unseen.csv: is not a job part");
}

TEST(UnseenJoin, PartsOfDifferentCellsOrCriteriaFail) {
  pl::UnseenFile setup = pl::read_unseen(kCases + "part_setup.unseen.csv");
  pl::UnseenFile delay = pl::read_unseen(kCases + "part_delay.unseen.csv");
  delay.cell = "nokit_flop";
  expect_input_error([&] { pl::join_unseen({setup, delay}); }, "cell nokit_flop differs");
  delay = pl::read_unseen(kCases + "part_delay.unseen.csv");
  delay.criterion = "passfail";
  expect_input_error([&] { pl::join_unseen({setup, delay}); }, "criterion passfail differs");
}

// Bounds

TEST(UnseenGate, ConstraintBoundJustPastTwoPs) {
  for (const char* table : {"rise_constraint", "fall_constraint"}) {
    EXPECT_FALSE(pl::within_unseen_bound(table, 2.01, 100)) << table;
    EXPECT_TRUE(pl::within_unseen_bound(table, 1.99, 100)) << table;
    EXPECT_FALSE(pl::within_unseen_bound(table, -2.01, 100)) << table;
    EXPECT_TRUE(pl::within_unseen_bound(table, -1.99, 100)) << table;
  }
}

TEST(UnseenGate, DelayBoundJustPastFivePercentAbove40Ps) {
  for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    EXPECT_FALSE(pl::within_unseen_bound(table, 0.0501 * 60, 60)) << table;
    EXPECT_TRUE(pl::within_unseen_bound(table, 0.0499 * 60, 60)) << table;
    EXPECT_FALSE(pl::within_unseen_bound(table, -0.0501 * 60, 60)) << table;
    EXPECT_TRUE(pl::within_unseen_bound(table, -0.0499 * 60, 60)) << table;
  }
}

TEST(UnseenGate, DelayBoundJustPastTwoPsBelow40Ps) {
  for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    EXPECT_FALSE(pl::within_unseen_bound(table, 2.01, 30)) << table;
    EXPECT_TRUE(pl::within_unseen_bound(table, 1.99, 30)) << table;
    EXPECT_FALSE(pl::within_unseen_bound(table, -2.01, 30)) << table;
  }
}

TEST(UnseenGate, UnknownTableHasNoBound) {
  EXPECT_THROW(pl::within_unseen_bound("capacitance", 0, 1), std::invalid_argument);
  EXPECT_THROW(pl::unseen_agrees("capacitance", 1, 1), std::invalid_argument);
}

// Judgement

TEST(UnseenGate, WorstIsPickedWhicheverRowComesFirst) {
  pl::UnseenResult small = result("rise_constraint", 20, 20, 10, 11.0);
  pl::UnseenResult large = result("rise_constraint", 30, 30, 10, 8.5);
  for (const auto& rows : both_orders(small, large)) {
    pl::UnseenVerdict verdict = judge_one(results(rows), kSetupTable);
    EXPECT_TRUE(verdict.pass);
    EXPECT_EQ(verdict.points, 2u);
    EXPECT_DOUBLE_EQ(verdict.worst_error_ps, -1.5);
    EXPECT_DOUBLE_EQ(verdict.worst_index_1, 30);
    EXPECT_EQ(verdict.reason, "");
  }

  pl::UnseenResult over = result("rise_constraint", 213.3333333, 266.6666667, 10, 13.1);
  pl::UnseenResult less_over = result("rise_constraint", 30, 30, 10, 7.5);
  for (const auto& rows : both_orders(over, less_over)) {
    pl::UnseenVerdict verdict = judge_one(results(rows), kSetupTable);
    EXPECT_FALSE(verdict.pass);
    EXPECT_NEAR(verdict.worst_error_ps, 3.1, 1e-9);
    EXPECT_EQ(verdict.reason,
              "unseen points 3.10 ps over 2.00 ps at 213.33:266.67 (2 of 2 points out of bound)");
  }
}

TEST(UnseenGate, WorstIsRelativeToTheBoundOfItsPoint) {
  // 4 ps is 0.8 of the 5 ps bound at 100 ps; 1.8 ps is 0.9 of the 2 ps bound at 20 ps
  pl::UnseenResult slow = result("cell_rise", 80, 10, 96, 100);
  pl::UnseenResult fast = result("cell_rise", 10, 1, 18.2, 20);
  for (const auto& rows : both_orders(slow, fast)) {
    pl::UnseenVerdict verdict = judge_one(results(rows), kDelayTable);
    EXPECT_TRUE(verdict.pass);
    EXPECT_NEAR(verdict.worst_error_ps, 1.8, 1e-9);
    EXPECT_DOUBLE_EQ(verdict.worst_index_1, 10);
  }
}

TEST(UnseenGate, PointWithoutDirectValueMissesTheTable) {
  pl::UnseenResult measured = result("cell_rise", 80, 10, 96, 96.5);
  pl::UnseenResult failed = result("cell_rise", 10, 1, 18.2, 0);
  failed.direct.reset();
  failed.status = "error: no convergence";
  pl::UnseenVerdict verdict = judge_one(results({measured, failed}), kDelayTable);
  EXPECT_FALSE(verdict.pass);
  EXPECT_DOUBLE_EQ(verdict.worst_error_ps, 0.5);
  EXPECT_EQ(verdict.reason,
            "1 of 2 points without a direct value, first at 10:1 (error: no convergence)");
}

TEST(UnseenGate, VerdictsFollowTheExpectedTables) {
  pl::UnseenFile file = results(
      {result("cell_rise", 80, 10, 96, 96.5), result("rise_constraint", 20, 20, 10, 13)});
  std::vector<pl::UnseenVerdict> verdicts =
      pl::judge_unseen(file, kHashOne, {kDelayTable[0], kSetupTable[0]}, 1);
  ASSERT_EQ(verdicts.size(), 2u);
  EXPECT_EQ(verdicts[0].table, "cell_rise");
  EXPECT_TRUE(verdicts[0].pass);
  EXPECT_EQ(verdicts[1].table, "rise_constraint");
  EXPECT_FALSE(verdicts[1].pass);
}

TEST(UnseenGate, StaleResultsFail) {
  pl::UnseenFile file = pl::read_unseen(kCases + "good.unseen.csv");
  expect_input_error([&] { pl::judge_unseen(file, kHashTwo, kSetupTable, 2); },
                     "good.unseen.csv:1: stale: results judged ledger " + kHashOne +
                         ", ledger is now " + kHashTwo);
}

TEST(UnseenGate, TableWithMissingPointFails) {
  pl::UnseenFile file = pl::read_unseen(kCases + "between_midpoints.missing_point.csv");
  expect_input_error(
      [&] { pl::judge_unseen(file, file.ledger_sha256, kSetupTable, 8); },
      "between_midpoints.missing_point.csv: table setup_rising.D.rise rise_constraint has 7 unseen "
      "points, expected 8 (missing points)");
}

TEST(UnseenGate, ExpectedTableWithoutPointsFails) {
  pl::UnseenFile file = results({result("rise_constraint", 20, 20, 10, 11)});
  expect_input_error([&] { pl::judge_unseen(file, kHashOne, {kSetupTable[0], kDelayTable[0]}, 1); },
                     "table delay.CLK.QN cell_rise has 0 unseen points, expected 1");
}

TEST(UnseenGate, UnexpectedTableOrPartFails) {
  pl::UnseenFile file = results(
      {result("rise_constraint", 20, 20, 10, 11), result("cell_rise", 80, 10, 96, 96.5)});
  expect_input_error([&] { pl::judge_unseen(file, kHashOne, kSetupTable, 1); },
                     "holds table delay.CLK.QN cell_rise, which is not expected");

  pl::UnseenFile part = pl::read_unseen(kCases + "part_setup.unseen.csv");
  expect_input_error([&] { pl::judge_unseen(part, kHashOne, kSetupTable, 2); },
                     "part_setup.unseen.csv:1: is a job part of group setup_rising.D.rise");
}

// CI comparison

TEST(UnseenGate, CiAgreementJustPastHalfPsAndOnePercent) {
  for (const char* table : {"rise_constraint", "fall_constraint"}) {
    EXPECT_FALSE(pl::unseen_agrees(table, 10, 10.51)) << table;
    EXPECT_TRUE(pl::unseen_agrees(table, 10, 10.49)) << table;
    EXPECT_FALSE(pl::unseen_agrees(table, 10, 9.49)) << table;
    EXPECT_TRUE(pl::unseen_agrees(table, 10, 9.51)) << table;
  }
  for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    EXPECT_FALSE(pl::unseen_agrees(table, 50, 50.505)) << table;
    EXPECT_TRUE(pl::unseen_agrees(table, 50, 50.495)) << table;
    EXPECT_FALSE(pl::unseen_agrees(table, 50, 49.495)) << table;
    EXPECT_TRUE(pl::unseen_agrees(table, 50, 49.505)) << table;
  }
}

// Design review: the direct values come from f = 12 + 0.05 x1 - 0.03 x2 + 0.0001 x1 x2 + g(t),
// t the fraction through the index_1 interval, g = 6 t(1-t)(1-2t) on 10..40 and
// g = 40 t(1-t)(1-2t) + 27 t(1-t)(1-2t)^2 + 0.8 t(1-t) on 40..160. g vanishes at the table points
// and stays within 0.2 ps at the interval midpoints, but reaches 3.8 ps at the third points.
TEST(UnseenGate, ErrorBetweenMidpointsFailsTheGate) {
  const std::string ledger_path = kCases + "between_midpoints.ledger.csv";
  std::vector<pl::LedgerRow> ledger = pl::read_ledger(ledger_path);
  pl::UnseenTable table =
      pl::table_from_rows(ledger, "setup_rising.D.rise", "rise_constraint", ledger_path);
  const std::string hash = pl::sha256_file(ledger_path);

  // The committed file holds the planned points and their interpolation
  pl::UnseenFile thirds = pl::read_unseen(kCases + "between_midpoints.thirds.csv");
  std::vector<pl::UnseenResult> planned =
      pl::plan_unseen(table, pl::unseen_points(table.index_1, table.index_2));
  ASSERT_EQ(thirds.rows.size(), planned.size());
  for (std::size_t k = 0; k < planned.size(); ++k) {
    EXPECT_NEAR(thirds.rows[k].index_1, planned[k].index_1, 1e-8);
    EXPECT_NEAR(thirds.rows[k].index_2, planned[k].index_2, 1e-8);
    EXPECT_NEAR(thirds.rows[k].interpolated, planned[k].interpolated, 1e-4);
  }

  // Midpoints alone would pass
  pl::UnseenFile midpoints = pl::read_unseen(kCases + "between_midpoints.midpoints.csv");
  for (const pl::UnseenResult& row : midpoints.rows)
    EXPECT_NEAR(row.interpolated, pl::interpolate_unseen(table, row.index_1, row.index_2), 1e-4);
  std::vector<pl::UnseenVerdict> at_midpoints = pl::judge_unseen(midpoints, hash, kSetupTable, 4);
  ASSERT_EQ(at_midpoints.size(), 1u);
  EXPECT_TRUE(at_midpoints[0].pass);
  EXPECT_LT(std::fabs(at_midpoints[0].worst_error_ps), 0.5);

  std::vector<pl::UnseenVerdict> at_thirds = pl::judge_unseen(thirds, hash, kSetupTable, 8);
  ASSERT_EQ(at_thirds.size(), 1u);
  EXPECT_FALSE(at_thirds[0].pass);
  EXPECT_NEAR(at_thirds[0].worst_error_ps, 3.8074, 1e-9);
  EXPECT_DOUBLE_EQ(at_thirds[0].worst_index_1, 80);
  EXPECT_DOUBLE_EQ(at_thirds[0].worst_index_2, 20);
  EXPECT_EQ(at_thirds[0].reason,
            "unseen points 3.81 ps over 2.00 ps at 80:20 (4 of 8 points out of bound)");
}
