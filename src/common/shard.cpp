#include "common/shard.h"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <string>

#include "common/error.h"

namespace pl {

std::pair<int, int> parse_shard(const std::string& text) {
  auto whole = [](const std::string& digits) {
    return !digits.empty() && digits.size() <= 6 && digits[0] != '0' &&
           digits.find_first_not_of("0123456789") == std::string::npos;
  };
  auto slash = text.find('/');
  if (slash == std::string::npos || !whole(text.substr(0, slash)) || !whole(text.substr(slash + 1)))
    throw InputError("shard '" + text + "' is not K/N with whole numbers 1 <= K <= N");
  int index = std::stoi(text.substr(0, slash));
  int count = std::stoi(text.substr(slash + 1));
  if (index > count) throw InputError("shard '" + text + "' is not K/N with whole numbers 1 <= K <= N");
  return {index, count};
}

std::vector<std::size_t> shard_positions(const std::vector<double>& costs, int index, int count) {
  if (count < 1 || index < 1 || index > count)
    throw InputError("shard " + std::to_string(index) + "/" + std::to_string(count) + " is not K/N with 1 <= K <= N");
  for (double cost : costs) {
    if (!std::isfinite(cost)) throw InputError("shard: an item has no finite cost");
  }

  std::vector<std::size_t> order(costs.size());
  std::iota(order.begin(), order.end(), 0);
  std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return costs[a] > costs[b]; });

  std::vector<std::size_t> mine;
  for (std::size_t rank = 0; rank < order.size(); ++rank) {
    std::size_t round = rank / count;
    std::size_t seat = rank % count;
    std::size_t shard = round % 2 == 0 ? seat : count - 1 - seat;
    if (static_cast<int>(shard) == index - 1) mine.push_back(order[rank]);
  }
  std::sort(mine.begin(), mine.end());
  return mine;
}

}  // namespace pl
