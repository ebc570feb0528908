#include "opwear/derive.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "opwear/cache.h"
#include "opwear/plan.h"
#include "opwear/refine.h"

namespace opwear {

using namespace detail;

double sigma_excess(double simulated, double interpolated, double local_largest) {
  if (!std::isfinite(simulated) || !std::isfinite(interpolated) || !std::isfinite(local_largest) || simulated < 0 ||
      interpolated < 0 || local_largest < 0)
    throw std::invalid_argument("a sigma must be finite and not negative");
  double allowance = std::max(kSigmaRelative * std::max(simulated, interpolated), kSigmaLocalFloor * local_largest);
  if (allowance == 0) return 0;
  return std::fabs(simulated - interpolated) / allowance;
}

double central_slope(double up, double down, double h) {
  if (!(h > 0)) throw std::invalid_argument("step must be positive");
  return (up - down) / (2 * h);
}

double central_curvature(double up, double at, double down, double h) {
  if (!(h > 0)) throw std::invalid_argument("step must be positive");
  return (up - 2 * at + down) / (h * h);
}

std::vector<double> split_intervals(const std::vector<double>& axis, const std::set<std::size_t>& intervals) {
  if (axis.empty()) throw std::invalid_argument("an empty axis");
  for (std::size_t k = 1; k < axis.size(); ++k)
    if (!(axis[k] > axis[k - 1])) throw std::invalid_argument("an axis must rise");
  if (!intervals.empty() && *intervals.rbegin() + 1 >= axis.size())
    throw std::invalid_argument("no such interval on the axis");
  std::vector<double> out{axis.front()};
  for (std::size_t k = 1; k < axis.size(); ++k) {
    if (intervals.count(k - 1)) out.push_back(geometric_mid(axis[k - 1], axis[k]));
    out.push_back(axis[k]);
  }
  return out;
}

TableModel resample(const TableModel& table, const std::vector<double>& from1, const std::vector<double>& from2,
                    const std::vector<double>& to1, const std::vector<double>& to2) {
  auto read = [&](const Eigen::MatrixXd& values) {
    if (values.rows() != Eigen::Index(from1.size()) || values.cols() != Eigen::Index(from2.size()))
      throw std::invalid_argument("a table term does not fit its grid");
    Table source(from1, from2);
    source.values = values;
    return source.interpolate(to1, to2);
  };
  TableModel out;
  out.fresh = read(table.fresh);
  for (const auto& term : table.slope) out.slope.push_back(read(term));
  for (const auto& term : table.curvature) out.curvature.push_back(read(term));
  for (const auto& term : table.finger_curvature) out.finger_curvature.push_back(read(term));
  for (const auto& term : table.cross) out.cross.push_back({term.first, term.second, read(term.curvature)});
  return out;
}

namespace {

using Known = std::map<std::string, std::vector<double>>;

// one arc's sigma grid: the kit's grid with the intervals past the sigma rule
// split at their geometric middles
struct SigmaGrid {
  std::vector<double> index1;
  std::vector<double> index2;
  std::size_t split1 = 0;
  std::size_t split2 = 0;
};

// sigma of one arc at one point of an aged corner, per table
struct PointFigures {
  std::vector<double> sigma;
};

class Deriver {
 public:
  Deriver(const std::vector<CellModel>& models, const std::vector<CellSetup>& cells,
          const std::vector<std::vector<GroupShift>>& shifts, const CharacteriseOptions& options)
      : models_(models), shifts_(shifts), options_(options),
        planner_{cells, run_environment(), options.step_v, {}, {}} {}

  // groups that get the central difference at a point
  std::vector<bool> central(std::size_t c, std::size_t a, double slew, double load) const {
    const CellModel& model = models_[c];
    const ArcModel& arc = model.arcs[a];
    std::vector<bool> moving(model.groups.size(), false);
    for (const auto& name : kTableNames) {
      TableModel one = resample(arc.tables.at(name), arc.index1, arc.index2, {slew}, {load});
      for (std::size_t g = 0; g < moving.size(); ++g)
        if (moves_a_figure(one.slope[g](0, 0), one.curvature[g](0, 0))) moving[g] = true;
    }
    return moving;
  }

  RunSpec at_mean(std::size_t c, std::size_t a, double slew, double load) const {
    RunSpec run = fresh_point(a, slew, load);
    run.mean_shift = means(c);
    return run;
  }

  RunSpec midpoint_at_mean(std::size_t c, std::size_t a, double slew, double load) const {
    RunSpec run = midpoint_run(a, slew, load);
    run.mean_shift = means(c);
    return run;
  }

