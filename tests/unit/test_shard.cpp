#include <gtest/gtest.h>

#include <algorithm>
#include <limits>
#include <utility>
#include <vector>

#include "common/error.h"
#include "common/shard.h"

namespace pl {
namespace {

// A refined 8 x 8 grid whose cost grows with both slews, as a sweep's period does
std::vector<double> grid_costs() {
  std::vector<double> slews = {5, 10, 20, 40, 80, 160, 240, 320};
  std::vector<double> costs;
  for (double data : slews)
    for (double clock : slews) costs.push_back(std::max(100.0, (data + clock) / 2));
  return costs;
}

TEST(Shard, EveryItemLandsInExactlyOneShard) {
  auto costs = grid_costs();
  std::vector<int> seen(costs.size(), 0);
  for (int index = 1; index <= 8; ++index)
    for (std::size_t position : shard_positions(costs, index, 8)) ++seen[position];
  for (int count : seen) EXPECT_EQ(count, 1);
}

TEST(Shard, GridAsWideAsTheShardCountIsSpreadByCost) {
  // Every N-th entry would give one shard the whole clock-320 column; dealing by cost gives each
  // shard a share of the 8 dearest entries and a total within a tenth of the mean
  auto costs = grid_costs();
  double total = 0;
  for (double cost : costs) total += cost;
  std::vector<double> sorted = costs;
  std::sort(sorted.rbegin(), sorted.rend());
  for (int index = 1; index <= 8; ++index) {
    double sum = 0;
    int dearest = 0;
    for (std::size_t position : shard_positions(costs, index, 8)) {
      sum += costs[position];
      dearest += costs[position] >= sorted[7];
    }
    EXPECT_NEAR(sum, total / 8, total / 80) << index;
    EXPECT_GE(dearest, 1) << index;
  }
}

TEST(Shard, UnequalCostsInBothOrdersGoToTheSameShards) {
  std::vector<double> rising = {1, 2, 3, 4};
  std::vector<double> falling = {4, 3, 2, 1};
  // Dealt 4, 3 | 2, 1 back and forth over two shards: {4, 1} and {3, 2}
  EXPECT_EQ(shard_positions(rising, 1, 2), (std::vector<std::size_t>{0, 3}));
  EXPECT_EQ(shard_positions(rising, 2, 2), (std::vector<std::size_t>{1, 2}));
  EXPECT_EQ(shard_positions(falling, 1, 2), (std::vector<std::size_t>{0, 3}));
  EXPECT_EQ(shard_positions(falling, 2, 2), (std::vector<std::size_t>{1, 2}));
}

TEST(Shard, MoreShardsThanItemsLeavesTheLastOnesEmpty) {
  std::vector<double> costs = {5, 7};
  EXPECT_EQ(shard_positions(costs, 1, 3), (std::vector<std::size_t>{1}));
  EXPECT_EQ(shard_positions(costs, 2, 3), (std::vector<std::size_t>{0}));
  EXPECT_TRUE(shard_positions(costs, 3, 3).empty());
  EXPECT_EQ(shard_positions(costs, 1, 1), (std::vector<std::size_t>{0, 1}));
}

TEST(Shard, ParsedTextIsWholeNumbersInRange) {
  EXPECT_EQ(parse_shard("3/8"), std::make_pair(3, 8));
  EXPECT_EQ(parse_shard("8/8"), std::make_pair(8, 8));
  for (const char* text : {"9/8", "0/8", "3/8x", "03/8", "3", "", "a/b"})
    EXPECT_THROW(parse_shard(text), InputError) << text;
}

TEST(Shard, BadShardOrCostFails) {
  std::vector<double> costs = {1, 2};
  EXPECT_THROW(shard_positions(costs, 0, 2), InputError);
  EXPECT_THROW(shard_positions(costs, 3, 2), InputError);
  EXPECT_THROW(shard_positions(costs, 1, 0), InputError);
  EXPECT_THROW(shard_positions({1, std::numeric_limits<double>::quiet_NaN()}, 1, 2), InputError);
}

}  // namespace
}  // namespace pl
