#include "opwear/occupancy.h"

#include <cmath>
#include <stdexcept>
#include <vector>

#include <gtest/gtest.h>

namespace opwear {
namespace {

constexpr double ten_years_s = 3.15576e8;

// tau_c,stress 100 s, tau_c,relax 1e6 s, tau_e,stress 1e4 s, tau_e,relax 10 s
double hand_trap(double duty, double time_s) {
  return trap_occupancy(duty, time_s, 100, 1e6, 1e4, 10);
}

TEST(OccupancyTrap, HandCalculation) {
  // DF 0.5, t = 50 s: 1/tau_c* = 0.005 + 5e-7 = 0.0050005, 1/tau_e* = 5e-5 + 0.05 = 0.05005,
  // Pc = 0.0050005 / 0.0550505 * (1 - exp(-2.752525)) = 0.0908348 * 0.936224 = 0.0850425
  EXPECT_NEAR(hand_trap(0.5, 50), 0.0850425, 1e-7);

  // DF 0: rates 1e-6 and 0.1, Pc = 1e-6 / 0.100001 * (1 - exp(-5.00005)) = 9.93252e-6
  EXPECT_NEAR(hand_trap(0, 50), 9.93252e-6, 1e-11);

  // DF 1: rates 0.01 and 1e-4, Pc = 0.01 / 0.0101 * (1 - exp(-0.505)) = 0.392569
  EXPECT_NEAR(hand_trap(1, 50), 0.392569, 1e-6);

  // t = 1 ms: Pc is close to t / tau_c* = 5.0004e-6, where 1 - exp would lose digits
  EXPECT_NEAR(hand_trap(0.5, 1e-3), 5.000362e-6, 1e-12);

  EXPECT_EQ(hand_trap(0.5, 0), 0);
  EXPECT_EQ(hand_trap(0, 0), 0);
  EXPECT_EQ(hand_trap(1, 0), 0);
}

TEST(OccupancyTrap, RejectsBadArguments) {
  EXPECT_THROW(hand_trap(-0.001, 50), std::invalid_argument);
  EXPECT_THROW(hand_trap(1.001, 50), std::invalid_argument);
  EXPECT_THROW(hand_trap(0.5, -1), std::invalid_argument);
  EXPECT_THROW(trap_occupancy(0.5, 50, 0, 1e6, 1e4, 10), std::invalid_argument);
  EXPECT_THROW(trap_occupancy(0.5, 50, 100, 1e6, 1e4, -10), std::invalid_argument);
}

TEST(OccupancyMean, ReferenceValuesAtTenYears) {
  TrapDistributions traps;
  // independent numpy quadrature with the default distributions
  struct Point {
    double duty;
    double expected;
  };
  for (Point point : {Point{0, 0.004016}, Point{0.01, 0.134465}, Point{0.05, 0.351297},
                      Point{0.5, 0.799124}, Point{0.9, 0.922329}, Point{1, 0.944443}}) {
    EXPECT_NEAR(mean_occupancy(traps, point.duty, ten_years_s), point.expected, 2e-4)
        << "DF " << point.duty;
  }
}

TEST(OccupancyMean, MonotoneInDutyAndTime) {
  TrapDistributions traps;
  std::vector<double> duties = {0, 0.001, 0.01, 0.05, 0.2, 0.5, 0.9, 1};
  std::vector<double> times = {1e2, 1e4, 1e6, ten_years_s, 1e9};

  for (double time : times) {
    for (std::size_t i = 1; i < duties.size(); ++i) {
      EXPECT_LT(mean_occupancy(traps, duties[i - 1], time), mean_occupancy(traps, duties[i], time))
          << "t " << time << " DF " << duties[i];
    }
  }
  for (double duty : {0.0, 0.01, 0.5, 1.0}) {
    for (std::size_t i = 1; i < times.size(); ++i) {
      EXPECT_LT(mean_occupancy(traps, duty, times[i - 1]), mean_occupancy(traps, duty, times[i]))
          << "DF " << duty << " t " << times[i];
    }
  }
}

TEST(OccupancyMean, TimeZeroAndBadArguments) {
  TrapDistributions traps;
  EXPECT_EQ(mean_occupancy(traps, 0.5, 0), 0);
  EXPECT_EQ(mean_occupancy(traps, 1, 0), 0);
  EXPECT_THROW(mean_occupancy(traps, -0.001, ten_years_s), std::invalid_argument);
  EXPECT_THROW(mean_occupancy(traps, 1.001, ten_years_s), std::invalid_argument);
  EXPECT_THROW(mean_occupancy(traps, 0.5, -1), std::invalid_argument);
  EXPECT_NO_THROW(mean_occupancy(traps, 0, ten_years_s));
  EXPECT_NO_THROW(mean_occupancy(traps, 1, ten_years_s));
}

// composite Gauss-Legendre built here from trap_occupancy, at twice the product's
// four nodes per decade
struct Rule {
  std::vector<double> points;
  std::vector<double> weights;
};

Rule legendre(int order) {
  Rule rule;
  const double pi = std::acos(-1.0);
  for (int i = 0; i < order; ++i) {
    double x = std::cos(pi * (i + 0.75) / (order + 0.5));
    double slope = 0;
    for (int iteration = 0; iteration < 50; ++iteration) {
      double previous = 1;
      double value = x;
      for (int k = 2; k <= order; ++k) {
        double next = ((2 * k - 1) * x * value - (k - 1) * previous) / k;
        previous = value;
        value = next;
      }
      slope = order * (x * value - previous) / (x * x - 1);
      x -= value / slope;
    }
    rule.points.push_back(x);
    rule.weights.push_back(2 / ((1 - x * x) * slope * slope));
  }
  return rule;
}

Rule uniform(double low, double high, int per_decade) {
  if (high == low) return {{low}, {1}};
  Rule unit = legendre(per_decade);
  int panels = static_cast<int>(std::ceil(high - low - 1e-9));
  double width = (high - low) / panels;
  Rule rule;
  for (int panel = 0; panel < panels; ++panel) {
    for (std::size_t i = 0; i < unit.points.size(); ++i) {
      rule.points.push_back(low + width * (panel + 0.5 * (unit.points[i] + 1)));
      rule.weights.push_back(0.5 * width * unit.weights[i] / (high - low));
    }
  }
  return rule;
}

std::vector<double> powers(const Rule& rule) {
  std::vector<double> values;
  for (double point : rule.points) values.push_back(std::pow(10.0, point));
  return values;
}

double doubled_quadrature(const TrapDistributions& traps, double duty, double time) {
  const int per_decade = 8;
  Rule emission_relax = uniform(traps.emission_relax_low, traps.emission_relax_high, per_decade);
  Rule capture_relax = uniform(traps.capture_relax_low, traps.capture_relax_high, per_decade);
  Rule offset = uniform(-traps.half_width, traps.half_width, per_decade);
  std::vector<double> emission_relax_s = powers(emission_relax);
  std::vector<double> capture_relax_s = powers(capture_relax);
  std::vector<double> spread = powers(offset);

  double sum = 0;
  for (std::size_t i = 0; i < emission_relax.points.size(); ++i) {
    for (std::size_t j = 0; j < capture_relax.points.size(); ++j) {
      for (std::size_t u = 0; u < offset.points.size(); ++u) {
        for (std::size_t v = 0; v < offset.points.size(); ++v) {
          double capture_stress = emission_relax_s[i] * traps.capture_stress_ratio * spread[u];
          double emission_stress = emission_relax_s[i] * traps.emission_stress_ratio * spread[v];
          sum += emission_relax.weights[i] * capture_relax.weights[j] * offset.weights[u] *
                 offset.weights[v] *
                 trap_occupancy(duty, time, capture_stress, capture_relax_s[j], emission_stress,
                                emission_relax_s[i]);
        }
      }
    }
  }
  return sum;
}

TEST(OccupancyMean, ConvergedAgainstDoubledNodes) {
  TrapDistributions traps;
  for (double duty : {0.0, 0.01, 0.5, 1.0}) {
    for (int decade = 2; decade <= 9; ++decade) {
      double time = std::pow(10.0, decade);
      EXPECT_NEAR(mean_occupancy(traps, duty, time), doubled_quadrature(traps, duty, time), 1e-4)
          << "DF " << duty << " t " << time;
    }
  }
}

TEST(OccupancyMean, FractionalRangesAndOtherRatios) {
  TrapDistributions traps;
  traps.emission_relax_low = 1.5;
  traps.emission_relax_high = 9.7;
  traps.capture_relax_low = 8.2;
  traps.capture_relax_high = 14;
  traps.capture_stress_ratio = 0.3;
  traps.emission_stress_ratio = 40;
  traps.half_width = 0.6;
  for (double duty : {0.02, 0.7}) {
    EXPECT_NEAR(mean_occupancy(traps, duty, 1e7), doubled_quadrature(traps, duty, 1e7), 1e-4)
        << "DF " << duty;
  }

  // zero half width puts the stress constants at their means
  traps.half_width = 0;
  EXPECT_NEAR(mean_occupancy(traps, 0.7, 1e7), doubled_quadrature(traps, 0.7, 1e7), 1e-4);

  traps.capture_relax_high = traps.capture_relax_low;
  EXPECT_THROW(mean_occupancy(traps, 0.5, 1e7), std::invalid_argument);
}

}  // namespace
}  // namespace opwear
