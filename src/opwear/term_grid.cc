#include <algorithm>
#include <cstdio>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "opwear/plan.h"
#include "opwear/table.h"

namespace opwear::detail {

using Known = std::map<std::string, std::vector<double>>;

std::vector<GroupModel> group_models(const CellSetup& cell) {
  std::vector<GroupModel> groups;
  for (const auto& group : cell.groups) {
    GroupModel item{group.name, {}, group.pmos, group.gate, group.width_um, group.length_um};
    for (std::size_t member : group.members) item.devices.push_back(cell.subckt.devices[member].name);
    groups.push_back(item);
  }
  return groups;
}

namespace {

Eigen::MatrixXd one(double value) { return Eigen::MatrixXd::Constant(1, 1, value); }

// figure t of a run with its shift a step h up and a step down
std::pair<double, double> either_side(const Planner& planner, const Known& known, std::size_t c, RunSpec shifted,
                                      std::size_t t, double h) {
  shifted.shift_v = h;
  double plus = lookup(known, planner.key(c, shifted)).at(t);
  shifted.shift_v = -h;
  return {plus, lookup(known, planner.key(c, shifted)).at(t)};
}

RunSpec at_level(std::size_t a, double slew, double load, std::size_t groups, double level) {
  RunSpec run = fresh_point(a, slew, load);
  run.mean_shift.assign(groups, level);
  return run;
}

}  // namespace

std::map<std::string, TableModel> point_terms(const Planner& planner, const Known& known, std::size_t c,
                                              std::size_t a, double slew, double load, double h) {
  const CellSetup& cell = planner.cells[c];
  std::size_t groups = cell.groups.size();
  std::vector<bool> active = planner.active(c, a, slew, load, known);
  RunSpec run = fresh_point(a, slew, load);
  const std::vector<double>& at_point = lookup(known, planner.key(c, run));
  auto pair = [&](const RunSpec& shifted, std::size_t t) { return either_side(planner, known, c, shifted, t, h); };

  std::map<std::string, TableModel> tables;
  for (std::size_t t = 0; t < kTableNames.size(); ++t) {
    TableModel table;
    double fresh = at_point.at(t);
    table.fresh = one(fresh);
    for (std::size_t g = 0; g < groups; ++g) {
      RunSpec shifted = run;
      shifted.group = static_cast<int>(g);
      auto [plus, minus] = pair(shifted, t);
      double curvature = (plus - 2 * fresh + minus) / (h * h);
      table.slope.push_back(one((plus - minus) / (2 * h)));
      table.curvature.push_back(one(curvature));

      // a group that moves no figure has no pair term between its fingers
      std::size_t fingers = cell.groups[g].members.size();
      double finger = curvature / fingers;
      if (fingers > 1 && active[g]) {
        shifted.single_finger = true;
        auto [one_plus, one_minus] = pair(shifted, t);
        finger = (one_plus - 2 * fresh + one_minus) / (h * h);
      }
      table.finger_curvature.push_back(one(finger));
    }

    // both groups moved together: f(+,+) + f(-,-) - 2 f0 = h^2 (Hgg + Hhh + 2 Hgh)
    for (const auto& [first, second] : cell.pairs) {
      double mixed = 0;
      if (!pair_held_off(cell, a, first, second) && active[first] && active[second]) {
        RunSpec shifted = run;
        shifted.group = static_cast<int>(first);
        shifted.partner = static_cast<int>(second);
        auto [plus, minus] = pair(shifted, t);
        mixed = (plus + minus - 2 * fresh) / (2 * h * h) -
                0.5 * (table.curvature[first](0, 0) + table.curvature[second](0, 0));
      }
      table.cross.push_back({first, second, one(mixed)});
    }
    tables[kTableNames[t]] = table;
  }
  return tables;
}

void add_stressed(Planner& planner, std::size_t c, std::size_t a, double slew, double load, double level,
                  Cache& cache, Known& known) {
  std::size_t groups = planner.cells[c].groups.size();
  RunSpec run = at_level(a, slew, load, groups, level);
  planner.add(c, run, cache, known);
  for (std::size_t g = 0; g < groups; ++g)
    for (double sign : {1.0, -1.0}) {
      RunSpec shifted = run;
      shifted.group = static_cast<int>(g);
      shifted.shift_v = sign * planner.step_v;
      planner.add(c, shifted, cache, known);
    }
}

std::map<std::string, TableModel> stressed_terms(const Planner& planner, const Known& known, std::size_t c,
                                                 std::size_t a, double slew, double load, double h, double level) {
  std::size_t groups = planner.cells[c].groups.size();
  RunSpec run = at_level(a, slew, load, groups, level);
  const std::vector<double>& at_point = lookup(known, planner.key(c, run));
  std::map<std::string, TableModel> tables;
  for (std::size_t t = 0; t < kTableNames.size(); ++t) {
    TableModel table;
    double centre = at_point.at(t);
    table.fresh = one(centre);
    for (std::size_t g = 0; g < groups; ++g) {
      RunSpec shifted = run;
      shifted.group = static_cast<int>(g);
      auto [plus, minus] = either_side(planner, known, c, shifted, t, h);
      table.slope.push_back(one((plus - minus) / (2 * h)));
      table.curvature.push_back(one((plus - 2 * centre + minus) / (h * h)));
    }
    tables[kTableNames[t]] = table;
  }
  return tables;
}

PointTerms both_levels(const Planner& planner, const Known& known, std::size_t c, std::size_t a, double slew,
                       double load, double h, double level) {
  return {point_terms(planner, known, c, a, slew, load, h), stressed_terms(planner, known, c, a, slew, load, h, level)};
}

namespace {

// a grid of terms from the 1 x 1 terms of each of its n1 x n2 points
std::map<std::string, TableModel> grid_of(
    std::size_t n1, std::size_t n2,
    const std::function<std::map<std::string, TableModel>(std::size_t, std::size_t)>& at) {
  auto sized = [&] { return Eigen::MatrixXd(n1, n2); };
  std::map<std::string, TableModel> tables;
  for (std::size_t i = 0; i < n1; ++i)
    for (std::size_t j = 0; j < n2; ++j)
      for (const auto& [name, point] : at(i, j)) {
        TableModel& table = tables[name];
        if (table.fresh.size() == 0) {
          table.fresh = sized();
          table.slope.assign(point.slope.size(), sized());
          table.curvature.assign(point.curvature.size(), sized());
          table.finger_curvature.assign(point.finger_curvature.size(), sized());
          for (const auto& term : point.cross) table.cross.push_back({term.first, term.second, sized()});
        }
        table.fresh(i, j) = point.fresh(0, 0);
        for (std::size_t g = 0; g < point.slope.size(); ++g) {
          table.slope[g](i, j) = point.slope[g](0, 0);
          table.curvature[g](i, j) = point.curvature[g](0, 0);
        }
        for (std::size_t g = 0; g < point.finger_curvature.size(); ++g)
          table.finger_curvature[g](i, j) = point.finger_curvature[g](0, 0);
        for (std::size_t k = 0; k < point.cross.size(); ++k) table.cross[k].curvature(i, j) = point.cross[k].curvature(0, 0);
      }
  return tables;
}

}  // namespace

std::map<std::string, TableModel> grid_terms(const Planner& planner, const Known& known, std::size_t c, std::size_t a,
                                             const std::vector<double>& x1, const std::vector<double>& x2, double h) {
  return grid_of(x1.size(), x2.size(),
                 [&](std::size_t i, std::size_t j) { return point_terms(planner, known, c, a, x1[i], x2[j], h); });
}

std::map<std::string, TableModel> grid_stressed(const Planner& planner, const Known& known, std::size_t c,
                                                std::size_t a, const std::vector<double>& x1,
                                                const std::vector<double>& x2, double h, double level) {
  return grid_of(x1.size(), x2.size(), [&](std::size_t i, std::size_t j) {
    return stressed_terms(planner, known, c, a, x1[i], x2[j], h, level);
  });
}

std::vector<double> term_cell_excess(const Planner& planner, const Known& known, std::size_t c, std::size_t a,
                                     const GridLevel& level, const std::vector<std::vector<GroupShift>>& spreads,
                                     double h, double mu_max_v) {
  std::vector<GroupModel> groups = group_models(planner.cells[c]);
  const std::vector<double>& x1 = level.index1;
  const std::vector<double>& x2 = level.index2;

  // the terms, sigma of every table at each spread, and the groups that move a figure, at every point
  std::vector<std::vector<PointTerms>> points(x1.size());
  std::vector<std::vector<std::vector<bool>>> active(x1.size());
  std::vector<std::vector<std::vector<std::vector<double>>>> sigma(x1.size());  // [i][j][spread][table]
  for (std::size_t i = 0; i < x1.size(); ++i)
    for (std::size_t j = 0; j < x2.size(); ++j) {
      active[i].push_back(planner.active(c, a, x1[i], x2[j], known));
      const PointTerms& at_point = points[i].emplace_back(both_levels(planner, known, c, a, x1[i], x2[j], h, mu_max_v));
      sigma[i].emplace_back();
      for (const auto& spread : spreads) sigma[i][j].push_back(point_sigma(at_point, groups, spread, mu_max_v));
    }
  auto rest = grid_of(x1.size(), x2.size(), [&](std::size_t i, std::size_t j) { return points[i][j].rest; });
  auto stressed = grid_of(x1.size(), x2.size(), [&](std::size_t i, std::size_t j) { return points[i][j].stressed; });

  std::vector<double> excess;
  for (const GridCell& cell : level.tested) {
    // the floor is 2% of the largest sigma at the cell's corners
    std::vector<bool> counted(groups.size(), false);
    std::vector<std::vector<double>> largest(spreads.size(), std::vector<double>(kTableNames.size(), 0));
    for (std::size_t i : {cell.first, cell.first + 1})
      for (std::size_t j : {cell.second, cell.second + 1}) {
        for (std::size_t g = 0; g < groups.size(); ++g)
          if (active.at(i).at(j)[g]) counted[g] = true;
        for (std::size_t s = 0; s < spreads.size(); ++s)
          for (std::size_t t = 0; t < kTableNames.size(); ++t)
            largest[s][t] = std::max(largest[s][t], sigma[i][j][s][t]);
      }
    double slew = geometric_mid(x1[cell.first], x1[cell.first + 1]);
    double load = geometric_mid(x2[cell.second], x2[cell.second + 1]);
    PointTerms read;
    for (const auto& name : kTableNames) {
      read.rest[name] = resample(rest.at(name), x1, x2, {slew}, {load});
      read.stressed[name] = resample(stressed.at(name), x1, x2, {slew}, {load});
    }
    excess.push_back(term_excess(both_levels(planner, known, c, a, slew, load, h, mu_max_v), read, groups, spreads,
                                 mu_max_v, counted, largest));
  }
  return excess;
}

namespace {

// an axis with room for a point, so that testing the cells can split one
bool room(const GridLevel& level, const CharacteriseOptions& options) {
  return level.index1.size() < options.term_points || level.index2.size() < options.term_points;
}

std::vector<std::pair<double, double>> level_points(const GridLevel& level, bool midpoints) {
  std::vector<std::pair<double, double>> points;
  for (double slew : level.index1)
    for (double load : level.index2) points.push_back({slew, load});
  if (midpoints)
    for (const GridCell& cell : level.tested)
      points.push_back({geometric_mid(level.index1[cell.first], level.index1[cell.first + 1]),
                        geometric_mid(level.index2[cell.second], level.index2[cell.second + 1])});
  return points;
}

}  // namespace

std::vector<std::vector<GridLevel>> term_grids(Planner& planner, const Corner& corner,
                                               const CharacteriseOptions& options, Cache& cache, Known& known,
                                               const RunStep& run) {
  const std::vector<CellSetup>& cells = planner.cells;
  std::vector<std::vector<GridLevel>> grids(cells.size());
  std::vector<std::vector<std::vector<GroupShift>>> spreads;
  for (std::size_t c = 0; c < cells.size(); ++c) {
    for (const auto& arc : cells[c].arcs) grids[c].push_back(whole_grid(arc.kit_grid.index1, arc.kit_grid.index2));
    spreads.push_back(reference_spreads(group_models(cells[c]), corner, options.mu_max_v));
  }

  for (int level = 0;; ++level) {
    bool last = level >= options.term_levels;

    // S and H runs first, since the finger and cross runs follow from them
    for (std::size_t c = 0; c < cells.size(); ++c)
      for (std::size_t a = 0; a < cells[c].arcs.size(); ++a)
        for (const auto& [slew, load] : level_points(grids[c][a], !last && room(grids[c][a], options))) {
          planner.add_point(c, a, slew, load, cache, known);
          add_stressed(planner, c, a, slew, load, options.mu_max_v, cache, known);
        }
    run(planner, known);
    for (std::size_t c = 0; c < cells.size(); ++c)
      for (std::size_t a = 0; a < cells[c].arcs.size(); ++a)
        for (const auto& [slew, load] : level_points(grids[c][a], !last && room(grids[c][a], options)))
          planner.add_terms(c, a, slew, load, cache, known);
    run(planner, known);
    if (last) break;

    bool split = false;
    for (std::size_t c = 0; c < cells.size(); ++c)
      for (std::size_t a = 0; a < cells[c].arcs.size(); ++a) {
        GridLevel& grid = grids[c][a];
        if (!room(grid, options)) continue;
        std::vector<double> excess =
            term_cell_excess(planner, known, c, a, grid, spreads[c], options.step_v, options.mu_max_v);
        GridLevel next = split_level(grid, excess, options.term_points);
        std::size_t past = std::count_if(excess.begin(), excess.end(), [](double value) { return value > 1; });
        std::fprintf(stderr, "%s %s: term grid level %d, %zu of %zu tested cells past the rule, %zu x %zu points\n",
                     cells[c].description.name.c_str(), cells[c].arcs[a].description.related_pin.c_str(), level, past,
                     excess.size(), next.index1.size(), next.index2.size());
        split |= next.index1.size() != grid.index1.size() || next.index2.size() != grid.index2.size();
        grid = next;
      }
    if (!split) break;
  }
  return grids;
}

}  // namespace opwear::detail
