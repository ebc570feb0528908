#include "opwear/characterise.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "opwear/cache.h"
#include "opwear/detail.h"
#include "opwear/logic.h"
#include "opwear/measure.h"
#include "opwear/session.h"
#include "opwear/table.h"

namespace opwear {

using detail::format;

namespace {

std::string replace_all(std::string text, const std::string& field, const std::string& value) {
  std::string key = "{" + field + "}";
  for (std::size_t at = text.find(key); at != std::string::npos; at = text.find(key, at + value.size()))
    text.replace(at, key.size(), value);
  return text;
}

bool is_power(const std::string& pg_type) {
  return pg_type == "primary_power" || pg_type == "backup_power" || pg_type == "nwell" ||
         pg_type == "internal_power";
}

double kit_estimate(const ArcSetup& arc, const std::string& table, double slew_ns, double load_pf) {
  Table kit(arc.kit_grid.index1, arc.kit_grid.index2);
  const auto& values = arc.kit_tables.at(table);
  for (std::size_t i = 0; i < kit.index1.size(); ++i)
    for (std::size_t j = 0; j < kit.index2.size(); ++j)
      kit.values(i, j) = values.at(i * kit.index2.size() + j);
  return std::max(0.0, kit.interpolate(slew_ns, load_pf));
}

std::string input_source(const std::string& pin) { return "Vin_" + pin; }

// the source as ngspice names it in an alteration
std::string altered_source(const std::string& pin) {
  std::string source = input_source(pin);
  for (auto& ch : source) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  return source;
}

// Where nothing moves the step may grow to the coarse step. A step scaled
// with a slow output edge instead went over the start of that edge and took
// up to 48% off a slope.
constexpr double kFastEdgeStep = 0.5e-12;
constexpr double kCoarseStep = 20e-12;
constexpr double kMovingMargin = 0.01;
constexpr double kRampSteps = 64;
constexpr std::size_t kQuietPoints = 10;
constexpr double kInternalRampSteps = 200;
constexpr double kDiscoveryScale = 4;
constexpr double kLatticePadSteps = 20;
constexpr double kLatticePadShare = 0.1;

std::string pwl_points(const std::vector<std::pair<double, double>>& points) {
  std::string text;
  for (const auto& [time, value] : points) text += format(time) + " " + format(value) + " ";
  if (!text.empty()) text.pop_back();
  return text;
}

// input waveforms of a run: the related pin rises then falls, side pins hold
std::map<std::string, std::vector<std::pair<double, double>>> run_waveforms(const CellSetup& cell,
                                                                           const RunSpec& run) {
  const ArcSetup& arc = cell.arcs.at(run.arc);
  RunTiming timing = run_timing(cell, run);
  double vdd = cell.conditions.voltage;
  std::map<std::string, std::vector<std::pair<double, double>>> waves;
  for (const auto& pin : cell.description.inputs()) {
    if (pin == arc.description.related_pin) {
      double rise = timing.start_s;
      double fall = timing.start_s + timing.half_s;
      waves[pin] = {{0, 0}, {rise, 0}, {rise + timing.ramp_s, vdd}, {fall, vdd}, {fall + timing.ramp_s, 0}};
    } else {
      double level = arc.side_levels.at(pin) ? vdd : 0;
      waves[pin] = {{0, level}, {1, level}};
    }
  }
  return waves;
}

std::map<std::string, double> run_shifts(const CellSetup& cell, const RunSpec& run) {
  std::map<std::string, double> shifts;
  if (!run.mean_shift.empty()) {
    if (run.mean_shift.size() != cell.groups.size())
      throw std::runtime_error(cell.description.name + ": one mean shift a group is needed");
    for (std::size_t g = 0; g < cell.groups.size(); ++g)
      for (std::size_t member : cell.groups[g].members)
        shifts[cell.subckt.devices[member].name] = run.mean_shift[g];
  }
  for (int group : {run.group, run.partner})
    if (group >= 0) {
      const auto& members = cell.groups.at(group).members;
      std::size_t shifted = run.single_finger ? 1 : members.size();
      for (std::size_t m = 0; m < shifted; ++m) shifts[cell.subckt.devices[members[m]].name] += run.shift_v;
    }
  return shifts;
}

std::string render(const CellSetup& cell, const RunSpec& run) {
  const ArcSetup& arc = cell.arcs.at(run.arc);
  double vdd = cell.conditions.voltage;

  std::string supplies;
  for (const auto& [name, type] : cell.description.pg_pins)
    supplies += "Vsup_" + name + " " + name + " 0 DC " + format(is_power(type) ? vdd : 0.0) + "\n";

  std::string inputs;
  for (const auto& [pin, points] : run_waveforms(cell, run))
    inputs += input_source(pin) + " " + pin + " 0 PWL(" + pwl_points(points) + ")\n";

  std::string ports;
  for (const auto& port : cell.subckt.ports) ports += (ports.empty() ? "" : " ") + port;

  std::string text = cell.deck_template;
  text = replace_all(text, "cell", cell.description.name);
  text = replace_all(text, "models", cell.models_path);
  text = replace_all(text, "section", cell.section);
  text = replace_all(text, "temperature", format(cell.conditions.temperature));
  text = replace_all(text, "subckt", shifted_text(cell.subckt, run_shifts(cell, run)));
  text = replace_all(text, "supplies", supplies);
  text = replace_all(text, "inputs", inputs);
  text = replace_all(text, "ports", ports);
  text = replace_all(text, "output", arc.description.pin);
  text = replace_all(text, "load", format(run.load_pf * 1e-12));
  return text;
}

// the internal gate nets that get their own lattice
std::vector<std::string> internal_probes(const CellSetup& cell) {
  std::vector<std::string> probes;
  for (const auto& net : cell.subckt.internal_gate_nets()) probes.push_back("v(xdut." + net + ")");
  return probes;
}

std::string measurement_definition(const CellSetup& cell, const RunSpec& run) {
  const auto& c = cell.conditions;
  const ArcSetup& arc = cell.arcs.at(run.arc);
  std::string watched;
  for (const auto& probe : internal_probes(cell)) watched += " " + probe;
  return "* measure v(" + arc.description.related_pin + ") v(" + arc.description.pin + ") i(" +
         input_source(arc.description.related_pin) + ") thresholds " + format(c.input_threshold_rise) +
         " " + format(c.input_threshold_fall) + " " + format(c.output_threshold_rise) + " " +
         format(c.output_threshold_fall) + " " + format(c.slew_lower_rise) + " " +
         format(c.slew_upper_rise) + " " + format(c.slew_lower_fall) + " " + format(c.slew_upper_fall) +
         " derate " + format(c.slew_derate) + " sense " + (arc.output_follows ? "positive" : "negative") +
         " settle 0.05 crossings cubic charge to input threshold step 0.5ps or edge/100" +
         (run.fixed_step
              ? std::string(" fixed")
              : " on a lattice while the output or an internal gate net is " + format(kMovingMargin) +
                    " of the supply off its rails or was within " + std::to_string(kQuietPoints) +
                    " points, internal nets at " + format(kFastEdgeStep) + " or ramp/" + format(kInternalRampSteps) +
                    ", at most " + format(kCoarseStep) + " or half the margin a step elsewhere and ramp/" +
                    format(kRampSteps) + " on input ramps; lattice windows from the unshifted run at " +
                    format(kDiscoveryScale) + " times the lattice, widened by " + format(kLatticePadSteps) +
                    " steps and " + format(kLatticePadShare) + " of their length; watched internal nets" +
                    (watched.empty() ? std::string(" none") : watched)) +
         (run.alone ? " alone, no lattice windows" : "") + "; step scale " + format(run.step_scale) +
         ", window scale " + format(run.window_scale) + "\n";
}

StepPlan step_plan(const CellSetup& cell, const RunSpec& run, const RunTiming& timing) {
  StepPlan plan = StepPlan::fixed(timing.step_s);
  if (run.fixed_step) return plan;
  double vdd = cell.conditions.voltage;
  plan.coarse_s = timing.coarse_s;
  plan.high_v = vdd;
  plan.margin_v = kMovingMargin * vdd;
  plan.quiet_points = kQuietPoints;
  // An internal net drives one gate inside the cell, so its edge stays fast
  // whatever the load, but follows a slow input ramp.
  plan.watched.push_back({"v(" + cell.arcs.at(run.arc).description.pin + ")", timing.step_s});
  double internal_step =
      std::min(timing.step_s, std::max(kFastEdgeStep, timing.ramp_s / kInternalRampSteps) * run.step_scale);
  for (const auto& probe : internal_probes(cell)) plan.watched.push_back({probe, internal_step});
  double ramp_step = std::max(timing.step_s, timing.ramp_s / kRampSteps);
  double second = timing.start_s + timing.half_s;
  plan.intervals = {{timing.start_s, timing.start_s + timing.ramp_s, ramp_step},
                    {second, second + timing.ramp_s, ramp_step}};
  return plan;
}

void alter(Session& session, const CellSetup& cell, const RunSpec& run) {
  for (const auto& [pin, points] : run_waveforms(cell, run)) {
    std::string values;
    for (const auto& [time, value] : points) values += format(time) + " " + format(value) + " ";
    session.command("alter @" + altered_source(pin) + "[pwl] = [ " + values + "]");
  }
  session.command("alter cload " + format(run.load_pf * 1e-12));
  std::map<std::string, double> shifts = run_shifts(cell, run);
  for (const auto& device : cell.subckt.devices) {
    auto found = shifts.find(device.name);
    double value = source_value(device, found == shifts.end() ? 0.0 : found->second);
    session.command("alter v.xdut." + shift_source_name(device) + " dc=" + format(value));
  }
}

// Lattice windows of a point: where the watched nodes of the point's
// unshifted run moved, widened so that the edges of a run shifted by a few
// tens of millivolts stay inside. Every run of the point then takes the same
// lattice at the same times, where a decision of each run's own would split
// the runs whose node lies near the margin onto different grids.
std::vector<StepPlan::Interval> point_lattices(Session& session, const CellSetup& cell, const RunSpec& run) {
  RunSpec base = run;
  base.group = base.partner = -1;
  base.shift_v = 0;
  base.single_finger = false;
  std::string key = sha256_hex(canonical_deck(cell, base));
  static std::map<std::string, std::vector<StepPlan::Interval>> known;
  if (auto found = known.find(key); found != known.end()) return found->second;

  // only where the nodes move is wanted, so the lattices are coarser here
  RunTiming timing = run_timing(cell, base);
  StepPlan discovery = step_plan(cell, base, timing);
  discovery.fine_s *= kDiscoveryScale;
  discovery.coarse_s = std::max(discovery.coarse_s, discovery.fine_s);
  for (auto& watch : discovery.watched) watch.step_s *= kDiscoveryScale;
  alter(session, cell, base);
  session.transient(discovery, timing.stop_s, {"v(" + cell.arcs.at(run.arc).description.pin + ")"},
                    [](double, const std::vector<double>&) {});

  std::vector<StepPlan::Interval> windows;
  for (auto window : session.moving()) {
    window.step_s /= kDiscoveryScale;
    double pad = kLatticePadSteps * window.step_s + kLatticePadShare * (window.to_s - window.from_s);
    window.from_s = std::max(0.0, std::floor((window.from_s - pad) / window.step_s) * window.step_s);
    window.to_s = std::ceil((window.to_s + pad) / window.step_s) * window.step_s;
    windows.push_back(window);
  }
  std::sort(windows.begin(), windows.end(),
            [](const auto& a, const auto& b) { return std::tie(a.step_s, a.from_s) < std::tie(b.step_s, b.from_s); });
  std::vector<StepPlan::Interval> merged;
  for (const auto& window : windows)
    if (!merged.empty() && merged.back().step_s == window.step_s && window.from_s <= merged.back().to_s)
      merged.back().to_s = std::max(merged.back().to_s, window.to_s);
    else
      merged.push_back(window);
  return known[key] = merged;
}

}  // namespace

RunSpec fresh_point(std::size_t arc, double slew_ns, double load_pf) {
  RunSpec run;
  run.arc = arc;
  run.slew_ns = slew_ns;
  run.load_pf = load_pf;
  return run;
}

RunSpec midpoint_run(std::size_t arc, double slew_ns, double load_pf) {
  RunSpec run = fresh_point(arc, slew_ns, load_pf);
  run.alone = true;
  return run;
}

RunTiming run_timing(const CellSetup& cell, const RunSpec& run) {
  const ArcSetup& arc = cell.arcs.at(run.arc);
  const auto& c = cell.conditions;
  double delay = std::max(kit_estimate(arc, "cell_rise", run.slew_ns, run.load_pf),
                          kit_estimate(arc, "cell_fall", run.slew_ns, run.load_pf)) * 1e-9;
  double transition = std::max(kit_estimate(arc, "rise_transition", run.slew_ns, run.load_pf),
                               kit_estimate(arc, "fall_transition", run.slew_ns, run.load_pf)) * 1e-9;
  double fastest_output = std::min(kit_estimate(arc, "rise_transition", run.slew_ns, run.load_pf),
                                   kit_estimate(arc, "fall_transition", run.slew_ns, run.load_pf)) * 1e-9;

  RunTiming timing;
  timing.start_s = 20e-12;
  timing.ramp_s = run.slew_ns * 1e-9 * c.slew_derate / (c.slew_upper_rise - c.slew_lower_rise);
  timing.half_s = timing.ramp_s + (3 * (delay + transition) + 50e-12) * run.window_scale;
  // The step follows the output edge. The input ramp's corners are breakpoints,
  // so a fast input on a slow output needs no fine step over the whole window.
  // 1 ps left the curvature of an nMOS fall delay 1% off its converged value.
  double edge = std::max(fastest_output, 1e-12);
  timing.step_s = (edge < 100e-12 ? kFastEdgeStep : edge / 100) * run.step_scale;
  timing.coarse_s = run.fixed_step ? timing.step_s : std::max(timing.step_s, kCoarseStep);
  timing.stop_s = timing.start_s + 2 * timing.half_s;
  return timing;
}

std::string canonical_deck(const CellSetup& cell, const RunSpec& run) {
  RunTiming timing = run_timing(cell, run);
  std::string text = render(cell, run);
  text += "* tran " + format(timing.step_s) + " " + format(timing.stop_s) + " 0 " + format(timing.coarse_s) + "\n";
  text += measurement_definition(cell, run);
  return text;
}

std::string deck_key(const std::string& canonical, const std::string& environment) {
  return sha256_hex(canonical + "\n" + environment);
}

std::string base_deck(const CellSetup& cell) {
  RunSpec run;
  run.slew_ns = cell.arcs.front().kit_grid.index1.front();
  run.load_pf = cell.arcs.front().kit_grid.index2.front();
  return render(cell, run);
}

std::vector<double> run_point(Session& session, const CellSetup& cell, const RunSpec& run) {
  const ArcSetup& arc = cell.arcs.at(run.arc);
  const auto& c = cell.conditions;
  RunTiming timing = run_timing(cell, run);
  double vdd = c.voltage;

  StepPlan plan = step_plan(cell, run, timing);
  if (!run.fixed_step && !run.alone) plan.lattices = point_lattices(session, cell, run);
  alter(session, cell, run);

  EdgeThresholds rise{c.input_threshold_rise, c.output_threshold_rise, c.slew_lower_rise, c.slew_upper_rise};
  EdgeThresholds fall{c.input_threshold_fall, c.output_threshold_fall, c.slew_lower_fall, c.slew_upper_fall};
  EdgeMeter meter(vdd, rise, fall, c.slew_derate);
  // charge up to the input's own threshold crossing, which is what loads its driver
  double second = timing.start_s + timing.half_s;
  double rise_swing = c.input_threshold_rise * vdd;
  double fall_swing = (1 - c.input_threshold_fall) * vdd;
  ChargeIntegrator rising_charge(timing.start_s, timing.start_s + c.input_threshold_rise * timing.ramp_s);
  ChargeIntegrator falling_charge(second, second + (1 - c.input_threshold_fall) * timing.ramp_s);
  double before_second = std::nan("");

  Session::Sink sink = [&](double time, const std::vector<double>& values) {
    meter.feed(time, values[0], values[1]);
    rising_charge.feed(time, values[2]);
    falling_charge.feed(time, values[2]);
    if (time <= second) before_second = values[1];
  };
  session.transient(plan, timing.stop_s,
                    {"v(" + arc.description.related_pin + ")", "v(" + arc.description.pin + ")",
                     "i(" + input_source(arc.description.related_pin) + ")"},
                    sink);
  meter.finish();

  // settled output after each edge
  double first_level = arc.output_follows ? vdd : 0;
  double last_level = arc.output_follows ? 0 : vdd;
  if (!(std::fabs(before_second - first_level) < 0.05 * vdd) ||
      !(std::fabs(meter.last_output() - last_level) < 0.05 * vdd))
    throw MeasureError("output did not settle within the window");

  EdgeFigures up = meter.figures({timing.start_s, second, true, arc.output_follows});
  EdgeFigures down = meter.figures({second, timing.stop_s, false, !arc.output_follows});
  const EdgeFigures& output_rise = arc.output_follows ? up : down;
  const EdgeFigures& output_fall = arc.output_follows ? down : up;

  // the source's branch current is negative while it charges the pin
  double capacitance_rise = -rising_charge.charge() / rise_swing * 1e12;
  double capacitance_fall = falling_charge.charge() / fall_swing * 1e12;
  std::vector<double> figures = {output_rise.delay * 1e9, output_fall.delay * 1e9,
                                 output_rise.transition * 1e9, output_fall.transition * 1e9,
                                 capacitance_rise, capacitance_fall};
  for (double value : figures)
    if (!std::isfinite(value)) throw MeasureError("non-finite figure");
  if (!(capacitance_rise > 0) || !(capacitance_fall > 0)) throw MeasureError("input charge of the wrong sign");
  return figures;
}

LevelTable run_levels(Session& session, const CellSetup& cell) {
  LevelTable levels;
  levels.inputs = cell.description.inputs();
  std::vector<std::string> nodes;
  for (const auto& pin : cell.description.outputs()) {
    levels.nets.push_back(pin);
    nodes.push_back(pin);
  }
  for (const auto& net : cell.subckt.internal_gate_nets()) {
    levels.nets.push_back(net);
    nodes.push_back("xdut." + net);
  }

  double vdd = cell.conditions.voltage;
  for (unsigned vector = 0; vector < (1u << levels.inputs.size()); ++vector) {
    std::map<std::string, bool> values;
    for (std::size_t k = 0; k < levels.inputs.size(); ++k) {
      bool high = (vector >> k) & 1u;
      values[levels.inputs[k]] = high;
      std::string level = format(high ? vdd : 0.0);
      session.command("alter @" + altered_source(levels.inputs[k]) + "[pwl] = [ 0 " + level + " 1 " + level + " ]");
    }
    std::map<std::string, double> voltages = session.operating_point(nodes);

    std::vector<bool> row;
    for (std::size_t n = 0; n < nodes.size(); ++n) {
      double v = voltages.at(nodes[n]);
      if (std::fabs(v - vdd / 2) < 0.4 * vdd)
        throw MeasureError(cell.description.name + ": net " + levels.nets[n] + " at " + format(v) +
                           " V is not at a rail for input vector " + std::to_string(vector));
      row.push_back(v > vdd / 2);
    }
    for (const auto& pin : cell.description.outputs()) {
      Expression function(cell.description.pin(pin).function);
      std::size_t n = std::find(levels.nets.begin(), levels.nets.end(), pin) - levels.nets.begin();
      if (row[n] != function.evaluate(values))
        throw MeasureError(cell.description.name + ": " + pin + " = " + function.text() +
                           " does not match the netlist at input vector " + std::to_string(vector));
    }
    levels.high.push_back(row);
  }
  return levels;
}

Sensitivity point_sensitivity(Session& session, const CellSetup& cell, RunSpec base, double step_v) {
  base.group = -1;
  base.shift_v = 0;
  std::vector<double> fresh = run_point(session, cell, base);
  Sensitivity result;
  for (std::size_t g = 0; g < cell.groups.size(); ++g) {
    RunSpec up = base, down = base;
    up.group = down.group = static_cast<int>(g);
    up.shift_v = step_v;
    down.shift_v = -step_v;
    std::vector<double> plus = run_point(session, cell, up);
    std::vector<double> minus = run_point(session, cell, down);
    for (std::size_t t = 0; t < 4; ++t) {
      result.slope.push_back((plus[t] - minus[t]) / (2 * step_v));
      result.curvature.push_back((plus[t] - 2 * fresh[t] + minus[t]) / (step_v * step_v));
    }
  }
  return result;
}

}  // namespace opwear
