#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.h"
#include "ledger/ledger.h"
#include "test_support.h"

namespace fs = std::filesystem;

namespace {

using pl::expect_input_error;

const std::string kCases = std::string(PROJECT_ROOT) + "/tests/cases/ledger/";
const std::string kHeader =
    "group,pin,related_pin,timing_type,table,index_1,index_2,value,runs,cache_hits,status,step_divisor,"
    "reference,reference_origin,reference_coarse,reference_fine,reference_runs,reference_status,"
    "reference_nonmonotone,when,set_by";
// Ledgers written before side states
const std::string kSecondHeader =
    "group,pin,related_pin,timing_type,table,index_1,index_2,value,runs,cache_hits,status,step_divisor,"
    "reference,reference_origin,reference_coarse,reference_fine,reference_runs,reference_status,"
    "reference_nonmonotone";
const std::string kFirstHeader =
    "group,pin,related_pin,timing_type,table,index_1,index_2,value,runs,cache_hits,status,"
    "reference,reference_origin,reference_coarse,reference_fine,reference_runs,reference_status";
const std::string kReferenceHeader =
    "when,index_1,index_2,origin,coarse,fine,runs,cache_hits,passfail,pushout,pushout_nonmonotone,status";

// Ok reference figures for a constraint row of a joined ledger
const std::string kOkReference = ",12.2500,102.2500,5,1,25,ok,no";
const std::string kNoReference = ",,,,,,,";
// Delay, slew and capacitance rows: no step_divisor and no reference figures
const std::string kBareTail = "," + kNoReference;
// Empty when and set_by: a table without side states
const std::string kNoSide = ",,";

class LedgerTest : public pl::FolderTest {
 protected:
  std::string write_text(const std::string& name, const std::string& text) const {
    std::ofstream(file(name), std::ios::binary) << text;
    return file(name);
  }

  // A joined ledger of one row of a table without side states
  std::string write_row(const std::string& name, const std::string& line) const {
    return write_text(name, kHeader + "\n" + line + kNoSide + "\n");
  }
};

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

pl::LedgerRow row(const std::string& group, const std::string& table, double index_1,
                  double index_2, double value) {
  pl::LedgerRow entry;
  entry.group = group;
  entry.pin = "D";
  entry.related_pin = "CLK";
  entry.timing_type = group.substr(0, group.find('.'));
  entry.table = table;
  entry.index_1 = index_1;
  entry.index_2 = index_2;
  entry.has_value = true;
  entry.value = value;
  entry.runs = 10;
  entry.cache_hits = 0;
  entry.status = "ok";
  if (pl::is_constraint_table(table)) entry.step_divisor = 1;
  return entry;
}

pl::LedgerRow with_reference(pl::LedgerRow entry, double reference) {
  entry.reference_ps = reference;
  entry.reference_origin_ps = 102.25;
  entry.reference_coarse_ps = 5;
  entry.reference_fine_ps = 1;
  entry.reference_runs = 25;
  entry.reference_status = "ok";
  return entry;
}

pl::LedgerPart part(const std::string& group, const std::string& measure_hash = "aa01",
                    const std::string& cell_hash = "cc01") {
  pl::LedgerPart entry;
  entry.cell = "DFFHQNx1_ASAP7_75t_R";
  entry.criterion = "pushout";
  entry.group = group;
  entry.measure_hash = measure_hash;
  entry.cell_hash = cell_hash;
  std::string table = group.find(".rise") != std::string::npos ? "rise_constraint" : "fall_constraint";
  entry.rows.push_back(row(group, table, 20, 10, 5.5));
  entry.rows.push_back(row(group, table, 10, 10, 7.25));
  return entry;
}

pl::ReferenceEntry reference_entry(double index_1, double index_2, double passfail, double pushout,
                                   bool nonmonotone = false) {
  pl::ReferenceEntry entry;
  entry.index_1 = index_1;
  entry.index_2 = index_2;
  entry.origin_ps = 102.25;
  entry.coarse_ps = 5;
  entry.fine_ps = 1;
  entry.runs = 25;
  entry.cache_hits = 3;
  entry.passfail_ps = passfail;
  entry.pushout_ps = pushout;
  entry.pushout_nonmonotone = nonmonotone;
  entry.status = "ok";
  return entry;
}

// Pass-fail lies below push-out at (20, 10) and above it at (10, 10). Push-out passed again
// nearer the edge at (20, 10) only
pl::ReferencePart reference(const std::string& group, const std::string& measure_hash = "aa01",
                            const std::string& cell_hash = "cc01") {
  pl::ReferencePart entry;
  entry.cell = "DFFHQNx1_ASAP7_75t_R";
  entry.group = group;
  entry.measure_hash = measure_hash;
  entry.cell_hash = cell_hash;
  entry.path = "reference_" + group + ".csv";
  entry.entries.push_back(reference_entry(20, 10, 4.25, 6.25, true));
  entry.entries.push_back(reference_entry(10, 10, 7.25, 5.25, false));
  return entry;
}

const std::vector<std::string> kGroups = {"setup_rising.D.rise", "setup_rising.D.fall",
                                          "hold_rising.D.rise", "hold_rising.D.fall"};

std::vector<pl::LedgerPart> all_parts() {
  std::vector<pl::LedgerPart> parts;
  for (const std::string& group : kGroups) parts.push_back(part(group));
  return parts;
}

std::vector<pl::ReferencePart> all_references() {
  std::vector<pl::ReferencePart> references;
  for (const std::string& group : kGroups) references.push_back(reference(group));
  return references;
}

const pl::LedgerRow& find_row(const std::vector<pl::LedgerRow>& rows, const std::string& group,
                              double index_1, double index_2) {
  for (const auto& entry : rows)
    if (entry.group == group && entry.index_1 == index_1 && entry.index_2 == index_2) return entry;
  throw std::runtime_error("no row " + group);
}

}  // namespace

// Ledger reading

TEST(LedgerRead, ReadsGoodFile) {
  auto rows = pl::read_ledger(kCases + "good.csv");
  ASSERT_EQ(rows.size(), 5u);

  EXPECT_EQ(rows[0].group, "setup_rising.D.rise");
  EXPECT_FALSE(rows[0].has_value);
  EXPECT_EQ(rows[0].status, "unconverged: window too narrow");

  EXPECT_TRUE(rows[1].has_value);
  EXPECT_DOUBLE_EQ(rows[1].value, 12.3456);
  EXPECT_DOUBLE_EQ(rows[1].index_1, 5);
  EXPECT_DOUBLE_EQ(rows[1].index_2, 10);
  EXPECT_EQ(rows[1].runs, 14);
  EXPECT_EQ(rows[1].cache_hits, 2);

  EXPECT_DOUBLE_EQ(rows[2].index_2, 0.72);
  EXPECT_EQ(rows[3].related_pin, "");
  EXPECT_EQ(rows[3].table, "capacitance");
  EXPECT_EQ(rows[4].status, "error: ngspice stopped, no convergence");

  // Reference figures on constraint rows only
  ASSERT_TRUE(rows[1].reference_ps && rows[1].reference_origin_ps && rows[1].reference_coarse_ps &&
              rows[1].reference_fine_ps && rows[1].reference_runs);
  EXPECT_DOUBLE_EQ(*rows[1].reference_ps, 12.25);
  EXPECT_DOUBLE_EQ(*rows[1].reference_origin_ps, 102.25);
  EXPECT_DOUBLE_EQ(*rows[1].reference_coarse_ps, 5);
  EXPECT_DOUBLE_EQ(*rows[1].reference_fine_ps, 1);
  EXPECT_EQ(*rows[1].reference_runs, 25);
  EXPECT_EQ(rows[1].reference_status, "ok");
  EXPECT_EQ(rows[0].reference_ps, 9.25);
  EXPECT_EQ(rows[4].reference_runs, 24);
  for (int index : {2, 3}) {
    EXPECT_FALSE(rows[index].reference_ps || rows[index].reference_origin_ps ||
                 rows[index].reference_coarse_ps || rows[index].reference_fine_ps ||
                 rows[index].reference_runs);
    EXPECT_EQ(rows[index].reference_status, "");
  }
}

TEST(LedgerRead, MissingFileFails) {
  expect_input_error([] { pl::read_ledger(kCases + "absent.csv"); }, "absent.csv");
}

TEST(LedgerRead, WrongHeaderFails) {
  expect_input_error([] { pl::read_ledger(kCases + "wrong_header.csv"); }, "wrong_header.csv:1:");
}

TEST(LedgerRead, OldElevenColumnFileFails) {
  expect_input_error([] { pl::read_ledger(kCases + "old_header.csv"); }, "old_header.csv:1: wrong header");
}

TEST(LedgerRead, SixteenFieldsFails) {
  expect_input_error([] { pl::read_ledger(kCases + "sixteen_fields.csv"); },
                     "sixteen_fields.csv:3: 16 fields, expected 17");
}

TEST(LedgerRead, EighteenFieldsFails) {
  expect_input_error([] { pl::read_ledger(kCases + "eighteen_fields.csv"); },
                     "eighteen_fields.csv:3: 18 fields, expected 17");
}

TEST(LedgerRead, NonNumberFails) {
  expect_input_error([] { pl::read_ledger(kCases + "bad_number.csv"); },
                     "bad_number.csv:2: index_1 is not a number");
}

TEST(LedgerRead, UnknownStatusFails) {
  expect_input_error([] { pl::read_ledger(kCases + "unknown_status.csv"); },
                     "unknown_status.csv:2: unknown status 'done'");
}

TEST(LedgerRead, OkWithoutValueFails) {
  expect_input_error([] { pl::read_ledger(kCases + "ok_without_value.csv"); },
                     "ok_without_value.csv:2: status ok but no value");
}

TEST(LedgerRead, ValueWithErrorStatusFails) {
  expect_input_error([] { pl::read_ledger(kCases + "value_with_error.csv"); },
                     "value_with_error.csv:2: value given with status");
}

TEST_F(LedgerTest, EmptyFileFails) {
  std::string path = write_text("empty.csv", "");
  expect_input_error([&] { pl::read_ledger(path); }, "empty.csv");
}

TEST_F(LedgerTest, HeaderOnlyGivesNoRows) {
  std::string path = write_text("header.csv", kHeader + "\n");
  EXPECT_TRUE(pl::read_ledger(path).empty());
}

