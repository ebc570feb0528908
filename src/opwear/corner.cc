#include "opwear/corner.h"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <initializer_list>
#include <set>
#include <sstream>
#include <string_view>
#include <utility>

#include <toml++/toml.hpp>

namespace opwear {

namespace {

constexpr double model_temperature_low_c = -40;
constexpr double model_temperature_high_c = 125;

std::string join(const std::string& path, std::string_view key) {
  return path.empty() ? std::string(key) : path + "." + std::string(key);
}

std::string format_number(double value) {
  std::ostringstream text;
  text << value;
  return text.str();
}

class Reader {
 public:
  explicit Reader(std::string source) : source_(std::move(source)) {}

  [[noreturn]] void fail(const std::string& key, const std::string& message) const {
    throw CornerError(source_ + ": " + key + ": " + message);
  }

  void allow_only(const toml::table& table, const std::string& path,
                  std::initializer_list<std::string_view> allowed) const {
    for (auto&& [key, node] : table) {
      bool known = false;
      for (std::string_view name : allowed) known = known || key.str() == name;
      if (!known) fail(join(path, key.str()), "unknown key");
    }
  }

  const toml::node& require(const toml::table& table, const std::string& path,
                            std::string_view key) const {
    const toml::node* node = table.get(key);
    if (!node) fail(join(path, key), "missing required key");
    return *node;
  }

  const toml::table& require_table(const toml::table& table, const std::string& path,
                                   std::string_view key) const {
    return as_table(require(table, path, key), join(path, key));
  }

  const toml::table& as_table(const toml::node& node, const std::string& key) const {
    const toml::table* table = node.as_table();
    if (!table) fail(key, "must be a table");
    return *table;
  }

  double as_number(const toml::node& node, const std::string& key) const {
    if (!node.is_integer() && !node.is_floating_point()) fail(key, "must be a number");
    double value = *node.value<double>();
    if (!std::isfinite(value)) fail(key, "must be a finite number");
    return value;
  }

  double require_number(const toml::table& table, const std::string& path,
                        std::string_view key) const {
    return as_number(require(table, path, key), join(path, key));
  }

  std::string require_string(const toml::table& table, const std::string& path,
                             std::string_view key) const {
    const toml::node& node = require(table, path, key);
    if (!node.is_string()) fail(join(path, key), "must be a string");
    return *node.value<std::string>();
  }

  std::pair<double, double> require_range(const toml::table& table, const std::string& path,
                                          std::string_view key) const {
    std::string name = join(path, key);
    const toml::array* array = require(table, path, key).as_array();
    if (!array || array->size() != 2) fail(name, "must be an array of two numbers [low, high]");
    double low = as_number(*array->get(0), name);
    double high = as_number(*array->get(1), name);
    if (low >= high) {
      fail(name, "low end " + format_number(low) + " must be below high end " +
                     format_number(high));
    }
    return {low, high};
  }

