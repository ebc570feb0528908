#include "opwear/liberty_reader.h"

#include <gtest/gtest.h>

#include <string>

using namespace opwear;

namespace {

const std::string kit_path = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const std::string clock_inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";

std::string case_path(const std::string& name) {
  return std::string(OPWEAR_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

const LibertyGroup& kit() {
  static const LibertyGroup library = read_liberty(kit_path);
  return library;
}

// the line number named in a parse error
int error_line(const std::string& text) {
  try {
    parse_liberty(text);
  } catch (const LibertyError& error) {
    const std::string message = error.what();
    const std::size_t at = message.find("line ");
    if (at == std::string::npos) return -1;
    return std::stoi(message.substr(at + 5));
  }
  return 0;
}

const std::string header_body =
    "  time_unit : \"1ns\";\n"
    "  capacitive_load_unit (1, pf);\n"
    "  default_operating_conditions : typ;\n"
    "  operating_conditions (typ) { voltage : 1.2; temperature : -40; }\n"
    "  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;\n"
    "  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;\n"
    "  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;\n"
    "  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;\n"
    "  slew_derate_from_library : 1;\n";

std::string without(const std::string& text, const std::string& part) {
  std::string result = text;
  const std::size_t at = result.find(part);
  EXPECT_NE(at, std::string::npos) << part;
  result.erase(at, part.size());
  return result;
}

}  // namespace

TEST(LibertyReader, SmallLibraryStructure) {
  const LibertyGroup library = read_liberty(case_path("small.lib"));
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.name(), "probe_lib");

  const LibertyAttribute* define = library.attribute("define");
  ASSERT_NE(define, nullptr);
  EXPECT_TRUE(define->complex);
  EXPECT_EQ(define->args, (std::vector<std::string>{"soak_hours", "cell", "float"}));

  const LibertyAttribute* model = library.attribute("delay_model");
  ASSERT_NE(model, nullptr);
  EXPECT_FALSE(model->complex);
  EXPECT_EQ(model->value, "table_lookup");
  EXPECT_FALSE(model->quoted);
  EXPECT_TRUE(library.attribute("time_unit")->quoted);

  const LibertyAttribute* voltage_map = library.attribute("voltage_map");
  ASSERT_NE(voltage_map, nullptr);
  EXPECT_EQ(voltage_map->args, (std::vector<std::string>{"VDD", "1.65"}));
  EXPECT_EQ(voltage_map->args_quoted, (std::vector<bool>{false, false}));

  ASSERT_EQ(library.groups_of("cell").size(), 2u);
  EXPECT_NE(library.group("cell", "buf_probe"), nullptr);
  EXPECT_EQ(library.group("cell", "nokit"), nullptr);
  EXPECT_DOUBLE_EQ(kit_area(library, "nand_probe"), 3.25);
  EXPECT_DOUBLE_EQ(kit_area(library, "buf_probe"), 15);

  const LibertyGroup* pin = library.group("cell", "nand_probe")->group("pin", "Z");
  ASSERT_NE(pin, nullptr);
  EXPECT_EQ(pin->attribute("function")->value, "!(A B)");
  const LibertyGroup* timing = pin->groups_of("timing").at(0);
  EXPECT_TRUE(timing->names.empty());
  const LibertyGroup& table = timing->groups.at(0);
  EXPECT_EQ(table.type, "cell_rise");
  EXPECT_EQ(table.name(), "tmpl_2x3");
  EXPECT_EQ(table.attribute("values")->args.size(), 2u);
}

TEST(LibertyReader, SmallLibraryTables) {
  const LibertyGroup library = read_liberty(case_path("small.lib"));
  const KitGrid grid = kit_grid(library, "nand_probe", "Z", "A");
  EXPECT_EQ(grid.index1, (std::vector<double>{0.1, 0.4}));
  EXPECT_EQ(grid.index2, (std::vector<double>{0.001, 0.002, 0.008}));
  EXPECT_EQ(kit_table(library, "nand_probe", "Z", "A", "cell_rise"),
            (std::vector<double>{1.5, 2.5, 3.5, 4.5, 5.5, 6.5}));
  EXPECT_THROW(kit_table(library, "nand_probe", "Z", "A", "cell_fall"), LibertyError);
}

TEST(LibertyReader, SmallLibraryConditions) {
  const KitConditions conditions = kit_conditions(read_liberty(case_path("small.lib")));
  EXPECT_EQ(conditions.operating_conditions, "hot");
  EXPECT_DOUBLE_EQ(conditions.voltage, 1.65);
  EXPECT_DOUBLE_EQ(conditions.temperature, 85);
  EXPECT_DOUBLE_EQ(conditions.input_threshold_rise, 0.4);
  EXPECT_DOUBLE_EQ(conditions.input_threshold_fall, 0.6);
  EXPECT_DOUBLE_EQ(conditions.output_threshold_rise, 0.45);
  EXPECT_DOUBLE_EQ(conditions.output_threshold_fall, 0.55);
  EXPECT_DOUBLE_EQ(conditions.slew_lower_rise, 0.1);
  EXPECT_DOUBLE_EQ(conditions.slew_upper_rise, 0.9);
  EXPECT_DOUBLE_EQ(conditions.slew_lower_fall, 0.3);
  EXPECT_DOUBLE_EQ(conditions.slew_upper_fall, 0.7);
  EXPECT_DOUBLE_EQ(conditions.slew_derate, 0.5);
  EXPECT_DOUBLE_EQ(conditions.time_unit_s, 1e-12);
  EXPECT_DOUBLE_EQ(conditions.capacitance_unit_f, 2e-15);
}

TEST(LibertyReader, ParseNumbers) {
  EXPECT_EQ(parse_numbers("0.01, 0.02"), (std::vector<double>{0.01, 0.02}));
  EXPECT_EQ(parse_numbers(" -1.5e-3,2 "), (std::vector<double>{-1.5e-3, 2}));
  EXPECT_THROW(parse_numbers("0.01, 0.0x2"), LibertyError);
  EXPECT_THROW(parse_numbers("0.01,, 0.02"), LibertyError);
  EXPECT_THROW(parse_numbers("0.01 0.02"), LibertyError);
  EXPECT_THROW(parse_numbers(""), LibertyError);
}

TEST(LibertyReader, GarbledInputThrowsWithLine) {
  EXPECT_EQ(error_line("library (x) {\n  area : 1;\n  cell (a) {\n    area : 2;\n}\n"), 1);
  EXPECT_EQ(error_line("library (x) {\n  cell (a) {\n    area : 2;\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n}\n}\n"), 3);
  EXPECT_EQ(error_line("library (x) {\n  area : 1\n  slew : 2;\n}\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n  index_1 (\"1, 2\")\n  area : 1;\n}\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n  a : 1;\n  name : \"open;\n  b : 2;\n}\n"), 3);
  EXPECT_EQ(error_line("library (x) {\n  /* never closed\n}\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n  values (\"1\" \"2\");\n}\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n  area : ;\n}\n"), 2);
  EXPECT_EQ(error_line("library (x) {\n  area : 1; \\ x\n}\n"), 2);
  EXPECT_EQ(error_line("area : 1;\n"), 1);
  EXPECT_EQ(error_line(""), 1);
}

TEST(LibertyReader, MissingFileThrows) {
  EXPECT_THROW(read_liberty(case_path("nokit.lib")), LibertyError);
}

TEST(LibertyReader, KitConditions) {
  const KitConditions conditions = kit_conditions(kit());
  EXPECT_EQ(conditions.operating_conditions, "tt_025C_1v80");
  EXPECT_DOUBLE_EQ(conditions.voltage, 1.8);
  EXPECT_DOUBLE_EQ(conditions.temperature, 25);
  EXPECT_DOUBLE_EQ(conditions.input_threshold_rise, 0.5);
  EXPECT_DOUBLE_EQ(conditions.input_threshold_fall, 0.5);
  EXPECT_DOUBLE_EQ(conditions.output_threshold_rise, 0.5);
  EXPECT_DOUBLE_EQ(conditions.output_threshold_fall, 0.5);
  EXPECT_DOUBLE_EQ(conditions.slew_lower_rise, 0.2);
  EXPECT_DOUBLE_EQ(conditions.slew_upper_rise, 0.8);
  EXPECT_DOUBLE_EQ(conditions.slew_lower_fall, 0.2);
  EXPECT_DOUBLE_EQ(conditions.slew_upper_fall, 0.8);
  EXPECT_DOUBLE_EQ(conditions.slew_derate, 1);
  EXPECT_DOUBLE_EQ(conditions.time_unit_s, 1e-9);
  EXPECT_DOUBLE_EQ(conditions.capacitance_unit_f, 1e-12);
}

TEST(LibertyReader, HeaderConditions) {
  const std::string header = "library (h) {\n" + header_body + "}\n";
  const KitConditions conditions = kit_conditions(parse_liberty(header));
  EXPECT_DOUBLE_EQ(conditions.voltage, 1.2);
  EXPECT_DOUBLE_EQ(conditions.temperature, -40);

  // every figure must be present
  for (const std::string part :
       {"input_threshold_pct_rise : 50;", "input_threshold_pct_fall : 50;", "output_threshold_pct_rise : 50;",
        "output_threshold_pct_fall : 50;", "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_rise : 80;", "slew_lower_threshold_pct_fall : 20;",
        "slew_upper_threshold_pct_fall : 80;", "slew_derate_from_library : 1;", "time_unit : \"1ns\";",
        "capacitive_load_unit (1, pf);", "default_operating_conditions : typ;", "voltage : 1.2;",
        "temperature : -40;"})
    EXPECT_THROW(kit_conditions(parse_liberty(without(header, part))), LibertyError) << part;

  // garbled figures
  for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
           {"\"1ns\"", "\"1nokit\""}, {"\"1ns\"", "\"xns\""}, {"(1, pf)", "(1, pv)"}, {"(1, pf)", "(1)"},
           {"voltage : 1.2", "voltage : 1.2.3"}, {"default_operating_conditions : typ", "default_operating_conditions : nokit"}}) {
    std::string garbled = header;
    garbled.replace(garbled.find(from), from.size(), to);
    EXPECT_THROW(kit_conditions(parse_liberty(garbled)), LibertyError) << to;
  }
}

