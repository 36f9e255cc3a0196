#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>
#include <string>

#include "common/progress.h"
#include "test_support.h"

namespace {

using pl::ProgressEntry;
using pl::ProgressGroup;

ProgressEntry entry_of(std::size_t done, std::size_t total) {
  return {"DHLx1_ASAP7_75t_SL", "", "passfail", "hold_falling.D.rise", 40, 40, "12.3456 ps", "ok", 17, 3.04,
          done, total};
}

ProgressGroup group_of() {
  return {"DHLx1_ASAP7_75t_SL", "", "passfail", "hold_falling.D.rise", 49, 2, 714, 120, 512.34};
}

template <typename Item>
void expect_refused(const Item& item, const std::string& part) {
  std::string message = pl::error_of<std::invalid_argument>([&] { pl::progress_line(item); });
  EXPECT_NE(message.find(part), std::string::npos) << message;
}

// Lines

TEST(Progress, EntryWithValue) {
  EXPECT_EQ(pl::progress_line(entry_of(17, 49)),
            "DHLx1_ASAP7_75t_SL passfail hold_falling.D.rise 40:40: 12.3456 ps, 17 runs, 3.0 s, 17/49");
}

TEST(Progress, CliffShowsItsStatus) {
  ProgressEntry entry = entry_of(3, 49);
  entry.status = "cliff";
  EXPECT_EQ(pl::progress_line(entry),
            "DHLx1_ASAP7_75t_SL passfail hold_falling.D.rise 40:40: 12.3456 ps (cliff), 17 runs, 3.0 s, 3/49");
}

TEST(Progress, EntryWithoutValueShowsStatus) {
  ProgressEntry entry = entry_of(17, 49);
  entry.value = "";
  entry.status = "unconverged: proof failed\nat 0.5 ps";
  EXPECT_EQ(pl::progress_line(entry),
            "DHLx1_ASAP7_75t_SL passfail hold_falling.D.rise 40:40: no value (unconverged: proof failed at 0.5 ps), "
            "17 runs, 3.0 s, 17/49");
}

TEST(Progress, JobWithoutCriterion) {
  ProgressEntry entry = entry_of(2, 7);
  entry.job = "reference";
  entry.criterion = "";
  entry.group = "hold_falling.D.rise shard 3/8";
  entry.index_1 = 13.3333;
  entry.value = "passfail 5.6300 ps, pushout 8.4400 ps";
  EXPECT_EQ(pl::progress_line(entry),
            "DHLx1_ASAP7_75t_SL reference hold_falling.D.rise shard 3/8 13.3333:40: passfail 5.6300 ps, pushout "
            "8.4400 ps, 17 runs, 3.0 s, 2/7");
}

TEST(Progress, FirstAndLastOfTheTable) {
  EXPECT_NE(pl::progress_line(entry_of(1, 49)).find(", 1/49"), std::string::npos);
  EXPECT_NE(pl::progress_line(entry_of(49, 49)).find(", 49/49"), std::string::npos);
  expect_refused(entry_of(50, 49), "hold_falling.D.rise: entry 40:40 counted 50 of 49");
  expect_refused(entry_of(0, 49), "entry 40:40 counted 0 of 49");
}

TEST(Progress, GroupLine) {
  EXPECT_EQ(pl::progress_line(group_of()),
            "DHLx1_ASAP7_75t_SL passfail hold_falling.D.rise done: 49 entries, 2 without value, 714 runs, "
            "120 cached, 512.3 s");

  ProgressGroup full = group_of();
  full.without_value = 49;
  full.cached = 714;
  full.seconds = 0;
  EXPECT_EQ(pl::progress_line(full),
            "DHLx1_ASAP7_75t_SL passfail hold_falling.D.rise done: 49 entries, 49 without value, 714 runs, "
            "714 cached, 0.0 s");

  ProgressGroup empty = group_of();
  empty.job = "unseen";
  empty.entries = 0;
  empty.without_value = 0;
  EXPECT_EQ(pl::progress_line(empty),
            "DHLx1_ASAP7_75t_SL unseen passfail hold_falling.D.rise done: 0 entries, 0 without value, 714 runs, "
            "120 cached, 512.3 s");
}

// Garbled input

TEST(Progress, GarbledEntryIsRefused) {
  expect_refused(entry_of(1, 0),
                 "progress line of DHLx1_ASAP7_75t_SL passfail hold_falling.D.rise: entry 40:40 of a total of 0");

  ProgressEntry bare = entry_of(1, 49);
  bare.value = "";
  bare.status = "";
  expect_refused(bare, "entry 40:40 has neither a value nor a status");

  ProgressEntry slew = entry_of(1, 49);
  slew.index_2 = std::nan("");
  expect_refused(slew, "entry 40:nan is not two positive numbers");
  slew.index_2 = 0;
  expect_refused(slew, "entry 40:0 is not two positive numbers");

  ProgressEntry runs = entry_of(1, 49);
  runs.runs = -1;
  expect_refused(runs, "hold_falling.D.rise 40:40: -1 runs");

  ProgressEntry seconds = entry_of(1, 49);
  seconds.seconds = -0.5;
  expect_refused(seconds, "-0.5 seconds");
  seconds.seconds = INFINITY;
  expect_refused(seconds, "inf seconds");

  ProgressEntry nameless = entry_of(1, 49);
  nameless.cell = "";
  expect_refused(nameless, "no cell");
  nameless = entry_of(1, 49);
  nameless.group = "";
  expect_refused(nameless, "no group");
  nameless = entry_of(1, 49);
  nameless.criterion = "";
  expect_refused(nameless, "neither a job nor a criterion");
}

TEST(Progress, GarbledGroupIsRefused) {
  ProgressGroup group = group_of();
  group.without_value = 50;
  expect_refused(group, "hold_falling.D.rise: 50 entries without value of 49");

  group = group_of();
  group.cached = 715;
  expect_refused(group, "715 cached of 714 runs");
  group.cached = -1;
  expect_refused(group, "-1 cached of 714 runs");

  group = group_of();
  group.seconds = std::nan("");
  expect_refused(group, "nan seconds");
}

}  // namespace
