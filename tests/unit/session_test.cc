#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "opwear/characterise.h"
#include "opwear/liberty_reader.h"
#include "opwear/measure.h"
#include "opwear/session.h"
#include "support.h"

namespace opwear {
namespace {

using support::read_text;
using support::session;
using support::source_dir;

const LibertyGroup& kit() {
  static LibertyGroup library = read_liberty(kit_liberty_path("tt_025C_1v80"));
  return library;
}

CellSetup setup(const std::string& cell) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80.toml");
  return prepare_cell(cell, source_dir() + "/cells", kit(), corner, read_text(source_dir() + "/decks/arc.sp"));
}

const char* kInverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";
const char* kIsolation = "sky130_fd_sc_hd__lpflow_inputiso0n_1";

TEST(Session, PositiveShiftSlowsEachPolarity) {
  CellSetup cell = setup(kInverter);
  session().load(base_deck(cell));
  RunSpec run = fresh_point(0, 0.0531329, 0.0070883);
  std::vector<double> fresh = run_point(session(), cell, run);
  for (std::size_t g = 0; g < cell.groups.size(); ++g) {
    run.group = static_cast<int>(g);
    run.shift_v = 0.04;
    std::vector<double> aged = run_point(session(), cell, run);
    // a pMOS pulls the inverter's output up, an nMOS pulls it down
    std::size_t slowed = cell.groups[g].pmos ? 0 : 1;
    std::size_t other = 1 - slowed;
    EXPECT_GT(aged[slowed], fresh[slowed] * 1.01) << cell.groups[g].name;
    EXPECT_LT(std::fabs(aged[other] - fresh[other]), 0.2 * (aged[slowed] - fresh[slowed])) << cell.groups[g].name;
  }
}

TEST(Session, BadAlterationFails) {
  CellSetup cell = setup(kInverter);
  session().load(base_deck(cell));
  EXPECT_THROW(session().command("alter v.xdut.vbti_nosuch dc=0.02"), SessionError);
  EXPECT_THROW(session().command("tran 1p"), SessionError);
}

// an RC node of 10 ps behind a 10 ps ramp that starts at 100 ps
const char* kRamp =
    "* step plan\nVin in 0 PWL(0 0 100p 0 110p 1.8)\nR1 in out 1k\nC1 out 0 10f\n.end\n";

std::vector<double> step_times(const StepPlan& plan) {
  session().load(kRamp);
  std::vector<double> times;
  session().transient(plan, 400e-12, {"v(out)"}, [&](double time, const std::vector<double>&) {
    times.push_back(time);
  });
  return times;
}

StepPlan ramp_plan(double margin_v) {
  StepPlan plan;
  plan.fine_s = 0.5e-12;
  plan.coarse_s = 20e-12;
  plan.high_v = 1.8;
  plan.margin_v = margin_v;
  plan.watched = {{"v(out)", 0.5e-12}};
  return plan;
}

TEST(Session, StepPlanHoldsTheLatticeWhileANodeMoves) {
  std::vector<double> times = step_times(ramp_plan(0.018));
  ASSERT_GT(times.size(), 10u);
  EXPECT_NEAR(times.back(), 400e-12, 1e-15);

  // out is off its rails from about 100.1 ps to 160 ps
  int on_lattice = 0, coarse = 0;
  for (std::size_t k = 1; k < times.size(); ++k) {
    double step = times[k] - times[k - 1];
    if (times[k - 1] > 112e-12 && times[k] < 150e-12) {
      EXPECT_LE(step, 0.5e-12 * (1 + 1e-9)) << times[k];
      double lattice = times[k] / 0.5e-12;
      if (std::fabs(lattice - std::round(lattice)) < 1e-6) ++on_lattice;
    }
    if (step > 5e-12) ++coarse;
    EXPECT_LE(step, 20e-12 * (1 + 1e-9));
  }
  EXPECT_GE(on_lattice, 60);
  EXPECT_GE(coarse, 5);
}

TEST(Session, StepPlanWithoutAFineStepFails) {
  session().load(kRamp);
  auto sink = [](double, const std::vector<double>&) {};
  StepPlan plan = ramp_plan(0.018);
  plan.fine_s = 0;
  EXPECT_THROW(session().transient(plan, 400e-12, {"v(out)"}, sink), SessionError);
  plan = ramp_plan(0.018);
  plan.coarse_s = 0.25e-12;
  EXPECT_THROW(session().transient(plan, 400e-12, {"v(out)"}, sink), SessionError);
  plan = ramp_plan(0.018);
  plan.watched[0].step_s = 0;
  EXPECT_THROW(session().transient(plan, 400e-12, {"v(out)"}, sink), SessionError);
}

TEST(Session, CanonicalDeckInBatchGivesSessionResult) {
  CellSetup cell = setup(kIsolation);
  session().load(base_deck(cell));
  RunSpec run = fresh_point(0, 0.1224740, 0.0088993);
  run.group = 3;
  run.shift_v = 0.02;
  std::vector<double> figures = run_point(session(), cell, run);

  // the canonical text with a measurement section, run by a fresh ngspice process
  RunTiming timing = run_timing(cell, run);
  std::string deck = canonical_deck(cell, run);
  deck = deck.substr(0, deck.find("\n.end\n") + 1);
  double vdd = cell.conditions.voltage;
  char control[1024];
  std::snprintf(control, sizeof control,
                ".control\nset num_threads=1\ntran %.9g %.9g 0 %.9g\n"
                "meas tran rise_delay trig v(a) val=%g rise=1 targ v(x) val=%g rise=1\n"
                "meas tran fall_delay trig v(a) val=%g fall=1 targ v(x) val=%g fall=1\n"
                "meas tran rise_slew trig v(x) val=%g rise=1 targ v(x) val=%g rise=1\n"
                "meas tran fall_slew trig v(x) val=%g fall=1 targ v(x) val=%g fall=1\n"
                ".endc\n.end\n",
                timing.step_s, timing.stop_s, timing.step_s, vdd / 2, vdd / 2, vdd / 2, vdd / 2, 0.2 * vdd,
                0.8 * vdd, 0.8 * vdd, 0.2 * vdd);
  deck += control;
  std::string folder = testing::TempDir() + "opwear_batch";
  std::filesystem::create_directories(folder);
  std::ofstream(folder + "/deck.sp") << deck;
  std::string command = "cd " + folder + " && ngspice -b deck.sp > out.txt 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0);
  std::string out = read_text(folder + "/out.txt");

  auto value = [&](const std::string& name) {
    std::smatch match;
    std::regex pattern(name + R"(\s*=\s*([-+0-9.eE]+))");
    if (!std::regex_search(out, match, pattern)) ADD_FAILURE() << name << " missing in batch output";
    return std::stod(match[1]) * 1e9;
  };
  EXPECT_NEAR(figures[0], value("rise_delay"), 1e-4);
  EXPECT_NEAR(figures[1], value("fall_delay"), 1e-4);
  EXPECT_NEAR(figures[2], value("rise_slew"), 1e-4);
  EXPECT_NEAR(figures[3], value("fall_slew"), 1e-4);
}

// S and H with the run settings against a fifth of the fine step over the
// whole window; entries whose slope or curvature moves a figure by under
// 0.05 ps at 50 mV are noise
void expect_converged(const CellSetup& cell, RunSpec run) {
  Sensitivity used = point_sensitivity(session(), cell, run, 0.02);
  run.fixed_step = true;
  run.step_scale = 0.2;
  Sensitivity reference = point_sensitivity(session(), cell, run, 0.02);
  ASSERT_EQ(used.slope.size(), reference.slope.size());
  int compared = 0;
  for (std::size_t k = 0; k < used.slope.size(); ++k) {
    if (std::fabs(reference.slope[k]) * 0.05 > 5e-5) {
      EXPECT_NEAR(used.slope[k], reference.slope[k], 0.01 * std::fabs(reference.slope[k])) << k;
      ++compared;
    }
    if (std::fabs(reference.curvature[k]) * 0.05 * 0.05 > 5e-5) {
      EXPECT_NEAR(used.curvature[k], reference.curvature[k], 0.01 * std::fabs(reference.curvature[k])) << k;
      ++compared;
    }
  }
  EXPECT_GE(compared, 4);
}

TEST(Session, SensitivityConvergedAtAFastSlew) {
  CellSetup cell = setup(kInverter);
  session().load(base_deck(cell));
  const KitGrid& grid = cell.arcs[0].kit_grid;
  expect_converged(cell, fresh_point(0, grid.index1.front(), grid.index2.front()));
}

TEST(Session, SensitivityConvergedAtASlowSlew) {
  CellSetup cell = setup(kInverter);
  session().load(base_deck(cell));
  const KitGrid& grid = cell.arcs[0].kit_grid;
  expect_converged(cell, fresh_point(0, grid.index1.back(), grid.index2.front()));
}

TEST(Session, WindowTooShortFails) {
  CellSetup cell = setup(kInverter);
  session().load(base_deck(cell));
  const KitGrid& grid = cell.arcs[0].kit_grid;
  RunSpec run = fresh_point(0, grid.index1.front(), grid.index2.back());
  run.window_scale = 0.1;
  EXPECT_THROW(run_point(session(), cell, run), MeasureError);
  run.window_scale = 1;
  EXPECT_EQ(run_point(session(), cell, run).size(), kRunFigures);
}

TEST(Session, LevelsFollowTheFunction) {
  CellSetup cell = setup(kIsolation);
  session().load(base_deck(cell));
  LevelTable levels = run_levels(session(), cell);
  ASSERT_EQ(levels.inputs, (std::vector<std::string>{"A", "SLEEP_B"}));
  ASSERT_EQ(levels.high.size(), 4u);
  ASSERT_EQ(levels.nets.front(), "X");
  EXPECT_FALSE(levels.high[0][0]);
  EXPECT_FALSE(levels.high[1][0]);
  EXPECT_FALSE(levels.high[2][0]);
  EXPECT_TRUE(levels.high[3][0]);
  // the internal node is the NAND of both inputs
  std::size_t internal = 1;
  EXPECT_TRUE(levels.high[0][internal]);
  EXPECT_FALSE(levels.high[3][internal]);
}

}  // namespace
}  // namespace opwear
