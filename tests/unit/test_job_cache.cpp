#include <gtest/gtest.h>
#include <sqlite3.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <string>
#include <vector>

#include "cache/cache.h"
#include "common/error.h"
#include "test_support.h"

namespace fs = std::filesystem;

namespace {

class JobCacheTest : public pl::FolderTest {
 protected:
  // A job file as a cluster job leaves it: its own rows, handed back
  std::string job_file(const std::string& name, const std::vector<std::pair<std::string, std::string>>& rows) {
    std::string shared = file("shared.sqlite");
    if (!fs::exists(shared)) pl::merge_run_caches(shared, {});
    pl::RunCache cache(pl::CacheFiles{shared, file(name), file("node")});
    for (const auto& [key, figures] : rows) cache.put(key, figures);
    cache.hand_back();
    return file(name);
  }

  static std::vector<std::string> keys_of(const std::string& path) {
    sqlite3* db = nullptr;
    std::vector<std::string> keys;
    if (sqlite3_open_v2(path.c_str(), &db, SQLITE_OPEN_READONLY, nullptr) == SQLITE_OK) {
      sqlite3_stmt* select = nullptr;
      sqlite3_prepare_v2(db, "SELECT key FROM runs", -1, &select, nullptr);
      while (select && sqlite3_step(select) == SQLITE_ROW)
        keys.emplace_back(reinterpret_cast<const char*>(sqlite3_column_text(select, 0)));
      sqlite3_finalize(select);
    }
    sqlite3_close(db);
    return keys;
  }

  static std::int64_t rows_of(const std::string& path) { return static_cast<std::int64_t>(keys_of(path).size()); }
};

}  // namespace

// Merge

TEST_F(JobCacheTest, SharedKeyWithEqualFiguresKeepsOneRow) {
  std::string first = job_file("first.sqlite", {{"k1", R"({"a":1})"}, {"k2", R"({"a":2})"}});
  std::string second = job_file("second.sqlite", {{"k2", R"({"a":2})"}, {"k3", R"({"a":3})"}});

  auto summary = pl::merge_run_caches(file("shared.sqlite"), {first, second});
  EXPECT_EQ(summary.files, 2);
  EXPECT_EQ(summary.rows, 4);
  EXPECT_EQ(summary.added, 3);
  EXPECT_EQ(summary.present, 0);
  EXPECT_EQ(summary.total, 3);

  // Merging the same files again finds every key present
  summary = pl::merge_run_caches(file("shared.sqlite"), {second, first});
  EXPECT_EQ(summary.added, 0);
  EXPECT_EQ(summary.present, 3);
  EXPECT_EQ(summary.total, 3);
}

TEST_F(JobCacheTest, SharedKeyWithOtherFiguresFailsAndNamesKeyAndFiles) {
  std::string first = job_file("first.sqlite", {{"k1", R"({"a":1})"}, {"k9", R"({"a":9})"}});
  std::string second = job_file("second.sqlite", {{"k9", R"({"a":9.5})"}});

  for (const auto& order : {std::vector<std::string>{first, second}, std::vector<std::string>{second, first}}) {
    std::string message = pl::input_error_of([&] { pl::merge_run_caches(file("shared.sqlite"), order); });
    EXPECT_NE(message.find("k9"), std::string::npos) << message;
    EXPECT_NE(message.find(first), std::string::npos) << message;
    EXPECT_NE(message.find(second), std::string::npos) << message;
  }
  EXPECT_EQ(rows_of(file("shared.sqlite")), 0);
}

TEST_F(JobCacheTest, KeyWithOtherFiguresThanTheSharedCacheFailsAndMergesNothing) {
  std::string first = job_file("first.sqlite", {{"k1", R"({"a":1})"}});
  pl::merge_run_caches(file("shared.sqlite"), {first});
  std::string second = job_file("second.sqlite", {{"k0", R"({"a":0})"}, {"k1", R"({"a":1.25})"}});

  std::string message = pl::input_error_of([&] { pl::merge_run_caches(file("shared.sqlite"), {second}); });
  EXPECT_NE(message.find("k1"), std::string::npos) << message;
  EXPECT_NE(message.find(file("shared.sqlite")), std::string::npos) << message;
  EXPECT_NE(message.find(second), std::string::npos) << message;
  EXPECT_EQ(keys_of(file("shared.sqlite")), std::vector<std::string>{"k1"});
}

