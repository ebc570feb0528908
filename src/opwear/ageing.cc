#include "opwear/ageing.h"

#include <cmath>
#include <stdexcept>

#include "opwear/occupancy.h"

namespace opwear {

std::vector<GroupShift> group_shifts(const CellModel& model, const Corner& corner) {
  std::map<std::string, double> duty = pin_duty(corner, model.cell, model.levels.inputs);
  std::map<std::string, double> low;
  if (corner.aged()) {
    low = net_low_probability(model.levels, duty);
    for (const auto& [pin, value] : duty) low[pin] = value;
  }

  std::map<double, double> occupancy;
  std::vector<GroupShift> shifts;
  for (const auto& group : model.groups) {
    GroupShift shift;
    if (corner.aged()) {
      auto found = low.find(group.gate);
      if (found == low.end())
        throw std::runtime_error(model.cell + ": no level for gate net " + group.gate + " of " + group.name);
      // NBTI stresses a pMOS with its gate low, PBTI an nMOS with its gate high
      shift.duty = group.pmos ? found->second : 1.0 - found->second;
      auto cached = occupancy.find(shift.duty);
      if (cached == occupancy.end())
        cached = occupancy.emplace(shift.duty, mean_occupancy(corner.traps, shift.duty, corner.stress_time_s)).first;
      shift.occupancy = cached->second;
    }
    shift.figures = defect_figures(corner.defects(group.pmos), group.width_um, group.length_um, shift.occupancy);
    shifts.push_back(shift);
  }
  return shifts;
}

AgedTable age_table(const TableModel& table, const std::vector<double>& index1,
                    const std::vector<double>& index2, const std::vector<GroupModel>& groups,
                    const std::vector<GroupShift>& shifts) {
  if (groups.size() != shifts.size() || table.slope.size() != groups.size() ||
      table.curvature.size() != groups.size())
    throw std::invalid_argument("groups, shifts and sensitivities differ in count");
  for (const auto& term : table.cross)
    if (term.first >= groups.size() || term.second >= groups.size())
      throw std::invalid_argument("cross term names an unknown group");
  AgedTable aged{Table(index1, index2), Table(index1, index2)};
  for (std::size_t i = 0; i < index1.size(); ++i)
    for (std::size_t j = 0; j < index2.size(); ++j) {
      double mean = table.fresh(i, j);
      std::vector<double> slope(groups.size());
      for (std::size_t g = 0; g < groups.size(); ++g) {
        double mu = shifts[g].figures.mean_v;
        mean += table.slope[g](i, j) * mu + 0.5 * table.curvature[g](i, j) * mu * mu;
        slope[g] = table.slope[g](i, j) + table.curvature[g](i, j) * mu;
      }
      for (const auto& term : table.cross) {
        double mixed = term.curvature(i, j);
        mean += mixed * shifts[term.first].figures.mean_v * shifts[term.second].figures.mean_v;
        slope[term.first] += mixed * shifts[term.second].figures.mean_v;
        slope[term.second] += mixed * shifts[term.first].figures.mean_v;
      }

      // each finger draws its own shift, so a group of k adds k (slope / k)^2 sigma^2
      double variance = 0;
      for (std::size_t g = 0; g < groups.size(); ++g) {
        double k = static_cast<double>(groups[g].devices.size());
        double finger = slope[g] / k;
        variance += k * finger * finger * shifts[g].figures.sigma_v * shifts[g].figures.sigma_v;
      }
      aged.mean.values(i, j) = mean;
      aged.sigma.values(i, j) = std::sqrt(variance);
    }
  return aged;
}

}  // namespace opwear
