#include "opwear/cells.h"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <toml++/toml.hpp>

#include "opwear/logic.h"

namespace opwear {

namespace {

using Pairs = std::vector<std::pair<std::string, std::string>>;

void check_keys(const toml::table& table, const std::set<std::string>& allowed,
                const std::string& where) {
  for (const auto& [key, value] : table)
    if (!allowed.count(std::string(key.str())))
      throw std::runtime_error("unknown key " + std::string(key.str()) + " in " + where);
}

std::string required_string(const toml::table& table, const std::string& key,
                            const std::string& where) {
  const toml::node* node = table.get(key);
  if (!node) throw std::runtime_error(where + " has no " + key);
  const auto value = node->value<std::string>();
  if (!node->is_string() || !value || value->empty())
    throw std::runtime_error(key + " of " + where + " is not a non-empty string");
  return *value;
}

std::string optional_string(const toml::table& table, const std::string& key,
                            const std::string& where) {
  if (!table.get(key)) return "";
  return required_string(table, key, where);
}

Pairs string_pairs(const toml::table& table, const std::string& key, const std::string& where) {
  Pairs pairs;
  const toml::node* node = table.get(key);
  if (!node) return pairs;
  const toml::array* array = node->as_array();
  if (!array) throw std::runtime_error(key + " of " + where + " is not an array");

  for (const auto& entry : *array) {
    const toml::array* pair = entry.as_array();
    if (!pair || pair->size() != 2 || !(*pair)[0].is_string() || !(*pair)[1].is_string())
      throw std::runtime_error(key + " of " + where + " holds an entry that is not two strings");
    pairs.emplace_back(*(*pair)[0].value<std::string>(), *(*pair)[1].value<std::string>());
  }
  return pairs;
}

const toml::array* table_array(const toml::table& table, const std::string& key) {
  const toml::node* node = table.get(key);
  if (!node) return nullptr;
  const toml::array* array = node->as_array();
  if (!array || !array->is_array_of_tables())
    throw std::runtime_error(key + " is not an array of tables");
  return array;
}

PinDescription parse_pin(const toml::table& table, const std::set<std::string>& pg_names) {
  PinDescription pin;
  pin.name = required_string(table, "name", "a pin");
  const std::string where = "pin " + pin.name;
  check_keys(table,
             {"name", "direction", "function", "related_power_pin", "related_ground_pin",
              "attributes"},
             where);

  pin.direction = required_string(table, "direction", where);
  if (pin.direction != "input" && pin.direction != "output")
    throw std::runtime_error(where + " has direction " + pin.direction +
                             ", not input or output");

  pin.function = optional_string(table, "function", where);
  if (pin.direction == "output" && pin.function.empty())
    throw std::runtime_error(where + " is an output without a function");
  if (pin.direction == "input" && !pin.function.empty())
    throw std::runtime_error(where + " is an input with a function");
  if (!pin.function.empty()) {
    try {
      Expression expression(pin.function);
    } catch (const std::invalid_argument& error) {
      throw std::runtime_error(where + ": " + error.what());
    }
  }

  pin.related_power_pin = optional_string(table, "related_power_pin", where);
  pin.related_ground_pin = optional_string(table, "related_ground_pin", where);
  for (const auto* related : {&pin.related_power_pin, &pin.related_ground_pin})
    if (!related->empty() && !pg_names.count(*related))
      throw std::runtime_error(where + " is related to " + *related + ", which is no pg_pin");

  pin.attributes = string_pairs(table, "attributes", where);
  return pin;
}

ArcDescription parse_arc(const toml::table& table, const std::set<std::string>& pin_names) {
  check_keys(table, {"pin", "related_pin", "timing_sense", "timing_type"}, "an arc");

  ArcDescription arc;
  arc.pin = required_string(table, "pin", "an arc");
  arc.related_pin = required_string(table, "related_pin", "an arc");
  const std::string where = "arc " + arc.related_pin + " to " + arc.pin;
  for (const auto* name : {&arc.pin, &arc.related_pin})
    if (!pin_names.count(*name)) throw std::runtime_error(where + " names unknown pin " + *name);

  arc.timing_sense = required_string(table, "timing_sense", where);
  if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate" &&
      arc.timing_sense != "non_unate")
    throw std::runtime_error(where + " has timing_sense " + arc.timing_sense);

  if (table.get("timing_type")) arc.timing_type = required_string(table, "timing_type", where);
  return arc;
}

CellDescription parse(const std::string& text, const std::string& source) {
  try {
    toml::table root;
    try {
      root = toml::parse(text, source);
    } catch (const toml::parse_error& error) {
      std::ostringstream message;
      message << error.description() << " at line " << error.source().begin.line;
      throw std::runtime_error(message.str());
    }
    check_keys(root, {"name", "attributes", "pg_pins", "pin", "arc"}, "the cell");

    CellDescription cell;
    cell.name = required_string(root, "name", "the cell");
    cell.attributes = string_pairs(root, "attributes", "the cell");
    cell.pg_pins = string_pairs(root, "pg_pins", "the cell");

    std::set<std::string> pg_names;
    for (const auto& [name, type] : cell.pg_pins)
      if (!pg_names.insert(name).second) throw std::runtime_error("pg_pin " + name + " twice");

    std::set<std::string> pin_names;
    if (const toml::array* pins = table_array(root, "pin")) {
      for (const auto& entry : *pins) {
        PinDescription pin = parse_pin(*entry.as_table(), pg_names);
        if (!pin_names.insert(pin.name).second || pg_names.count(pin.name))
          throw std::runtime_error("pin " + pin.name + " is declared twice");
        cell.pins.push_back(std::move(pin));
      }
    }
    if (cell.pins.empty()) throw std::runtime_error("the cell has no pins");

    if (const toml::array* arcs = table_array(root, "arc"))
      for (const auto& entry : *arcs) cell.arcs.push_back(parse_arc(*entry.as_table(), pin_names));
    return cell;
  } catch (const std::runtime_error& error) {
    throw std::runtime_error(source + ": " + error.what());
  }
}

}  // namespace

std::vector<std::string> CellDescription::inputs() const {
  std::vector<std::string> names;
  for (const auto& entry : pins)
    if (entry.direction == "input") names.push_back(entry.name);
  return names;
}

std::vector<std::string> CellDescription::outputs() const {
  std::vector<std::string> names;
  for (const auto& entry : pins)
    if (entry.direction == "output") names.push_back(entry.name);
  return names;
}

const PinDescription& CellDescription::pin(const std::string& name) const {
  const auto found = std::find_if(pins.begin(), pins.end(),
                                  [&](const PinDescription& entry) { return entry.name == name; });
  if (found == pins.end()) throw std::out_of_range("cell " + this->name + " has no pin " + name);
  return *found;
}

CellDescription load_cell(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot read cell description");
  std::ostringstream text;
  text << file.rdbuf();
  return parse(text.str(), path);
}

CellDescription parse_cell(const std::string& text) { return parse(text, "cell description"); }

}  // namespace opwear