TEST_F(LedgerTest, NegativeCountFailsZeroPasses) {
  std::string base = "pins,D,,,capacitance,0,0,0.52,";
  EXPECT_NO_THROW(pl::read_ledger(write_row("zero.csv", base + "0,0,ok" + kBareTail)));
  expect_input_error([&] { pl::read_ledger(write_row("runs.csv", base + "-1,0,ok" + kBareTail)); },
                     "runs.csv:2:");
  expect_input_error([&] { pl::read_ledger(write_row("hits.csv", base + "0,-1,ok" + kBareTail)); },
                     "hits.csv:2:");
  expect_input_error([&] { pl::read_ledger(write_row("word.csv", base + "two,0,ok" + kBareTail)); },
                     "word.csv:2:");
}

TEST_F(LedgerTest, StatusWords) {
  std::string base = "pins,D,,,capacitance,0,0,,1,0,";
  EXPECT_NO_THROW(pl::read_ledger(write_row("a.csv", base + "error: stopped" + kBareTail)));
  EXPECT_NO_THROW(pl::read_ledger(write_row("b.csv", base + "unconverged: x" + kBareTail)));
  expect_input_error([&] { pl::read_ledger(write_row("c.csv", base + "error" + kBareTail)); },
                     "c.csv:2:");
  expect_input_error([&] { pl::read_ledger(write_row("d.csv", base + kBareTail)); },
                     "d.csv:2:");
}

TEST_F(LedgerTest, NonFiniteNumberFails) {
  std::string path = write_row("nan.csv", "pins,D,,,capacitance,0,0,nan,1,0,ok" + kBareTail);
  expect_input_error([&] { pl::read_ledger(path); }, "nan.csv:2:");
}

TEST_F(LedgerTest, UnterminatedQuoteFails) {
  std::string path =
      write_text("quote.csv", kHeader + "\npins,D,,,capacitance,0,0,,1,0,\"error: a, b\n");
  expect_input_error([&] { pl::read_ledger(path); }, "quote.csv:2:");
}

// Reference figures in a joined ledger

const std::string kConstraintRow =
    "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,5,10,12.3456,14,2,ok,1";
const std::string kDelayRow = "delay.CLK.QN,QN,CLK,rising_edge,cell_rise,5,0.72,40.1234,1,1,ok,";

TEST_F(LedgerTest, ConstraintRowWithoutReferenceFails) {
  EXPECT_NO_THROW(pl::read_ledger(write_row("good.csv", kConstraintRow + kOkReference)));
  expect_input_error([&] { pl::read_ledger(write_row("bare.csv", kConstraintRow + kNoReference)); },
                     "bare.csv:2: constraint row has no reference figures");

  // Figures without a status, and a fall_constraint row
  expect_input_error(
      [&] { pl::read_ledger(write_row("nostatus.csv", kConstraintRow + ",12.2500,102.2500,5,1,25,,")); },
      "nostatus.csv:2: constraint row has no reference figures");
  std::string fall = "setup_rising.D.fall,D,CLK,setup_rising,fall_constraint,5,10,12.3456,14,2,ok,1";
  expect_input_error([&] { pl::read_ledger(write_row("fall.csv", fall + kNoReference)); },
                     "fall.csv:2: constraint row has no reference figures");
}

TEST_F(LedgerTest, ReferenceFiguresOnOtherRowsFail) {
  const std::vector<std::string> rows = {
      kDelayRow,
      "delay.CLK.QN,QN,CLK,rising_edge,rise_transition,5,0.72,20.5000,1,1,ok,",
      "pins,D,,,capacitance,0,0,0.520000,1,0,ok,",
  };
  const std::vector<std::string> figures = {",12.2500,,,,,,", ",,102.2500,,,,,", ",,,5,,,,", ",,,,1,,,",
                                            ",,,,,25,,",      ",,,,,,ok,",        ",,,,,,,yes", ",,,,,,,no"};
  for (const std::string& line : rows) {
    EXPECT_NO_THROW(pl::read_ledger(write_row("good.csv", line + kNoReference)));
    for (const std::string& figure : figures)
      expect_input_error([&] { pl::read_ledger(write_row("bad.csv", line + figure)); },
                         "bad.csv:2: reference figures on a");
  }
}

TEST_F(LedgerTest, GarbledReferenceNumberFails) {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {",12.25ps,102.2500,5,1,25,ok,", "reference is not a number: '12.25ps'"},
      {",12.2500,x,5,1,25,ok,", "reference_origin is not a number: 'x'"},
      {",12.2500,102.2500,5ps,1,25,ok,", "reference_coarse is not a number: '5ps'"},
      {",12.2500,102.2500,5, 1,25,ok,", "reference_fine starts with white space"},
      {",12.2500,102.2500,5,1,2.5,ok,", "reference_runs is not a count: '2.5'"},
      {",12.2500,102.2500,5,1,-1,ok,", "reference_runs is not a count: '-1'"},
      {",inf,102.2500,5,1,25,ok,", "reference is not a number: 'inf'"},
  };
  for (const auto& [figures, message] : cases)
    expect_input_error([&] { pl::read_ledger(write_row("bad.csv", kConstraintRow + figures)); },
                       "bad.csv:2: " + message);
}

TEST_F(LedgerTest, ReferenceStatusWords) {
  auto read = [&](const std::string& figures) {
    return pl::read_ledger(write_row("ledger.csv", kConstraintRow + figures));
  };

  // Error with the sweep settings kept, or with nothing else
  auto kept = read(",,102.2500,5,1,110,error: at 3.0000 ps output ends the window between the rails,");
  EXPECT_FALSE(kept[0].reference_ps);
  EXPECT_EQ(kept[0].reference_runs, 110);
  EXPECT_EQ(kept[0].reference_status, "error: at 3.0000 ps output ends the window between the rails");
  EXPECT_NO_THROW(read(",,,,,,error: no baseline,"));

  expect_input_error([&] { read(",12.2500,102.2500,5,1,25,error: stopped,"); },
                     "ledger.csv:2: reference given with reference_status 'error: stopped'");
  for (const char* status : {"done", "error", "OK", " ok"})
    expect_input_error([&] { read(",12.2500,102.2500,5,1,25," + std::string(status) + ","); },
                       "ledger.csv:2: unknown reference_status '" + std::string(status) + "'");

  // Status ok needs every figure
  const std::vector<std::pair<std::string, std::string>> incomplete = {
      {",,102.2500,5,1,25,ok,", "reference"},
      {",12.2500,,5,1,25,ok,", "reference_origin"},
      {",12.2500,102.2500,,1,25,ok,", "reference_coarse"},
      {",12.2500,102.2500,5,,25,ok,", "reference_fine"},
      {",12.2500,102.2500,5,1,,ok,", "reference_runs"},
  };
  for (const auto& [figures, column] : incomplete)
    expect_input_error([&] { read(figures); }, "ledger.csv:2: reference_status ok but no " + column);
}

TEST_F(LedgerTest, ReferenceStepsMustBePositive) {
  auto read = [&](const std::string& figures) {
    return pl::read_ledger(write_row("ledger.csv", kConstraintRow + figures));
  };
  EXPECT_NO_THROW(read(",12.2500,102.2500,0.001,0.001,25,ok,"));
  expect_input_error([&] { read(",12.2500,102.2500,0,1,25,ok,"); }, "reference_coarse is not positive");
  expect_input_error([&] { read(",12.2500,102.2500,5,0,25,ok,"); }, "reference_fine is not positive");
  expect_input_error([&] { read(",12.2500,102.2500,5,-1,25,ok,"); }, "reference_fine is not positive");
}

// Ledger writing

TEST_F(LedgerTest, WriteSortsAndRoundTrips) {
  auto rows = pl::read_ledger(kCases + "good.csv");
  pl::write_ledger(file("out.csv"), rows);
  auto again = pl::read_ledger(file("out.csv"));
  ASSERT_EQ(again.size(), rows.size());

  // group, then table, then index_1, then index_2
  std::vector<std::string> order;
  for (const auto& entry : again)
    order.push_back(entry.group + " " + entry.table + " " + std::to_string(entry.index_1) + " " +
                    std::to_string(entry.index_2));
  EXPECT_EQ(order, (std::vector<std::string>{
                       "delay.CLK.QN cell_rise 5.000000 0.720000",
                       "pins capacitance 0.000000 0.000000",
                       "setup_rising.D.rise rise_constraint 5.000000 10.000000",
                       "setup_rising.D.rise rise_constraint 5.000000 20.000000",
                       "setup_rising.D.rise rise_constraint 10.000000 10.000000",
                   }));
  EXPECT_EQ(again[4].status, "error: ngspice stopped, no convergence");
  EXPECT_DOUBLE_EQ(again[2].value, 12.3456);

  // The same rows in another order give the same file
  std::vector<pl::LedgerRow> reversed(rows.rbegin(), rows.rend());
  pl::write_ledger(file("reversed.csv"), reversed);
  EXPECT_EQ(read_text(file("out.csv")), read_text(file("reversed.csv")));
}

TEST_F(LedgerTest, WriteFormatsNumbers) {
  pl::LedgerRow entry = with_reference(row("setup_rising.D.rise", "rise_constraint", 5, 2.5, 12.345678),
                                       11.123456);
  entry.reference_origin_ps = 102.123456;
  entry.reference_coarse_ps = 2.5;
  entry.reference_fine_ps = 0.5;
  entry.reference_nonmonotone = "yes";
  pl::LedgerRow empty = row("setup_rising.D.rise", "rise_constraint", 40, 80, 0);
  empty.has_value = false;
  empty.step_divisor = 4;
  empty.status = "unconverged: no pass\nafter 20 runs";
  empty.reference_origin_ps = 496;
  empty.reference_runs = 110;
  empty.reference_status = "error: at 3 ps, output ends\nbetween the rails";
  pl::LedgerRow capacitance = row("pins", "capacitance", 0, 0, 0.52123456);
  pl::write_ledger(file("out.csv"), {entry, empty, capacitance});
  EXPECT_EQ(read_text(file("out.csv")),
            kHeader + "\n" + "pins,D,CLK,pins,capacitance,0,0,0.521235,10,0,ok,,,,,,,,,,\n" +
                "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,5,2.5,12.3457,10,0,ok,1,"
                "11.1235,102.1235,2.5,0.5,25,ok,yes,,\n"
                "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,40,80,,10,0,"
                "unconverged: no pass after 20 runs,4,,496.0000,,,110,"
                "\"error: at 3 ps, output ends between the rails\",,,\n");
}