  RunSpec shifted(std::size_t c, std::size_t a, double slew, double load, std::size_t group, double shift) const {
    RunSpec run = at_mean(c, a, slew, load);
    run.group = static_cast<int>(group);
    run.shift_v = shift;
    return run;
  }

  void add_slope_runs(std::size_t c, std::size_t a, double slew, double load, Cache& cache) {
    std::vector<bool> moving = central(c, a, slew, load);
    if (std::find(moving.begin(), moving.end(), true) != moving.end())
      planner_.add(c, at_mean(c, a, slew, load), cache, known_);
    for (std::size_t g = 0; g < moving.size(); ++g)
      if (moving[g]) {
        planner_.add(c, shifted(c, a, slew, load, g, options_.step_v), cache, known_);
        planner_.add(c, shifted(c, a, slew, load, g, -options_.step_v), cache, known_);
      }
  }

  // every grid-cell midpoint of the model's grid with its run at the mean,
  // and the kit's grid and its grid-cell midpoints with their slope runs
  void plan(std::size_t c, std::size_t a, Cache& cache) {
    const ArcModel& arc = models_[c].arcs[a];
    for (std::size_t i = 0; i + 1 < arc.index1.size(); ++i)
      for (std::size_t j = 0; j + 1 < arc.index2.size(); ++j)
        planner_.add(c, midpoint_at_mean(c, a, geometric_mid(arc.index1[i], arc.index1[i + 1]),
                                         geometric_mid(arc.index2[j], arc.index2[j + 1])),
                     cache, known_);
    const KitGrid& kit = planner_.cells[c].arcs[a].kit_grid;
    for (double slew : kit.index1)
      for (double load : kit.index2) add_slope_runs(c, a, slew, load, cache);
    for (std::size_t i = 0; i + 1 < kit.index1.size(); ++i)
      for (std::size_t j = 0; j + 1 < kit.index2.size(); ++j)
        add_slope_runs(c, a, geometric_mid(kit.index1[i], kit.index1[i + 1]),
                       geometric_mid(kit.index2[j], kit.index2[j + 1]), cache);
  }

  // the slope runs of every point of the sigma grid
  void plan_sigma(std::size_t c, std::size_t a, const SigmaGrid& grid, Cache& cache) {
    for (double slew : grid.index1)
      for (double load : grid.index2) add_slope_runs(c, a, slew, load, cache);
  }

  void run(Cache& cache) { run_planned(planner_, options_, cache, known_); }

  std::size_t transients() const { return known_.size(); }

  // sigma with the slope rule: a group that moves a figure takes its slope
  // from the runs about the aged mean, and a group of one finger its
  // curvature too; any other group takes the model's slope
  // S + H mu + sum H_gh mu_h and curvatures
  PointFigures figures(std::size_t c, std::size_t a, double slew, double load) const {
    const CellModel& model = models_[c];
    const ArcModel& arc = model.arcs[a];
    const std::vector<GroupShift>& shift = shifts_[c];
    std::vector<bool> moving = central(c, a, slew, load);
    double h = options_.step_v;
    const std::vector<double>* mean = nullptr;
    if (std::find(moving.begin(), moving.end(), true) != moving.end())
      mean = &lookup(known_, planner_.key(c, at_mean(c, a, slew, load)));
    PointFigures out;
    for (std::size_t t = 0; t < kTableNames.size(); ++t) {
      TableModel one = resample(arc.tables.at(kTableNames[t]), arc.index1, arc.index2, {slew}, {load});
      std::vector<Eigen::MatrixXd> slopes(model.groups.size(), Eigen::MatrixXd(1, 1));
      for (std::size_t g = 0; g < model.groups.size(); ++g) {
        if (moving[g]) {
          double up = lookup(known_, planner_.key(c, shifted(c, a, slew, load, g, h))).at(t);
          double down = lookup(known_, planner_.key(c, shifted(c, a, slew, load, g, -h))).at(t);
          slopes[g](0, 0) = central_slope(up, down, h);
          // a group of several fingers keeps the model's whole and finger
          // curvatures, because the pair term takes their difference
          if (model.groups[g].devices.size() == 1) {
            one.curvature[g](0, 0) = central_curvature(up, mean->at(t), down, h);
            one.finger_curvature[g](0, 0) = one.curvature[g](0, 0);
          }
          continue;
        }
        double slope = one.slope[g](0, 0) + one.curvature[g](0, 0) * shift[g].figures.mean_v;
        for (const auto& term : one.cross) {
          if (term.first == g) slope += term.curvature(0, 0) * shift[term.second].figures.mean_v;
          if (term.second == g) slope += term.curvature(0, 0) * shift[term.first].figures.mean_v;
        }
        slopes[g](0, 0) = slope;
      }
      AgedTable aged = age_table(one, {slew}, {load}, model.groups, shift, &slopes);
      out.sigma.push_back(aged.sigma.values(0, 0));
    }
    return out;
  }

