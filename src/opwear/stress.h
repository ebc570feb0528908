#pragma once

#include <map>
#include <string>
#include <vector>

#include "opwear/corner.h"

namespace opwear {

// level of every net of a cell at each input vector; bit k of the vector index
// is the level of inputs[k]
struct LevelTable {
  std::vector<std::string> inputs;
  std::vector<std::string> nets;
  std::vector<std::vector<bool>> high;  // [vector][net]
};

// probability that each net is low, with inputs independent and input k low
// with probability duty.at(inputs[k])
std::map<std::string, double> net_low_probability(const LevelTable& levels,
                                                  const std::map<std::string, double>& duty);

struct DefectFigures {
  double defects = 0;           // N = N_ot W L
  double occupied = 0;          // N_c, eq. 7
  double eta_v = 0;             // eta0 / (W L)
  double mean_v = 0;            // eq. 9
  double sigma_v = 0;           // sqrt of eq. 10
};

DefectFigures defect_figures(const DefectParameters& parameters, double width_um, double length_um,
                             double mean_occupancy);

}  // namespace opwear
