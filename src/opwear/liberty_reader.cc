#include "opwear/liberty_reader.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace opwear {

namespace {

enum class Kind { word, string, punct, end };

struct Token {
  Kind kind;
  std::string text;
  int line;
};

[[noreturn]] void fail(int line, const std::string& message) {
  throw LibertyError("liberty line " + std::to_string(line) + ": " + message);
}

bool is_punct(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

std::vector<Token> tokenize(const std::string& text) {
  std::vector<Token> tokens;
  std::size_t i = 0;
  const std::size_t size = text.size();
  int line = 1;

  while (i < size) {
    char c = text[i];
    if (c == '\n') {
      ++line;
      ++i;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++i;
    } else if (c == '\\') {
      // line continuation, only whitespace may follow before the newline
      std::size_t j = i + 1;
      while (j < size && (text[j] == ' ' || text[j] == '\t' || text[j] == '\r')) ++j;
      if (j < size && text[j] != '\n') fail(line, "stray backslash");
      i = j;
    } else if (c == '/' && i + 1 < size && text[i + 1] == '*') {
      const int start = line;
      std::size_t close = text.find("*/", i + 2);
      if (close == std::string::npos) fail(start, "unterminated comment");
      for (std::size_t k = i; k < close; ++k) line += text[k] == '\n';
      i = close + 2;
    } else if (c == '/' && i + 1 < size && text[i + 1] == '/') {
      while (i < size && text[i] != '\n') ++i;
    } else if (c == '"') {
      Token token{Kind::string, std::string(), line};
      ++i;
      for (;;) {
        if (i >= size || text[i] == '\n') fail(token.line, "unterminated string");
        if (text[i] == '"') break;
        if (text[i] == '\\' && i + 1 < size && (text[i + 1] == '\n' || text[i + 1] == '\r')) {
          // backslash-newline inside a string joins the lines
          i += text[i + 1] == '\r' ? 2 : 1;
          if (i < size && text[i] == '\n') {
            ++line;
            ++i;
          }
          continue;
        }
        token.text += text[i++];
      }
      ++i;
      tokens.push_back(std::move(token));
    } else if (is_punct(c)) {
      tokens.push_back({Kind::punct, std::string(1, c), line});
      ++i;
    } else {
      std::size_t start = i;
      while (i < size && !std::isspace(static_cast<unsigned char>(text[i])) && !is_punct(text[i]) &&
             text[i] != '"' && text[i] != '\\' &&
             !(text[i] == '/' && i + 1 < size && (text[i + 1] == '*' || text[i + 1] == '/')))
        ++i;
      tokens.push_back({Kind::word, text.substr(start, i - start), line});
    }
  }
  tokens.push_back({Kind::end, std::string(), line});
  return tokens;
}

class Parser {
 public:
  explicit Parser(std::vector<Token> tokens) : tokens_(std::move(tokens)) {}

  LibertyGroup parse_file() {
    if (peek().kind == Kind::end) fail(peek().line, "no library group");
    const int line = peek().line;
    LibertyGroup top;
    parse_statement(top);
    if (top.groups.size() != 1) fail(line, "top level is not a group");
    if (peek().kind != Kind::end) fail(peek().line, "text after the library group");
    return std::move(top.groups.front());
  }

 private:
  const Token& peek() const { return tokens_[position_]; }
  const Token& take() { return tokens_[position_ < tokens_.size() - 1 ? position_++ : position_]; }

  bool at(const char* punct) const { return peek().kind == Kind::punct && peek().text == punct; }

  void expect(const char* punct, const std::string& context) {
    // report the line of the statement, not of whatever follows it
    if (!at(punct))
      fail(tokens_[position_ > 0 ? position_ - 1 : 0].line, std::string("expected '") + punct + "' " + context + ", found '" + describe(peek()) + "'");
    take();
  }

  static std::string describe(const Token& token) {
    return token.kind == Kind::end ? "end of file" : token.text;
  }

  void parse_statement(LibertyGroup& parent) {
    const Token& name = take();
    if (name.kind != Kind::word) fail(name.line, "expected a name, found '" + describe(name) + "'");

    if (at(":")) {
      take();
      const Token& value = take();
      if (value.kind != Kind::word && value.kind != Kind::string)
        fail(value.line, "missing value of '" + name.text + "'");
      LibertyAttribute attribute;
      attribute.name = name.text;
      attribute.value = value.text;
      attribute.quoted = value.kind == Kind::string;
      expect(";", "after attribute '" + name.text + "'");
      parent.attributes.push_back(std::move(attribute));
      return;
    }

    expect("(", "after '" + name.text + "'");
    std::vector<std::string> args;
    std::vector<bool> quoted;
    while (!at(")")) {
      const Token& arg = take();
      if (arg.kind != Kind::word && arg.kind != Kind::string)
        fail(arg.line, "bad argument '" + describe(arg) + "' of '" + name.text + "'");
      args.push_back(arg.text);
      quoted.push_back(arg.kind == Kind::string);
      if (!at(")")) expect(",", "between arguments of '" + name.text + "'");
    }
    take();

    if (at("{")) {
      take();
      LibertyGroup group;
      group.type = name.text;
      group.names = std::move(args);
      while (!at("}")) {
        if (peek().kind == Kind::end) fail(name.line, "group '" + name.text + "' opened here is not closed");
        parse_statement(group);
      }
      take();
      parent.groups.push_back(std::move(group));
      return;
    }

    expect(";", "after attribute '" + name.text + "'");
    LibertyAttribute attribute;
    attribute.name = name.text;
    attribute.complex = true;
    attribute.args = std::move(args);
    attribute.args_quoted = std::move(quoted);
    parent.attributes.push_back(std::move(attribute));
  }

  std::vector<Token> tokens_;
  std::size_t position_ = 0;
};

double to_number(const std::string& text, const std::string& what) {
  const char* begin = text.c_str();
  while (std::isspace(static_cast<unsigned char>(*begin))) ++begin;
  char* end = nullptr;
  double value = std::strtod(begin, &end);
  while (end && std::isspace(static_cast<unsigned char>(*end))) ++end;
  if (end == begin || *end != '\0' || !std::isfinite(value))
    throw LibertyError("liberty: " + what + " '" + text + "' is not a number");
  return value;
}

double number_attribute(const LibertyGroup& group, const std::string& name) {
  const LibertyAttribute* attribute = group.attribute(name);
  if (!attribute || attribute->complex)
    throw LibertyError("liberty: " + group.type + " '" + group.name() + "' has no attribute " + name);
  return to_number(attribute->value, name);
}

// value with a unit suffix, e.g. 1ns
double scaled(const std::string& text, const std::string& unit, const std::string& what) {
  static const std::pair<const char*, double> prefixes[] = {
      {"", 1}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
  std::string lower;
  for (char c : text) lower += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  for (const auto& [prefix, factor] : prefixes) {
    std::string suffix = prefix + unit;
    if (lower.size() > suffix.size() && lower.compare(lower.size() - suffix.size(), suffix.size(), suffix) == 0 &&
        !std::isalpha(static_cast<unsigned char>(lower[lower.size() - suffix.size() - 1])))
      return to_number(lower.substr(0, lower.size() - suffix.size()), what) * factor;
  }
  throw LibertyError("liberty: " + what + " '" + text + "' has no unit " + unit);
}

const LibertyGroup& find_cell(const LibertyGroup& library, const std::string& cell) {
  const LibertyGroup* group = library.group("cell", cell);
  if (!group) throw LibertyError("liberty: no cell " + cell);
  return *group;
}

const LibertyGroup& find_table(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                               const std::string& related_pin, const std::string& table) {
  const LibertyGroup* pin_group = find_cell(library, cell).group("pin", pin);
  if (!pin_group) throw LibertyError("liberty: cell " + cell + " has no pin " + pin);
  bool arc = false;
  for (const LibertyGroup* timing : pin_group->groups_of("timing")) {
    const LibertyAttribute* related = timing->attribute("related_pin");
    if (!related || related->value != related_pin) continue;
    arc = true;
    for (const LibertyGroup& group : timing->groups)
      if (group.type == table) return group;
  }
  const std::string where = cell + " " + related_pin + " -> " + pin;
  if (!arc) throw LibertyError("liberty: no arc " + where);
  throw LibertyError("liberty: arc " + where + " has no " + table + " table");
}

std::vector<double> table_index(const LibertyGroup& table, const std::string& name) {
  const LibertyAttribute* index = table.attribute(name);
  if (!index || !index->complex || index->args.size() != 1)
    throw LibertyError("liberty: " + table.type + " table has no " + name);
  return parse_numbers(index->args.front());
}

}  // namespace

const LibertyAttribute* LibertyGroup::attribute(const std::string& name) const {
  for (const LibertyAttribute& attribute : attributes)
    if (attribute.name == name) return &attribute;
  return nullptr;
}

const LibertyGroup* LibertyGroup::group(const std::string& type, const std::string& name) const {
  for (const LibertyGroup& group : groups)
    if (group.type == type)
      for (const std::string& candidate : group.names)
        if (candidate == name) return &group;
  return nullptr;
}

std::vector<const LibertyGroup*> LibertyGroup::groups_of(const std::string& type) const {
  std::vector<const LibertyGroup*> found;
  for (const LibertyGroup& group : groups)
    if (group.type == type) found.push_back(&group);
  return found;
}

LibertyGroup parse_liberty(const std::string& text) { return Parser(tokenize(text)).parse_file(); }

LibertyGroup read_liberty(const std::string& path) {
  std::ifstream input(path, std::ios::binary);
  if (!input) throw LibertyError("liberty: cannot open " + path);
  std::ostringstream text;
  text << input.rdbuf();
  try {
    return parse_liberty(text.str());
  } catch (const LibertyError& error) {
    throw LibertyError(path + ": " + error.what());
  }
}

std::vector<double> parse_numbers(const std::string& text) {
  std::vector<double> numbers;
  std::size_t start = 0;
  for (;;) {
    std::size_t comma = text.find(',', start);
    numbers.push_back(to_number(text.substr(start, comma - start), "number"));
    if (comma == std::string::npos) break;
    start = comma + 1;
  }
  return numbers;
}

KitConditions kit_conditions(const LibertyGroup& library) {
  KitConditions conditions;

  const LibertyAttribute* name = library.attribute("default_operating_conditions");
  if (!name) throw LibertyError("liberty: no default_operating_conditions");
  conditions.operating_conditions = name->value;
  const LibertyGroup* operating = library.group("operating_conditions", name->value);
  if (!operating) throw LibertyError("liberty: no operating_conditions group " + name->value);
  conditions.voltage = number_attribute(*operating, "voltage");
  conditions.temperature = number_attribute(*operating, "temperature");

  // thresholds are given in percent of the supply
  auto fraction = [&](const std::string& attribute) { return number_attribute(library, attribute) / 100; };
  conditions.input_threshold_rise = fraction("input_threshold_pct_rise");
  conditions.input_threshold_fall = fraction("input_threshold_pct_fall");
  conditions.output_threshold_rise = fraction("output_threshold_pct_rise");
  conditions.output_threshold_fall = fraction("output_threshold_pct_fall");
  conditions.slew_lower_rise = fraction("slew_lower_threshold_pct_rise");
  conditions.slew_upper_rise = fraction("slew_upper_threshold_pct_rise");
  conditions.slew_lower_fall = fraction("slew_lower_threshold_pct_fall");
  conditions.slew_upper_fall = fraction("slew_upper_threshold_pct_fall");
  conditions.slew_derate = number_attribute(library, "slew_derate_from_library");

  const LibertyAttribute* time_unit = library.attribute("time_unit");
  if (!time_unit || time_unit->complex) throw LibertyError("liberty: no time_unit");
  conditions.time_unit_s = scaled(time_unit->value, "s", "time_unit");

  const LibertyAttribute* load_unit = library.attribute("capacitive_load_unit");
  if (!load_unit || !load_unit->complex || load_unit->args.size() != 2)
    throw LibertyError("liberty: no capacitive_load_unit(value, unit)");
  conditions.capacitance_unit_f =
      to_number(load_unit->args[0], "capacitive_load_unit") * scaled("1" + load_unit->args[1], "f", "capacitive_load_unit");
  return conditions;
}

KitGrid kit_grid(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                 const std::string& related_pin) {
  const LibertyGroup& table = find_table(library, cell, pin, related_pin, "cell_rise");
  return {table_index(table, "index_1"), table_index(table, "index_2")};
}

std::vector<double> kit_table(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                              const std::string& related_pin, const std::string& table) {
  const LibertyGroup& group = find_table(library, cell, pin, related_pin, table);
  const LibertyAttribute* values = group.attribute("values");
  if (!values || !values->complex || values->args.empty())
    throw LibertyError("liberty: " + table + " of " + cell + " has no values");

  std::vector<double> flat;
  for (const std::string& row : values->args) {
    std::vector<double> numbers = parse_numbers(row);
    flat.insert(flat.end(), numbers.begin(), numbers.end());
  }
  std::size_t expected = table_index(group, "index_1").size();
  if (group.attribute("index_2")) expected *= table_index(group, "index_2").size();
  if (flat.size() != expected)
    throw LibertyError("liberty: " + table + " of " + cell + " has " + std::to_string(flat.size()) +
                       " values for " + std::to_string(expected) + " index points");
  return flat;
}

double kit_area(const LibertyGroup& library, const std::string& cell) {
  return number_attribute(find_cell(library, cell), "area");
}

}  // namespace opwear