TEST_F(LedgerTest, WriteRejectsOkWithoutValue) {
  pl::LedgerRow entry = row("pins", "capacitance", 0, 0, 0);
  entry.has_value = false;
  EXPECT_THROW(pl::write_ledger(file("out.csv"), {entry}), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("out.csv")));
}

TEST_F(LedgerTest, RoundTripKeepsReferences) {
  pl::LedgerRow measured = with_reference(row("setup_rising.D.rise", "rise_constraint", 5, 10, 12.5), 11.25);
  pl::LedgerRow failed = row("setup_rising.D.rise", "rise_constraint", 320, 320, 0);
  failed.has_value = false;
  failed.status = "error: stopped";
  failed.reference_origin_ps = 496;
  failed.reference_runs = 3;
  failed.reference_status = "error: no output edge, baseline";
  pl::LedgerRow delay = row("delay.CLK.QN", "cell_rise", 5, 0.72, 40.125);
  pl::write_ledger(file("out.csv"), {measured, failed, delay});

  auto read = pl::read_ledger(file("out.csv"));
  ASSERT_EQ(read.size(), 3u);
  const pl::LedgerRow& ok = find_row(read, "setup_rising.D.rise", 5, 10);
  EXPECT_EQ(ok.reference_ps, 11.25);
  EXPECT_EQ(ok.reference_origin_ps, 102.25);
  EXPECT_EQ(ok.reference_coarse_ps, 5);
  EXPECT_EQ(ok.reference_fine_ps, 1);
  EXPECT_EQ(ok.reference_runs, 25);
  EXPECT_EQ(ok.reference_status, "ok");
  EXPECT_EQ(ok.step_divisor, 1);
  const pl::LedgerRow& error = find_row(read, "setup_rising.D.rise", 320, 320);
  EXPECT_FALSE(error.reference_ps);
  EXPECT_EQ(error.reference_origin_ps, 496);
  EXPECT_FALSE(error.reference_coarse_ps);
  EXPECT_FALSE(error.reference_fine_ps);
  EXPECT_EQ(error.reference_runs, 3);
  EXPECT_EQ(error.reference_status, "error: no output edge, baseline");
  const pl::LedgerRow& other = find_row(read, "delay.CLK.QN", 5, 0.72);
  EXPECT_FALSE(other.reference_ps || other.reference_origin_ps || other.reference_runs);
  EXPECT_EQ(other.reference_status, "");
  EXPECT_FALSE(other.step_divisor);

  pl::write_ledger(file("again.csv"), read);
  EXPECT_EQ(read_text(file("out.csv")), read_text(file("again.csv")));
}

TEST_F(LedgerTest, WriteRejectsMisplacedReferences) {
  pl::LedgerRow bare = row("setup_rising.D.rise", "rise_constraint", 5, 10, 12.5);
  EXPECT_THROW(pl::write_ledger(file("bare.csv"), {bare}), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("bare.csv")));

  pl::LedgerRow delay = with_reference(row("delay.CLK.QN", "cell_rise", 5, 0.72, 40.125), 1);
  EXPECT_THROW(pl::write_ledger(file("delay.csv"), {delay}), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("delay.csv")));

  pl::LedgerPart written = part("setup_rising.D.rise");
  written.rows[0].reference_status = "ok";
  EXPECT_THROW(pl::write_ledger_part(file("part.csv"), written), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("part.csv")));
}

// Ledger parts

TEST(LedgerPartRead, ReadsCaseFile) {
  auto read = pl::read_ledger_part(kCases + "part_setup_rise.csv");
  EXPECT_EQ(read.cell, "DFFHQNx1_ASAP7_75t_R");
  EXPECT_EQ(read.criterion, "pushout");
  EXPECT_EQ(read.group, "setup_rising.D.rise");
  EXPECT_EQ(read.measure_hash, "5d1e07a9");
  EXPECT_EQ(read.cell_hash, "c3b2a190");
  EXPECT_EQ(read.rows.size(), 2u);
  EXPECT_EQ(read.path, kCases + "part_setup_rise.csv");
  for (const auto& entry : read.rows) EXPECT_EQ(entry.step_divisor, 1);
}

TEST(LedgerPartRead, RowOfOtherGroupFails) {
  expect_input_error([] { pl::read_ledger_part(kCases + "part_wrong_group.csv"); },
                     "part_wrong_group.csv:4:");
}

TEST(LedgerPartRead, MissingPartLineFails) {
  expect_input_error([] { pl::read_ledger_part(kCases + "part_without_part_line.csv"); },
                     "part_without_part_line.csv:1:");
}

TEST(LedgerPartRead, MissingFileFails) {
  expect_input_error([] { pl::read_ledger_part(kCases + "absent.csv"); }, "absent.csv");
}

TEST_F(LedgerTest, GarbledPartLineFails) {
  const std::string good =
      "# part cell=C criterion=pushout10 group=pins measure_hash=ab cell_hash=cd";
  EXPECT_NO_THROW(pl::read_ledger_part(write_text("good.csv", good + "\n" + kHeader + "\n")));
  for (const std::string& line : {
           std::string("# part cell=C criterion=pushout10 group=pins measure_hash=ab"),
           std::string("# part cell=C criterion=pushout10 group=pins measure_hash=AB cell_hash=cd"),
           std::string("# part cell=C criterion=pushout10 group=pins measure_hash= cell_hash=cd"),
           good + " extra=1",
           good + " cell=D",
       })
    expect_input_error([&] { pl::read_ledger_part(write_text("bad.csv", line + "\n" + kHeader + "\n")); },
                       "bad.csv:1:");
}

TEST_F(LedgerTest, PartRoundTrip) {
  pl::LedgerPart written = part("hold_rising.D.fall", "0123abcd", "4567ef89");
  pl::write_ledger_part(file("part.csv"), written);
  auto read = pl::read_ledger_part(file("part.csv"));
  EXPECT_EQ(read.cell, written.cell);
  EXPECT_EQ(read.criterion, written.criterion);
  EXPECT_EQ(read.group, written.group);
  EXPECT_EQ(read.measure_hash, written.measure_hash);
  EXPECT_EQ(read.cell_hash, written.cell_hash);
  ASSERT_EQ(read.rows.size(), 2u);
  EXPECT_DOUBLE_EQ(read.rows[0].index_1, 10);
  EXPECT_DOUBLE_EQ(read.rows[0].value, 7.25);
  EXPECT_EQ(read.rows[0].step_divisor, 1);
}

TEST_F(LedgerTest, PartWriteRejectsRowOfOtherGroup) {
  pl::LedgerPart written = part("hold_rising.D.fall");
  written.rows.push_back(row("setup_rising.D.fall", "fall_constraint", 5, 5, 1));
  EXPECT_THROW(pl::write_ledger_part(file("part.csv"), written), std::runtime_error);
}

TEST(LedgerPartRead, ReferenceFiguresFail) {
  expect_input_error([] { pl::read_ledger_part(kCases + "part_with_reference.csv"); },
                     "part_with_reference.csv:4: reference figures in a ledger part");
}

TEST_F(LedgerTest, PartWithAnyReferenceFigureFails) {
  const std::string head =
      "# part cell=C criterion=pushout group=setup_rising.D.rise measure_hash=ab cell_hash=cd\n" + kHeader +
      "\n" + kConstraintRow;
  EXPECT_NO_THROW(pl::read_ledger_part(write_text("good.csv", head + kNoReference + kNoSide + "\n")));
  for (const std::string& figure :
       std::vector<std::string>{",12.2500,,,,,,", ",,102.2500,,,,,", ",,,5,,,,", ",,,,1,,,", ",,,,,25,,",
                                ",,,,,,ok,", ",,,,,,,yes", ",,,,,,,no", kOkReference})
    expect_input_error(
        [&] { pl::read_ledger_part(write_text("bad.csv", head + figure + kNoSide + "\n")); },
        "bad.csv:3: reference figures in a ledger part");
}

// Reference parts

TEST(ReferencePartRead, ReadsCaseFile) {
  auto read = pl::read_reference_part(kCases + "reference_setup_rise.csv");
  EXPECT_EQ(read.cell, "DFFHQNx1_ASAP7_75t_R");
  EXPECT_EQ(read.group, "setup_rising.D.rise");
  EXPECT_EQ(read.measure_hash, "5d1e07a9");
  EXPECT_EQ(read.cell_hash, "c3b2a190");
  EXPECT_EQ(read.path, kCases + "reference_setup_rise.csv");
  ASSERT_EQ(read.entries.size(), 3u);

  const pl::ReferenceEntry& ok = read.entries[0];
  EXPECT_EQ(ok.index_1, 5);
  EXPECT_EQ(ok.index_2, 10);
  EXPECT_EQ(ok.origin_ps, 102.25);
  EXPECT_EQ(ok.coarse_ps, 5);
  EXPECT_EQ(ok.fine_ps, 1);
  EXPECT_EQ(ok.runs, 25);
  EXPECT_EQ(ok.cache_hits, 1);
  EXPECT_EQ(ok.passfail_ps, 10.25);
  EXPECT_EQ(ok.pushout_ps, 12.25);
  EXPECT_EQ(ok.pushout_nonmonotone, false);
  EXPECT_EQ(ok.status, "ok");
  EXPECT_EQ(read.entries[1].pushout_nonmonotone, true);

  const pl::ReferenceEntry& error = read.entries[2];
  EXPECT_EQ(error.index_1, 320);
  EXPECT_EQ(error.origin_ps, 496);
  EXPECT_EQ(error.runs, 110);
  EXPECT_FALSE(error.passfail_ps);
  EXPECT_FALSE(error.pushout_ps);
  EXPECT_FALSE(error.pushout_nonmonotone);
  EXPECT_EQ(error.status, "error: at 3.0000 ps output ends the window between the rails");
}

TEST(ReferencePartRead, MissingFileFails) {
  expect_input_error([] { pl::read_reference_part(kCases + "absent_reference.csv"); },
                     "absent_reference.csv: reference part not found");
}

TEST(ReferencePartRead, DuplicateEntryFails) {
  expect_input_error([] { pl::read_reference_part(kCases + "reference_duplicate.csv"); },
                     "reference_duplicate.csv:5: entry setup_rising.D.rise (5, 10) is also on line 3");
}

