#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "opwear/ageing.h"
#include "opwear/characterise.h"
#include "opwear/table.h"

namespace opwear {

// slope rule: a group that moves a figure (moves_a_figure) by the model's S
// and H gets the central difference about the aged mean; any other group
// takes S + H mu from the model with no run

// Sigma refinement. A midpoint whose sigma from slopes simulated there differs
// from the bilinear reading of the grid's sigma by more than 3% of the larger
// of the two and by more than 2% of the largest sigma at the grid cell's four
// corners adds a point on an axis, at most one a axis, in the interval with the
// largest summed overshoot.
constexpr double kSigmaRelative = 0.03;
constexpr double kSigmaLocalFloor = 0.02;
constexpr int kSigmaPointsPerAxis = 1;

// the midpoint's sigma error over its allowance; above 1 it asks for a point
double sigma_excess(double simulated, double interpolated, double local_largest);

// the part of the error beyond the allowance (ns), which ranks the intervals,
// so a small sigma far off its rule weighs by what it moves in a path
double sigma_overshoot(double simulated, double interpolated, double local_largest);

// central difference of runs a step h up and down
double central_slope(double up, double down, double h);

// one point at the geometric middle of the interval with the largest summed
// excess, unless the axis already holds its limit of added points
bool add_sigma_point(std::vector<double>& axis, const std::map<std::size_t, double>& excess, int& added);

// every term of a table model read bilinearly off its grid at another grid
TableModel resample(const TableModel& table, const std::vector<double>& from1, const std::vector<double>& from2,
                    const std::vector<double>& to1, const std::vector<double>& to2);

// a midpoint's sigma from the slopes simulated there against the sigma read
// off the written table
struct SigmaMidpoint {
  MidpointPoint point;
  double excess = 0;
};

// An aged corner from the stored models and its own runs on the mean-shifted
// netlists: grid points at the mean with the central runs of the slope rule,
// every grid-cell midpoint at the mean for the mean check and with the same
// central runs for the sigma refinement, and the points that refinement adds.
struct Derived {
  std::vector<std::vector<std::vector<RefinementMiss>>> misses;  // [cell][arc], mean past the bound
  std::vector<MidpointWorst> worst;                              // per cell and arc
  std::vector<MidpointPoint> points;                             // every mean midpoint, for the report
  std::vector<SigmaMidpoint> sigma_points;                       // every sigma midpoint of the last grid
  std::vector<std::vector<AgedTables>> tables;                   // [cell][arc]
  std::size_t central_groups = 0;   // (point, group) pairs with a central difference
  std::size_t model_groups = 0;     // and those that take the model's slope
  std::size_t transients = 0;       // runs on the mean-shifted netlists, cached or not
  std::size_t untested_midpoints = 0;  // of the last split, with no slope runs
};
Derived derive_aged(const std::vector<CellModel>& models, const Corner& corner, const CharacteriseOptions& options);

}  // namespace opwear
