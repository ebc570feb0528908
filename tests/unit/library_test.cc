#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "opwear/ageing.h"
#include "opwear/derive.h"
#include "opwear/library.h"
#include "opwear/liberty_reader.h"
#include "support.h"

namespace opwear {
namespace {

using support::read_text;
using support::source_dir;

namespace fs = std::filesystem;

std::string scratch(const std::string& name) {
  fs::path folder = fs::path(testing::TempDir()) / ("opwear_library_" + std::to_string(::getpid())) / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

const char* kCell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";

// two groups of the kit's netlist, tables whose entries all differ
CellModel inverter_model() {
  CellModel model;
  model.cell = kCell;
  model.kit_corner = "tt_025C_1v80";
  model.step_v = 0.02;
  model.mu_max_v = 0.05;
  model.area = 16.2656;
  GroupModel pmos{"X0", {"X0", "X3", "X6", "X8", "X10", "X11", "X12", "X13", "X14", "X15", "X16", "X19"}, true, "A", 1.0, 0.15};
  GroupModel nmos{"X1", {"X1", "X2", "X4", "X5", "X7", "X9", "X17", "X18"}, false, "A", 0.42, 0.15};
  model.groups = {pmos, nmos};
  model.levels.inputs = {"A"};
  model.levels.nets = {"Y"};
  model.levels.high = {{true}, {false}};
  model.capacitance["A"] = {0.0180, 0.0179};
  model.max_transition["A"] = 1.5;

  ArcModel arc;
  arc.description = {"Y", "A", "negative_unate", "combinational"};
  arc.side_levels = {};
  arc.index1 = {0.01, 0.1};
  arc.index2 = {0.001, 0.01, 0.1};
  arc.term_index1 = arc.index1;
  arc.term_index2 = arc.index2;
  for (std::size_t t = 0; t < kTableNames.size(); ++t) {
    TableModel table;
    table.fresh = Eigen::MatrixXd(2, 3);
    table.fresh << 0.011, 0.023, 0.145, 0.032, 0.051, 0.187;
    table.fresh.array() += 0.001 * t;
    Eigen::MatrixXd slope = Eigen::MatrixXd::Constant(2, 3, 0.05 + 0.01 * t);
    Eigen::MatrixXd curvature = Eigen::MatrixXd::Constant(2, 3, 0.1);
    table.slope = {slope, slope * 0.2};
    table.curvature = {curvature, curvature * 0.5};
    table.finger_curvature = {curvature * 0.02, curvature * 0.05};
    arc.fresh[kTableNames[t]] = table.fresh;
    arc.terms[kTableNames[t]] = table;
    // a quadratic response seen from 50 mV, where S + H mu meets the slope
    table.finger_curvature.clear();
    for (std::size_t g = 0; g < 2; ++g) table.slope[g] += table.curvature[g] * 0.05;
    arc.stressed[kTableNames[t]] = table;
  }
  model.arcs.push_back(arc);
  return model;
}

std::vector<double> table_values(const LibertyGroup& library, const std::string& table) {
  return kit_table(library, kCell, "Y", "A", table);
}

std::vector<double> sigma_values(const LibertyGroup& library, const std::string& table) {
  const LibertyGroup* cell = library.group("cell", kCell);
  const LibertyGroup* pin = cell->group("pin", "Y");
  const LibertyGroup* timing = pin->groups_of("timing").front();
  const LibertyGroup* sigma = timing->groups_of("ocv_sigma_" + table).front();
  std::string joined;
  for (const auto& row : sigma->attribute("values")->args) joined += (joined.empty() ? "" : ",") + row;
  return parse_numbers(joined);
}

TEST(Library, AgedTablesNetlistAndShiftTable) {
  std::string build = scratch("aged");
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80_aged_df90.toml");
  corner.cells = {kCell};
  LibraryOutputs outputs = write_corner({inverter_model()}, corner, build, source_dir() + "/cells", "test");
  EXPECT_TRUE(outputs.left_out.empty());

  // pMOS at DF 0.9 and nMOS at 0.1: 46.1164 and 23.7744 mV
  double mu_p = 0.0461164, mu_n = 0.0237744;
  std::string netlist = read_text(outputs.netlists.at(0));
  EXPECT_NE(netlist.find("Vbti_X0 bti_X0 A DC 0.0461164"), std::string::npos) << netlist;
  EXPECT_NE(netlist.find("Vbti_X18 bti_X18 A DC -0.0237744"), std::string::npos) << netlist;
  std::string shifts = read_text(outputs.shift_tables.at(0));
  EXPECT_NE(shifts.find("X19,pmos,1,0.15,0.9,0.922329,27.6699,1.66667,46.1164,15.9286"), std::string::npos) << shifts;

  LibertyGroup library = read_liberty(outputs.liberty);
  EXPECT_EQ(library.name(), "opwear_sky130_fd_sc_hd__tt_025C_1v80_aged_df90");
  std::vector<double> rise = table_values(library, "cell_rise");
  ASSERT_EQ(rise.size(), 6u);
  double slope = 0.05, curvature = 0.1;
  double expected = 0.011 + slope * mu_p + 0.5 * curvature * mu_p * mu_p + 0.2 * slope * mu_n +
                    0.5 * 0.5 * curvature * mu_n * mu_n;
  EXPECT_NEAR(rise[0], expected, 1e-8);  // the hand shifts carry six digits

  // first order per finger: k ((S + H mu) / k)^2 sigma^2 summed over both groups
  double sigma_p = 0.0159286, sigma_n = 0.0169908;
  double finger_p = (slope + curvature * mu_p) / 12, finger_n = (0.2 * slope + 0.5 * curvature * mu_n) / 8;
  double variance = 12 * finger_p * finger_p * sigma_p * sigma_p + 8 * finger_n * finger_n * sigma_n * sigma_n;
  EntryTerms terms;
  terms.slope = {slope + curvature * mu_p, 0.2 * slope + 0.5 * curvature * mu_n};
  terms.whole = {curvature, 0.5 * curvature};
  terms.finger = {0.02 * curvature, 0.05 * curvature};
  VarianceParts parts = entry_variance(terms, inverter_model().groups, group_shifts(inverter_model(), corner));
  EXPECT_NEAR(parts.first, variance, 1e-12);
  EXPECT_GT(parts.second, 0);
  EXPECT_NEAR(sigma_values(library, "cell_rise")[4], std::sqrt(variance + parts.second), 2e-7);
}

TEST(Library, DerivedTablesKeepTheirOwnGrid) {
  std::string build = scratch("derived");
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80_aged_df90.toml");
  corner.cells = {kCell};
  CellModel model = inverter_model();
  AgedTables aged;
  aged.index1 = {0.01, 0.0316228, 0.1};
  aged.index2 = {0.001, 0.01, 0.1};
  for (std::size_t t = 0; t < kTableNames.size(); ++t) {
    Table mean(aged.index1, aged.index2), sigma(aged.index1, aged.index2);
    for (int i = 0; i < 3; ++i)
      for (int j = 0; j < 3; ++j) {
        mean.values(i, j) = 0.02 + 0.01 * i + 0.001 * j + 0.0001 * t;
        sigma.values(i, j) = 0.001 + 0.0001 * i + 0.00001 * j + 0.000001 * t;
      }
    aged.mean[kTableNames[t]] = mean;
    aged.sigma[kTableNames[t]] = sigma;
  }
  model.arcs[0].aged = aged;
  LibraryOutputs outputs = write_corner({model}, corner, build, source_dir() + "/cells", "test");
  LibertyGroup library = read_liberty(outputs.liberty);

  KitGrid grid = kit_grid(library, kCell, "Y", "A");
  ASSERT_EQ(grid.index1.size(), 3u);
  EXPECT_NEAR(grid.index1[1], 0.0316228, 1e-9);
  ASSERT_EQ(grid.index2.size(), 3u);
  std::vector<double> fall = table_values(library, "cell_fall");
  ASSERT_EQ(fall.size(), 9u);
  EXPECT_NEAR(fall[3 * 1 + 2], 0.02 + 0.01 + 0.002 + 0.0001, 1e-9);
  std::vector<double> sigma = sigma_values(library, "fall_transition");
  ASSERT_EQ(sigma.size(), 9u);
  EXPECT_NEAR(sigma[3 * 2 + 1], 0.001 + 0.0002 + 0.00001 + 0.000003, 1e-9);
  EXPECT_NEAR(sigma_values(library, "cell_rise")[3 * 2 + 1], 0.001 + 0.0002 + 0.00001, 1e-9);
}

// the kit's grid with constant terms, so that only the workload decides
CellModel inverter_on_kit_grid() {
  CellModel model = inverter_model();
  KitGrid grid = kit_grid(read_liberty(kit_liberty_path("tt_025C_1v80")), kCell, "Y", "A");
  ArcModel& arc = model.arcs[0];
  arc.index1 = arc.term_index1 = grid.index1;
  arc.index2 = arc.term_index2 = grid.index2;
  auto spread = [&](Eigen::MatrixXd& term) {
    term = Eigen::MatrixXd::Constant(grid.index1.size(), grid.index2.size(), term(0, 0));
  };
  for (auto* level : {&arc.terms, &arc.stressed})
  for (auto& [name, table] : *level) {
    spread(table.fresh);
    for (auto* terms : {&table.slope, &table.curvature, &table.finger_curvature})
      for (auto& term : *terms) spread(term);
  }
  for (auto& [name, table] : arc.terms) arc.fresh[name] = table.fresh;
  return model;
}

TEST(Library, DeriveRefusesACornerJustPastMuMax) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80_aged_df90.toml");
  corner.cells = {kCell};
  CellModel model = inverter_on_kit_grid();
  std::vector<GroupShift> shifts = group_shifts(model, corner);
  ASSERT_GT(shifts[0].figures.mean_v, shifts[1].figures.mean_v);
  model.mu_max_v = shifts[0].figures.mean_v * (1 - 1e-9);

  CharacteriseOptions options;
  options.build_dir = scratch("mu_max");
  options.cells_dir = source_dir() + "/cells";
  options.deck_path = source_dir() + "/decks/arc.sp";
  try {
    derive_aged({model}, corner, options);
    FAIL() << "a corner past mu_max was derived";
  } catch (const std::runtime_error& error) {
    std::string text = error.what();
    EXPECT_NE(text.find(std::string(kCell) + ": group X0"), std::string::npos) << text;
    EXPECT_NE(text.find("mu_max"), std::string::npos) << text;
  }
  EXPECT_FALSE(fs::exists(options.build_dir + "/cache/results.sqlite"));
}

TEST(Library, ShiftsAloneMatchTheCornersNetlistAndTable) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80_aged_df90.toml");
  corner.cells = {kCell};
  LibraryOutputs whole = write_corner({inverter_model()}, corner, scratch("whole"), source_dir() + "/cells", "test");
  LibraryOutputs shifts;
  std::string build = scratch("shifts_alone");
  write_shifts({inverter_model()}, corner, build, shifts);
  ASSERT_EQ(shifts.netlists.size(), 1u);
  ASSERT_EQ(shifts.shift_tables.size(), 1u);
  EXPECT_EQ(read_text(shifts.netlists[0]), read_text(whole.netlists.at(0)));
  EXPECT_EQ(read_text(shifts.shift_tables[0]), read_text(whole.shift_tables.at(0)));
  EXPECT_TRUE(shifts.liberty.empty());
  EXPECT_FALSE(std::filesystem::exists(build + "/lib"));
}

TEST(Library, FreshCornerWritesThePlainNetlist) {
  std::string build = scratch("fresh");
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80.toml");
  corner.cells = {kCell};
  LibraryOutputs outputs = write_corner({inverter_model()}, corner, build, source_dir() + "/cells", "test");
  std::string netlist = read_text(outputs.netlists.at(0));
  EXPECT_EQ(netlist.find("Vbti"), std::string::npos);
  EXPECT_NE(netlist.find("X0 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"), std::string::npos);
  EXPECT_TRUE(outputs.shift_tables.empty());
  std::vector<double> rise = table_values(read_liberty(outputs.liberty), "cell_rise");
  EXPECT_NEAR(rise[5], 0.187, 1e-12);
}

TEST(Library, ArcPastTheBoundIsLeftOut) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80_aged.toml");
  corner.cells = {kCell};
  CellModel model = inverter_model();