TEST_F(LedgerTest, ReferencePartRoundTrip) {
  pl::ReferencePart written = reference("hold_rising.D.fall", "0123abcd", "4567ef89");
  pl::ReferenceEntry error;
  error.index_1 = 320;
  error.index_2 = 5;
  error.runs = 2;
  error.cache_hits = 1;
  error.status = "error: no baseline,\nno output edge";
  written.entries.push_back(error);
  pl::write_reference_part(file("reference.csv"), written);
  EXPECT_EQ(read_text(file("reference.csv")),
            "# reference cell=DFFHQNx1_ASAP7_75t_R group=hold_rising.D.fall measure_hash=0123abcd "
            "cell_hash=4567ef89\n" +
                kReferenceHeader + "\n" +
                ",10,10,102.2500,5,1,25,3,7.2500,5.2500,no,ok\n"
                ",20,10,102.2500,5,1,25,3,4.2500,6.2500,yes,ok\n"
                ",320,5,,,,2,1,,,,\"error: no baseline, no output edge\"\n");

  auto read = pl::read_reference_part(file("reference.csv"));
  EXPECT_EQ(read.cell, written.cell);
  EXPECT_EQ(read.group, written.group);
  EXPECT_EQ(read.measure_hash, written.measure_hash);
  EXPECT_EQ(read.cell_hash, written.cell_hash);
  EXPECT_EQ(read.path, file("reference.csv"));
  ASSERT_EQ(read.entries.size(), 3u);
  EXPECT_EQ(read.entries[1].index_1, 20);
  EXPECT_EQ(read.entries[1].passfail_ps, 4.25);
  EXPECT_EQ(read.entries[1].pushout_ps, 6.25);
  EXPECT_EQ(read.entries[1].cache_hits, 3);
  EXPECT_EQ(read.entries[0].pushout_nonmonotone, false);
  EXPECT_EQ(read.entries[1].pushout_nonmonotone, true);
  EXPECT_FALSE(read.entries[2].pushout_nonmonotone);
  EXPECT_FALSE(read.entries[2].origin_ps);
  EXPECT_EQ(read.entries[2].status, "error: no baseline, no output edge");

  pl::write_reference_part(file("again.csv"), read);
  EXPECT_EQ(read_text(file("reference.csv")), read_text(file("again.csv")));
}

TEST_F(LedgerTest, GarbledReferenceLineFails) {
  const std::string good = "# reference cell=C group=setup_rising.D.rise measure_hash=ab cell_hash=cd";
  EXPECT_NO_THROW(pl::read_reference_part(write_text("good.csv", good + "\n" + kReferenceHeader + "\n")));
  for (const std::string& line : {
           std::string("# reference cell=C group=setup_rising.D.rise measure_hash=ab"),
           std::string("# reference cell=C group=setup_rising.D.rise measure_hash=AB cell_hash=cd"),
           std::string("# reference cell=C group=setup_rising.D.rise measure_hash=ab cell_hash=c-d"),
           std::string("# reference cell= group=setup_rising.D.rise measure_hash=ab cell_hash=cd"),
           std::string("# part cell=C group=setup_rising.D.rise measure_hash=ab cell_hash=cd"),
           good + " criterion=pushout",
           good + " group=hold_rising.D.rise",
           good + " stray",
       })
    expect_input_error(
        [&] { pl::read_reference_part(write_text("bad.csv", line + "\n" + kReferenceHeader + "\n")); },
        "bad.csv:1:");

  expect_input_error([&] { pl::read_reference_part(write_text("empty.csv", "")); }, "empty.csv:1:");
  expect_input_error([&] { pl::read_reference_part(write_text("alone.csv", good + "\n")); },
                     "alone.csv:2: missing header line");
  expect_input_error([&] { pl::read_reference_part(write_text("ledger.csv", good + "\n" + kHeader + "\n")); },
                     "ledger.csv:2: wrong header");
}

TEST_F(LedgerTest, GarbledReferenceEntryFails) {
  const std::string head =
      "# reference cell=C group=setup_rising.D.rise measure_hash=ab cell_hash=cd\n" + kReferenceHeader + "\n";
  for (const char* line : {",5,5,102.2500,5,1,25,1,5.2500,8.2500,no,ok", ",5,5,,,,3,0,,,,error: no baseline",
                           ",5,5,102.2500,5,1,3,0,,,,error: no baseline",
                           "!SE & SI,5,5,102.2500,5,1,25,1,5.2500,8.2500,no,ok"})
    EXPECT_NO_THROW(pl::read_reference_part(write_text("good.csv", head + line + "\n"))) << line;

  const std::vector<std::pair<std::string, std::string>> cases = {
      {",5ps,5,102.2500,5,1,25,1,5.2500,8.2500,no,ok", "index_1 is not a number"},
      {",5,,102.2500,5,1,25,1,5.2500,8.2500,no,ok", "index_2 is empty"},
      {",5,5,x,5,1,25,1,5.2500,8.2500,no,ok", "origin is not a number: 'x'"},
      {",5,5,102.2500,5ps,1,25,1,5.2500,8.2500,no,ok", "coarse is not a number: '5ps'"},
      {",5,5,102.2500,5,1ps,25,1,5.2500,8.2500,no,ok", "fine is not a number: '1ps'"},
      {",5,5,102.2500,5,1,-1,1,5.2500,8.2500,no,ok", "runs is not a count: '-1'"},
      {",5,5,102.2500,5,1,25,1.5,5.2500,8.2500,no,ok", "cache_hits is not a count: '1.5'"},
      {",5,5,102.2500,5,1,25,1,5.25ps,8.2500,no,ok", "passfail is not a number: '5.25ps'"},
      {",5,5,102.2500,5,1,25,1,5.2500,nan,no,ok", "pushout is not a number: 'nan'"},
      {",5,5,102.2500,0,1,25,1,5.2500,8.2500,no,ok", "coarse is not positive"},
      {",5,5,102.2500,5,0,25,1,5.2500,8.2500,no,ok", "fine is not positive"},
      {",5,5,102.2500,5,1,25,1,5.2500,8.2500,no", "11 fields, expected 12"},
      {",5,5,102.2500,5,1,25,1,5.2500,8.2500,no,ok,", "13 fields, expected 12"},
      {",,5,102.2500,5,1,25,1,5.2500,8.2500,no,ok", "index_1 is empty"},
      {",5,5,,5,1,25,1,5.2500,8.2500,no,ok", "status ok but no origin"},
      {",5,5,102.2500,,1,25,1,5.2500,8.2500,no,ok", "status ok but no coarse"},
      {",5,5,102.2500,5,,25,1,5.2500,8.2500,no,ok", "status ok but no fine"},
      {",5,5,102.2500,5,1,25,1,,8.2500,no,ok", "status ok but no passfail"},
      {",5,5,102.2500,5,1,25,1,5.2500,,no,ok", "status ok but no pushout"},
      {",5,5,102.2500,5,1,25,1,5.2500,,,error: late", "passfail given with status 'error: late'"},
      {",5,5,102.2500,5,1,25,1,,8.2500,,error: late", "pushout given with status 'error: late'"},
      {",5,5,102.2500,5,1,25,1,5.2500,8.2500,no,done", "unknown status 'done'"},
      {",5,5,102.2500,5,1,25,1,,,,", "unknown status ''"},
      {",5,5,102.2500,5,1,25,1,,,,unconverged: x", "unknown status 'unconverged: x'"},
  };
  for (const auto& [line, message] : cases)
    expect_input_error([&] { pl::read_reference_part(write_text("bad.csv", head + line + "\n")); },
                       "bad.csv:3: " + message);
}

TEST_F(LedgerTest, ReferencePartWriteRejectsBadEntry) {
  pl::ReferencePart written = reference("setup_rising.D.rise");
  written.entries[1].pushout_ps.reset();
  EXPECT_THROW(pl::write_reference_part(file("a.csv"), written), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("a.csv")));

  written = reference("setup_rising.D.rise");
  written.entries.push_back(written.entries[0]);
  EXPECT_THROW(pl::write_reference_part(file("b.csv"), written), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("b.csv")));

  written = reference("setup_rising.D.rise", "AA01");
  EXPECT_THROW(pl::write_reference_part(file("c.csv"), written), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("c.csv")));
}

// Joining parts

TEST(LedgerJoin, JoinsAllGroupsSorted) {
  auto rows = pl::join_ledger_parts(all_parts(), kGroups, all_references());
  ASSERT_EQ(rows.size(), 8u);
  EXPECT_EQ(rows[0].group, "hold_rising.D.fall");
  EXPECT_DOUBLE_EQ(rows[0].index_1, 10);
  EXPECT_DOUBLE_EQ(rows[1].index_1, 20);
  EXPECT_EQ(rows[7].group, "setup_rising.D.rise");
  EXPECT_DOUBLE_EQ(rows[7].index_1, 20);
}

TEST(LedgerJoin, JoinsPartsReadFromFiles) {
  auto read = pl::read_ledger_part(kCases + "part_setup_rise.csv");
  auto read_reference = pl::read_reference_part(kCases + "reference_setup_rise.csv");
  pl::LedgerPart other = part("setup_rising.D.fall", read.measure_hash, read.cell_hash);
  pl::ReferencePart other_reference = reference("setup_rising.D.fall", read.measure_hash, read.cell_hash);
  auto rows = pl::join_ledger_parts({read, other}, {"setup_rising.D.rise", "setup_rising.D.fall"},
                                    {read_reference, other_reference});
  ASSERT_EQ(rows.size(), 4u);
  const pl::LedgerRow& joined = find_row(rows, "setup_rising.D.rise", 5, 20);
  ASSERT_TRUE(joined.reference_ps);
  EXPECT_DOUBLE_EQ(*joined.reference_ps, 11.25);
  EXPECT_EQ(joined.reference_runs, 24);
  EXPECT_EQ(joined.reference_nonmonotone, "yes");
  EXPECT_EQ(find_row(rows, "setup_rising.D.rise", 5, 10).reference_nonmonotone, "no");
}

TEST(LedgerJoin, MissingGroupFails) {
  auto parts = all_parts();
  parts.erase(parts.begin() + 2);
  expect_input_error([&] { pl::join_ledger_parts(parts, kGroups, all_references()); }, "hold_rising.D.rise");
}