  // mean on the model's grid by the model's formula, sigma on its own grid
  // from the slopes simulated at each of its points
  AgedTables tables(std::size_t c, std::size_t a, const SigmaGrid& grid) const {
    const ArcModel& arc = models_[c].arcs[a];
    AgedTables out{arc.index1, arc.index2, {}, {}};
    for (const auto& name : kTableNames) {
      out.mean[name] = age_table(arc.tables.at(name), arc.index1, arc.index2, models_[c].groups, shifts_[c]).mean;
      out.sigma[name] = Table(grid.index1, grid.index2);
    }
    for (std::size_t i = 0; i < grid.index1.size(); ++i)
      for (std::size_t j = 0; j < grid.index2.size(); ++j) {
        PointFigures point = figures(c, a, grid.index1[i], grid.index2[j]);
        for (std::size_t t = 0; t < kTableNames.size(); ++t) out.sigma[kTableNames[t]].values(i, j) = point.sigma[t];
      }
    return out;
  }

  // the sigma of every grid-cell midpoint of the kit's grid against the
  // bilinear reading of that grid's sigma; each interval with a midpoint past
  // the rule on any table is split on its axis
  SigmaGrid sigma_grid(std::size_t c, std::size_t a, std::vector<SigmaMidpoint>& report) const {
    const CellModel& model = models_[c];
    const ArcModel& arc = model.arcs[a];
    const KitGrid& kit = planner_.cells[c].arcs[a].kit_grid;
    std::vector<Table> coarse(kTableNames.size(), Table(kit.index1, kit.index2));
    for (std::size_t i = 0; i < kit.index1.size(); ++i)
      for (std::size_t j = 0; j < kit.index2.size(); ++j) {
        PointFigures point = figures(c, a, kit.index1[i], kit.index2[j]);
        for (std::size_t t = 0; t < kTableNames.size(); ++t) coarse[t].values(i, j) = point.sigma[t];
      }
    std::set<std::size_t> split1, split2;
    for (std::size_t i = 0; i + 1 < kit.index1.size(); ++i)
      for (std::size_t j = 0; j + 1 < kit.index2.size(); ++j) {
        double slew = geometric_mid(kit.index1[i], kit.index1[i + 1]);
        double load = geometric_mid(kit.index2[j], kit.index2[j + 1]);
        PointFigures point = figures(c, a, slew, load);
        for (std::size_t t = 0; t < kTableNames.size(); ++t) {
          const Table& sigma = coarse[t];
          double local = std::max({sigma.values(i, j), sigma.values(i + 1, j), sigma.values(i, j + 1),
                                   sigma.values(i + 1, j + 1)});
          double interpolated = sigma.interpolate(slew, load);
          double excess = sigma_excess(point.sigma[t], interpolated, local);
          if (excess > 1) {
            split1.insert(i);
            split2.insert(j);
          }
          report.push_back({{model.cell, arc.description.related_pin + "->" + arc.description.pin, kTableNames[t],
                             slew, load, point.sigma[t], interpolated},
                            excess});
        }
      }
    return {split_intervals(kit.index1, split1), split_intervals(kit.index2, split2), split1.size(), split2.size()};
  }

  // the aged mean table against the run on the mean-shifted netlist at every midpoint
  void check_means(std::size_t c, std::size_t a, const AgedTables& written, Derived& derived) {
    const CellModel& model = models_[c];
    const ArcModel& arc = model.arcs[a];
    MidpointWorst worst;
    worst.arc = model.cell + " " + arc.description.related_pin + "->" + arc.description.pin;
    for (std::size_t t = 0; t < kTableNames.size(); ++t)
      for (std::size_t i = 0; i + 1 < written.index1.size(); ++i)
        for (std::size_t j = 0; j + 1 < written.index2.size(); ++j) {
          double slew = geometric_mid(written.index1[i], written.index1[i + 1]);
          double load = geometric_mid(written.index2[j], written.index2[j + 1]);
          double simulated = lookup(known_, planner_.key(c, midpoint_at_mean(c, a, slew, load))).at(t);
          double tabled = written.mean.at(kTableNames[t]).interpolate(slew, load);
          judge_midpoint(worst, derived.misses[c][a], kTableNames[t], slew, load, simulated, tabled);
          derived.points.push_back({model.cell, arc.description.related_pin + "->" + arc.description.pin,
                                    kTableNames[t], slew, load, simulated, tabled});
        }
    derived.worst.push_back(worst);
  }

