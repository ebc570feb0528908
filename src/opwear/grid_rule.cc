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

GridLevel split_level(const GridLevel& level, const std::vector<double>& excess, std::size_t max_points) {
  if (excess.size() != level.tested.size()) throw std::invalid_argument("one excess a tested cell is needed");
  std::map<std::size_t, double> worst1, worst2;
  std::vector<GridCell> failing;
  for (std::size_t k = 0; k < excess.size(); ++k) {
    if (!(excess[k] >= 0)) throw std::invalid_argument("an excess must be a number, not negative");
    if (excess[k] <= 1) continue;
    const GridCell& cell = level.tested[k];
    if (cell.first + 1 >= level.index1.size() || cell.second + 1 >= level.index2.size())
      throw std::invalid_argument("a tested cell lies off the grid");
    worst1[cell.first] = std::max(worst1[cell.first], excess[k]);
    worst2[cell.second] = std::max(worst2[cell.second], excess[k]);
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

std::map<std::string, TableModel> terms_at(const ArcModel& arc, double slew_ns, double load_pf) {
  std::map<std::string, TableModel> out;
  for (const auto& name : kTableNames)
    out[name] = resample(arc.terms.at(name), arc.term_index1, arc.term_index2, {slew_ns}, {load_pf});
  return out;
}

TableModel counted_groups(const TableModel& table, const std::vector<bool>& counted) {
  if (counted.size() != table.slope.size() || counted.size() != table.curvature.size() ||
      counted.size() != table.finger_curvature.size())
    throw std::invalid_argument("one count flag a group is needed");
  TableModel out = table;
  for (std::size_t g = 0; g < counted.size(); ++g)
    if (!counted[g]) {
      out.slope[g].setZero();
      out.curvature[g].setZero();
      out.finger_curvature[g].setZero();
    }
  for (auto& term : out.cross)
    if (!counted.at(term.first) || !counted.at(term.second)) term.curvature.setZero();
  return out;
}

std::vector<double> point_sigma(const std::map<std::string, TableModel>& at_point,
                                const std::vector<GroupModel>& groups, const std::vector<GroupShift>& shifts) {
  std::vector<double> out;
  for (const auto& name : kTableNames) {
    const TableModel& table = at_point.at(name);
    if (table.fresh.rows() != 1 || table.fresh.cols() != 1) throw std::invalid_argument("terms of one point are needed");
    out.push_back(age_table(table, {0}, {0}, groups, shifts).sigma.values(0, 0));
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

double term_excess(const std::map<std::string, TableModel>& midpoint, const std::map<std::string, TableModel>& read,
                   const std::vector<GroupModel>& groups, const std::vector<std::vector<GroupShift>>& spreads,
                   const std::vector<bool>& counted, const std::vector<std::vector<double>>& largest) {
  if (largest.size() != spreads.size()) throw std::invalid_argument("one largest sigma a spread and table is needed");
  std::map<std::string, TableModel> at_mid, at_read;
  for (const auto& name : kTableNames) {
    at_mid[name] = counted_groups(midpoint.at(name), counted);
    at_read[name] = counted_groups(read.at(name), counted);
  }
  double excess = 0;
  for (std::size_t s = 0; s < spreads.size(); ++s) {
    std::vector<double> simulated = point_sigma(at_mid, groups, spreads[s]);
    std::vector<double> interpolated = point_sigma(at_read, groups, spreads[s]);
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
      found = known.emplace(std::make_pair(slew, load), point_sigma(terms_at(arc, slew, load), model.groups, shifts))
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
      double largest = sigma.values.maxCoeff();
      std::vector<double> excess;
      for (const GridCell& cell : level.tested) {
        double slew = geometric_mid(level.index1[cell.first], level.index1[cell.first + 1]);
        double load = geometric_mid(level.index2[cell.second], level.index2[cell.second + 1]);
        double computed = sigma_at(slew, load)[t];
        double read = sigma.interpolate(slew, load);
        excess.push_back(sigma_excess(computed, read, largest));
        if (tested)
          tested->push_back({{model.cell, arc_name, kTableNames[t], slew, load, computed, read}, excess.back(), depth});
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
