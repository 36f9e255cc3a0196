#include <gtest/gtest.h>

#include <map>
#include <string>

#include "check/recheck.h"

namespace pl {
namespace {

std::string case_path(const std::string& name) {
  return std::string(PROJECT_ROOT) + "/tests/cases/liberty/recheck/" + name;
}

// A latch that is open while CLK is high, so that it closes on the falling edge
CellConfig latch() {
  CellConfig cell;
  cell.path = "latch.toml";
  cell.name = "LATCHa";
  cell.storage = "latch";
  cell.storage_clock = {"CLK", true};
  cell.pins = {{"CLK", "input", true, ""}, {"D", "input", false, ""}, {"Q", "output", false, "IQ"}};
  return cell;
}

EntryResult value(double ps) {
  EntryResult result;
  result.ok = true;
  result.value_ps = ps;
  result.status = "ok";
  result.runs = 3;
  return result;
}

// Stands in for bisection: each group gives its value in `fresh`, by the table's group name
struct FakeMeasure {
  std::map<std::string, double> fresh;
  std::map<std::string, ArcClass> classes;

  EntryResult operator()(const ConstraintTable& table, double data_slew, double clock_slew) {
    std::string key = table.group() + " " + std::to_string(static_cast<int>(data_slew)) + ":" +
                      std::to_string(static_cast<int>(clock_slew));
    classes[table.group()] = table.arc_class;
    auto found = fresh.find(key);
    if (found == fresh.end()) {
      EntryResult error;
      error.status = "error: no failing offset within a quarter period";
      return error;
    }
    return value(found->second);
  }
};

FakeMeasure as_written() {
  return {{{"setup_falling.D.rise 5:5", 5.8594},
           {"setup_falling.D.fall 5:5", 8.0391},
           {"hold_falling.D.rise 5:5", 3.125},
           {"hold_falling.D.fall 5:5", -2.6367},
           {"setup_falling.D.rise 10:20", 4.75},
           {"setup_falling.D.fall 10:20", 7.5},
           {"hold_falling.D.rise 10:20", 3.5},
           {"hold_falling.D.fall 10:20", -2.0}},
          {}};
}

RecheckReport run(const std::string& name, FakeMeasure& fake, std::vector<RecheckEntry> entries = {{5, 5}}) {
  return recheck_library(case_path(name), latch(), "pushout", entries, 0.5,
                         [&](const ConstraintTable& table, double data, double clock) { return fake(table, data, clock); },
                         {});
}

// The description's own setup and hold arcs, which the library must state or list as left out
RecheckReport run_described(const std::string& name, FakeMeasure& fake, const std::vector<std::string>& omitted) {
  CellConfig cell = latch();
  cell.arcs = {{"constraint", "D", "CLK", "setup_falling", ""}, {"constraint", "D", "CLK", "hold_falling", ""}};
  return recheck_library(case_path(name), cell, "pushout", {{5, 5}}, 0.5,
                         [&](const ConstraintTable& table, double data, double clock) { return fake(table, data, clock); },
                         omitted);
}

bool any_line_has(const RecheckReport& report, const std::string& part) {
  for (const auto& line : report.lines) {
    if (line.find(part) != std::string::npos) return true;
  }
  return false;
}

// Reading the library's statement

TEST(RecheckLibrary, EveryConstraintTableAsTheLibraryStatesIt) {
  auto tables = read_constraint_tables(case_path("latch.lib"), "LATCHa");
  ASSERT_EQ(tables.size(), 4u);
  EXPECT_EQ(tables[0].timing_type, "setup_falling");
  EXPECT_EQ(tables[0].table, "rise_constraint");
  EXPECT_EQ(tables[1].table, "fall_constraint");
  EXPECT_EQ(tables[2].timing_type, "hold_falling");
  EXPECT_EQ(library_table(latch(), tables[0]).arc_class, ArcClass::ClosingEdge);
  EXPECT_EQ(library_table(latch(), tables[2]).arc_class, ArcClass::Glitch);
  EXPECT_TRUE(library_table(latch(), tables[0]).data_rising);
  EXPECT_FALSE(library_table(latch(), tables[1]).data_rising);
}

TEST(RecheckLibrary, SetupUnderTheRisingEdgeIsAnEdgeArc) {
  auto tables = read_constraint_tables(case_path("latch_setup_rising.lib"), "LATCHa");
  ASSERT_EQ(tables.size(), 4u);
  ConstraintTable setup = library_table(latch(), tables[0]);
  EXPECT_EQ(setup.group(), "setup_rising.D.rise");
  EXPECT_EQ(setup.arc_class, ArcClass::Edge);
}

TEST(RecheckLibrary, WrittenValuesFollowTheTemplateAndTheTimeUnit) {
  for (const char* name : {"latch.lib", "latch_ns.lib", "latch_swapped_template.lib"}) {
    auto tables = read_constraint_tables(case_path(name), "LATCHa");
    double scale = std::string(name) == "latch_ns.lib" ? 1000 : 1;
    std::string problem;
    auto corner = written_entry(tables[0], scale, 10, 20, &problem);
    ASSERT_TRUE(corner) << name << ": " << problem;
    EXPECT_NEAR(*corner, 4.75, 1e-9) << name;
    auto off_diagonal = written_entry(tables[0], scale, 5, 20, &problem);
    ASSERT_TRUE(off_diagonal) << name << ": " << problem;
    EXPECT_NEAR(*off_diagonal, 6.5, 1e-9) << name;
    auto other = written_entry(tables[0], scale, 10, 5, &problem);
    ASSERT_TRUE(other) << name << ": " << problem;
    EXPECT_NEAR(*other, 4.0, 1e-9) << name;
  }
}

TEST(RecheckLibrary, EntryOffTheWrittenGridIsAProblem) {
  auto tables = read_constraint_tables(case_path("latch.lib"), "LATCHa");
  std::string problem;
  EXPECT_FALSE(written_entry(tables[0], 1, 20, 5, &problem));
  EXPECT_NE(problem.find("entry 20:5 is not on the written grid (index_1 5, 10; index_2 5, 20 ps)"), std::string::npos)
      << problem;
}

TEST(RecheckLibrary, TemplateWithOtherVariablesIsAProblem) {
  auto tables = read_constraint_tables(case_path("latch_unnamed_variables.lib"), "LATCHa");
  std::string problem;
  EXPECT_FALSE(written_entry(tables[0], 1, 5, 5, &problem));
  EXPECT_NE(problem.find("does not name constrained_pin_transition"), std::string::npos) << problem;
}

// Comparison

TEST(RecheckCompare, JustInsideAndJustOutsideInBothOrders) {
  std::string detail;
  EXPECT_TRUE(recheck_agrees(5.0, value(5.49), 0.5, &detail)) << detail;
  EXPECT_TRUE(recheck_agrees(5.0, value(4.51), 0.5, &detail)) << detail;
  EXPECT_FALSE(recheck_agrees(5.0, value(5.51), 0.5, &detail));
  EXPECT_EQ(detail, "value outside tolerance 0.5 ps: written 5.0000 ps, re-measured 5.5100 ps, difference +0.5100 ps");
  EXPECT_FALSE(recheck_agrees(5.0, value(4.49), 0.5, &detail));
  EXPECT_EQ(detail, "value outside tolerance 0.5 ps: written 5.0000 ps, re-measured 4.4900 ps, difference -0.5100 ps");
  EXPECT_FALSE(recheck_agrees(5.51, value(5.0), 0.5, &detail));
  EXPECT_FALSE(recheck_agrees(4.49, value(5.0), 0.5, &detail));
}

TEST(RecheckCompare, RunWithoutValueNeverAgrees) {
  EntryResult error;
  error.status = "error: no failing offset within a quarter period";
  std::string detail;
  EXPECT_FALSE(recheck_agrees(5.0, error, 0.5, &detail));
  EXPECT_NE(detail.find("run error"), std::string::npos) << detail;
  EntryResult unconverged = value(5.0);
  unconverged.ok = false;
  unconverged.status = "unconverged: half step gives fail at +0.5 ps";
  EXPECT_FALSE(recheck_agrees(5.0, unconverged, 0.5, &detail));
}

TEST(RecheckCompare, NoFailingOffsetBoundsTheLimitBeyondTheFarProbe) {
  EntryResult none;
  none.status = "error: no failing offset within a quarter period";
  none.period_ps = 400;
  std::string detail;
  EXPECT_FALSE(recheck_agrees(-0.59, none, 0.5, &detail));
  EXPECT_NE(detail.find("value outside tolerance 0.5 ps: written -0.5900 ps, re-measured limit below -100.0000 ps"),
            std::string::npos) << detail;

  // A written value within the tolerance of the far probe gives no bound
  EXPECT_FALSE(recheck_agrees(-99.6, none, 0.5, &detail));
  EXPECT_NE(detail.find("run error"), std::string::npos) << detail;
  EXPECT_FALSE(recheck_agrees(-99.4, none, 0.5, &detail));
  EXPECT_NE(detail.find("value outside tolerance"), std::string::npos) << detail;

  // Another error, or no period, is a run error
  none.period_ps = 0;
  EXPECT_FALSE(recheck_agrees(-0.59, none, 0.5, &detail));
  EXPECT_NE(detail.find("run error"), std::string::npos) << detail;
  none.period_ps = 400;
  none.status = "error: far-side probe output ends the window between the rails at 0.3 V";
  EXPECT_FALSE(recheck_agrees(-0.59, none, 0.5, &detail));
  EXPECT_NE(detail.find("run error"), std::string::npos) << detail;
}

// Whole libraries with a stand-in for bisection

TEST(RecheckRun, CleanLibraryPassesEveryTableAndEntry) {
  auto fake = as_written();
  auto report = run("latch.lib", fake, {{5, 5}, {10, 20}});
  EXPECT_EQ(report.misses, 0);
  ASSERT_EQ(report.lines.size(), 8u);
  EXPECT_EQ(report.lines[0].rfind("PASS pushout D CLK setup_falling rise_constraint (closing edge) 5:5 written 5.8594 ps", 0), 0u)
      << report.lines[0];
  EXPECT_EQ(fake.classes["hold_falling.D.fall"], ArcClass::Glitch);
}

TEST(RecheckRun, RisingSetupIsMeasuredAtTheRisingEdgeAndCaught) {
  auto fake = as_written();
  fake.fresh["setup_rising.D.rise 5:5"] = -7.3242;
  fake.fresh["setup_rising.D.fall 5:5"] = -6.5430;
  auto report = run("latch_setup_rising.lib", fake);
  EXPECT_EQ(report.misses, 2);
  EXPECT_EQ(fake.classes["setup_rising.D.rise"], ArcClass::Edge);
  EXPECT_TRUE(any_line_has(report, "FAIL pushout D CLK setup_rising rise_constraint (edge) 5:5 value outside tolerance 0.5 ps: "
                                   "written 5.8594 ps, re-measured -7.3242 ps"));
  EXPECT_TRUE(any_line_has(report, "PASS pushout D CLK hold_falling rise_constraint (glitch) 5:5"));
}

TEST(RecheckRun, RunErrorIsAMiss) {
  auto fake = as_written();
  auto report = run("latch_setup_rising.lib", fake);
  EXPECT_EQ(report.misses, 2);
  EXPECT_TRUE(any_line_has(report, "run error: written 8.0391 ps, re-measure error: no failing offset"));
}

TEST(RecheckRun, EntryOffTheGridIsAMiss) {
  auto fake = as_written();
  auto report = run("latch.lib", fake, {{5, 5}, {20, 5}});
  EXPECT_EQ(report.misses, 4);
  EXPECT_TRUE(any_line_has(report, "20:5 entry 20:5 is not on the written grid"));
}

TEST(RecheckRun, MissingCellIsAMiss) {
  auto fake = as_written();
  CellConfig other = latch();
  other.name = "LATCHb";
  auto report = recheck_library(case_path("latch.lib"), other, "pushout", {{5, 5}}, 0.5,
                                [&](const ConstraintTable& table, double data, double clock) { return fake(table, data, clock); },
                                {});
  EXPECT_EQ(report.misses, 1);
  ASSERT_EQ(report.lines.size(), 1u);
  EXPECT_NE(report.lines[0].find("no cell LATCHb in the library"), std::string::npos) << report.lines[0];
}

TEST(RecheckRun, LibraryWithoutConstraintsIsAMiss) {
  auto fake = as_written();
  auto report = run("latch_no_constraint.lib", fake);
  EXPECT_EQ(report.misses, 1);
  EXPECT_TRUE(any_line_has(report, "states no setup or hold table of the cell"));
}

TEST(RecheckRun, GarbledOrAbsentLibraryIsAMiss) {
  auto fake = as_written();
  auto garbled = run("latch_garbled.lib", fake);
  EXPECT_EQ(garbled.misses, 1);
  EXPECT_TRUE(any_line_has(garbled, "latch_garbled.lib:47: values entry is not a number")) << (garbled.lines.empty() ? "" : garbled.lines[0]);
  auto absent = run("absent.lib", fake);
  EXPECT_EQ(absent.misses, 1);
  EXPECT_TRUE(any_line_has(absent, "cannot open"));
}

TEST(RecheckRun, PinThatTheCellLacksIsAMiss) {
  auto fake = as_written();
  CellConfig cell = latch();
  cell.pins[1].name = "DATA";
  auto report = recheck_library(case_path("latch.lib"), cell, "pushout", {{5, 5}}, 0.5,
                                [&](const ConstraintTable& table, double data, double clock) { return fake(table, data, clock); },
                                {});
  EXPECT_EQ(report.misses, 4);
  EXPECT_TRUE(any_line_has(report, "D or CLK is not an input of LATCHa"));
}

TEST(RecheckRun, DescribedTablesAllStatedPass) {
  auto fake = as_written();
  auto report = run_described("latch.lib", fake, {});
  EXPECT_EQ(report.misses, 0);
  EXPECT_EQ(report.lines.size(), 4u);
}

TEST(RecheckRun, DescribedTableNeitherStatedNorLeftOutIsAMiss) {
  auto fake = as_written();
  fake.fresh["setup_rising.D.rise 5:5"] = 5.8594;
  fake.fresh["setup_rising.D.fall 5:5"] = 8.0391;
  auto report = run_described("latch_setup_rising.lib", fake, {});
  EXPECT_EQ(report.misses, 2);
  EXPECT_TRUE(any_line_has(report, "FAIL pushout LATCHa/setup_falling/D/rise: the library neither states this table"));
  EXPECT_TRUE(any_line_has(report, "FAIL pushout LATCHa/setup_falling/D/fall: the library neither states this table"));
}

TEST(RecheckRun, DescribedTableLeftOutIsNoMiss) {
  auto fake = as_written();
  fake.fresh["setup_rising.D.rise 5:5"] = 5.8594;
  fake.fresh["setup_rising.D.fall 5:5"] = 8.0391;
  auto one = run_described("latch_setup_rising.lib", fake, {"LATCHa/setup_falling/D/fall"});
  EXPECT_EQ(one.misses, 1);
  auto both = run_described("latch_setup_rising.lib", fake, {"LATCHa/setup_falling/D/rise", "LATCHa/setup_falling/D/fall"});
  EXPECT_EQ(both.misses, 0);
}

}  // namespace
}  // namespace pl
