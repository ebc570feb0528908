#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace opwear {

struct CornerError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// time constants in decades of seconds
struct TrapDistributions {
  double emission_relax_low = 1;
  double emission_relax_high = 10;
  double capture_relax_low = 9;
  double capture_relax_high = 15;
  double capture_stress_ratio = 0.1;
  double emission_stress_ratio = 100;
  double half_width = 1;
};

struct DefectParameters {
  double n_ot_per_um2 = 200;
  double eta0_v_um2 = 0.25e-3;
  double sigma0_v = 10e-3;
};

struct Corner {
  std::string name;
  std::string source_path;
  std::string kit_corner;
  std::vector<std::string> cells;
  double stress_time_s = 0;
  double stress_temperature_c = 25;
  std::map<std::string, std::map<std::string, double>> duty;
  DefectParameters nmos;
  DefectParameters pmos;
  TrapDistributions traps;
  std::vector<std::string> notes;

  bool aged() const { return stress_time_s > 0; }
  // apart from every kit library, which OpenSTA may read in the same session
  std::string library_name() const { return "opwear_sky130_fd_sc_hd__" + name; }
  std::string process_section() const;
  const DefectParameters& defects(bool pmos_device) const { return pmos_device ? pmos : nmos; }
};

Corner load_corner(const std::string& path);
Corner parse_corner(const std::string& text, const std::string& name);

// duty factor of every listed input pin, or CornerError naming the first missing
std::map<std::string, double> pin_duty(const Corner& corner, const std::string& cell,
                                       const std::vector<std::string>& input_pins);

std::string kit_root();
std::string kit_liberty_path(const std::string& kit_corner);
std::string kit_spice_path();
std::string kit_models_path();

}  // namespace opwear
