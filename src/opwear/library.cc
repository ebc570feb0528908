#include "opwear/library.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "opwear/ageing.h"
#include "opwear/cells.h"
#include "opwear/liberty_writer.h"
#include "opwear/netlist.h"
#include "opwear/refine.h"

namespace opwear {

namespace fs = std::filesystem;

namespace {

std::string format(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

void write_file(const std::string& path, const std::string& text) {
  fs::create_directories(fs::path(path).parent_path());
  std::ofstream out(path);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path);
}

}  // namespace

std::vector<SigmaMiss> sigma_misses_of(const std::string& pending_text, const std::string& corner) {
  std::vector<SigmaMiss> misses;
  std::istringstream lines(pending_text);
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string key;
    if (!(words >> key) || key[0] == '#' || key.rfind("sigma:", 0) != 0) continue;
    std::vector<std::string> fields;
    std::istringstream parts(key);
    for (std::string field; std::getline(parts, field, ':');) fields.push_back(field);
    std::string reason;
    std::getline(words >> std::ws, reason);
    if (fields.size() != 4 || fields[1].empty() || fields[2].empty() || fields[3].empty() || reason.empty())
      throw std::runtime_error("garbled sigma row, not sigma:CORNER:CELL:RELATED_PIN with a reason: " + line);
    if (fields[1] == corner) misses.push_back({fields[2], fields[3], reason});
  }
  return misses;
}

std::vector<CellModel> load_models(const std::string& model_dir, const Corner& corner) {
  std::vector<CellModel> models;
  for (const auto& cell : corner.cells) {
    CellModel model = load_model((fs::path(model_dir) / (cell + ".json")).string());
    if (model.cell != cell) throw std::runtime_error("model for " + cell + " names " + model.cell);
    if (model.kit_corner != corner.kit_corner)
      throw std::runtime_error("model for " + cell + " is of kit corner " + model.kit_corner + ", the corner asks for " +
                               corner.kit_corner);
    models.push_back(model);
  }
  return models;
}

std::vector<std::vector<GroupShift>> write_shifts(const std::vector<CellModel>& models, const Corner& corner,
                                                  const std::string& build_dir, LibraryOutputs& outputs) {
  std::vector<std::vector<GroupShift>> all_shifts;
  for (const auto& model : models) {
    Subckt subckt = read_subckt(kit_spice_path(), model.cell);
    const std::vector<GroupShift>& shifts = all_shifts.emplace_back(group_shifts(model, corner));

    // netlist and shift table
    std::map<std::string, double> mean_shift;
    std::string table = "device,polarity,w_um,l_um,duty,occupancy,n_c,eta_mv,mu_mv,sigma_mv\n";
    for (std::size_t g = 0; g < model.groups.size(); ++g)
      for (const auto& device : model.groups[g].devices) {
        const auto& figures = shifts[g].figures;
        mean_shift[device] = figures.mean_v;
        table += device + "," + (model.groups[g].pmos ? "pmos" : "nmos") + "," + format(model.groups[g].width_um) +
                 "," + format(model.groups[g].length_um) + "," + format(shifts[g].duty) + "," +
                 format(shifts[g].occupancy) + "," + format(figures.occupied) + "," + format(figures.eta_v * 1e3) +
                 "," + format(figures.mean_v * 1e3) + "," + format(figures.sigma_v * 1e3) + "\n";
      }
    std::string netlist = build_dir + "/netlists/" + corner.name + "/" + model.cell + ".sp";
    write_file(netlist, corner.aged() ? shifted_text(subckt, mean_shift) : plain_text(subckt));
    outputs.netlists.push_back(netlist);
    if (corner.aged()) {
      std::string shifts_path = build_dir + "/models/" + corner.name + "/" + model.cell + ".shifts.csv";
      write_file(shifts_path, table);
      outputs.shift_tables.push_back(shifts_path);
    }
  }
  return all_shifts;
}

