#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "opwear/cache.h"

namespace opwear {
namespace {

namespace fs = std::filesystem;

std::string scratch(const std::string& name) {
  fs::path folder = fs::path(testing::TempDir()) / ("opwear_cache_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  return (folder / name).string();
}

TEST(Cache, HitAndMiss) {
  std::string path = scratch("hit.sqlite");
  fs::remove(path);
  Cache cache(path);
  EXPECT_FALSE(cache.get("deck-a").has_value());
  cache.put("deck-a", {1.5, -2.25, 3e-12});
  auto hit = cache.get("deck-a");
  ASSERT_TRUE(hit.has_value());
  EXPECT_EQ(*hit, (std::vector<double>{1.5, -2.25, 3e-12}));
  EXPECT_FALSE(cache.get("deck-b").has_value());
}

TEST(Cache, KeptAcrossOpens) {
  std::string path = scratch("kept.sqlite");
  fs::remove(path);
  { Cache(path).put("deck", {0.1234567890123456789}); }
  auto hit = Cache(path).get("deck");
  ASSERT_TRUE(hit.has_value());
  EXPECT_DOUBLE_EQ(hit->at(0), 0.1234567890123456789);
}

TEST(Cache, ChangedModelFileMisses) {
  std::string top = scratch("models.lib");
  std::string part = scratch("part.spice");
  std::ofstream(top) << ".lib tt\n.include part.spice\n.endl tt\n";
  std::ofstream(part) << ".param a = 1\n";
  std::string before = model_hash(top);
  EXPECT_EQ(before, model_hash(top));

  std::ofstream(part) << ".param a = 2\n";
  std::string after = model_hash(top);
  EXPECT_NE(before, after);

  std::string path = scratch("models.sqlite");
  fs::remove(path);
  Cache cache(path);
  cache.put(sha256_hex("deck\n" + before), {1.0});
  EXPECT_TRUE(cache.get(sha256_hex("deck\n" + before)).has_value());
  EXPECT_FALSE(cache.get(sha256_hex("deck\n" + after)).has_value());
}

TEST(Cache, MissingModelFileFails) {
  std::string top = scratch("broken.lib");
  std::ofstream(top) << ".include nosuch.spice\n";
  EXPECT_THROW(model_hash(top), std::runtime_error);
}

TEST(Cache, Sha256KnownValue) {
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

}  // namespace
}  // namespace opwear
