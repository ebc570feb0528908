#include "opwear/liberty_writer.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

namespace opwear {

namespace {

const char* const table_kinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

std::string number(double value) {
  if (!std::isfinite(value)) throw LibertyError("liberty writer: value is not finite");
  char text[32];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

std::string quote(const std::string& text) { return "\"" + text + "\""; }

bool is_number(const std::string& text) {
  if (text.empty()) return false;
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  return *end == '\0' && std::isfinite(value);
}

std::string list(const std::vector<double>& values) {
  std::string text;
  for (std::size_t k = 0; k < values.size(); ++k) text += (k ? ", " : "") + number(values[k]);
  return text;
}

std::string template_name(const Table& table) {
  return "del_1_" + std::to_string(table.index1.size()) + "_" + std::to_string(table.index2.size());
}

void check_table(const Table& table, const std::string& where) {
  if (table.index1.empty() || table.index2.empty() ||
      table.values.rows() != static_cast<Eigen::Index>(table.index1.size()) ||
      table.values.cols() != static_cast<Eigen::Index>(table.index2.size()))
    throw LibertyError("liberty writer: " + where + " values do not match its indices");
}

class Writer {
 public:
  std::string text() const { return out_.str(); }

  void line(const std::string& text) { out_ << std::string(4 * depth_, ' ') << text << '\n'; }

  void open(const std::string& type, const std::vector<std::string>& names) {
    std::string args;
    for (std::size_t k = 0; k < names.size(); ++k) args += (k ? ", " : "") + quote(names[k]);
    line(type + " (" + args + ") {");
    ++depth_;
  }

  void close() {
    --depth_;
    line("}");
  }

  void simple(const std::string& name, const std::string& value, bool quoted) {
    line(name + " : " + (quoted ? quote(value) : value) + ";");
  }

  void complex(const std::string& name, const std::vector<std::string>& args, const std::vector<bool>& quoted) {
    std::string text = name + "(";
    for (std::size_t k = 0; k < args.size(); ++k) {
      const bool is_quoted = k < quoted.size() && quoted[k];
      if (k) text += name == "values" ? ", \\\n" + std::string(4 * depth_ + 4, ' ') : ", ";
      text += is_quoted ? quote(args[k]) : args[k];
    }
    line(text + ");");
  }

  void group(const LibertyGroup& group) {
    open(group.type, group.names);
    for (const LibertyAttribute& attribute : group.attributes) attribute_of(attribute);
    for (const LibertyGroup& child : group.groups) this->group(child);
    close();
  }

  void attribute_of(const LibertyAttribute& attribute) {
    if (attribute.complex)
      complex(attribute.name, attribute.args, attribute.args_quoted);
    else
      simple(attribute.name, attribute.value, attribute.quoted);
  }

  void table(const std::string& type, const Table& table, bool sigma) {
    open(type, {template_name(table)});
    if (sigma) simple("sigma_type", "early_and_late", true);
    line("index_1(" + quote(list(table.index1)) + ");");
    line("index_2(" + quote(list(table.index2)) + ");");
    std::vector<std::string> rows;
    for (Eigen::Index i = 0; i < table.values.rows(); ++i) {
      std::vector<double> row(table.values.cols());
      for (Eigen::Index j = 0; j < table.values.cols(); ++j) row[j] = table.values(i, j);
      rows.push_back(list(row));
    }
    complex("values", rows, std::vector<bool>(rows.size(), true));
    close();
  }

  void timing(const TimingOut& arc, const std::string& where) {
    open("timing", {});
    simple("related_pin", arc.related_pin, true);
    if (!arc.timing_sense.empty()) simple("timing_sense", arc.timing_sense, true);
    if (!arc.timing_type.empty()) simple("timing_type", arc.timing_type, true);
    if (!arc.when.empty()) simple("when", arc.when, true);
    if (!arc.sdf_cond.empty()) simple("sdf_cond", arc.sdf_cond, true);
    for (const char* kind : table_kinds) {
      auto found = arc.tables.find(kind);
      if (found == arc.tables.end()) continue;
      table(kind, found->second.mean, false);
      table(std::string("ocv_sigma_") + kind, found->second.sigma, true);
    }
    for (const auto& [kind, pair] : arc.tables)
      if (std::find(std::begin(table_kinds), std::end(table_kinds), kind) == std::end(table_kinds))
        throw LibertyError("liberty writer: " + where + " has an unknown table " + kind);
    close();
  }

  void pin(const PinOut& pin, const std::string& cell) {
    const PinDescription& description = pin.description;
    if (description.name.empty() || description.direction.empty())
      throw LibertyError("liberty writer: a pin of " + cell + " has no name or direction");
    open("pin", {description.name});
    simple("direction", description.direction, true);
    if (!description.function.empty()) simple("function", description.function, true);
    if (description.direction != "output") {
      simple("rise_capacitance", number(pin.rise_capacitance), false);
      simple("fall_capacitance", number(pin.fall_capacitance), false);
      simple("capacitance", number((pin.rise_capacitance + pin.fall_capacitance) / 2), false);
    }
    if (pin.max_transition != 0) simple("max_transition", number(pin.max_transition), false);
    if (pin.max_capacitance != 0) simple("max_capacitance", number(pin.max_capacitance), false);
    if (!description.related_power_pin.empty()) simple("related_power_pin", description.related_power_pin, true);
    if (!description.related_ground_pin.empty()) simple("related_ground_pin", description.related_ground_pin, true);
    for (const auto& [name, value] : description.attributes) simple(name, value, !is_number(value));
    for (const TimingOut& arc : pin.timing) timing(arc, cell + " " + arc.related_pin + " -> " + description.name);
    close();
  }

  void cell(const CellOut& cell) {
    open("cell", {cell.name});
    simple("area", number(cell.area), false);
    for (const auto& [name, value] : cell.attributes) simple(name, value, !is_number(value));
    for (const auto& [name, attributes] : cell.pg_pin_attributes)
      if (std::none_of(cell.pg_pins.begin(), cell.pg_pins.end(), [&](const auto& pg) { return pg.first == name; }))
        throw LibertyError("liberty writer: " + cell.name + " has attributes for an unknown pg_pin " + name);
    for (const auto& [name, type] : cell.pg_pins) {
      open("pg_pin", {name});
      simple("pg_type", type, true);
      simple("voltage_name", name, true);
      auto attributes = cell.pg_pin_attributes.find(name);
      if (attributes != cell.pg_pin_attributes.end())
        for (const auto& [attribute, value] : attributes->second) simple(attribute, value, !is_number(value));
      close();
    }
    for (const PinOut& pin : cell.pins) this->pin(pin, cell.name);
    close();
  }

 private:
  std::ostringstream out_;
  int depth_ = 0;
};

// wire-load models are not characterised here and stay out of the header
bool dropped(const std::string& name) {
  static const std::set<std::string> names = {"cell", "wire_load", "wire_load_selection", "default_wire_load",
                                              "default_wire_load_mode", "default_wire_load_selection"};
  return names.count(name) > 0;
}

}  // namespace

std::string liberty_text(const LibertyGroup& kit_library, const std::string& library_name,
                         const std::vector<std::string>& comment, const std::vector<CellOut>& cells) {
  Writer writer;

  // comment block
  for (std::string text : comment) {
    for (std::size_t at = text.find("*/"); at != std::string::npos; at = text.find("*/", at))
      text.replace(at, 2, "* /");
    writer.line("/* " + text + " */");
  }

  // kit header
  writer.open("library", {library_name});
  for (const LibertyAttribute& attribute : kit_library.attributes)
    if (!dropped(attribute.name)) writer.attribute_of(attribute);
  for (const LibertyGroup& group : kit_library.groups)
    if (!dropped(group.type)) writer.group(group);

  // table templates
  std::set<std::string> templates;
  for (const CellOut& cell : cells)
    for (const PinOut& pin : cell.pins)
      for (const TimingOut& arc : pin.timing)
        for (const auto& [kind, pair] : arc.tables) {
          const std::string where = cell.name + " " + arc.related_pin + " -> " + pin.description.name + " " + kind;
          check_table(pair.mean, where);
          check_table(pair.sigma, where + " sigma");
          // a sigma table may have a grid of its own over the same range
          if (pair.sigma.index1.front() != pair.mean.index1.front() ||
              pair.sigma.index1.back() != pair.mean.index1.back() ||
              pair.sigma.index2.front() != pair.mean.index2.front() ||
              pair.sigma.index2.back() != pair.mean.index2.back())
            throw LibertyError("liberty writer: " + where + " sigma spans another range than the mean");
          for (const Table* table : {&pair.mean, &pair.sigma}) {
            const std::string name = template_name(*table);
            if (templates.count(name) || kit_library.group("lu_table_template", name)) continue;
            templates.insert(name);
            std::vector<double> first(table->index1.size()), second(table->index2.size());
            for (std::size_t k = 0; k < first.size(); ++k) first[k] = double(k + 1);
            for (std::size_t k = 0; k < second.size(); ++k) second[k] = double(k + 1);
            writer.open("lu_table_template", {name});
            writer.simple("variable_1", "input_net_transition", true);
            writer.simple("variable_2", "total_output_net_capacitance", true);
            writer.line("index_1(" + quote(list(first)) + ");");
            writer.line("index_2(" + quote(list(second)) + ");");
            writer.close();
          }
        }

  // cells
  for (const CellOut& cell : cells) writer.cell(cell);
  writer.close();
  return writer.text();
}

void write_liberty(const std::string& path, const LibertyGroup& kit_library, const std::string& library_name,
                   const std::vector<std::string>& comment, const std::vector<CellOut>& cells) {
  const std::string text = liberty_text(kit_library, library_name, comment, cells);

  const std::filesystem::path parent = std::filesystem::path(path).parent_path();
  std::error_code error;
  if (!parent.empty()) std::filesystem::create_directories(parent, error);
  if (error) throw LibertyError("liberty writer: cannot create " + parent.string() + ": " + error.message());

  std::ofstream output(path, std::ios::binary);
  if (!output) throw LibertyError("liberty writer: cannot open " + path);
  output << text;
  output.close();
  if (!output) throw LibertyError("liberty writer: cannot write " + path);
}

}  // namespace opwear
