#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>

#include "opwear/grid_rule.h"
#include "support.h"

namespace opwear {
namespace {

TEST(SplitLevel, ExcessJustPastOneSplitsBothIntervals) {
  GridLevel level = whole_grid({0.01, 0.04, 0.16}, {1, 4, 16});
  ASSERT_EQ(level.tested.size(), 4u);
  GridLevel kept = split_level(level, std::vector<double>{1.0, 0.2, 0.3, 0.999}, 19);
  EXPECT_EQ(kept.index1.size(), 3u);
  EXPECT_EQ(kept.index2.size(), 3u);
  EXPECT_TRUE(kept.tested.empty());

  // cell (0, 1) past the rule: slew interval 0 and load interval 1 split
  GridLevel split = split_level(level, std::vector<double>{1.0, 1.001, 0.3, 0.5}, 19);
  ASSERT_EQ(split.index1.size(), 4u);
  ASSERT_EQ(split.index2.size(), 4u);
  EXPECT_NEAR(split.index1[1], 0.02, 1e-15);
  EXPECT_NEAR(split.index2[2], 8, 1e-12);

  // its four halves are tested next
  std::vector<GridCell> halves = {{0, 1}, {0, 2}, {1, 1}, {1, 2}};
  EXPECT_EQ(split.tested, halves);
}

TEST(SplitLevel, PointLimitKeepsTheWorstIntervalInEitherOrder) {
  GridLevel level = whole_grid({1, 2, 4}, {1, 2});
  // one point of room on the slew axis: the larger excess wins, whichever comes first
  GridLevel first = split_level(level, std::vector<double>{3.0, 2.0}, 4);
  EXPECT_EQ(first.index1.size(), 4u);
  EXPECT_NEAR(first.index1[1], std::sqrt(2.0), 1e-12);
  GridLevel second = split_level(level, std::vector<double>{2.0, 3.0}, 4);
  EXPECT_EQ(second.index1.size(), 4u);
  EXPECT_NEAR(second.index1[2], std::sqrt(8.0), 1e-12);

  // at the limit nothing splits on that axis; the load axis still has room
  GridLevel full = split_level(level, std::vector<double>{3.0, 2.0}, 3);
  EXPECT_EQ(full.index1.size(), 3u);
  EXPECT_EQ(full.index2.size(), 3u);
  GridLevel none = split_level(whole_grid({1, 2}, {1, 2}), std::vector<double>{5.0}, 2);
  EXPECT_EQ(none.index1.size(), 2u);
  EXPECT_TRUE(none.tested.empty());
}

TEST(SplitLevel, AnEdgeSplitsItsOwnAxis) {
  GridLevel level = whole_grid({1, 2, 4}, {1, 2, 4});
  // cell (1, 0): its edges at its two loads split slew interval 1 alone
  GridLevel slew = split_level(level, {{0.5, 0, 0}, {0.5, 0, 0}, {0.2, 1.01, 0.9}, {0, 0, 0}}, 19);
  EXPECT_EQ(slew.index1.size(), 4u);
  EXPECT_EQ(slew.index2.size(), 3u);
  EXPECT_EQ(slew.tested, (std::vector<GridCell>{{1, 0}, {2, 0}}));
  // cell (0, 1): its edges at its two slews split load interval 1 alone
  GridLevel load = split_level(level, {{0, 0, 0}, {0.2, 0.9, 1.01}, {0, 0, 0}, {0, 0, 0}}, 19);
  EXPECT_EQ(load.index1.size(), 3u);
  EXPECT_EQ(load.index2.size(), 4u);
  EXPECT_EQ(load.tested, (std::vector<GridCell>{{0, 1}, {0, 2}}));
  // a centre past the rule beside an edge past it splits the edge's axis, and both alone
  GridLevel edge = split_level(level, {{0, 0, 0}, {3.0, 0.9, 1.01}, {0, 0, 0}, {0, 0, 0}}, 19);
  EXPECT_EQ(edge.index1.size(), 3u);
  EXPECT_EQ(edge.index2.size(), 4u);
  GridLevel centre = split_level(level, {{0, 0, 0}, {1.01, 0.9, 0.9}, {0, 0, 0}, {0, 0, 0}}, 19);
  EXPECT_EQ(centre.index1.size(), 4u);
  EXPECT_EQ(centre.index2.size(), 4u);
  EXPECT_THROW(split_level(level, {{0, -1, 0}, {0, 0, 0}, {0, 0, 0}, {0, 0, 0}}, 19), std::invalid_argument);
}

TEST(SplitLevel, GarbledExcessFails) {
  GridLevel level = whole_grid({1, 2, 4}, {1, 2});
  EXPECT_THROW(split_level(level, std::vector<double>{1.5}, 19), std::invalid_argument);
  EXPECT_THROW(split_level(level, std::vector<double>{std::nan(""), 0.5}, 19), std::invalid_argument);
  EXPECT_THROW(split_level(level, std::vector<double>{-0.5, 0.5}, 19), std::invalid_argument);
  EXPECT_THROW(whole_grid({1}, {1, 2}), std::invalid_argument);
}

GroupModel group(const std::string& name, std::size_t fingers, bool pmos) {
  GroupModel out{name, {}, pmos, "A", 0.42, 0.15};
  for (std::size_t k = 0; k < fingers; ++k) out.devices.push_back(name + "_" + std::to_string(k));
  return out;
}

GroupShift shift(double mean_v, double sigma_v) {
  GroupShift out;
  out.figures.mean_v = mean_v;
  out.figures.sigma_v = sigma_v;
  return out;
}

// 1 x 1 terms of one group with every table alike, about zero shift and at mu_max
PointTerms one_group(double slope, double curvature, double stressed_slope, double stressed_curvature) {
  PointTerms out;
  for (const auto& name : kTableNames) {
    TableModel table;
    table.fresh = Eigen::MatrixXd::Constant(1, 1, 0.1);
    table.slope = {Eigen::MatrixXd::Constant(1, 1, slope)};
    table.curvature = {Eigen::MatrixXd::Constant(1, 1, curvature)};
    table.finger_curvature = {Eigen::MatrixXd::Constant(1, 1, curvature)};
    out.rest[name] = table;
    table.slope = {Eigen::MatrixXd::Constant(1, 1, stressed_slope)};
    table.curvature = {Eigen::MatrixXd::Constant(1, 1, stressed_curvature)};
    table.finger_curvature.clear();
    out.stressed[name] = table;
  }
  return out;
}
PointTerms one_group(double slope, double curvature) { return one_group(slope, curvature, slope, curvature); }

TEST(TermRule, RelativePartJustInsideAndPast) {
  // one finger, slope only: sigma is |S| sigma0, so 3% of the larger slope
  std::vector<GroupModel> groups = {group("X0", 1, true)};
  std::vector<std::vector<GroupShift>> spreads = {{shift(0, 0.01)}};
  std::vector<std::vector<double>> small(1, std::vector<double>(4, 1e-6));
  EXPECT_LT(term_excess(one_group(1.0, 0), one_group(1.0309, 0), groups, spreads, 0.05, {true}, small), 1);
  EXPECT_GT(term_excess(one_group(1.0, 0), one_group(1.0310, 0), groups, spreads, 0.05, {true}, small), 1);
  EXPECT_LT(term_excess(one_group(1.0309, 0), one_group(1.0, 0), groups, spreads, 0.05, {true}, small), 1);
  EXPECT_GT(term_excess(one_group(1.0310, 0), one_group(1.0, 0), groups, spreads, 0.05, {true}, small), 1);
}

TEST(TermRule, TableFloorJustInsideAndPast) {
  // 2% of a largest sigma of 10 ps is 0.2 ps; sigma here is |S| x 10 mV
  std::vector<GroupModel> groups = {group("X0", 1, true)};
  std::vector<std::vector<GroupShift>> spreads = {{shift(0, 0.01)}};
  std::vector<std::vector<double>> largest(1, std::vector<double>(4, 0.01));
  EXPECT_LT(term_excess(one_group(0.01, 0), one_group(0.0299, 0), groups, spreads, 0.05, {true}, largest), 1);
  EXPECT_GT(term_excess(one_group(0.01, 0), one_group(0.0301, 0), groups, spreads, 0.05, {true}, largest), 1);
}

TEST(TermRule, StressedSpreadReadsTheUpperLevel) {
  // the same terms about zero shift; at mu_max the slopes are 1.0 and 1.1
  std::vector<GroupModel> groups = {group("X0", 1, true)};
  std::vector<GroupShift> rest = {shift(0, 0.01)}, stressed = {shift(0.05, 0.02)};
  std::vector<std::vector<double>> small(2, std::vector<double>(4, 1e-6));
  PointTerms midpoint = one_group(0.9, 0, 1.0, 0), read = one_group(0.9, 0, 1.1, 0);
  EXPECT_EQ(term_excess(midpoint, read, groups, {rest}, 0.05, {true}, {small[0]}), 0);
  EXPECT_GT(term_excess(midpoint, read, groups, {rest, stressed}, 0.05, {true}, small), 1);
  EXPECT_GT(term_excess(read, midpoint, groups, {stressed}, 0.05, {true}, {small[1]}), 1);
}

TEST(TermRule, GroupsLeftOutOfTheTestDoNotSplit) {
  // a second group of noise: past the rule when counted, not when left out
  std::vector<GroupModel> groups = {group("X0", 1, true), group("X1", 1, false)};
  std::vector<std::vector<GroupShift>> spreads = {{shift(0, 0.01), shift(0, 0.01)}};
  std::vector<std::vector<double>> small(1, std::vector<double>(4, 1e-9));
  auto terms = [](double first, double second) {
    PointTerms out = one_group(first, 0);
    for (auto* level : {&out.rest, &out.stressed})
      for (auto& [name, table] : *level) {
        table.slope.push_back(Eigen::MatrixXd::Constant(1, 1, second));
        table.curvature.push_back(Eigen::MatrixXd::Zero(1, 1));
        if (!table.finger_curvature.empty()) table.finger_curvature.push_back(Eigen::MatrixXd::Zero(1, 1));
      }
    return out;
  };
  EXPECT_GT(term_excess(terms(0, 4e-4), terms(0, -9e-4), groups, spreads, 0.05, {true, true}, small), 1);
  EXPECT_EQ(term_excess(terms(0, 4e-4), terms(0, -9e-4), groups, spreads, 0.05, {true, false}, small), 0);
  EXPECT_THROW(term_excess(terms(0, 0), terms(0, 0), groups, spreads, 0.05, {true}, small), std::invalid_argument);
}

// two groups and one cross term, 1 x 1
TableModel two_groups(double first, double second, double curvature, double cross) {
  TableModel table;
  table.fresh = Eigen::MatrixXd::Constant(1, 1, 0.1);
  table.slope = {Eigen::MatrixXd::Constant(1, 1, first), Eigen::MatrixXd::Constant(1, 1, second)};
  table.curvature = {Eigen::MatrixXd::Constant(1, 1, curvature), Eigen::MatrixXd::Constant(1, 1, 2 * curvature)};
  table.finger_curvature = {Eigen::MatrixXd::Constant(1, 1, 0.5 * curvature),
                            Eigen::MatrixXd::Constant(1, 1, 2 * curvature)};
  table.cross = {{0, 1, Eigen::MatrixXd::Constant(1, 1, cross)}};
  return table;
}

TEST(WorkloadTerms, SlopeBetweenTheLevelsByHand) {
  // X0 of two fingers at 40 mV, X1 of one finger at 20 mV: lambda 30 mV, u 0.6
  std::vector<GroupModel> groups = {group("X0", 2, true), group("X1", 1, false)};
  std::vector<GroupShift> shifts = {shift(0.04, 0.01), shift(0.02, 0.01)};
  TableModel rest = two_groups(1.0, 2.0, 10.0, 3.0), stressed = two_groups(0.5, 3.0, -10.0, 0);
  stressed.finger_curvature.clear();
  stressed.cross.clear();
  WorkloadTerms terms = workload_terms(rest, stressed, groups, shifts, 0.05);
  ASSERT_EQ(terms.slopes.size(), 2u);
  // S 0.4 x 1 + 0.6 x 0.5 = 0.7, H 0.4 x 10 - 0.6 x 10 = -2, cross 3 x (20 - 30) mV
  EXPECT_NEAR(terms.slopes[0](0, 0), 0.7 - 2 * 0.01 + 3 * -0.01, 1e-12);
  // S 0.8 + 1.8 = 2.6, H 8 - 12 = -4, cross 3 x (40 - 30) mV
  EXPECT_NEAR(terms.slopes[1](0, 0), 2.6 - 4 * -0.01 + 3 * 0.01, 1e-12);
  // the group of two fingers keeps its zero-shift curvatures, the group of one takes H(lambda)
  EXPECT_NEAR(terms.table.curvature[0](0, 0), 10.0, 1e-12);
  EXPECT_NEAR(terms.table.finger_curvature[0](0, 0), 5.0, 1e-12);
  EXPECT_NEAR(terms.table.curvature[1](0, 0), -4.0, 1e-12);
  EXPECT_NEAR(terms.table.finger_curvature[1](0, 0), -4.0, 1e-12);

  // the cross term names its groups the other way round
  rest.cross = {{1, 0, Eigen::MatrixXd::Constant(1, 1, 3.0)}};
  WorkloadTerms swapped = workload_terms(rest, stressed, groups, shifts, 0.05);
  EXPECT_NEAR(swapped.slopes[0](0, 0), terms.slopes[0](0, 0), 1e-12);
  EXPECT_NEAR(swapped.slopes[1](0, 0), terms.slopes[1](0, 0), 1e-12);
}

TEST(WorkloadTerms, EndsAreTheLevels) {
  std::vector<GroupModel> groups = {group("X0", 2, true), group("X1", 1, false)};
  TableModel rest = two_groups(1.0, 2.0, 10.0, 3.0), stressed = two_groups(0.5, 3.0, -10.0, 0);
  // no shift: the zero-shift slopes
  WorkloadTerms fresh = workload_terms(rest, stressed, groups, {shift(0, 0.01), shift(0, 0.01)}, 0.05);
  EXPECT_NEAR(fresh.slopes[0](0, 0), 1.0, 1e-12);
  EXPECT_NEAR(fresh.slopes[1](0, 0), 2.0, 1e-12);
  // every group at mu_max: the upper level's slopes
  WorkloadTerms full = workload_terms(rest, stressed, groups, {shift(0.05, 0.01), shift(0.05, 0.01)}, 0.05);
  EXPECT_NEAR(full.slopes[0](0, 0), 0.5, 1e-12);
  EXPECT_NEAR(full.slopes[1](0, 0), 3.0, 1e-12);
  EXPECT_THROW(workload_terms(rest, stressed, groups, {shift(0, 0.01)}, 0.05), std::invalid_argument);
  EXPECT_THROW(workload_terms(rest, stressed, groups, {shift(0, 0.01), shift(0, 0.01)}, 0), std::invalid_argument);
}

TEST(ReferenceSpreads, HandValues) {
  Corner corner = load_corner(support::source_dir() + "/corners/tt_025C_1v80.toml");
  std::vector<GroupModel> groups = {group("X1", 2, false)};
  auto spreads = reference_spreads(groups, corner, 0.1);
  ASSERT_EQ(spreads.size(), 2u);
  // eta = 0.25 mV um2 / (0.42 um x 0.15 um) = 3.968 mV
  double eta = 0.25e-3 / (0.42 * 0.15);
  EXPECT_NEAR(spreads[0][0].figures.mean_v, 0, 1e-15);
  EXPECT_NEAR(spreads[0][0].figures.sigma_v, 0.010, 1e-12);
  EXPECT_NEAR(spreads[1][0].figures.mean_v, 0.1, 1e-15);
  EXPECT_NEAR(spreads[1][0].figures.occupied, 0.1 / eta, 1e-9);
  EXPECT_NEAR(spreads[1][0].figures.eta_v, eta, 1e-15);
  // sigma^2 = 2 mu eta + sigma0^2 = 0.2 x 3.968e-3 + 1e-4, 29.9 mV
  EXPECT_NEAR(spreads[1][0].figures.sigma_v, std::sqrt(0.2 * eta + 1e-4), 1e-12);
  EXPECT_NEAR(spreads[1][0].figures.sigma_v, 0.02989, 1e-5);
  EXPECT_THROW(reference_spreads(groups, corner, 0), std::invalid_argument);
}

TEST(MuMax, CornerJustPastFails) {
  CellModel model;
  model.cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";
  model.mu_max_v = 0.1;
  model.groups = {group("X0", 12, true), group("X1", 8, false)};
  EXPECT_NO_THROW(check_mu_max(model, {shift(0.1, 0.02), shift(0.0999, 0.02)}));
  try {
    check_mu_max(model, {shift(0.0999, 0.02), shift(0.1000001, 0.02)});
    FAIL() << "a mean shift past mu_max was taken";
  } catch (const std::runtime_error& error) {
    std::string text = error.what();
    EXPECT_NE(text.find("clkinvkapwr_8"), std::string::npos) << text;
    EXPECT_NE(text.find("group X1"), std::string::npos) << text;
  }
  EXPECT_THROW(check_mu_max(model, {shift(0.1000001, 0.02), shift(0.05, 0.02)}), std::runtime_error);
  EXPECT_THROW(check_mu_max(model, {shift(0.05, 0.02)}), std::invalid_argument);
}

using support::bilinear;

TEST(TermGrid, TermReadOffTheGridInBothAxesAndInTheLastInterval) {
  ArcModel arc;
  arc.term_index1 = {0.1, 0.3, 0.7};
  arc.term_index2 = {1.0, 2.0, 4.0};
  for (const auto& name : kTableNames) {
    TableModel table;
    table.fresh = bilinear(arc.term_index1, arc.term_index2, 1, 2, 3, 5);
    table.slope = {bilinear(arc.term_index1, arc.term_index2, -1, 4, 0.5, 2)};
    table.curvature = {bilinear(arc.term_index1, arc.term_index2, 7, -3, 1, 0.25)};
    table.finger_curvature = {bilinear(arc.term_index1, arc.term_index2, 2, 1, -2, 3)};
    arc.terms[name] = table;
    table.slope = {bilinear(arc.term_index1, arc.term_index2, 3, -1, 2, 0.5)};
    arc.stressed[name] = table;
  }
  // -1 + 4 (0.2) + 0.5 (1.5) + 2 (0.2)(1.5) = 1.15, off the grid in both axes
  auto inside = terms_at(arc, 0.2, 1.5);
  EXPECT_NEAR(inside.rest.at("cell_fall").slope[0](0, 0), 1.15, 1e-12);
  // 3 - 0.2 + 2 (1.5) + 0.5 (0.2)(1.5) = 5.95 at the upper level
  EXPECT_NEAR(inside.stressed.at("cell_fall").slope[0](0, 0), 5.95, 1e-12);
  // 7 - 3 (0.5) + 3 + 0.25 (0.5)(3) = 8.875, in the last interval of both
  auto last = terms_at(arc, 0.5, 3.0);
  EXPECT_NEAR(last.rest.at("rise_transition").curvature[0](0, 0), 8.875, 1e-12);
  EXPECT_NEAR(last.rest.at("rise_transition").finger_curvature[0](0, 0), 2 + 0.5 - 6 + 4.5, 1e-12);
  EXPECT_NEAR(last.stressed.at("rise_transition").slope[0](0, 0), 3 - 0.5 + 6 + 0.75, 1e-12);
}

// Two groups of one finger and sigma0 of 1 V: slope 1 of the first everywhere,
// and p (x - 1) / 3 of the second on slews 1 to 4. Sigma is
// sqrt(1 + (p u)^2), bilinear in no interval, so the written grid splits where
// the midpoint at u = 1/3 misses the chord of its corners.
struct Chord {
  double computed;
  double read;
  double largest;
};
Chord chord(double p) {
  double low = 1, high = std::sqrt(1 + p * p);
  return {std::sqrt(1 + p * p / 9), low + (high - low) / 3, high};
}

ArcModel chord_arc(double p) {
  ArcModel arc;
  arc.description = {"Y", "A", "negative_unate", "combinational"};
  arc.index1 = arc.term_index1 = {1, 4};
  arc.index2 = arc.term_index2 = {1, 2};
  for (const auto& name : kTableNames) {
    TableModel table;
    table.fresh = Eigen::MatrixXd::Constant(2, 2, 0.1);
    table.slope = {Eigen::MatrixXd::Constant(2, 2, 1.0), Eigen::MatrixXd::Zero(2, 2)};
    table.slope[1].row(1).setConstant(p);
    table.curvature = table.finger_curvature = {Eigen::MatrixXd::Zero(2, 2), Eigen::MatrixXd::Zero(2, 2)};
    arc.fresh[name] = table.fresh;
    arc.terms[name] = table;
    arc.stressed[name] = table;
  }
  return arc;
}

double written_excess(double p, std::size_t& slews) {
  CellModel model;
  model.cell = "chord";
  model.mu_max_v = 0.05;
  model.groups = {group("X0", 1, true), group("X1", 1, false)};
  std::vector<SigmaMidpoint> tested;
  AgedTables tables = corner_tables(model, chord_arc(p), {shift(0, 1.0), shift(0, 1.0)}, &tested);
  slews = tables.sigma.at("cell_rise").index1.size();
  EXPECT_FALSE(tested.empty());
  return tested.front().excess;
}

TEST(WrittenSigmaGrid, ExcessIsTheHandValue) {
  for (double p : {0.04, 0.5, 2.0}) {
    Chord hand = chord(p);
    double allowance = std::max(kSigmaRelative * std::max(hand.computed, hand.read), kSigmaFloor * hand.largest);
    std::size_t slews = 0;
    EXPECT_NEAR(written_excess(p, slews), std::fabs(hand.read - hand.computed) / allowance, 1e-9) << p;
  }
}

// the p at which the hand excess is 1, between the given bounds
double threshold(double low, double high) {
  auto excess = [](double p) {
    Chord hand = chord(p);
    return std::fabs(hand.read - hand.computed) /
           std::max(kSigmaRelative * std::max(hand.computed, hand.read), kSigmaFloor * hand.largest);
  };
  bool rising = excess(low) < excess(high);
  for (int k = 0; k < 200; ++k) {
    double middle = 0.5 * (low + high);
    ((excess(middle) < 1) == rising ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

TEST(WrittenSigmaGrid, RelativePartJustInsideAndPast) {
  // near p = 0.57 the 3% of the larger sigma is the allowance, and the excess rises with p
  double p = threshold(0.5, 0.6);
  Chord hand = chord(p);
  ASSERT_GT(kSigmaRelative * std::max(hand.computed, hand.read), kSigmaFloor * hand.largest);
  std::size_t slews = 0;
  EXPECT_LT(written_excess(p * 0.999, slews), 1);
  EXPECT_EQ(slews, 2u);
  EXPECT_GT(written_excess(p * 1.001, slews), 1);
  EXPECT_GT(slews, 2u);
}

TEST(WrittenSigmaGrid, CellFloorJustInsideAndPast) {
  // near p = 31 the 2% of the largest sigma at the cell's corners is the allowance, and the excess falls with p
  double p = threshold(30, 33);
  Chord hand = chord(p);
  ASSERT_LT(kSigmaRelative * std::max(hand.computed, hand.read), kSigmaFloor * hand.largest);
  std::size_t slews = 0;
  EXPECT_GT(written_excess(p * 0.999, slews), 1);
  EXPECT_GT(slews, 2u);
  EXPECT_LT(written_excess(p * 1.001, slews), 1);
  EXPECT_EQ(slews, 2u);
}

TEST(WrittenSigmaGrid, SigmaBentAlongTheLoadSplitsTheLoadAxisAlone) {
  // the second slope runs over loads 1 to 2 as 5 (y - 1), so sigma is
  // sqrt(1 + 25 (y - 1)^2) along every slew and linear along every load
  ArcModel arc = chord_arc(0);
  for (auto* level : {&arc.terms, &arc.stressed})
    for (auto& [name, table] : *level) {
      table.slope[1].setZero();
      table.slope[1].col(1).setConstant(5);
    }
  CellModel model;
  model.cell = "bent";
  model.mu_max_v = 0.05;
  model.groups = {group("X0", 1, true), group("X1", 1, false)};
  AgedTables tables = corner_tables(model, arc, {shift(0, 1.0), shift(0, 1.0)});
  EXPECT_EQ(tables.sigma.at("cell_fall").index1.size(), 2u);
  EXPECT_GT(tables.sigma.at("cell_fall").index2.size(), 2u);
}

TEST(WrittenSigmaGrid, ThreeLevelsAtMost) {
  // a valley: the second group's slope runs from -1 to 1 on slews 1 to 4, so
  // sigma is |S|, and each level splits the interval that holds its zero (2.5)
  ArcModel arc = chord_arc(0);
  for (auto* level : {&arc.terms, &arc.stressed})
  for (auto& [name, table] : *level) {
    table.slope[0].setZero();
    table.slope[1].row(0).setConstant(-1);
    table.slope[1].row(1).setConstant(1);
  }
  CellModel model;
  model.cell = "valley";
  model.mu_max_v = 0.05;
  model.groups = {group("X0", 1, true), group("X1", 1, false)};
  std::vector<SigmaMidpoint> tested;
  AgedTables tables = corner_tables(model, arc, {shift(0, 1.0), shift(0, 1.0)}, &tested);
  const Table& sigma = tables.sigma.at("fall_transition");
  ASSERT_EQ(sigma.index1.size(), 2u + kWrittenLevels);
  EXPECT_NEAR(sigma.index1[1], 2, 1e-12);
  EXPECT_NEAR(sigma.index1[2], std::sqrt(2 * std::sqrt(8.0)), 1e-12);
  EXPECT_NEAR(sigma.index1[3], std::sqrt(8.0), 1e-12);
  EXPECT_EQ(sigma.index1.back(), 4);

  // the last level still finds the valley past the rule, and stops there
  int deepest = 0;
  bool past = false;
  for (const auto& point : tested) {
    deepest = std::max(deepest, point.level);
    if (point.level == kWrittenLevels - 1 && point.excess > 1) past = true;
  }
  EXPECT_EQ(deepest, kWrittenLevels - 1);
  EXPECT_TRUE(past);
  // the mean keeps the mean grid
  EXPECT_EQ(tables.mean.at("fall_transition").index1.size(), 2u);
}

}  // namespace
}  // namespace opwear
