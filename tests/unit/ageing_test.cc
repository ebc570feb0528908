#include <gtest/gtest.h>

#include <cmath>
#include <random>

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
  table.finger_curvature = {Eigen::MatrixXd::Constant(2, 2, 0.4), curvature1};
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
  // first order: 2*((0.5 + 2*0.04)/2)^2*0.02^2 + (-0.1)^2*0.01^2 = 6.828e-5
  // normal shifts (no defects), so m3 = 0 and m4 - m2^2 = 2 m2^2; finger 0.4,
  // two fingers (2/2 - 0.4)/1 = 0.6:
  // 2*0.25*0.4^2*2*(4e-4)^2 + 0.6^2*(4e-4)^2 = 2.56e-8 + 5.76e-8
  EXPECT_NEAR(aged.mean.values(0, 0), 1.0206, 1e-12);
  EXPECT_NEAR(aged.mean.values(1, 1), 4.0206, 1e-12);
  EXPECT_NEAR(aged.sigma.values(0, 1), std::sqrt(6.828e-5 + 8.32e-8), 1e-12);

  shifts.pop_back();
  EXPECT_THROW(age_table(table, {0.1, 0.2}, {0.01, 0.02}, groups, shifts), std::invalid_argument);
}

TEST(Ageing, CrossTermAgainstHandCalculation) {
  TableModel table;
  table.fresh = Eigen::MatrixXd::Constant(1, 2, 0.030);
  table.slope = {Eigen::MatrixXd::Constant(1, 2, 0.05), Eigen::MatrixXd::Constant(1, 2, -0.02)};
  table.curvature = {Eigen::MatrixXd::Zero(1, 2), Eigen::MatrixXd::Zero(1, 2)};
  table.finger_curvature = table.curvature;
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
  // first order: 0.086^2*0.01^2 + 2*(0.028/2)^2*0.02^2 = 7.396e-7 + 1.568e-7
  // the two fingers of group 1 each pair with group 0 at 1.2/2:
  // 2*0.6^2*0.01^2*0.02^2 = 2.88e-8
  EXPECT_NEAR(aged.sigma.values(0, 0), std::sqrt(8.964e-7 + 2.88e-8), 1e-12);

  table.cross[0].second = 2;
  EXPECT_THROW(age_table(table, {0.1}, {0.01, 0.02}, groups, shifts), std::invalid_argument);
}

TEST(Ageing, ForwardSlopeLessHalfTheCurvature) {
  // f(x) = 1 + 0.5 x + 3 x^2 / 2 about x = 0.04, step 0.02
  auto f = [](double x) { return 1 + 0.5 * x + 1.5 * x * x; };
  EXPECT_NEAR(forward_slope(f(0.04), f(0.06), 3.0, 0.02), 0.5 + 3.0 * 0.04, 1e-12);
  // the runs swapped give the negative of another slope
  EXPECT_NEAR(forward_slope(f(0.06), f(0.04), 3.0, 0.02), -(0.5 + 3.0 * 0.04) - 3.0 * 0.02, 1e-12);
  EXPECT_THROW(forward_slope(1, 1, 0, 0), std::invalid_argument);
}