TEST_F(JobCacheTest, GarbledJobFileFailsAndNamesTheFile) {
  std::string good = job_file("good.sqlite", {{"k1", R"({"a":1})"}});
  std::ofstream(file("garbled.sqlite"), std::ios::binary) << std::string(4096, 'x');

  std::string message =
      pl::input_error_of([&] { pl::merge_run_caches(file("shared.sqlite"), {good, file("garbled.sqlite")}); });
  EXPECT_NE(message.find(file("garbled.sqlite")), std::string::npos) << message;
  EXPECT_EQ(rows_of(file("shared.sqlite")), 0);
}

TEST_F(JobCacheTest, TruncatedJobFileFailsAndNamesTheFile) {
  std::vector<std::pair<std::string, std::string>> rows;
  for (int index = 0; index < 400; ++index)
    rows.emplace_back("key" + std::to_string(index), R"({"figures":")" + std::string(200, 'f') + "\"}");
  std::string whole = job_file("whole.sqlite", rows);
  auto size = fs::file_size(whole);
  ASSERT_GT(size, 16384u);
  fs::copy_file(whole, file("cut.sqlite"));
  fs::resize_file(file("cut.sqlite"), size / 2);

  std::string message = pl::input_error_of([&] { pl::merge_run_caches(file("shared.sqlite"), {file("cut.sqlite")}); });
  EXPECT_NE(message.find(file("cut.sqlite")), std::string::npos) << message;
  EXPECT_EQ(rows_of(file("shared.sqlite")), 0);
}

TEST_F(JobCacheTest, ZeroByteOrMissingJobFileFails) {
  std::ofstream(file("zero.sqlite"), std::ios::binary);
  pl::expect_input_error([&] { pl::merge_run_caches(file("shared.sqlite"), {file("zero.sqlite")}); },
                         file("zero.sqlite"));
  pl::expect_input_error([&] { pl::merge_run_caches(file("shared.sqlite"), {file("absent.sqlite")}); },
                         file("absent.sqlite"));
}

TEST_F(JobCacheTest, JobFileWithNoRowsMergesNothingAndPasses) {
  std::string first = job_file("first.sqlite", {{"k1", R"({"a":1})"}});
  pl::merge_run_caches(file("shared.sqlite"), {first});
  std::string empty = job_file("empty.sqlite", {});

  auto summary = pl::merge_run_caches(file("shared.sqlite"), {empty});
  EXPECT_EQ(summary.files, 1);
  EXPECT_EQ(summary.rows, 0);
  EXPECT_EQ(summary.added, 0);
  EXPECT_EQ(summary.total, 1);
}

TEST_F(JobCacheTest, MergedRowsEqualTheDistinctKeysOfTheJobFiles) {
  std::vector<std::string> jobs;
  for (int job = 0; job < 5; ++job) {
    std::vector<std::pair<std::string, std::string>> rows;
    for (int run = 0; run < 7; ++run) {
      int key = job * 4 + run;  // neighbouring jobs share three keys
      rows.emplace_back("k" + std::to_string(key), "{\"v\":" + std::to_string(key) + "}");
    }
    jobs.push_back(job_file("job" + std::to_string(job) + ".sqlite", rows));
  }

  std::set<std::string> distinct;
  std::int64_t rows = 0;
  for (const auto& job : jobs) {
    for (const auto& key : keys_of(job)) distinct.insert(key);
    rows += rows_of(job);
  }

  auto summary = pl::merge_run_caches(file("shared.sqlite"), jobs);
  EXPECT_EQ(summary.rows, rows);
  EXPECT_EQ(summary.total, static_cast<std::int64_t>(distinct.size()));
  EXPECT_EQ(rows_of(file("shared.sqlite")), static_cast<std::int64_t>(distinct.size()));
  EXPECT_EQ(distinct.size(), 23u);
}