  // 4.9% at a 100 ps midpoint stays in, 5.1% leaves the arc out
  model.arcs[0].misses = {{"cell_fall", 0.03, 0.003, 0.100, 0.1049}};
  LibraryOutputs kept = write_corner({model}, corner, scratch("kept"), source_dir() + "/cells", "test");
  EXPECT_TRUE(kept.left_out.empty());

  model.arcs[0].misses.push_back({"cell_rise", 0.03, 0.003, 0.100, 0.1051});
  LibraryOutputs dropped = write_corner({model}, corner, scratch("dropped"), source_dir() + "/cells", "test");
  ASSERT_EQ(dropped.left_out.size(), 1u);
  EXPECT_NE(dropped.left_out[0].find("sky130_fd_sc_hd__lpflow_clkinvkapwr_8 A->Y cell_rise misses by 5.1 ps"),
            std::string::npos)
      << dropped.left_out[0];
  EXPECT_EQ(read_liberty(dropped.liberty).group("cell", kCell), nullptr);
  EXPECT_NE(read_text(dropped.liberty).find("/* Left out: cell " + std::string(kCell) + ", as an arc of it is. */"),
            std::string::npos);
}

TEST(Library, CellWithOneArcLeftOutGoesOutWhole) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80_aged.toml");
  corner.cells = {kCell};
  CellModel model = inverter_model();
  ArcModel second = model.arcs[0];
  second.description.related_pin = "B";
  model.arcs.push_back(second);
  for (bool first_missed : {true, false}) {
    std::string pin = first_missed ? "A" : "B", kept = first_missed ? "B" : "A";
    std::vector<SigmaMiss> misses = {{kCell, pin, "rise_transition 23% high"}};
    LibraryOutputs outputs =
        write_corner({model}, corner, scratch("one_of_two_" + pin), source_dir() + "/cells", "test", misses);
    ASSERT_EQ(outputs.left_out.size(), 2u);
    EXPECT_EQ(outputs.left_out[0], std::string(kCell) + " " + pin + "->Y rise_transition 23% high");
    EXPECT_EQ(outputs.left_out[1], std::string(kCell) + " " + kept + "->Y left out with its cell, whose other arcs are left out");
    EXPECT_EQ(read_liberty(outputs.liberty).group("cell", kCell), nullptr);
    EXPECT_NE(read_text(outputs.liberty).find("/* Left out: " + std::string(kCell) + " " + kept + "->Y left out"),
              std::string::npos);
  }
}

