#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "common/csv.h"
#include "common/error.h"
#include "test_support.h"

namespace fs = std::filesystem;

namespace {

using pl::expect_input_error;

using Fields = std::vector<std::string>;

// Fields

TEST(Csv, QuotedFieldKeepsCommaAndDoubledQuote) {
  EXPECT_EQ(pl::split_csv("a,\"b, \"\"c\"\"\",d", "rows.csv", 3), (Fields{"a", "b, \"c\"", "d"}));
  EXPECT_EQ(pl::split_csv(",\"\",", "rows.csv", 3), (Fields{"", "", ""}));

  EXPECT_EQ(pl::csv_field("b, \"c\""), "\"b, \"\"c\"\"\"");
  EXPECT_EQ(pl::csv_field("plain text"), "plain text");
  std::string written = pl::csv_field("error: x, \"y\"") + "," + pl::csv_field("ok");
  EXPECT_EQ(pl::split_csv(written, "rows.csv", 1), (Fields{"error: x, \"y\"", "ok"}));
}

TEST(Csv, BadQuotesFailWithFileAndLine) {
  expect_input_error([] { pl::split_csv("a,\"b", "rows.csv", 7); },
                     "rows.csv:7: unterminated quoted field");
  expect_input_error([] { pl::split_csv("\"a\"b,c", "rows.csv", 8); },
                     "rows.csv:8: text after a closing quote");
  expect_input_error([] { pl::split_csv("a\"b,c", "rows.csv", 9); },
                     "rows.csv:9: quote inside an unquoted field");
}

TEST(Csv, NumberNeedsTheWholeField) {
  EXPECT_DOUBLE_EQ(pl::parse_number("-12.5e1", "value", "rows.csv", 3), -125.0);
  expect_input_error([] { pl::parse_number("12.5ps", "value", "rows.csv", 3); },
                     "rows.csv:3: value is not a number: '12.5ps'");
  expect_input_error([] { pl::parse_number("12.5 ", "value", "rows.csv", 3); },
                     "rows.csv:3: value is not a number: '12.5 '");
  expect_input_error([] { pl::parse_number(" 12.5", "value", "rows.csv", 3); },
                     "rows.csv:3: value starts with white space");
  expect_input_error([] { pl::parse_number("", "value", "rows.csv", 3); }, "rows.csv:3: value is empty");
  expect_input_error([] { pl::parse_number("inf", "value", "rows.csv", 3); },
                     "rows.csv:3: value is not a number: 'inf'");
  expect_input_error([] { pl::parse_number("1e999", "value", "rows.csv", 3); },
                     "rows.csv:3: value is not a number: '1e999'");
}

TEST(Csv, CountIsFromZeroToIntMax) {
  EXPECT_EQ(pl::parse_count("0", "runs", "rows.csv", 4), 0);
  EXPECT_EQ(pl::parse_count("2147483647", "runs", "rows.csv", 4), 2147483647);
  expect_input_error([] { pl::parse_count("-1", "runs", "rows.csv", 4); },
                     "rows.csv:4: runs is not a count: '-1'");
  expect_input_error([] { pl::parse_count("2147483648", "runs", "rows.csv", 4); },
                     "rows.csv:4: runs is not a count: '2147483648'");
  expect_input_error([] { pl::parse_count("2.5", "runs", "rows.csv", 4); },
                     "rows.csv:4: runs is not a count: '2.5'");
}

TEST(Csv, EmptyOptionalFieldHasNoValue) {
  EXPECT_FALSE(pl::parse_optional_number("", "reference", "rows.csv", 5));
  EXPECT_FALSE(pl::parse_optional_count("", "reference_runs", "rows.csv", 5));
  EXPECT_EQ(pl::parse_optional_count("25", "reference_runs", "rows.csv", 5), 25);
  expect_input_error([] { pl::parse_optional_number("x", "reference", "rows.csv", 5); },
                     "rows.csv:5: reference is not a number: 'x'");
  EXPECT_EQ(pl::optional_number("%.4f", std::nullopt), "");
  EXPECT_EQ(pl::optional_number("%.4f", 1.5), "1.5000");
  EXPECT_EQ(pl::one_line("a\nb\r\nc"), "a b  c");
}

// Lines

TEST(Csv, RowsSkipBlankLinesAndCountEveryLine) {
  std::istringstream in("a,b\r\n1,2\r\n\r\n \t\n3,\"4,5\"\n");
  int number = 0;
  pl::read_csv_header(in, "rows.csv", number, "a,b");
  EXPECT_EQ(number, 1);

  Fields fields;
  ASSERT_TRUE(pl::read_csv_row(in, "rows.csv", number, 2, fields));
  EXPECT_EQ(number, 2);
  EXPECT_EQ(fields, (Fields{"1", "2"}));
  ASSERT_TRUE(pl::read_csv_row(in, "rows.csv", number, 2, fields));
  EXPECT_EQ(number, 5);
  EXPECT_EQ(fields, (Fields{"3", "4,5"}));
  EXPECT_FALSE(pl::read_csv_row(in, "rows.csv", number, 2, fields));
}

TEST(Csv, WrongHeaderOrFieldCountFails) {
  expect_input_error(
      [] {
        std::istringstream in("");
        int number = 1;
        pl::read_csv_header(in, "rows.csv", number, "a,b");
      },
      "rows.csv:2: missing header line");
  expect_input_error(
      [] {
        std::istringstream in("a,c\n");
        int number = 0;
        pl::read_csv_header(in, "rows.csv", number, "a,b");
      },
      "rows.csv:1: wrong header, expected 'a,b'");
  expect_input_error(
      [] {
        std::istringstream in("1,2\n1,2,3\n");
        int number = 1;
        Fields fields;
        while (pl::read_csv_row(in, "rows.csv", number, 2, fields)) {
        }
      },
      "rows.csv:3: 3 fields, expected 2");
}

TEST(Csv, KeyValues) {
  auto values = pl::parse_key_values("cell=C criterion=pushout", "a.csv", 1, {"cell", "criterion"},
                                     {"group"}, "first line");
  EXPECT_EQ(values, (std::map<std::string, std::string>{{"cell", "C"}, {"criterion", "pushout"}}));

  auto parse = [](const std::string& text) {
    return [text] {
      pl::parse_key_values(text, "a.csv", 1, {"cell", "criterion"}, {"group"}, "first line");
    };
  };
  expect_input_error(parse("cell=C criterion"), "a.csv:1: 'criterion' is not key=value");
  expect_input_error(parse("cell=C =x criterion=p"), "a.csv:1: '=x' is not key=value");
  expect_input_error(parse("cell=C criterion=p kit=nokit"),
                     "a.csv:1: unknown key 'kit' in the first line");
  expect_input_error(parse("cell=C cell=D criterion=p"),
                     "a.csv:1: key 'cell' given twice in the first line");
  expect_input_error(parse("cell=C criterion="), "a.csv:1: first line has no criterion");
  expect_input_error(parse("criterion=p"), "a.csv:1: first line has no cell");
  expect_input_error(parse("cell=C criterion=p group="), "a.csv:1: group is empty");
}

// Files

class CsvFileTest : public pl::FolderTest {};

TEST_F(CsvFileTest, MissingOrFolderInputFails) {
  expect_input_error([&] { pl::open_input(file("absent.csv"), "ledger file"); },
                     file("absent.csv") + ": ledger file not found");
  expect_input_error([&] { pl::open_input(folder_.string(), "ledger file"); },
                     "is a folder, not a ledger file");
  expect_input_error([&] { pl::open_input(folder_.string(), "unseen results file"); },
                     "is a folder, not an unseen results file");
}

TEST_F(CsvFileTest, WriteLeavesNoTemporary) {
  std::string path = file("sub/out.csv");
  pl::write_via_temporary(path, "a,b\n", "ledger");
  pl::write_via_temporary(path, "a,b\n1,2\n", "ledger");

  std::ifstream in = pl::open_input(path, "ledger file");
  std::stringstream text;
  text << in.rdbuf();
  EXPECT_EQ(text.str(), "a,b\n1,2\n");
  EXPECT_FALSE(fs::exists(path + ".tmp"));
}

TEST_F(CsvFileTest, UnwritableTargetNamesTheFile) {
  std::string path = file("taken");
  fs::create_directories(path + ".tmp");
  try {
    pl::write_via_temporary(path, "a\n", "unseen results");
    FAIL() << "no error";
  } catch (const std::runtime_error& error) {
    EXPECT_EQ(std::string(error.what()),
              "unseen results " + path + ": cannot open " + path + ".tmp for writing");
  }
  EXPECT_FALSE(fs::exists(path));
}

}  // namespace