TEST(LibertyReader, KitGridClockInverter) {
  const KitGrid grid = kit_grid(kit(), clock_inverter, "Y", "A");
  ASSERT_EQ(grid.index1.size(), 7u);
  ASSERT_EQ(grid.index2.size(), 7u);
  EXPECT_DOUBLE_EQ(grid.index1.front(), 0.01);
  EXPECT_DOUBLE_EQ(grid.index2.front(), 0.0005);
  EXPECT_DOUBLE_EQ(grid.index1.back(), 1.5);
  EXPECT_DOUBLE_EQ(grid.index2.back(), 1.42457);

  EXPECT_THROW(kit_grid(kit(), "sky130_fd_sc_hd__nokit_1", "Y", "A"), LibertyError);
  EXPECT_THROW(kit_grid(kit(), clock_inverter, "X", "A"), LibertyError);
  EXPECT_THROW(kit_grid(kit(), clock_inverter, "Y", "B"), LibertyError);
  EXPECT_THROW(kit_grid(kit(), clock_inverter, "A", "Y"), LibertyError);
}

TEST(LibertyReader, KitTableAndArea) {
  const std::vector<double> rise = kit_table(kit(), clock_inverter, "Y", "A", "cell_rise");
  ASSERT_EQ(rise.size(), 49u);
  EXPECT_DOUBLE_EQ(rise.front(), 0.0171969);
  EXPECT_DOUBLE_EQ(rise[7], 0.0229673);
  EXPECT_DOUBLE_EQ(rise.back(), 1.6831847);
  EXPECT_DOUBLE_EQ(kit_table(kit(), clock_inverter, "Y", "A", "fall_transition").back(), 1.4975294);
  EXPECT_DOUBLE_EQ(kit_area(kit(), clock_inverter), 16.2656);
  EXPECT_THROW(kit_area(kit(), "sky130_fd_sc_hd__nokit_1"), LibertyError);
  EXPECT_THROW(kit_table(kit(), clock_inverter, "Y", "A", "rise_constraint"), LibertyError);
}

TEST(LibertyReader, KitWholeFile) {
  EXPECT_GT(kit().groups_of("cell").size(), 400u);
  const LibertyGroup* latch = kit().group("cell", "sky130_fd_sc_hd__dlclkp_1");
  ASSERT_NE(latch, nullptr);
  const LibertyGroup* statetable = latch->groups_of("statetable").at(0);
  EXPECT_EQ(statetable->names, (std::vector<std::string>{"CLK GATE", "M0"}));
}