TEST(Library, SigmaRowsOfTheUnmetList) {
  std::string text =
      "# comment\n"
      "unbuilt:shift_audit  not built yet\n"
      "sigma:tt_025C_1v80_aged:sky130_fd_sc_hd__lpflow_clkinvkapwr_8:A  rise_transition 23% high\n"
      "sigma:tt_025C_1v80_aged_df90:sky130_fd_sc_hd__lpflow_clkinvkapwr_8:A  other corner\n";
  std::vector<SigmaMiss> misses = sigma_misses_of(text, "tt_025C_1v80_aged");
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_EQ(misses[0].cell, kCell);
  EXPECT_EQ(misses[0].related_pin, "A");
  EXPECT_EQ(misses[0].reason, "rise_transition 23% high");
  EXPECT_TRUE(sigma_misses_of(text, "tt_025C_1v80").empty());

  EXPECT_THROW(sigma_misses_of("sigma:tt_025C_1v80_aged:A  no cell\n", "tt_025C_1v80_aged"), std::runtime_error);
  EXPECT_THROW(sigma_misses_of("sigma:tt_025C_1v80_aged:" + std::string(kCell) + ":A\n", "tt_025C_1v80_aged"),
               std::runtime_error);
}

TEST(Library, ArcWithASigmaMissIsLeftOut) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80_aged.toml");
  corner.cells = {kCell};
  LibraryOutputs outputs = write_corner({inverter_model()}, corner, scratch("sigma"), source_dir() + "/cells", "test",
                                        {{kCell, "A", "rise_transition 23% high"}});
  ASSERT_EQ(outputs.left_out.size(), 1u);
  EXPECT_EQ(outputs.left_out[0], std::string(kCell) + " A->Y rise_transition 23% high");
  EXPECT_EQ(read_liberty(outputs.liberty).group("cell", kCell), nullptr);

  LibraryOutputs other = write_corner({inverter_model()}, corner, scratch("sigma_other"), source_dir() + "/cells",
                                      "test", {{kCell, "B", "no such arc"}});
  EXPECT_TRUE(other.left_out.empty());
}

