#include "opwear/netlist.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace opwear {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::vector<std::string> split(const std::string& text) {
  std::vector<std::string> tokens;
  std::istringstream stream(text);
  std::string token;
  while (stream >> token) tokens.push_back(token);
  return tokens;
}

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

// logical lines with continuations joined and comment lines dropped
std::vector<std::string> logical_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string raw;
  while (std::getline(stream, raw)) {
    const std::string line = trim(raw);
    if (line.empty() || line[0] == '*') continue;
    if (line[0] == '+') {
      if (lines.empty()) throw std::runtime_error("continuation line with nothing to continue");
      lines.back() += " " + trim(line.substr(1));
      continue;
    }
    lines.push_back(line);
  }
  return lines;
}

// SPICE number with an optional scale suffix
double spice_number(const std::string& text) {
  const char* begin = text.c_str();
  char* end = nullptr;
  const double mantissa = std::strtod(begin, &end);
  if (end == begin) throw std::runtime_error("not a number: " + text);

  const std::string suffix = lower(end);
  double scale = 1;
  if (suffix.empty()) scale = 1;
  else if (suffix == "t") scale = 1e12;
  else if (suffix == "g") scale = 1e9;
  else if (suffix == "meg") scale = 1e6;
  else if (suffix == "k") scale = 1e3;
  else if (suffix == "m") scale = 1e-3;
  else if (suffix == "u") scale = 1e-6;
  else if (suffix == "n") scale = 1e-9;
  else if (suffix == "p") scale = 1e-12;
  else if (suffix == "f") scale = 1e-15;
  else throw std::runtime_error("unknown scale suffix in " + text);

  const double value = mantissa * scale;
  if (!std::isfinite(value)) throw std::runtime_error("not a finite number: " + text);
  return value;
}

Device parse_device(const std::string& line) {
  const std::vector<std::string> tokens = split(line);
  if (tokens.size() < 7) throw std::runtime_error("device line too short: " + line);
  if (tokens[0][0] != 'X' && tokens[0][0] != 'x')
    throw std::runtime_error("not a subcircuit instance: " + line);

  Device device;
  device.name = tokens[0];
  device.drain = tokens[1];
  device.gate = tokens[2];
  device.source = tokens[3];
  device.bulk = tokens[4];
  device.model = tokens[5];
  for (int k = 0; k < 6; ++k)
    if (tokens[k].find('=') != std::string::npos)
      throw std::runtime_error("parameter where a net or model belongs: " + line);

  const std::string model = lower(device.model);
  if (model.find("pfet") != std::string::npos) device.pmos = true;
  else if (model.find("nfet") != std::string::npos) device.pmos = false;
  else throw std::runtime_error("model " + device.model + " is neither pfet nor nfet: " + line);

  // parameter text as written, from the first token after the model
  std::size_t position = 0;
  for (int k = 0; k < 6; ++k) {
    position = line.find_first_not_of(" \t", position);
    position = line.find_first_of(" \t", position);
  }
  device.parameters = trim(line.substr(position));

  bool have_width = false;
  bool have_length = false;
  for (std::size_t k = 6; k < tokens.size(); ++k) {
    const auto equals = tokens[k].find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == tokens[k].size())
      throw std::runtime_error("garbled parameter " + tokens[k] + ": " + line);
    const std::string key = lower(tokens[k].substr(0, equals));
    const std::string value = tokens[k].substr(equals + 1);

    // the kit sets .option scale=1e-6, so a value in SPICE units is already in um
    if (key == "w") {
      device.width_um = spice_number(value);
      have_width = true;
    } else if (key == "l") {
      device.length_um = spice_number(value);
      have_length = true;
    }
  }
  if (!have_width || !have_length) throw std::runtime_error("device without w and l: " + line);
  if (device.width_um <= 0 || device.length_um <= 0)
    throw std::runtime_error("device with a non-positive w or l: " + line);
  return device;
}

void append_unique(std::vector<std::string>& list, const std::string& net,
                   const std::vector<std::string>& ports) {
  if (std::find(ports.begin(), ports.end(), net) != ports.end()) return;
  if (std::find(list.begin(), list.end(), net) != list.end()) return;
  list.push_back(net);
}

std::string header_line(const Subckt& subckt) {
  std::string line = ".subckt " + subckt.name;
  for (const auto& port : subckt.ports) line += " " + port;
  return line + "\n";
}

std::string device_line(const Device& device, const std::string& gate) {
  return device.name + " " + device.drain + " " + gate + " " + device.source + " " +
         device.bulk + " " + device.model + " " + device.parameters + "\n";
}

std::string format_value(double value) {
  char buffer[32];
  // adding zero turns -0 into 0
  std::snprintf(buffer, sizeof buffer, "%.9g", value + 0.0);
  return buffer;
}

}  // namespace

std::vector<std::string> Subckt::internal_gate_nets() const {
  std::vector<std::string> nets;
  for (const auto& device : devices) append_unique(nets, device.gate, ports);
  return nets;
}

std::vector<std::string> Subckt::internal_nets() const {
  std::vector<std::string> nets;
  for (const auto& device : devices)
    for (const auto* net : {&device.drain, &device.gate, &device.source, &device.bulk})
      append_unique(nets, *net, ports);
  return nets;
}

