#pragma once

#include <cstddef>
#include <map>
#include <optional>
#include <vector>

#include "opwear/characterise.h"

namespace opwear {

// the specification's bound between a table and a direct run: 5% or 2 ps,
// whichever is larger (ns)
double bound_allowance(double simulated_ns);

// refinement aims at half of that bound
double refinement_allowance(double simulated_ns);

// interval with the largest summed excess over the refinement allowance
std::optional<std::size_t> interval_to_split(const std::map<std::size_t, double>& excess);

// one aged midpoint against its direct run: kept as the arc's worst when its
// error over the bound is the largest so far, and listed as a miss past it
void judge_midpoint(MidpointWorst& worst, std::vector<RefinementMiss>& misses, const std::string& table,
                    double slew_ns, double load_pf, double simulated_ns, double tabled_ns);

// the midpoint furthest past the specification's bound, or none within it
std::optional<RefinementMiss> worst_miss(const std::vector<RefinementMiss>& misses);

}  // namespace opwear
