#pragma once

#include <cstdint>
#include <optional>
#include <string>
#include <vector>

struct sqlite3;

namespace pl {

std::string sha256_hex(const std::string& text);
std::string sha256_file(const std::string& path);  // throws InputError when unreadable

// SQLite's in-memory database: a cache that lives and dies with one process
inline constexpr const char* kPrivateCache = ":memory:";

// Where a job looks up and keeps its runs. Without a job file the job writes to the shared cache,
// which jobs of one host share in WAL mode. With one (cluster mode) the shared cache is only read,
// and new runs go to a file of the job's own in job_folder (node-local disk; empty means $TMPDIR,
// else /tmp) that is copied to the job file when the job ends.
struct CacheFiles {
  std::string shared;
  std::string job;
  std::string job_folder;
};

// Raw figures of completed runs, keyed by hash
class RunCache {
 public:
  explicit RunCache(const std::string& path);
  explicit RunCache(const CacheFiles& files);
  ~RunCache();
  RunCache(const RunCache&) = delete;
  RunCache& operator=(const RunCache&) = delete;

  std::optional<std::string> get(const std::string& key);
  void put(const std::string& key, const std::string& figures_json);
  std::int64_t count();  // rows written here: the shared cache, or the job's own file

  // Copies the job's runs to its job file; the destructor does it when this was not called
  void hand_back();
  bool cluster_mode() const { return !job_path_.empty(); }

 private:
  void open_shared_for_jobs();
  void open_read_only_shared();
  void open_job_file(const std::string& folder);
  sqlite3* writable();

  sqlite3* db_ = nullptr;
  sqlite3* shared_ = nullptr;
  std::string path_;
  std::string shared_path_;
  std::string job_path_;
  bool handed_back_ = false;
};

// Result of folding job files into the shared cache
struct MergeSummary {
  int files = 0;
  std::int64_t rows = 0;     // rows read from the job files
  std::int64_t added = 0;    // keys new to the shared cache
  std::int64_t present = 0;  // keys already there with the same figures
  std::int64_t total = 0;    // rows of the shared cache afterwards
};

// Folds job files into the shared cache and leaves it in rollback-journal mode, which hosts that
// only read it can share. Every job file is read and checked before anything is written, so a
// garbled file or a key whose figures differ fails the merge and merges nothing.
MergeSummary merge_run_caches(const std::string& shared, const std::vector<std::string>& jobs);

}  // namespace pl