std::string attribute(const LibertyGroup* group, const std::string& name) {
  if (!group) return "no group";
  const LibertyAttribute* found = group->attribute(name);
  return found ? found->value : "absent";
}

TEST(Library, KitStructureCarriedOver) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80.toml");
  corner.cells = {kCell};
  LibraryOutputs outputs = write_corner({inverter_model()}, corner, scratch("structure"), source_dir() + "/cells", "test");
  LibertyGroup library = read_liberty(outputs.liberty);
  const LibertyGroup* cell = library.group("cell", kCell);
  ASSERT_NE(cell, nullptr);

  EXPECT_EQ(attribute(cell->group("pg_pin", "VGND"), "related_bias_pin"), "VNB");
  EXPECT_EQ(attribute(cell->group("pg_pin", "VPWR"), "related_bias_pin"), "VPB");
  EXPECT_EQ(attribute(cell->group("pg_pin", "VNB"), "physical_connection"), "device_layer");
  EXPECT_EQ(attribute(cell->group("pg_pin", "VPB"), "physical_connection"), "device_layer");
  EXPECT_EQ(attribute(cell->group("pg_pin", "KAPWR"), "related_bias_pin"), "absent");
  EXPECT_EQ(attribute(cell->group("pin", "A"), "clock"), "false");
  EXPECT_EQ(attribute(cell, "driver_waveform_rise"), "ramp");
  EXPECT_EQ(attribute(cell, "cell_footprint"), "sky130_fd_sc_hd__clkinvkapwr");

  // the largest characterised slew and load, not the kit's figures
  EXPECT_EQ(attribute(cell->group("pin", "Y"), "max_transition"), "0.1");
  EXPECT_EQ(attribute(cell->group("pin", "Y"), "max_capacitance"), "0.1");
  EXPECT_EQ(attribute(cell->group("pin", "A"), "max_transition"), "1.5");
}

