#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "opwear/ageing.h"
#include "opwear/characterise.h"
#include "opwear/grid_rule.h"
#include "opwear/table.h"

namespace opwear {

// The runs of a derived corner: one run at the aged mean at every grid-cell
// midpoint of every arc's mean grid, which checks the mean tables.
struct PlannedRun {
  std::size_t cell = 0;
  RunSpec run;
};
std::vector<PlannedRun> derive_runs(const std::vector<CellModel>& models, const std::vector<std::vector<GroupShift>>& shifts);

// An aged corner from the stored models alone, with its mean tables checked by
// the runs of derive_runs on the mean-shifted netlists.
struct Derived {
  std::vector<std::vector<std::vector<RefinementMiss>>> misses;  // [cell][arc], mean past the bound
  std::vector<MidpointWorst> worst;                              // per cell and arc
  std::vector<MidpointPoint> points;                             // every mean midpoint, for the report
  std::vector<SigmaMidpoint> sigma_points;                       // every tested midpoint of the written sigma grids
  std::vector<std::vector<AgedTables>> tables;                   // [cell][arc]
  std::size_t planned = 0;    // runs at the mean, cached or not
  std::size_t simulated = 0;  // of those, the runs simulated here
  std::size_t sigma_grid_points = 0;  // over every sigma table
};
Derived derive_aged(const std::vector<CellModel>& models, const Corner& corner, const CharacteriseOptions& options);

}  // namespace opwear
