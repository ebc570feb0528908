#include "opwear/netlist.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace opwear {
namespace {

std::string kit_spice() {
  const char* root = std::getenv("PDK_ROOT");
  return std::string(root ? root : "/opt/pdk") +
         "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}

std::string hand_spice() { return std::string(OPWEAR_SOURCE_DIR) + "/tests/cases/netlist/hand.spice"; }

const Subckt& kit_cell(const std::string& cell) {
  static std::map<std::string, Subckt> cache;
  auto found = cache.find(cell);
  if (found == cache.end()) found = cache.emplace(cell, read_subckt(kit_spice(), cell)).first;
  return found->second;
}

std::vector<std::string> member_names(const Subckt& subckt, const DeviceGroup& group) {
  std::vector<std::string> names;
  for (auto index : group.members) names.push_back(subckt.devices[index].name);
  return names;
}

std::string error_of(const std::string& path, const std::string& cell) {
  try {
    read_subckt(path, cell);
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

TEST(Netlist, ClkinvkapwrHasTwoGroups) {
  const Subckt& cell = kit_cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_8");
  EXPECT_EQ(cell.ports,
            (std::vector<std::string>{"A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  ASSERT_EQ(cell.devices.size(), 20u);

  const auto groups = device_groups(cell);
  ASSERT_EQ(groups.size(), 2u);

  EXPECT_EQ(groups[0].name, "X0");
  EXPECT_TRUE(groups[0].pmos);
  EXPECT_EQ(member_names(cell, groups[0]),
            (std::vector<std::string>{"X0", "X3", "X6", "X8", "X10", "X11", "X12", "X13", "X14",
                                      "X15", "X16", "X19"}));
  EXPECT_EQ(groups[0].model, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_EQ(groups[0].gate, "A");
  EXPECT_DOUBLE_EQ(groups[0].width_um, 1.0);
  EXPECT_DOUBLE_EQ(groups[0].length_um, 0.15);

  EXPECT_EQ(groups[1].name, "X1");
  EXPECT_FALSE(groups[1].pmos);
  EXPECT_EQ(member_names(cell, groups[1]),
            (std::vector<std::string>{"X1", "X2", "X4", "X5", "X7", "X9", "X17", "X18"}));
  EXPECT_DOUBLE_EQ(groups[1].width_um, 0.42);
}

TEST(Netlist, InputisoHasSixSingleDevices) {
  const Subckt& cell = kit_cell("sky130_fd_sc_hd__lpflow_inputiso0n_1");
  const auto groups = device_groups(cell);
  ASSERT_EQ(groups.size(), 6u);
  for (std::size_t k = 0; k < groups.size(); ++k) {
    EXPECT_EQ(groups[k].members, std::vector<std::size_t>{k});
    EXPECT_EQ(groups[k].name, "X" + std::to_string(k));
  }

  const Device& output_pull_up = cell.devices[5];
  EXPECT_EQ(output_pull_up.name, "X5");
  EXPECT_TRUE(output_pull_up.pmos);
  EXPECT_DOUBLE_EQ(output_pull_up.width_um, 1.0);
  EXPECT_DOUBLE_EQ(output_pull_up.length_um, 0.15);
  EXPECT_EQ(output_pull_up.gate, "a_59_75#");
  EXPECT_EQ(output_pull_up.parameters, "w=1e+06u l=150000u");

  EXPECT_FALSE(cell.devices[0].pmos);
  EXPECT_DOUBLE_EQ(cell.devices[0].width_um, 0.65);

  EXPECT_EQ(cell.internal_gate_nets(), std::vector<std::string>{"a_59_75#"});
  EXPECT_EQ(cell.internal_nets(), (std::vector<std::string>{"a_59_75#", "a_145_75#"}));
}

TEST(Netlist, PlainTextMatchesKit) {
  std::ifstream file(kit_spice());
  std::ostringstream text;
  text << file.rdbuf();
  const std::string kit = text.str();
  const std::string header = ".subckt sky130_fd_sc_hd__lpflow_inputiso0n_1 ";
  const auto begin = kit.find(header);
  ASSERT_NE(begin, std::string::npos);
  const auto end = kit.find(".ends\n", begin) + 6;

  EXPECT_EQ(plain_text(kit_cell("sky130_fd_sc_hd__lpflow_inputiso0n_1")),
            kit.substr(begin, end - begin));
}

TEST(Netlist, ContinuationLinesAndComments) {
  const Subckt cell = read_subckt(hand_spice(), "hand_nand2");
  EXPECT_EQ(cell.ports,
            (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  ASSERT_EQ(cell.devices.size(), 4u);
  EXPECT_EQ(cell.devices[2].parameters, "w=650000u l=150000u");
  EXPECT_DOUBLE_EQ(cell.devices[2].width_um, 0.65);
  EXPECT_DOUBLE_EQ(cell.devices[2].length_um, 0.15);
  EXPECT_EQ(cell.internal_gate_nets(), std::vector<std::string>{});
  EXPECT_EQ(cell.internal_nets(), std::vector<std::string>{"mid"});
}

TEST(Netlist, GroupsNeedEveryFieldToMatch) {
  const Subckt cell = read_subckt(hand_spice(), "hand_fingers");
  const auto groups = device_groups(cell);

  // X1 and X8 swap source and drain of X0; X2 to X7 each differ in one field
  ASSERT_EQ(groups.size(), 7u);
  EXPECT_EQ(groups[0].members, (std::vector<std::size_t>{0, 1, 8}));
  for (std::size_t k = 1; k < groups.size(); ++k) {
    EXPECT_EQ(groups[k].members, std::vector<std::size_t>{k + 1});
    EXPECT_EQ(groups[k].name, "X" + std::to_string(k + 1));
  }
}

TEST(Netlist, ShiftedTextMovesGatesAndSignsSources) {
  const Subckt cell = read_subckt(hand_spice(), "hand_nand2");
  const std::string text = shifted_text(cell, {{"X0", 0.02}, {"X2", 0.015}});
  EXPECT_EQ(text,
            ".subckt hand_nand2 A B VGND VNB VPB VPWR Y\n"
            "X0 Y bti_X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
            "X1 VPWR bti_X1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
            "X2 Y bti_X2 mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
            "X3 mid bti_X3 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
            "Vbti_X0 bti_X0 A DC 0.02\n"
            "Vbti_X1 bti_X1 B DC 0\n"
            "Vbti_X2 bti_X2 A DC -0.015\n"
            "Vbti_X3 bti_X3 B DC 0\n"
            ".ends\n");

  EXPECT_EQ(shift_source_name(cell.devices[3]), "Vbti_X3");
  EXPECT_EQ(shift_node_name(cell.devices[3]), "bti_X3");
}

TEST(Netlist, SourceValueSigns) {
  const Subckt cell = read_subckt(hand_spice(), "hand_nand2");
  const Device& pmos = cell.devices[0];
  const Device& nmos = cell.devices[2];
  EXPECT_DOUBLE_EQ(source_value(pmos, 0.02), 0.02);
  EXPECT_DOUBLE_EQ(source_value(nmos, 0.02), -0.02);
  EXPECT_DOUBLE_EQ(source_value(pmos, -0.02), -0.02);
  EXPECT_DOUBLE_EQ(source_value(nmos, -0.02), 0.02);

  const std::string text = shifted_text(cell, {{"X1", -0.02}, {"X3", 0.0123456789012}});
  EXPECT_NE(text.find("Vbti_X1 bti_X1 B DC -0.02\n"), std::string::npos);
  EXPECT_NE(text.find("Vbti_X3 bti_X3 B DC -0.0123456789\n"), std::string::npos);
}

TEST(Netlist, ShiftOfUnknownDeviceThrows) {
  const Subckt cell = read_subckt(hand_spice(), "hand_nand2");
  EXPECT_THROW(shifted_text(cell, {{"X9", 0.02}}), std::invalid_argument);
  EXPECT_THROW(shifted_text(cell, {{"X0", std::nan("")}}), std::invalid_argument);
}

TEST(Netlist, MissingCellThrowsNamingIt) {
  EXPECT_NE(error_of(hand_spice(), "hand_nand3").find("hand_nand3"), std::string::npos);
  EXPECT_NE(error_of(kit_spice(), "nokit_inv_1").find("nokit_inv_1"), std::string::npos);
  EXPECT_NE(error_of(hand_spice() + ".absent", "hand_nand2").find("hand_nand2"),
            std::string::npos);
}

TEST(Netlist, GarbledDeviceThrowsNamingCell) {
  EXPECT_NE(error_of(hand_spice(), "hand_missing_bulk").find("hand_missing_bulk"),
            std::string::npos);
  EXPECT_NE(error_of(hand_spice(), "hand_resistor").find("hand_resistor"), std::string::npos);
  EXPECT_NE(error_of(hand_spice(), "hand_unended").find("hand_unended"), std::string::npos);

  const std::string head = ".subckt bad A Y VGND VNB\n";
  for (const char* line : {"X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=abc l=150000u\n",
                           "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u\n",
                           "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000q l=150000u\n",
                           "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l150000u\n",
                           "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0 l=150000u\n",
                           "M0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n",
                           "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n"})
    EXPECT_THROW(parse_subckt(head + line + ".ends\n", "bad"), std::runtime_error) << line;
  EXPECT_THROW(parse_subckt(head + ".ends\n", "bad"), std::runtime_error);
}

TEST(Netlist, ChannelConnectedStages) {
  std::vector<std::string> rails = {"VPWR", "VGND", "VPB", "VNB", "KAPWR"};
  Subckt inverter = read_subckt(kit_spice(), "sky130_fd_sc_hd__lpflow_clkinvkapwr_8");
  for (int stage : channel_stages(inverter, rails)) EXPECT_EQ(stage, 0);

  // the NAND stage (X1 to X4) and the output inverter (X0, X5)
  Subckt isolation = read_subckt(kit_spice(), "sky130_fd_sc_hd__lpflow_inputiso0n_1");
  std::vector<int> stages = channel_stages(isolation, rails);
  ASSERT_EQ(stages.size(), 6u);
  EXPECT_EQ(stages[0], stages[5]);
  EXPECT_EQ(stages[1], stages[2]);
  EXPECT_EQ(stages[1], stages[3]);
  EXPECT_EQ(stages[1], stages[4]);
  EXPECT_NE(stages[0], stages[1]);
}

}  // namespace
}  // namespace opwear
