#include "opwear/grid_rule.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <stdexcept>
#include <utility>

#include "opwear/table.h"

namespace opwear {

double sigma_excess(double midpoint, double corners, double largest) {
  if (!std::isfinite(midpoint) || !std::isfinite(corners) || !std::isfinite(largest) || midpoint < 0 || corners < 0 ||
      largest < 0)
    throw std::invalid_argument("a sigma must be finite and not negative");
  double allowance = std::max(kSigmaRelative * std::max(midpoint, corners), kSigmaFloor * largest);
  if (allowance == 0) return 0;
  return std::fabs(midpoint - corners) / allowance;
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

GridLevel whole_grid(const std::vector<double>& index1, const std::vector<double>& index2) {
  if (index1.size() < 2 || index2.size() < 2) throw std::invalid_argument("a grid needs two points an axis");
  GridLevel level{index1, index2, {}};
  for (std::size_t i = 0; i + 1 < index1.size(); ++i)
    for (std::size_t j = 0; j + 1 < index2.size(); ++j) level.tested.push_back({i, j});
  return level;
}

namespace {

// the intervals to split on one axis, the worst first where room runs out
std::set<std::size_t> chosen(const std::map<std::size_t, double>& worst, std::size_t points, std::size_t max_points) {
  std::vector<std::pair<std::size_t, double>> order(worst.begin(), worst.end());
  std::stable_sort(order.begin(), order.end(), [](const auto& a, const auto& b) { return a.second > b.second; });
  std::size_t room = max_points > points ? max_points - points : 0;
  std::set<std::size_t> out;
  for (std::size_t k = 0; k < order.size() && k < room; ++k) out.insert(order[k].first);
  return out;
}

// an old interval's place on the split axis, and its halves
std::vector<std::size_t> halves(std::size_t interval, const std::set<std::size_t>& split) {
  std::size_t before = std::distance(split.begin(), split.lower_bound(interval));
  std::size_t at = interval + before;
  if (split.count(interval)) return {at, at + 1};
  return {at};
}

}  // namespace

GridLevel split_level(const GridLevel& level, const std::vector<CellExcess>& excess, std::size_t max_points) {
  if (excess.size() != level.tested.size()) throw std::invalid_argument("one excess a tested cell is needed");
  std::map<std::size_t, double> worst1, worst2;
  std::vector<GridCell> failing;
  for (std::size_t k = 0; k < excess.size(); ++k) {
    const CellExcess& cell_excess = excess[k];
    for (double value : {cell_excess.centre, cell_excess.slew_edges, cell_excess.load_edges})
      if (!(value >= 0)) throw std::invalid_argument("an excess must be a number, not negative");
    // failing edges name the axis to split; a centre alone past the rule splits both
    bool edges = cell_excess.slew_edges > 1 || cell_excess.load_edges > 1;
    double first = edges ? cell_excess.slew_edges : cell_excess.centre;
    double second = edges ? cell_excess.load_edges : cell_excess.centre;
    if (first <= 1 && second <= 1) continue;
    const GridCell& cell = level.tested[k];
    if (cell.first + 1 >= level.index1.size() || cell.second + 1 >= level.index2.size())
      throw std::invalid_argument("a tested cell lies off the grid");
    if (first > 1) worst1[cell.first] = std::max(worst1[cell.first], first);
    if (second > 1) worst2[cell.second] = std::max(worst2[cell.second], second);
    failing.push_back(cell);
  }
  std::set<std::size_t> split1 = chosen(worst1, level.index1.size(), max_points);
  std::set<std::size_t> split2 = chosen(worst2, level.index2.size(), max_points);

  GridLevel next{split_intervals(level.index1, split1), split_intervals(level.index2, split2), {}};
  std::set<GridCell> tested;
  for (const GridCell& cell : failing) {
    if (!split1.count(cell.first) && !split2.count(cell.second)) continue;
    for (std::size_t i : halves(cell.first, split1))
      for (std::size_t j : halves(cell.second, split2)) tested.insert({i, j});
  }
  next.tested.assign(tested.begin(), tested.end());
  return next;
}

GridLevel split_level(const GridLevel& level, const std::vector<double>& excess, std::size_t max_points) {
  std::vector<CellExcess> centres;
  for (double value : excess) centres.push_back({value, 0, 0});
  return split_level(level, centres, max_points);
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

PointTerms terms_at(const ArcModel& arc, double slew_ns, double load_pf) {
  PointTerms out;
  for (const auto& name : kTableNames) {
    out.rest[name] = resample(arc.terms.at(name), arc.term_index1, arc.term_index2, {slew_ns}, {load_pf});
    out.stressed[name] = resample(arc.stressed.at(name), arc.term_index1, arc.term_index2, {slew_ns}, {load_pf});
  }
  return out;
}

TableModel counted_groups(const TableModel& table, const std::vector<bool>& counted) {
  if (counted.size() != table.slope.size() || counted.size() != table.curvature.size() ||
      (!table.finger_curvature.empty() && counted.size() != table.finger_curvature.size()))
    throw std::invalid_argument("one count flag a group is needed");
  TableModel out = table;
  for (std::size_t g = 0; g < counted.size(); ++g)
    if (!counted[g]) {
      out.slope[g].setZero();
      out.curvature[g].setZero();
      if (!out.finger_curvature.empty()) out.finger_curvature[g].setZero();
    }
  for (auto& term : out.cross)
    if (!counted.at(term.first) || !counted.at(term.second)) term.curvature.setZero();
  return out;
}

WorkloadTerms workload_terms(const TableModel& rest, const TableModel& stressed, const std::vector<GroupModel>& groups,
                             const std::vector<GroupShift>& shifts, double mu_max_v) {
  std::size_t count = groups.size();
  if (rest.slope.size() != count || rest.curvature.size() != count || rest.finger_curvature.size() != count ||
      stressed.slope.size() != count || stressed.curvature.size() != count || shifts.size() != count)
    throw std::invalid_argument("groups, shifts and both levels of terms differ in count");
  if (!(mu_max_v > 0)) throw std::invalid_argument("mu_max must be positive");
  double lambda = 0;
  for (const auto& shift : shifts) lambda += shift.figures.mean_v;
  lambda /= static_cast<double>(count);
  double u = lambda / mu_max_v;

  WorkloadTerms out{rest, {}};
  std::vector<Eigen::MatrixXd> curvature;
  for (std::size_t g = 0; g < count; ++g) {
    Eigen::MatrixXd slope = (1 - u) * rest.slope[g] + u * stressed.slope[g];
    curvature.push_back((1 - u) * rest.curvature[g] + u * stressed.curvature[g]);
    out.slopes.push_back(slope + curvature[g] * (shifts[g].figures.mean_v - lambda));
    if (groups[g].devices.size() == 1) {
      out.table.curvature[g] = curvature[g];
      out.table.finger_curvature[g] = curvature[g];
    }
  }
  for (const auto& term : rest.cross) {
    out.slopes.at(term.first) += term.curvature * (shifts.at(term.second).figures.mean_v - lambda);
    out.slopes.at(term.second) += term.curvature * (shifts.at(term.first).figures.mean_v - lambda);
  }
  return out;
}

std::vector<double> point_sigma(const PointTerms& at_point, const std::vector<GroupModel>& groups,
                                const std::vector<GroupShift>& shifts, double mu_max_v) {
  std::vector<double> out;
  for (const auto& name : kTableNames) {
    const TableModel& rest = at_point.rest.at(name);
    if (rest.fresh.rows() != 1 || rest.fresh.cols() != 1) throw std::invalid_argument("terms of one point are needed");
    WorkloadTerms terms = workload_terms(rest, at_point.stressed.at(name), groups, shifts, mu_max_v);
    out.push_back(age_table(terms.table, {0}, {0}, groups, shifts, &terms.slopes).sigma.values(0, 0));
  }
  return out;
}

std::vector<std::vector<GroupShift>> reference_spreads(const std::vector<GroupModel>& groups, const Corner& corner,
                                                       double mu_max_v) {
  if (!(mu_max_v > 0) || !std::isfinite(mu_max_v)) throw std::invalid_argument("mu_max must be a positive number");
  std::vector<std::vector<GroupShift>> spreads(2);
  for (const auto& group : groups) {
    const DefectParameters& defects = corner.defects(group.pmos);
    double area = group.width_um * group.length_um;
    double eta = defects.eta0_v_um2 / area;
    if (!(eta > 0) || !std::isfinite(eta)) throw std::invalid_argument("group " + group.name + " has no defect impact");
    GroupShift rest;
    rest.figures.defects = defects.n_ot_per_um2 * area;
    rest.figures.eta_v = eta;
    rest.figures.sigma_v = defects.sigma0_v;
    spreads[0].push_back(rest);

    GroupShift stressed = rest;
    stressed.figures.occupied = mu_max_v / eta;
    stressed.figures.mean_v = mu_max_v;
    stressed.figures.sigma_v = std::sqrt(2 * stressed.figures.occupied * eta * eta + defects.sigma0_v * defects.sigma0_v);
    spreads[1].push_back(stressed);
  }
  return spreads;
}

double term_excess(const PointTerms& midpoint, const PointTerms& read, const std::vector<GroupModel>& groups,
                   const std::vector<std::vector<GroupShift>>& spreads, double mu_max_v,
                   const std::vector<bool>& counted, const std::vector<std::vector<double>>& largest) {
  if (largest.size() != spreads.size()) throw std::invalid_argument("one largest sigma a spread and table is needed");
  auto count = [&](const PointTerms& terms) {
    PointTerms out;
    for (const auto& name : kTableNames) {
      out.rest[name] = counted_groups(terms.rest.at(name), counted);
      out.stressed[name] = counted_groups(terms.stressed.at(name), counted);
    }
    return out;
  };
  PointTerms at_mid = count(midpoint), at_read = count(read);
  double excess = 0;
  for (std::size_t s = 0; s < spreads.size(); ++s) {
    std::vector<double> simulated = point_sigma(at_mid, groups, spreads[s], mu_max_v);
    std::vector<double> interpolated = point_sigma(at_read, groups, spreads[s], mu_max_v);
    if (largest[s].size() != kTableNames.size()) throw std::invalid_argument("one largest sigma a table is needed");
    for (std::size_t t = 0; t < kTableNames.size(); ++t)
      excess = std::max(excess, sigma_excess(simulated[t], interpolated[t], largest[s][t]));
  }
  return excess;
}

AgedTables corner_tables(const CellModel& model, const ArcModel& arc, const std::vector<GroupShift>& shifts,
                         std::vector<SigmaMidpoint>* tested) {
  AgedTables out{arc.index1, arc.index2, {}, {}};

  // mean on the mean grid, with the terms read there
  for (const auto& name : kTableNames) {
    TableModel table = resample(arc.terms.at(name), arc.term_index1, arc.term_index2, arc.index1, arc.index2);
    table.fresh = arc.fresh.at(name);
    out.mean[name] = age_table(table, arc.index1, arc.index2, model.groups, shifts).mean;
  }

  // sigma on grids of their own, computed with no simulation
  std::map<std::pair<double, double>, std::vector<double>> known;
  auto sigma_at = [&](double slew, double load) -> const std::vector<double>& {
    auto found = known.find({slew, load});
    if (found == known.end())
      found = known
                  .emplace(std::make_pair(slew, load),
                           point_sigma(terms_at(arc, slew, load), model.groups, shifts, model.mu_max_v))
                  .first;
    return found->second;
  };
  std::string arc_name = arc.description.related_pin + "->" + arc.description.pin;
  for (std::size_t t = 0; t < kTableNames.size(); ++t) {
    GridLevel level = whole_grid(arc.term_index1, arc.term_index2);
    auto table_of = [&](const GridLevel& grid) {
      Table sigma(grid.index1, grid.index2);
      for (std::size_t i = 0; i < grid.index1.size(); ++i)
        for (std::size_t j = 0; j < grid.index2.size(); ++j) sigma.values(i, j) = sigma_at(grid.index1[i], grid.index2[j])[t];
      return sigma;
    };
    for (int depth = 0; depth < kWrittenLevels && !level.tested.empty(); ++depth) {
      Table sigma = table_of(level);
      double largest = 0;
      auto judge = [&](double slew, double load, const char* place) {
        double computed = sigma_at(slew, load)[t];
        double read = sigma.interpolate(slew, load);
        double excess = sigma_excess(computed, read, largest);
        if (tested)
          tested->push_back({{model.cell, arc_name, kTableNames[t], slew, load, computed, read}, excess, depth, place});
        return excess;
      };
      std::vector<CellExcess> excess;
      for (const GridCell& cell : level.tested) {
        double low1 = level.index1[cell.first], high1 = level.index1[cell.first + 1];
        double low2 = level.index2[cell.second], high2 = level.index2[cell.second + 1];
        double slew = geometric_mid(low1, high1), load = geometric_mid(low2, high2);
        largest = sigma.values.block(cell.first, cell.second, 2, 2).maxCoeff();
        excess.push_back({judge(slew, load, "centre"),
                          std::max(judge(slew, low2, "slew edge"), judge(slew, high2, "slew edge")),
                          std::max(judge(low1, load, "load edge"), judge(high1, load, "load edge"))});
      }
      level = split_level(level, excess, std::numeric_limits<std::size_t>::max());
    }
    out.sigma[kTableNames[t]] = table_of(level);
  }
  return out;
}

void check_mu_max(const CellModel& model, const std::vector<GroupShift>& shifts) {
  if (shifts.size() != model.groups.size()) throw std::invalid_argument("one shift a group is needed");
  for (std::size_t g = 0; g < shifts.size(); ++g)
    if (!(shifts[g].figures.mean_v <= model.mu_max_v))
      throw std::runtime_error(model.cell + ": group " + model.groups[g].name + " has a mean shift of " +
                               std::to_string(shifts[g].figures.mean_v * 1e3) + " mV, past the " +
                               std::to_string(model.mu_max_v * 1e3) +
                               " mV up to which its sensitivity model was judged (mu_max)");
}

}  // namespace opwear