TEST(LedgerJoin, DuplicateGroupFails) {
  auto parts = all_parts();
  parts.push_back(part("setup_rising.D.fall"));
  parts.back().rows.clear();
  expect_input_error([&] { pl::join_ledger_parts(parts, kGroups, all_references()); }, "setup_rising.D.fall");
}

TEST(LedgerJoin, UnexpectedGroupFails) {
  auto parts = all_parts();
  parts.push_back(part("setup_falling.D.rise"));
  expect_input_error([&] { pl::join_ledger_parts(parts, kGroups, all_references()); }, "setup_falling.D.rise");
}

TEST(LedgerJoin, OtherCellFails) {
  auto parts = all_parts();
  parts[1].cell = "DFFHQNx2_ASAP7_75t_R";
  expect_input_error([&] { pl::join_ledger_parts(parts, kGroups, all_references()); }, "DFFHQNx2_ASAP7_75t_R");
}

TEST(LedgerJoin, OtherCriterionFails) {
  auto parts = all_parts();
  parts[3].criterion = "pushout20";
  expect_input_error([&] { pl::join_ledger_parts(parts, kGroups, all_references()); }, "pushout20");
}

TEST(LedgerJoin, MeasureHashDiffersInBothOrders) {
  std::vector<pl::LedgerPart> one = {part("setup_rising.D.rise", "aa01"),
                                     part("setup_rising.D.fall", "aa02")};
  std::vector<pl::LedgerPart> other = {one[1], one[0]};
  std::vector<std::string> groups = {"setup_rising.D.rise", "setup_rising.D.fall"};
  for (const auto& parts : {one, other}) {
    expect_input_error([&] { pl::join_ledger_parts(parts, groups, all_references()); }, "aa01");
    expect_input_error([&] { pl::join_ledger_parts(parts, groups, all_references()); }, "aa02");
  }
}

TEST(LedgerJoin, CellHashDiffersInBothOrders) {
  std::vector<pl::LedgerPart> one = {part("setup_rising.D.rise", "aa01", "cc01"),
                                     part("setup_rising.D.fall", "aa01", "cc02")};
  std::vector<pl::LedgerPart> other = {one[1], one[0]};
  std::vector<std::string> groups = {"setup_rising.D.rise", "setup_rising.D.fall"};
  for (const auto& parts : {one, other}) {
    expect_input_error([&] { pl::join_ledger_parts(parts, groups, all_references()); }, "cc01");
    expect_input_error([&] { pl::join_ledger_parts(parts, groups, all_references()); }, "cc02");
  }
}

TEST(LedgerJoin, OutdatedPartNamedAgainstMajority) {
  // The odd part first, then last
  for (int position : {0, 3}) {
    auto parts = all_parts();
    parts[position].measure_hash = "bb99";
    std::string odd = parts[position].group;
    try {
      pl::join_ledger_parts(parts, kGroups, all_references());
      FAIL() << "outdated part at " << position << " was accepted";
    } catch (const pl::InputError& error) {
      std::string message = error.what();
      std::string outdated = message.substr(message.find("outdated"));
      EXPECT_NE(outdated.find(odd), std::string::npos) << message;
      EXPECT_NE(outdated.find("bb99"), std::string::npos) << message;
      for (const auto& other : parts) {
        if (other.group == odd) continue;
        EXPECT_EQ(outdated.find(other.group), std::string::npos) << message;
      }
    }
  }
}

TEST(LedgerJoin, DuplicateRowAcrossPartsFails) {
  auto parts = all_parts();
  pl::LedgerRow copy = parts[0].rows[0];
  copy.group = parts[1].group;
  parts[1].rows.push_back(copy);
  auto references = all_references();
  references[1].entries.push_back(reference_entry(20, 20, 3.25, 4.25));
  expect_input_error([&] { pl::join_ledger_parts(parts, kGroups, references); }, "setup_rising.D.rise");

  // Another index_2 is a different entry
  parts[1].rows.back().index_2 = 20;
  EXPECT_NO_THROW(pl::join_ledger_parts(parts, kGroups, references));
}

// Joining reference figures

TEST(LedgerJoin, TakesReferenceOfTheCriterion) {
  for (const char* criterion : {"pushout", "passfail"}) {
    auto parts = all_parts();
    for (auto& entry : parts) entry.criterion = criterion;
    auto rows = pl::join_ledger_parts(parts, kGroups, all_references());
    ASSERT_EQ(rows.size(), 8u);
    bool pushout = criterion == std::string("pushout");
    for (const std::string& group : kGroups) {
      const pl::LedgerRow& below = find_row(rows, group, 20, 10);
      const pl::LedgerRow& above = find_row(rows, group, 10, 10);
      EXPECT_EQ(below.reference_ps, pushout ? 6.25 : 4.25) << criterion << " " << group;
      EXPECT_EQ(above.reference_ps, pushout ? 5.25 : 7.25) << criterion << " " << group;
      EXPECT_EQ(below.reference_origin_ps, 102.25);
      EXPECT_EQ(below.reference_coarse_ps, 5);
      EXPECT_EQ(below.reference_fine_ps, 1);
      EXPECT_EQ(below.reference_runs, 25);
      EXPECT_EQ(below.reference_status, "ok");
      EXPECT_EQ(below.runs, 10);
    }
  }
}

TEST_F(LedgerTest, JoinCopiesErrorEntry) {
  auto references = all_references();
  pl::ReferenceEntry& failed = references[0].entries[1];
  failed.passfail_ps.reset();
  failed.pushout_ps.reset();
  failed.pushout_nonmonotone.reset();
  failed.coarse_ps.reset();
  failed.runs = 7;
  failed.status = "error: at 3.0000 ps output ends the window between the rails";
  auto rows = pl::join_ledger_parts(all_parts(), kGroups, references);

  const pl::LedgerRow& joined = find_row(rows, "setup_rising.D.rise", 10, 10);
  EXPECT_FALSE(joined.reference_ps);
  EXPECT_EQ(joined.reference_origin_ps, 102.25);
  EXPECT_FALSE(joined.reference_coarse_ps);
  EXPECT_EQ(joined.reference_runs, 7);
  EXPECT_EQ(joined.reference_status, failed.status);
  EXPECT_EQ(joined.reference_nonmonotone, "");

  pl::write_ledger(file("ledger.csv"), rows);
  EXPECT_EQ(pl::read_ledger(file("ledger.csv")).size(), 8u);
}

TEST(LedgerJoin, OtherRowsKeepEmptyReferences) {
  auto parts = all_parts();
  pl::LedgerPart delay = part("delay.CLK.QN");
  delay.rows = {row("delay.CLK.QN", "cell_rise", 5, 0.72, 40.125)};
  pl::LedgerPart pins = part("pins");
  pins.rows = {row("pins", "capacitance", 0, 0, 0.52)};
  parts.push_back(delay);
  parts.push_back(pins);
  std::vector<std::string> groups = kGroups;
  groups.push_back("delay.CLK.QN");
  groups.push_back("pins");

  auto rows = pl::join_ledger_parts(parts, groups, all_references());
  ASSERT_EQ(rows.size(), 10u);
  for (const auto& entry : rows) {
    if (pl::is_constraint_table(entry.table)) {
      EXPECT_EQ(entry.reference_status, "ok");
      continue;
    }
    EXPECT_FALSE(entry.reference_ps || entry.reference_origin_ps || entry.reference_coarse_ps ||
                 entry.reference_fine_ps || entry.reference_runs)
        << entry.group;
    EXPECT_EQ(entry.reference_status, "") << entry.group;
    EXPECT_EQ(entry.reference_nonmonotone, "") << entry.group;
    EXPECT_FALSE(entry.step_divisor) << entry.group;
  }
}

TEST(LedgerJoin, MissingReferenceEntryFails) {
  auto references = all_references();
  references[0].entries.pop_back();
  expect_input_error([&] { pl::join_ledger_parts(all_parts(), kGroups, references); },
                     "no reference entry for setup_rising.D.rise (10, 10)");

  // A whole reference part missing
  references = all_references();
  references.pop_back();
  expect_input_error([&] { pl::join_ledger_parts(all_parts(), kGroups, references); },
                     "no reference entry for hold_rising.D.fall (20, 10)");

  // Another entry of the same group does not stand in
  references = all_references();
  references[0].entries[1].index_2 = 20;
  expect_input_error([&] { pl::join_ledger_parts(all_parts(), kGroups, references); },
                     "no reference entry for setup_rising.D.rise (10, 10)");
}

TEST(LedgerJoin, ExtraReferenceEntryIsAllowed) {
  auto references = all_references();
  references[2].entries.push_back(reference_entry(40, 80, 1.25, 2.25));
  EXPECT_EQ(pl::join_ledger_parts(all_parts(), kGroups, references).size(), 8u);
}

TEST(LedgerJoin, DuplicateReferenceEntryFailsInBothOrders) {
  pl::ReferencePart extra = reference("setup_rising.D.rise");
  extra.path = "extra.csv";
  extra.entries = {reference_entry(20, 10, 4.25, 6.25)};
  for (bool extra_first : {true, false}) {
    auto references = all_references();
    references.insert(extra_first ? references.begin() : references.end(), extra);
    std::string message =
        pl::input_error_of([&] { pl::join_ledger_parts(all_parts(), kGroups, references); });
    EXPECT_NE(message.find("setup_rising.D.rise (20, 10)"), std::string::npos) << message;
    EXPECT_NE(message.find("extra.csv"), std::string::npos) << message;
    EXPECT_NE(message.find("reference_setup_rising.D.rise.csv"), std::string::npos) << message;
  }
}

TEST(LedgerJoin, OutdatedReferencePartFails) {
  auto references = all_references();
  references[2].measure_hash = "aa02";
  std::string message = pl::input_error_of([&] { pl::join_ledger_parts(all_parts(), kGroups, references); });
  EXPECT_NE(message.find("reference_hold_rising.D.rise.csv"), std::string::npos) << message;
  EXPECT_NE(message.find("aa02"), std::string::npos) << message;
  EXPECT_NE(message.find("outdated"), std::string::npos) << message;

  references = all_references();
  references[3].cell_hash = "cc02";
  message = pl::input_error_of([&] { pl::join_ledger_parts(all_parts(), kGroups, references); });
  EXPECT_NE(message.find("reference_hold_rising.D.fall.csv"), std::string::npos) << message;
  EXPECT_NE(message.find("cc02"), std::string::npos) << message;
  EXPECT_NE(message.find("outdated"), std::string::npos) << message;
}

