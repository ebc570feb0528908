#include "opwear/stress.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

namespace opwear {

std::map<std::string, double> net_low_probability(const LevelTable& levels,
                                                  const std::map<std::string, double>& duty) {
  // table shape
  if (levels.inputs.size() >= 24) {
    throw std::invalid_argument("level table has too many inputs (" +
                                std::to_string(levels.inputs.size()) + ")");
  }
  std::size_t vectors = std::size_t{1} << levels.inputs.size();
  if (levels.high.size() != vectors) {
    throw std::invalid_argument("level table has " + std::to_string(levels.high.size()) +
                                " vectors, expected " + std::to_string(vectors) + " for " +
                                std::to_string(levels.inputs.size()) + " inputs");
  }
  for (std::size_t vector = 0; vector < vectors; ++vector) {
    if (levels.high[vector].size() != levels.nets.size()) {
      throw std::invalid_argument("level table vector " + std::to_string(vector) + " has " +
                                  std::to_string(levels.high[vector].size()) + " levels for " +
                                  std::to_string(levels.nets.size()) + " nets");
    }
  }
  std::set<std::string> nets(levels.nets.begin(), levels.nets.end());
  if (nets.size() != levels.nets.size()) {
    throw std::invalid_argument("level table lists a net twice");
  }

  // input duty factors
  std::vector<double> low;
  for (const std::string& input : levels.inputs) {
    auto found = duty.find(input);
    if (found == duty.end()) {
      throw std::invalid_argument("no duty factor for input " + input);
    }
    if (!(found->second >= 0 && found->second <= 1)) {
      throw std::invalid_argument("duty factor of input " + input + " is outside [0, 1]");
    }
    low.push_back(found->second);
  }

  std::map<std::string, double> probability;
  for (const std::string& net : levels.nets) probability[net] = 0;

  for (std::size_t vector = 0; vector < vectors; ++vector) {
    double weight = 1;
    for (std::size_t k = 0; k < low.size(); ++k) {
      bool high = (vector >> k) & 1;
      weight *= high ? 1 - low[k] : low[k];
    }
    for (std::size_t net = 0; net < levels.nets.size(); ++net) {
      if (!levels.high[vector][net]) probability[levels.nets[net]] += weight;
    }
  }

  // rounding can carry a net that is low in every vector a few ulps past 1, which the
  // occupancy would reject as a duty factor, so the sums are clamped
  for (auto& [net, value] : probability) value = std::min(value, 1.0);
  return probability;
}

DefectFigures defect_figures(const DefectParameters& parameters, double width_um, double length_um,
                             double mean_occupancy) {
  if (!(width_um > 0) || !(length_um > 0) || !std::isfinite(width_um) ||
      !std::isfinite(length_um)) {
    throw std::invalid_argument("device size " + std::to_string(width_um) + " x " +
                                std::to_string(length_um) + " um must be positive");
  }
  if (!(mean_occupancy >= 0 && mean_occupancy <= 1)) {
    throw std::invalid_argument("mean occupancy " + std::to_string(mean_occupancy) +
                                " is outside [0, 1]");
  }

  double area = width_um * length_um;
  DefectFigures figures;
  figures.defects = parameters.n_ot_per_um2 * area;
  figures.occupied = figures.defects * mean_occupancy;
  figures.eta_v = parameters.eta0_v_um2 / area;
  figures.mean_v = figures.occupied * figures.eta_v;
  figures.sigma_v = std::sqrt(2 * figures.occupied * figures.eta_v * figures.eta_v +
                              parameters.sigma0_v * parameters.sigma0_v);
  return figures;
}

}  // namespace opwear
