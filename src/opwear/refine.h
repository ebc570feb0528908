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

// the midpoint furthest past the specification's bound, or none within it
std::optional<RefinementMiss> worst_miss(const std::vector<RefinementMiss>& misses);

}  // namespace opwear
