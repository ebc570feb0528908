#include "opwear/characterise.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "opwear/ageing.h"
#include "opwear/grid_rule.h"
#include "opwear/cache.h"
#include "opwear/plan.h"
#include "opwear/pool.h"
#include "opwear/refine.h"
#include "opwear/table.h"

namespace opwear {

using namespace detail;

namespace {

using Known = std::map<std::string, std::vector<double>>;

bool on_kit_grid(const ArcSetup& arc, double slew, double load) {
  const auto& grid = arc.kit_grid;
  return std::find(grid.index1.begin(), grid.index1.end(), slew) != grid.index1.end() &&
         std::find(grid.index2.begin(), grid.index2.end(), load) != grid.index2.end();
}

// fresh tables against every simulated midpoint; excess over the refinement
// allowance is summed per interval
std::vector<RefinementMiss> fresh_misses(const Planner& planner, const Known& known, std::size_t c, std::size_t a,
                                         const std::vector<double>& x1, const std::vector<double>& x2,
                                         std::map<std::size_t, double>& excess1,
                                         std::map<std::size_t, double>& excess2) {
  std::vector<Table> fresh;
  for (std::size_t t = 0; t < kTableNames.size(); ++t) {
    Table table(x1, x2);
    for (std::size_t i = 0; i < x1.size(); ++i)
      for (std::size_t j = 0; j < x2.size(); ++j)
        table.values(i, j) = lookup(known, planner.key(c, fresh_point(a, x1[i], x2[j]))).at(t);
    fresh.push_back(table);
  }
  std::vector<RefinementMiss> misses;
  for (std::size_t i = 0; i + 1 < x1.size(); ++i)
    for (std::size_t j = 0; j + 1 < x2.size(); ++j) {
      RunSpec run = midpoint_run(a, geometric_mid(x1[i], x1[i + 1]), geometric_mid(x2[j], x2[j + 1]));
      const auto& simulated = lookup(known, planner.key(c, run));
      for (std::size_t t = 0; t < kTableNames.size(); ++t) {
        double interpolated = fresh[t].interpolate(run.slew_ns, run.load_pf);
        double error = std::fabs(interpolated - simulated.at(t));
        double allowed = refinement_allowance(simulated.at(t));
        if (error <= allowed) continue;
        misses.push_back({kTableNames[t], run.slew_ns, run.load_pf, simulated.at(t), interpolated});
        excess1[i] += error / allowed;
        excess2[j] += error / allowed;
      }
    }
  return misses;
}

bool grow(std::vector<double>& axis, const std::map<std::size_t, double>& excess, int& count, int limit) {
  auto split = interval_to_split(excess);
  if (!split || count >= limit) return false;
  axis.insert(axis.begin() + *split + 1, geometric_mid(axis[*split], axis[*split + 1]));
  ++count;
  return true;
}

}  // namespace

std::vector<CellModel> characterise(const Corner& corner, const CharacteriseOptions& options) {
  std::vector<CellSetup> cells = prepare_cells(corner.cells, corner, options);

  std::string environment = run_environment();
  Cache cache(options.build_dir + "/cache/results.sqlite");
  std::map<std::string, std::vector<double>> known;
  Planner planner{cells, environment, options.step_v, {}, {}};

  // levels of every net at every input vector
  std::vector<std::string> level_keys;
  for (std::size_t c = 0; c < cells.size(); ++c) {
    std::string k = sha256_hex("levels\n" + base_deck(cells[c]) + environment);
    level_keys.push_back(k);
    if (auto hit = cache.get(k)) {
      known[k] = *hit;
      continue;
    }
    Job job;
    job.cell = c;
    job.levels = true;
    job.key = k;
    planner.jobs.push_back(job);
  }

  // term grids, with every term simulated at each of their points
  std::vector<std::vector<GridLevel>> term =
      term_grids(planner, corner, options, cache, known,
                 [&](Planner& planned, Known& results) { run_planned(planned, options, cache, results); });

  // mean grids, from the kit's with fresh runs alone
  std::vector<std::vector<std::vector<double>>> axis1(cells.size()), axis2(cells.size());
  for (std::size_t c = 0; c < cells.size(); ++c)
    for (std::size_t a = 0; a < cells[c].arcs.size(); ++a) {
      axis1[c].push_back(cells[c].arcs[a].kit_grid.index1);
      axis2[c].push_back(cells[c].arcs[a].kit_grid.index2);
    }

  // midpoint refinement
  std::vector<std::vector<std::vector<RefinementMiss>>> misses(cells.size());
  for (std::size_t c = 0; c < cells.size(); ++c) misses[c].resize(cells[c].arcs.size());
  std::vector<std::vector<std::pair<int, int>>> added(cells.size());
  for (std::size_t c = 0; c < cells.size(); ++c) added[c].assign(cells[c].arcs.size(), {0, 0});

  for (int pass = 0; pass <= options.max_added_points; ++pass) {
    for (std::size_t c = 0; c < cells.size(); ++c)
      for (std::size_t a = 0; a < cells[c].arcs.size(); ++a)
        for (std::size_t i = 0; i + 1 < axis1[c][a].size(); ++i)
          for (std::size_t j = 0; j + 1 < axis2[c][a].size(); ++j) {
            RunSpec run = midpoint_run(a, geometric_mid(axis1[c][a][i], axis1[c][a][i + 1]),
                                       geometric_mid(axis2[c][a][j], axis2[c][a][j + 1]));
            planner.add(c, run, cache, known);
          }
    run_planned(planner, options, cache, known);

    bool refined = false;
    for (std::size_t c = 0; c < cells.size(); ++c)
      for (std::size_t a = 0; a < cells[c].arcs.size(); ++a) {
        std::map<std::size_t, double> worst1, worst2;
        misses[c][a] = fresh_misses(planner, known, c, a, axis1[c][a], axis2[c][a], worst1, worst2);
        if (misses[c][a].empty() || pass == options.max_added_points) continue;

        // one point a pass on each axis, in the interval with the most missed tolerance
        refined |= grow(axis1[c][a], worst1, added[c][a].first, options.max_added_points);
        refined |= grow(axis2[c][a], worst2, added[c][a].second, options.max_added_points);
        for (double slew : axis1[c][a])
          for (double load : axis2[c][a])
            if (!on_kit_grid(cells[c].arcs[a], slew, load)) planner.add(c, fresh_point(a, slew, load), cache, known);
      }
    // the added points run with the next pass's midpoints, since every pass
    // loads the models in every worker again
    if (!refined) break;
  }

  double h = options.step_v;
  // models
  std::vector<CellModel> models;
  for (std::size_t c = 0; c < cells.size(); ++c) {
    const CellSetup& cell = cells[c];
    CellModel model;
    model.cell = cell.description.name;
    model.kit_corner = corner.kit_corner;
    model.step_v = options.step_v;
    model.mu_max_v = options.mu_max_v;
    model.area = cell.area;
    model.groups = group_models(cell);

    model.levels.inputs = cell.description.inputs();
    for (const auto& pin : cell.description.outputs()) model.levels.nets.push_back(pin);
    for (const auto& net : cell.subckt.internal_gate_nets()) model.levels.nets.push_back(net);
    const auto& bits = lookup(known, level_keys[c]);
    std::size_t vectors = std::size_t(1) << model.levels.inputs.size();
    if (bits.size() != vectors * model.levels.nets.size())
      throw std::runtime_error(cell.description.name + ": level table has the wrong size");
    for (std::size_t v = 0; v < vectors; ++v) {
      std::vector<bool> row;
      for (std::size_t n = 0; n < model.levels.nets.size(); ++n) row.push_back(bits[v * model.levels.nets.size() + n] > 0.5);
      model.levels.high.push_back(row);
    }

    for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
      const ArcSetup& setup = cell.arcs[a];
      ArcModel arc;
      arc.description = setup.description;
      arc.side_levels = setup.side_levels;
      arc.index1 = axis1[c][a];
      arc.index2 = axis2[c][a];
      arc.misses = misses[c][a];
      for (std::size_t t = 0; t < kTableNames.size(); ++t) {
        Eigen::MatrixXd& fresh = arc.fresh[kTableNames[t]];
        fresh.resize(arc.index1.size(), arc.index2.size());
        for (std::size_t i = 0; i < arc.index1.size(); ++i)
          for (std::size_t j = 0; j < arc.index2.size(); ++j)
            fresh(i, j) = lookup(known, planner.key(c, fresh_point(a, arc.index1[i], arc.index2[j]))).at(t);
      }
      arc.term_index1 = term[c][a].index1;
      arc.term_index2 = term[c][a].index2;
      arc.terms = grid_terms(planner, known, c, a, arc.term_index1, arc.term_index2, h);
      arc.stressed = grid_stressed(planner, known, c, a, arc.term_index1, arc.term_index2, h, options.mu_max_v);

      // input capacitance at the smallest load and the middle slew of the kit's grid
      const std::string& pin = setup.description.related_pin;
      if (!model.capacitance.count(pin)) {
        const KitGrid& grid = setup.kit_grid;
        RunSpec run = fresh_point(a, grid.index1[grid.index1.size() / 2], grid.index2.front());
        const auto& figures = lookup(known, planner.key(c, run));
        model.capacitance[pin] = {figures.at(4), figures.at(5)};
        model.max_transition[pin] = arc.index1.back();
      }
      model.arcs.push_back(arc);
    }
    for (const auto& pin : cell.description.inputs())
      if (!model.capacitance.count(pin))
        throw std::runtime_error(cell.description.name + ": input " + pin + " is related to no arc");
    models.push_back(model);
  }
  return models;
}

}  // namespace opwear
