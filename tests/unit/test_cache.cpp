#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include "cache/cache.h"
#include "common/error.h"
#include "test_support.h"

namespace fs = std::filesystem;

namespace {

class CacheTest : public pl::FolderTest {};

}  // namespace

TEST(Sha256, KnownValueOfAbc) {
  EXPECT_EQ(pl::sha256_hex("abc"),
            "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Sha256, EmptyText) {
  EXPECT_EQ(pl::sha256_hex(""),
            "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}

TEST_F(CacheTest, FileHashMatchesTextHash) {
  std::string text(200000, 'x');
  text += "tail";
  std::ofstream(file("deck.sp"), std::ios::binary) << text;
  EXPECT_EQ(pl::sha256_file(file("deck.sp")), pl::sha256_hex(text));
}

TEST_F(CacheTest, MissingFileHashFails) {
  EXPECT_THROW(pl::sha256_file(file("absent.sp")), pl::InputError);
  EXPECT_THROW(pl::sha256_file(folder_.string()), pl::InputError);
}

TEST_F(CacheTest, PutGetRoundTrip) {
  pl::RunCache cache(file("cache.sqlite"));
  cache.put("key1", R"({"delay_ps": 41.25})");
  auto figures = cache.get("key1");
  ASSERT_TRUE(figures.has_value());
  EXPECT_EQ(*figures, R"({"delay_ps": 41.25})");
}

TEST_F(CacheTest, UnknownKeyGivesNothing) {
  pl::RunCache cache(file("cache.sqlite"));
  EXPECT_FALSE(cache.get("absent").has_value());
}

TEST_F(CacheTest, PutReplacesAndCounts) {
  pl::RunCache cache(file("cache.sqlite"));
  EXPECT_EQ(cache.count(), 0);
  cache.put("a", "{}");
  cache.put("b", "{}");
  EXPECT_EQ(cache.count(), 2);
  cache.put("a", R"({"x": 1})");
  EXPECT_EQ(cache.count(), 2);
  EXPECT_EQ(*cache.get("a"), R"({"x": 1})");
}

TEST_F(CacheTest, RowsSurviveReopen) {
  {
    pl::RunCache cache(file("cache.sqlite"));
    cache.put("a", "[1]");
  }
  pl::RunCache cache(file("cache.sqlite"));
  EXPECT_EQ(*cache.get("a"), "[1]");
}

TEST_F(CacheTest, TwoHandlesShareRows) {
  pl::RunCache first(file("cache.sqlite"));
  pl::RunCache second(file("cache.sqlite"));
  first.put("from_first", "1");
  second.put("from_second", "2");
  EXPECT_EQ(*second.get("from_first"), "1");
  EXPECT_EQ(*first.get("from_second"), "2");
  EXPECT_EQ(first.count(), 2);
  EXPECT_EQ(second.count(), 2);
}

TEST_F(CacheTest, UsesWriteAheadLog) {
  pl::RunCache cache(file("cache.sqlite"));
  cache.put("a", "{}");
  EXPECT_TRUE(fs::exists(file("cache.sqlite-wal")));
}

TEST_F(CacheTest, ParallelWritersShareFile) {
  const int per_writer = 100;
  std::vector<std::thread> writers;
  for (int writer = 0; writer < 2; ++writer) {
    writers.emplace_back([&, writer] {
      pl::RunCache cache(file("cache.sqlite"));
      for (int i = 0; i < per_writer; ++i)
        cache.put(std::to_string(writer) + "_" + std::to_string(i), "{}");
    });
  }
  for (auto& thread : writers) thread.join();
  pl::RunCache cache(file("cache.sqlite"));
  EXPECT_EQ(cache.count(), 2 * per_writer);
}

TEST_F(CacheTest, CreatesParentFolders) {
  pl::RunCache cache(file("deep/er/cache.sqlite"));
  cache.put("a", "{}");
  EXPECT_TRUE(fs::exists(file("deep/er/cache.sqlite")));
}

TEST(RunCache, UnwritableRootFails) {
  EXPECT_THROW(pl::RunCache("/proc/nope/cache.sqlite"), std::runtime_error);
}

TEST_F(CacheTest, GarbledDatabaseFails) {
  std::ofstream(file("cache.sqlite")) << std::string(4096, 'g');
  try {
    pl::RunCache cache(file("cache.sqlite"));
    FAIL() << "garbled database was accepted";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find(file("cache.sqlite")), std::string::npos) << error.what();
  }
}

// The private cache keeps rows for its own lifetime only and writes no file
TEST_F(CacheTest, PrivateCacheWritesNoFile) {
  fs::current_path(file(""));
  {
    pl::RunCache cache(pl::kPrivateCache);
    cache.put("a", "{}");
    EXPECT_EQ(cache.count(), 1);
    EXPECT_EQ(cache.get("a").value_or(""), "{}");
  }
  pl::RunCache fresh(pl::kPrivateCache);
  EXPECT_EQ(fresh.count(), 0);
  EXPECT_TRUE(fs::is_empty(file("")));
  fs::current_path(PROJECT_ROOT);
}
