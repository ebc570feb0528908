#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "opwear/characterise.h"
#include "opwear/measure.h"
#include "opwear/session.h"
#include "support.h"

namespace opwear {
namespace {

using support::read_text;
using support::session;
using support::source_dir;

const char* kInverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8";

// A kit inv_1 drives node n, loaded either by the cell's pin A or by a
// capacitor. The driver's delay to n is what the pin capacitance must give.
std::string driver_deck(const CellSetup& cell, const std::string& load_line) {
  Subckt driver = read_subckt(kit_spice_path(), "sky130_fd_sc_hd__inv_1");
  std::ostringstream deck;
  deck << "* driver of the pin under test\n"
       << ".lib " << kit_models_path() << " tt\n.option scale=1e-6\n.temp 25\n"
       << plain_text(driver) << plain_text(cell.subckt)
       << "Vsup_VPWR VPWR 0 DC 1.8\nVsup_KAPWR KAPWR 0 DC 1.8\nVsup_VPB VPB 0 DC 1.8\n"
       << "Vsup_VGND VGND 0 DC 0\nVsup_VNB VNB 0 DC 0\n"
       << "Vin in 0 PWL(0 0 100p 0 183.3p 1.8 2n 1.8 2.0833n 0)\n"
       << "Xdriver in VGND VNB VPB VPWR n sky130_fd_sc_hd__inv_1\n"
       << load_line << "\n.end\n";
  return deck.str();
}

// delays of n falling (input rising) and n rising, in ps
std::pair<double, double> driver_delays() {
  EdgeMeter meter(1.8, {0.5, 0.5, 0.2, 0.8}, {0.5, 0.5, 0.2, 0.8}, 1.0);
  session().transient(0.5e-12, 4e-9, {"v(in)", "v(n)"},
                      [&](double time, const std::vector<double>& values) { meter.feed(time, values[0], values[1]); });
  meter.finish();
  double fall = meter.figures({0, 2e-9, true, false}).delay;
  double rise = meter.figures({2e-9, 4e-9, false, true}).delay;
  return {fall * 1e12, rise * 1e12};
}

TEST(Capacitance, DriverSeesTheWrittenCapacitance) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80.toml");
  LibertyGroup kit = read_liberty(kit_liberty_path(corner.kit_corner));
  CellSetup cell = prepare_cell(kInverter, source_dir() + "/cells", kit, corner,
                                read_text(source_dir() + "/decks/arc.sp"));

  // the capacitance as characterise writes it: smallest load, middle slew
  const KitGrid& grid = cell.arcs[0].kit_grid;
  session().load(base_deck(cell));
  std::vector<double> figures =
      run_point(session(), cell, fresh_point(0, grid.index1[grid.index1.size() / 2], grid.index2.front()));
  double rise_pf = figures[4], fall_pf = figures[5];
  ASSERT_GT(rise_pf, fall_pf * 1.2);

  session().load(driver_deck(cell, "Xdut n KAPWR VGND VNB VPB VPWR y " + std::string(kInverter) +
                                       "\nCload y 0 " + std::to_string(grid.index2.front()) + "p"));
  auto [pin_fall, pin_rise] = driver_delays();

  // every load of the models costs seconds, so the capacitor is altered in place
  session().load(driver_deck(cell, "Cpin n 0 1f"));
  auto lumped = [&](double pf) {
    char line[80];
    std::snprintf(line, sizeof line, "alter cpin %.6gp", pf);
    session().command(line);
    return driver_delays();
  };
  double lumped_fall = lumped(fall_pf).first;
  double lumped_rise = lumped(rise_pf).second;
  double swapped_fall = lumped(rise_pf).first;

  // a swapped edge moves the fall delay by over 25%, a factor of 2 by far more
  EXPECT_NEAR(lumped_fall, pin_fall, 0.05 * pin_fall);
  EXPECT_NEAR(lumped_rise, pin_rise, 0.05 * pin_rise);
  EXPECT_GT(std::fabs(swapped_fall - pin_fall), 0.1 * pin_fall);
}

}  // namespace
}  // namespace opwear
