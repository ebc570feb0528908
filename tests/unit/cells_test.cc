#include "opwear/cells.h"

#include <gtest/gtest.h>

#include <stdexcept>

#include "opwear/logic.h"

namespace opwear {
namespace {

std::string source_path(const std::string& relative) {
  return std::string(OPWEAR_SOURCE_DIR) + "/" + relative;
}

using Pairs = std::vector<std::pair<std::string, std::string>>;

const std::string buffer_text = R"(name = "hand_buffer"
pg_pins = [["VGND", "primary_ground"], ["VPWR", "primary_power"]]

[[pin]]
name = "A"
direction = "input"
related_power_pin = "VPWR"
related_ground_pin = "VGND"

[[pin]]
name = "X"
direction = "output"
function = "A"
related_power_pin = "VPWR"
related_ground_pin = "VGND"

[[arc]]
pin = "X"
related_pin = "A"
timing_sense = "positive_unate"
timing_type = "combinational"
)";

// the buffer text with one piece replaced
std::string edited(const std::string& from, const std::string& to) {
  std::string text = buffer_text;
  const auto at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  return text.replace(at, from.size(), to);
}

TEST(Cells, BufferTextLoads) {
  const CellDescription cell = parse_cell(buffer_text);
  EXPECT_EQ(cell.name, "hand_buffer");
  EXPECT_EQ(cell.inputs(), std::vector<std::string>{"A"});
  EXPECT_EQ(cell.outputs(), std::vector<std::string>{"X"});
  ASSERT_EQ(cell.arcs.size(), 1u);
  EXPECT_EQ(cell.arcs[0].timing_sense, "positive_unate");
}

TEST(Cells, ClkinvkapwrLoads) {
  const CellDescription cell =
      load_cell(source_path("cells/sky130_fd_sc_hd__lpflow_clkinvkapwr_8.toml"));
  EXPECT_EQ(cell.name, "sky130_fd_sc_hd__lpflow_clkinvkapwr_8");
  EXPECT_EQ(cell.attributes, (Pairs{{"always_on", "true"},
                                    {"cell_footprint", "sky130_fd_sc_hd__clkinvkapwr"}}));
  EXPECT_EQ(cell.pg_pins, (Pairs{{"KAPWR", "backup_power"}, {"VGND", "primary_ground"},
                                 {"VNB", "pwell"}, {"VPB", "nwell"},
                                 {"VPWR", "primary_power"}}));
  EXPECT_EQ(cell.inputs(), std::vector<std::string>{"A"});
  EXPECT_EQ(cell.outputs(), std::vector<std::string>{"Y"});

  const PinDescription& output = cell.pin("Y");
  EXPECT_EQ(output.related_power_pin, "KAPWR");
  EXPECT_EQ(output.related_ground_pin, "VGND");
  EXPECT_EQ(output.attributes, (Pairs{{"power_down_function", "(!KAPWR+VGND)"}}));
  EXPECT_EQ(cell.pin("A").related_power_pin, "KAPWR");

  const Expression function(output.function);
  EXPECT_FALSE(function.evaluate({{"A", true}}));
  EXPECT_TRUE(function.evaluate({{"A", false}}));

  ASSERT_EQ(cell.arcs.size(), 1u);
  EXPECT_EQ(cell.arcs[0].pin, "Y");
  EXPECT_EQ(cell.arcs[0].related_pin, "A");
  EXPECT_EQ(cell.arcs[0].timing_sense, "negative_unate");
  EXPECT_EQ(cell.arcs[0].timing_type, "combinational");
}

TEST(Cells, InputisoLoads) {
  const CellDescription cell =
      load_cell(source_path("cells/sky130_fd_sc_hd__lpflow_inputiso0n_1.toml"));
  EXPECT_EQ(cell.name, "sky130_fd_sc_hd__lpflow_inputiso0n_1");
  EXPECT_EQ(cell.attributes, (Pairs{{"cell_footprint", "sky130_fd_sc_hd__inputiso0n"},
                                    {"is_isolation_cell", "true"}}));
  EXPECT_EQ(cell.pg_pins, (Pairs{{"VGND", "primary_ground"}, {"VNB", "pwell"},
                                 {"VPB", "nwell"}, {"VPWR", "primary_power"}}));
  EXPECT_EQ(cell.inputs(), (std::vector<std::string>{"A", "SLEEP_B"}));
  EXPECT_EQ(cell.outputs(), std::vector<std::string>{"X"});
  EXPECT_EQ(cell.pin("A").attributes, (Pairs{{"isolation_cell_data_pin", "true"}}));
  EXPECT_EQ(cell.pin("SLEEP_B").attributes, (Pairs{{"isolation_cell_enable_pin", "true"}}));
  for (const auto& pin : cell.pins) {
    EXPECT_EQ(pin.related_power_pin, "VPWR") << pin.name;
    EXPECT_EQ(pin.related_ground_pin, "VGND") << pin.name;
  }

  const Expression function(cell.pin("X").function);
  for (bool sleep_b : {false, true})
    for (bool a : {false, true})
      EXPECT_EQ(function.evaluate({{"A", a}, {"SLEEP_B", sleep_b}}), a && sleep_b);

  ASSERT_EQ(cell.arcs.size(), 2u);
  EXPECT_EQ(cell.arcs[0].related_pin, "A");
  EXPECT_EQ(cell.arcs[1].related_pin, "SLEEP_B");
  for (const auto& arc : cell.arcs) {
    EXPECT_EQ(arc.pin, "X");
    EXPECT_EQ(arc.timing_sense, "positive_unate");
    EXPECT_EQ(arc.timing_type, "combinational");
  }
}

TEST(Cells, UnknownPinLookupThrows) {
  EXPECT_THROW(parse_cell(buffer_text).pin("Z"), std::out_of_range);
}

TEST(Cells, BadTextThrows) {
  const std::vector<std::pair<std::string, std::string>> edits = {
      {"name = \"hand_buffer\"", "name = \"hand_buffer\"\nfootprint = \"buf\""},
      {"name = \"hand_buffer\"", ""},
      {"name = \"hand_buffer\"", "name = 4"},
      {"name = \"A\"\n", "name = \"A\"\nslew = \"fast\"\n"},
      {"timing_type = \"combinational\"", "timing_type = \"combinational\"\nwhen = \"A\""},
      {"name = \"A\"\ndirection = \"input\"\n", "name = \"A\"\n"},
      {"direction = \"input\"", "direction = \"inout\""},
      {"function = \"A\"\n", ""},
      {"function = \"A\"", "function = \"A&\""},
      {"related_pin = \"A\"", "related_pin = \"B\""},
      {"pin = \"X\"\nrelated", "pin = \"Z\"\nrelated"},
      {"timing_sense = \"positive_unate\"", "timing_sense = \"unate\""},
      {"timing_sense = \"positive_unate\"\n", ""},
      {"related_power_pin = \"VPWR\"", "related_power_pin = \"KAPWR\""},
      {"[[\"VGND\", \"primary_ground\"]", "[[\"VGND\"]"},
      {"name = \"hand_buffer\"", "name = \"hand_buffer"},
  };
  for (const auto& [from, to] : edits)
    EXPECT_THROW(parse_cell(edited(from, to)), std::runtime_error) << to;
}

TEST(Cells, BadFileThrowsNamingIt) {
  for (const char* name : {"unknown_key", "output_without_function", "arc_unknown_pin"}) {
    const std::string path = source_path("tests/cases/cells/") + name + ".toml";
    try {
      load_cell(path);
      ADD_FAILURE() << path << " loaded";
    } catch (const std::runtime_error& error) {
      EXPECT_NE(std::string(error.what()).find(path), std::string::npos) << error.what();
    }
  }
  EXPECT_THROW(load_cell(source_path("tests/cases/cells/absent.toml")), std::runtime_error);
}

}  // namespace
}  // namespace opwear
