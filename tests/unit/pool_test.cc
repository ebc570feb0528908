#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "opwear/characterise.h"
#include "opwear/liberty_reader.h"
#include "opwear/plan.h"
#include "opwear/pool.h"
#include "support.h"

namespace opwear {
namespace {

namespace fs = std::filesystem;

using detail::Job;
using support::read_text;
using support::source_dir;

const char* kInverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";

CellSetup setup(const std::string& cell) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80.toml");
  LibertyGroup kit = read_liberty(kit_liberty_path(corner.kit_corner));
  return prepare_cell(cell, source_dir() + "/cells", kit, corner, read_text(source_dir() + "/decks/arc.sp"));
}

RunSpec shifted(double slew_ns, double load_pf, int group, double shift_v) {
  RunSpec run = fresh_point(0, slew_ns, load_pf);
  run.group = group;
  run.shift_v = shift_v;
  return run;
}

fs::path scratch() { return fs::path(testing::TempDir()) / ("opwear_pool_" + std::to_string(::getpid())); }

std::string folder(const std::string& name) {
  fs::path path = scratch() / name;
  fs::remove_all(path);
  fs::create_directories(path);
  return path.string();
}

// The workers are forked from this process and open their own ngspice
// session, so the test must run in a process that holds none (ctest runs
// every test on its own).
TEST(Pool, FiguresDoNotDependOnTheWorkerCount) {
  std::vector<CellSetup> cells = {setup(kInverter)};
  const CellSetup& cell = cells.front();
  ASSERT_GE(cell.groups.size(), 2u);
  const std::vector<double>& slews = cell.arcs[0].kit_grid.index1;
  const std::vector<double>& loads = cell.arcs[0].kit_grid.index2;
  ASSERT_GE(slews.size(), 3u);
  ASSERT_GE(loads.size(), 3u);
  double slew_low = slews[0], slew_mid = slews[slews.size() / 2], slew_high = slews.back();
  double load_low = loads[0], load_mid = loads[loads.size() / 2], load_high = loads.back();

  // one worker runs the jobs in this order, three workers split them as
  // (0, 3), (1), (2), so jobs 1 to 3 follow different runs in each build
  std::vector<std::vector<RunSpec>> plan = {
      {fresh_point(0, slew_low, load_low), shifted(slew_low, load_low, 0, 0.04),
       shifted(slew_high, load_high, 1, -0.04)},
      {fresh_point(0, slew_mid, load_mid), shifted(slew_mid, load_mid, 1, 0.04),
       shifted(slew_low, load_high, 0, -0.02)},
      {shifted(slew_high, load_low, 0, 0.02), fresh_point(0, slew_high, load_low),
       shifted(slew_mid, load_low, 1, 0.02)},
      {fresh_point(0, slew_low, load_mid), shifted(slew_low, load_mid, 1, -0.02),
       shifted(slew_high, load_mid, 0, -0.04)},
  };
  std::string environment = detail::run_environment();
  std::vector<Job> jobs;
  std::set<std::string> keys;
  for (const auto& runs : plan) {
    Job job;
    for (const RunSpec& run : runs) {
      std::string key = deck_key(canonical_deck(cell, run), environment);
      keys.insert(key);
      job.runs.push_back({key, run});
    }
    jobs.push_back(job);
  }
  ASSERT_EQ(keys.size(), 12u);

  auto single = detail::execute(cells, jobs, 1, folder("one"));
  auto shared = detail::execute(cells, jobs, 3, folder("three"));
  ASSERT_EQ(single.size(), keys.size());
  ASSERT_EQ(shared.size(), keys.size());

  // exact equality, because the results files carry every bit
  for (std::size_t j = 0; j < jobs.size(); ++j)
    for (std::size_t r = 0; r < jobs[j].runs.size(); ++r) {
      const auto& [key, run] = jobs[j].runs[r];
      const std::vector<double>& one = single.at(key);
      const std::vector<double>& three = shared.at(key);
      ASSERT_EQ(one.size(), kRunFigures);
      ASSERT_EQ(three.size(), kRunFigures);
      for (std::size_t k = 0; k < kRunFigures; ++k)
        EXPECT_EQ(one[k], three[k]) << "job " << j << " run " << r << " figure " << k << " slew "
                                    << run.slew_ns << " load " << run.load_pf << " group " << run.group
                                    << " shift " << run.shift_v << " difference " << one[k] - three[k];
    }
  fs::remove_all(scratch());
}

}  // namespace
}  // namespace opwear