TEST(LedgerJoin, ReferencePartOfOtherCellFails) {
  auto references = all_references();
  references[1].cell = "DFFHQNx2_ASAP7_75t_R";
  std::string message = pl::input_error_of([&] { pl::join_ledger_parts(all_parts(), kGroups, references); });
  EXPECT_NE(message.find("reference_setup_rising.D.fall.csv"), std::string::npos) << message;
  EXPECT_NE(message.find("DFFHQNx2_ASAP7_75t_R"), std::string::npos) << message;
}

TEST(LedgerJoin, BadReferenceEntryFails) {
  auto references = all_references();
  references[1].entries[0].pushout_ps.reset();
  expect_input_error([&] { pl::join_ledger_parts(all_parts(), kGroups, references); },
                     "status ok but no pushout");
}

TEST(LedgerJoin, PartRowWithReferenceFiguresFails) {
  auto parts = all_parts();
  parts[2].rows[1] = with_reference(parts[2].rows[1], 3.25);
  expect_input_error([&] { pl::join_ledger_parts(parts, kGroups, all_references()); },
                     "has reference figures, which a ledger part never holds");
}

TEST(LedgerJoin, CriterionWithoutReferenceFails) {
  auto parts = all_parts();
  for (auto& entry : parts) entry.criterion = "pushout10";
  expect_input_error([&] { pl::join_ledger_parts(parts, kGroups, all_references()); },
                     "criterion pushout10 is neither passfail nor pushout");
}

// First format

TEST_F(LedgerTest, FirstFormatIsReadAtTheFullStep) {
  std::string text = read_text(kCases + "good.csv");
  ASSERT_EQ(text.substr(0, text.find('\n')), kFirstHeader);
  auto rows = pl::read_ledger(kCases + "good.csv");
  ASSERT_EQ(rows.size(), 5u);

  // Constraint rows with ok, unconverged and error status alike
  for (const auto& entry : rows) {
    if (pl::is_constraint_table(entry.table))
      EXPECT_EQ(entry.step_divisor, 1) << entry.status;
    else
      EXPECT_FALSE(entry.step_divisor) << entry.table;
    EXPECT_EQ(entry.reference_nonmonotone, "") << entry.table;
  }

  // Written back in the current format
  pl::write_ledger(file("out.csv"), rows);
  std::string written = read_text(file("out.csv"));
  EXPECT_EQ(written.substr(0, written.find('\n')), kHeader);
  for (const std::string& line : {
           std::string("delay.CLK.QN,QN,CLK,rising_edge,cell_rise,5,0.72,40.1234,1,1,ok,,,,,,,,,,"),
           std::string("pins,D,,,capacitance,0,0,0.520000,1,0,ok,,,,,,,,,,"),
           std::string("setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,5,10,12.3456,14,2,ok,1,"
                       "12.2500,102.2500,5,1,25,ok,,,"),
           std::string("setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,5,20,,9,0,"
                       "unconverged: window too narrow,1,9.2500,102.2500,5,1,22,ok,,,"),
           std::string("setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,10,10,,3,0,"
                       "\"error: ngspice stopped, no convergence\",1,11.2500,102.2500,5,1,24,ok,,,"),
       })
    EXPECT_NE(written.find("\n" + line + "\n"), std::string::npos) << line << "\n" << written;

  auto again = pl::read_ledger(file("out.csv"));
  ASSERT_EQ(again.size(), rows.size());
  for (const auto& entry : again)
    EXPECT_EQ(entry.step_divisor, pl::is_constraint_table(entry.table) ? std::optional<int>(1) : std::nullopt);
}

TEST_F(LedgerTest, FieldCountFollowsTheHeader) {
  std::string current = kConstraintRow + kOkReference + kNoSide;
  std::string second = kConstraintRow + kOkReference;
  std::string first = "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,5,10,12.3456,14,2,ok,"
                      "12.2500,102.2500,5,1,25,ok";
  EXPECT_NO_THROW(pl::read_ledger(write_text("current.csv", kHeader + "\n" + current + "\n")));
  EXPECT_NO_THROW(pl::read_ledger(write_text("second.csv", kSecondHeader + "\n" + second + "\n")));
  EXPECT_NO_THROW(pl::read_ledger(write_text("first.csv", kFirstHeader + "\n" + first + "\n")));
  expect_input_error([&] { pl::read_ledger(write_text("a.csv", kHeader + "\n" + first + "\n")); },
                     "a.csv:2: 17 fields, expected 21");
  expect_input_error([&] { pl::read_ledger(write_text("b.csv", kFirstHeader + "\n" + second + "\n")); },
                     "b.csv:2: 19 fields, expected 17");
  expect_input_error([&] { pl::read_ledger(write_text("c.csv", kHeader + "\n" + current + ",\n")); },
                     "c.csv:2: 22 fields, expected 21");
  expect_input_error([&] { pl::read_ledger(write_text("d.csv", kHeader + "\n" + second + ",\n")); },
                     "d.csv:2: 20 fields, expected 21");
  expect_input_error([&] { pl::read_ledger(write_text("e.csv", kHeader + "\n" + second + "\n")); },
                     "e.csv:2: 19 fields, expected 21");
  expect_input_error([&] { pl::read_ledger(write_text("f.csv", kSecondHeader + "\n" + current + "\n")); },
                     "f.csv:2: 21 fields, expected 19");
  expect_input_error([&] { pl::read_ledger(write_text("g.csv", kSecondHeader + "\n" + second + ",\n")); },
                     "g.csv:2: 20 fields, expected 19");
  std::string short_row = second.substr(0, second.rfind(','));
  expect_input_error([&] { pl::read_ledger(write_text("h.csv", kSecondHeader + "\n" + short_row + "\n")); },
                     "h.csv:2: 18 fields, expected 19");
}

TEST_F(LedgerTest, ReadsCurrentFormatCaseFile) {
  auto rows = pl::read_ledger(kCases + "cliff_and_step.csv");
  ASSERT_EQ(rows.size(), 6u);

  const pl::LedgerRow& cliff = find_row(rows, "setup_rising.D.fall", 5, 10);
  EXPECT_EQ(cliff.status, "cliff");
  ASSERT_TRUE(cliff.has_value);
  EXPECT_DOUBLE_EQ(cliff.value, 9.5);
  EXPECT_EQ(cliff.step_divisor, 2);
  EXPECT_EQ(cliff.reference_ps, 9.25);
  EXPECT_EQ(cliff.reference_nonmonotone, "yes");

  const pl::LedgerRow& ok = find_row(rows, "setup_rising.D.rise", 5, 10);
  EXPECT_EQ(ok.step_divisor, 1);
  EXPECT_EQ(ok.reference_nonmonotone, "no");
  const pl::LedgerRow& unproven = find_row(rows, "setup_rising.D.rise", 5, 20);
  EXPECT_FALSE(unproven.has_value);
  EXPECT_EQ(unproven.step_divisor, 4);
  EXPECT_EQ(unproven.reference_nonmonotone, "");
  const pl::LedgerRow& finer = find_row(rows, "setup_rising.D.rise", 10, 10);
  EXPECT_EQ(finer.step_divisor, 4);
  EXPECT_EQ(finer.reference_nonmonotone, "");
  for (const auto& entry : rows) {
    if (pl::is_constraint_table(entry.table)) continue;
    EXPECT_FALSE(entry.step_divisor) << entry.group;
    EXPECT_EQ(entry.reference_nonmonotone, "") << entry.group;
  }

  pl::write_ledger(file("out.csv"), rows);
  EXPECT_EQ(read_text(file("out.csv")), read_text(kCases + "cliff_and_step.csv"));
}

TEST_F(LedgerTest, SecondFormatReadsWithoutSideStates) {
  std::string text = read_text(kCases + "cliff_and_step_second.csv");
  ASSERT_EQ(text.substr(0, text.find('\n')), kSecondHeader);
  auto rows = pl::read_ledger(kCases + "cliff_and_step_second.csv");
  auto current = pl::read_ledger(kCases + "cliff_and_step.csv");
  ASSERT_EQ(rows.size(), 6u);
  ASSERT_EQ(current.size(), rows.size());
  for (std::size_t i = 0; i < rows.size(); ++i) {
    EXPECT_EQ(rows[i].when, "") << i;
    EXPECT_EQ(rows[i].set_by, "") << i;
    EXPECT_FALSE(rows[i].derived()) << i;
    EXPECT_EQ(rows[i].value, current[i].value) << i;
    EXPECT_EQ(rows[i].status, current[i].status) << i;
    EXPECT_EQ(rows[i].reference_nonmonotone, current[i].reference_nonmonotone) << i;
  }

  // Written back in the current format
  pl::write_ledger(file("out.csv"), rows);
  EXPECT_EQ(read_text(file("out.csv")), read_text(kCases + "cliff_and_step.csv"));
}

// Side states

TEST_F(LedgerTest, SideStateCaseFileReads) {
  auto rows = pl::read_ledger(kCases + "side_states.csv");
  ASSERT_EQ(rows.size(), 6u);

  std::vector<std::string> order;
  for (const auto& entry : rows)
    order.push_back("[" + entry.when + "|" + entry.set_by + "] " + std::to_string(entry.index_2));
  EXPECT_EQ(order, (std::vector<std::string>{
                       "[|!SE & SI] 5.000000", "[|!SE & !SI] 10.000000",
                       "[!SE & !SI|] 5.000000", "[!SE & !SI|] 10.000000",
                       "[!SE & SI|] 5.000000", "[!SE & SI|] 10.000000"}));
  EXPECT_TRUE(rows[0].derived());
  EXPECT_TRUE(rows[1].derived());
  EXPECT_EQ(rows[1].status, "cliff");
  EXPECT_EQ(rows[1].step_divisor, 2);
  EXPECT_EQ(rows[1].reference_runs, 26);
  EXPECT_EQ(rows[1].runs, 0);
  for (std::size_t i = 2; i < rows.size(); ++i) {
    EXPECT_FALSE(rows[i].derived()) << i;
    EXPECT_GT(rows[i].runs, 0) << i;
  }

  pl::write_ledger(file("out.csv"), rows);
  EXPECT_EQ(read_text(file("out.csv")), read_text(kCases + "side_states.csv"));
}