  void count_groups(std::size_t c, std::size_t a, const SigmaGrid& grid, Derived& derived) const {
    for (double slew : grid.index1)
      for (double load : grid.index2)
        for (bool moving : central(c, a, slew, load)) ++(moving ? derived.central_groups : derived.model_groups);
  }

 private:
  std::vector<double> means(std::size_t c) const {
    std::vector<double> out;
    for (const auto& shift : shifts_[c]) out.push_back(shift.figures.mean_v);
    return out;
  }

  const std::vector<CellModel>& models_;
  const std::vector<std::vector<GroupShift>>& shifts_;
  const CharacteriseOptions& options_;
  Planner planner_;
  Known known_;
};

// the sigma grid starts from the kit's grid, which the model's grid holds
void check_kit_grid(const CellModel& model, const CellSetup& cell) {
  for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
    const KitGrid& kit = cell.arcs[a].kit_grid;
    const ArcModel& arc = model.arcs[a];
    for (const auto& [axis, grid] : {std::make_pair(&kit.index1, &arc.index1), std::make_pair(&kit.index2, &arc.index2)}) {
      bool inside = axis->size() >= 2;
      for (double value : *axis)
        if (std::find(grid->begin(), grid->end(), value) == grid->end()) inside = false;
      if (!inside)
        throw std::runtime_error(model.cell + ": the kit's grid of arc " + arc.description.related_pin + "->" +
                                 arc.description.pin + " has fewer than two points on an axis or is not in the model's grid");
    }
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

Derived derive_aged(const std::vector<CellModel>& models, const Corner& corner, const CharacteriseOptions& options) {
  std::vector<std::string> names;
  for (const auto& model : models) names.push_back(model.cell);
  std::vector<CellSetup> cells = prepare_cells(names, corner, options);
  std::vector<std::vector<GroupShift>> shifts;
  for (std::size_t c = 0; c < models.size(); ++c) {
    check_match(models[c], cells[c]);
    check_kit_grid(models[c], cells[c]);
    shifts.push_back(group_shifts(models[c], corner));
  }

  Cache cache(options.build_dir + "/cache/results.sqlite");
  Deriver deriver(models, cells, shifts, options);
  for (std::size_t c = 0; c < models.size(); ++c)
    for (std::size_t a = 0; a < models[c].arcs.size(); ++a) deriver.plan(c, a, cache);
  deriver.run(cache);

  Derived derived;
  std::vector<std::vector<SigmaGrid>> grids(models.size());
  for (std::size_t c = 0; c < models.size(); ++c)
    for (std::size_t a = 0; a < models[c].arcs.size(); ++a) {
      std::size_t first = derived.sigma_points.size();
      grids[c].push_back(deriver.sigma_grid(c, a, derived.sigma_points));
      const SigmaGrid& grid = grids[c].back();
      std::size_t past = std::count_if(derived.sigma_points.begin() + first, derived.sigma_points.end(),
                                       [](const SigmaMidpoint& point) { return point.excess > 1; });
      const ArcModel& arc = models[c].arcs[a];
      std::fprintf(stderr,
                   "%s %s: %zu midpoint figures past the sigma rule; sigma grid splits %zu of %zu slew and %zu of %zu "
                   "load intervals\n",
                   models[c].cell.c_str(), arc.description.related_pin.c_str(), past, grid.split1,
                   grid.index1.size() - grid.split1 - 1, grid.split2, grid.index2.size() - grid.split2 - 1);
      deriver.plan_sigma(c, a, grid, cache);
    }
  deriver.run(cache);

  for (std::size_t c = 0; c < models.size(); ++c) {
    derived.misses.emplace_back(models[c].arcs.size());
    derived.tables.emplace_back();
    for (std::size_t a = 0; a < models[c].arcs.size(); ++a) {
      AgedTables written = deriver.tables(c, a, grids[c][a]);
      deriver.check_means(c, a, written, derived);
      deriver.count_groups(c, a, grids[c][a], derived);
      derived.sigma_grid_points += grids[c][a].index1.size() * grids[c][a].index2.size();
      derived.untested_cells += (grids[c][a].index1.size() - 1) * (grids[c][a].index2.size() - 1);
      derived.tables[c].push_back(written);
    }
  }
  derived.transients = deriver.transients();
  return derived;
}

}  // namespace opwear
