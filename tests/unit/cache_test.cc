#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "opwear/cache.h"
#include "opwear/characterise.h"
#include "opwear/liberty_reader.h"
#include "opwear/plan.h"
#include "support.h"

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

CellSetup inverter() {
  Corner corner = load_corner(support::source_dir() + "/corners/tt_025C_1v80.toml");
  return prepare_cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", support::source_dir() + "/cells",
                      read_liberty(kit_liberty_path("tt_025C_1v80")), corner,
                      support::read_text(support::source_dir() + "/decks/arc.sp"));
}

// jobs that the planner makes for one run, none where the cache holds it
std::size_t planned(const std::vector<CellSetup>& cells, const std::string& environment, const RunSpec& run,
                    Cache& cache) {
  detail::Planner planner{cells, environment, 0.02, {}, {}};
  std::map<std::string, std::vector<double>> known;
  planner.add(0, run, cache, known);
  return planner.jobs.size();
}

TEST(CacheKey, ChangedMeasuringDigestMisses) {
  std::vector<CellSetup> cells = {inverter()};
  RunSpec run = fresh_point(0, 0.1, 0.01);
  std::string environment = detail::run_environment();
  EXPECT_NE(environment.find(std::string("\nmeasuring ") + detail::kMeasuringDigest), std::string::npos);

  std::string path = scratch("measuring.sqlite");
  fs::remove(path);
  Cache cache(path);
  cache.put(deck_key(canonical_deck(cells[0], run), environment), std::vector<double>(kRunFigures, 1.0));
  EXPECT_EQ(planned(cells, environment, run, cache), 0u);
  EXPECT_EQ(planned(cells, detail::run_environment(detail::kMeasuringDigest), run, cache), 0u);

  std::string other = detail::kMeasuringDigest;
  other.back() = other.back() == '0' ? '1' : '0';
  EXPECT_EQ(planned(cells, detail::run_environment(other), run, cache), 1u);
  EXPECT_EQ(planned(cells, detail::run_environment(""), run, cache), 1u);
}

TEST(CacheKey, ChangedRunSettingMisses) {
  std::vector<CellSetup> cells = {inverter()};
  RunSpec run = fresh_point(0, 0.1, 0.01);
  std::string environment = "environment";
  std::string path = scratch("settings.sqlite");
  fs::remove(path);
  Cache cache(path);
  cache.put(deck_key(canonical_deck(cells[0], run), environment), std::vector<double>(kRunFigures, 1.0));
  EXPECT_EQ(planned(cells, environment, run, cache), 0u);

  std::vector<RunSpec> changed(5, run);
  changed[0].step_scale = 0.5;
  changed[1].step_scale = 1.000001;
  changed[2].window_scale = 1.000001;
  changed[3].fixed_step = true;
  changed[4].alone = true;
  for (std::size_t k = 0; k < changed.size(); ++k) EXPECT_EQ(planned(cells, environment, changed[k], cache), 1u) << k;
}

TEST(CacheKey, DeckNamesEveryWatchedInternalNet) {
  CellSetup cell = prepare_cell("sky130_fd_sc_hd__lpflow_inputiso0n_1", support::source_dir() + "/cells",
                                read_liberty(kit_liberty_path("tt_025C_1v80")),
                                load_corner(support::source_dir() + "/corners/tt_025C_1v80.toml"),
                                support::read_text(support::source_dir() + "/decks/arc.sp"));
  std::vector<std::string> nets = cell.subckt.internal_gate_nets();
  ASSERT_FALSE(nets.empty());
  std::string deck = canonical_deck(cell, fresh_point(0, 0.1, 0.01));
  for (const auto& net : nets) EXPECT_NE(deck.find("v(xdut." + net + ")"), std::string::npos) << net;

  EXPECT_NE(canonical_deck(inverter(), fresh_point(0, 0.1, 0.01)).find("watched internal nets none"),
            std::string::npos);
}

// the listed sources copied under a fresh root, with the digest script run on the copy
struct DigestRun {
  fs::path root;
  std::vector<std::string> sources;

  explicit DigestRun(const std::string& name) : root(scratch(name)) {
    fs::remove_all(root);
    std::istringstream names(detail::kMeasuringSources);
    std::string source;
    while (names >> source) {
      sources.push_back(source);
      fs::create_directories((root / source).parent_path());
      fs::copy_file(fs::path(support::source_dir()) / source, root / source);
    }
  }

  // the digest written, or empty where the script failed
  std::string digest() const {
    fs::path output = root / "measuring_digest.cc";
    fs::remove(output);
    std::string command = std::string("'") + OPWEAR_CMAKE + "' -P '" + support::source_dir() +
                          "/cmake/measuring_digest.cmake' -- '" + output.string() + "' '" + root.string() + "'";
    for (const auto& source : sources) command += " " + source;
    command += " >/dev/null 2>&1";
    if (std::system(command.c_str()) != 0) return "";
    std::smatch match;
    std::string text = support::read_text(output.string());
    if (!std::regex_search(text, match, std::regex("kMeasuringDigest\\[\\] = \"([0-9a-f]{64})\""))) return "garbled";
    return match[1];
  }
};

TEST(MeasuringDigest, CopyGivesTheBuiltDigest) {
  DigestRun run("digest_copy");
  ASSERT_GE(run.sources.size(), 5u);
  EXPECT_EQ(run.digest(), detail::kMeasuringDigest);
}

TEST(MeasuringDigest, ChangedSourceChangesTheDigest) {
  DigestRun run("digest_changed");
  std::string built = run.digest();
  ASSERT_EQ(built.size(), 64u);
  for (const auto& source : run.sources) {
    fs::path file = run.root / source;
    std::string text = support::read_text(file.string());
    std::ofstream(file, std::ios::trunc) << text << " ";
    EXPECT_NE(run.digest(), built) << source;
    std::ofstream(file, std::ios::trunc) << text;
    EXPECT_EQ(run.digest(), built) << source;
  }
}

TEST(MeasuringDigest, MissingSourceFails) {
  DigestRun run("digest_missing");
  fs::remove(run.root / run.sources.back());
  EXPECT_EQ(run.digest(), "");
  run.sources.clear();
  EXPECT_EQ(run.digest(), "");
}

}  // namespace
}  // namespace opwear
