#pragma once

#include <cstdint>
#include <optional>
#include <string>

struct sqlite3;

namespace pl {

std::string sha256_hex(const std::string& text);
std::string sha256_file(const std::string& path);  // throws InputError when unreadable

// Raw figures of completed runs, keyed by hash; WAL mode so that parallel jobs share one file
class RunCache {
 public:
  explicit RunCache(const std::string& path);
  ~RunCache();
  RunCache(const RunCache&) = delete;
  RunCache& operator=(const RunCache&) = delete;

  std::optional<std::string> get(const std::string& key);
  void put(const std::string& key, const std::string& figures_json);
  std::int64_t count();

 private:
  sqlite3* db_ = nullptr;
  std::string path_;
};

}  // namespace pl
