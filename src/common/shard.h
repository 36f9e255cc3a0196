#pragma once

#include <cstddef>
#include <string>
#include <utility>
#include <vector>

namespace pl {

// "3/8": the third of eight shards, as {3, 8}; anything but whole numbers 1 <= K <= N throws
std::pair<int, int> parse_shard(const std::string& text);

// Positions of the items of shard K of N (1 <= K <= N). Items are dealt by cost, largest first,
// back and forth over the shards, so that each shard gets a share of the slow corner of a grid
// whatever the grid's width. Equal costs keep their order. Every item lands in exactly one shard.
std::vector<std::size_t> shard_positions(const std::vector<double>& costs, int index, int count);

}  // namespace pl
