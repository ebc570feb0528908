#include "opwear/characterise.h"

#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <stdexcept>

namespace opwear {

namespace fs = std::filesystem;

namespace {

nlohmann::json matrix_json(const Eigen::MatrixXd& matrix) {
  nlohmann::json rows = nlohmann::json::array();
  for (Eigen::Index i = 0; i < matrix.rows(); ++i) {
    nlohmann::json row = nlohmann::json::array();
    for (Eigen::Index j = 0; j < matrix.cols(); ++j) row.push_back(matrix(i, j));
    rows.push_back(row);
  }
  return rows;
}

Eigen::MatrixXd json_matrix(const nlohmann::json& rows, std::size_t n1, std::size_t n2) {
  if (!rows.is_array() || rows.size() != n1) throw std::runtime_error("model table has the wrong size");
  Eigen::MatrixXd matrix(n1, n2);
  for (std::size_t i = 0; i < n1; ++i) {
    if (!rows[i].is_array() || rows[i].size() != n2) throw std::runtime_error("model table has the wrong size");
    for (std::size_t j = 0; j < n2; ++j) matrix(i, j) = rows[i][j].get<double>();
  }
  return matrix;
}

nlohmann::json table_json(const TableModel& table) {
  nlohmann::json entry;
  entry["fresh"] = matrix_json(table.fresh);
  for (const auto& slope : table.slope) entry["slope"].push_back(matrix_json(slope));
  for (const auto& curvature : table.curvature) entry["curvature"].push_back(matrix_json(curvature));
  for (const auto& curvature : table.finger_curvature) entry["finger_curvature"].push_back(matrix_json(curvature));
  entry["cross"] = nlohmann::json::array();
  for (const auto& term : table.cross)
    entry["cross"].push_back({{"groups", {term.first, term.second}}, {"curvature", matrix_json(term.curvature)}});
  return entry;
}

TableModel json_table(const nlohmann::json& entry, const std::string& name, std::size_t groups, std::size_t n1,
                      std::size_t n2) {
  TableModel table;
  table.fresh = json_matrix(entry.at("fresh"), n1, n2);
  for (const auto& slope : entry.at("slope")) table.slope.push_back(json_matrix(slope, n1, n2));
  for (const auto& curvature : entry.at("curvature")) table.curvature.push_back(json_matrix(curvature, n1, n2));
  for (const auto& curvature : entry.at("finger_curvature"))
    table.finger_curvature.push_back(json_matrix(curvature, n1, n2));
  if (table.slope.size() != groups || table.curvature.size() != groups || table.finger_curvature.size() != groups)
    throw std::runtime_error("table " + name + " does not have one slope and curvature per group");
  for (const auto& term : entry.at("cross")) {
    CrossTerm cross;
    cross.first = term.at("groups").at(0).get<std::size_t>();
    cross.second = term.at("groups").at(1).get<std::size_t>();
    if (cross.first >= groups || cross.second >= groups || cross.first == cross.second)
      throw std::runtime_error("table " + name + " has a cross term of unknown groups");
    cross.curvature = json_matrix(term.at("curvature"), n1, n2);
    table.cross.push_back(cross);
  }
  return table;
}

}  // namespace

void save_model(const CellModel& model, const std::string& path) {
  nlohmann::json root;
  root["cell"] = model.cell;
  root["kit_corner"] = model.kit_corner;
  root["step_v"] = model.step_v;
  root["mu_max_v"] = model.mu_max_v;
  root["area"] = model.area;
  for (const auto& group : model.groups)
    root["groups"].push_back({{"name", group.name}, {"devices", group.devices}, {"pmos", group.pmos},
                              {"gate", group.gate}, {"width_um", group.width_um}, {"length_um", group.length_um}});
  root["levels"] = {{"inputs", model.levels.inputs}, {"nets", model.levels.nets}, {"high", model.levels.high}};
  for (const auto& [pin, value] : model.capacitance) root["capacitance"][pin] = {value.first, value.second};
  for (const auto& [pin, value] : model.max_transition) root["max_transition"][pin] = value;
  for (const auto& arc : model.arcs) {
    nlohmann::json item;
    item["pin"] = arc.description.pin;
    item["related_pin"] = arc.description.related_pin;
    item["timing_sense"] = arc.description.timing_sense;
    item["timing_type"] = arc.description.timing_type;
    item["side_levels"] = arc.side_levels;
    item["index_1"] = arc.index1;
    item["index_2"] = arc.index2;
    for (const auto& [name, fresh] : arc.fresh) item["fresh"][name] = matrix_json(fresh);
    item["term_index_1"] = arc.term_index1;
    item["term_index_2"] = arc.term_index2;
    for (const auto& [name, table] : arc.terms) item["terms"][name] = table_json(table);
    for (const auto& [name, table] : arc.stressed) {
      nlohmann::json& entry = item["stressed_terms"][name];
      entry["fresh"] = matrix_json(table.fresh);
      for (const auto& slope : table.slope) entry["slope"].push_back(matrix_json(slope));
      for (const auto& curvature : table.curvature) entry["curvature"].push_back(matrix_json(curvature));
    }
    for (const auto& miss : arc.misses)
      item["misses"].push_back({{"table", miss.table}, {"slew_ns", miss.slew_ns}, {"load_pf", miss.load_pf},
                                {"simulated_ns", miss.simulated_ns}, {"interpolated_ns", miss.interpolated_ns}});
    root["arcs"].push_back(item);
  }
  fs::path file(path);
  fs::create_directories(file.parent_path());
  std::ofstream out(path);
  out << root.dump(1) << '\n';
  if (!out) throw std::runtime_error("cannot write " + path);
}

CellModel load_model(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("sensitivity model missing: " + path);
  CellModel model;
  try {
    nlohmann::json root = nlohmann::json::parse(in);
    model.cell = root.at("cell").get<std::string>();
    model.kit_corner = root.at("kit_corner").get<std::string>();
    model.step_v = root.at("step_v").get<double>();
    model.mu_max_v = root.at("mu_max_v").get<double>();
    if (!(model.mu_max_v > 0)) throw std::runtime_error("sensitivity model " + path + " has no positive mu_max_v");
    model.area = root.at("area").get<double>();
    for (const auto& group : root.at("groups")) {
      GroupModel item;
      item.name = group.at("name").get<std::string>();
      item.devices = group.at("devices").get<std::vector<std::string>>();
      item.pmos = group.at("pmos").get<bool>();
      item.gate = group.at("gate").get<std::string>();
      item.width_um = group.at("width_um").get<double>();
      item.length_um = group.at("length_um").get<double>();
      model.groups.push_back(item);
    }
    model.levels.inputs = root.at("levels").at("inputs").get<std::vector<std::string>>();
    model.levels.nets = root.at("levels").at("nets").get<std::vector<std::string>>();
    model.levels.high = root.at("levels").at("high").get<std::vector<std::vector<bool>>>();
    for (const auto& [pin, value] : root.at("capacitance").items())
      model.capacitance[pin] = {value.at(0).get<double>(), value.at(1).get<double>()};
    for (const auto& [pin, value] : root.at("max_transition").items()) model.max_transition[pin] = value.get<double>();
    for (const auto& item : root.at("arcs")) {
      ArcModel arc;
      arc.description.pin = item.at("pin").get<std::string>();
      arc.description.related_pin = item.at("related_pin").get<std::string>();
      arc.description.timing_sense = item.at("timing_sense").get<std::string>();
      arc.description.timing_type = item.at("timing_type").get<std::string>();
      arc.side_levels = item.at("side_levels").get<std::map<std::string, bool>>();
      arc.index1 = item.at("index_1").get<std::vector<double>>();
      arc.index2 = item.at("index_2").get<std::vector<double>>();
      arc.term_index1 = item.at("term_index_1").get<std::vector<double>>();
      arc.term_index2 = item.at("term_index_2").get<std::vector<double>>();
      for (const auto& name : kTableNames) {
        arc.fresh[name] = json_matrix(item.at("fresh").at(name), arc.index1.size(), arc.index2.size());
        arc.terms[name] = json_table(item.at("terms").at(name), name, model.groups.size(), arc.term_index1.size(),
                                     arc.term_index2.size());
        const nlohmann::json& entry = item.at("stressed_terms").at(name);
        TableModel& stressed = arc.stressed[name];
        stressed.fresh = json_matrix(entry.at("fresh"), arc.term_index1.size(), arc.term_index2.size());
        for (const auto& slope : entry.at("slope"))
          stressed.slope.push_back(json_matrix(slope, arc.term_index1.size(), arc.term_index2.size()));
        for (const auto& curvature : entry.at("curvature"))
          stressed.curvature.push_back(json_matrix(curvature, arc.term_index1.size(), arc.term_index2.size()));
        if (stressed.slope.size() != model.groups.size() || stressed.curvature.size() != model.groups.size())
          throw std::runtime_error("stressed table " + name + " does not have one slope and curvature per group");
      }
      if (item.contains("misses"))
        for (const auto& miss : item.at("misses"))
          arc.misses.push_back({miss.at("table").get<std::string>(), miss.at("slew_ns").get<double>(),
                                miss.at("load_pf").get<double>(), miss.at("simulated_ns").get<double>(),
                                miss.at("interpolated_ns").get<double>()});
      model.arcs.push_back(arc);
    }
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error("garbled sensitivity model " + path + ": " + error.what());
  }
  return model;
}

}  // namespace opwear
