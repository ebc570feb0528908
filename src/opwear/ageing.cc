#include "opwear/ageing.h"

#include <algorithm>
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

double forward_slope(double at_point, double beyond, double curvature, double h) {
  if (!(h > 0)) throw std::invalid_argument("step must be positive");
  return (beyond - at_point) / h - 0.5 * curvature * h;
}

ShiftMoments shift_moments(const DefectFigures& figures) {
  double n = figures.occupied, eta = figures.eta_v;
  ShiftMoments moments;
  moments.m2 = figures.sigma_v * figures.sigma_v;
  moments.m3 = 6 * n * eta * eta * eta;
  moments.m4 = 24 * n * eta * eta * eta * eta + 3 * moments.m2 * moments.m2;
  return moments;
}

VarianceParts entry_variance(const EntryTerms& terms, const std::vector<GroupModel>& groups,
                             const std::vector<GroupShift>& shifts) {
  std::size_t count = groups.size();
  if (terms.slope.size() != count || terms.whole.size() != count || terms.finger.size() != count ||
      shifts.size() != count)
    throw std::invalid_argument("groups, shifts and sensitivities differ in count");
  std::vector<ShiftMoments> moments;
  for (const auto& shift : shifts) moments.push_back(shift_moments(shift.figures));

  VarianceParts parts;
  for (std::size_t g = 0; g < count; ++g) {
    double k = static_cast<double>(groups[g].devices.size());
    if (!(k >= 1)) throw std::invalid_argument("group " + groups[g].name + " has no fingers");
    const ShiftMoments& m = moments[g];
    double slope = terms.slope[g] / k;
    double own = terms.finger[g];
    parts.first += k * slope * slope * m.m2;
    parts.second += k * (slope * own * m.m3 + 0.25 * own * own * (m.m4 - m.m2 * m.m2));

    // pairs of fingers within the group
    if (k > 1) {
      double shared = (terms.whole[g] / k - own) / (k - 1);
      parts.second += 0.5 * k * (k - 1) * shared * shared * m.m2 * m.m2;
    }
  }

  // pairs of fingers across two groups of one stage
  for (const auto& [pair, mixed] : terms.cross) {
    if (pair.first >= count || pair.second >= count || pair.first == pair.second)
      throw std::invalid_argument("cross term names an unknown group");
    double kg = static_cast<double>(groups[pair.first].devices.size());
    double kh = static_cast<double>(groups[pair.second].devices.size());
    parts.second += mixed * mixed / (kg * kh) * moments[pair.first].m2 * moments[pair.second].m2;
  }
  return parts;
}

AgedTable age_table(const TableModel& table, const std::vector<double>& index1,
                    const std::vector<double>& index2, const std::vector<GroupModel>& groups,
                    const std::vector<GroupShift>& shifts, const std::vector<Eigen::MatrixXd>* slopes) {
  if (groups.size() != shifts.size() || table.slope.size() != groups.size() ||
      table.curvature.size() != groups.size() || table.finger_curvature.size() != groups.size())
    throw std::invalid_argument("groups, shifts and sensitivities differ in count");
  for (const auto& term : table.cross)
    if (term.first >= groups.size() || term.second >= groups.size())
      throw std::invalid_argument("cross term names an unknown group");
  if (slopes) {
    if (slopes->size() != groups.size()) throw std::invalid_argument("one simulated slope a group is needed");
    for (const auto& slope : *slopes)
      if (slope.rows() != Eigen::Index(index1.size()) || slope.cols() != Eigen::Index(index2.size()))
        throw std::invalid_argument("simulated slopes do not fit the table");
  }
  AgedTable aged{Table(index1, index2), Table(index1, index2)};
  EntryTerms terms;
  terms.slope.resize(groups.size());
  terms.whole.resize(groups.size());
  terms.finger.resize(groups.size());
  for (std::size_t i = 0; i < index1.size(); ++i)
    for (std::size_t j = 0; j < index2.size(); ++j) {
      double mean = table.fresh(i, j);
      for (std::size_t g = 0; g < groups.size(); ++g) {
        double mu = shifts[g].figures.mean_v;
        mean += table.slope[g](i, j) * mu + 0.5 * table.curvature[g](i, j) * mu * mu;
        terms.slope[g] = table.slope[g](i, j) + table.curvature[g](i, j) * mu;
        terms.whole[g] = table.curvature[g](i, j);
        terms.finger[g] = table.finger_curvature[g](i, j);
      }
      terms.cross.clear();
      for (const auto& term : table.cross) {
        double mixed = term.curvature(i, j);
        mean += mixed * shifts[term.first].figures.mean_v * shifts[term.second].figures.mean_v;
        terms.slope[term.first] += mixed * shifts[term.second].figures.mean_v;
        terms.slope[term.second] += mixed * shifts[term.first].figures.mean_v;
        terms.cross.push_back({{term.first, term.second}, mixed});
      }
      if (slopes)
        for (std::size_t g = 0; g < groups.size(); ++g) terms.slope[g] = (*slopes)[g](i, j);
      aged.mean.values(i, j) = mean;
      aged.sigma.values(i, j) = std::sqrt(std::max(0.0, entry_variance(terms, groups, shifts).total()));
    }
  return aged;
}

}  // namespace opwear
