#pragma once

#include <map>
#include <string>
#include <vector>

namespace opwear {

struct Device {
  std::string name;  // instance name as in the kit (X3)
  std::string drain;
  std::string gate;
  std::string source;
  std::string bulk;
  std::string model;
  std::string parameters;  // the rest of the line, kept verbatim
  double width_um = 0;
  double length_um = 0;
  bool pmos = false;
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;

  // nets that drive a gate and are not ports
  std::vector<std::string> internal_gate_nets() const;
  // every net that is not a port
  std::vector<std::string> internal_nets() const;
};

Subckt read_subckt(const std::string& spice_path, const std::string& cell);
Subckt parse_subckt(const std::string& text, const std::string& cell);

struct DeviceGroup {
  std::string name;  // first member's instance name
  std::vector<std::size_t> members;
  bool pmos = false;
  std::string model;
  std::string gate;
  double width_um = 0;
  double length_um = 0;
};

// fingers with the same model, W, L, gate, bulk and unordered source/drain pair
std::vector<DeviceGroup> device_groups(const Subckt& subckt);

// channel-connected stage of every device: devices joined through a source or
// drain net that is not one of the rails share a stage
std::vector<int> channel_stages(const Subckt& subckt, const std::vector<std::string>& rails);

// name of the shift source of a device and of its new gate node
std::string shift_source_name(const Device& device);
std::string shift_node_name(const Device& device);

// the kit subcircuit as it is
std::string plain_text(const Subckt& subckt);

// every gate behind a DC source; shift_v maps device name to the increase of the
// threshold magnitude (V, >= 0) and missing devices get 0. The source value is
// -dV for an nMOS and +dV for a pMOS, so a positive dV slows either device.
std::string shifted_text(const Subckt& subckt, const std::map<std::string, double>& shift_v);

// the signed source value for a threshold increase
double source_value(const Device& device, double shift_v);

}  // namespace opwear
