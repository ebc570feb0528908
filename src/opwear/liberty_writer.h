#pragma once

#include <map>
#include <string>
#include <vector>

#include "opwear/cells.h"
#include "opwear/liberty_reader.h"
#include "opwear/table.h"

namespace opwear {

// one NLDM table with its ocv_sigma table at the same indices
struct TablePair {
  Table mean;
  Table sigma;
};

struct TimingOut {
  std::string related_pin;
  std::string timing_sense;
  std::string timing_type = "combinational";
  std::string when;
  std::string sdf_cond;
  // keys cell_rise, cell_fall, rise_transition, fall_transition
  std::map<std::string, TablePair> tables;
};

struct PinOut {
  PinDescription description;
  double rise_capacitance = 0;  // pF, inputs
  double fall_capacitance = 0;
  double max_transition = 0;    // ns, 0 leaves it out
  double max_capacitance = 0;   // pF, outputs, 0 leaves it out
  std::vector<TimingOut> timing;
};

struct CellOut {
  std::string name;
  double area = 0;
  std::vector<std::pair<std::string, std::string>> pg_pins;  // name, pg_type
  std::map<std::string, std::vector<std::pair<std::string, std::string>>> pg_pin_attributes;
  std::vector<std::pair<std::string, std::string>> attributes;
  std::vector<PinOut> pins;
};

// the kit's header (units, thresholds, derate, voltage_map, operating
// conditions, templates, driver waveform) with wire-load tables dropped and the
// library renamed, then the cells; comment lines go first as a /* */ block
std::string liberty_text(const LibertyGroup& kit_library, const std::string& library_name,
                         const std::vector<std::string>& comment,
                         const std::vector<CellOut>& cells);

void write_liberty(const std::string& path, const LibertyGroup& kit_library,
                   const std::string& library_name, const std::vector<std::string>& comment,
                   const std::vector<CellOut>& cells);

}  // namespace opwear
