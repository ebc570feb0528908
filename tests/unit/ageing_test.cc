#include <gtest/gtest.h>

#include <cmath>

#include "opwear/ageing.h"
#include "opwear/occupancy.h"
#include "support.h"

namespace opwear {
namespace {

using support::source_dir;

TEST(Ageing, TableAgainstHandCalculation) {
  TableModel table;
  table.fresh = Eigen::MatrixXd(2, 2);
  table.fresh << 1, 2, 3, 4;
  Eigen::MatrixXd slope0 = Eigen::MatrixXd::Constant(2, 2, 0.5), curvature0 = Eigen::MatrixXd::Constant(2, 2, 2.0);
  Eigen::MatrixXd slope1 = Eigen::MatrixXd::Constant(2, 2, -0.1), curvature1 = Eigen::MatrixXd::Zero(2, 2);
  table.slope = {slope0, slope1};
  table.curvature = {curvature0, curvature1};
  std::vector<GroupModel> groups(2);
  groups[0].devices = {"X0", "X3"};
  groups[1].devices = {"X1"};
  std::vector<GroupShift> shifts(2);
  shifts[0].figures.mean_v = 0.04;
  shifts[0].figures.sigma_v = 0.02;
  shifts[1].figures.mean_v = 0.01;
  shifts[1].figures.sigma_v = 0.01;

  AgedTable aged = age_table(table, {0.1, 0.2}, {0.01, 0.02}, groups, shifts);
  // mean: 0.5*0.04 + 0.5*2*0.04^2 - 0.1*0.01 = 0.0206
  // variance: 2*((0.5 + 2*0.04)/2)^2*0.02^2 + (-0.1)^2*0.01^2 = 6.828e-5
  EXPECT_NEAR(aged.mean.values(0, 0), 1.0206, 1e-12);
  EXPECT_NEAR(aged.mean.values(1, 1), 4.0206, 1e-12);
  EXPECT_NEAR(aged.sigma.values(0, 1), std::sqrt(6.828e-5), 1e-12);

  shifts.pop_back();
  EXPECT_THROW(age_table(table, {0.1, 0.2}, {0.01, 0.02}, groups, shifts), std::invalid_argument);
}

TEST(Ageing, CrossTermAgainstHandCalculation) {
  TableModel table;
  table.fresh = Eigen::MatrixXd::Constant(1, 2, 0.030);
  table.slope = {Eigen::MatrixXd::Constant(1, 2, 0.05), Eigen::MatrixXd::Constant(1, 2, -0.02)};
  table.curvature = {Eigen::MatrixXd::Zero(1, 2), Eigen::MatrixXd::Zero(1, 2)};
  table.cross = {{0, 1, Eigen::MatrixXd::Constant(1, 2, 1.2)}};
  std::vector<GroupModel> groups(2);
  groups[0].devices = {"X0"};
  groups[1].devices = {"X1", "X2"};
  std::vector<GroupShift> shifts(2);
  shifts[0].figures.mean_v = 0.04;
  shifts[0].figures.sigma_v = 0.01;
  shifts[1].figures.mean_v = 0.03;
  shifts[1].figures.sigma_v = 0.02;

  AgedTable aged = age_table(table, {0.1}, {0.01, 0.02}, groups, shifts);
  // mean: 0.05*0.04 - 0.02*0.03 + 1.2*0.04*0.03 = 0.00284
  EXPECT_NEAR(aged.mean.values(0, 1), 0.03284, 1e-12);
  // slopes at the mean: 0.05 + 1.2*0.03 = 0.086 and -0.02 + 1.2*0.04 = 0.028
  // variance: 0.086^2*0.01^2 + 2*(0.028/2)^2*0.02^2 = 7.396e-7 + 1.568e-7
  EXPECT_NEAR(aged.sigma.values(0, 0), std::sqrt(8.964e-7), 1e-12);

  table.cross[0].second = 2;
  EXPECT_THROW(age_table(table, {0.1}, {0.01, 0.02}, groups, shifts), std::invalid_argument);
}

CellModel isolation_model() {
  CellModel model;
  model.cell = "sky130_fd_sc_hd__lpflow_inputiso0n_1";
  model.kit_corner = "tt_025C_1v80";
  auto group = [](const std::string& name, bool pmos, const std::string& gate, double width) {
    GroupModel g;
    g.name = name;
    g.devices = {name};
    g.pmos = pmos;
    g.gate = gate;
    g.width_um = width;
    g.length_um = 0.15;
    return g;
  };
  model.groups = {group("X0", false, "a_59_75#", 0.65), group("X1", true, "A", 0.42),
                  group("X2", false, "A", 0.42), group("X5", true, "a_59_75#", 1.0)};
  model.levels.inputs = {"A", "SLEEP_B"};
  model.levels.nets = {"X", "a_59_75#"};
  model.levels.high = {{false, true}, {false, true}, {false, true}, {true, false}};
  return model;
}

TEST(Ageing, InternalDutyFactorsAtStaticStress) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80_aged_df90.toml");
  std::vector<GroupShift> shifts = group_shifts(isolation_model(), corner);
  // the NAND node is low only with both inputs high: 0.1 * 0.1
  EXPECT_NEAR(shifts[3].duty, 0.01, 1e-12);
  EXPECT_NEAR(shifts[0].duty, 0.99, 1e-12);
  EXPECT_NEAR(shifts[1].duty, 0.9, 1e-12);
  EXPECT_NEAR(shifts[2].duty, 0.1, 1e-12);
  EXPECT_NEAR(shifts[3].occupancy, 0.134465, 2e-4);
  // 30 defects, 1.667 mV each, P̄c 0.1345: 6.72 mV
  EXPECT_NEAR(shifts[3].figures.mean_v, 30 * 0.134465 * 0.25e-3 / 0.15, 3e-5);
}

TEST(Ageing, FreshCornerKeepsProcessSigmaOnly) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80.toml");
  for (const auto& shift : group_shifts(isolation_model(), corner)) {
    EXPECT_EQ(shift.figures.mean_v, 0);
    EXPECT_NEAR(shift.figures.sigma_v, 0.010, 1e-12);
  }
}

TEST(Ageing, MissingGateLevelFails) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80_aged.toml");
  CellModel model = isolation_model();
  model.groups[0].gate = "nosuch";
  EXPECT_THROW(group_shifts(model, corner), std::runtime_error);
}

}  // namespace
}  // namespace opwear
