#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "common/error.h"
#include "grid/unseen.h"
#include "test_support.h"

namespace {

using pl::expect_input_error;

const std::string kCases = std::string(PROJECT_ROOT) + "/tests/cases/unseen/shards/";
const std::string kSetup = "setup_rising.D.rise";
const std::string kDelay = "delay.CLK.QN";

const std::vector<double> kSlews = {5, 10, 20, 40, 80, 160, 320};

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string first_line(const std::string& path) {
  std::string text = read_text(path);
  return text.substr(0, text.find('\n'));
}

pl::UnseenFile part(const std::string& name) { return pl::read_unseen(kCases + name + ".unseen.csv"); }

pl::UnseenShard shard(int index, int count) {
  pl::UnseenShard result;
  result.index = index;
  result.count = count;
  return result;
}

bool same_point(const pl::UnseenPoint& a, const pl::UnseenPoint& b) {
  return a.cell_1 == b.cell_1 && a.cell_2 == b.cell_2 && a.third == b.third;
}

class UnseenShardFileTest : public pl::FolderTest {
 protected:
  // The joined file as unseen-join writes it
  std::string joined_text(const std::vector<pl::UnseenFile>& parts, const std::string& name) const {
    pl::write_unseen(file(name), pl::join_unseen(parts));
    return read_text(file(name));
  }

  std::string write_text(const std::string& name, const std::string& text) const {
    std::ofstream(file(name), std::ios::binary) << text;
    return file(name);
  }
};

}  // namespace

// Shard text

TEST(UnseenShard, ParsesKOfN) {
  pl::UnseenShard parsed = pl::parse_unseen_shard("3/8");
  EXPECT_EQ(parsed.index, 3);
  EXPECT_EQ(parsed.count, 8);
  EXPECT_EQ(pl::parse_unseen_shard("1/1").index, 1);
  EXPECT_EQ(pl::parse_unseen_shard("8/8").index, 8);
  EXPECT_EQ(pl::parse_unseen_shard("12/12").count, 12);
  EXPECT_EQ(pl::unseen_shard_text(parsed), "3/8");
}

TEST(UnseenShard, GarbledTextFails) {
  for (const std::string text : {"", "3", "3/", "/8", "0/8", "9/8", "3/0", "a/8", "3/8x", " 3/8", "3/ 8", "-1/8",
                                 "+3/8", "03/8", "3/8/2", "1.5/8", "3:8", "99999999999/99999999999"}) {
    expect_input_error([&] { pl::parse_unseen_shard(text); }, "shard '" + text + "' is not K/N");
  }
}

// Point selection

TEST(UnseenShard, TakesEveryNthPointFromTheKth) {
  std::vector<pl::UnseenPoint> all = pl::unseen_points(kSlews, kSlews);
  std::vector<pl::UnseenPoint> third = pl::shard_points(all, shard(3, 8));
  ASSERT_EQ(third.size(), 9u);
  for (std::size_t k = 0; k < third.size(); ++k) EXPECT_TRUE(same_point(third[k], all[2 + 8 * k])) << k;

  // The first shard starts at the first point, so the last cell's points go to different shards
  std::vector<pl::UnseenPoint> first = pl::shard_points(all, shard(1, 8));
  EXPECT_TRUE(same_point(first.front(), all[0]));
  EXPECT_TRUE(same_point(first.back(), all[64]));
  EXPECT_TRUE(same_point(pl::shard_points(all, shard(7, 8)).back(), all[70]));
  EXPECT_TRUE(same_point(pl::shard_points(all, shard(8, 8)).back(), all[71]));
}

TEST(UnseenShard, LastShardOfAnUnevenSplitHoldsOneLess) {
  std::vector<pl::UnseenPoint> all = pl::unseen_points(kSlews, kSlews);
  EXPECT_EQ(pl::shard_points(all, shard(1, 5)).size(), 15u);
  EXPECT_EQ(pl::shard_points(all, shard(2, 5)).size(), 15u);
  EXPECT_EQ(pl::shard_points(all, shard(3, 5)).size(), 14u);
  std::vector<pl::UnseenPoint> last = pl::shard_points(all, shard(5, 5));
  ASSERT_EQ(last.size(), 14u);
  EXPECT_TRUE(same_point(last.front(), all[4]));
  EXPECT_TRUE(same_point(last.back(), all[69]));

  // Every point in exactly one shard
  std::size_t total = 0;
  for (int index = 1; index <= 5; ++index) total += pl::shard_points(all, shard(index, 5)).size();
  EXPECT_EQ(total, all.size());
}

