#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <vector>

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
const char* kDriver = "sky130_fd_sc_hd__inv_1";
const double kHalf = 2e-9;

// One input pin of a built cell. A kit inv_1 drives node pin<k>, loaded by the
// pin, and a second inv_1 drives node lumped<k>, loaded by a capacitor that
// holds the written rise or fall capacitance.
struct Probe {
  std::string cell;
  std::string pin;
  bool output_follows = true;
  double rise_pf = 0;
  double fall_pf = 0;
  double load_pf = 0;
  std::map<std::string, std::string> nets;  // port of the cell: net
};

// the driven node falls in the first half and rises in the second
struct Edges {
  EdgeFigures fall;
  EdgeFigures rise;
};

struct Reading {
  std::vector<Edges> pin;
  std::vector<Edges> lumped;
  std::vector<std::pair<double, double>> output;  // the cell's output at the end of each half
};

std::string short_name(const std::string& cell) { return cell.substr(cell.find("__") + 2); }

// ports in the subcircuit's own order, every one of which must be in nets
std::string instance(const std::string& name, const Subckt& subckt,
                     const std::map<std::string, std::string>& nets) {
  std::string line = name;
  for (const auto& port : subckt.ports) line += " " + nets.at(port);
  return line + " " + subckt.name + "\n";
}

std::map<std::string, std::string> rails(const CellSetup& cell) {
  std::map<std::string, std::string> nets;
  for (const auto& [name, type] : cell.description.pg_pins) nets[name] = name;
  return nets;
}

bool powered(const std::string& pg_type) {
  return pg_type == "primary_power" || pg_type == "backup_power" || pg_type == "nwell" ||
         pg_type == "internal_power";
}

std::string node(const char* prefix, std::size_t k) { return prefix + std::to_string(k); }

std::string driver_deck(const std::vector<CellSetup>& cells, const std::vector<Probe>& probes) {
  const KitConditions& c = cells.front().conditions;
  Subckt driver = read_subckt(kit_spice_path(), kDriver);
  std::ostringstream deck;
  deck << "* kit inv_1 drivers of every input pin and of lumped capacitors\n"
       << ".lib " << cells.front().models_path << " " << cells.front().section << "\n"
       << ".option scale=1e-6\n.temp " << c.temperature << "\n"
       << plain_text(driver);
  for (const auto& cell : cells) deck << plain_text(cell.subckt);

  std::map<std::string, double> supplies;
  std::map<std::string, std::string> driver_nets = {{"A", "in"}};
  for (const auto& cell : cells)
    for (const auto& [name, type] : cell.description.pg_pins) {
      supplies[name] = powered(type) ? c.voltage : 0.0;
      driver_nets[name] = name;
    }
  for (const auto& [name, level] : supplies) deck << "Vsup_" << name << " " << name << " 0 DC " << level << "\n";

  // a 50 ps input slew on both edges
  double vdd = c.voltage;
  double ramp = 50e-12 / (c.slew_upper_rise - c.slew_lower_rise);
  deck << "Vin in 0 PWL(0 0 100p 0 " << 100e-12 + ramp << " " << vdd << " " << kHalf << " " << vdd << " "
       << kHalf + ramp << " 0)\n";

  for (std::size_t k = 0; k < probes.size(); ++k) {
    const Probe& probe = probes[k];
    const CellSetup& cell = *std::find_if(cells.begin(), cells.end(), [&](const CellSetup& setup) {
      return setup.description.name == probe.cell;
    });
    driver_nets["Y"] = node("pin", k);
    deck << instance(node("Xdriver", k), driver, driver_nets);
    deck << instance(node("Xdut", k), cell.subckt, probe.nets);
    deck << node("Cload", k) << " " << node("out", k) << " 0 " << probe.load_pf << "p\n";
    driver_nets["Y"] = node("lumped", k);
    deck << instance(node("Xlumped", k), driver, driver_nets);
    deck << node("Clumped", k) << " " << node("lumped", k) << " 0 " << probe.fall_pf << "p\n";
  }
  deck << ".end\n";
  return deck.str();
}

