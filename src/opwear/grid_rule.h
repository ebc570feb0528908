#pragma once

#include <cstddef>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "opwear/ageing.h"
#include "opwear/characterise.h"

namespace opwear {

// Split rule of the term grid and of the written sigma grid. A grid cell whose
// midpoint sigma differs from the sigma read there from the cell's corners by
// more than 3% of the larger of the two and by more than 2% of the table's
// largest sigma splits both of its intervals at their geometric middles.
constexpr double kSigmaRelative = 0.03;
constexpr double kSigmaFloor = 0.02;

// the midpoint's sigma error over its allowance; above 1 it splits its cell
double sigma_excess(double midpoint, double corners, double largest);

// the axis with each of the given intervals split at its geometric middle
std::vector<double> split_intervals(const std::vector<double>& axis, const std::set<std::size_t>& intervals);

// a grid cell by the index of its interval on each axis
struct GridCell {
  std::size_t first = 0;
  std::size_t second = 0;
  bool operator<(const GridCell& other) const {
    return first < other.first || (first == other.first && second < other.second);
  }
  bool operator==(const GridCell& other) const { return first == other.first && second == other.second; }
};

// a grid and the cells that its next test looks inside
struct GridLevel {
  std::vector<double> index1;
  std::vector<double> index2;
  std::vector<GridCell> tested;
};

GridLevel whole_grid(const std::vector<double>& index1, const std::vector<double>& index2);

// A tested cell's excess at the middles of its edges and at its centre. Edges
// at its two loads past the rule split its slew interval, those at its two
// slews its load interval, and a centre past the rule with no edge past it
// splits both.
struct CellExcess {
  double centre = 0;
  double slew_edges = 0;
  double load_edges = 0;
};

// The intervals of every tested cell past the rule (excess above 1) split at
// their geometric middles, with the largest excess first where an axis would
// pass max_points. The next level tests the halves of the cells that split.
GridLevel split_level(const GridLevel& level, const std::vector<CellExcess>& excess, std::size_t max_points);

// the same with the centres alone, one value a tested cell
GridLevel split_level(const GridLevel& level, const std::vector<double>& excess, std::size_t max_points);

// every term of a table model read bilinearly off its grid at another grid
TableModel resample(const TableModel& table, const std::vector<double>& from1, const std::vector<double>& from2,
                    const std::vector<double>& to1, const std::vector<double>& to2);

// the terms of one arc read at one point, a 1 x 1 table model a table, about
// zero shift and at mu_max
struct PointTerms {
  std::map<std::string, TableModel> rest;
  std::map<std::string, TableModel> stressed;
};
PointTerms terms_at(const ArcModel& arc, double slew_ns, double load_pf);

// the same table model with the unmarked groups' terms at zero
TableModel counted_groups(const TableModel& table, const std::vector<bool>& counted);

// What a workload sees of the terms. With lambda the mean of the group means
// and u = lambda / mu_max, S and H are read between their two levels as
// (1 - u) S(0) + u S(mu_max), and the slope at the aged mean is
// S(lambda) + H(lambda) (mu_g - lambda) + sum C_gh (mu_h - lambda). A group of
// one finger takes H(lambda) as its whole and finger curvature; a group of
// several keeps those of zero shift, because its pair term is their difference.
struct WorkloadTerms {
  TableModel table;
  std::vector<Eigen::MatrixXd> slopes;  // whole group, at the aged mean
};
WorkloadTerms workload_terms(const TableModel& rest, const TableModel& stressed, const std::vector<GroupModel>& groups,
                             const std::vector<GroupShift>& shifts, double mu_max_v);

// sigma (ns) of every table from 1 x 1 terms at the given shifts
std::vector<double> point_sigma(const PointTerms& at_point, const std::vector<GroupModel>& groups,
                                const std::vector<GroupShift>& shifts, double mu_max_v);

// The two spreads that the term grid is judged at: every group at zero shift
// with sigma0 alone, and every group at mu_max with the sigma of the occupied
// defects that give that mean.
std::vector<std::vector<GroupShift>> reference_spreads(const std::vector<GroupModel>& groups, const Corner& corner,
                                                       double mu_max_v);

// The term test of one grid cell: the sigma of every table at every reference
// spread from the terms simulated at the midpoint against the sigma from the
// terms read there off the cell's corners, with the groups that move no figure
// at any corner left out; largest holds each table's largest sigma a spread.
double term_excess(const PointTerms& midpoint, const PointTerms& read, const std::vector<GroupModel>& groups,
                   const std::vector<std::vector<GroupShift>>& spreads, double mu_max_v,
                   const std::vector<bool>& counted, const std::vector<std::vector<double>>& largest);

struct SigmaMidpoint {
  MidpointPoint point;  // the computed sigma as simulated_ns, the bilinear reading as tabled_ns
  double excess = 0;
  int level = 0;
  std::string place;  // centre, slew edge or load edge
};

// A corner's tables from the model alone: the mean on the model's mean grid,
// and each sigma on a grid of its own, the term grid with the cells split where
// the sigma computed at the centre or at the middle of an edge is not the
// bilinear reading of the table there, up to kWrittenLevels levels. The floor
// is 2% of the largest sigma at the cell's corners, not the table's, because
// the Monte Carlo judges a small sigma as strictly as a large one and these
// points cost no run. Every tested point goes to tested when it is given.
constexpr int kWrittenLevels = 3;
AgedTables corner_tables(const CellModel& model, const ArcModel& arc, const std::vector<GroupShift>& shifts,
                         std::vector<SigmaMidpoint>* tested = nullptr);

// a corner's mean shift past the model's mu_max fails, naming cell and group
void check_mu_max(const CellModel& model, const std::vector<GroupShift>& shifts);

}  // namespace opwear
