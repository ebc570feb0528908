#include <gtest/gtest.h>

#include "opwear/refine.h"

namespace opwear {
namespace {

TEST(Refine, AllowanceIsFivePercentOrTwoPicoseconds) {
  EXPECT_DOUBLE_EQ(bound_allowance(0.010), 0.002);
  EXPECT_DOUBLE_EQ(bound_allowance(0.040), 0.002);
  EXPECT_DOUBLE_EQ(bound_allowance(0.100), 0.005);
  EXPECT_DOUBLE_EQ(bound_allowance(-0.100), 0.005);
  EXPECT_DOUBLE_EQ(refinement_allowance(0.100), 0.0025);
  EXPECT_DOUBLE_EQ(refinement_allowance(0.010), 0.001);
}

TEST(Refine, SplitsTheIntervalWithMostExcess) {
  EXPECT_EQ(interval_to_split({{1, 2.0}, {4, 3.5}}), std::optional<std::size_t>(4));
  EXPECT_EQ(interval_to_split({{1, 3.5}, {4, 2.0}}), std::optional<std::size_t>(1));
  EXPECT_FALSE(interval_to_split({}).has_value());
}

RefinementMiss miss(double simulated, double interpolated, const std::string& table = "cell_rise") {
  return {table, 0.1, 0.01, simulated, interpolated};
}

TEST(Refine, WorstMissPastTheBound) {
  // 5% of 0.1 ns is 5 ps: 5.1 ps is just past, 4.9 ps just inside
  EXPECT_TRUE(worst_miss({miss(0.1, 0.1051)}).has_value());
  EXPECT_FALSE(worst_miss({miss(0.1, 0.1049)}).has_value());
  // below 40 ps the 2 ps floor holds
  EXPECT_TRUE(worst_miss({miss(0.02, 0.0221)}).has_value());
  EXPECT_FALSE(worst_miss({miss(0.02, 0.0219)}).has_value());
}

TEST(Refine, WorstMissInEitherOrder) {
  RefinementMiss small = miss(0.1, 0.106, "cell_rise");
  RefinementMiss large = miss(0.1, 0.090, "cell_fall");
  EXPECT_EQ(worst_miss({small, large})->table, "cell_fall");
  EXPECT_EQ(worst_miss({large, small})->table, "cell_fall");
}

TEST(Refine, AgedMidpointJustPastTheBound) {
  MidpointWorst worst;
  std::vector<RefinementMiss> misses;
  judge_midpoint(worst, misses, "cell_fall", 1.35, 0.0037, 0.020, 0.02199);
  EXPECT_TRUE(misses.empty());
  judge_midpoint(worst, misses, "cell_fall", 1.35, 0.0037, 0.020, 0.02201);
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_EQ(worst.points, 2u);
  EXPECT_NEAR(worst.ratio, 1.005, 1e-9);
}

TEST(Refine, AgedMidpointWorstInEitherOrder) {
  for (bool larger_first : {true, false}) {
    MidpointWorst worst;
    std::vector<RefinementMiss> misses;
    auto larger = [&] { judge_midpoint(worst, misses, "cell_rise", 0.5, 0.01, 0.100, 0.104); };
    auto smaller = [&] { judge_midpoint(worst, misses, "rise_transition", 0.2, 0.02, 0.100, 0.097); };
    if (larger_first) {
      larger();
      smaller();
    } else {
      smaller();
      larger();
    }
    EXPECT_EQ(worst.table, "cell_rise");
    EXPECT_DOUBLE_EQ(worst.tabled_ns, 0.104);
    EXPECT_TRUE(misses.empty());
  }
}

}  // namespace
}  // namespace opwear