TEST(UnseenShard, ShardBeyondThePointsIsEmpty) {
  std::vector<pl::UnseenPoint> ci = pl::unseen_ci_points(kSlews, kSlews);
  ASSERT_EQ(ci.size(), 4u);
  EXPECT_EQ(pl::shard_points(ci, shard(4, 8)).size(), 1u);
  EXPECT_TRUE(pl::shard_points(ci, shard(5, 8)).empty());
  EXPECT_TRUE(pl::shard_points(ci, shard(8, 8)).empty());

  std::vector<pl::UnseenPoint> last = {pl::unseen_last_point(kSlews, kSlews)};
  EXPECT_EQ(pl::shard_points(last, shard(1, 2)).size(), 1u);
  EXPECT_TRUE(pl::shard_points(last, shard(2, 2)).empty());
}

TEST(UnseenShard, NoShardTakesTheWholeList) {
  std::vector<pl::UnseenPoint> all = pl::unseen_points(kSlews, kSlews);
  EXPECT_EQ(pl::shard_points(all, pl::UnseenShard()).size(), all.size());
  EXPECT_EQ(pl::shard_points(all, shard(1, 1)).size(), all.size());
  EXPECT_THROW(pl::shard_points(all, shard(0, 8)), std::invalid_argument);
  EXPECT_THROW(pl::shard_points(all, shard(9, 8)), std::invalid_argument);
}

// Shard parts

TEST(UnseenShard, CasesAreTheSelectionOfTheWholePart) {
  pl::UnseenFile whole = part("setup_whole");
  ASSERT_EQ(whole.rows.size(), 7u);
  for (int index = 1; index <= 3; ++index) {
    pl::UnseenFile piece = part("setup_" + std::to_string(index) + "_of_3");
    EXPECT_EQ(piece.shard.index, index);
    EXPECT_EQ(piece.shard.count, 3);
    ASSERT_EQ(piece.rows.size(), index == 1 ? 3u : 2u);
    for (std::size_t k = 0; k < piece.rows.size(); ++k) {
      const pl::UnseenResult& expected = whole.rows[index - 1 + 3 * k];
      EXPECT_EQ(piece.rows[k].index_1, expected.index_1);
      EXPECT_EQ(piece.rows[k].index_2, expected.index_2);
    }
  }
}

TEST_F(UnseenShardFileTest, ShardIsWrittenAfterTheGroupAndReadBack) {
  pl::UnseenFile piece = part("setup_2_of_3");
  pl::write_unseen(file("piece.csv"), piece);
  EXPECT_EQ(read_text(file("piece.csv")), read_text(kCases + "setup_2_of_3.unseen.csv"));
  EXPECT_EQ(first_line(file("piece.csv")).substr(first_line(file("piece.csv")).rfind(" group=")),
            " group=setup_rising.D.rise shard=2/3");

  pl::UnseenFile empty = part("delay_last_2_of_2");
  EXPECT_TRUE(empty.rows.empty());
  EXPECT_EQ(empty.shard.index, 2);
  pl::write_unseen(file("empty.csv"), empty);
  EXPECT_EQ(read_text(file("empty.csv")), read_text(kCases + "delay_last_2_of_2.unseen.csv"));
}

TEST_F(UnseenShardFileTest, FilesWithoutShardReadAsBefore) {
  pl::UnseenFile whole = part("setup_whole");
  EXPECT_EQ(whole.group, kSetup);
  EXPECT_EQ(whole.shard.count, 0);
  pl::write_unseen(file("whole.csv"), whole);
  EXPECT_EQ(read_text(file("whole.csv")), read_text(kCases + "setup_whole.unseen.csv"));
  EXPECT_EQ(pl::read_unseen(std::string(PROJECT_ROOT) + "/tests/cases/unseen/part_setup.unseen.csv").shard.count, 0);
  EXPECT_EQ(pl::read_unseen(std::string(PROJECT_ROOT) + "/tests/cases/unseen/good.unseen.csv").shard.count, 0);
}

TEST_F(UnseenShardFileTest, GarbledShardInTheFirstLineFails) {
  std::string text = read_text(kCases + "setup_2_of_3.unseen.csv");
  auto with_shard = [&](const std::string& shard_text) {
    std::string changed = text;
    changed.replace(changed.find("shard=2/3"), 9, shard_text);
    return changed;
  };
  expect_input_error([&] { pl::read_unseen(write_text("zero.csv", with_shard("shard=0/3"))); },
                     "zero.csv:1: shard '0/3' is not K/N");
  expect_input_error([&] { pl::read_unseen(write_text("over.csv", with_shard("shard=4/3"))); },
                     "over.csv:1: shard '4/3' is not K/N");
  expect_input_error([&] { pl::read_unseen(write_text("word.csv", with_shard("shard=two"))); },
                     "word.csv:1: shard 'two' is not K/N");
  expect_input_error([&] { pl::read_unseen(write_text("empty.csv", with_shard("shard="))); }, "empty.csv:1:");

  std::string without_group = text;
  without_group.replace(without_group.find(" group=" + kSetup), 7 + kSetup.size(), "");
  expect_input_error([&] { pl::read_unseen(write_text("bare.csv", without_group)); },
                     "bare.csv:1: shard=2/3 without group=...");
}

