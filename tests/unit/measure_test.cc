#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "opwear/measure.h"

namespace opwear {
namespace {

// a linear ramp from v0 at t0 to v1 at t1, sampled every step
void ramp(EdgeMeter& meter, double input, double t0, double t1, double v0, double v1, double step) {
  for (double t = t0; t <= t1 + 1e-18; t += step) meter.feed(t, input, v0 + (v1 - v0) * (t - t0) / (t1 - t0));
}

TEST(Crossing, LinearSamplesGiveExactTimes) {
  CrossingTracker tracker(0.9);
  for (int k = 0; k <= 10; ++k) tracker.feed(k * 1e-12, 0.18 * k);
  tracker.finish();
  ASSERT_EQ(tracker.crossings().size(), 1u);
  EXPECT_NEAR(tracker.crossings()[0].time, 5e-12, 1e-18);
  EXPECT_TRUE(tracker.crossings()[0].rising);
}

TEST(Crossing, CubicFollowsACurvedEdge) {
  // v = t^3 on a coarse grid; the chord misses the crossing of 0.5 that the cubic finds
  CrossingTracker tracker(0.5);
  for (int k = 0; k <= 10; ++k) {
    double t = 0.1 * k;
    tracker.feed(t, t * t * t);
  }
  tracker.finish();
  ASSERT_EQ(tracker.crossings().size(), 1u);
  EXPECT_NEAR(tracker.crossings()[0].time, std::cbrt(0.5), 1e-9);
}

TEST(Crossing, BothDirectionsInOrder) {
  CrossingTracker tracker(1.0);
  double samples[] = {0, 2, 0, 2};
  for (int k = 0; k < 4; ++k) tracker.feed(k, samples[k]);
  tracker.finish();
  ASSERT_EQ(tracker.crossings().size(), 3u);
  EXPECT_TRUE(tracker.crossings()[0].rising);
  EXPECT_FALSE(tracker.crossings()[1].rising);
  EXPECT_TRUE(tracker.crossings()[2].rising);
  EXPECT_NEAR(first_crossing(tracker.crossings(), false, 0, 10, "x"), 1.5, 1e-9);
  EXPECT_NEAR(first_crossing(tracker.crossings(), true, 1, 10, "x"), 2.5, 1e-9);
}

TEST(Crossing, MissingCrossingFails) {
  CrossingTracker tracker(1.0);
  tracker.feed(0, 0);
  tracker.feed(1, 0.5);
  tracker.finish();
  EXPECT_THROW(first_crossing(tracker.crossings(), true, 0, 10, "x"), MeasureError);
}

TEST(Crossing, NonFiniteSampleFails) {
  CrossingTracker tracker(1.0);
  EXPECT_THROW(tracker.feed(0, std::nan("")), MeasureError);
}

EdgeMeter meter_for_inverter() {
  return EdgeMeter(1.8, {0.5, 0.5, 0.2, 0.8}, {0.5, 0.5, 0.2, 0.8}, 1.0);
}

TEST(EdgeMeter, RisingInputFallingOutput) {
  EdgeMeter meter = meter_for_inverter();
  // input steps between the 9 and 10 ps samples (0.9 V at 9.5 ps); output falls
  // from 40 to 60 ps (0.9 V at 50 ps)
  for (double t = 0; t < 40e-12; t += 1e-12) meter.feed(t, t < 10e-12 ? 0 : 1.8, 1.8);
  ramp(meter, 1.8, 40e-12, 60e-12, 1.8, 0, 1e-12);
  meter.finish();
  EdgeFigures figures = meter.figures({0, 100e-12, true, false});
  EXPECT_NEAR(figures.delay, 40.5e-12, 1e-15);
  EXPECT_NEAR(figures.transition, 12e-12, 1e-15);  // 80% to 20% of a 20 ps ramp
  EXPECT_THROW(meter.figures({0, 100e-12, true, true}), MeasureError);
}

TEST(EdgeMeter, OutputBeforeInputGivesNegativeDelay) {
  EdgeMeter meter = meter_for_inverter();
  // output rises through 0.9 V at 30 ps, input only at 35 ps
  for (double t = 0; t <= 100e-12; t += 1e-12) {
    double input = std::min(1.8, std::max(0.0, (t - 5e-12) * 0.06e12));
    double output = std::min(1.8, std::max(0.0, (t - 20e-12) * 0.09e12));
    meter.feed(t, input, output);
  }
  meter.finish();
  EdgeFigures figures = meter.figures({0, 100e-12, true, true});
  EXPECT_NEAR(figures.delay, 30e-12 - 20e-12, 1e-15);
}

TEST(EdgeMeter, SenseAgainstTheArcFails) {
  EdgeMeter meter = meter_for_inverter();
  // output dips through the threshold before it rises
  double samples[][2] = {{0, 1.0}, {10e-12, 0.2}, {20e-12, 1.8}, {30e-12, 1.8}};
  for (auto& sample : samples) meter.feed(sample[0], sample[0] > 5e-12 ? 1.8 : 0, sample[1]);
  meter.finish();
  EXPECT_THROW(meter.figures({0, 40e-12, true, true}), MeasureError);
}

TEST(EdgeMeter, SlewDerateScalesTransition) {
  EdgeMeter meter(1.8, {0.5, 0.5, 0.2, 0.8}, {0.5, 0.5, 0.2, 0.8}, 0.6);
  for (double t = 0; t < 40e-12; t += 1e-12) meter.feed(t, t < 10e-12 ? 0 : 1.8, 0);
  ramp(meter, 1.8, 40e-12, 60e-12, 0, 1.8, 1e-12);
  meter.finish();
  EXPECT_NEAR(meter.figures({0, 100e-12, true, true}).transition, 12e-12 / 0.6, 1e-15);
}

// Rise and fall thresholds all differ, so a meter that takes one edge's
// threshold for the other's gives another delay or transition.
TEST(EdgeMeter, UnequalRiseAndFallThresholds) {
  EdgeMeter meter(1.8, {0.4, 0.6, 0.1, 0.9}, {0.55, 0.45, 0.3, 0.7}, 1.0);
  auto level = [](double t, double start, double length, bool rising) {
    double share = std::min(1.0, std::max(0.0, (t - start) / length));
    return 1.8 * (rising ? share : 1 - share);
  };
  for (int k = 0; k <= 1000; ++k) {
    double t = k * 1e-12;
    double input = t < 500e-12 ? level(t, 10e-12, 10e-12, true) : level(t, 510e-12, 10e-12, false);
    double output = t < 500e-12 ? level(t, 100e-12, 100e-12, true) : level(t, 600e-12, 100e-12, false);
    meter.feed(t, input, output);
  }
  meter.finish();
  EdgeFigures rise = meter.figures({0, 500e-12, true, true});
  EdgeFigures fall = meter.figures({500e-12, 1001e-12, false, false});
  EXPECT_NEAR(rise.delay, 160e-12 - 14e-12, 1e-15);
  EXPECT_NEAR(rise.transition, 80e-12, 1e-15);
  EXPECT_NEAR(fall.delay, 655e-12 - 514.5e-12, 1e-15);
  EXPECT_NEAR(fall.transition, 40e-12, 1e-15);
}

TEST(Charge, TrapezoidOverWindow) {
  ChargeIntegrator charge(1.0, 3.0);
  for (int k = 0; k <= 4; ++k) charge.feed(k, 2.0);
  EXPECT_NEAR(charge.charge(), 4.0, 1e-12);
  ChargeIntegrator partial(0.5, 1.5);
  partial.feed(0, 0);
  partial.feed(2, 2);
  EXPECT_NEAR(partial.charge(), 1.0, 1e-12);
}

}  // namespace
}  // namespace opwear