TEST_F(LedgerTest, SetByOnAConditionedRowFails) {
  const std::string measured = kConstraintRow + kOkReference;
  auto read = [&](const std::string& side) {
    return pl::read_ledger(write_text("ledger.csv", kHeader + "\n" + measured + side + "\n"));
  };
  EXPECT_EQ(read(",!SE & SI,").at(0).when, "!SE & SI");
  expect_input_error([&] { read(",!SE & SI,!SE & SI"); },
                     "ledger.csv:2: a row with set_by is unconditioned and has no when");

  pl::LedgerRow both = with_reference(row("setup_rising.D.rise", "rise_constraint", 5, 10, 12.5), 12.25);
  both.when = "!SE & SI";
  both.set_by = "!SE & !SI";
  EXPECT_THROW(pl::write_ledger(file("out.csv"), {both}), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("out.csv")));
}

TEST_F(LedgerTest, DerivedRowCostsNoRun) {
  auto read = [&](const std::string& counts) {
    return pl::read_ledger(write_text(
        "ledger.csv", kHeader + "\nsetup_rising.D.rise,D,CLK,setup_rising,rise_constraint,5,10,12.3456," + counts +
                          ",ok,1" + kOkReference + ",,!SE & SI\n"));
  };
  EXPECT_TRUE(read("0,0").at(0).derived());
  expect_input_error([&] { read("1,0"); }, "ledger.csv:2: an unconditioned row costs no run");
  expect_input_error([&] { read("0,1"); }, "ledger.csv:2: an unconditioned row costs no run");

  pl::LedgerRow derived = with_reference(row("setup_rising.D.rise", "rise_constraint", 5, 10, 12.5), 12.25);
  derived.set_by = "!SE & SI";
  derived.runs = 0;
  EXPECT_NO_THROW(pl::write_ledger(file("good.csv"), {derived}));
  derived.runs = 2;
  EXPECT_THROW(pl::write_ledger(file("out.csv"), {derived}), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("out.csv")));
}

TEST_F(LedgerTest, PartHoldsMeasuredSideStatesOnly) {
  const std::string head =
      "# part cell=C criterion=pushout group=setup_rising.D.rise measure_hash=ab cell_hash=cd\n" + kHeader + "\n";
  auto rows = pl::read_ledger_part(write_text("good.csv", head + kConstraintRow + kNoReference + ",!SE & SI,\n")).rows;
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows[0].when, "!SE & SI");
  expect_input_error(
      [&] { pl::read_ledger_part(write_text("bad.csv", head + kConstraintRow + kNoReference + ",,!SE & SI\n")); },
      "bad.csv:3: set_by in a ledger part");

  pl::LedgerPart written = part("setup_rising.D.rise");
  written.rows[0].set_by = "!SE & SI";
  written.rows[0].runs = 0;
  written.rows[0].cache_hits = 0;
  EXPECT_THROW(pl::write_ledger_part(file("part.csv"), written), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("part.csv")));
}

TEST_F(LedgerTest, LineBreakInWhenOrSetByFailsOnWrite) {
  pl::LedgerRow measured = with_reference(row("setup_rising.D.rise", "rise_constraint", 5, 10, 12.5), 12.25);
  measured.when = "!SE &\nSI";
  EXPECT_THROW(pl::write_ledger(file("a.csv"), {measured}), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("a.csv")));
  pl::LedgerRow derived = with_reference(row("setup_rising.D.rise", "rise_constraint", 5, 10, 12.5), 12.25);
  derived.set_by = "!SE &\rSI";
  derived.runs = 0;
  EXPECT_THROW(pl::write_ledger(file("b.csv"), {derived}), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("b.csv")));

  pl::ReferencePart reference_part = reference("setup_rising.D.rise");
  reference_part.entries[0].when = "!SE &\nSI";
  EXPECT_THROW(pl::write_reference_part(file("c.csv"), reference_part), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("c.csv")));
}

TEST_F(LedgerTest, ReferencePartKeepsSideStatesApart) {
  pl::ReferencePart written = reference("setup_rising.D.rise");
  written.entries[0].when = "!SE & SI";
  written.entries[1].when = "!SE & SI";
  pl::ReferenceEntry other = reference_entry(20, 10, 3.25, 5.25);
  other.when = "!SE & !SI";
  written.entries.push_back(other);
  pl::write_reference_part(file("reference.csv"), written);
  std::string text = read_text(file("reference.csv"));
  EXPECT_NE(text.find("\n" + kReferenceHeader + "\n!SE & !SI,20,10,102.2500,5,1,25,3,3.2500,5.2500,no,ok\n"
                      "!SE & SI,10,10,"),
            std::string::npos)
      << text;

  auto read = pl::read_reference_part(file("reference.csv"));
  ASSERT_EQ(read.entries.size(), 3u);
  EXPECT_EQ(read.entries[0].when, "!SE & !SI");
  EXPECT_EQ(read.entries[0].passfail_ps, 3.25);
  EXPECT_EQ(read.entries[2].when, "!SE & SI");
  EXPECT_EQ(read.entries[2].passfail_ps, 4.25);

  // The same point in one side state twice
  const std::string head =
      "# reference cell=C group=setup_rising.D.rise measure_hash=ab cell_hash=cd\n" + kReferenceHeader + "\n";
  const std::string tail = ",5,5,102.2500,5,1,25,1,5.2500,8.2500,no,ok\n";
  EXPECT_NO_THROW(pl::read_reference_part(write_text("good.csv", head + "!SE & SI" + tail + "!SE & !SI" + tail)));
  expect_input_error(
      [&] {
        pl::read_reference_part(
            write_text("bad.csv", head + "!SE & SI" + tail + "!SE & !SI" + tail + "!SE & SI" + tail));
      },
      "bad.csv:5: entry setup_rising.D.rise (5, 5) when \"!SE & SI\" is also on line 3");
  written.entries.push_back(other);
  EXPECT_THROW(pl::write_reference_part(file("twice.csv"), written), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("twice.csv")));
}

// Two side states measured at the same points, each with its own reference figures
TEST(LedgerJoin, TakesReferenceOfTheSideState) {
  const std::vector<std::string> groups = {"setup_rising.D.rise"};
  pl::LedgerPart measured = part("setup_rising.D.rise");
  measured.rows.clear();
  pl::ReferencePart sweeps = reference("setup_rising.D.rise");
  sweeps.entries.clear();
  const std::vector<std::pair<std::string, double>> states = {{"!SE & SI", 4.25}, {"!SE & !SI", 6.75}};
  for (const auto& [when, passfail] : states) {
    pl::LedgerRow entry = row("setup_rising.D.rise", "rise_constraint", 10, 10, passfail + 1);
    entry.when = when;
    measured.rows.push_back(entry);
    pl::ReferenceEntry sweep = reference_entry(10, 10, passfail, passfail + 2, when == "!SE & !SI");
    sweep.when = when;
    sweeps.entries.push_back(sweep);
  }
  for (const char* criterion : {"passfail", "pushout"}) {
    measured.criterion = criterion;
    auto rows = pl::join_ledger_parts({measured}, groups, {sweeps});
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].when, "!SE & !SI");
    EXPECT_EQ(rows[1].when, "!SE & SI");
    bool pushout = criterion == std::string("pushout");
    EXPECT_EQ(rows[0].reference_ps, pushout ? 8.75 : 6.75) << criterion;
    EXPECT_EQ(rows[1].reference_ps, pushout ? 6.25 : 4.25) << criterion;
    EXPECT_EQ(rows[0].reference_nonmonotone, pushout ? "yes" : "") << criterion;
    EXPECT_EQ(rows[1].reference_nonmonotone, pushout ? "no" : "") << criterion;
  }

  // A side state without its sweep, and an entry of no side state where only side states were swept
  pl::ReferencePart partial = sweeps;
  partial.entries.pop_back();
  expect_input_error([&] { pl::join_ledger_parts({measured}, groups, {partial}); },
                     "no reference entry for setup_rising.D.rise (10, 10) when \"!SE & !SI\"");
  pl::LedgerPart plain = measured;
  plain.rows[1].when.clear();
  expect_input_error([&] { pl::join_ledger_parts({plain}, groups, {sweeps}); },
                     "no reference entry for setup_rising.D.rise (10, 10)");

  // One side state's entry twice
  pl::LedgerPart twice = measured;
  twice.rows[1].when = "!SE & SI";
  expect_input_error([&] { pl::join_ledger_parts({twice}, groups, {sweeps}); },
                     "(10, 10) when \"!SE & SI\" is also in");
}

// Cliff status

TEST_F(LedgerTest, CliffRowCarriesItsValue) {
  const std::string cliff = "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,5,10,12.3456,14,2,cliff,1";
  std::string path = write_row("cliff.csv", cliff + kOkReference);
  auto rows = pl::read_ledger(path);
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows[0].status, "cliff");
  ASSERT_TRUE(rows[0].has_value);
  EXPECT_DOUBLE_EQ(rows[0].value, 12.3456);
  pl::write_ledger(file("again.csv"), rows);
  EXPECT_EQ(read_text(file("again.csv")), read_text(path));

  // In a ledger part too
  const std::string head =
      "# part cell=C criterion=pushout group=setup_rising.D.rise measure_hash=ab cell_hash=cd\n" + kHeader + "\n";
  auto part_rows = pl::read_ledger_part(write_text("part.csv", head + cliff + kNoReference + kNoSide + "\n")).rows;
  ASSERT_EQ(part_rows.size(), 1u);
  EXPECT_EQ(part_rows[0].status, "cliff");
  EXPECT_TRUE(part_rows[0].has_value);
}

TEST_F(LedgerTest, CliffRowWithoutValueOrOffConstraintFails) {
  expect_input_error(
      [&] {
        pl::read_ledger(write_row(
            "bare.csv", "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,5,10,,14,2,cliff,1" + kOkReference));
      },
      "bare.csv:2: status cliff but no value");
  for (const std::string& line : {
           std::string("delay.CLK.QN,QN,CLK,rising_edge,cell_rise,5,0.72,40.1234,1,1,cliff,"),
           std::string("delay.CLK.QN,QN,CLK,rising_edge,rise_transition,5,0.72,20.5000,1,1,cliff,"),
           std::string("pins,D,,,capacitance,0,0,0.520000,1,0,cliff,"),
       })
    expect_input_error([&] { pl::read_ledger(write_row("delay.csv", line + kNoReference)); },
                       "delay.csv:2: status cliff on a");
  for (const char* status : {"cliffs", "Cliff", "cliff:"})
    expect_input_error(
        [&] {
          pl::read_ledger(write_row("word.csv", "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,5,10,"
                                                "12.3456,14,2," + std::string(status) + ",1" + kOkReference));
        },
        "word.csv:2: unknown status '" + std::string(status) + "'");

  // The writer refuses the same rows
  pl::LedgerRow bare = with_reference(row("setup_rising.D.rise", "rise_constraint", 5, 10, 0), 1);
  bare.has_value = false;
  bare.status = "cliff";
  EXPECT_THROW(pl::write_ledger(file("bare_out.csv"), {bare}), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("bare_out.csv")));
  pl::LedgerRow delay = row("delay.CLK.QN", "cell_rise", 5, 0.72, 40.125);
  delay.status = "cliff";
  EXPECT_THROW(pl::write_ledger(file("delay_out.csv"), {delay}), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("delay_out.csv")));
}