Reading drive(const std::vector<Probe>& probes, const KitConditions& c) {
  EdgeThresholds rise{c.input_threshold_rise, c.output_threshold_rise, c.slew_lower_rise, c.slew_upper_rise};
  EdgeThresholds fall{c.input_threshold_fall, c.output_threshold_fall, c.slew_lower_fall, c.slew_upper_fall};
  std::vector<EdgeMeter> pin_meters, lumped_meters;
  std::vector<std::string> vectors = {"v(in)"};
  for (std::size_t k = 0; k < probes.size(); ++k) {
    pin_meters.emplace_back(c.voltage, rise, fall, c.slew_derate);
    lumped_meters.emplace_back(c.voltage, rise, fall, c.slew_derate);
    for (const char* prefix : {"pin", "out", "lumped"}) vectors.push_back("v(" + node(prefix, k) + ")");
  }

  Reading reading;
  reading.output.assign(probes.size(), {std::nan(""), std::nan("")});
  session().transient(0.5e-12, 2 * kHalf, vectors, [&](double time, const std::vector<double>& values) {
    for (std::size_t k = 0; k < probes.size(); ++k) {
      pin_meters[k].feed(time, values[0], values[1 + 3 * k]);
      lumped_meters[k].feed(time, values[0], values[3 + 3 * k]);
      if (time <= kHalf)
        reading.output[k].first = values[2 + 3 * k];
      else
        reading.output[k].second = values[2 + 3 * k];
    }
  });

  auto edges = [](EdgeMeter& meter) {
    meter.finish();
    return Edges{meter.figures({0, kHalf, true, false}), meter.figures({kHalf, 2 * kHalf, false, true})};
  };
  for (std::size_t k = 0; k < probes.size(); ++k) {
    reading.pin.push_back(edges(pin_meters[k]));
    reading.lumped.push_back(edges(lumped_meters[k]));
  }
  return reading;
}

void print_table(const std::vector<Probe>& probes, const Reading& into_fall, const Reading& into_rise) {
  std::printf("\ninv_1 driving each input pin and its lumped capacitance, by edge of the driven node\n"
              "(times in ps, errors are lumped less pin)\n");
  std::printf("%-22s %-8s %-5s %7s %9s %9s %8s %7s %9s %9s %8s %7s\n", "cell", "pin", "edge", "C fF",
              "delay pin", "delay C", "error", "%", "slew pin", "slew C", "error", "%");
  auto row = [&](const Probe& probe, const char* edge, double pf, const EdgeFigures& pin,
                 const EdgeFigures& lumped) {
    double delay_error = (lumped.delay - pin.delay) * 1e12;
    double slew_error = (lumped.transition - pin.transition) * 1e12;
    std::printf("%-22s %-8s %-5s %7.3f %9.1f %9.1f %8.1f %7.1f %9.1f %9.1f %8.1f %7.1f\n",
                short_name(probe.cell).c_str(), probe.pin.c_str(), edge, pf * 1e3, pin.delay * 1e12,
                lumped.delay * 1e12, delay_error, 100 * delay_error / (pin.delay * 1e12), pin.transition * 1e12,
                lumped.transition * 1e12, slew_error, 100 * slew_error / (pin.transition * 1e12));
  };
  for (std::size_t k = 0; k < probes.size(); ++k) {
    row(probes[k], "fall", probes[k].fall_pf, into_fall.pin[k].fall, into_fall.lumped[k].fall);
    row(probes[k], "rise", probes[k].rise_pf, into_fall.pin[k].rise, into_rise.lumped[k].rise);
  }
  std::printf("\n");
  std::fflush(stdout);
}

void expect_measured(const EdgeFigures& figures, const std::string& what) {
  EXPECT_TRUE(std::isfinite(figures.delay) && figures.delay > 0) << what << ": delay " << figures.delay;
  EXPECT_TRUE(std::isfinite(figures.transition) && figures.transition > 0)
      << what << ": transition " << figures.transition;
}

