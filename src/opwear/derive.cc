#include "opwear/derive.h"

#include <algorithm>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "opwear/cache.h"
#include "opwear/plan.h"
#include "opwear/refine.h"

namespace opwear {

using namespace detail;

namespace {

using Known = std::map<std::string, std::vector<double>>;

std::vector<double> means(const std::vector<GroupShift>& shifts) {
  std::vector<double> out;
  for (const auto& shift : shifts) out.push_back(shift.figures.mean_v);
  return out;
}

RunSpec midpoint_at_mean(std::size_t a, double slew, double load, const std::vector<GroupShift>& shifts) {
  RunSpec run = midpoint_run(a, slew, load);
  run.mean_shift = means(shifts);
  return run;
}

// the aged mean table against the run on the mean-shifted netlist at every midpoint
void check_means(const CellModel& model, std::size_t a, const std::vector<GroupShift>& shifts,
                 const AgedTables& written, const Planner& planner, std::size_t c, const Known& known,
                 Derived& derived) {
  const ArcModel& arc = model.arcs[a];
  std::string name = arc.description.related_pin + "->" + arc.description.pin;
  MidpointWorst worst;
  worst.arc = model.cell + " " + name;
  for (std::size_t t = 0; t < kTableNames.size(); ++t)
    for (std::size_t i = 0; i + 1 < written.index1.size(); ++i)
      for (std::size_t j = 0; j + 1 < written.index2.size(); ++j) {
        double slew = geometric_mid(written.index1[i], written.index1[i + 1]);
        double load = geometric_mid(written.index2[j], written.index2[j + 1]);
        double simulated = lookup(known, planner.key(c, midpoint_at_mean(a, slew, load, shifts))).at(t);
        double tabled = written.mean.at(kTableNames[t]).interpolate(slew, load);
        judge_midpoint(worst, derived.misses[c][a], kTableNames[t], slew, load, simulated, tabled);
        derived.points.push_back({model.cell, name, kTableNames[t], slew, load, simulated, tabled});
      }
  derived.worst.push_back(worst);
}

bool holds(const std::vector<double>& grid, const std::vector<double>& axis) {
  return std::all_of(axis.begin(), axis.end(),
                     [&](double value) { return std::find(grid.begin(), grid.end(), value) != grid.end(); });
}

// both grids of the model start from the kit's grid
void check_kit_grid(const CellModel& model, const CellSetup& cell) {
  for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
    const KitGrid& kit = cell.arcs[a].kit_grid;
    const ArcModel& arc = model.arcs[a];
    bool inside = kit.index1.size() >= 2 && kit.index2.size() >= 2 && holds(arc.index1, kit.index1) &&
                  holds(arc.index2, kit.index2) && holds(arc.term_index1, kit.index1) &&
                  holds(arc.term_index2, kit.index2) && arc.index1.front() == arc.term_index1.front() &&
                  arc.index1.back() == arc.term_index1.back() && arc.index2.front() == arc.term_index2.front() &&
                  arc.index2.back() == arc.term_index2.back();
    if (!inside)
      throw std::runtime_error(model.cell + ": the kit's grid of arc " + arc.description.related_pin + "->" +
                               arc.description.pin +
                               " has fewer than two points on an axis, or is not in both grids of the model, "
                               "or the two grids end apart");
  }
}

void check_match(const CellModel& model, const CellSetup& cell) {
  if (cell.groups.size() != model.groups.size() || cell.arcs.size() != model.arcs.size())
    throw std::runtime_error(model.cell + ": the sensitivity model does not match the netlist and description");
  for (std::size_t g = 0; g < cell.groups.size(); ++g)
    if (cell.subckt.devices[cell.groups[g].members.front()].name != model.groups[g].name)
      throw std::runtime_error(model.cell + ": group " + model.groups[g].name + " is not in the netlist");
  for (std::size_t a = 0; a < cell.arcs.size(); ++a)
    if (cell.arcs[a].description.pin != model.arcs[a].description.pin ||
        cell.arcs[a].description.related_pin != model.arcs[a].description.related_pin)
      throw std::runtime_error(model.cell + ": arc " + model.arcs[a].description.related_pin + "->" +
                               model.arcs[a].description.pin + " is not the description's arc in that place");
}

}  // namespace

std::vector<PlannedRun> derive_runs(const std::vector<CellModel>& models,
                                    const std::vector<std::vector<GroupShift>>& shifts) {
  if (shifts.size() != models.size()) throw std::invalid_argument("one set of shifts a model is needed");
  std::vector<PlannedRun> runs;
  for (std::size_t c = 0; c < models.size(); ++c)
    for (std::size_t a = 0; a < models[c].arcs.size(); ++a) {
      const ArcModel& arc = models[c].arcs[a];
      for (std::size_t i = 0; i + 1 < arc.index1.size(); ++i)
        for (std::size_t j = 0; j + 1 < arc.index2.size(); ++j)
          runs.push_back({c, midpoint_at_mean(a, geometric_mid(arc.index1[i], arc.index1[i + 1]),
                                              geometric_mid(arc.index2[j], arc.index2[j + 1]), shifts[c])});
    }
  return runs;
}

Derived derive_aged(const std::vector<CellModel>& models, const Corner& corner, const CharacteriseOptions& options) {
  std::vector<std::string> names;
  for (const auto& model : models) names.push_back(model.cell);
  std::vector<CellSetup> cells = prepare_cells(names, corner, options);
  std::vector<std::vector<GroupShift>> shifts;
  for (std::size_t c = 0; c < models.size(); ++c) {
    check_match(models[c], cells[c]);
    check_kit_grid(models[c], cells[c]);
    shifts.push_back(group_shifts(models[c], corner));
    check_mu_max(models[c], shifts.back());
  }

  // the midpoint check, the only runs
  Cache cache(options.build_dir + "/cache/results.sqlite");
  Planner planner{cells, run_environment(), options.step_v, {}, {}};
  Known known;
  Derived derived;
  std::vector<PlannedRun> runs = derive_runs(models, shifts);
  for (const auto& [c, run] : runs) planner.add(c, run, cache, known);
  for (const auto& job : planner.jobs) derived.simulated += job.runs.size();
  derived.planned = runs.size();
  run_planned(planner, options, cache, known);

  for (std::size_t c = 0; c < models.size(); ++c) {
    derived.misses.emplace_back(models[c].arcs.size());
    derived.tables.emplace_back();
    for (std::size_t a = 0; a < models[c].arcs.size(); ++a) {
      AgedTables written = corner_tables(models[c], models[c].arcs[a], shifts[c], &derived.sigma_points);
      check_means(models[c], a, shifts[c], written, planner, c, known, derived);
      for (const auto& [name, sigma] : written.sigma) derived.sigma_grid_points += sigma.values.size();
      derived.tables[c].push_back(written);
    }
  }
  return derived;
}

}  // namespace opwear
