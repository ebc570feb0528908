#include "opwear/library.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>

#include "opwear/ageing.h"
#include "opwear/cells.h"
#include "opwear/grid_rule.h"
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

using Attributes = std::vector<std::pair<std::string, std::string>>;

// structural attributes that no simulation gives, taken as the kit cell has them
const std::set<std::string> kCellStructure = {"cell_footprint", "always_on", "is_isolation_cell", "dont_touch",
                                              "dont_use", "driver_waveform_rise", "driver_waveform_fall"};
const std::set<std::string> kPgPinStructure = {"related_bias_pin", "physical_connection"};
const std::set<std::string> kPinStructure = {"clock", "isolation_cell_data_pin", "isolation_cell_enable_pin",
                                             "power_down_function"};

void carry(const LibertyGroup& kit, const std::set<std::string>& names, Attributes& into, const std::string& where) {
  for (const LibertyAttribute& attribute : kit.attributes) {
    if (attribute.complex || !names.count(attribute.name)) continue;
    auto given = std::find_if(into.begin(), into.end(), [&](const auto& item) { return item.first == attribute.name; });
    if (given == into.end())
      into.emplace_back(attribute.name, attribute.value);
    else if (given->second != attribute.value)
      throw std::runtime_error(where + " has " + attribute.name + " " + given->second + " in its description and " +
                               attribute.value + " in the kit");
  }
}

void carry_structure(const LibertyGroup& kit_library, CellOut& cell) {
  const LibertyGroup* kit_cell = kit_library.group("cell", cell.name);
  if (!kit_cell) throw std::runtime_error(cell.name + " is not in the kit library");
  carry(*kit_cell, kCellStructure, cell.attributes, cell.name);

  for (const auto& [name, type] : cell.pg_pins) {
    const LibertyGroup* kit_pin = kit_cell->group("pg_pin", name);
    const LibertyAttribute* kit_type = kit_pin ? kit_pin->attribute("pg_type") : nullptr;
    if (!kit_type || kit_type->value != type)
      throw std::runtime_error(cell.name + " pg_pin " + name + " is " + type + " in its description and " +
                               (kit_type ? kit_type->value : std::string("missing")) + " in the kit");
    carry(*kit_pin, kPgPinStructure, cell.pg_pin_attributes[name], cell.name + " pg_pin " + name);
  }

  for (PinOut& pin : cell.pins) {
    const LibertyGroup* kit_pin = kit_cell->group("pin", pin.description.name);
    if (!kit_pin) throw std::runtime_error(cell.name + " pin " + pin.description.name + " is not in the kit cell");
    carry(*kit_pin, kPinStructure, pin.description.attributes, cell.name + " pin " + pin.description.name);
  }
}

std::string pin_duties(const Corner& corner, const std::string& cell) {
  std::string text;
  auto found = corner.duty.find(cell);
  if (found == corner.duty.end()) return " none given";
  for (const auto& [pin, duty] : found->second) text += " " + pin + " " + format(duty);
  return text;
}

std::string defects(const DefectParameters& parameters) {
  return "N_ot " + format(parameters.n_ot_per_um2) + " /um2, eta0 " + format(parameters.eta0_v_um2 * 1e3) +
         " mV um2, sigma0 " + format(parameters.sigma0_v * 1e3) + " mV";
}

}  // namespace

std::vector<std::string> header_comment(const Corner& corner, const std::string& command) {
  const TrapDistributions& traps = corner.traps;
  std::vector<std::string> lines = {"Written by " + command + "; do not edit.", "Kit corner " + corner.kit_corner + "."};
  if (corner.aged()) {
    lines.push_back("BTI stress of " + format(corner.stress_time_s) + " s (" +
                    format(corner.stress_time_s / 31557600.0) + " years of 365.25 days) at " +
                    format(corner.stress_temperature_c) + " C, by the charge-trapping method.");
    for (const auto& cell : corner.cells)
      lines.push_back("Duty factors (share of the stress time held low) of " + cell + ":" + pin_duties(corner, cell));
    lines.push_back("Internal duty factors follow from these through each cell's logic, as the shift tables list.");
  } else {
    lines.push_back("Fresh corner, with no BTI stress; the ocv_sigma tables hold the sigma0 term alone.");
  }
  lines.push_back("nmos: " + defects(corner.nmos) + "; pmos: " + defects(corner.pmos) + ".");
  lines.push_back("N_ot, eta0 and sigma0 are stated assumptions, not sky130 data.");
  lines.push_back("Trap time constants in decades of seconds: log10 tau_e,relax uniform on [" +
                  format(traps.emission_relax_low) + ", " + format(traps.emission_relax_high) +
                  "], log10 tau_c,relax uniform on [" + format(traps.capture_relax_low) + ", " +
                  format(traps.capture_relax_high) + "], log10 tau_c,stress = log10 tau_e,relax + log10 " +
                  format(traps.capture_stress_ratio) + " + u, log10 tau_e,stress = log10 tau_e,relax + log10 " +
                  format(traps.emission_stress_ratio) + " + v, u and v independent and uniform on [-" +
                  format(traps.half_width) + ", " + format(traps.half_width) + "].");
  if (corner.aged())
    lines.push_back("A stacked device is taken as stressed whenever its gate is at the stressing level.");
  for (const auto& note : corner.notes) lines.push_back(note);
  return lines;
}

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
  std::vector<std::string> cells_left_out;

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
        std::optional<AgedTables> fresh_tables;
        timing.related_pin = arc.description.related_pin;
        timing.timing_sense = arc.description.timing_sense;
        timing.timing_type = arc.description.timing_type;
        for (const auto& name : kTableNames)
          if (arc.aged) {
            timing.tables[name] = {arc.aged->mean.at(name), arc.aged->sigma.at(name)};
          } else {
            if (!fresh_tables) fresh_tables = corner_tables(model, arc, shifts);
            timing.tables[name] = {fresh_tables->mean.at(name), fresh_tables->sigma.at(name)};
          }
        out.max_capacitance = std::max(out.max_capacitance, arc.index2.back());
        out.max_transition = std::max(out.max_transition, arc.index1.back());
        out.timing.push_back(timing);
      }
      cell.pins.push_back(out);
    }
    carry_structure(kit_library, cell);

    // A cell that lacks one of its arcs leaves that arc untimed in a design
    // that reads the kit's library first, and OpenSTA only warns, so a cell
    // with any arc left out goes out whole and the kit's model stands in.
    std::size_t timed = 0;
    for (const auto& pin : cell.pins) timed += pin.timing.size();
    if (timed == model.arcs.size()) {
      cells.push_back(cell);
      continue;
    }
    cells_left_out.push_back(model.cell);
    for (const auto& pin : cell.pins)
      for (const auto& timing : pin.timing)
        outputs.left_out.push_back(model.cell + " " + timing.related_pin + "->" + pin.description.name +
                                   " left out with its cell, whose other arcs are left out");
  }

  std::vector<std::string> comment = header_comment(corner, command);
  for (const auto& miss : outputs.left_out) comment.push_back("Left out: " + miss);
  for (const auto& name : cells_left_out) comment.push_back("Left out: cell " + name + ", as an arc of it is.");

  outputs.liberty = build_dir + "/lib/" + corner.library_name() + ".lib";
  write_liberty(outputs.liberty, kit_library, corner.library_name(), comment, cells);
  return outputs;
}

}  // namespace opwear
