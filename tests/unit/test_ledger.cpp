#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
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
    "group,pin,related_pin,timing_type,table,index_1,index_2,value,runs,cache_hits,status";

class LedgerTest : public pl::FolderTest {
 protected:
  std::string write_text(const std::string& name, const std::string& text) const {
    std::ofstream(file(name), std::ios::binary) << text;
    return file(name);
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
  return entry;
}

pl::LedgerPart part(const std::string& group, const std::string& measure_hash = "aa01",
                    const std::string& cell_hash = "cc01") {
  pl::LedgerPart entry;
  entry.cell = "DFFHQNx1_ASAP7_75t_R";
  entry.criterion = "pushout10";
  entry.group = group;
  entry.measure_hash = measure_hash;
  entry.cell_hash = cell_hash;
  std::string table = group.find(".rise") != std::string::npos ? "rise_constraint" : "fall_constraint";
  entry.rows.push_back(row(group, table, 20, 10, 5.5));
  entry.rows.push_back(row(group, table, 10, 10, 7.25));
  return entry;
}

const std::vector<std::string> kGroups = {"setup_rising.D.rise", "setup_rising.D.fall",
                                          "hold_rising.D.rise", "hold_rising.D.fall"};

std::vector<pl::LedgerPart> all_parts() {
  std::vector<pl::LedgerPart> parts;
  for (const std::string& group : kGroups) parts.push_back(part(group));
  return parts;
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
}

TEST(LedgerRead, MissingFileFails) {
  expect_input_error([] { pl::read_ledger(kCases + "absent.csv"); }, "absent.csv");
}

TEST(LedgerRead, WrongHeaderFails) {
  expect_input_error([] { pl::read_ledger(kCases + "wrong_header.csv"); }, "wrong_header.csv:1:");
}

TEST(LedgerRead, TenFieldsFails) {
  expect_input_error([] { pl::read_ledger(kCases + "ten_fields.csv"); }, "ten_fields.csv:3:");
}

TEST(LedgerRead, TwelveFieldsFails) {
  expect_input_error([] { pl::read_ledger(kCases + "twelve_fields.csv"); }, "twelve_fields.csv:3:");
}

TEST(LedgerRead, NonNumberFails) {
  expect_input_error([] { pl::read_ledger(kCases + "bad_number.csv"); }, "bad_number.csv:2:");
}

TEST(LedgerRead, UnknownStatusFails) {
  expect_input_error([] { pl::read_ledger(kCases + "unknown_status.csv"); }, "unknown_status.csv:2:");
}

TEST(LedgerRead, OkWithoutValueFails) {
  expect_input_error([] { pl::read_ledger(kCases + "ok_without_value.csv"); },
                     "ok_without_value.csv:2:");
}

TEST(LedgerRead, ValueWithErrorStatusFails) {
  expect_input_error([] { pl::read_ledger(kCases + "value_with_error.csv"); },
                     "value_with_error.csv:2:");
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
  EXPECT_NO_THROW(pl::read_ledger(write_text("zero.csv", kHeader + "\n" + base + "0,0,ok\n")));
  expect_input_error([&] { pl::read_ledger(write_text("runs.csv", kHeader + "\n" + base + "-1,0,ok\n")); },
                     "runs.csv:2:");
  expect_input_error([&] { pl::read_ledger(write_text("hits.csv", kHeader + "\n" + base + "0,-1,ok\n")); },
                     "hits.csv:2:");
  expect_input_error([&] { pl::read_ledger(write_text("word.csv", kHeader + "\n" + base + "two,0,ok\n")); },
                     "word.csv:2:");
}

TEST_F(LedgerTest, StatusWords) {
  std::string base = "pins,D,,,capacitance,0,0,,1,0,";
  EXPECT_NO_THROW(pl::read_ledger(write_text("a.csv", kHeader + "\n" + base + "error: stopped\n")));
  EXPECT_NO_THROW(pl::read_ledger(write_text("b.csv", kHeader + "\n" + base + "unconverged: x\n")));
  expect_input_error([&] { pl::read_ledger(write_text("c.csv", kHeader + "\n" + base + "error\n")); },
                     "c.csv:2:");
  expect_input_error([&] { pl::read_ledger(write_text("d.csv", kHeader + "\n" + base + "\n")); },
                     "d.csv:2:");
}

TEST_F(LedgerTest, NonFiniteNumberFails) {
  std::string path = write_text("nan.csv", kHeader + "\npins,D,,,capacitance,0,0,nan,1,0,ok\n");
  expect_input_error([&] { pl::read_ledger(path); }, "nan.csv:2:");
}

TEST_F(LedgerTest, UnterminatedQuoteFails) {
  std::string path =
      write_text("quote.csv", kHeader + "\npins,D,,,capacitance,0,0,,1,0,\"error: a, b\n");
  expect_input_error([&] { pl::read_ledger(path); }, "quote.csv:2:");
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
  pl::LedgerRow entry = row("setup_rising.D.rise", "rise_constraint", 5, 2.5, 12.345678);
  pl::LedgerRow empty = row("setup_rising.D.rise", "rise_constraint", 40, 80, 0);
  empty.has_value = false;
  empty.status = "unconverged: no pass\nafter 20 runs";
  pl::write_ledger(file("out.csv"), {entry, empty});
  EXPECT_EQ(read_text(file("out.csv")),
            kHeader + "\n" +
                "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,5,2.5,12.3457,10,0,ok\n"
                "setup_rising.D.rise,D,CLK,setup_rising,rise_constraint,40,80,,10,0,"
                "unconverged: no pass after 20 runs\n");
}

TEST_F(LedgerTest, WriteRejectsOkWithoutValue) {
  pl::LedgerRow entry = row("pins", "capacitance", 0, 0, 0);
  entry.has_value = false;
  EXPECT_THROW(pl::write_ledger(file("out.csv"), {entry}), std::runtime_error);
  EXPECT_FALSE(fs::exists(file("out.csv")));
}

// Ledger parts

TEST(LedgerPartRead, ReadsCaseFile) {
  auto read = pl::read_ledger_part(kCases + "part_setup_rise.csv");
  EXPECT_EQ(read.cell, "DFFHQNx1_ASAP7_75t_R");
  EXPECT_EQ(read.criterion, "pushout10");
  EXPECT_EQ(read.group, "setup_rising.D.rise");
  EXPECT_EQ(read.measure_hash, "5d1e07a9");
  EXPECT_EQ(read.cell_hash, "c3b2a190");
  EXPECT_EQ(read.rows.size(), 2u);
  EXPECT_EQ(read.path, kCases + "part_setup_rise.csv");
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
}

TEST_F(LedgerTest, PartWriteRejectsRowOfOtherGroup) {
  pl::LedgerPart written = part("hold_rising.D.fall");
  written.rows.push_back(row("setup_rising.D.fall", "fall_constraint", 5, 5, 1));
  EXPECT_THROW(pl::write_ledger_part(file("part.csv"), written), std::runtime_error);
}

// Joining parts

TEST(LedgerJoin, JoinsAllGroupsSorted) {
  auto rows = pl::join_ledger_parts(all_parts(), kGroups);
  ASSERT_EQ(rows.size(), 8u);
  EXPECT_EQ(rows[0].group, "hold_rising.D.fall");
  EXPECT_DOUBLE_EQ(rows[0].index_1, 10);
  EXPECT_DOUBLE_EQ(rows[1].index_1, 20);
  EXPECT_EQ(rows[7].group, "setup_rising.D.rise");
  EXPECT_DOUBLE_EQ(rows[7].index_1, 20);
}

TEST(LedgerJoin, JoinsPartsReadFromFiles) {
  auto read = pl::read_ledger_part(kCases + "part_setup_rise.csv");
  pl::LedgerPart other = part("setup_rising.D.fall", read.measure_hash, read.cell_hash);
  auto rows = pl::join_ledger_parts({read, other}, {"setup_rising.D.rise", "setup_rising.D.fall"});
  EXPECT_EQ(rows.size(), 4u);
}

TEST(LedgerJoin, MissingGroupFails) {
  auto parts = all_parts();
  parts.erase(parts.begin() + 2);
  expect_input_error([&] { pl::join_ledger_parts(parts, kGroups); }, "hold_rising.D.rise");
}

TEST(LedgerJoin, DuplicateGroupFails) {
  auto parts = all_parts();
  parts.push_back(part("setup_rising.D.fall"));
  parts.back().rows.clear();
  expect_input_error([&] { pl::join_ledger_parts(parts, kGroups); }, "setup_rising.D.fall");
}

TEST(LedgerJoin, UnexpectedGroupFails) {
  auto parts = all_parts();
  parts.push_back(part("setup_falling.D.rise"));
  expect_input_error([&] { pl::join_ledger_parts(parts, kGroups); }, "setup_falling.D.rise");
}

TEST(LedgerJoin, OtherCellFails) {
  auto parts = all_parts();
  parts[1].cell = "DFFHQNx2_ASAP7_75t_R";
  expect_input_error([&] { pl::join_ledger_parts(parts, kGroups); }, "DFFHQNx2_ASAP7_75t_R");
}

TEST(LedgerJoin, OtherCriterionFails) {
  auto parts = all_parts();
  parts[3].criterion = "pushout20";
  expect_input_error([&] { pl::join_ledger_parts(parts, kGroups); }, "pushout20");
}

TEST(LedgerJoin, MeasureHashDiffersInBothOrders) {
  std::vector<pl::LedgerPart> one = {part("setup_rising.D.rise", "aa01"),
                                     part("setup_rising.D.fall", "aa02")};
  std::vector<pl::LedgerPart> other = {one[1], one[0]};
  std::vector<std::string> groups = {"setup_rising.D.rise", "setup_rising.D.fall"};
  for (const auto& parts : {one, other}) {
    expect_input_error([&] { pl::join_ledger_parts(parts, groups); }, "aa01");
    expect_input_error([&] { pl::join_ledger_parts(parts, groups); }, "aa02");
  }
}

TEST(LedgerJoin, CellHashDiffersInBothOrders) {
  std::vector<pl::LedgerPart> one = {part("setup_rising.D.rise", "aa01", "cc01"),
                                     part("setup_rising.D.fall", "aa01", "cc02")};
  std::vector<pl::LedgerPart> other = {one[1], one[0]};
  std::vector<std::string> groups = {"setup_rising.D.rise", "setup_rising.D.fall"};
  for (const auto& parts : {one, other}) {
    expect_input_error([&] { pl::join_ledger_parts(parts, groups); }, "cc01");
    expect_input_error([&] { pl::join_ledger_parts(parts, groups); }, "cc02");
  }
}

TEST(LedgerJoin, OutdatedPartNamedAgainstMajority) {
  // The odd part first, then last
  for (int position : {0, 3}) {
    auto parts = all_parts();
    parts[position].measure_hash = "bb99";
    std::string odd = parts[position].group;
    try {
      pl::join_ledger_parts(parts, kGroups);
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
  expect_input_error([&] { pl::join_ledger_parts(parts, kGroups); }, "setup_rising.D.rise");

  // Another index_2 is a different entry
  parts[1].rows.back().index_2 = 20;
  EXPECT_NO_THROW(pl::join_ledger_parts(parts, kGroups));
}
