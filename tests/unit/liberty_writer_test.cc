#include "opwear/liberty_writer.h"

#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

using namespace opwear;

namespace {

const std::string kit_path = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const std::string cell_name = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";
const std::string library_name = "opwear_sky130_fd_sc_hd__tt_025C_1v80_aged";
const char* const kinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

const LibertyGroup& kit() {
  static const LibertyGroup library = read_liberty(kit_path);
  return library;
}

// one folder per process, because several build folders may run these tests at once
std::filesystem::path scratch(const std::string& name) {
  const std::filesystem::path folder =
      std::filesystem::path(testing::TempDir()) / ("opwear_liberty_writer_" + std::to_string(getpid()));
  std::filesystem::create_directories(folder);
  return folder / name;
}

std::string read_text(const std::filesystem::path& path) {
  std::ifstream input(path);
  std::ostringstream text;
  text << input.rdbuf();
  return text.str();
}

// every entry differs, between tables too
Table table(int kind, bool sigma, std::size_t rows = 3, std::size_t columns = 4) {
  std::vector<double> slews, loads;
  for (std::size_t i = 0; i < rows; ++i) slews.push_back(0.01 * std::pow(2.5, double(i)));
  for (std::size_t j = 0; j < columns; ++j) loads.push_back(0.0005 * std::pow(3.7, double(j)));
  Table result(slews, loads);
  for (std::size_t i = 0; i < rows; ++i)
    for (std::size_t j = 0; j < columns; ++j)
      result.values(i, j) = (sigma ? 0.00123456789 : 0.0123456789) * (1 + kind * 20 + i * 5 + j * 1.3) +
                            (sigma ? 1e-7 : 0) * (i * columns + j);
  return result;
}

CellOut inverter(std::size_t rows = 3, std::size_t columns = 4) {
  CellOut cell;
  cell.name = cell_name;
  cell.area = 16.2656;
  cell.pg_pins = {{"KAPWR", "backup_power"}, {"VGND", "primary_ground"}, {"VPWR", "primary_power"}};
  cell.attributes = {{"cell_footprint", "sky130_fd_sc_hd__clkinvkapwr"}, {"cell_leakage_power", "0.0068922350"}};

  PinOut input;
  input.description.name = "A";
  input.description.direction = "input";
  input.description.related_power_pin = "KAPWR";
  input.description.related_ground_pin = "VGND";
  input.description.attributes = {{"clock", "false"}};
  input.rise_capacitance = 0.0216;
  input.fall_capacitance = 0.0190;
  input.max_transition = 1.5;

  PinOut output;
  output.description.name = "Y";
  output.description.direction = "output";
  output.description.function = "(!A)";
  output.description.related_power_pin = "KAPWR";
  output.description.related_ground_pin = "VGND";
  output.max_transition = 1.4975;
  output.max_capacitance = 1.42457;

  TimingOut arc;
  arc.related_pin = "A";
  arc.timing_sense = "negative_unate";
  for (int kind = 0; kind < 4; ++kind)
    arc.tables[kinds[kind]] = {table(kind, false, rows, columns), table(kind, true, rows, columns)};
  output.timing.push_back(arc);

  cell.pins = {input, output};
  return cell;
}

void expect_values(const std::vector<double>& read, const Table& written) {
  ASSERT_EQ(read.size(), std::size_t(written.values.size()));
  for (Eigen::Index i = 0; i < written.values.rows(); ++i)
    for (Eigen::Index j = 0; j < written.values.cols(); ++j) {
      const double value = written.values(i, j);
      EXPECT_NEAR(read[i * written.values.cols() + j], value, 1e-9 * std::abs(value)) << i << "," << j;
    }
}

std::size_t count(const std::string& text, const std::string& part) {
  std::size_t found = 0;
  for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++found;
  return found;
}

}  // namespace

