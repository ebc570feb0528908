#include "opwear/table.h"

#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

namespace opwear {
namespace {

// corners 1, 9, 6 and 20 all differ, and no row or column is a linear ramp
Table sample_table() {
  Table table({1, 2, 4}, {10, 20, 40, 80});
  table.values << 1, 3, 4, 9,
                  2, 5, 8, 11,
                  6, 7, 13, 20;
  return table;
}

TEST(Table, ConstructorSizesValuesToAxes) {
  const Table table({1, 2, 4}, {10, 20, 40, 80});
  EXPECT_EQ(table.values.rows(), 3);
  EXPECT_EQ(table.values.cols(), 4);
  EXPECT_EQ(table.values.cwiseAbs().maxCoeff(), 0.0);
}

TEST(Table, GridPointsReturnTheirValues) {
  const Table table = sample_table();
  EXPECT_DOUBLE_EQ(table.interpolate(1, 10), 1.0);
  EXPECT_DOUBLE_EQ(table.interpolate(4, 10), 6.0);
  EXPECT_DOUBLE_EQ(table.interpolate(1, 80), 9.0);
  EXPECT_DOUBLE_EQ(table.interpolate(4, 80), 20.0);
  EXPECT_DOUBLE_EQ(table.interpolate(2, 40), 8.0);
}

TEST(Table, OffGridInBothAxes) {
  // u = 0.25, v = 0.25 on the cell 3 4 / 5 8
  EXPECT_DOUBLE_EQ(sample_table().interpolate(1.25, 25), 3.875);
}

TEST(Table, LastIntervalOfBothAxes) {
  // u = 0.5, v = 0.75 on the cell 8 11 / 13 20
  EXPECT_DOUBLE_EQ(sample_table().interpolate(3, 70), 14.25);
}

TEST(Table, OntoAnotherGrid) {
  Eigen::MatrixXd values = sample_table().interpolate({1.25, 3}, {25, 70, 80});
  ASSERT_EQ(values.rows(), 2);
  ASSERT_EQ(values.cols(), 3);
  EXPECT_DOUBLE_EQ(values(0, 0), 3.875);
  EXPECT_DOUBLE_EQ(values(1, 1), 14.25);
  EXPECT_DOUBLE_EQ(values(1, 2), sample_table().interpolate(3, 80));
  Table misfit({1, 2}, {10, 20, 40});
  misfit.values = Eigen::MatrixXd::Zero(2, 2);
  EXPECT_THROW(misfit.interpolate(std::vector<double>{1.5}, std::vector<double>{15}), std::invalid_argument);
}

TEST(Table, BeyondUpperEndsExtendsLastInterval) {
  // u = 1.5, v = 1.5 on the cell 8 11 / 13 20
  EXPECT_DOUBLE_EQ(sample_table().interpolate(5, 100), 29.0);
}

TEST(Table, BelowLowerEndsExtendsFirstInterval) {
  // u = -0.5, v = -0.5 on the cell 1 3 / 2 5
  EXPECT_DOUBLE_EQ(sample_table().interpolate(0.5, 5), -0.25);
}

TEST(Table, BeyondOneAxisOnly) {
  // u = 1.25 on the last slew interval, v = 0.5 on the first load interval
  EXPECT_DOUBLE_EQ(sample_table().interpolate(4.5, 15), 7.25);
}

TEST(Table, IntervalClampsAndSplitsAtNodes) {
  const std::vector<double> axis = {1, 2, 4};
  EXPECT_EQ(interval(axis, 0.5), 0u);
  EXPECT_EQ(interval(axis, 1.0), 0u);
  EXPECT_EQ(interval(axis, 2.0), 0u);
  EXPECT_EQ(interval(axis, 2.001), 1u);
  EXPECT_EQ(interval(axis, 4.0), 1u);
  EXPECT_EQ(interval(axis, 9.0), 1u);
  EXPECT_EQ(interval({1, 2}, 7.0), 0u);
}

TEST(Table, BadAxisThrows) {
  EXPECT_THROW(interval({}, 1.0), std::invalid_argument);
  EXPECT_THROW(interval({1}, 1.0), std::invalid_argument);
  EXPECT_THROW(interval({1, 1, 2}, 1.0), std::invalid_argument);
  EXPECT_THROW(interval({1, 3, 2}, 1.0), std::invalid_argument);
  EXPECT_THROW(interval({1, 2, 3}, std::nan("")), std::invalid_argument);

  Table table({1, 2, 2}, {10, 20});
  EXPECT_THROW(table.interpolate(1.5, 15), std::invalid_argument);
  Table single({1}, {10, 20});
  EXPECT_THROW(single.interpolate(1, 15), std::invalid_argument);
}

TEST(Table, ValuesNotMatchingAxesThrow) {
  Table table = sample_table();
  table.values.resize(2, 4);
  EXPECT_THROW(table.interpolate(1.5, 15), std::invalid_argument);
}

}  // namespace
}  // namespace opwear
