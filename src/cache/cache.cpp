#include "cache/cache.h"

#include <openssl/evp.h>
#include <sqlite3.h>

#include <array>
#include <chrono>
#include <thread>
#include <filesystem>
#include <fstream>
#include <memory>
#include <stdexcept>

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

RunCache::RunCache(const std::string& path) : path_(path) {
  // Parent folders
  std::filesystem::path parent = std::filesystem::path(path).parent_path();
  if (!parent.empty() && path != kPrivateCache) {
    std::error_code error;
    std::filesystem::create_directories(parent, error);
    if (error)
      throw std::runtime_error("run cache " + path + ": cannot create folder " + parent.string() +
                               ": " + error.message());
  }

  // Open and configure
  int flags = SQLITE_OPEN_READWRITE | SQLITE_OPEN_CREATE | SQLITE_OPEN_FULLMUTEX;
  if (sqlite3_open_v2(path.c_str(), &db_, flags, nullptr) != SQLITE_OK) {
    std::string message = db_ ? sqlite3_errmsg(db_) : "out of memory";
    sqlite3_close_v2(db_);
    db_ = nullptr;
    throw std::runtime_error("run cache " + path + ": open: " + message);
  }

  try {
    // Parallel jobs write to the same file, so a writer waits up to a minute for the lock
    // instead of failing at once.
    if (sqlite3_busy_timeout(db_, 60000) != SQLITE_OK) fail(db_, path_, "busy timeout");

    // A private in-memory cache serves commands that only write decks; it has no journal to share
    if (path_ == kPrivateCache) {
      create_table();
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
    const unsigned char* mode = sqlite3_column_text(journal.get(), 0);
    std::string mode_text = mode ? reinterpret_cast<const char*>(mode) : "";
    if (mode_text != "wal")
      throw std::runtime_error("run cache " + path_ + ": WAL mode refused (journal mode is " +
                               mode_text + ")");
    journal.reset();

    create_table();
  } catch (...) {
    sqlite3_close_v2(db_);
    db_ = nullptr;
    throw;
  }
}

void RunCache::create_table() {
  char* message = nullptr;
  const char* schema =
      "CREATE TABLE IF NOT EXISTS runs("
      "key TEXT PRIMARY KEY, figures TEXT NOT NULL, created TEXT)";
  if (sqlite3_exec(db_, schema, nullptr, nullptr, &message) != SQLITE_OK) {
    std::string text = message ? message : "unknown error";
    sqlite3_free(message);
    throw std::runtime_error("run cache " + path_ + ": create table: " + text);
  }
}

RunCache::~RunCache() { sqlite3_close_v2(db_); }

std::optional<std::string> RunCache::get(const std::string& key) {
  Statement query = prepare(db_, path_, "SELECT figures FROM runs WHERE key = ?1");
  bind_text(db_, path_, query.get(), 1, key);

  int result = sqlite3_step(query.get());
  if (result == SQLITE_DONE) return std::nullopt;
  if (result != SQLITE_ROW) fail(db_, path_, "get " + key);
  const unsigned char* text = sqlite3_column_text(query.get(), 0);
  int size = sqlite3_column_bytes(query.get(), 0);
  if (!text) return std::string();
  return std::string(reinterpret_cast<const char*>(text), static_cast<std::size_t>(size));
}

void RunCache::put(const std::string& key, const std::string& figures_json) {
  Statement insert = prepare(db_, path_,
                             "INSERT OR REPLACE INTO runs(key, figures, created) "
                             "VALUES(?1, ?2, strftime('%Y-%m-%dT%H:%M:%SZ', 'now'))");
  bind_text(db_, path_, insert.get(), 1, key);
  bind_text(db_, path_, insert.get(), 2, figures_json);
  if (sqlite3_step(insert.get()) != SQLITE_DONE) fail(db_, path_, "put " + key);
}

std::int64_t RunCache::count() {
  Statement query = prepare(db_, path_, "SELECT COUNT(*) FROM runs");
  if (sqlite3_step(query.get()) != SQLITE_ROW) fail(db_, path_, "count");
  return sqlite3_column_int64(query.get(), 0);
}

}  // namespace pl