Subckt parse_subckt(const std::string& text, const std::string& cell) {
  try {
    const std::vector<std::string> lines = logical_lines(text);

    std::size_t start = 0;
    bool found = false;
    for (; start < lines.size(); ++start) {
      const auto tokens = split(lines[start]);
      if (tokens.size() >= 2 && lower(tokens[0]) == ".subckt" && tokens[1] == cell) {
        found = true;
        break;
      }
    }
    if (!found) throw std::runtime_error("no .subckt");

    Subckt subckt;
    const auto header = split(lines[start]);
    subckt.name = cell;
    subckt.ports.assign(header.begin() + 2, header.end());

    bool ended = false;
    std::set<std::string> names;
    for (std::size_t k = start + 1; k < lines.size(); ++k) {
      const std::string keyword = lower(split(lines[k])[0]);
      if (keyword == ".ends") {
        ended = true;
        break;
      }
      if (keyword[0] == '.') throw std::runtime_error("unexpected control line: " + lines[k]);
      Device device = parse_device(lines[k]);
      if (!names.insert(device.name).second)
        throw std::runtime_error("device " + device.name + " appears twice");
      subckt.devices.push_back(std::move(device));
    }
    if (!ended) throw std::runtime_error("no .ends");
    if (subckt.devices.empty()) throw std::runtime_error("no devices");

    std::vector<std::string> nets = subckt.internal_nets();
    nets.insert(nets.end(), subckt.ports.begin(), subckt.ports.end());
    for (const auto& device : subckt.devices)
      if (std::find(nets.begin(), nets.end(), shift_node_name(device)) != nets.end())
        throw std::runtime_error("net " + shift_node_name(device) + " collides with a shift node");
    return subckt;
  } catch (const std::runtime_error& error) {
    throw std::runtime_error("cell " + cell + ": " + error.what());
  }
}

Subckt read_subckt(const std::string& spice_path, const std::string& cell) {
  std::ifstream file(spice_path);
  if (!file) throw std::runtime_error("cell " + cell + ": cannot read " + spice_path);
  std::ostringstream text;
  text << file.rdbuf();
  try {
    return parse_subckt(text.str(), cell);
  } catch (const std::runtime_error& error) {
    throw std::runtime_error(spice_path + ": " + error.what());
  }
}

std::vector<DeviceGroup> device_groups(const Subckt& subckt) {
  std::vector<DeviceGroup> groups;
  std::vector<std::pair<std::string, std::string>> channels;
  std::vector<std::string> bulks;

  for (std::size_t index = 0; index < subckt.devices.size(); ++index) {
    const Device& device = subckt.devices[index];
    const auto channel = std::minmax(device.source, device.drain);

    std::size_t g = 0;
    for (; g < groups.size(); ++g) {
      const DeviceGroup& group = groups[g];
      if (group.model == device.model && group.width_um == device.width_um &&
          group.length_um == device.length_um && group.gate == device.gate &&
          bulks[g] == device.bulk && channels[g].first == channel.first &&
          channels[g].second == channel.second)
        break;
    }

    if (g == groups.size()) {
      DeviceGroup group;
      group.name = device.name;
      group.pmos = device.pmos;
      group.model = device.model;
      group.gate = device.gate;
      group.width_um = device.width_um;
      group.length_um = device.length_um;
      groups.push_back(group);
      channels.emplace_back(channel.first, channel.second);
      bulks.push_back(device.bulk);
    }
    groups[g].members.push_back(index);
  }
  return groups;
}

std::string shift_source_name(const Device& device) { return "Vbti_" + device.name; }

std::string shift_node_name(const Device& device) { return "bti_" + device.name; }

double source_value(const Device& device, double shift_v) {
  return device.pmos ? shift_v : -shift_v;
}

std::string plain_text(const Subckt& subckt) {
  std::string text = header_line(subckt);
  for (const auto& device : subckt.devices) text += device_line(device, device.gate);
  return text + ".ends\n";
}

std::string shifted_text(const Subckt& subckt, const std::map<std::string, double>& shift_v) {
  for (const auto& [name, value] : shift_v) {
    const bool known = std::any_of(subckt.devices.begin(), subckt.devices.end(),
                                   [&](const Device& device) { return device.name == name; });
    if (!known)
      throw std::invalid_argument("cell " + subckt.name + " has no device " + name + " to shift");
    if (!std::isfinite(value))
      throw std::invalid_argument("cell " + subckt.name + ": shift of " + name + " is not finite");
  }

  std::string text = header_line(subckt);
  for (const auto& device : subckt.devices) text += device_line(device, shift_node_name(device));
  for (const auto& device : subckt.devices) {
    const auto found = shift_v.find(device.name);
    const double shift = found == shift_v.end() ? 0.0 : found->second;
    text += shift_source_name(device) + " " + shift_node_name(device) + " " + device.gate +
            " DC " + format_value(source_value(device, shift)) + "\n";
  }
  return text + ".ends\n";
}

std::vector<int> channel_stages(const Subckt& subckt, const std::vector<std::string>& rails) {
  std::set<std::string> rail(rails.begin(), rails.end());
  std::vector<int> parent(subckt.devices.size());
  for (std::size_t i = 0; i < parent.size(); ++i) parent[i] = static_cast<int>(i);
  auto root = [&](int i) {
    while (parent[i] != i) i = parent[i] = parent[parent[i]];
    return i;
  };
  std::map<std::string, int> owner;
  for (std::size_t i = 0; i < subckt.devices.size(); ++i)
    for (const auto& net : {subckt.devices[i].source, subckt.devices[i].drain}) {
      if (rail.count(net)) continue;
      auto found = owner.find(net);
      if (found == owner.end())
        owner[net] = static_cast<int>(i);
      else
        parent[root(static_cast<int>(i))] = root(found->second);
    }

  std::map<int, int> number;
  std::vector<int> stages;
  for (std::size_t i = 0; i < subckt.devices.size(); ++i) {
    int r = root(static_cast<int>(i));
    if (!number.count(r)) number[r] = static_cast<int>(number.size());
    stages.push_back(number[r]);
  }
  return stages;
}

}  // namespace opwear
