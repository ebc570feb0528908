#include "opwear/corner.h"

#include <cstdlib>
#include <optional>
#include <string>

#include <gtest/gtest.h>

namespace opwear {
namespace {

const std::string source_dir = OPWEAR_SOURCE_DIR;

std::string shipped(const std::string& name) { return source_dir + "/corners/" + name + ".toml"; }

std::string case_file(const std::string& name) {
  return source_dir + "/tests/cases/corners/" + name + ".toml";
}

const std::string clkinv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";
const std::string inputiso = "sky130_fd_sc_hd__lpflow_inputiso0n_1";

const std::string aged_text = R"(kit_corner = "tt_025C_1v80"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "sky130_fd_sc_hd__lpflow_inputiso0n_1"]

[stress]
time_s = 1000.0
temperature_c = 25.0

[stress.duty.sky130_fd_sc_hd__lpflow_clkinvkapwr_8]
A = 0.3

[stress.duty.sky130_fd_sc_hd__lpflow_inputiso0n_1]
A = 0.2
SLEEP_B = 0.7

[defects.nmos]
n_ot_per_um2 = 200.0
eta0_mv_um2 = 0.25
sigma0_mv = 10.0

[defects.pmos]
n_ot_per_um2 = 150.0
eta0_mv_um2 = 0.5
sigma0_mv = 1.0

[traps]
emission_relax_decades = [1.5, 9.5]
capture_relax_decades = [9.0, 14.0]
capture_stress_ratio = 0.2
emission_stress_ratio = 50.0
half_width_decades = 0.5
)";

std::string edited(const std::string& from, const std::string& to) {
  std::string text = aged_text;
  auto position = text.find(from);
  EXPECT_NE(position, std::string::npos) << from;
  if (position != std::string::npos) text.replace(position, from.size(), to);
  return text;
}

// message of the CornerError that loading throws, or nothing
std::optional<std::string> load_error(const std::string& path) {
  try {
    load_corner(path);
  } catch (const CornerError& error) {
    return std::string(error.what());
  }
  return std::nullopt;
}

std::optional<std::string> parse_error(const std::string& text) {
  try {
    parse_corner(text, "inline");
  } catch (const CornerError& error) {
    return std::string(error.what());
  }
  return std::nullopt;
}

void expect_mentions(const std::optional<std::string>& message, const std::string& first,
                     const std::string& second) {
  ASSERT_TRUE(message.has_value()) << "no error for " << first << " " << second;
  EXPECT_NE(message->find(first), std::string::npos) << *message;
  EXPECT_NE(message->find(second), std::string::npos) << *message;
}

TEST(CornerShipped, FreshCorner) {
  Corner corner = load_corner(shipped("tt_025C_1v80"));
  EXPECT_EQ(corner.name, "tt_025C_1v80");
  EXPECT_EQ(corner.library_name(), "opwear_sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_EQ(corner.kit_corner, "tt_025C_1v80");
  EXPECT_EQ(corner.process_section(), "tt");
  EXPECT_EQ(corner.source_path, shipped("tt_025C_1v80"));
  EXPECT_FALSE(corner.aged());
  EXPECT_TRUE(corner.duty.empty());
  EXPECT_TRUE(corner.notes.empty());
  EXPECT_EQ(corner.cells, (std::vector<std::string>{clkinv, inputiso}));
  EXPECT_TRUE(pin_duty(corner, inputiso, {"A", "SLEEP_B"}).empty());

  for (bool pmos : {false, true}) {
    EXPECT_DOUBLE_EQ(corner.defects(pmos).n_ot_per_um2, 200);
    EXPECT_DOUBLE_EQ(corner.defects(pmos).eta0_v_um2, 0.25e-3);
    EXPECT_DOUBLE_EQ(corner.defects(pmos).sigma0_v, 10e-3);
  }
  EXPECT_DOUBLE_EQ(corner.traps.emission_relax_low, 1);
  EXPECT_DOUBLE_EQ(corner.traps.emission_relax_high, 10);
  EXPECT_DOUBLE_EQ(corner.traps.capture_relax_low, 9);
  EXPECT_DOUBLE_EQ(corner.traps.capture_relax_high, 15);
  EXPECT_DOUBLE_EQ(corner.traps.capture_stress_ratio, 0.1);
  EXPECT_DOUBLE_EQ(corner.traps.emission_stress_ratio, 100);
  EXPECT_DOUBLE_EQ(corner.traps.half_width, 1);
}

TEST(CornerShipped, AgedCorners) {
  for (auto [name, duty] : {std::pair<std::string, double>{"tt_025C_1v80_aged", 0.5},
                            std::pair<std::string, double>{"tt_025C_1v80_aged_df90", 0.9}}) {
    SCOPED_TRACE(name);
    Corner corner = load_corner(shipped(name));
    EXPECT_EQ(corner.name, name);
    EXPECT_TRUE(corner.aged());
    EXPECT_DOUBLE_EQ(corner.stress_time_s, 315576000);
    EXPECT_DOUBLE_EQ(corner.stress_temperature_c, 25);
    EXPECT_TRUE(corner.notes.empty());

    auto clkinv_duty = pin_duty(corner, clkinv, {"A"});
    ASSERT_EQ(clkinv_duty.size(), 1u);
    EXPECT_DOUBLE_EQ(clkinv_duty.at("A"), duty);

    auto inputiso_duty = pin_duty(corner, inputiso, {"A", "SLEEP_B"});
    ASSERT_EQ(inputiso_duty.size(), 2u);
    EXPECT_DOUBLE_EQ(inputiso_duty.at("A"), duty);
    EXPECT_DOUBLE_EQ(inputiso_duty.at("SLEEP_B"), duty);
  }
}

TEST(CornerParse, ReadsEveryField) {
  Corner corner = parse_corner(aged_text, "custom");
  EXPECT_EQ(corner.name, "custom");
  EXPECT_TRUE(corner.aged());
  EXPECT_DOUBLE_EQ(corner.stress_time_s, 1000);

  // polarities differ, so a swap shows
  EXPECT_DOUBLE_EQ(corner.nmos.n_ot_per_um2, 200);
  EXPECT_DOUBLE_EQ(corner.pmos.n_ot_per_um2, 150);
  EXPECT_DOUBLE_EQ(corner.nmos.eta0_v_um2, 0.25e-3);
  EXPECT_DOUBLE_EQ(corner.pmos.eta0_v_um2, 0.5e-3);
  EXPECT_DOUBLE_EQ(corner.nmos.sigma0_v, 10e-3);
  EXPECT_DOUBLE_EQ(corner.pmos.sigma0_v, 1e-3);
  EXPECT_DOUBLE_EQ(corner.defects(true).n_ot_per_um2, 150);

  EXPECT_DOUBLE_EQ(corner.traps.emission_relax_low, 1.5);
  EXPECT_DOUBLE_EQ(corner.traps.emission_relax_high, 9.5);
  EXPECT_DOUBLE_EQ(corner.traps.capture_relax_low, 9);
  EXPECT_DOUBLE_EQ(corner.traps.capture_relax_high, 14);
  EXPECT_DOUBLE_EQ(corner.traps.capture_stress_ratio, 0.2);
  EXPECT_DOUBLE_EQ(corner.traps.emission_stress_ratio, 50);
  EXPECT_DOUBLE_EQ(corner.traps.half_width, 0.5);

  auto duty = pin_duty(corner, inputiso, {"SLEEP_B", "A"});
  EXPECT_DOUBLE_EQ(duty.at("A"), 0.2);
  EXPECT_DOUBLE_EQ(duty.at("SLEEP_B"), 0.7);
  EXPECT_DOUBLE_EQ(pin_duty(corner, clkinv, {"A"}).at("A"), 0.3);
}

TEST(CornerParse, IntegerValuesAreNumbers) {
  Corner corner = parse_corner(edited("A = 0.3", "A = 1"), "inline");
  EXPECT_DOUBLE_EQ(pin_duty(corner, clkinv, {"A"}).at("A"), 1);
}

TEST(CornerParse, FreshWithoutStressOrAtTimeZero) {
  std::string no_stress = aged_text.substr(0, aged_text.find("[stress]")) +
                          aged_text.substr(aged_text.find("[defects.nmos]"));
  Corner fresh = parse_corner(no_stress, "fresh");
  EXPECT_FALSE(fresh.aged());
  EXPECT_TRUE(fresh.duty.empty());
  EXPECT_TRUE(pin_duty(fresh, clkinv, {"A"}).empty());

  Corner zero = parse_corner(edited("time_s = 1000.0", "time_s = 0.0"), "zero");
  EXPECT_FALSE(zero.aged());
  EXPECT_TRUE(pin_duty(zero, clkinv, {"A", "B"}).empty());
}

TEST(CornerParse, MissingPinDutyNamesCellAndPin) {
  Corner corner = parse_corner(aged_text, "inline");
  try {
    pin_duty(corner, inputiso, {"A", "SLEEP_B", "D"});
    FAIL() << "missing pin accepted";
  } catch (const CornerError& error) {
    std::string message = error.what();
    EXPECT_NE(message.find(inputiso), std::string::npos) << message;
    EXPECT_NE(message.find("pin D"), std::string::npos) << message;
  }

  std::string other_cell = "sky130_fd_sc_hd__lpflow_isobufsrc_1";
  try {
    pin_duty(corner, other_cell, {"A"});
    FAIL() << "cell without duty table accepted";
  } catch (const CornerError& error) {
    std::string message = error.what();
    EXPECT_NE(message.find(other_cell), std::string::npos) << message;
    EXPECT_NE(message.find("pin A"), std::string::npos) << message;
  }
}

TEST(CornerErrors, CaseFiles) {
  struct Case {
    std::string file;
    std::string key;
  };
  for (const Case& bad : std::vector<Case>{
           {"garbled", "malformed TOML"},
           {"unknown_key", "defects.nmos.sigma_mv"},
           {"missing_key", "traps.capture_stress_ratio"},
           {"duty_above_one", "stress.duty." + inputiso + ".SLEEP_B"},
           {"duty_not_number", "stress.duty." + inputiso + ".SLEEP_B"},
           {"nokit", "kit_corner"},
           {"negative_time", "stress.time_s"},
           {"trap_range", "traps.capture_relax_decades"},
           {"n_ot_zero", "defects.nmos.n_ot_per_um2"},
           {"eta0_negative", "defects.pmos.eta0_mv_um2"},
           {"sigma0_negative", "defects.nmos.sigma0_mv"},
           {"duty_unknown_cell", "stress.duty.sky130_fd_sc_hd__lpflow_clkinv_1"},
       }) {
    SCOPED_TRACE(bad.file);
    expect_mentions(load_error(case_file(bad.file)), bad.file + ".toml", bad.key);
  }
}

TEST(CornerErrors, MissingFile) {
  expect_mentions(load_error(case_file("absent")), "absent.toml", "cannot open");
}

TEST(CornerErrors, UnknownKeysAtEveryLevel) {
  expect_mentions(parse_error("process = \"tt\"\n" + aged_text), "inline", "process");
  expect_mentions(parse_error(edited("temperature_c = 25.0", "temperature_c = 25.0\nvdd = 1.8")),
                  "inline", "stress.vdd");
  expect_mentions(parse_error(edited("[defects.pmos]", "[defects.cmos]\nsigma0_mv = 1.0\n\n"
                                                       "[defects.pmos]")),
                  "inline", "defects.cmos");
  expect_mentions(parse_error(edited("half_width_decades = 0.5",
                                     "half_width_decades = 0.5\nwidth = 1.0")),
                  "inline", "traps.width");
}

TEST(CornerErrors, MissingRequiredKeys) {
  expect_mentions(parse_error(edited("kit_corner = \"tt_025C_1v80\"\n", "")), "inline",
                  "kit_corner");
  expect_mentions(parse_error(edited("temperature_c = 25.0\n", "")), "inline",
                  "stress.temperature_c");
  expect_mentions(parse_error(edited("time_s = 1000.0\n", "")), "inline", "stress.time_s");
  expect_mentions(parse_error(aged_text.substr(0, aged_text.find("[traps]"))), "inline", "traps");
  expect_mentions(parse_error(edited("sigma0_mv = 1.0\n", "")), "inline", "defects.pmos.sigma0_mv");
}

TEST(CornerErrors, DutyFactorLimits) {
  expect_mentions(parse_error(edited("A = 0.3", "A = -0.001")), "inline",
                  "stress.duty." + clkinv + ".A");
  expect_mentions(parse_error(edited("A = 0.3", "A = 1.001")), "inline",
                  "stress.duty." + clkinv + ".A");
  expect_mentions(parse_error(edited("A = 0.3", "A = true")), "inline", "must be a number");
  expect_mentions(parse_error(edited("A = 0.3", "A = nan")), "inline", "finite");

  Corner low = parse_corner(edited("A = 0.3", "A = 0.0"), "low");
  EXPECT_DOUBLE_EQ(pin_duty(low, clkinv, {"A"}).at("A"), 0);
  Corner high = parse_corner(edited("A = 0.3", "A = 1.0"), "high");
  EXPECT_DOUBLE_EQ(pin_duty(high, clkinv, {"A"}).at("A"), 1);
}

TEST(CornerErrors, OtherLimits) {
  expect_mentions(parse_error(edited("[9.0, 14.0]", "[9.0, 9.0]")), "inline",
                  "traps.capture_relax_decades");
  expect_mentions(parse_error(edited("[1.5, 9.5]", "[9.5, 1.5]")), "inline",
                  "traps.emission_relax_decades");
  expect_mentions(parse_error(edited("[1.5, 9.5]", "[1.5]")), "inline",
                  "traps.emission_relax_decades");
  expect_mentions(parse_error(edited("eta0_mv_um2 = 0.25", "eta0_mv_um2 = 0.0")), "inline",
                  "defects.nmos.eta0_mv_um2");
  expect_mentions(parse_error(edited("n_ot_per_um2 = 150.0", "n_ot_per_um2 = -1.0")), "inline",
                  "defects.pmos.n_ot_per_um2");
  expect_mentions(parse_error(edited("capture_stress_ratio = 0.2", "capture_stress_ratio = 0.0")),
                  "inline", "traps.capture_stress_ratio");
  expect_mentions(parse_error(edited("time_s = 1000.0", "time_s = -0.001")), "inline",
                  "stress.time_s");
  expect_mentions(parse_error(edited("tt_025C_1v80", "nokit")), "inline", "nokit");

  // zero sigma0 is allowed
  Corner corner = parse_corner(edited("sigma0_mv = 1.0", "sigma0_mv = 0.0"), "inline");
  EXPECT_DOUBLE_EQ(corner.pmos.sigma0_v, 0);
}

TEST(CornerNotes, TemperatureOutsideModelRange) {
  for (const char* temperature : {"-40.5", "125.5"}) {
    Corner corner = parse_corner(edited("temperature_c = 25.0",
                                        std::string("temperature_c = ") + temperature),
                                 "inline");
    ASSERT_EQ(corner.notes.size(), 1u) << temperature;
    EXPECT_NE(corner.notes[0].find("extrapolation"), std::string::npos) << corner.notes[0];
    EXPECT_NE(corner.notes[0].find(temperature), std::string::npos) << corner.notes[0];
  }
  for (const char* temperature : {"-40.0", "125.0"}) {
    Corner corner = parse_corner(edited("temperature_c = 25.0",
                                        std::string("temperature_c = ") + temperature),
                                 "inline");
    EXPECT_TRUE(corner.notes.empty()) << temperature;
  }
}

TEST(CornerKit, PathsFollowPdkRoot) {
  const char* saved = std::getenv("PDK_ROOT");
  std::string previous = saved ? saved : "";

  setenv("PDK_ROOT", "/somewhere/pdk", 1);
  EXPECT_EQ(kit_root(), "/somewhere/pdk/sky130A");
  EXPECT_EQ(kit_liberty_path("tt_025C_1v80"), "/somewhere/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/"
                                              "sky130_fd_sc_hd__tt_025C_1v80.lib");
  EXPECT_EQ(kit_spice_path(),
            "/somewhere/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
  EXPECT_EQ(kit_models_path(), "/somewhere/pdk/sky130A/libs.tech/combined/sky130.lib.spice");

  unsetenv("PDK_ROOT");
  EXPECT_EQ(kit_root(), "/opt/pdk/sky130A");

  if (saved) setenv("PDK_ROOT", previous.c_str(), 1);
}

TEST(CornerKit, ProcessSection) {
  Corner corner;
  corner.kit_corner = "ss_n40C_1v60";
  EXPECT_EQ(corner.process_section(), "ss");
}

}  // namespace
}  // namespace opwear