LibraryOutputs write_corner(const std::vector<CellModel>& models, const Corner& corner,
                            const std::string& build_dir, const std::string& cells_dir,
                            const std::string& command, const std::vector<SigmaMiss>& sigma_misses) {
  LibraryOutputs outputs;
  LibertyGroup kit_library = read_liberty(kit_liberty_path(corner.kit_corner));
  std::vector<std::vector<GroupShift>> all_shifts = write_shifts(models, corner, build_dir, outputs);
  std::vector<CellOut> cells;

  for (std::size_t m = 0; m < models.size(); ++m) {
    const CellModel& model = models[m];
    const std::vector<GroupShift>& shifts = all_shifts[m];
    CellDescription description = load_cell((fs::path(cells_dir) / (model.cell + ".toml")).string());

    // cell
    CellOut cell;
    cell.name = model.cell;
    cell.area = model.area;
    cell.pg_pins = description.pg_pins;
    cell.attributes = description.attributes;
    for (const auto& pin : description.pins) {
      PinOut out;
      out.description = pin;
      if (pin.direction == "input") {
        auto cap = model.capacitance.at(pin.name);
        out.rise_capacitance = cap.first;
        out.fall_capacitance = cap.second;
        out.max_transition = model.max_transition.at(pin.name);
      }
      for (const auto& arc : model.arcs) {
        if (arc.description.pin != pin.name) continue;
        // a midpoint past the specification's bound leaves the arc out
        if (auto miss = worst_miss(arc.misses)) {
          double error = std::fabs(miss->interpolated_ns - miss->simulated_ns);
          outputs.left_out.push_back(model.cell + " " + arc.description.related_pin + "->" + arc.description.pin + " " +
                                     miss->table + " misses by " + format(error * 1e3) + " ps (" +
                                     format(100 * error / std::fabs(miss->simulated_ns)) + "%) at slew " +
                                     format(miss->slew_ns) + " ns load " + format(miss->load_pf) + " pF");
          continue;
        }
        auto listed = std::find_if(sigma_misses.begin(), sigma_misses.end(), [&](const SigmaMiss& miss) {
          return miss.cell == model.cell && miss.related_pin == arc.description.related_pin;
        });
        if (listed != sigma_misses.end()) {
          outputs.left_out.push_back(model.cell + " " + arc.description.related_pin + "->" + arc.description.pin + " " +
                                     listed->reason);
          continue;
        }
        TimingOut timing;
        timing.related_pin = arc.description.related_pin;
        timing.timing_sense = arc.description.timing_sense;
        timing.timing_type = arc.description.timing_type;
        for (const auto& name : kTableNames) {
          const std::vector<Eigen::MatrixXd>* slopes = nullptr;
          if (!arc.aged_slope.empty()) slopes = &arc.aged_slope.at(name);
          AgedTable aged = age_table(arc.tables.at(name), arc.index1, arc.index2, model.groups, shifts, slopes);
          timing.tables[name] = {aged.mean, aged.sigma};
        }
        out.max_capacitance = std::max(out.max_capacitance, arc.index2.back());
        out.timing.push_back(timing);
      }
      cell.pins.push_back(out);
    }
    cells.push_back(cell);
  }

  std::vector<std::string> comment = {
      "Generated by " + command + "; do not edit.",
      corner.aged() ? "Threshold shifts after " + format(corner.stress_time_s) + " s of BTI stress at " +
                          format(corner.stress_temperature_c) + " C, by the charge-trapping method."
                    : "Fresh corner; ocv_sigma tables hold the sigma0 mismatch term alone.",
      "N_ot and eta0 are stated assumptions, not sky130 data.",
      "A stacked device is taken as stressed whenever its gate is at the stressing level."};
  for (const auto& note : corner.notes) comment.push_back(note);
  for (const auto& miss : outputs.left_out) comment.push_back("Left out: " + miss);

  outputs.liberty = build_dir + "/lib/" + corner.library_name() + ".lib";
  write_liberty(outputs.liberty, kit_library, corner.library_name(), comment, cells);
  return outputs;
}

}  // namespace opwear