TEST(Capacitance, DriverSeesTheWrittenCapacitance) {
  Corner corner = load_corner(source_dir() + "/corners/tt_025C_1v80.toml");
  LibertyGroup kit = read_liberty(kit_liberty_path(corner.kit_corner));
  std::string deck_template = read_text(source_dir() + "/decks/arc.sp");

  // written capacitance of every input
  std::vector<CellSetup> cells;
  std::vector<Probe> probes;
  for (const auto& name : corner.cells) {
    CellSetup cell = prepare_cell(name, source_dir() + "/cells", kit, corner, deck_template);
    session().load(base_deck(cell));
    for (const auto& pin : cell.description.inputs()) {
      // the pin's first arc at the smallest load and the middle slew, as characterise writes it
      auto arc = std::find_if(cell.arcs.begin(), cell.arcs.end(),
                              [&](const ArcSetup& setup) { return setup.description.related_pin == pin; });
      ASSERT_NE(arc, cell.arcs.end()) << name << " " << pin;
      const KitGrid& grid = arc->kit_grid;
      RunSpec run = fresh_point(arc - cell.arcs.begin(), grid.index1[grid.index1.size() / 2], grid.index2.front());
      std::vector<double> figures = run_point(session(), cell, run);

      Probe probe;
      probe.cell = name;
      probe.pin = pin;
      probe.output_follows = arc->output_follows;
      probe.rise_pf = figures[4];
      probe.fall_pf = figures[5];
      probe.load_pf = grid.index2.front();
      probe.nets = rails(cell);
      probe.nets[pin] = node("pin", probes.size());
      probe.nets[arc->description.pin] = node("out", probes.size());
      for (const auto& [side, high] : arc->side_levels) {
        const PinDescription& description = cell.description.pin(side);
        probe.nets[side] = high ? description.related_power_pin : description.related_ground_pin;
      }
      probes.push_back(probe);
    }
    cells.push_back(cell);
  }

  // every load of the models costs seconds, so the capacitors are altered in place
  session().load(driver_deck(cells, probes));
  Reading into_fall = drive(probes, cells.front().conditions);
  for (std::size_t k = 0; k < probes.size(); ++k) {
    char line[80];
    std::snprintf(line, sizeof line, "alter %s %.6gp", node("Clumped", k).c_str(), probes[k].rise_pf);
    session().command(line);
  }
  Reading into_rise = drive(probes, cells.front().conditions);
  print_table(probes, into_fall, into_rise);

  // The transition into the lumped capacitor is reported but not bounded. The
  // pin's Miller and gate charge arrive late in the edge, which the capacitance
  // up to the pin's own 50% crossing cannot carry.
  double vdd = cells.front().conditions.voltage;
  for (std::size_t k = 0; k < probes.size(); ++k) {
    const Probe& probe = probes[k];
    std::string what = short_name(probe.cell) + " " + probe.pin;
    const Edges& pin = into_fall.pin[k];
    const EdgeFigures& lumped_fall = into_fall.lumped[k].fall;
    const EdgeFigures& lumped_rise = into_rise.lumped[k].rise;
    expect_measured(pin.fall, what + " fall into the pin");
    expect_measured(pin.rise, what + " rise into the pin");
    expect_measured(lumped_fall, what + " fall into the capacitor");
    expect_measured(lumped_rise, what + " rise into the capacitor");

    // the cell's output must switch, or the pin carries no Miller charge
    double settled_first = probe.output_follows ? 0 : vdd;
    EXPECT_NEAR(into_fall.output[k].first, settled_first, 0.05 * vdd) << what;
    EXPECT_NEAR(into_fall.output[k].second, vdd - settled_first, 0.05 * vdd) << what;

    EXPECT_NEAR(lumped_fall.delay, pin.fall.delay, 0.05 * pin.fall.delay) << what << " fall";
    EXPECT_NEAR(lumped_rise.delay, pin.rise.delay, 0.05 * pin.rise.delay) << what << " rise";

    // The swapped edge is checked on clkinvkapwr_8 only. The inputiso0n_1 pins
    // have rise and fall capacitance within 5% of each other, and swapping them
    // moves the fall delay by under 2%, inside the 5% the delay itself is given.
    if (probe.cell == kInverter) {
      ASSERT_GT(probe.rise_pf, probe.fall_pf * 1.2) << what;
      double swapped_fall = into_rise.lumped[k].fall.delay;
      EXPECT_GT(std::fabs(swapped_fall - pin.fall.delay), 0.1 * pin.fall.delay) << what;
    }
  }
}

}  // namespace
}  // namespace opwear
