#include "cache/cache.h"

#include <openssl/evp.h>
#include <sqlite3.h>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <array>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>
#include <stdexcept>
#include <thread>
#include <utility>

#include <nlohmann/json.hpp>

#include "common/error.h"

namespace pl {

namespace {

class Digest {
 public:
  Digest() : context_(EVP_MD_CTX_new()) {
    if (!context_ || EVP_DigestInit_ex(context_, EVP_sha256(), nullptr) != 1)
      throw std::runtime_error("SHA-256: cannot set up the digest");
  }
  ~Digest() { EVP_MD_CTX_free(context_); }
  Digest(const Digest&) = delete;
  Digest& operator=(const Digest&) = delete;

  void update(const void* data, std::size_t size) {
    if (EVP_DigestUpdate(context_, data, size) != 1)
      throw std::runtime_error("SHA-256: digest update failed");
  }

  std::string hex() {
    unsigned char bytes[EVP_MAX_MD_SIZE];
    unsigned int size = 0;
    if (EVP_DigestFinal_ex(context_, bytes, &size) != 1)
      throw std::runtime_error("SHA-256: digest final failed");
    static const char digits[] = "0123456789abcdef";
    std::string text;
    text.reserve(2 * size);
    for (unsigned int i = 0; i < size; ++i) {
      text += digits[bytes[i] >> 4];
      text += digits[bytes[i] & 0x0f];
    }
    return text;
  }

