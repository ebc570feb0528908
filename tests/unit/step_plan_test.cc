#include <gtest/gtest.h>

#include "opwear/session.h"

namespace opwear {
namespace {

StepPlan plan() {
  StepPlan plan;
  plan.fine_s = 0.5e-12;
  plan.coarse_s = 20e-12;
  plan.high_v = 1.8;
  plan.margin_v = 0.018;
  return plan;
}

TEST(StepPlan, OffRailsJustPastTheMargin) {
  StepPlan p = plan();
  EXPECT_TRUE(p.off_rails(0.018 + 1e-6));
  EXPECT_FALSE(p.off_rails(0.018 - 1e-6));
  EXPECT_TRUE(p.off_rails(1.8 - 0.018 - 1e-6));
  EXPECT_FALSE(p.off_rails(1.8 - 0.018 + 1e-6));
  // an overshoot past either rail counts as moving
  EXPECT_TRUE(p.off_rails(1.8 + 0.018 + 1e-6));
  EXPECT_TRUE(p.off_rails(-0.018 - 1e-6));
  EXPECT_FALSE(p.off_rails(1.8 + 0.018 - 1e-6));
}

TEST(StepPlan, CoarseStepIsTheLargest) {
  StepPlan p = plan();
  EXPECT_DOUBLE_EQ(p.limit(50e-12, 50e-12, 0, 0), 20e-12);
  EXPECT_DOUBLE_EQ(p.limit(50e-12, 20.1e-12, 0, 0), 20e-12);
  EXPECT_DOUBLE_EQ(p.limit(50e-12, 19.9e-12, 0, 0), 19.9e-12);
}

TEST(StepPlan, MovingNodeStepsOntoTheLattice) {
  StepPlan p = plan();
  EXPECT_NEAR(p.limit(100.3e-12, 10e-12, 0.5e-12, 0), 0.2e-12, 1e-20);
  // less than a quarter step to the next point goes on to the one after
  EXPECT_NEAR(p.limit(100.37e-12, 10e-12, 0.5e-12, 0), 0.13e-12, 1e-20);
  EXPECT_NEAR(p.limit(100.38e-12, 10e-12, 0.5e-12, 0), 0.62e-12, 1e-20);
  EXPECT_NEAR(p.limit(100.5e-12, 10e-12, 0.5e-12, 0), 0.5e-12, 1e-20);
  // a smaller step from ngspice stands
  EXPECT_NEAR(p.limit(100.3e-12, 0.1e-12, 0.5e-12, 0), 0.1e-12, 1e-20);
}

TEST(StepPlan, RisingNodeShortensTheStepBeforeItLeavesItsRail) {
  StepPlan p = plan();
  // 9 mV a step at 1 mV/ps
  EXPECT_NEAR(p.limit(50e-12, 15e-12, 0, 1e9), 9e-12, 1e-20);
  EXPECT_NEAR(p.limit(50e-12, 8e-12, 0, 1e9), 8e-12, 1e-20);
  // never below the fine step, and the lattice rules once the node moves
  EXPECT_NEAR(p.limit(50e-12, 15e-12, 0, 1e12), 0.5e-12, 1e-20);
  EXPECT_NEAR(p.limit(50.3e-12, 15e-12, 0.5e-12, 1e9), 0.2e-12, 1e-20);
}

TEST(StepPlan, IntervalLimitsTheStepsThatReachIt) {
  StepPlan p = plan();
  p.intervals = {{100e-12, 110e-12, 2e-12}};
  EXPECT_DOUBLE_EQ(p.limit(90e-12, 15e-12, 0, 0), 2e-12);
  EXPECT_DOUBLE_EQ(p.limit(84.9e-12, 15e-12, 0, 0), 15e-12);
  EXPECT_DOUBLE_EQ(p.limit(105e-12, 15e-12, 0, 0), 2e-12);
  EXPECT_DOUBLE_EQ(p.limit(110e-12, 15e-12, 0, 0), 15e-12);
}

TEST(StepPlan, LatticeWindowSetsTheLattice) {
  StepPlan p = plan();
  p.lattices = {{100e-12, 110e-12, 2e-12}};
  // a step that would pass the window's start lands on it
  EXPECT_NEAR(p.limit(95e-12, 15e-12, 0, 0), 5e-12, 1e-20);
  EXPECT_NEAR(p.limit(94.9e-12, 5e-12, 0, 0), 5e-12, 1e-20);
  // inside, the window's lattice stands for a moving node's own
  EXPECT_NEAR(p.limit(100e-12, 15e-12, 0, 0), 2e-12, 1e-20);
  EXPECT_NEAR(p.limit(101e-12, 15e-12, 0.5e-12, 1e12), 1e-12, 1e-20);
  // after it, a moving node's own lattice and the rate rule come back
  EXPECT_NEAR(p.limit(110e-12, 15e-12, 0.5e-12, 0), 0.5e-12, 1e-20);
  EXPECT_NEAR(p.limit(110e-12, 15e-12, 0, 1e9), 9e-12, 1e-20);
}

TEST(StepPlan, SmallestLatticeWhereWindowsOverlap) {
  StepPlan p = plan();
  p.lattices = {{100e-12, 110e-12, 2e-12}, {104e-12, 106e-12, 0.5e-12}};
  EXPECT_NEAR(p.limit(102e-12, 15e-12, 0, 0), 2e-12, 1e-20);
  EXPECT_NEAR(p.limit(104e-12, 15e-12, 0, 0), 0.5e-12, 1e-20);
  EXPECT_NEAR(p.limit(106e-12, 15e-12, 0, 0), 2e-12, 1e-20);
}

}  // namespace
}  // namespace opwear
