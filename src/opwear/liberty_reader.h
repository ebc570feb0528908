#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace opwear {

struct LibertyError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// name : value;  or  name(arg, arg, ...);
struct LibertyAttribute {
  std::string name;
  bool complex = false;
  std::string value;              // simple attribute, quotes removed
  bool quoted = false;            // the simple value was a quoted string
  std::vector<std::string> args;  // complex attribute, quotes removed
  std::vector<bool> args_quoted;
};

struct LibertyGroup {
  std::string type;                // library, cell, pin, timing, cell_rise, ...
  std::vector<std::string> names;  // the group's arguments, quotes removed
  std::vector<LibertyAttribute> attributes;
  std::vector<LibertyGroup> groups;

  const LibertyAttribute* attribute(const std::string& name) const;
  const LibertyGroup* group(const std::string& type, const std::string& name) const;
  std::vector<const LibertyGroup*> groups_of(const std::string& type) const;
  std::string name() const { return names.empty() ? std::string() : names.front(); }
};

LibertyGroup parse_liberty(const std::string& text);
LibertyGroup read_liberty(const std::string& path);

// comma-separated numbers of an index or values string
std::vector<double> parse_numbers(const std::string& text);

struct KitConditions {
  std::string operating_conditions;  // tt_025C_1v80
  double voltage = 0;
  double temperature = 0;
  double input_threshold_rise = 0;  // fractions of the supply
  double input_threshold_fall = 0;
  double output_threshold_rise = 0;
  double output_threshold_fall = 0;
  double slew_lower_rise = 0;
  double slew_upper_rise = 0;
  double slew_lower_fall = 0;
  double slew_upper_fall = 0;
  double slew_derate = 1;
  double time_unit_s = 1e-9;
  double capacitance_unit_f = 1e-12;
};

// every figure above must be present, or LibertyError
KitConditions kit_conditions(const LibertyGroup& library);

struct KitGrid {
  std::vector<double> index1;  // input transition, library time unit
  std::vector<double> index2;  // output load, library capacitance unit
};

// index grid of the cell_rise table of the arc related_pin -> pin
KitGrid kit_grid(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                 const std::string& related_pin);

// kit table values, only to compare with (never written) and to size windows
std::vector<double> kit_table(const LibertyGroup& library, const std::string& cell,
                              const std::string& pin, const std::string& related_pin,
                              const std::string& table);

double kit_area(const LibertyGroup& library, const std::string& cell);

}  // namespace opwear