TEST(Library, DescriptionAgainstTheKitCellFails) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80.toml");
  corner.cells = {kCell};
  std::string description = read_text(source_dir() + "/cells/" + kCell + ".toml");
  auto written = [&](const std::string& from, const std::string& to) {
    std::string text = description;
    std::size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    text.replace(at, from.size(), to);
    std::string cells = scratch("cells");
    std::ofstream(cells + "/" + kCell + ".toml") << text;
    return write_corner({inverter_model()}, corner, scratch("against_kit"), cells, "test");
  };
  EXPECT_NO_THROW(written("[\"VNB\", \"pwell\"]", "[\"VNB\", \"pwell\"]"));
  EXPECT_THROW(written("[\"VNB\", \"pwell\"]", "[\"VNB\", \"nwell\"]"), std::runtime_error);
  EXPECT_THROW(written("[\"VNB\", \"pwell\"]", "[\"VSUB\", \"pwell\"]"), std::runtime_error);
  EXPECT_THROW(written("sky130_fd_sc_hd__clkinvkapwr\"", "sky130_fd_sc_hd__clkinv\""), std::runtime_error);
}

TEST(Library, HeaderStatesTheWorkloadOfTheDf90Corner) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80_aged_df90.toml");
  std::vector<std::string> header = header_comment(corner, "opwear derive tt_025C_1v80 tt_025C_1v80_aged_df90.toml");
  std::string text;
  for (const auto& line : header) text += line + "\n";

  for (const std::string expected :
       {"Written by opwear derive tt_025C_1v80 tt_025C_1v80_aged_df90.toml; do not edit.\n",
        "Kit corner tt_025C_1v80.\n", "BTI stress of 3.15576e+08 s (10 years of 365.25 days) at 25 C",
        "Duty factors (share of the stress time held low) of sky130_fd_sc_hd__lpflow_clkinvkapwr_8: A 0.9\n",
        "Duty factors (share of the stress time held low) of sky130_fd_sc_hd__lpflow_inputiso0n_1: A 0.9 SLEEP_B 0.9\n",
        "nmos: N_ot 200 /um2, eta0 0.25 mV um2, sigma0 10 mV; pmos: N_ot 200 /um2, eta0 0.25 mV um2, sigma0 10 mV.",
        "log10 tau_e,relax uniform on [1, 10], log10 tau_c,relax uniform on [9, 15]",
        "log10 tau_c,stress = log10 tau_e,relax + log10 0.1 + u", "log10 tau_e,stress = log10 tau_e,relax + log10 100 + v",
        "uniform on [-1, 1]"})
    EXPECT_NE(text.find(expected), std::string::npos) << expected << " in\n" << text;

  // the default workload differs in more than the command
  Corner half = load_corner(source_dir() + "/corners/tt_025C_1v80_aged.toml");
  std::string half_text;
  for (const auto& line : header_comment(half, "opwear derive tt_025C_1v80 tt_025C_1v80_aged_df90.toml"))
    half_text += line + "\n";
  EXPECT_NE(half_text.find("inputiso0n_1: A 0.5 SLEEP_B 0.5\n"), std::string::npos) << half_text;
  EXPECT_NE(half_text, text);

  // a changed defect or trap figure shows in the header
  Corner other = corner;
  other.pmos.sigma0_v = 1e-3;
  other.traps.half_width = 0.5;
  std::string other_text;
  for (const auto& line : header_comment(other, "x")) other_text += line + "\n";
  EXPECT_NE(other_text.find("pmos: N_ot 200 /um2, eta0 0.25 mV um2, sigma0 1 mV."), std::string::npos) << other_text;
  EXPECT_NE(other_text.find("uniform on [-0.5, 0.5]"), std::string::npos) << other_text;

  Corner fresh = load_corner(source_dir() + "/corners/tt_025C_1v80.toml");
  std::string fresh_text;
  for (const auto& line : header_comment(fresh, "opwear characterise tt_025C_1v80.toml")) fresh_text += line + "\n";
  EXPECT_EQ(fresh_text.find("Duty factors"), std::string::npos) << fresh_text;
  EXPECT_NE(fresh_text.find("Fresh corner"), std::string::npos) << fresh_text;
}