TEST(Ageing, SimulatedSlopesReplaceTheTaylorSlopeInTheSigmaOnly) {
  TableModel table;
  table.fresh = Eigen::MatrixXd::Constant(1, 2, 0.030);
  table.slope = {Eigen::MatrixXd::Constant(1, 2, 0.05)};
  table.curvature = {Eigen::MatrixXd::Zero(1, 2)};
  table.finger_curvature = table.curvature;
  std::vector<GroupModel> groups(1);
  groups[0].devices = {"X0", "X1"};
  std::vector<GroupShift> shifts(1);
  shifts[0].figures.mean_v = 0.04;
  shifts[0].figures.sigma_v = 0.01;
  std::vector<Eigen::MatrixXd> simulated = {Eigen::MatrixXd::Constant(1, 2, 0.08)};

  AgedTable taylor = age_table(table, {0.1}, {0.01, 0.02}, groups, shifts);
  AgedTable aged = age_table(table, {0.1}, {0.01, 0.02}, groups, shifts, &simulated);
  // mean 0.030 + 0.05 * 0.04 either way; sigma 2 * (S / 2)^2 * 0.01^2 with S 0.05 or 0.08
  EXPECT_NEAR(aged.mean.values(0, 1), 0.032, 1e-12);
  EXPECT_NEAR(taylor.mean.values(0, 1), 0.032, 1e-12);
  EXPECT_NEAR(taylor.sigma.values(0, 0), std::sqrt(2 * 0.025 * 0.025 * 1e-4), 1e-12);
  EXPECT_NEAR(aged.sigma.values(0, 0), std::sqrt(2 * 0.04 * 0.04 * 1e-4), 1e-12);

  std::vector<Eigen::MatrixXd> wrong = {Eigen::MatrixXd::Constant(2, 2, 0.08)};
  EXPECT_THROW(age_table(table, {0.1}, {0.01, 0.02}, groups, shifts, &wrong), std::invalid_argument);
  wrong.clear();
  EXPECT_THROW(age_table(table, {0.1}, {0.01, 0.02}, groups, shifts, &wrong), std::invalid_argument);
}

TEST(Ageing, MomentsOfTheCompoundShift) {
  DefectFigures figures;
  figures.occupied = 10;
  figures.eta_v = 0.004;
  figures.sigma_v = std::sqrt(2 * 10 * 0.004 * 0.004 + 0.01 * 0.01);
  ShiftMoments moments = shift_moments(figures);
  // cumulants 10 n! 0.004^n, with sigma0^2 = 1e-4 added to the second
  EXPECT_NEAR(moments.m2, 3.2e-4 + 1e-4, 1e-15);
  EXPECT_NEAR(moments.m3, 6 * 10 * 6.4e-8, 1e-15);
  EXPECT_NEAR(moments.m4, 24 * 10 * 2.56e-10 + 3 * 4.2e-4 * 4.2e-4, 1e-15);
}

// two groups of 3 and 2 fingers with cross terms, m3 non-zero
EntryTerms two_group_terms() {
  EntryTerms terms;
  terms.slope = {0.9, -0.4};
  terms.whole = {3.0, 1.0};
  terms.finger = {0.5, 0.7};
  terms.cross = {{{0, 1}, -1.5}};
  return terms;
}

std::vector<GroupModel> two_groups() {
  std::vector<GroupModel> groups(2);
  groups[0].devices = {"X0", "X1", "X2"};
  groups[1].devices = {"X3", "X4"};
  return groups;
}

std::vector<GroupShift> two_shifts() {
  std::vector<GroupShift> shifts(2);
  shifts[0].figures = {0, 12, 0.004, 0.048, std::sqrt(2 * 12 * 1.6e-5 + 1e-4)};
  shifts[1].figures = {0, 5, 0.002, 0.010, std::sqrt(2 * 5 * 4e-6 + 1e-6)};
  return shifts;
}

TEST(Ageing, VarianceOfTwoGroupQuadraticByHand) {
  VarianceParts parts = entry_variance(two_group_terms(), two_groups(), two_shifts());
  // group 0: b = 0.3, m2 = 4.84e-4, m3 = 4.608e-6, m4 = 7.3728e-8 + 3 m2^2
  //   first 3*0.09*4.84e-4 = 1.3068e-4
  //   skew 3*0.3*0.5*4.608e-6 = 2.0736e-6
  //   finger 3*0.25*0.25*(7.3728e-8 + 2*2.34256e-7) = 1.0167e-7
  //   pairs 3*((3/3 - 0.5)/2)^2*2.34256e-7 = 4.392300e-8
  // group 1: b = -0.2, m2 = 4.1e-5, m3 = 2.4e-7, m4 = 1.92e-9 + 3 m2^2
  //   first 2*0.04*4.1e-5 = 3.28e-6
  //   skew 2*(-0.2)*0.7*2.4e-7 = -6.72e-8
  //   finger 2*0.25*0.49*(1.92e-9 + 2*1.681e-9) = 1.29409e-9
  //   pairs 1*(0.5 - 0.7)^2*1.681e-9 = 6.724e-11
  // across: 6 pairs at -1.5/6: 6*0.0625*4.84e-4*4.1e-5 = 7.4415e-9
  EXPECT_NEAR(parts.first, 1.3068e-4 + 3.28e-6, 1e-15);
  double second = 2.0736e-6 + 1.0167e-7 + 4.3923e-8 - 6.72e-8 + 1.29409e-9 + 6.724e-11 + 7.4415e-9;
  EXPECT_NEAR(parts.second, second, 1e-13);
}

