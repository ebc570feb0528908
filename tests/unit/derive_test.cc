#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "opwear/derive.h"
#include "support.h"

namespace opwear {
namespace {

TEST(SlopeRule, SlopeJustInsideAndPastTheFloor) {
  // 1 ps/V moves a figure by 0.05 ps at 50 mV
  EXPECT_TRUE(moves_a_figure(1.001e-3, 0));
  EXPECT_FALSE(moves_a_figure(0.999e-3, 0));
  EXPECT_TRUE(moves_a_figure(-1.001e-3, 0));
  EXPECT_FALSE(moves_a_figure(-0.999e-3, 0));
}

TEST(SlopeRule, CurvatureJustInsideAndPastTheFloor) {
  // 20 ps/V^2 moves a figure by 0.05 ps at 50 mV
  EXPECT_TRUE(moves_a_figure(0, 0.02001));
  EXPECT_FALSE(moves_a_figure(0, 0.01999));
  EXPECT_TRUE(moves_a_figure(0, -0.02001));
}

TEST(SigmaRule, RelativePartJustInsideAndPast) {
  // 3% of the larger of the two, the floor below it
  EXPECT_GT(sigma_excess(1.0, 1.031, 1.0), 1);
  EXPECT_LT(sigma_excess(1.0, 1.029, 1.0), 1);
  EXPECT_GT(sigma_excess(1.031, 1.0, 1.0), 1);
  EXPECT_LT(sigma_excess(1.029, 1.0, 1.0), 1);
  EXPECT_NEAR(sigma_excess(1.0, 1.06, 1.0), 0.06 / (0.03 * 1.06), 1e-12);
}

TEST(SigmaRule, TableFloorJustInsideAndPast) {
  // 2% of the table's largest 10 ps is 0.2 ps, above 3% of either sigma
  EXPECT_LT(sigma_excess(0.1, 0.29, 10.0), 1);
  EXPECT_GT(sigma_excess(0.1, 0.31, 10.0), 1);
  EXPECT_LT(sigma_excess(0.29, 0.1, 10.0), 1);
  EXPECT_GT(sigma_excess(0.31, 0.1, 10.0), 1);
}

TEST(SigmaRule, NoSigmaHasNothingToSplit) { EXPECT_EQ(sigma_excess(0, 0, 0), 0); }

TEST(SigmaRule, GarbledSigmaFails) {
  double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(sigma_excess(nan, 1.0, 1.0), std::invalid_argument);
  EXPECT_THROW(sigma_excess(1.0, -0.1, 1.0), std::invalid_argument);
  EXPECT_THROW(sigma_excess(1.0, 1.0, std::numeric_limits<double>::infinity()), std::invalid_argument);
}

TEST(SigmaGrid, SplitsTheGivenIntervalsAtTheirGeometricMiddles) {
  std::vector<double> axis = {0.01, 0.04, 0.16, 0.64};
  std::vector<double> last = split_intervals(axis, {2});
  ASSERT_EQ(last.size(), 5u);
  EXPECT_NEAR(last[3], 0.32, 1e-15);
  std::vector<double> first_and_last = split_intervals(axis, {0, 2});
  ASSERT_EQ(first_and_last.size(), 6u);
  EXPECT_NEAR(first_and_last[1], 0.02, 1e-15);
  EXPECT_DOUBLE_EQ(first_and_last[2], 0.04);
  EXPECT_NEAR(first_and_last[4], 0.32, 1e-15);
  EXPECT_EQ(split_intervals(axis, {}), axis);
  EXPECT_EQ(split_intervals(axis, {0, 1, 2}).size(), 7u);
}

TEST(SigmaGrid, AxisThatDoesNotRiseOrNoSuchIntervalFails) {
  EXPECT_THROW(split_intervals({}, {}), std::invalid_argument);
  EXPECT_THROW(split_intervals({0.1, 0.1}, {0}), std::invalid_argument);
  EXPECT_THROW(split_intervals({0.3, 0.1}, {}), std::invalid_argument);
  EXPECT_THROW(split_intervals({0.1, 0.3}, {1}), std::invalid_argument);
}

using support::bilinear;

TEST(Resample, EveryTermOffGridAndInTheLastInterval) {
  std::vector<double> x = {0.1, 0.3, 0.7}, y = {1.0, 2.0, 4.0};
  TableModel table;
  table.fresh = bilinear(x, y, 1, 2, 3, 5);
  table.slope = {bilinear(x, y, -1, 4, 0.5, 2)};
  table.curvature = {bilinear(x, y, 7, -3, 1, 0.25)};
  table.finger_curvature = {bilinear(x, y, 2, 1, -2, 3)};
  table.cross = {{0, 0, bilinear(x, y, 0.5, 0.5, 0.5, -1)}};

  // off the grid in both axes, then in the last interval of both
  TableModel out = resample(table, x, y, {0.2, 0.5}, {1.5, 3.0});
  ASSERT_EQ(out.fresh.rows(), 2);
  ASSERT_EQ(out.fresh.cols(), 2);
  auto f = [](double a, double b, double c, double d, double u, double v) { return a + b * u + c * v + d * u * v; };
  EXPECT_NEAR(out.fresh(0, 0), f(1, 2, 3, 5, 0.2, 1.5), 1e-12);
  EXPECT_NEAR(out.fresh(1, 1), f(1, 2, 3, 5, 0.5, 3.0), 1e-12);
  EXPECT_NEAR(out.fresh(0, 1), f(1, 2, 3, 5, 0.2, 3.0), 1e-12);
  EXPECT_NEAR(out.slope[0](1, 0), f(-1, 4, 0.5, 2, 0.5, 1.5), 1e-12);
  EXPECT_NEAR(out.curvature[0](1, 1), f(7, -3, 1, 0.25, 0.5, 3.0), 1e-12);
  EXPECT_NEAR(out.finger_curvature[0](0, 1), f(2, 1, -2, 3, 0.2, 3.0), 1e-12);
  EXPECT_NEAR(out.cross[0].curvature(1, 1), f(0.5, 0.5, 0.5, -1, 0.5, 3.0), 1e-12);

  // hand value in the last interval: 1 + 2 (0.5) + 3 (3) + 5 (0.5)(3) = 18.5
  EXPECT_NEAR(out.fresh(1, 1), 18.5, 1e-12);
}

TEST(Resample, TermThatDoesNotFitItsGridFails) {
  std::vector<double> x = {0.1, 0.3}, y = {1.0, 2.0};
  TableModel table;
  table.fresh = Eigen::MatrixXd::Zero(2, 3);
  EXPECT_THROW(resample(table, x, y, {0.2}, {1.5}), std::invalid_argument);
}

TEST(DeriveRuns, OnlyTheMidpointsOfTheMeanGrid) {
  CellModel first, second;
  first.arcs.resize(2);
  first.arcs[0].index1 = {0.01, 0.04, 0.16};
  first.arcs[0].index2 = {1, 4, 16};
  first.arcs[1].index1 = {0.01, 0.09};
  first.arcs[1].index2 = {1, 2, 8, 32};
  second.arcs.resize(1);
  second.arcs[0].index1 = {0.1, 0.4};
  second.arcs[0].index2 = {1, 9};
  // term grids finer than the mean grids plan nothing
  for (CellModel* model : {&first, &second})
    for (auto& arc : model->arcs) {
      arc.term_index1 = split_intervals(arc.index1, {0});
      arc.term_index2 = split_intervals(arc.index2, {0});
    }
  GroupShift shift;
  shift.figures.mean_v = 0.025;
  std::vector<std::vector<GroupShift>> shifts = {{shift, shift}, {shift}};
  shifts[0][1].figures.mean_v = 0.013;

  std::vector<PlannedRun> runs = derive_runs({first, second}, shifts);
  ASSERT_EQ(runs.size(), 4u + 3u + 1u);
  for (const auto& [cell, run] : runs) {
    const ArcModel& arc = (cell == 0 ? first : second).arcs.at(run.arc);
    EXPECT_TRUE(run.alone);
    EXPECT_EQ(run.group, -1);
    EXPECT_EQ(run.partner, -1);
    EXPECT_EQ(run.shift_v, 0);
    EXPECT_FALSE(run.single_finger);
    EXPECT_FALSE(run.fixed_step);
    EXPECT_EQ(run.step_scale, 1);
    EXPECT_EQ(run.window_scale, 1);
    ASSERT_EQ(run.mean_shift.size(), shifts[cell].size());
    for (std::size_t g = 0; g < shifts[cell].size(); ++g) EXPECT_EQ(run.mean_shift[g], shifts[cell][g].figures.mean_v);
    bool midpoint = false;
    for (std::size_t i = 0; i + 1 < arc.index1.size(); ++i)
      for (std::size_t j = 0; j + 1 < arc.index2.size(); ++j)
        midpoint |= run.slew_ns == geometric_mid(arc.index1[i], arc.index1[i + 1]) &&
                    run.load_pf == geometric_mid(arc.index2[j], arc.index2[j + 1]);
    EXPECT_TRUE(midpoint) << run.slew_ns << " " << run.load_pf;
  }
  EXPECT_EQ(runs.back().cell, 1u);
  EXPECT_NEAR(runs.back().run.slew_ns, 0.2, 1e-12);
  EXPECT_NEAR(runs.back().run.load_pf, 3, 1e-12);
  EXPECT_THROW(derive_runs({first}, shifts), std::invalid_argument);
}

}  // namespace
}  // namespace opwear