 private:
  EVP_MD_CTX* context_;
};

struct StatementDeleter {
  void operator()(sqlite3_stmt* statement) const { sqlite3_finalize(statement); }
};
using Statement = std::unique_ptr<sqlite3_stmt, StatementDeleter>;

[[noreturn]] void fail(sqlite3* db, const std::string& path, const std::string& step) {
  std::string message = db ? sqlite3_errmsg(db) : "out of memory";
  throw std::runtime_error("run cache " + path + ": " + step + ": " + message);
}

Statement prepare(sqlite3* db, const std::string& path, const char* sql) {
  sqlite3_stmt* statement = nullptr;
  if (sqlite3_prepare_v2(db, sql, -1, &statement, nullptr) != SQLITE_OK) {
    sqlite3_finalize(statement);
    fail(db, path, std::string("prepare \"") + sql + "\"");
  }
  return Statement(statement);
}

void bind_text(sqlite3* db, const std::string& path, sqlite3_stmt* statement, int index,
               const std::string& text) {
  if (sqlite3_bind_text(statement, index, text.data(), static_cast<int>(text.size()),
                        SQLITE_TRANSIENT) != SQLITE_OK)
    fail(db, path, "bind");
}

}  // namespace

std::string sha256_hex(const std::string& text) {
  Digest digest;
  digest.update(text.data(), text.size());
  return digest.hex();
}

std::string sha256_file(const std::string& path) {
  std::error_code error;
  if (std::filesystem::is_directory(path, error)) throw input_error(path, 0, "is a folder, not a file");
  std::ifstream in(path, std::ios::binary);
  if (!in) throw input_error(path, 0, "cannot open for reading");

  Digest digest;
  std::array<char, 1 << 16> buffer;
  while (in) {
    in.read(buffer.data(), buffer.size());
    if (in.gcount() > 0) digest.update(buffer.data(), static_cast<std::size_t>(in.gcount()));
  }
  if (in.bad()) throw input_error(path, 0, "read error");
  return digest.hex();
}

// 600 attempts 50 ms apart
constexpr int kWalAttempts = 600;

// A writer waits up to a minute for the lock instead of failing at once
constexpr int kBusyMilliseconds = 60000;

namespace {

void make_parent(const std::string& path) {
  std::filesystem::path parent = std::filesystem::path(path).parent_path();
  if (parent.empty()) return;
  std::error_code error;
  std::filesystem::create_directories(parent, error);
  if (error)
    throw std::runtime_error("run cache " + path + ": cannot create folder " + parent.string() + ": " +
                             error.message());
}

sqlite3* open_database(const std::string& path, int flags, const std::string& step) {
  sqlite3* db = nullptr;
  if (sqlite3_open_v2(path.c_str(), &db, flags, nullptr) != SQLITE_OK) {
    std::string message = db ? sqlite3_errmsg(db) : "out of memory";
    sqlite3_close_v2(db);
    throw std::runtime_error("run cache " + path + ": " + step + ": " + message);
  }
  if (sqlite3_busy_timeout(db, kBusyMilliseconds) != SQLITE_OK) {
    std::string message = sqlite3_errmsg(db);
    sqlite3_close_v2(db);
    throw std::runtime_error("run cache " + path + ": busy timeout: " + message);
  }
  return db;
}

void execute(sqlite3* db, const std::string& path, const char* sql) {
  char* message = nullptr;
  if (sqlite3_exec(db, sql, nullptr, nullptr, &message) != SQLITE_OK) {
    std::string text = message ? message : "unknown error";
    sqlite3_free(message);
    throw std::runtime_error("run cache " + path + ": \"" + sql + "\": " + text);
  }
}

void create_runs_table(sqlite3* db, const std::string& path) {
  execute(db, path, "CREATE TABLE IF NOT EXISTS runs(key TEXT PRIMARY KEY, figures TEXT NOT NULL, created TEXT)");
}

std::string column_text(sqlite3_stmt* statement, int column) {
  const unsigned char* text = sqlite3_column_text(statement, column);
  int size = sqlite3_column_bytes(statement, column);
  if (!text) return std::string();
  return std::string(reinterpret_cast<const char*>(text), static_cast<std::size_t>(size));
}

// Bytes 18 and 19 of an SQLite header are 2 in WAL mode and 1 in rollback mode
bool wal_header(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  std::array<char, 20> header{};
  if (!in.read(header.data(), header.size())) return false;
  return header[18] == 2 || header[19] == 2;
}

std::optional<std::string> lookup(sqlite3* db, const std::string& path, const std::string& key) {
  Statement query = prepare(db, path, "SELECT figures FROM runs WHERE key = ?1");
  bind_text(db, path, query.get(), 1, key);
  int result = sqlite3_step(query.get());
  if (result == SQLITE_DONE) return std::nullopt;
  if (result != SQLITE_ROW) fail(db, path, "get " + key);
  return column_text(query.get(), 0);
}

void store(sqlite3* db, const std::string& path, const std::string& key, const std::string& figures) {
  Statement insert = prepare(db, path,
                             "INSERT OR REPLACE INTO runs(key, figures, created) "
                             "VALUES(?1, ?2, strftime('%Y-%m-%dT%H:%M:%SZ', 'now'))");
  bind_text(db, path, insert.get(), 1, key);
  bind_text(db, path, insert.get(), 2, figures);
  if (sqlite3_step(insert.get()) != SQLITE_DONE) fail(db, path, "put " + key);
}

std::string job_folder_or_default(const std::string& folder) {
  if (!folder.empty()) return folder;
  const char* tmpdir = std::getenv("TMPDIR");
  if (tmpdir && *tmpdir) return tmpdir;
  return "/tmp";
}

// Whole-file lock beside the shared cache, so that merges of one host take turns
class MergeLock {
 public:
  explicit MergeLock(const std::string& path) : descriptor_(::open(path.c_str(), O_RDWR | O_CREAT, 0644)) {
    if (descriptor_ < 0) throw std::runtime_error("run cache lock " + path + ": " + std::strerror(errno));
    if (::flock(descriptor_, LOCK_EX) != 0) {
      int error = errno;
      ::close(descriptor_);
      throw std::runtime_error("run cache lock " + path + ": " + std::strerror(error));
    }
  }
  ~MergeLock() { ::close(descriptor_); }
  MergeLock(const MergeLock&) = delete;
  MergeLock& operator=(const MergeLock&) = delete;

