#pragma once

#include <cstddef>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "opwear/cache.h"
#include "opwear/characterise.h"
#include "opwear/corner.h"
#include "opwear/grid_rule.h"
#include "opwear/pool.h"

namespace opwear::detail {

// SHA-256 of the measuring sources named in CMakeLists.txt, written at build time
extern const char kMeasuringDigest[];
extern const char kMeasuringSources[];  // relative to the project, separated by spaces

// simulator, kit models, worker settings and measuring code that every deck key also covers
std::string run_environment(const std::string& measuring = kMeasuringDigest);

std::vector<CellSetup> prepare_cells(const std::vector<std::string>& names, const Corner& corner,
                                     const CharacteriseOptions& options);

// runs not yet known or cached, one job per cell and arc
struct Planner {
  const std::vector<CellSetup>& cells;
  std::string environment;
  double step_v;
  std::vector<Job> jobs;
  std::map<std::pair<std::size_t, std::size_t>, std::size_t> job_of;  // (cell, arc) -> job

  std::string key(std::size_t cell, const RunSpec& run) const;
  std::string add(std::size_t cell, const RunSpec& run, Cache& cache,
                  std::map<std::string, std::vector<double>>& known);

  // the fresh run at one point and the runs of its S and H
  void add_point(std::size_t cell, std::size_t arc, double slew, double load, Cache& cache,
                 std::map<std::string, std::vector<double>>& known);

  // the groups that move a figure at the point, from its known S and H runs
  std::vector<bool> active(std::size_t cell, std::size_t arc, double slew, double load,
                           const std::map<std::string, std::vector<double>>& known) const;

  // the finger and cross runs of the groups that move a figure at the point
  void add_terms(std::size_t cell, std::size_t arc, double slew, double load, Cache& cache,
                 std::map<std::string, std::vector<double>>& known);
};

void run_planned(Planner& planner, const CharacteriseOptions& options, Cache& cache,
                 std::map<std::string, std::vector<double>>& known);

const std::vector<double>& lookup(const std::map<std::string, std::vector<double>>& known,
                                  const std::string& key);

std::vector<GroupModel> group_models(const CellSetup& cell);

// the terms of the four tables at one point from its runs, 1 x 1 each
std::map<std::string, TableModel> point_terms(const Planner& planner,
                                              const std::map<std::string, std::vector<double>>& known,
                                              std::size_t cell, std::size_t arc, double slew, double load,
                                              double step_v);

// the runs of every group's S and H with every group at the given level
void add_stressed(Planner& planner, std::size_t cell, std::size_t arc, double slew, double load, double level,
                  Cache& cache, std::map<std::string, std::vector<double>>& known);

// S and H of the four tables with every group at the given level, 1 x 1 each
std::map<std::string, TableModel> stressed_terms(const Planner& planner,
                                                 const std::map<std::string, std::vector<double>>& known,
                                                 std::size_t cell, std::size_t arc, double slew, double load,
                                                 double step_v, double level);

// the terms of a point at both levels
PointTerms both_levels(const Planner& planner, const std::map<std::string, std::vector<double>>& known,
                       std::size_t cell, std::size_t arc, double slew, double load, double step_v, double level);

// every term of an arc over a grid whose points are all simulated
std::map<std::string, TableModel> grid_terms(const Planner& planner,
                                             const std::map<std::string, std::vector<double>>& known,
                                             std::size_t cell, std::size_t arc, const std::vector<double>& x1,
                                             const std::vector<double>& x2, double step_v);

// the same at the upper level
std::map<std::string, TableModel> grid_stressed(const Planner& planner,
                                                const std::map<std::string, std::vector<double>>& known,
                                                std::size_t cell, std::size_t arc, const std::vector<double>& x1,
                                                const std::vector<double>& x2, double step_v, double level);

// the term test of every tested cell of one arc's term grid, whose points and
// tested midpoints are all simulated; spreads as reference_spreads gives them
std::vector<double> term_cell_excess(const Planner& planner, const std::map<std::string, std::vector<double>>& known,
                                     std::size_t cell, std::size_t arc, const GridLevel& level,
                                     const std::vector<std::vector<GroupShift>>& spreads, double step_v,
                                     double mu_max_v);

// the term grid of every arc: the kit's grid, each tested cell's midpoint
// simulated with every term and the cells past the rule split, up to
// options.term_levels levels and options.term_points points an axis; run
// simulates the planner's jobs into known
using RunStep = std::function<void(Planner&, std::map<std::string, std::vector<double>>&)>;
std::vector<std::vector<GridLevel>> term_grids(Planner& planner, const Corner& corner,
                                               const CharacteriseOptions& options, Cache& cache,
                                               std::map<std::string, std::vector<double>>& known, const RunStep& run);

}  // namespace opwear::detail