TEST_F(UnseenShardFileTest, WriterRefusesAShardWithoutGroupOrOutOfRange) {
  pl::UnseenFile piece = part("delay_last_2_of_2");
  piece.group.clear();
  EXPECT_THROW(pl::write_unseen(file("bare.csv"), piece), std::runtime_error);
  piece = part("delay_last_2_of_2");
  piece.shard = shard(3, 2);
  EXPECT_THROW(pl::write_unseen(file("over.csv"), piece), std::runtime_error);
}

// Join

TEST_F(UnseenShardFileTest, ShuffledShardsJoinToTheWholeFileByteForByte) {
  const std::string whole = joined_text({part("setup_whole"), part("delay_whole")}, "whole.csv");
  ASSERT_EQ(pl::read_unseen(file("whole.csv")).rows.size(), 19u);

  // Every order of the five shard parts
  std::vector<pl::UnseenFile> pieces = {part("setup_1_of_3"), part("setup_2_of_3"), part("setup_3_of_3"),
                                        part("delay_1_of_2"), part("delay_2_of_2")};
  std::vector<int> order = {0, 1, 2, 3, 4};
  int orders = 0;
  do {
    std::vector<pl::UnseenFile> shuffled;
    for (int k : order) shuffled.push_back(pieces[k]);
    EXPECT_EQ(joined_text(shuffled, "sharded.csv"), whole) << "order " << orders;
    ++orders;
  } while (std::next_permutation(order.begin(), order.end()));
  EXPECT_EQ(orders, 120);

  // One group sharded beside another whole
  EXPECT_EQ(joined_text({part("setup_3_of_3"), part("delay_whole"), part("setup_1_of_3"), part("setup_2_of_3")},
                        "mixed.csv"),
            whole);
}

TEST_F(UnseenShardFileTest, EmptyShardJoinsLikeTheWholePart) {
  const std::string whole = joined_text({part("delay_last_whole")}, "whole.csv");
  for (const auto& parts : {std::vector<pl::UnseenFile>{part("delay_last_1_of_2"), part("delay_last_2_of_2")},
                            std::vector<pl::UnseenFile>{part("delay_last_2_of_2"), part("delay_last_1_of_2")}})
    EXPECT_EQ(joined_text(parts, "sharded.csv"), whole);
}

TEST(UnseenShardJoin, SamePointInTwoShardsFails) {
  std::vector<pl::UnseenFile> parts = {part("setup_1_of_3"), part("setup_2_of_3_with_point_of_1"),
                                       part("setup_3_of_3")};
  std::string message = pl::input_error_of([&] { pl::join_unseen(parts); });
  EXPECT_NE(message.find("setup_2_of_3_with_point_of_1.unseen.csv: setup_rising.D.rise rise_constraint at "
                         "8.3333:16.667 is also in "),
            std::string::npos)
      << message;
  EXPECT_NE(message.find("setup_1_of_3.unseen.csv"), std::string::npos) << message;
}

TEST(UnseenShardJoin, MissingShardFails) {
  for (const auto& parts : {std::vector<pl::UnseenFile>{part("setup_1_of_3"), part("setup_3_of_3")},
                            std::vector<pl::UnseenFile>{part("setup_3_of_3"), part("setup_1_of_3")}}) {
    std::string message = pl::input_error_of([&] { pl::join_unseen(parts); });
    EXPECT_NE(message.find("unseen results of group setup_rising.D.rise: shard 2 of 3 missing, given "),
              std::string::npos)
        << message;
    EXPECT_NE(message.find("setup_1_of_3.unseen.csv, "), std::string::npos) << message;
    EXPECT_NE(message.find("setup_3_of_3.unseen.csv"), std::string::npos) << message;
  }
  expect_input_error([&] { pl::join_unseen({part("delay_1_of_2"), part("setup_whole")}); }, "shard 2 of 2 missing");
}

TEST(UnseenShardJoin, ShardsOfDifferentCountsFail) {
  std::vector<pl::UnseenFile> parts = {part("setup_1_of_3"), part("setup_2_of_4"), part("setup_3_of_3")};
  expect_input_error([&] { pl::join_unseen(parts); },
                     "setup_2_of_4.unseen.csv: shard 2/4 of group setup_rising.D.rise is one of 4, but ");
  std::swap(parts[0], parts[1]);
  expect_input_error([&] { pl::join_unseen(parts); },
                     "setup_1_of_3.unseen.csv: shard 1/3 of group setup_rising.D.rise is one of 3, but ");
}