 private:
  int descriptor_;
};

struct JobRow {
  std::string figures;
  std::string file;
};

// Every row of one job file, or an error that names the file
std::vector<std::pair<std::string, std::string>> read_job_file(const std::string& path) {
  std::error_code error;
  if (!std::filesystem::is_regular_file(path, error)) throw input_error(path, 0, "job cache is missing");
  if (std::filesystem::file_size(path, error) == 0)
    throw input_error(path, 0, "job cache is empty (0 bytes), so it was cut short; nothing is merged");

  std::string uri = "file:" + path + "?immutable=1";
  sqlite3* raw = nullptr;
  if (sqlite3_open_v2(uri.c_str(), &raw, SQLITE_OPEN_READONLY | SQLITE_OPEN_URI, nullptr) != SQLITE_OK) {
    std::string message = raw ? sqlite3_errmsg(raw) : "out of memory";
    sqlite3_close_v2(raw);
    throw input_error(path, 0, "job cache cannot be opened: " + message);
  }
  std::unique_ptr<sqlite3, int (*)(sqlite3*)> db(raw, sqlite3_close_v2);
  auto garbled = [&](const std::string& what) {
    return input_error(path, 0, "job cache is garbled (" + what + "); nothing is merged");
  };

  sqlite3_stmt* check = nullptr;
  if (sqlite3_prepare_v2(db.get(), "PRAGMA quick_check", -1, &check, nullptr) != SQLITE_OK) {
    sqlite3_finalize(check);
    throw garbled(sqlite3_errmsg(db.get()));
  }
  Statement check_statement(check);
  std::string verdict;
  int step = 0;
  while ((step = sqlite3_step(check)) == SQLITE_ROW) verdict += column_text(check, 0) + ";";
  if (step != SQLITE_DONE) throw garbled(sqlite3_errmsg(db.get()));
  if (verdict != "ok;") throw garbled("quick_check: " + verdict);
  check_statement.reset();

  sqlite3_stmt* select = nullptr;
  if (sqlite3_prepare_v2(db.get(), "SELECT key, figures FROM runs", -1, &select, nullptr) != SQLITE_OK) {
    sqlite3_finalize(select);
    throw garbled(sqlite3_errmsg(db.get()));
  }
  Statement select_statement(select);
  std::vector<std::pair<std::string, std::string>> rows;
  while ((step = sqlite3_step(select)) == SQLITE_ROW) {
    std::string key = column_text(select, 0);
    std::string figures = column_text(select, 1);
    nlohmann::json parsed = nlohmann::json::parse(figures, nullptr, false);
    if (key.empty() || parsed.is_discarded() || !parsed.is_object())
      throw garbled("row " + std::to_string(rows.size() + 1) + " has no key or no figures");
    rows.emplace_back(std::move(key), std::move(figures));
  }
  if (step != SQLITE_DONE) throw garbled(sqlite3_errmsg(db.get()));
  return rows;
}

}  // namespace

RunCache::RunCache(const std::string& path) : RunCache(CacheFiles{path, "", ""}) {}

RunCache::RunCache(const CacheFiles& files) : path_(files.shared), shared_path_(files.shared), job_path_(files.job) {
  if (!job_path_.empty() && shared_path_ == kPrivateCache)
    throw std::invalid_argument("run cache: a job file needs a shared cache on disk");
  try {
    if (job_path_.empty()) {
      open_shared_for_jobs();
    } else {
      open_read_only_shared();
      open_job_file(job_folder_or_default(files.job_folder));
    }
  } catch (...) {
    sqlite3_close_v2(db_);
    sqlite3_close_v2(shared_);
    db_ = nullptr;
    shared_ = nullptr;
    if (!job_path_.empty() && path_ != shared_path_) std::remove(path_.c_str());
    throw;
  }
}

void RunCache::open_shared_for_jobs() {
  if (path_ != kPrivateCache) make_parent(path_);
  db_ = open_database(path_, SQLITE_OPEN_READWRITE | SQLITE_OPEN_CREATE | SQLITE_OPEN_FULLMUTEX, "open");

  // A private in-memory cache serves commands that only write decks; it has no journal to share
  if (path_ == kPrivateCache) {
    create_runs_table(db_, path_);
    return;
  }

  // SQLite reports a lock on the switch to WAL at once, without its busy handler, while a
  // parallel job creates the same file, so the switch is retried a bounded number of times.
  Statement journal = prepare(db_, path_, "PRAGMA journal_mode=WAL");
  for (int attempt = 0;; ++attempt) {
    int step = sqlite3_step(journal.get());
    if (step == SQLITE_ROW) break;
    bool locked = step == SQLITE_BUSY || step == SQLITE_LOCKED;
    if (!locked || attempt >= kWalAttempts) fail(db_, path_, "set WAL mode");
    sqlite3_reset(journal.get());
    std::this_thread::sleep_for(std::chrono::milliseconds(50));
  }
  std::string mode = column_text(journal.get(), 0);
  if (mode != "wal")
    throw std::runtime_error("run cache " + path_ + ": WAL mode refused (journal mode is " + mode + ")");
  journal.reset();

  create_runs_table(db_, path_);
}

// WAL needs shared memory, which hosts can't share, so a job of another host reads only a cache in
// rollback mode. The merge before the jobs leaves it so.
void RunCache::open_read_only_shared() {
  std::error_code error;
  if (!std::filesystem::is_regular_file(shared_path_, error))
    throw input_error(shared_path_, 0,
                      "shared run cache is missing; in cluster mode it is made before the jobs by "
                      "`pushout cache-merge --into " + shared_path_ + "`");
  if (wal_header(shared_path_))
    throw input_error(shared_path_, 0,
                      "shared run cache is in WAL mode, which jobs of other hosts can't read; "
                      "`pushout cache-merge --into " + shared_path_ + "` turns it to rollback mode");
  shared_ = open_database(shared_path_, SQLITE_OPEN_READONLY | SQLITE_OPEN_FULLMUTEX, "open read-only");
  Statement probe = prepare(shared_, shared_path_, "SELECT key FROM runs LIMIT 1");
}

// The job's file starts from what an earlier attempt of the same job handed back
void RunCache::open_job_file(const std::string& folder) {
  std::error_code error;
  std::filesystem::create_directories(folder, error);
  if (error) throw std::runtime_error("job run cache folder " + folder + ": " + error.message());
  std::string pattern = (std::filesystem::path(folder) / "pushout-job-XXXXXX").string();
  std::vector<char> name(pattern.begin(), pattern.end());
  name.push_back('\0');
  int descriptor = ::mkstemp(name.data());
  if (descriptor < 0) throw std::runtime_error("job run cache in " + folder + ": " + std::strerror(errno));
  ::close(descriptor);
  path_ = name.data();

  if (std::filesystem::is_regular_file(job_path_, error) && std::filesystem::file_size(job_path_, error) > 0) {
    std::filesystem::copy_file(job_path_, path_, std::filesystem::copy_options::overwrite_existing, error);
    if (error) throw std::runtime_error("job run cache " + job_path_ + ": cannot copy to " + path_ + ": " +
                                        error.message());
  }
  db_ = open_database(path_, SQLITE_OPEN_READWRITE | SQLITE_OPEN_FULLMUTEX, "open job file");
  execute(db_, path_, "PRAGMA journal_mode=DELETE");
  create_runs_table(db_, path_);
}

sqlite3* RunCache::writable() {
  if (!db_) throw std::logic_error("run cache " + job_path_ + ": used after it was handed back");
  return db_;
}

void RunCache::hand_back() {
  if (!cluster_mode() || handed_back_) return;
  handed_back_ = true;
  sqlite3_close_v2(shared_);
  shared_ = nullptr;
  int closed = sqlite3_close(db_);
  db_ = nullptr;
  if (closed != SQLITE_OK) throw std::runtime_error("job run cache " + path_ + ": close failed");

  // Copy beside the job file, then rename, so that the merge never sees half a file
  make_parent(job_path_);
  std::string partial = job_path_ + ".part";
  std::error_code error;
  std::filesystem::copy_file(path_, partial, std::filesystem::copy_options::overwrite_existing, error);
  if (!error) std::filesystem::rename(partial, job_path_, error);
  if (error) throw std::runtime_error("job run cache " + path_ + ": cannot hand back to " + job_path_ + ": " +
                                      error.message() + " (the runs stay in " + path_ + ")");
  std::filesystem::remove(path_, error);
}

RunCache::~RunCache() {
  try {
    hand_back();
  } catch (const std::exception& error) {
    std::fprintf(stderr, "%s\n", error.what());
  }
  sqlite3_close_v2(db_);
  sqlite3_close_v2(shared_);
}

std::optional<std::string> RunCache::get(const std::string& key) {
  if (auto figures = lookup(writable(), path_, key)) return figures;
  if (shared_) return lookup(shared_, shared_path_, key);
  return std::nullopt;
}

void RunCache::put(const std::string& key, const std::string& figures_json) {
  store(writable(), path_, key, figures_json);
}

std::int64_t RunCache::count() {
  sqlite3* db = writable();
  Statement query = prepare(db, path_, "SELECT COUNT(*) FROM runs");
  if (sqlite3_step(query.get()) != SQLITE_ROW) fail(db, path_, "count");
  return sqlite3_column_int64(query.get(), 0);
}

MergeSummary merge_run_caches(const std::string& shared, const std::vector<std::string>& jobs) {
  if (shared == kPrivateCache) throw std::invalid_argument("run cache merge: the shared cache must be a file");
  make_parent(shared);
  MergeLock lock(shared + ".lock");

  // Read and check every job file first
  MergeSummary summary;
  std::map<std::string, JobRow> incoming;
  for (const auto& job : jobs) {
    for (auto& [key, figures] : read_job_file(job)) {
      ++summary.rows;
      auto [found, inserted] = incoming.emplace(key, JobRow{figures, job});
      if (!inserted && found->second.figures != figures)
        throw InputError("run " + key + " has other figures in " + job + " than in " + found->second.file +
                         ", so a run did not reproduce; nothing is merged");
    }
    ++summary.files;
  }

  std::unique_ptr<sqlite3, int (*)(sqlite3*)> db(
      open_database(shared, SQLITE_OPEN_READWRITE | SQLITE_OPEN_CREATE | SQLITE_OPEN_FULLMUTEX, "open for merge"),
      sqlite3_close_v2);
  Statement journal = prepare(db.get(), shared, "PRAGMA journal_mode=DELETE");
  if (sqlite3_step(journal.get()) != SQLITE_ROW || column_text(journal.get(), 0) != "delete")
    throw std::runtime_error("run cache " + shared +
                             ": cannot leave WAL mode, so another process still has it open");
  journal.reset();
  create_runs_table(db.get(), shared);

  // One transaction: a conflict leaves the shared cache as it was
  execute(db.get(), shared, "BEGIN IMMEDIATE");
  try {
    for (const auto& [key, row] : incoming) {
      auto present = lookup(db.get(), shared, key);
      if (present && *present != row.figures)
        throw InputError("run " + key + " has other figures in " + row.file + " than in " + shared +
                         ", so a run did not reproduce; nothing is merged");
      if (present) {
        ++summary.present;
        continue;
      }
      store(db.get(), shared, key, row.figures);
      ++summary.added;
    }
    execute(db.get(), shared, "COMMIT");
  } catch (...) {
    sqlite3_exec(db.get(), "ROLLBACK", nullptr, nullptr, nullptr);
    throw;
  }

  Statement count = prepare(db.get(), shared, "SELECT COUNT(*) FROM runs");
  if (sqlite3_step(count.get()) != SQLITE_ROW) fail(db.get(), shared, "count");
  summary.total = sqlite3_column_int64(count.get(), 0);
  return summary;
}

}  // namespace pl
