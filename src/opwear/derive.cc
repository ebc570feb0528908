#include "opwear/characterise.h"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "opwear/ageing.h"
#include "opwear/cache.h"
#include "opwear/plan.h"
#include "opwear/refine.h"

namespace opwear {

using namespace detail;

AgedCheck check_aged_midpoints(const std::vector<CellModel>& models, const Corner& corner,
                               const CharacteriseOptions& options) {
  std::vector<std::string> names;
  for (const auto& model : models) names.push_back(model.cell);
  std::vector<CellSetup> cells = prepare_cells(names, corner, options);
  std::vector<std::vector<GroupShift>> shifts;
  std::vector<std::vector<double>> means;
  for (std::size_t c = 0; c < models.size(); ++c) {
    const CellModel& model = models[c];
    const CellSetup& cell = cells[c];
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
    shifts.push_back(group_shifts(model, corner));
    std::vector<double> mean;
    for (const auto& shift : shifts.back()) mean.push_back(shift.figures.mean_v);
    means.push_back(mean);
  }

  Cache cache(options.build_dir + "/cache/results.sqlite");
  std::map<std::string, std::vector<double>> known;
  Planner planner{cells, run_environment(), options.step_v, {}, {}};
  auto midpoint = [](const std::vector<double>& axis, std::size_t i) { return geometric_mid(axis[i], axis[i + 1]); };
  for (std::size_t c = 0; c < models.size(); ++c)
    for (std::size_t a = 0; a < models[c].arcs.size(); ++a) {
      const ArcModel& arc = models[c].arcs[a];
      for (std::size_t i = 0; i + 1 < arc.index1.size(); ++i)
        for (std::size_t j = 0; j + 1 < arc.index2.size(); ++j) {
          RunSpec run = midpoint_run(a, midpoint(arc.index1, i), midpoint(arc.index2, j));
          run.mean_shift = means[c];
          planner.add(c, run, cache, known);
        }

      // grid points at the mean, and each group a step beyond it
      for (double slew : arc.index1)
        for (double load : arc.index2) {
          RunSpec run = fresh_point(a, slew, load);
          run.mean_shift = means[c];
          planner.add(c, run, cache, known);
          for (std::size_t g = 0; g < cells[c].groups.size(); ++g) {
            run.group = static_cast<int>(g);
            run.shift_v = options.step_v;
            planner.add(c, run, cache, known);
          }
        }
    }
  run_planned(planner, options, cache, known);

  AgedCheck check;
  for (std::size_t c = 0; c < models.size(); ++c) {
    const CellModel& model = models[c];
    check.misses.emplace_back(model.arcs.size());
    for (std::size_t a = 0; a < model.arcs.size(); ++a) {
      const ArcModel& arc = model.arcs[a];
      MidpointWorst worst;
      worst.arc = model.cell + " " + arc.description.related_pin + "->" + arc.description.pin;
      for (std::size_t t = 0; t < kTableNames.size(); ++t) {
        AgedTable aged = age_table(arc.tables.at(kTableNames[t]), arc.index1, arc.index2, model.groups, shifts[c]);
        for (std::size_t i = 0; i + 1 < arc.index1.size(); ++i)
          for (std::size_t j = 0; j + 1 < arc.index2.size(); ++j) {
            RunSpec run = midpoint_run(a, midpoint(arc.index1, i), midpoint(arc.index2, j));
            run.mean_shift = means[c];
            double simulated = lookup(known, planner.key(c, run)).at(t);
            double tabled = aged.mean.interpolate(run.slew_ns, run.load_pf);
            judge_midpoint(worst, check.misses[c][a], kTableNames[t], run.slew_ns, run.load_pf, simulated, tabled);
            check.points.push_back({model.cell, arc.description.related_pin + "->" + arc.description.pin,
                                    kTableNames[t], run.slew_ns, run.load_pf, simulated, tabled});
          }
      }
      check.worst.push_back(worst);
    }

    // a forward step less half the model's curvature, so that one run a group
    // serves where the central difference would need two
    check.slopes.emplace_back();
    for (std::size_t a = 0; a < model.arcs.size(); ++a) {
      const ArcModel& arc = model.arcs[a];
      GroupSlopes slopes;
      double h = options.step_v;
      for (std::size_t t = 0; t < kTableNames.size(); ++t) {
        const TableModel& table = arc.tables.at(kTableNames[t]);
        std::vector<Eigen::MatrixXd> per_group(model.groups.size(),
                                               Eigen::MatrixXd(arc.index1.size(), arc.index2.size()));
        for (std::size_t i = 0; i < arc.index1.size(); ++i)
          for (std::size_t j = 0; j < arc.index2.size(); ++j) {
            RunSpec run = fresh_point(a, arc.index1[i], arc.index2[j]);
            run.mean_shift = means[c];
            double at_mean = lookup(known, planner.key(c, run)).at(t);
            for (std::size_t g = 0; g < model.groups.size(); ++g) {
              run.group = static_cast<int>(g);
              run.shift_v = h;
              double beyond = lookup(known, planner.key(c, run)).at(t);
              per_group[g](i, j) = forward_slope(at_mean, beyond, table.curvature[g](i, j), h);
            }
          }
        slopes[kTableNames[t]] = per_group;
      }
      check.slopes.back().push_back(slopes);
    }
  }
  return check;
}

}  // namespace opwear
