#pragma once

#include <cstdint>
#include <optional>
#include <string>

struct sqlite3;

namespace pl {

std::string sha256_hex(const std::string& text);
std::string sha256_file(const std::string& path);  // throws InputError when unreadable

// SQLite's in-memory database: a cache that lives and dies with one process
inline constexpr const char* kPrivateCache = ":memory:";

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
  void create_table();

  sqlite3* db_ = nullptr;
  std::string path_;
};

}  // namespace pl
