#pragma once

#include <cstddef>
#include <vector>

namespace pl {

// Positions of the items of shard K of N (1 <= K <= N). Items are dealt by cost, largest first,
// back and forth over the shards, so that each shard gets a share of the slow corner of a grid
// whatever the grid's width. Equal costs keep their order. Every item lands in exactly one shard.
std::vector<std::size_t> shard_positions(const std::vector<double>& costs, int index, int count);

}  // namespace pl
