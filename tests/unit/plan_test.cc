#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <unistd.h>
#include <stdexcept>
#include <vector>

#include "opwear/characterise.h"
#include "opwear/liberty_reader.h"
#include "opwear/plan.h"
#include "opwear/table.h"
#include "support.h"

namespace opwear {
namespace {

// fresh figures of 100 ps each, and two groups whose + and - runs move
// cell_rise by the given slope (ns/V) at 20 mV
std::vector<std::vector<double>> stencil(double first_slope, double second_slope) {
  std::vector<double> fresh(kRunFigures, 0.1);
  std::vector<std::vector<double>> runs = {fresh};
  for (double slope : {first_slope, second_slope})
    for (double sign : {1.0, -1.0}) {
      std::vector<double> shifted = fresh;
      shifted[0] += sign * slope * 0.02;
      runs.push_back(shifted);
    }
  return runs;
}

TEST(ActiveGroups, SlopeJustPastTheFloor) {
  // 0.05 ps at 50 mV is a slope of 1e-3 ns/V
  EXPECT_EQ(active_groups(stencil(1.001e-3, 0.999e-3), 2, 0.02), (std::vector<bool>{true, false}));
  EXPECT_EQ(active_groups(stencil(0.999e-3, 1.001e-3), 2, 0.02), (std::vector<bool>{false, true}));
}

TEST(ActiveGroups, CurvatureJustPastTheFloor) {
  // 0.05 ps at 50 mV is a curvature of 0.02 ns/V^2, 8e-6 ns in the second difference
  std::vector<std::vector<double>> runs = stencil(0, 0);
  for (std::size_t k : {1, 2}) runs[k][3] += 0.5 * 1.001 * 8e-6;
  for (std::size_t k : {3, 4}) runs[k][3] += 0.5 * 0.999 * 8e-6;
  EXPECT_EQ(active_groups(runs, 2, 0.02), (std::vector<bool>{true, false}));
}

TEST(ActiveGroups, StencilOfTheWrongSizeFails) {
  std::vector<std::vector<double>> runs = stencil(1, 1);
  runs.pop_back();
  EXPECT_THROW(active_groups(runs, 2, 0.02), std::runtime_error);
  runs = stencil(1, 1);
  runs[2].resize(2);
  EXPECT_THROW(active_groups(runs, 2, 0.02), std::out_of_range);
}

// A made-up cell response with a slope that bends in the slew, and a cross
// term, so that each term at a point is known by hand.
double slope(double slew) { return 0.05 + 0.03 * slew * slew; }
double cross(double slew) { return 0.2 * slew * slew; }

std::vector<double> figures(const CellSetup& cell, const RunSpec& run) {
  std::vector<double> shift(cell.groups.size(), 0);
  for (int group : {run.group, run.partner})
    if (group >= 0) shift[group] = run.single_finger ? run.shift_v / cell.groups[group].members.size() : run.shift_v;
  double value = 0.1 + slope(run.slew_ns) * (shift[0] + shift[1]) + 0.5 * (shift[0] * shift[0] + shift[1] * shift[1]) +
                 cross(run.slew_ns) * shift[0] * shift[1];
  return std::vector<double>(kRunFigures, value);
}

std::vector<CellSetup> inverter() {
  Corner corner = load_corner(support::source_dir() + "/corners/tt_025C_1v80.toml");
  LibertyGroup kit = read_liberty(kit_liberty_path("tt_025C_1v80"));
  return {prepare_cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", support::source_dir() + "/cells", kit, corner,
                       support::read_text(support::source_dir() + "/decks/arc.sp"))};
}

TEST(PointTerms, EveryTermByHand) {
  std::vector<CellSetup> cells = inverter();
  const CellSetup& cell = cells[0];
  ASSERT_EQ(cell.groups.size(), 2u);
  ASSERT_EQ(cell.pairs.size(), 1u);
  detail::Planner planner{cells, "test", 0.02, {}, {}};
  double slew = 0.3, load = 0.02;
  std::map<std::string, std::vector<double>> known;
  for (const auto& run : point_runs(cell, 0, slew, load, 0.02, {true, true}))
    known[planner.key(0, run)] = figures(cell, run);

  auto terms = detail::point_terms(planner, known, 0, 0, slew, load, 0.02);
  const TableModel& table = terms.at("fall_transition");
  EXPECT_NEAR(table.fresh(0, 0), 0.1, 1e-12);
  EXPECT_NEAR(table.slope[0](0, 0), slope(slew), 1e-9);
  EXPECT_NEAR(table.slope[1](0, 0), slope(slew), 1e-9);
  EXPECT_NEAR(table.curvature[0](0, 0), 1.0, 1e-6);
  // one of 12 fingers moved by h: (h / 12)^2 / 2 on either side
  EXPECT_NEAR(table.finger_curvature[0](0, 0), 1.0 / 144, 1e-6);
  EXPECT_NEAR(table.finger_curvature[1](0, 0), 1.0 / 64, 1e-6);
  ASSERT_EQ(table.cross.size(), 1u);
  EXPECT_NEAR(table.cross[0].curvature(0, 0), cross(slew), 1e-6);

  // a run that is not known fails
  known.erase(planner.key(0, fresh_point(0, slew, load)));
  EXPECT_THROW(detail::point_terms(planner, known, 0, 0, slew, load, 0.02), std::runtime_error);
}

// Runs of made-up responses in place of ngspice: figures linear in the whole
// shift of each group, with slopes given as functions of slew and load.
struct Response {
  std::function<double(double, double)> first;
  std::function<double(double, double)> second;
};

std::vector<double> respond(const CellSetup& cell, const RunSpec& run, const Response& response) {
  std::vector<double> shift(cell.groups.size(), 0);
  for (int group : {run.group, run.partner})
    if (group >= 0) shift[group] = run.single_finger ? run.shift_v / cell.groups[group].members.size() : run.shift_v;
  double value = 0.1 + response.first(run.slew_ns, run.load_pf) * shift[0] +
                 response.second(run.slew_ns, run.load_pf) * shift[1];
  return std::vector<double>(kRunFigures, value);
}

GridLevel grids(const Response& response, int levels, std::size_t points, std::size_t& runs) {
  std::vector<CellSetup> cells = inverter();
  detail::Planner planner{cells, "test", 0.02, {}, {}};
  Corner corner = load_corner(support::source_dir() + "/corners/tt_025C_1v80.toml");
  CharacteriseOptions options;
  options.term_levels = levels;
  options.term_points = points;
  std::string folder = testing::TempDir() + "/opwear_term_grid_" + std::to_string(::getpid());
  std::filesystem::remove_all(folder);
  Cache cache(folder + "/results.sqlite");
  std::map<std::string, std::vector<double>> known;
  runs = 0;
  auto run = [&](detail::Planner& planned, std::map<std::string, std::vector<double>>& results) {
    for (const auto& job : planned.jobs)
      for (const auto& [key, spec] : job.runs) {
        results[key] = respond(planned.cells[job.cell], spec, response);
        ++runs;
      }
    planned.jobs.clear();
    planned.job_of.clear();
  };
  return detail::term_grids(planner, corner, options, cache, known, run).at(0).at(0);
}

// a triangle of height 0.2 ns/V and half-width 0.03 ns about 0.2 ns, inside
// the kit's slew interval [0.1225, 0.2823], on a slope of 0.05 ns/V
double bump(double slew, double) { return 0.05 + 0.2 * std::max(0.0, 1 - std::fabs(slew - 0.2) / 0.03); }
double still(double, double) { return 0; }
// below the floor of 1e-3 ns/V, and changing sign from point to point
double noise(double slew, double load) { return 9e-4 * std::sin(1e4 * slew * load + 7 * slew); }

std::size_t inside(const std::vector<double>& axis, double low, double high) {
  return std::count_if(axis.begin(), axis.end(), [&](double value) { return value > low && value < high; });
}

TEST(TermGrid, KinkSplitsItsIntervalAtEachLevel) {
  std::vector<CellSetup> cells = inverter();
  const KitGrid& kit = cells[0].arcs[0].kit_grid;
  ASSERT_EQ(kit.index1.size(), 7u);
  ASSERT_NEAR(kit.index1[3], 0.1225, 1e-4);
  ASSERT_NEAR(kit.index1[4], 0.2823, 1e-4);
  std::size_t runs = 0;

  // one level splits the kink's interval once, two levels twice more at most
  GridLevel one = grids({bump, still}, 1, 19, runs);
  EXPECT_EQ(inside(one.index1, kit.index1[3], kit.index1[4]), 1u);
  EXPECT_EQ(one.index1.size(), 8u);
  GridLevel two = grids({bump, still}, 2, 19, runs);
  std::size_t added = inside(two.index1, kit.index1[3], kit.index1[4]);
  EXPECT_GE(added, 2u);
  EXPECT_LE(added, 3u);
  EXPECT_EQ(two.index1.size(), 7u + added);
  EXPECT_LE(two.index2.size(), 19u);
}

TEST(TermGrid, PointLimitHoldsTheAxis) {
  std::size_t runs = 0;
  GridLevel capped = grids({bump, still}, 2, 8, runs);
  EXPECT_EQ(capped.index1.size(), 8u);
  EXPECT_EQ(capped.index2.size(), 8u);
  // with no room left the next level simulates no midpoint: the 64 points and
  // the 35 kit midpoints that did not become points, twelve runs each (five
  // about zero shift, five at mu_max, two with one finger of the moving group)
  EXPECT_EQ(runs, (64u + 35u) * 12u);
}

TEST(TermGrid, NoiseOnAGroupThatMovesNoFigureDoesNotSplit) {
  std::vector<CellSetup> cells = inverter();
  const KitGrid& kit = cells[0].arcs[0].kit_grid;
  std::size_t runs = 0;
  GridLevel still_grid = grids({still, noise}, 2, 19, runs);
  EXPECT_EQ(still_grid.index1, kit.index1);
  EXPECT_EQ(still_grid.index2, kit.index2);
  // the kit's 49 points and 36 midpoints, five runs each at both levels, and nothing more
  EXPECT_EQ(runs, (49u + 36u) * 5u * 2u);
}

}  // namespace
}  // namespace opwear