 private:
  std::string source_;
};

DefectParameters read_defects(const Reader& reader, const toml::table& table,
                              const std::string& path) {
  reader.allow_only(table, path, {"n_ot_per_um2", "eta0_mv_um2", "sigma0_mv"});

  DefectParameters defects;
  defects.n_ot_per_um2 = reader.require_number(table, path, "n_ot_per_um2");
  if (defects.n_ot_per_um2 <= 0) {
    reader.fail(join(path, "n_ot_per_um2"),
                "must be positive, got " + format_number(defects.n_ot_per_um2));
  }

  double eta0_mv_um2 = reader.require_number(table, path, "eta0_mv_um2");
  if (eta0_mv_um2 <= 0) {
    reader.fail(join(path, "eta0_mv_um2"), "must be positive, got " + format_number(eta0_mv_um2));
  }
  defects.eta0_v_um2 = eta0_mv_um2 * 1e-3;

  double sigma0_mv = reader.require_number(table, path, "sigma0_mv");
  if (sigma0_mv < 0) {
    reader.fail(join(path, "sigma0_mv"), "must not be negative, got " + format_number(sigma0_mv));
  }
  defects.sigma0_v = sigma0_mv * 1e-3;
  return defects;
}

TrapDistributions read_traps(const Reader& reader, const toml::table& table) {
  const std::string path = "traps";
  reader.allow_only(table, path,
                    {"emission_relax_decades", "capture_relax_decades", "capture_stress_ratio",
                     "emission_stress_ratio", "half_width_decades"});

  TrapDistributions traps;
  std::tie(traps.emission_relax_low, traps.emission_relax_high) =
      reader.require_range(table, path, "emission_relax_decades");
  std::tie(traps.capture_relax_low, traps.capture_relax_high) =
      reader.require_range(table, path, "capture_relax_decades");

  traps.capture_stress_ratio = reader.require_number(table, path, "capture_stress_ratio");
  if (traps.capture_stress_ratio <= 0) {
    reader.fail(join(path, "capture_stress_ratio"), "must be positive");
  }
  traps.emission_stress_ratio = reader.require_number(table, path, "emission_stress_ratio");
  if (traps.emission_stress_ratio <= 0) {
    reader.fail(join(path, "emission_stress_ratio"), "must be positive");
  }
  traps.half_width = reader.require_number(table, path, "half_width_decades");
  if (traps.half_width < 0) reader.fail(join(path, "half_width_decades"), "must not be negative");
  return traps;
}

void read_stress(const Reader& reader, const toml::table& table, Corner& corner) {
  const std::string path = "stress";
  reader.allow_only(table, path, {"time_s", "temperature_c", "duty"});

  corner.stress_time_s = reader.require_number(table, path, "time_s");
  if (corner.stress_time_s < 0) {
    reader.fail(join(path, "time_s"),
                "must not be negative, got " + format_number(corner.stress_time_s));
  }

  corner.stress_temperature_c = reader.require_number(table, path, "temperature_c");
  if (corner.stress_temperature_c < model_temperature_low_c ||
      corner.stress_temperature_c > model_temperature_high_c) {
    corner.notes.push_back("stress temperature " + format_number(corner.stress_temperature_c) +
                           " C is outside the model's range of -40 to 125 C, so results at "
                           "this temperature are model extrapolation");
  }

  const toml::node* duty_node = table.get("duty");
  if (!duty_node) return;
  const std::string duty_path = join(path, "duty");
  const toml::table& duty = reader.as_table(*duty_node, duty_path);
  std::set<std::string> cells(corner.cells.begin(), corner.cells.end());

  for (auto&& [cell_key, cell_node] : duty) {
    std::string cell(cell_key.str());
    std::string cell_path = join(duty_path, cell);
    if (!cells.count(cell)) reader.fail(cell_path, "cell is not listed in cells");
    const toml::table& pins = reader.as_table(cell_node, cell_path);

    for (auto&& [pin_key, pin_node] : pins) {
      std::string pin(pin_key.str());
      std::string pin_path = join(cell_path, pin);
      double value = reader.as_number(pin_node, pin_path);
      if (value < 0 || value > 1) {
        reader.fail(pin_path, "duty factor " + format_number(value) + " is outside [0, 1]");
      }
      corner.duty[cell][pin] = value;
    }
  }
}

Corner parse(const std::string& text, const std::string& name, const std::string& source) {
  Reader reader(source);

  toml::table root;
  try {
    root = toml::parse(text, source);
  } catch (const toml::parse_error& error) {
    const auto& begin = error.source().begin;
    throw CornerError(source + ":" + std::to_string(begin.line) + ":" +
                      std::to_string(begin.column) + ": malformed TOML: " +
                      std::string(error.description()));
  }
  reader.allow_only(root, "", {"kit_corner", "cells", "stress", "defects", "traps"});

  Corner corner;
  corner.name = name;

  // kit corner
  corner.kit_corner = reader.require_string(root, "", "kit_corner");
  std::string kit_liberty = kit_liberty_path(corner.kit_corner);
  if (corner.kit_corner.empty() || corner.kit_corner.find('/') != std::string::npos ||
      !std::filesystem::is_regular_file(kit_liberty)) {
    reader.fail("kit_corner", "unknown kit corner '" + corner.kit_corner +
                                  "' (no kit Liberty file " + kit_liberty + ")");
  }

  // cells
  const toml::array* cells = reader.require(root, "", "cells").as_array();
  if (!cells || cells->empty()) reader.fail("cells", "must be a non-empty array of cell names");
  for (const toml::node& node : *cells) {
    if (!node.is_string()) reader.fail("cells", "every entry must be a string");
    std::string cell = *node.value<std::string>();
    for (const std::string& seen : corner.cells) {
      if (seen == cell) reader.fail("cells", "cell " + cell + " is listed twice");
    }
    corner.cells.push_back(cell);
  }

  // stress and workload
  if (const toml::node* stress = root.get("stress")) {
    read_stress(reader, reader.as_table(*stress, "stress"), corner);
  }

  // defects per polarity
  const toml::table& defects = reader.require_table(root, "", "defects");
  reader.allow_only(defects, "defects", {"nmos", "pmos"});
  corner.nmos =
      read_defects(reader, reader.require_table(defects, "defects", "nmos"), "defects.nmos");
  corner.pmos =
      read_defects(reader, reader.require_table(defects, "defects", "pmos"), "defects.pmos");

  // trap time constants
  corner.traps = read_traps(reader, reader.require_table(root, "", "traps"));
  return corner;
}

}  // namespace

std::string Corner::process_section() const { return kit_corner.substr(0, kit_corner.find('_')); }

Corner load_corner(const std::string& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw CornerError(path + ": cannot open corner file");
  std::ostringstream text;
  text << file.rdbuf();
  if (file.bad()) throw CornerError(path + ": cannot read corner file");

  Corner corner = parse(text.str(), std::filesystem::path(path).stem().string(), path);
  corner.source_path = path;
  return corner;
}

Corner parse_corner(const std::string& text, const std::string& name) {
  return parse(text, name, "corner " + name);
}

std::map<std::string, double> pin_duty(const Corner& corner, const std::string& cell,
                                       const std::vector<std::string>& input_pins) {
  std::map<std::string, double> result;
  if (!corner.aged()) return result;

  std::string source = corner.source_path.empty() ? "corner " + corner.name : corner.source_path;
  auto cell_duty = corner.duty.find(cell);
  for (const std::string& pin : input_pins) {
    if (cell_duty == corner.duty.end() || !cell_duty->second.count(pin)) {
      throw CornerError(source + ": stress.duty." + cell + "." + pin +
                        ": no duty factor for pin " + pin + " of cell " + cell);
    }
    result[pin] = cell_duty->second.at(pin);
  }
  return result;
}

std::string kit_root() {
  const char* pdk_root = std::getenv("PDK_ROOT");
  if (pdk_root && *pdk_root) return std::string(pdk_root) + "/sky130A";
  return "/opt/pdk/sky130A";
}

std::string kit_liberty_path(const std::string& kit_corner) {
  return kit_root() + "/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + kit_corner + ".lib";
}

std::string kit_spice_path() {
  return kit_root() + "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}

std::string kit_models_path() { return kit_root() + "/libs.tech/combined/sky130.lib.spice"; }

}  // namespace opwear
