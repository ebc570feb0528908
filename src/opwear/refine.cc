#include "opwear/refine.h"

#include <algorithm>
#include <cmath>

namespace opwear {

double bound_allowance(double simulated_ns) { return std::max(0.05 * std::fabs(simulated_ns), 0.002); }

double refinement_allowance(double simulated_ns) { return 0.5 * bound_allowance(simulated_ns); }

std::optional<std::size_t> interval_to_split(const std::map<std::size_t, double>& excess) {
  std::optional<std::size_t> best;
  double largest = 0;
  for (const auto& [interval, value] : excess)
    if (value > largest) {
      largest = value;
      best = interval;
    }
  return best;
}

void judge_midpoint(MidpointWorst& worst, std::vector<RefinementMiss>& misses, const std::string& table,
                    double slew_ns, double load_pf, double simulated_ns, double tabled_ns) {
  double ratio = std::fabs(tabled_ns - simulated_ns) / bound_allowance(simulated_ns);
  ++worst.points;
  if (ratio > worst.ratio) {
    worst.ratio = ratio;
    worst.table = table;
    worst.slew_ns = slew_ns;
    worst.load_pf = load_pf;
    worst.simulated_ns = simulated_ns;
    worst.tabled_ns = tabled_ns;
  }
  if (ratio > 1) misses.push_back({table, slew_ns, load_pf, simulated_ns, tabled_ns});
}

std::optional<RefinementMiss> worst_miss(const std::vector<RefinementMiss>& misses) {
  std::optional<RefinementMiss> worst;
  double largest = 1;
  for (const auto& miss : misses) {
    double ratio = std::fabs(miss.interpolated_ns - miss.simulated_ns) / bound_allowance(miss.simulated_ns);
    if (ratio > largest) {
      largest = ratio;
      worst = miss;
    }
  }
  return worst;
}

}  // namespace opwear