// Cluster mode

TEST_F(JobCacheTest, ClusterJobWritesNothingToTheSharedCache) {
  std::string seed = job_file("seed.sqlite", {{"old", R"({"a":1})"}});
  std::string shared = file("shared.sqlite");
  pl::merge_run_caches(shared, {seed});
  auto size = fs::file_size(shared);
  auto modified = fs::last_write_time(shared);
  std::string hash = pl::sha256_file(shared);

  {
    pl::RunCache cache(pl::CacheFiles{shared, file("job.sqlite"), file("node")});
    EXPECT_TRUE(cache.cluster_mode());
    EXPECT_EQ(*cache.get("old"), R"({"a":1})");
    EXPECT_FALSE(cache.get("new").has_value());
    cache.put("new", R"({"a":2})");
    EXPECT_EQ(*cache.get("new"), R"({"a":2})");
    EXPECT_EQ(cache.count(), 1);
    cache.hand_back();
  }

  EXPECT_EQ(fs::file_size(shared), size);
  EXPECT_EQ(fs::last_write_time(shared), modified);
  EXPECT_EQ(pl::sha256_file(shared), hash);
  EXPECT_FALSE(fs::exists(shared + "-wal"));
  EXPECT_FALSE(fs::exists(shared + "-journal"));
  EXPECT_EQ(keys_of(file("job.sqlite")), std::vector<std::string>{"new"});
  EXPECT_TRUE(fs::is_empty(file("node")));
}

TEST_F(JobCacheTest, ClusterJobRefusesAMissingOrWalSharedCache) {
  pl::expect_input_error(
      [&] { pl::RunCache cache(pl::CacheFiles{file("absent.sqlite"), file("job.sqlite"), file("node")}); },
      file("absent.sqlite"));

  // A cache of one host's jobs is in WAL mode until a merge turns it to rollback mode
  { pl::RunCache local(file("wal.sqlite")); local.put("k", "{}"); }
  pl::expect_input_error(
      [&] { pl::RunCache cache(pl::CacheFiles{file("wal.sqlite"), file("job.sqlite"), file("node")}); }, "WAL mode");
  pl::merge_run_caches(file("wal.sqlite"), {});
  pl::RunCache cache(pl::CacheFiles{file("wal.sqlite"), file("job.sqlite"), file("node")});
  EXPECT_EQ(*cache.get("k"), "{}");
}

TEST_F(JobCacheTest, JobKeepsWhatAnEarlierAttemptHandedBack) {
  job_file("job.sqlite", {{"first", R"({"a":1})"}});
  {
    pl::RunCache cache(pl::CacheFiles{file("shared.sqlite"), file("job.sqlite"), file("node")});
    EXPECT_EQ(*cache.get("first"), R"({"a":1})");
    cache.put("second", R"({"a":2})");
  }
  auto keys = keys_of(file("job.sqlite"));
  EXPECT_EQ(std::set<std::string>(keys.begin(), keys.end()), (std::set<std::string>{"first", "second"}));
}

TEST_F(JobCacheTest, JobFileGoesToTmpdirWithoutAFolder) {
  pl::merge_run_caches(file("shared.sqlite"), {});
  fs::create_directories(file("tmpdir"));
  const char* old = std::getenv("TMPDIR");
  std::string saved = old ? old : "";
  ::setenv("TMPDIR", file("tmpdir").c_str(), 1);
  {
    pl::RunCache cache(pl::CacheFiles{file("shared.sqlite"), file("job.sqlite"), ""});
    cache.put("k", "{}");
    EXPECT_FALSE(fs::is_empty(file("tmpdir")));
  }
  if (old) ::setenv("TMPDIR", saved.c_str(), 1); else ::unsetenv("TMPDIR");
  EXPECT_TRUE(fs::is_empty(file("tmpdir")));
  EXPECT_EQ(keys_of(file("job.sqlite")), std::vector<std::string>{"k"});
}
