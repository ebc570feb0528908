#include "opwear/derive.h"

#include <algorithm>
#include <cmath>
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

double sigma_excess(double simulated, double interpolated, double local_largest) {
  if (!std::isfinite(simulated) || !std::isfinite(interpolated) || !std::isfinite(local_largest) || simulated < 0 ||
      interpolated < 0 || local_largest < 0)
    throw std::invalid_argument("a sigma must be finite and not negative");
  double allowance = std::max(kSigmaRelative * std::max(simulated, interpolated), kSigmaLocalFloor * local_largest);
  if (allowance == 0) return 0;
  return std::fabs(simulated - interpolated) / allowance;
}

double sigma_overshoot(double simulated, double interpolated, double local_largest) {
  double excess = sigma_excess(simulated, interpolated, local_largest);
  if (!(excess > 1)) return 0;
  double error = std::fabs(simulated - interpolated);
  return error - error / excess;
}

double central_slope(double up, double down, double h) {
  if (!(h > 0)) throw std::invalid_argument("step must be positive");
  return (up - down) / (2 * h);
}

bool add_sigma_point(std::vector<double>& axis, const std::map<std::size_t, double>& excess, int& added) {
  if (added >= kSigmaPointsPerAxis) return false;
  auto split = interval_to_split(excess);
  if (!split) return false;
  if (*split + 1 >= axis.size()) throw std::invalid_argument("no such interval on the axis");
  axis.insert(axis.begin() + *split + 1, geometric_mid(axis[*split], axis[*split + 1]));
  ++added;
  return true;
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

bool on_axis(const std::vector<double>& axis, double value) {
  return std::find(axis.begin(), axis.end(), value) != axis.end();
}

// one arc's grid as the sigma refinement grows it
struct ArcGrid {
  std::vector<double> index1;
  std::vector<double> index2;
  int added1 = 0;
  int added2 = 0;
};

// figures of one arc at one point of an aged corner
struct PointFigures {
  std::vector<double> mean;   // the model's mean shift formula, per table
  std::vector<double> sigma;  // per table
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
    for (std::size_t g = 0; g < moving.size(); ++g)
      if (moving[g]) {
        planner_.add(c, shifted(c, a, slew, load, g, options_.step_v), cache, known_);
        planner_.add(c, shifted(c, a, slew, load, g, -options_.step_v), cache, known_);
      }
  }

  // every run of the grid and its midpoints not yet known; a point of the
  // model's grid needs no run at the mean, as its mean comes from the model
  void plan(std::size_t c, std::size_t a, const ArcGrid& grid, Cache& cache) {
    const ArcModel& arc = models_[c].arcs[a];
    for (double slew : grid.index1)
      for (double load : grid.index2) {
        if (!on_axis(arc.index1, slew) || !on_axis(arc.index2, load))
          planner_.add(c, at_mean(c, a, slew, load), cache, known_);
        add_slope_runs(c, a, slew, load, cache);
      }
    // a grid at its limit on both axes can gain no point, so its new
    // midpoints need only the run of the mean check
    bool open = grid.added1 < kSigmaPointsPerAxis || grid.added2 < kSigmaPointsPerAxis;
    for (std::size_t i = 0; i + 1 < grid.index1.size(); ++i)
      for (std::size_t j = 0; j + 1 < grid.index2.size(); ++j) {
        double slew = geometric_mid(grid.index1[i], grid.index1[i + 1]);
        double load = geometric_mid(grid.index2[j], grid.index2[j + 1]);
        planner_.add(c, midpoint_at_mean(c, a, slew, load), cache, known_);
        if (open) add_slope_runs(c, a, slew, load, cache);
      }
  }

  bool has_slopes(std::size_t c, std::size_t a, double slew, double load) const {
    std::vector<bool> moving = central(c, a, slew, load);
    for (std::size_t g = 0; g < moving.size(); ++g)
      if (moving[g] && (!known_.count(planner_.key(c, shifted(c, a, slew, load, g, options_.step_v))) ||
                        !known_.count(planner_.key(c, shifted(c, a, slew, load, g, -options_.step_v)))))
        return false;
    return true;
  }

  void run(Cache& cache) { run_planned(planner_, options_, cache, known_); }

  std::size_t transients() const { return known_.size(); }

  std::size_t untested() const { return untested_; }

  // mean by the model's formula and sigma with the slope rule's slopes
  PointFigures figures(std::size_t c, std::size_t a, double slew, double load) {
    const CellModel& model = models_[c];
    const ArcModel& arc = model.arcs[a];
    const std::vector<GroupShift>& shift = shifts_[c];
    std::vector<bool> moving = central(c, a, slew, load);
    double h = options_.step_v;
    PointFigures out;
    for (std::size_t t = 0; t < kTableNames.size(); ++t) {
      TableModel one = resample(arc.tables.at(kTableNames[t]), arc.index1, arc.index2, {slew}, {load});
      std::vector<Eigen::MatrixXd> slopes(model.groups.size(), Eigen::MatrixXd(1, 1));
      for (std::size_t g = 0; g < model.groups.size(); ++g) {
        if (moving[g]) {
          double up = lookup(known_, planner_.key(c, shifted(c, a, slew, load, g, h))).at(t);
          double down = lookup(known_, planner_.key(c, shifted(c, a, slew, load, g, -h))).at(t);
          slopes[g](0, 0) = central_slope(up, down, h);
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
      out.mean.push_back(aged.mean.values(0, 0));
      out.sigma.push_back(aged.sigma.values(0, 0));
    }
    return out;
  }

  // mean and sigma tables over the grid; a point that the refinement added
  // takes its mean from its own run at the mean shift
  AgedTables tables(std::size_t c, std::size_t a, const ArcGrid& grid) {
    const ArcModel& arc = models_[c].arcs[a];
    AgedTables out{grid.index1, grid.index2, {}, {}, grid.added1, grid.added2};
    for (const auto& name : kTableNames) {
      out.mean[name] = Table(grid.index1, grid.index2);
      out.sigma[name] = Table(grid.index1, grid.index2);
    }
    for (std::size_t i = 0; i < grid.index1.size(); ++i)
      for (std::size_t j = 0; j < grid.index2.size(); ++j) {
        double slew = grid.index1[i], load = grid.index2[j];
        PointFigures point = figures(c, a, slew, load);
        bool added = !on_axis(arc.index1, slew) || !on_axis(arc.index2, load);
        const std::vector<double>* run = added ? &lookup(known_, planner_.key(c, at_mean(c, a, slew, load))) : nullptr;
        for (std::size_t t = 0; t < kTableNames.size(); ++t) {
          out.mean[kTableNames[t]].values(i, j) = added ? run->at(t) : point.mean[t];
          out.sigma[kTableNames[t]].values(i, j) = point.sigma[t];
        }
      }
    return out;
  }

  // the sigma test at every midpoint; grows one interval on each axis where
  // the summed excess is largest, within the limit a axis
  bool refine(std::size_t c, std::size_t a, ArcGrid& grid, std::vector<SigmaMidpoint>* report = nullptr) {
    const CellModel& model = models_[c];
    const ArcModel& arc = model.arcs[a];
    AgedTables written = tables(c, a, grid);
    std::map<std::size_t, double> excess1, excess2;
    for (std::size_t i = 0; i + 1 < grid.index1.size(); ++i)
      for (std::size_t j = 0; j + 1 < grid.index2.size(); ++j) {
        double slew = geometric_mid(grid.index1[i], grid.index1[i + 1]);
        double load = geometric_mid(grid.index2[j], grid.index2[j + 1]);
        if (!has_slopes(c, a, slew, load)) {
          if (report) ++untested_;
          continue;
        }
        PointFigures point = figures(c, a, slew, load);
        for (std::size_t t = 0; t < kTableNames.size(); ++t) {
          const Table& sigma = written.sigma.at(kTableNames[t]);
          double local = std::max({sigma.values(i, j), sigma.values(i + 1, j), sigma.values(i, j + 1),
                                   sigma.values(i + 1, j + 1)});
          double interpolated = sigma.interpolate(slew, load);
          double excess = sigma_excess(point.sigma[t], interpolated, local);
          if (double overshoot = sigma_overshoot(point.sigma[t], interpolated, local); overshoot > 0) {
            excess1[i] += overshoot;
            excess2[j] += overshoot;
          }
          if (report)
            report->push_back({{model.cell, arc.description.related_pin + "->" + arc.description.pin, kTableNames[t],
                                slew, load, point.sigma[t], interpolated},
                               excess});
        }
      }
    bool grew = add_sigma_point(grid.index1, excess1, grid.added1);
    if (add_sigma_point(grid.index2, excess2, grid.added2)) grew = true;
    return grew;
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

  void count_groups(std::size_t c, std::size_t a, const ArcGrid& grid, Derived& derived) const {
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
  std::size_t untested_ = 0;
};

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
    shifts.push_back(group_shifts(models[c], corner));
  }

  Cache cache(options.build_dir + "/cache/results.sqlite");
  Deriver deriver(models, cells, shifts, options);
  std::vector<std::vector<ArcGrid>> grids;
  for (const auto& model : models) {
    grids.emplace_back();
    for (const auto& arc : model.arcs) grids.back().push_back({arc.index1, arc.index2, 0, 0});
  }

  // at most one point a axis a pass, so the passes are limited by the count
  for (int pass = 0; pass <= 2 * kSigmaPointsPerAxis; ++pass) {
    for (std::size_t c = 0; c < models.size(); ++c)
      for (std::size_t a = 0; a < models[c].arcs.size(); ++a) deriver.plan(c, a, grids[c][a], cache);
    deriver.run(cache);
    bool grew = false;
    for (std::size_t c = 0; c < models.size(); ++c)
      for (std::size_t a = 0; a < models[c].arcs.size(); ++a)
        if (deriver.refine(c, a, grids[c][a])) grew = true;
    if (!grew) break;
  }

  Derived derived;
  for (std::size_t c = 0; c < models.size(); ++c) {
    derived.misses.emplace_back(models[c].arcs.size());
    derived.tables.emplace_back();
    for (std::size_t a = 0; a < models[c].arcs.size(); ++a) {
      const ArcGrid& grid = grids[c][a];
      ArcGrid last = grid;
      last.added1 = last.added2 = kSigmaPointsPerAxis;
      std::size_t first = derived.sigma_points.size();
      deriver.refine(c, a, last, &derived.sigma_points);
      std::size_t past = std::count_if(derived.sigma_points.begin() + first, derived.sigma_points.end(),
                                       [](const SigmaMidpoint& point) { return point.excess > 1; });
      std::fprintf(stderr, "%s %s: sigma refinement added %d slews and %d loads, %zu midpoint figures past its rule\n",
                   models[c].cell.c_str(), models[c].arcs[a].description.related_pin.c_str(), grid.added1, grid.added2,
                   past);
      AgedTables written = deriver.tables(c, a, grid);
      deriver.check_means(c, a, written, derived);
      deriver.count_groups(c, a, grid, derived);
      derived.tables[c].push_back(written);
    }
  }
  derived.transients = deriver.transients();
  derived.untested_midpoints = deriver.untested();
  return derived;
}

}  // namespace opwear