TEST(LibertyWriter, RoundTrip) {
  const CellOut cell = inverter();
  const std::filesystem::path path = scratch("round/trip/aged.lib");
  std::filesystem::remove_all(scratch("round"));
  write_liberty(path.string(), kit(), library_name, {"aged corner", "stress 10 years */ duty 0.5"}, {cell});

  const std::string text = read_text(path);
  EXPECT_EQ(text.rfind("/* aged corner */\n", 0), 0u);
  const LibertyGroup library = read_liberty(path.string());
  EXPECT_EQ(library.name(), library_name);

  // tables
  const TimingOut& arc = cell.pins[1].timing[0];
  for (const char* kind : kinds) {
    const TablePair& pair = arc.tables.at(kind);
    expect_values(kit_table(library, cell_name, "Y", "A", kind), pair.mean);
    expect_values(kit_table(library, cell_name, "Y", "A", std::string("ocv_sigma_") + kind), pair.sigma);
  }
  const KitGrid grid = kit_grid(library, cell_name, "Y", "A");
  ASSERT_EQ(grid.index1.size(), 3u);
  ASSERT_EQ(grid.index2.size(), 4u);
  for (std::size_t k = 0; k < 3; ++k) EXPECT_NEAR(grid.index1[k], arc.tables.at("cell_rise").mean.index1[k], 1e-12);
  for (std::size_t k = 0; k < 4; ++k) EXPECT_NEAR(grid.index2[k], arc.tables.at("cell_rise").mean.index2[k], 1e-12);

  // cell and pins
  const LibertyGroup& written = *library.group("cell", cell_name);
  EXPECT_DOUBLE_EQ(kit_area(library, cell_name), 16.2656);
  EXPECT_TRUE(written.attribute("cell_footprint")->quoted);
  EXPECT_FALSE(written.attribute("cell_leakage_power")->quoted);
  EXPECT_EQ(written.groups_of("pg_pin").size(), 3u);
  EXPECT_EQ(written.group("pg_pin", "KAPWR")->attribute("pg_type")->value, "backup_power");
  EXPECT_EQ(written.group("pg_pin", "VPWR")->attribute("voltage_name")->value, "VPWR");

  const LibertyGroup& input = *written.group("pin", "A");
  EXPECT_DOUBLE_EQ(std::stod(input.attribute("capacitance")->value), 0.0203);
  EXPECT_DOUBLE_EQ(std::stod(input.attribute("rise_capacitance")->value), 0.0216);
  EXPECT_DOUBLE_EQ(std::stod(input.attribute("fall_capacitance")->value), 0.0190);
  EXPECT_EQ(input.attribute("clock")->value, "false");
  EXPECT_EQ(input.attribute("function"), nullptr);
  EXPECT_EQ(input.attribute("max_capacitance"), nullptr);

  const LibertyGroup& output = *written.group("pin", "Y");
  EXPECT_EQ(output.attribute("function")->value, "(!A)");
  EXPECT_EQ(output.attribute("related_power_pin")->value, "KAPWR");
  EXPECT_EQ(output.attribute("capacitance"), nullptr);
  EXPECT_DOUBLE_EQ(std::stod(output.attribute("max_capacitance")->value), 1.42457);
  const LibertyGroup& timing = *output.groups_of("timing").at(0);
  EXPECT_EQ(timing.attribute("timing_sense")->value, "negative_unate");
  EXPECT_EQ(timing.attribute("timing_type")->value, "combinational");
  EXPECT_EQ(timing.attribute("when"), nullptr);
  const LibertyGroup& sigma = timing.groups.at(1);
  EXPECT_EQ(sigma.type, "ocv_sigma_cell_rise");
  EXPECT_EQ(sigma.name(), "del_1_3_4");
  EXPECT_EQ(sigma.attribute("sigma_type")->value, "early_and_late");

  // header
  EXPECT_TRUE(library.groups_of("wire_load").empty());
  EXPECT_EQ(library.attribute("default_wire_load"), nullptr);
  EXPECT_EQ(library.attribute("default_wire_load_mode"), nullptr);
  EXPECT_EQ(count(text, "voltage_map("), 8u);
  EXPECT_EQ(count(text, "define("), 10u);
  EXPECT_NE(library.group("operating_conditions", "tt_025C_1v80"), nullptr);
  EXPECT_NE(library.group("normalized_driver_waveform", "driver_waveform_template"), nullptr);
  EXPECT_TRUE(library.attribute("time_unit")->quoted);
  EXPECT_EQ(library.attribute("capacitive_load_unit")->args_quoted, (std::vector<bool>{false, true}));

  const KitConditions fresh = kit_conditions(kit());
  const KitConditions copied = kit_conditions(library);
  EXPECT_EQ(copied.voltage, fresh.voltage);
  EXPECT_EQ(copied.slew_upper_fall, fresh.slew_upper_fall);
  EXPECT_EQ(copied.capacitance_unit_f, fresh.capacitance_unit_f);

  // one template per table size, placeholders for indices
  const LibertyGroup* added = library.group("lu_table_template", "del_1_3_4");
  ASSERT_NE(added, nullptr);
  EXPECT_EQ(added->attribute("variable_1")->value, "input_net_transition");
  EXPECT_EQ(added->attribute("variable_2")->value, "total_output_net_capacitance");
  EXPECT_EQ(parse_numbers(added->attribute("index_2")->args.at(0)), (std::vector<double>{1, 2, 3, 4}));
  EXPECT_EQ(count(text, "lu_table_template (\"del_1_3_4\")"), 1u);
}

TEST(LibertyWriter, KitTemplateNotRepeated) {
  const std::string text = liberty_text(kit(), library_name, {}, {inverter(7, 7)});
  EXPECT_EQ(count(text, "lu_table_template (\"del_1_7_7\")"), 1u);
  EXPECT_EQ(text.rfind("library (", 0), 0u);
}

