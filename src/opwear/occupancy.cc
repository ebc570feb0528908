#include "opwear/occupancy.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

namespace opwear {

namespace {

// four Gauss-Legendre nodes a decade agree with eight to 1e-6 over DF 0 to 1 and
// t = 1e2 to 1e9 s for the default distributions
constexpr int nodes_per_decade = 4;

struct Rule {
  std::vector<double> points;
  std::vector<double> weights;
};

Rule gauss_legendre(int order) {
  Rule rule;
  const double pi = std::acos(-1.0);
  for (int i = 0; i < order; ++i) {
    double x = std::cos(pi * (i + 0.75) / (order + 0.5));
    double derivative = 0;
    for (int iteration = 0; iteration < 100; ++iteration) {
      double p0 = 1;
      double p1 = x;
      for (int k = 2; k <= order; ++k) {
        double p2 = ((2 * k - 1) * x * p1 - (k - 1) * p0) / k;
        p0 = p1;
        p1 = p2;
      }
      derivative = order * (x * p1 - p0) / (x * x - 1);
      double step = p1 / derivative;
      x -= step;
      if (std::abs(step) < 1e-15) break;
    }
    rule.points.push_back(x);
    rule.weights.push_back(2 / ((1 - x * x) * derivative * derivative));
  }
  return rule;
}

// weights of a uniform density on [low, high], so they sum to 1
Rule uniform_rule(double low, double high) {
  if (high == low) return {{low}, {1.0}};

  static const Rule unit = gauss_legendre(nodes_per_decade);
  int panels = std::max(1, static_cast<int>(std::ceil(high - low - 1e-9)));
  double width = (high - low) / panels;

  Rule rule;
  for (int panel = 0; panel < panels; ++panel) {
    double start = low + panel * width;
    for (std::size_t i = 0; i < unit.points.size(); ++i) {
      rule.points.push_back(start + 0.5 * width * (unit.points[i] + 1));
      rule.weights.push_back(0.5 * width * unit.weights[i] / (high - low));
    }
  }
  return rule;
}

void check_duty_and_time(double duty, double time_s) {
  if (!(duty >= 0 && duty <= 1)) {
    throw std::invalid_argument("duty factor " + std::to_string(duty) + " is outside [0, 1]");
  }
  if (!(time_s >= 0) || !std::isfinite(time_s)) {
    throw std::invalid_argument("stress time " + std::to_string(time_s) +
                                " s must be finite and not negative");
  }
}

void check_traps(const TrapDistributions& traps) {
  if (!(traps.emission_relax_low < traps.emission_relax_high) ||
      !(traps.capture_relax_low < traps.capture_relax_high)) {
    throw std::invalid_argument("trap time-constant range has low end at or above high end");
  }
  if (!(traps.capture_stress_ratio > 0) || !(traps.emission_stress_ratio > 0) ||
      !(traps.half_width >= 0)) {
    throw std::invalid_argument("trap stress ratios must be positive and half width not negative");
  }
}

}  // namespace

double trap_occupancy(double duty, double time_s, double capture_stress, double capture_relax,
                      double emission_stress, double emission_relax) {
  check_duty_and_time(duty, time_s);
  if (!(capture_stress > 0) || !(capture_relax > 0) || !(emission_stress > 0) ||
      !(emission_relax > 0)) {
    throw std::invalid_argument("trap time constants must be positive");
  }
  if (time_s == 0) return 0;

  // rates 1/tau* avoid the infinite tau* of a zero weight at DF 0 or 1
  double capture_rate = duty / capture_stress + (1 - duty) / capture_relax;
  double emission_rate = duty / emission_stress + (1 - duty) / emission_relax;
  double total_rate = capture_rate + emission_rate;
  return capture_rate / total_rate * -std::expm1(-total_rate * time_s);
}

double mean_occupancy(const TrapDistributions& traps, double duty, double time_s) {
  check_duty_and_time(duty, time_s);
  check_traps(traps);
  if (time_s == 0) return 0;

  Rule emission_relax = uniform_rule(traps.emission_relax_low, traps.emission_relax_high);
  Rule capture_relax = uniform_rule(traps.capture_relax_low, traps.capture_relax_high);
  Rule capture_offset = uniform_rule(-traps.half_width, traps.half_width);
  Rule emission_offset = uniform_rule(-traps.half_width, traps.half_width);
  double capture_ratio = std::log10(traps.capture_stress_ratio);
  double emission_ratio = std::log10(traps.emission_stress_ratio);

  // relaxed capture rates do not depend on the other constants
  std::vector<double> relax_capture_rate;
  for (double decade : capture_relax.points) {
    relax_capture_rate.push_back((1 - duty) * std::pow(10.0, -decade));
  }

  double mean = 0;
  for (std::size_t i = 0; i < emission_relax.points.size(); ++i) {
    double decade = emission_relax.points[i];
    double relax_emission_rate = (1 - duty) * std::pow(10.0, -decade);

    for (std::size_t v = 0; v < emission_offset.points.size(); ++v) {
      double emission_rate =
          duty * std::pow(10.0, -(decade + emission_ratio + emission_offset.points[v])) +
          relax_emission_rate;

      for (std::size_t u = 0; u < capture_offset.points.size(); ++u) {
        double stress_capture_rate =
            duty * std::pow(10.0, -(decade + capture_ratio + capture_offset.points[u]));

        double inner = 0;
        for (std::size_t k = 0; k < relax_capture_rate.size(); ++k) {
          double capture_rate = stress_capture_rate + relax_capture_rate[k];
          double total_rate = capture_rate + emission_rate;
          inner += capture_relax.weights[k] * capture_rate / total_rate *
                   -std::expm1(-total_rate * time_s);
        }
        mean += emission_relax.weights[i] * emission_offset.weights[v] *
                capture_offset.weights[u] * inner;
      }
    }
  }
  return mean;
}

}  // namespace opwear