TEST(Ageing, VarianceAgainstSampledQuadratic) {
  EntryTerms terms = two_group_terms();
  std::vector<GroupModel> groups = two_groups();
  std::vector<GroupShift> shifts = two_shifts();
  VarianceParts parts = entry_variance(terms, groups, shifts);

  // the full per-finger quadratic, sampled with exact compound draws
  std::vector<std::size_t> group_of = {0, 0, 0, 1, 1};
  std::size_t n = group_of.size();
  Eigen::MatrixXd curvature(n, n);
  for (std::size_t i = 0; i < n; ++i)
    for (std::size_t j = 0; j < n; ++j) {
      std::size_t g = group_of[i], h = group_of[j];
      double kg = static_cast<double>(groups[g].devices.size());
      double kh = static_cast<double>(groups[h].devices.size());
      if (i == j) curvature(i, j) = terms.finger[g];
      else if (g == h) curvature(i, j) = (terms.whole[g] / kg - terms.finger[g]) / (kg - 1);
      else curvature(i, j) = -1.5 / (kg * kh);
    }
  std::mt19937_64 random(20261220);
  std::vector<double> values;
  const int samples = 400000;
  for (int s = 0; s < samples; ++s) {
    Eigen::VectorXd x(n);
    for (std::size_t i = 0; i < n; ++i) {
      const DefectFigures& f = shifts[group_of[i]].figures;
      double sigma0 = std::sqrt(f.sigma_v * f.sigma_v - 2 * f.occupied * f.eta_v * f.eta_v);
      std::poisson_distribution<int> count(f.occupied);
      std::exponential_distribution<double> impact(1 / f.eta_v);
      std::normal_distribution<double> process(0, sigma0);
      double shift = process(random) - f.occupied * f.eta_v;
      for (int c = count(random); c > 0; --c) shift += impact(random);
      x(i) = shift;
    }
    double value = 0;
    for (std::size_t i = 0; i < n; ++i) {
      std::size_t g = group_of[i];
      value += terms.slope[g] / static_cast<double>(groups[g].devices.size()) * x(i);
    }
    value += 0.5 * x.dot(curvature * x);
    values.push_back(value);
  }
  double mean = 0, square = 0;
  for (double v : values) mean += v;
  mean /= samples;
  for (double v : values) square += (v - mean) * (v - mean);
  double variance = square / (samples - 1);
  // about 0.3% sampling error on the variance at this size
  EXPECT_NEAR(variance / parts.total(), 1.0, 0.015);
  EXPECT_GT(std::fabs(parts.second / parts.first), 0.015);
}

TEST(Ageing, VarianceInputsMustAgree) {
  EntryTerms terms = two_group_terms();
  terms.finger.pop_back();
  EXPECT_THROW(entry_variance(terms, two_groups(), two_shifts()), std::invalid_argument);
  terms = two_group_terms();
  terms.cross = {{{0, 2}, 1.0}};
  EXPECT_THROW(entry_variance(terms, two_groups(), two_shifts()), std::invalid_argument);
  terms.cross = {{{1, 1}, 1.0}};
  EXPECT_THROW(entry_variance(terms, two_groups(), two_shifts()), std::invalid_argument);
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