TEST(Library, ModelRoundTripAndGarbledModel) {
  std::string folder = scratch("model");
  CellModel model = inverter_model();
  model.arcs[0].terms.at("cell_fall").cross = {{0, 1, Eigen::MatrixXd::Constant(2, 3, 1.25)}};

  // a mean grid of three slews beside the term grid of two
  ArcModel& arc = model.arcs[0];
  arc.index1 = {0.01, 0.0316, 0.1};
  for (auto& [name, fresh] : arc.fresh) {
    Eigen::MatrixXd three(3, 3);
    three << fresh.row(0), 0.5 * (fresh.row(0) + fresh.row(1)), fresh.row(1);
    fresh = three;
  }
  save_model(model, folder + "/cell.json");
  CellModel back = load_model(folder + "/cell.json");
  EXPECT_EQ(back.groups.size(), 2u);
  EXPECT_EQ(back.groups[0].devices.size(), 12u);
  EXPECT_DOUBLE_EQ(back.mu_max_v, 0.05);
  EXPECT_DOUBLE_EQ(back.arcs[0].stressed.at("cell_fall").slope[1](1, 2), 0.2 * 0.06 + 0.05 * 0.05);
  EXPECT_TRUE(back.arcs[0].stressed.at("cell_fall").finger_curvature.empty());
  ASSERT_EQ(back.arcs[0].index1.size(), 3u);
  ASSERT_EQ(back.arcs[0].term_index1.size(), 2u);
  EXPECT_DOUBLE_EQ(back.arcs[0].fresh.at("fall_transition")(2, 2), 0.190);
  EXPECT_DOUBLE_EQ(back.arcs[0].terms.at("fall_transition").fresh(1, 2), 0.190);
  EXPECT_DOUBLE_EQ(back.arcs[0].terms.at("cell_fall").slope[1](0, 0), 0.2 * 0.06);
  ASSERT_EQ(back.arcs[0].terms.at("cell_fall").cross.size(), 1u);
  EXPECT_EQ(back.arcs[0].terms.at("cell_fall").cross[0].second, 1u);
  EXPECT_DOUBLE_EQ(back.arcs[0].terms.at("cell_fall").cross[0].curvature(1, 2), 1.25);
  EXPECT_TRUE(back.arcs[0].terms.at("cell_rise").cross.empty());
  EXPECT_DOUBLE_EQ(back.arcs[0].terms.at("cell_rise").finger_curvature[1](1, 1), 0.1 * 0.05);

  std::ofstream(folder + "/garbled.json") << "{\"cell\": \"x\", \"groups\": [";
  EXPECT_THROW(load_model(folder + "/garbled.json"), std::runtime_error);
  EXPECT_THROW(load_model(folder + "/missing.json"), std::runtime_error);

  // a key renamed in the written model is refused
  auto renamed = [&](const std::string& key, const std::string& other, const std::string& name) {
    std::string text = read_text(folder + "/cell.json");
    text.replace(text.find(key), key.size(), other);
    std::ofstream(folder + "/" + name + ".json") << text;
    EXPECT_THROW(load_model(folder + "/" + name + ".json"), std::runtime_error) << key;
  };
  renamed("\"slope\"", "\"slopes\"", "renamed");
  renamed("\"finger_curvature\"", "\"finger_curvatures\"", "fingerless");
  renamed("\"mu_max_v\"", "\"mu_max\"", "unbounded");
  renamed("\"term_index_1\"", "\"index_0\"", "gridless");
  renamed("\"stressed_terms\"", "\"stress_terms\"", "levelless");
}

}  // namespace
}  // namespace opwear
