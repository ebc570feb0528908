#include "opwear/stress.h"

#include <stdexcept>

#include <gtest/gtest.h>

#include "opwear/occupancy.h"

namespace opwear {
namespace {

// bit 0 of the vector index is A, bit 1 is B; Y = NAND(A, B), M = A AND NOT B
LevelTable two_input_table() {
  LevelTable table;
  table.inputs = {"A", "B"};
  table.nets = {"A", "B", "Y", "M"};
  table.high = {
      {false, false, true, false},  // A 0, B 0
      {true, false, true, true},    // A 1, B 0
      {false, true, true, false},   // A 0, B 1
      {true, true, false, false},   // A 1, B 1
  };
  return table;
}

// the same table with B listed first
LevelTable two_input_table_swapped() {
  LevelTable table;
  table.inputs = {"B", "A"};
  table.nets = {"A", "B", "Y", "M"};
  table.high = {
      {false, false, true, false},  // B 0, A 0
      {false, true, true, false},   // B 1, A 0
      {true, false, true, true},    // B 0, A 1
      {true, true, false, false},   // B 1, A 1
  };
  return table;
}

TEST(StressNetLow, TwoInputsByHand) {
  for (const LevelTable& table : {two_input_table(), two_input_table_swapped()}) {
    // A low 0.2, B low 0.7: Y low = 0.8 * 0.3 = 0.24, M low = 1 - 0.8 * 0.7 = 0.44
    auto low = net_low_probability(table, {{"A", 0.2}, {"B", 0.7}});
    EXPECT_NEAR(low.at("A"), 0.2, 1e-12);
    EXPECT_NEAR(low.at("B"), 0.7, 1e-12);
    EXPECT_NEAR(low.at("Y"), 0.24, 1e-12);
    EXPECT_NEAR(low.at("M"), 0.44, 1e-12);

    // A low 0.7, B low 0.2: Y low = 0.3 * 0.8 = 0.24, M low = 1 - 0.3 * 0.2 = 0.94
    low = net_low_probability(table, {{"A", 0.7}, {"B", 0.2}});
    EXPECT_NEAR(low.at("A"), 0.7, 1e-12);
    EXPECT_NEAR(low.at("B"), 0.2, 1e-12);
    EXPECT_NEAR(low.at("Y"), 0.24, 1e-12);
    EXPECT_NEAR(low.at("M"), 0.94, 1e-12);
  }
}

TEST(StressNetLow, StaticInputs) {
  auto low = net_low_probability(two_input_table(), {{"A", 1}, {"B", 0}});
  EXPECT_DOUBLE_EQ(low.at("Y"), 0);
  EXPECT_DOUBLE_EQ(low.at("M"), 1);
}

TEST(StressNetLow, AlwaysLowNetStaysAtOne) {
  // these weights sum to 1 + 2.2e-16 in double precision
  LevelTable table = two_input_table();
  table.nets.push_back("VGND");
  for (auto& row : table.high) row.push_back(false);
  auto low = net_low_probability(table, {{"A", 0.08}, {"B", 0.45}});
  EXPECT_LE(low.at("VGND"), 1.0);
  EXPECT_DOUBLE_EQ(low.at("VGND"), 1.0);
}

TEST(StressNetLow, RejectsMissingDutyAndBadTables) {
  EXPECT_THROW(net_low_probability(two_input_table(), {{"A", 0.5}}), std::invalid_argument);
  EXPECT_THROW(net_low_probability(two_input_table(), {{"A", 0.5}, {"B", 1.001}}),
               std::invalid_argument);

  LevelTable short_table = two_input_table();
  short_table.high.pop_back();
  EXPECT_THROW(net_low_probability(short_table, {{"A", 0.5}, {"B", 0.5}}), std::invalid_argument);

  LevelTable short_row = two_input_table();
  short_row.high[2].pop_back();
  EXPECT_THROW(net_low_probability(short_row, {{"A", 0.5}, {"B", 0.5}}), std::invalid_argument);
}

DefectParameters default_defects() {
  DefectParameters defects;
  defects.n_ot_per_um2 = 200;
  defects.eta0_v_um2 = 0.25e-3;
  defects.sigma0_v = 10e-3;
  return defects;
}

TEST(StressDefects, NmosAtHalfDuty) {
  // 0.42 x 0.15 um, mean occupancy 0.799124 (DF 0.5, ten years)
  // N = 200 * 0.063 = 12.6, N_c = 10.06896, eta = 0.25 mV / 0.063 = 3.968254 mV,
  // mu = 39.9562 mV, sigma^2 = 2 * 10.06896 * 3.968254^2 + 10^2 = 417.113 mV^2
  DefectFigures figures = defect_figures(default_defects(), 0.42, 0.15, 0.799124);
  EXPECT_NEAR(figures.defects, 12.6, 1e-9);
  EXPECT_NEAR(figures.occupied, 10.06896, 1e-5);
  EXPECT_NEAR(figures.eta_v, 3.968254e-3, 1e-9);
  EXPECT_NEAR(figures.mean_v, 39.9562e-3, 1e-7);
  EXPECT_NEAR(figures.sigma_v, 20.4233e-3, 1e-7);
}

TEST(StressDefects, PmosAtStaticDuty) {
  // 1.0 x 0.15 um, mean occupancy 0.922329 (DF 0.9, ten years)
  // N = 30, N_c = 27.66987, eta = 1.666667 mV, mu = 46.1165 mV,
  // sigma^2 = 2 * 27.66987 * 1.666667^2 + 10^2 = 253.7216 mV^2
  DefectFigures figures = defect_figures(default_defects(), 1.0, 0.15, 0.922329);
  EXPECT_NEAR(figures.defects, 30, 1e-9);
  EXPECT_NEAR(figures.occupied, 27.66987, 1e-5);
  EXPECT_NEAR(figures.eta_v, 1.666667e-3, 1e-9);
  EXPECT_NEAR(figures.mean_v, 46.1165e-3, 1e-7);
  EXPECT_NEAR(figures.sigma_v, 15.9286e-3, 1e-7);
}

TEST(StressDefects, FreshDeviceKeepsProcessSigma) {
  DefectFigures figures = defect_figures(default_defects(), 0.42, 0.15, 0);
  EXPECT_EQ(figures.occupied, 0);
  EXPECT_EQ(figures.mean_v, 0);
  EXPECT_DOUBLE_EQ(figures.sigma_v, 10e-3);
}

TEST(StressDefects, FromQuadrature) {
  TrapDistributions traps;
  double occupancy = mean_occupancy(traps, 0.5, 3.15576e8);
  DefectFigures figures = defect_figures(default_defects(), 0.42, 0.15, occupancy);
  EXPECT_NEAR(figures.mean_v, 39.9562e-3, 0.05e-3);
}

TEST(StressDefects, RejectsBadArguments) {
  EXPECT_THROW(defect_figures(default_defects(), 0, 0.15, 0.5), std::invalid_argument);
  EXPECT_THROW(defect_figures(default_defects(), 0.42, -0.15, 0.5), std::invalid_argument);
  EXPECT_THROW(defect_figures(default_defects(), 0.42, 0.15, -0.001), std::invalid_argument);
  EXPECT_THROW(defect_figures(default_defects(), 0.42, 0.15, 1.001), std::invalid_argument);
  EXPECT_NO_THROW(defect_figures(default_defects(), 0.42, 0.15, 1));
}

}  // namespace
}  // namespace opwear