TEST(UnseenShardJoin, ShardGivenTwiceFails) {
  std::vector<pl::UnseenFile> parts = {part("setup_1_of_3"), part("setup_2_of_3"),
                                       part("setup_2_of_3_with_point_of_1"), part("setup_3_of_3")};
  std::string message = pl::input_error_of([&] { pl::join_unseen(parts); });
  EXPECT_NE(message.find("setup_2_of_3_with_point_of_1.unseen.csv: shard 2/3 of group setup_rising.D.rise is also "),
            std::string::npos)
      << message;
  EXPECT_NE(message.find("/setup_2_of_3.unseen.csv"), std::string::npos) << message;
}

TEST(UnseenShardJoin, GroupBothWholeAndInShardsFails) {
  std::vector<pl::UnseenFile> parts = {part("setup_1_of_3"), part("setup_2_of_3"), part("setup_3_of_3"),
                                       part("setup_whole")};
  for (int turn = 0; turn < 2; ++turn) {
    std::string message = pl::input_error_of([&] { pl::join_unseen(parts); });
    EXPECT_NE(message.find("setup_whole.unseen.csv: holds group setup_rising.D.rise whole, but "),
              std::string::npos)
        << message;
    EXPECT_NE(message.find(" holds its shard "), std::string::npos) << message;
    std::reverse(parts.begin(), parts.end());
  }

  // Only one shard beside the whole part is enough
  expect_input_error([&] { pl::join_unseen({part("delay_whole"), part("delay_last_2_of_2")}); },
                     "delay_whole.unseen.csv: holds group delay.CLK.QN whole, but ");
}

TEST(UnseenShardJoin, ShardsOfDifferentPointListsFail) {
  std::vector<pl::UnseenFile> parts = {part("setup_1_of_3"), part("setup_2_of_3"), part("setup_3_of_3_shorter_list")};
  std::string message = pl::input_error_of([&] { pl::join_unseen(parts); });
  EXPECT_NE(message.find("unseen results of group setup_rising.D.rise: shards 1 to 3 hold 3, 2, 1 points ("),
            std::string::npos)
      << message;
  EXPECT_NE(message.find("setup_3_of_3_shorter_list.unseen.csv), but a list of 6 points splits into 2, 2, 2"),
            std::string::npos)
      << message;

  // Too few points in the first shard
  parts = {part("setup_1_of_3"), part("setup_2_of_3"), part("setup_3_of_3")};
  parts[0].rows.resize(1);
  expect_input_error([&] { pl::join_unseen(parts); }, "hold 1, 2, 2 points");
}

TEST(UnseenShardJoin, ExistingChecksHoldForShards) {
  std::vector<pl::UnseenFile> parts = {part("setup_1_of_3"), part("setup_2_of_3_other_ledger"), part("setup_3_of_3")};
  expect_input_error([&] { pl::join_unseen(parts); }, "setup_2_of_3_other_ledger.unseen.csv: ledger_sha256 ");

  parts = {part("setup_1_of_3"), part("setup_2_of_3"), part("setup_3_of_3")};
  parts[1].cell = "DHLx1_ASAP7_75t_SL";
  expect_input_error([&] { pl::join_unseen(parts); }, "cell DHLx1_ASAP7_75t_SL differs");
  parts[1].cell = parts[0].cell;
  parts[2].criterion = "passfail";
  expect_input_error([&] { pl::join_unseen(parts); }, "criterion passfail differs");
}

TEST(UnseenShardJoin, JoinedFileIsNoPartAndJudgesLikeTheWhole) {
  pl::UnseenFile joined = pl::join_unseen({part("setup_2_of_3"), part("setup_3_of_3"), part("setup_1_of_3")});
  EXPECT_EQ(joined.group, "");
  EXPECT_EQ(joined.shard.count, 0);
  std::vector<pl::UnseenVerdict> verdicts =
      pl::judge_unseen(joined, part("setup_whole").ledger_sha256, {{kSetup, "rise_constraint", ""}}, 7);
  ASSERT_EQ(verdicts.size(), 1u);
  EXPECT_FALSE(verdicts[0].pass);
  EXPECT_DOUBLE_EQ(verdicts[0].worst_error_ps, 2.5);

  // A shard part is not judged
  expect_input_error([&] { pl::judge_unseen(part("setup_1_of_3"), joined.ledger_sha256, {}, 1); },
                     "is a job part of group setup_rising.D.rise");
}
