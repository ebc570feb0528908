#pragma once

#include <map>
#include <string>
#include <vector>

namespace opwear {

struct PinDescription {
  std::string name;
  std::string direction;  // input, output
  std::string function;   // outputs
  std::string related_power_pin;
  std::string related_ground_pin;
  std::vector<std::pair<std::string, std::string>> attributes;  // written as given
};

struct ArcDescription {
  std::string pin;
  std::string related_pin;
  std::string timing_sense;
  std::string timing_type = "combinational";
};

struct CellDescription {
  std::string name;
  std::vector<std::pair<std::string, std::string>> pg_pins;  // name, pg_type
  std::vector<PinDescription> pins;
  std::vector<ArcDescription> arcs;
  std::vector<std::pair<std::string, std::string>> attributes;

  std::vector<std::string> inputs() const;
  std::vector<std::string> outputs() const;
  const PinDescription& pin(const std::string& name) const;
};

CellDescription load_cell(const std::string& path);
CellDescription parse_cell(const std::string& text);

}  // namespace opwear
