#include <gtest/gtest.h>

#include <stdexcept>
#include <vector>

#include "opwear/characterise.h"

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

}  // namespace
}  // namespace opwear
