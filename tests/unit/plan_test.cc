#include <gtest/gtest.h>

#include <cmath>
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

// A made-up cell response with a slope that bends in the slew, so that its
// bilinear interpolation between the kit's slews differs from its value.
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

TEST(MeasuredTables, AddedPointKeepsItsOwnSlopeAndReadsItsCrossTerm) {
  Corner corner = load_corner(support::source_dir() + "/corners/tt_025C_1v80.toml");
  LibertyGroup kit = read_liberty(kit_liberty_path("tt_025C_1v80"));
  std::vector<CellSetup> cells = {prepare_cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", support::source_dir() + "/cells",
                                               kit, corner, support::read_text(support::source_dir() + "/decks/arc.sp"))};
  const CellSetup& cell = cells[0];
  ASSERT_EQ(cell.groups.size(), 2u);
  ASSERT_EQ(cell.pairs.size(), 1u);
  detail::Planner planner{cells, "test", 0.02, {}, {}};

  std::vector<double> x1 = cell.arcs[0].kit_grid.index1, x2 = cell.arcs[0].kit_grid.index2;
  double added = std::sqrt(x1[4] * x1[5]);
  x1.insert(x1.begin() + 5, added);
  std::map<std::string, std::vector<double>> known;
  for (double slew : x1)
    for (double load : x2) {
      bool on_kit = slew != added;
      for (const auto& run : point_runs(cell, 0, slew, load, 0.02, std::vector<bool>(2, on_kit)))
        known[planner.key(0, run)] = figures(cell, run);
    }

  auto tables = detail::measured_tables(planner, known, 0, 0, x1, x2, 0.02);
  const TableModel& table = tables.at("cell_rise");
  Table kit_cross(cell.arcs[0].kit_grid.index1, cell.arcs[0].kit_grid.index2);
  kit_cross.values = Eigen::MatrixXd::Zero(kit_cross.index1.size(), kit_cross.index2.size());
  for (std::size_t i = 0; i < kit_cross.index1.size(); ++i)
    kit_cross.values.row(i).setConstant(cross(kit_cross.index1[i]));
  for (std::size_t j = 0; j < x2.size(); ++j) {
    EXPECT_NEAR(table.slope[0](5, j), slope(added), 1e-6);
    EXPECT_NEAR(table.slope[0](4, j), slope(x1[4]), 1e-6);
    EXPECT_NEAR(table.cross[0].curvature(5, j), kit_cross.interpolate(added, x2[j]), 1e-4);
    EXPECT_NEAR(table.cross[0].curvature(6, j), cross(x1[6]), 1e-4);
  }
  // the interpolated slope would have differed
  EXPECT_GT(std::fabs(0.5 * (slope(x1[4]) + slope(x1[6])) - slope(added)), 1e-3);
  EXPECT_GT(std::fabs(kit_cross.interpolate(added, x2[0]) - cross(added)), 1e-3);
}

}  // namespace
}  // namespace opwear
