#pragma once

#include "opwear/corner.h"

namespace opwear {

// eqs. 2 to 4 for one trap with the given time constants (s)
double trap_occupancy(double duty, double time_s, double capture_stress, double capture_relax,
                      double emission_stress, double emission_relax);

// eq. 5 by composite Gauss-Legendre quadrature over the logarithms of the time constants
double mean_occupancy(const TrapDistributions& traps, double duty, double time_s);

}  // namespace opwear