TEST(LibertyWriter, BadTablesThrow) {
  CellOut cell = inverter();
  cell.pins[1].timing[0].tables.at("cell_fall").sigma.index2.back() += 1e-3;
  EXPECT_THROW(liberty_text(kit(), library_name, {}, {cell}), LibertyError);

  cell = inverter();
  cell.pins[1].timing[0].tables.at("cell_fall").sigma.index1.front() -= 1e-3;
  EXPECT_THROW(liberty_text(kit(), library_name, {}, {cell}), LibertyError);

  cell = inverter();
  cell.pins[1].timing[0].tables.at("rise_transition").mean.values.resize(3, 3);
  EXPECT_THROW(liberty_text(kit(), library_name, {}, {cell}), LibertyError);

  cell = inverter();
  cell.pins[1].timing[0].tables.at("fall_transition").sigma.values(2, 3) = std::nan("");
  EXPECT_THROW(liberty_text(kit(), library_name, {}, {cell}), LibertyError);

  cell = inverter();
  cell.pins[0].description.direction.clear();
  EXPECT_THROW(liberty_text(kit(), library_name, {}, {cell}), LibertyError);

  cell = inverter();
  cell.pins[1].timing[0].tables["rise_constraint"] = cell.pins[1].timing[0].tables.at("cell_rise");
  EXPECT_THROW(liberty_text(kit(), library_name, {}, {cell}), LibertyError);
}

TEST(LibertyWriter, SigmaOnAGridOfItsOwn) {
  CellOut cell = inverter();
  Table& mean = cell.pins[1].timing[0].tables.at("cell_fall").mean;
  std::vector<double> slews = mean.index1, loads = mean.index2;
  slews.insert(slews.begin() + 1, 0.016);
  loads.insert(loads.begin() + 2, 0.004);
  loads.insert(loads.begin() + 1, 0.001);
  Table sigma(slews, loads);
  for (Eigen::Index i = 0; i < sigma.values.rows(); ++i)
    for (Eigen::Index j = 0; j < sigma.values.cols(); ++j) sigma.values(i, j) = 0.001 * (1 + i * 6 + j);
  cell.pins[1].timing[0].tables.at("cell_fall").sigma = sigma;

  const std::string text = liberty_text(kit(), library_name, {}, {cell});
  EXPECT_EQ(count(text, "lu_table_template (\"del_1_4_6\")"), 1u) << text;
  EXPECT_EQ(count(text, "ocv_sigma_cell_fall (\"del_1_4_6\")"), 1u) << text;
  EXPECT_EQ(count(text, "cell_fall (\"del_1_3_4\")"), 1u) << text;
  EXPECT_NE(text.find("index_2(\"0.0005, 0.001, 0.00185, 0.004, 0.006845, 0.0253265\")"), std::string::npos) << text;
}

TEST(LibertyWriter, PgPinAttributes) {
  CellOut cell = inverter();
  cell.pg_pin_attributes["VGND"] = {{"related_bias_pin", "VNB"}};
  const std::string text = liberty_text(kit(), library_name, {}, {cell});
  EXPECT_NE(text.find("pg_pin (\"VGND\") {\n            pg_type : \"primary_ground\";\n            voltage_name : \"VGND\";\n"
                      "            related_bias_pin : \"VNB\";\n        }"),
            std::string::npos)
      << text;

  cell.pg_pin_attributes["VSUB"] = {{"physical_connection", "device_layer"}};
  EXPECT_THROW(liberty_text(kit(), library_name, {}, {cell}), LibertyError);
}

TEST(LibertyWriter, UnwritablePathThrows) {
  const std::filesystem::path blocker = scratch("blocker");
  std::ofstream(blocker) << "x";
  EXPECT_THROW(write_liberty((blocker / "aged.lib").string(), kit(), library_name, {}, {inverter()}), LibertyError);
}

// a missing sta fails the test, because the shell reports status 127
TEST(LibertyWriter, OpenStaReadsWithoutWarning) {
  const std::filesystem::path library = scratch("sta/aged.lib");
  const std::filesystem::path script = scratch("sta/read.tcl");
  const std::filesystem::path log = scratch("sta/read.log");
  write_liberty(library.string(), kit(), library_name, {"opensta read check"}, {inverter()});
  std::ofstream(script) << "read_liberty " << library.string() << "\n"
                        << "puts \"cells [llength [get_lib_cells " << library_name << "/*]]\"\n";

  const std::string command = "sta -no_init -no_splash -exit " + script.string() + " > " + log.string() + " 2>&1";
  const int status = std::system(command.c_str());
  const std::string output = read_text(log);
  EXPECT_EQ(status, 0) << output;
  EXPECT_EQ(output.find("Warning"), std::string::npos) << output;
  EXPECT_EQ(output.find("Error"), std::string::npos) << output;
  EXPECT_NE(output.find("cells 1"), std::string::npos) << output;
}