// Step divisor

TEST_F(LedgerTest, StepDivisorOnConstraintRowsOnly) {
  const std::string constraint = "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,5,10,12.3456,14,2,ok,";
  for (int divisor : {1, 2, 4}) {
    auto rows = pl::read_ledger(write_row("good.csv", constraint + std::to_string(divisor) + kOkReference));
    EXPECT_EQ(rows.at(0).step_divisor, divisor);
  }

  expect_input_error([&] { pl::read_ledger(write_row("missing.csv", constraint + kOkReference)); },
                     "missing.csv:2: constraint row has no step_divisor");
  const std::string unconverged =
      "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,5,10,,14,2,unconverged: x,";
  expect_input_error([&] { pl::read_ledger(write_row("unconverged.csv", unconverged + kOkReference)); },
                     "unconverged.csv:2: constraint row has no step_divisor");
  const std::vector<std::pair<std::string, std::string>> bad = {
      {"3", "step_divisor 3 is not 1, 2 or 4"},    {"0", "step_divisor 0 is not 1, 2 or 4"},
      {"6", "step_divisor 6 is not 1, 2 or 4"},    {"8", "step_divisor 8 is not 1, 2 or 4"},
      {"-2", "step_divisor is not a count: '-2'"},
      {"2.0", "step_divisor is not a count: '2.0'"}, {"x", "step_divisor is not a count: 'x'"},
  };
  for (const auto& [divisor, message] : bad)
    expect_input_error([&] { pl::read_ledger(write_row("bad.csv", constraint + divisor + kOkReference)); },
                       "bad.csv:2: " + message);

  for (const std::string& line : {
           std::string("delay.CLK.QN,QN,CLK,rising_edge,cell_rise,5,0.72,40.1234,1,1,ok,1"),
           std::string("delay.CLK.QN,QN,CLK,rising_edge,fall_transition,5,0.72,20.5000,1,1,ok,1"),
           std::string("pins,D,,,capacitance,0,0,0.520000,1,0,ok,1"),
       })
    expect_input_error([&] { pl::read_ledger(write_row("other.csv", line + kNoReference)); },
                       "other.csv:2: step_divisor on a");

  // A ledger part needs it as well
  const std::string head =
      "# part cell=C criterion=pushout group=setup_rising.D.rise measure_hash=ab cell_hash=cd\n" + kHeader + "\n";
  expect_input_error(
      [&] { pl::read_ledger_part(write_text("part.csv", head + constraint + kNoReference + kNoSide + "\n")); },
                     "part.csv:3: constraint row has no step_divisor");

  // The writer refuses the same rows
  pl::LedgerRow without = with_reference(row("setup_rising.D.rise", "rise_constraint", 5, 10, 12.5), 12.25);
  without.step_divisor.reset();
  pl::LedgerRow three = with_reference(row("setup_rising.D.rise", "rise_constraint", 5, 10, 12.5), 12.25);
  three.step_divisor = 3;
  pl::LedgerRow delay = row("delay.CLK.QN", "cell_rise", 5, 0.72, 40.125);
  delay.step_divisor = 1;
  for (const auto& entry : {without, three, delay}) {
    EXPECT_THROW(pl::write_ledger(file("out.csv"), {entry}), std::runtime_error);
    EXPECT_FALSE(fs::exists(file("out.csv")));
  }
}

// Non-monotone push-out in a joined ledger

TEST_F(LedgerTest, ReferenceNonmonotoneWords) {
  auto path = [&](const std::string& figures) { return write_row("ledger.csv", kConstraintRow + figures); };
  for (const char* word : {"yes", "no", ""}) {
    std::string written = path(",12.2500,102.2500,5,1,25,ok," + std::string(word));
    auto rows = pl::read_ledger(written);
    EXPECT_EQ(rows.at(0).reference_nonmonotone, word);
    pl::write_ledger(file("again.csv"), rows);
    EXPECT_EQ(read_text(file("again.csv")), read_text(written)) << word;
  }

  for (const char* word : {"maybe", "y", "Yes"})
    expect_input_error([&] { pl::read_ledger(path(",12.2500,102.2500,5,1,25,ok," + std::string(word))); },
                       "ledger.csv:2: reference_nonmonotone is '" + std::string(word) + "', expected yes, no or empty");
  for (const char* word : {"yes", "no"})
    expect_input_error([&] { pl::read_ledger(path(",,102.2500,5,1,110,error: stopped," + std::string(word))); },
                       "ledger.csv:2: reference_nonmonotone given with reference_status 'error: stopped'");

  pl::LedgerRow failed = row("setup_rising.D.rise", "rise_constraint", 5, 10, 12.5);
  failed.reference_runs = 3;
  failed.reference_status = "error: stopped";
  failed.reference_nonmonotone = "no";
  EXPECT_THROW(pl::write_ledger(file("out.csv"), {failed}), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("out.csv")));
}

// Non-monotone push-out in a reference part

TEST_F(LedgerTest, ReferencePartNonmonotoneFlag) {
  const std::string head =
      "# reference cell=C group=setup_rising.D.rise measure_hash=ab cell_hash=cd\n" + kReferenceHeader + "\n";
  std::string path = write_text("good.csv", head +
                                                ",5,5,102.2500,5,1,25,1,5.2500,8.2500,yes,ok\n"
                                                ",5,10,102.2500,5,1,25,1,5.2500,8.2500,no,ok\n"
                                                ",5,20,,,,3,0,,,,error: no baseline\n");
  auto read = pl::read_reference_part(path);
  ASSERT_EQ(read.entries.size(), 3u);
  EXPECT_EQ(read.entries[0].pushout_nonmonotone, true);
  EXPECT_EQ(read.entries[1].pushout_nonmonotone, false);
  EXPECT_FALSE(read.entries[2].pushout_nonmonotone);
  pl::write_reference_part(file("again.csv"), read);
  EXPECT_EQ(read_text(file("again.csv")), read_text(path));

  const std::vector<std::pair<std::string, std::string>> cases = {
      {",5,5,102.2500,5,1,25,1,5.2500,8.2500,,ok", "status ok but no pushout_nonmonotone"},
      {",5,5,,,,3,0,,,no,error: no baseline", "pushout_nonmonotone given with status 'error: no baseline'"},
      {",5,5,,,,3,0,,,yes,error: no baseline", "pushout_nonmonotone given with status 'error: no baseline'"},
      {",5,5,102.2500,5,1,25,1,5.2500,8.2500,y,ok", "pushout_nonmonotone is 'y', expected yes, no or empty"},
      {",5,5,102.2500,5,1,25,1,5.2500,8.2500,YES,ok", "pushout_nonmonotone is 'YES', expected yes, no or empty"},
      {",5,5,102.2500,5,1,25,1,5.2500,8.2500,1,ok", "pushout_nonmonotone is '1', expected yes, no or empty"},
  };
  for (const auto& [line, message] : cases)
    expect_input_error([&] { pl::read_reference_part(write_text("bad.csv", head + line + "\n")); },
                       "bad.csv:3: " + message);

  // The writer and the join refuse the same entries
  pl::ReferencePart unflagged = reference("setup_rising.D.rise");
  unflagged.entries[1].pushout_nonmonotone.reset();
  EXPECT_THROW(pl::write_reference_part(file("a.csv"), unflagged), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("a.csv")));
  pl::ReferencePart flagged_error = reference("setup_rising.D.rise");
  flagged_error.entries[0].passfail_ps.reset();
  flagged_error.entries[0].pushout_ps.reset();
  flagged_error.entries[0].status = "error: no baseline";
  EXPECT_THROW(pl::write_reference_part(file("b.csv"), flagged_error), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("b.csv")));

  auto references = all_references();
  references[2].entries[0].pushout_nonmonotone.reset();
  expect_input_error([&] { pl::join_ledger_parts(all_parts(), kGroups, references); },
                     "status ok but no pushout_nonmonotone");
}

TEST_F(LedgerTest, JoinTakesNonmonotoneOnPushOutRowsOnly) {
  // The flags differ between the two entries of a group and from one group to the next, and
  // each assignment is also tried the other way round
  for (bool flag : {true, false}) {
    auto references = all_references();
    for (std::size_t k = 0; k < references.size(); ++k) {
      bool first = (k % 2 == 0) == flag;
      references[k].entries[0].pushout_nonmonotone = first;   // (20, 10)
      references[k].entries[1].pushout_nonmonotone = !first;  // (10, 10)
    }

    for (const char* criterion : {"pushout", "passfail"}) {
      auto parts = all_parts();
      for (auto& entry : parts) entry.criterion = criterion;
      auto rows = pl::join_ledger_parts(parts, kGroups, references);
      pl::write_ledger(file("ledger.csv"), rows);
      auto read = pl::read_ledger(file("ledger.csv"));

      bool pushout = criterion == std::string("pushout");
      for (std::size_t k = 0; k < kGroups.size(); ++k) {
        bool first = (k % 2 == 0) == flag;
        std::string below = pushout ? (first ? "yes" : "no") : "";
        std::string above = pushout ? (first ? "no" : "yes") : "";
        for (const auto* joined : {&rows, &read}) {
          EXPECT_EQ(find_row(*joined, kGroups[k], 20, 10).reference_nonmonotone, below)
              << criterion << " " << kGroups[k] << " flag " << flag;
          EXPECT_EQ(find_row(*joined, kGroups[k], 10, 10).reference_nonmonotone, above)
              << criterion << " " << kGroups[k] << " flag " << flag;
        }
      }
    }
  }
}
