#pragma once

#include <cstddef>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "opwear/ageing.h"
#include "opwear/characterise.h"
#include "opwear/table.h"

namespace opwear {

// slope rule: a group that moves a figure (moves_a_figure) by the model's S
// and H gets its slope from central differences about the aged mean, and a
// group of one finger its curvature too; any other group takes S + H mu from
// the model with no run

// Sigma grid. A grid-cell midpoint of the kit's grid whose sigma differs from
// the bilinear reading of that grid's sigma by more than 3% of the larger of
// the two and by more than 2% of the largest sigma at the grid cell's four
// corners splits its interval on both axes, once; the sigma is then simulated
// at every point of the split grid.
constexpr double kSigmaRelative = 0.03;
constexpr double kSigmaLocalFloor = 0.02;

// the midpoint's sigma error over its allowance; above 1 it splits its interval
double sigma_excess(double simulated, double interpolated, double local_largest);

// central differences of runs a step h up and down about a run at the point
double central_slope(double up, double down, double h);
double central_curvature(double up, double at, double down, double h);

// the axis with each of the given intervals split at its geometric middle
std::vector<double> split_intervals(const std::vector<double>& axis, const std::set<std::size_t>& intervals);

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
// netlists: every grid-cell midpoint of the model's grid at the mean for the
// mean check, and every point of the split sigma grid, the kit grid's
// midpoints for the sigma test among them, at the mean with the central runs
// of the slope rule.
struct Derived {
  std::vector<std::vector<std::vector<RefinementMiss>>> misses;  // [cell][arc], mean past the bound
  std::vector<MidpointWorst> worst;                              // per cell and arc
  std::vector<MidpointPoint> points;                             // every mean midpoint, for the report
  std::vector<SigmaMidpoint> sigma_points;                       // every sigma midpoint of the kit's grid
  std::vector<std::vector<AgedTables>> tables;                   // [cell][arc]
  std::size_t central_groups = 0;     // (sigma grid point, group) pairs with a central difference
  std::size_t model_groups = 0;       // and those that take the model's slope
  std::size_t transients = 0;         // runs on the mean-shifted netlists, cached or not
  std::size_t sigma_grid_points = 0;  // over every arc
  std::size_t untested_cells = 0;     // grid cells of the sigma grids, whose insides no run tests
};
Derived derive_aged(const std::vector<CellModel>& models, const Corner& corner, const CharacteriseOptions& options);

}  // namespace opwear
