#include "opwear/characterise.h"

#include <dlfcn.h>
#include <ngspice/sharedspice.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>

#include "opwear/ageing.h"
#include "opwear/cache.h"
#include "opwear/logic.h"
#include "opwear/measure.h"
#include "opwear/refine.h"
#include "opwear/session.h"
#include "opwear/table.h"

namespace opwear {

namespace fs = std::filesystem;

namespace {

std::string format(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

std::string replace_all(std::string text, const std::string& field, const std::string& value) {
  std::string key = "{" + field + "}";
  for (std::size_t at = text.find(key); at != std::string::npos; at = text.find(key, at + value.size()))
    text.replace(at, key.size(), value);
  return text;
}

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::stringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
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
    if (group >= 0)
      for (std::size_t member : cell.groups.at(group).members)
        shifts[cell.subckt.devices[member].name] += run.shift_v;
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

std::string measurement_definition(const CellSetup& cell, const RunSpec& run) {
  const auto& c = cell.conditions;
  const ArcSetup& arc = cell.arcs.at(run.arc);
  return "* measure v(" + arc.description.related_pin + ") v(" + arc.description.pin + ") i(" +
         input_source(arc.description.related_pin) + ") thresholds " + format(c.input_threshold_rise) +
         " " + format(c.input_threshold_fall) + " " + format(c.output_threshold_rise) + " " +
         format(c.output_threshold_fall) + " " + format(c.slew_lower_rise) + " " +
         format(c.slew_upper_rise) + " " + format(c.slew_lower_fall) + " " + format(c.slew_upper_fall) +
         " derate " + format(c.slew_derate) + " sense " + (arc.output_follows ? "positive" : "negative") +
         " settle 0.05 crossings cubic charge to input threshold step 0.5ps or edge/100\n";
}

std::string ngspice_identity() {
  Dl_info info{};
  if (dladdr(reinterpret_cast<void*>(&ngSpice_Init), &info) == 0 || !info.dli_fname)
    throw std::runtime_error("cannot locate libngspice");
  return sha256_hex(read_text(fs::canonical(info.dli_fname).string()));
}

}  // namespace

RunSpec fresh_point(std::size_t arc, double slew_ns, double load_pf) {
  RunSpec run;
  run.arc = arc;
  run.slew_ns = slew_ns;
  run.load_pf = load_pf;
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
  timing.half_s = timing.ramp_s + 3 * (delay + transition) + 50e-12;
  // The step follows the output edge. The input ramp's corners are breakpoints,
  // so a fast input on a slow output needs no fine step over the whole window.
  // 1 ps left the curvature of an nMOS fall delay 1% off its converged value.
  double edge = std::max(fastest_output, 1e-12);
  timing.step_s = (edge < 100e-12 ? 0.5e-12 : edge / 100) * run.step_scale;
  timing.stop_s = timing.start_s + 2 * timing.half_s;
  return timing;
}

std::string canonical_deck(const CellSetup& cell, const RunSpec& run) {
  RunTiming timing = run_timing(cell, run);
  std::string text = render(cell, run);
  text += "* tran " + format(timing.step_s) + " " + format(timing.stop_s) + " 0 " + format(timing.step_s) + "\n";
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

CellSetup prepare_cell(const std::string& cell, const std::string& cells_dir,
                       const LibertyGroup& kit_library, const Corner& corner,
                       const std::string& deck_template) {
  CellSetup setup;
  setup.description = load_cell((fs::path(cells_dir) / (cell + ".toml")).string());
  if (setup.description.name != cell)
    throw std::runtime_error("cell description for " + cell + " names " + setup.description.name);
  setup.subckt = read_subckt(kit_spice_path(), cell);
  setup.groups = device_groups(setup.subckt);
  std::vector<std::string> rails;
  for (const auto& [name, type] : setup.description.pg_pins) rails.push_back(name);
  std::vector<int> stages = channel_stages(setup.subckt, rails);
  for (std::size_t g = 0; g < setup.groups.size(); ++g)
    for (std::size_t h = g + 1; h < setup.groups.size(); ++h)
      if (stages[setup.groups[g].members.front()] == stages[setup.groups[h].members.front()])
        setup.pairs.push_back({g, h});
  setup.conditions = kit_conditions(kit_library);
  setup.models_path = kit_models_path();
  setup.section = corner.process_section();
  setup.deck_template = deck_template;
  setup.area = kit_area(kit_library, cell);

  std::set<std::string> ports(setup.subckt.ports.begin(), setup.subckt.ports.end());
  for (const auto& pin : setup.description.pins)
    if (!ports.count(pin.name)) throw std::runtime_error(cell + ": pin " + pin.name + " is not a port of the netlist");
  for (const auto& [name, type] : setup.description.pg_pins)
    if (!ports.count(name)) throw std::runtime_error(cell + ": pg_pin " + name + " is not a port of the netlist");

  std::vector<std::string> inputs = setup.description.inputs();
  for (const auto& arc_description : setup.description.arcs) {
    ArcSetup arc;
    arc.description = arc_description;
    Expression function(setup.description.pin(arc_description.pin).function);
    std::vector<std::string> side;
    for (const auto& pin : inputs)
      if (pin != arc_description.related_pin) side.push_back(pin);

    // sensitising states of the side inputs
    std::vector<std::map<std::string, bool>> states;
    std::vector<bool> follows;
    for (unsigned vector = 0; vector < (1u << side.size()); ++vector) {
      std::map<std::string, bool> values;
      for (std::size_t k = 0; k < side.size(); ++k) values[side[k]] = (vector >> k) & 1u;
      values[arc_description.related_pin] = false;
      bool low = function.evaluate(values);
      values[arc_description.related_pin] = true;
      bool high = function.evaluate(values);
      if (low != high) {
        values.erase(arc_description.related_pin);
        states.push_back(values);
        follows.push_back(high);
      }
    }
    std::string where = cell + " " + arc_description.related_pin + " -> " + arc_description.pin;
    if (states.empty()) throw std::runtime_error(where + ": no side state sensitises the arc");
    if (states.size() > 1)
      throw std::runtime_error(where + ": more than one sensitising state needs when conditions");
    arc.side_levels = states.front();
    arc.output_follows = follows.front();
    std::string sense = arc.output_follows ? "positive_unate" : "negative_unate";
    if (sense != arc_description.timing_sense)
      throw std::runtime_error(where + ": function gives " + sense + ", description says " +
                               arc_description.timing_sense);

    arc.kit_grid = kit_grid(kit_library, cell, arc_description.pin, arc_description.related_pin);
    for (const auto& table : kTableNames)
      arc.kit_tables[table] = kit_table(kit_library, cell, arc_description.pin, arc_description.related_pin, table);
    setup.arcs.push_back(arc);
  }
  if (setup.arcs.empty()) throw std::runtime_error(cell + " has no arcs");
  return setup;
}

std::vector<double> run_point(Session& session, const CellSetup& cell, const RunSpec& run) {
  const ArcSetup& arc = cell.arcs.at(run.arc);
  const auto& c = cell.conditions;
  RunTiming timing = run_timing(cell, run);
  double vdd = c.voltage;

  // alterations
  for (const auto& [pin, points] : run_waveforms(cell, run)) {
    std::string values;
    for (const auto& [time, value] : points) values += format(time) + " " + format(value) + " ";
    std::string source = input_source(pin);
    for (auto& ch : source) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    session.command("alter @" + source + "[pwl] = [ " + values + "]");
  }
  session.command("alter cload " + format(run.load_pf * 1e-12));
  std::map<std::string, double> shifts = run_shifts(cell, run);
  for (const auto& device : cell.subckt.devices) {
    auto found = shifts.find(device.name);
    double value = source_value(device, found == shifts.end() ? 0.0 : found->second);
    session.command("alter v.xdut." + shift_source_name(device) + " dc=" + format(value));
  }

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
  session.transient(timing.step_s, timing.stop_s,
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
      std::string source = input_source(levels.inputs[k]);
      for (auto& ch : source) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
      std::string level = format(high ? vdd : 0.0);
      session.command("alter @" + source + "[pwl] = [ 0 " + level + " 1 " + level + " ]");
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

// worker pool

namespace {

constexpr std::size_t kChunkRuns = 60;

// written into every run folder so that ngspice reads no user's .spiceinit
const char* kSpiceInit = "* opwear worker: no user settings\n";

struct Job {
  std::size_t cell = 0;
  bool levels = false;
  std::string key;  // levels only
  std::vector<std::pair<std::string, RunSpec>> runs;
};

std::string describe(const CellSetup& cell, const RunSpec& run) {
  const ArcSetup& arc = cell.arcs.at(run.arc);
  return cell.description.name + " " + arc.description.related_pin + "->" + arc.description.pin +
         " slew " + format(run.slew_ns) + " ns load " + format(run.load_pf) + " pF" +
         (run.group >= 0 ? " group " + cell.groups[run.group].name + " shift " + format(run.shift_v) + " V"
                         : std::string());
}

void work(const std::vector<CellSetup>& cells, const std::vector<Job>& jobs, const std::string& folder,
          int worker) {
  std::ofstream out(folder + "/results.txt");
  out.precision(17);
  std::string current;
  try {
    Session session;
    std::size_t done = 0, total = 0;
    for (const auto& job : jobs) total += job.levels ? 1 : job.runs.size();
    std::size_t loaded = static_cast<std::size_t>(-1);
    for (const auto& job : jobs) {
      const CellSetup& cell = cells[job.cell];
      if (loaded != job.cell) {
        current = "load " + cell.description.name;
        session.load(base_deck(cell));
        loaded = job.cell;
      }
      if (job.levels) {
        current = cell.description.name + " levels";
        LevelTable levels = run_levels(session, cell);
        out << job.key;
        for (const auto& row : levels.high)
          for (bool high : row) out << ' ' << (high ? 1 : 0);
        out << '\n' << std::flush;
        ++done;
        continue;
      }
      for (const auto& [key, run] : job.runs) {
        current = describe(cell, run) + " deck " + key.substr(0, 16);
        std::vector<double> figures = run_point(session, cell, run);
        out << key;
        for (double value : figures) out << ' ' << value;
        out << '\n' << std::flush;
        if (++done % 50 == 0 || done == total)
          std::fprintf(stderr, "worker %d: %zu of %zu runs\n", worker, done, total);
      }
    }
  } catch (const std::exception& error) {
    std::ofstream failure(folder + "/error.txt");
    failure << current << ": " << error.what() << '\n';
    out.close();
    std::_Exit(3);
  }
  out.close();
  std::_Exit(0);
}

std::map<std::string, std::vector<double>> execute(const std::vector<CellSetup>& cells,
                                                   std::vector<Job> jobs, int workers,
                                                   const std::string& build_dir) {
  std::map<std::string, std::vector<double>> results;
  if (jobs.empty()) return results;

  // long jobs in chunks, so the cores share the largest arc; every chunk
  // loads the models again, so chunks are no smaller than needed
  std::size_t total = 0;
  for (const auto& job : jobs) total += job.runs.size();
  std::size_t chunk = std::max(kChunkRuns, (total + workers - 1) / std::max(1, workers));
  std::vector<Job> chunks;
  for (auto& job : jobs) {
    if (job.levels || job.runs.size() <= chunk) {
      chunks.push_back(std::move(job));
      continue;
    }
    for (std::size_t from = 0; from < job.runs.size(); from += chunk) {
      Job part;
      part.cell = job.cell;
      std::size_t to = std::min(job.runs.size(), from + chunk);
      part.runs.assign(job.runs.begin() + from, job.runs.begin() + to);
      chunks.push_back(std::move(part));
    }
  }
  jobs = std::move(chunks);

  // largest jobs first onto the least loaded worker, so the split is fixed
  std::stable_sort(jobs.begin(), jobs.end(),
                   [](const Job& a, const Job& b) { return a.runs.size() > b.runs.size(); });
  int count = std::max(1, std::min<int>(workers, static_cast<int>(jobs.size())));
  std::vector<std::vector<Job>> assigned(count);
  std::vector<std::size_t> load(count, 0);
  for (auto& job : jobs) {
    int least = static_cast<int>(std::min_element(load.begin(), load.end()) - load.begin());
    load[least] += job.levels ? 1 : job.runs.size();
    assigned[least].push_back(std::move(job));
  }
  for (auto& list : assigned)
    std::stable_sort(list.begin(), list.end(), [](const Job& a, const Job& b) { return a.cell < b.cell; });

  std::vector<pid_t> children;
  std::vector<std::string> folders;
  std::fflush(nullptr);
  for (int w = 0; w < count; ++w) {
    std::string folder = build_dir + "/run/worker-" + std::to_string(w);
    fs::create_directories(folder);
    fs::remove(folder + "/error.txt");
    std::ofstream(folder + "/.spiceinit") << kSpiceInit;
    folders.push_back(folder);
    pid_t pid = fork();
    if (pid < 0) throw std::runtime_error("fork failed");
    if (pid == 0) {
      if (chdir(folder.c_str()) != 0) std::_Exit(4);
      work(cells, assigned[w], fs::absolute(".").string(), w);
    }
    children.push_back(pid);
  }

  std::string failures;
  for (int w = 0; w < count; ++w) {
    int status = 0;
    waitpid(children[w], &status, 0);
    bool ok = WIFEXITED(status) && WEXITSTATUS(status) == 0;
    if (!ok) {
      std::ifstream error(folders[w] + "/error.txt");
      std::string line;
      std::getline(error, line);
      failures += "worker " + std::to_string(w) + ": " + (line.empty() ? "exited abnormally" : line) + "\n";
    }
    std::ifstream in(folders[w] + "/results.txt");
    std::string line;
    while (std::getline(in, line)) {
      std::istringstream words(line);
      std::string key;
      words >> key;
      std::vector<double> values;
      double value;
      while (words >> value) values.push_back(value);
      if (key.size() != 64 || values.empty() || !words.eof())
        throw std::runtime_error("garbled result line in " + folders[w] + "/results.txt: " + line.substr(0, 80));
      results[key] = values;
    }
  }
  if (!failures.empty()) throw std::runtime_error("simulation failed\n" + failures);
  return results;
}

nlohmann::json matrix_json(const Eigen::MatrixXd& matrix) {
  nlohmann::json rows = nlohmann::json::array();
  for (Eigen::Index i = 0; i < matrix.rows(); ++i) {
    nlohmann::json row = nlohmann::json::array();
    for (Eigen::Index j = 0; j < matrix.cols(); ++j) row.push_back(matrix(i, j));
    rows.push_back(row);
  }
  return rows;
}

Eigen::MatrixXd json_matrix(const nlohmann::json& rows, std::size_t n1, std::size_t n2) {
  if (!rows.is_array() || rows.size() != n1) throw std::runtime_error("model table has the wrong size");
  Eigen::MatrixXd matrix(n1, n2);
  for (std::size_t i = 0; i < n1; ++i) {
    if (!rows[i].is_array() || rows[i].size() != n2) throw std::runtime_error("model table has the wrong size");
    for (std::size_t j = 0; j < n2; ++j) matrix(i, j) = rows[i][j].get<double>();
  }
  return matrix;
}

}  // namespace

void save_model(const CellModel& model, const std::string& path) {
  nlohmann::json root;
  root["cell"] = model.cell;
  root["kit_corner"] = model.kit_corner;
  root["step_v"] = model.step_v;
  root["area"] = model.area;
  for (const auto& group : model.groups)
    root["groups"].push_back({{"name", group.name}, {"devices", group.devices}, {"pmos", group.pmos},
                              {"gate", group.gate}, {"width_um", group.width_um}, {"length_um", group.length_um}});
  root["levels"] = {{"inputs", model.levels.inputs}, {"nets", model.levels.nets}, {"high", model.levels.high}};
  for (const auto& [pin, value] : model.capacitance) root["capacitance"][pin] = {value.first, value.second};
  for (const auto& [pin, value] : model.max_transition) root["max_transition"][pin] = value;
  for (const auto& arc : model.arcs) {
    nlohmann::json item;
    item["pin"] = arc.description.pin;
    item["related_pin"] = arc.description.related_pin;
    item["timing_sense"] = arc.description.timing_sense;
    item["timing_type"] = arc.description.timing_type;
    item["side_levels"] = arc.side_levels;
    item["index_1"] = arc.index1;
    item["index_2"] = arc.index2;
    for (const auto& [name, table] : arc.tables) {
      nlohmann::json entry;
      entry["fresh"] = matrix_json(table.fresh);
      for (const auto& slope : table.slope) entry["slope"].push_back(matrix_json(slope));
      for (const auto& curvature : table.curvature) entry["curvature"].push_back(matrix_json(curvature));
      entry["cross"] = nlohmann::json::array();
      for (const auto& term : table.cross)
        entry["cross"].push_back({{"groups", {term.first, term.second}}, {"curvature", matrix_json(term.curvature)}});
      item["tables"][name] = entry;
    }
    for (const auto& miss : arc.misses)
      item["misses"].push_back({{"table", miss.table}, {"slew_ns", miss.slew_ns}, {"load_pf", miss.load_pf},
                                {"simulated_ns", miss.simulated_ns}, {"interpolated_ns", miss.interpolated_ns}});
    root["arcs"].push_back(item);
  }
  fs::path file(path);
  fs::create_directories(file.parent_path());
  std::ofstream out(path);
  out << root.dump(1) << '\n';
  if (!out) throw std::runtime_error("cannot write " + path);
}

CellModel load_model(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("sensitivity model missing: " + path);
  CellModel model;
  try {
    nlohmann::json root = nlohmann::json::parse(in);
    model.cell = root.at("cell").get<std::string>();
    model.kit_corner = root.at("kit_corner").get<std::string>();
    model.step_v = root.at("step_v").get<double>();
    model.area = root.at("area").get<double>();
    for (const auto& group : root.at("groups")) {
      GroupModel item;
      item.name = group.at("name").get<std::string>();
      item.devices = group.at("devices").get<std::vector<std::string>>();
      item.pmos = group.at("pmos").get<bool>();
      item.gate = group.at("gate").get<std::string>();
      item.width_um = group.at("width_um").get<double>();
      item.length_um = group.at("length_um").get<double>();
      model.groups.push_back(item);
    }
    model.levels.inputs = root.at("levels").at("inputs").get<std::vector<std::string>>();
    model.levels.nets = root.at("levels").at("nets").get<std::vector<std::string>>();
    model.levels.high = root.at("levels").at("high").get<std::vector<std::vector<bool>>>();
    for (const auto& [pin, value] : root.at("capacitance").items())
      model.capacitance[pin] = {value.at(0).get<double>(), value.at(1).get<double>()};
    for (const auto& [pin, value] : root.at("max_transition").items()) model.max_transition[pin] = value.get<double>();
    for (const auto& item : root.at("arcs")) {
      ArcModel arc;
      arc.description.pin = item.at("pin").get<std::string>();
      arc.description.related_pin = item.at("related_pin").get<std::string>();
      arc.description.timing_sense = item.at("timing_sense").get<std::string>();
      arc.description.timing_type = item.at("timing_type").get<std::string>();
      arc.side_levels = item.at("side_levels").get<std::map<std::string, bool>>();
      arc.index1 = item.at("index_1").get<std::vector<double>>();
      arc.index2 = item.at("index_2").get<std::vector<double>>();
      for (const auto& name : kTableNames) {
        const auto& entry = item.at("tables").at(name);
        TableModel table;
        table.fresh = json_matrix(entry.at("fresh"), arc.index1.size(), arc.index2.size());
        for (const auto& slope : entry.at("slope"))
          table.slope.push_back(json_matrix(slope, arc.index1.size(), arc.index2.size()));
        for (const auto& curvature : entry.at("curvature"))
          table.curvature.push_back(json_matrix(curvature, arc.index1.size(), arc.index2.size()));
        if (table.slope.size() != model.groups.size() || table.curvature.size() != model.groups.size())
          throw std::runtime_error("table " + name + " does not have one slope per group");
        for (const auto& term : entry.at("cross")) {
          CrossTerm cross;
          cross.first = term.at("groups").at(0).get<std::size_t>();
          cross.second = term.at("groups").at(1).get<std::size_t>();
          if (cross.first >= model.groups.size() || cross.second >= model.groups.size() || cross.first == cross.second)
            throw std::runtime_error("table " + name + " has a cross term of unknown groups");
          cross.curvature = json_matrix(term.at("curvature"), arc.index1.size(), arc.index2.size());
          table.cross.push_back(cross);
        }
        arc.tables[name] = table;
      }
      if (item.contains("misses"))
        for (const auto& miss : item.at("misses"))
          arc.misses.push_back({miss.at("table").get<std::string>(), miss.at("slew_ns").get<double>(),
                                miss.at("load_pf").get<double>(), miss.at("simulated_ns").get<double>(),
                                miss.at("interpolated_ns").get<double>()});
      model.arcs.push_back(arc);
    }
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error("garbled sensitivity model " + path + ": " + error.what());
  }
  return model;
}

// characterisation flow

namespace {

std::string run_environment() {
  return "ngspice " + ngspice_identity() + "\nmodels " + model_hash(kit_models_path()) +
         "\noptions num_threads=1\nspiceinit " + kSpiceInit;
}

std::vector<CellSetup> prepare_cells(const std::vector<std::string>& names, const Corner& corner,
                                     const CharacteriseOptions& options) {
  LibertyGroup kit_library = read_liberty(kit_liberty_path(corner.kit_corner));
  std::string deck_template = read_text(options.deck_path);
  std::vector<CellSetup> cells;
  for (const auto& name : names)
    cells.push_back(prepare_cell(name, options.cells_dir, kit_library, corner, deck_template));
  return cells;
}

double geometric_mid(double a, double b) { return a > 0 && b > 0 ? std::sqrt(a * b) : 0.5 * (a + b); }

struct Planner {
  const std::vector<CellSetup>& cells;
  std::string environment;
  double step_v;
  std::vector<Job> jobs;
  std::map<std::pair<std::size_t, std::size_t>, std::size_t> job_of;  // (cell, arc) -> job

  std::string key(std::size_t cell, const RunSpec& run) const {
    return deck_key(canonical_deck(cells[cell], run), environment);
  }

  std::string add(std::size_t cell, const RunSpec& run, Cache& cache,
                  std::map<std::string, std::vector<double>>& known) {
    std::string k = key(cell, run);
    if (known.count(k)) return k;
    if (auto hit = cache.get(k); hit && hit->size() == kRunFigures) {
      known[k] = *hit;
      return k;
    }
    auto slot = job_of.find({cell, run.arc});
    if (slot == job_of.end()) {
      Job job;
      job.cell = cell;
      jobs.push_back(job);
      slot = job_of.emplace(std::make_pair(cell, run.arc), jobs.size() - 1).first;
    }
    auto& runs = jobs[slot->second].runs;
    for (const auto& existing : runs)
      if (existing.first == k) return k;
    runs.push_back({k, run});
    return k;
  }

  void add_point(std::size_t cell, std::size_t arc, double slew, double load, Cache& cache,
                 std::map<std::string, std::vector<double>>& known) {
    RunSpec run = fresh_point(arc, slew, load);
    add(cell, run, cache, known);
    for (std::size_t g = 0; g < cells[cell].groups.size(); ++g)
      for (double sign : {1.0, -1.0}) {
        run.group = static_cast<int>(g);
        run.shift_v = sign * step_v;
        add(cell, run, cache, known);
      }
    for (const auto& [first, second] : cells[cell].pairs)
      for (double sign : {1.0, -1.0}) {
        run.group = static_cast<int>(first);
        run.partner = static_cast<int>(second);
        run.shift_v = sign * step_v;
        add(cell, run, cache, known);
      }
  }
};

void run_planned(Planner& planner, const CharacteriseOptions& options, Cache& cache,
                 std::map<std::string, std::vector<double>>& known) {
  std::size_t total = 0;
  for (const auto& job : planner.jobs) total += job.levels ? 1 : job.runs.size();
  std::fprintf(stderr, "simulating %zu runs in %zu jobs\n", total, planner.jobs.size());
  auto results = execute(planner.cells, planner.jobs, options.jobs, options.build_dir);
  std::vector<std::pair<std::string, std::vector<double>>> rows(results.begin(), results.end());
  cache.put_many(rows);
  for (auto& [key, values] : results) known[key] = values;
  planner.jobs.clear();
  planner.job_of.clear();
}

const std::vector<double>& lookup(const std::map<std::string, std::vector<double>>& known,
                                  const std::string& key) {
  auto found = known.find(key);
  if (found == known.end()) throw std::runtime_error("run " + key.substr(0, 16) + " has no result");
  return found->second;
}

}  // namespace

std::vector<CellModel> characterise(const Corner& corner, const CharacteriseOptions& options) {
  std::vector<CellSetup> cells = prepare_cells(corner.cells, corner, options);

  std::string environment = run_environment();
  Cache cache(options.build_dir + "/cache/results.sqlite");
  std::map<std::string, std::vector<double>> known;
  Planner planner{cells, environment, options.step_v, {}, {}};

  // levels of every net at every input vector
  std::vector<std::string> level_keys;
  for (std::size_t c = 0; c < cells.size(); ++c) {
    std::string k = sha256_hex("levels\n" + base_deck(cells[c]) + environment);
    level_keys.push_back(k);
    if (auto hit = cache.get(k)) {
      known[k] = *hit;
      continue;
    }
    Job job;
    job.cell = c;
    job.levels = true;
    job.key = k;
    planner.jobs.push_back(job);
  }

  // kit grids with sensitivities
  std::vector<std::vector<std::vector<double>>> axis1(cells.size()), axis2(cells.size());
  for (std::size_t c = 0; c < cells.size(); ++c)
    for (std::size_t a = 0; a < cells[c].arcs.size(); ++a) {
      axis1[c].push_back(cells[c].arcs[a].kit_grid.index1);
      axis2[c].push_back(cells[c].arcs[a].kit_grid.index2);
      for (double slew : axis1[c][a])
        for (double load : axis2[c][a]) planner.add_point(c, a, slew, load, cache, known);
    }
  run_planned(planner, options, cache, known);

  // midpoint refinement
  std::vector<std::vector<std::vector<RefinementMiss>>> misses(cells.size());
  for (std::size_t c = 0; c < cells.size(); ++c) misses[c].resize(cells[c].arcs.size());
  std::vector<std::vector<std::pair<int, int>>> added(cells.size());
  for (std::size_t c = 0; c < cells.size(); ++c) added[c].assign(cells[c].arcs.size(), {0, 0});

  for (int pass = 0; pass <= options.max_added_points; ++pass) {
    for (std::size_t c = 0; c < cells.size(); ++c)
      for (std::size_t a = 0; a < cells[c].arcs.size(); ++a)
        for (std::size_t i = 0; i + 1 < axis1[c][a].size(); ++i)
          for (std::size_t j = 0; j + 1 < axis2[c][a].size(); ++j) {
            RunSpec run = fresh_point(a, geometric_mid(axis1[c][a][i], axis1[c][a][i + 1]),
                        geometric_mid(axis2[c][a][j], axis2[c][a][j + 1]));
            planner.add(c, run, cache, known);
          }
    run_planned(planner, options, cache, known);

    bool refined = false;
    for (std::size_t c = 0; c < cells.size(); ++c)
      for (std::size_t a = 0; a < cells[c].arcs.size(); ++a) {
        const auto& x1 = axis1[c][a];
        const auto& x2 = axis2[c][a];
        std::vector<Table> fresh;
        for (std::size_t t = 0; t < kTableNames.size(); ++t) {
          Table table(x1, x2);
          for (std::size_t i = 0; i < x1.size(); ++i)
            for (std::size_t j = 0; j < x2.size(); ++j)
              table.values(i, j) = lookup(known, planner.key(c, fresh_point(a, x1[i], x2[j]))).at(t);
          fresh.push_back(table);
        }
        std::map<std::size_t, double> worst1, worst2;
        misses[c][a].clear();
        for (std::size_t i = 0; i + 1 < x1.size(); ++i)
          for (std::size_t j = 0; j + 1 < x2.size(); ++j) {
            RunSpec run = fresh_point(a, geometric_mid(x1[i], x1[i + 1]), geometric_mid(x2[j], x2[j + 1]));
            const auto& simulated = lookup(known, planner.key(c, run));
            for (std::size_t t = 0; t < kTableNames.size(); ++t) {
              double interpolated = fresh[t].interpolate(run.slew_ns, run.load_pf);
              double error = std::fabs(interpolated - simulated.at(t));
              double allowed = refinement_allowance(simulated.at(t));
              if (error <= allowed) continue;
              misses[c][a].push_back({kTableNames[t], run.slew_ns, run.load_pf, simulated.at(t), interpolated});
              worst1[i] += error / allowed;
              worst2[j] += error / allowed;
            }
          }
        if (misses[c][a].empty() || pass == options.max_added_points) continue;

        // one point a pass on each axis, in the interval with the most missed tolerance
        auto grow = [&](std::vector<double>& axis, const std::map<std::size_t, double>& excess, int& count) {
          auto split = interval_to_split(excess);
          if (!split || count >= options.max_added_points) return;
          axis.insert(axis.begin() + *split + 1, geometric_mid(axis[*split], axis[*split + 1]));
          ++count;
          refined = true;
        };
        grow(axis1[c][a], worst1, added[c][a].first);
        grow(axis2[c][a], worst2, added[c][a].second);
        for (double slew : axis1[c][a])
          for (double load : axis2[c][a]) planner.add_point(c, a, slew, load, cache, known);
      }
    if (!refined) break;
    run_planned(planner, options, cache, known);
  }

  // models
  std::vector<CellModel> models;
  for (std::size_t c = 0; c < cells.size(); ++c) {
    const CellSetup& cell = cells[c];
    CellModel model;
    model.cell = cell.description.name;
    model.kit_corner = corner.kit_corner;
    model.step_v = options.step_v;
    model.area = cell.area;
    for (const auto& group : cell.groups) {
      GroupModel item{group.name, {}, group.pmos, group.gate, group.width_um, group.length_um};
      for (std::size_t member : group.members) item.devices.push_back(cell.subckt.devices[member].name);
      model.groups.push_back(item);
    }

    model.levels.inputs = cell.description.inputs();
    for (const auto& pin : cell.description.outputs()) model.levels.nets.push_back(pin);
    for (const auto& net : cell.subckt.internal_gate_nets()) model.levels.nets.push_back(net);
    const auto& bits = lookup(known, level_keys[c]);
    std::size_t vectors = std::size_t(1) << model.levels.inputs.size();
    if (bits.size() != vectors * model.levels.nets.size())
      throw std::runtime_error(cell.description.name + ": level table has the wrong size");
    for (std::size_t v = 0; v < vectors; ++v) {
      std::vector<bool> row;
      for (std::size_t n = 0; n < model.levels.nets.size(); ++n) row.push_back(bits[v * model.levels.nets.size() + n] > 0.5);
      model.levels.high.push_back(row);
    }

    for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
      const ArcSetup& setup = cell.arcs[a];
      ArcModel arc;
      arc.description = setup.description;
      arc.side_levels = setup.side_levels;
      arc.index1 = axis1[c][a];
      arc.index2 = axis2[c][a];
      arc.misses = misses[c][a];
      std::size_t n1 = arc.index1.size(), n2 = arc.index2.size(), groups = cell.groups.size();
      for (std::size_t t = 0; t < kTableNames.size(); ++t) {
        TableModel table;
        table.fresh = Eigen::MatrixXd(n1, n2);
        table.slope.assign(groups, Eigen::MatrixXd(n1, n2));
        table.curvature.assign(groups, Eigen::MatrixXd(n1, n2));
        for (const auto& [first, second] : cell.pairs) table.cross.push_back({first, second, Eigen::MatrixXd(n1, n2)});
        double h = options.step_v;
        for (std::size_t i = 0; i < n1; ++i)
          for (std::size_t j = 0; j < n2; ++j) {
            RunSpec run = fresh_point(a, arc.index1[i], arc.index2[j]);
            double fresh = lookup(known, planner.key(c, run)).at(t);
            table.fresh(i, j) = fresh;
            for (std::size_t g = 0; g < groups; ++g) {
              run.group = static_cast<int>(g);
              run.shift_v = h;
              double plus = lookup(known, planner.key(c, run)).at(t);
              run.shift_v = -h;
              double minus = lookup(known, planner.key(c, run)).at(t);
              table.slope[g](i, j) = (plus - minus) / (2 * h);
              table.curvature[g](i, j) = (plus - 2 * fresh + minus) / (h * h);
            }

            // both groups moved together: f(+,+) + f(-,-) - 2 f0 = h^2 (Hgg + Hhh + 2 Hgh)
            for (auto& term : table.cross) {
              run.group = static_cast<int>(term.first);
              run.partner = static_cast<int>(term.second);
              run.shift_v = h;
              double plus = lookup(known, planner.key(c, run)).at(t);
              run.shift_v = -h;
              double minus = lookup(known, planner.key(c, run)).at(t);
              term.curvature(i, j) = (plus + minus - 2 * fresh) / (2 * h * h) -
                                     0.5 * (table.curvature[term.first](i, j) + table.curvature[term.second](i, j));
            }
            run.partner = -1;
          }
        arc.tables[kTableNames[t]] = table;
      }

      // input capacitance at the smallest load and the middle slew of the kit's grid
      const std::string& pin = setup.description.related_pin;
      if (!model.capacitance.count(pin)) {
        const KitGrid& grid = setup.kit_grid;
        RunSpec run = fresh_point(a, grid.index1[grid.index1.size() / 2], grid.index2.front());
        const auto& figures = lookup(known, planner.key(c, run));
        model.capacitance[pin] = {figures.at(4), figures.at(5)};
        model.max_transition[pin] = arc.index1.back();
      }
      model.arcs.push_back(arc);
    }
    for (const auto& pin : cell.description.inputs())
      if (!model.capacitance.count(pin))
        throw std::runtime_error(cell.description.name + ": input " + pin + " is related to no arc");
    models.push_back(model);
  }
  return models;
}

AgedCheck check_aged_midpoints(const std::vector<CellModel>& models, const Corner& corner,
                               const CharacteriseOptions& options) {
  std::vector<std::string> names;
  for (const auto& model : models) names.push_back(model.cell);
  std::vector<CellSetup> cells = prepare_cells(names, corner, options);
  std::vector<std::vector<GroupShift>> shifts;
  std::vector<std::vector<double>> means;
  for (std::size_t c = 0; c < models.size(); ++c) {
    const CellModel& model = models[c];
    const CellSetup& cell = cells[c];
    if (cell.groups.size() != model.groups.size() || cell.arcs.size() != model.arcs.size())
      throw std::runtime_error(model.cell + ": the sensitivity model does not match the netlist and description");
    for (std::size_t g = 0; g < cell.groups.size(); ++g)
      if (cell.subckt.devices[cell.groups[g].members.front()].name != model.groups[g].name)
        throw std::runtime_error(model.cell + ": group " + model.groups[g].name + " is not in the netlist");
    for (std::size_t a = 0; a < cell.arcs.size(); ++a)
      if (cell.arcs[a].description.pin != model.arcs[a].description.pin ||
          cell.arcs[a].description.related_pin != model.arcs[a].description.related_pin)
        throw std::runtime_error(model.cell + ": arc " + model.arcs[a].description.related_pin + "->" +
                                 model.arcs[a].description.pin + " is not the description's arc in that place");
    shifts.push_back(group_shifts(model, corner));
    std::vector<double> mean;
    for (const auto& shift : shifts.back()) mean.push_back(shift.figures.mean_v);
    means.push_back(mean);
  }

  Cache cache(options.build_dir + "/cache/results.sqlite");
  std::map<std::string, std::vector<double>> known;
  Planner planner{cells, run_environment(), options.step_v, {}, {}};
  auto midpoint = [](const std::vector<double>& axis, std::size_t i) { return geometric_mid(axis[i], axis[i + 1]); };
  for (std::size_t c = 0; c < models.size(); ++c)
    for (std::size_t a = 0; a < models[c].arcs.size(); ++a) {
      const ArcModel& arc = models[c].arcs[a];
      for (std::size_t i = 0; i + 1 < arc.index1.size(); ++i)
        for (std::size_t j = 0; j + 1 < arc.index2.size(); ++j) {
          RunSpec run = fresh_point(a, midpoint(arc.index1, i), midpoint(arc.index2, j));
          run.mean_shift = means[c];
          planner.add(c, run, cache, known);
        }
    }
  run_planned(planner, options, cache, known);

  AgedCheck check;
  for (std::size_t c = 0; c < models.size(); ++c) {
    const CellModel& model = models[c];
    check.misses.emplace_back(model.arcs.size());
    for (std::size_t a = 0; a < model.arcs.size(); ++a) {
      const ArcModel& arc = model.arcs[a];
      MidpointWorst worst;
      worst.arc = model.cell + " " + arc.description.related_pin + "->" + arc.description.pin;
      for (std::size_t t = 0; t < kTableNames.size(); ++t) {
        AgedTable aged = age_table(arc.tables.at(kTableNames[t]), arc.index1, arc.index2, model.groups, shifts[c]);
        for (std::size_t i = 0; i + 1 < arc.index1.size(); ++i)
          for (std::size_t j = 0; j + 1 < arc.index2.size(); ++j) {
            RunSpec run = fresh_point(a, midpoint(arc.index1, i), midpoint(arc.index2, j));
            run.mean_shift = means[c];
            double simulated = lookup(known, planner.key(c, run)).at(t);
            judge_midpoint(worst, check.misses[c][a], kTableNames[t], run.slew_ns, run.load_pf, simulated,
                           aged.mean.interpolate(run.slew_ns, run.load_pf));
          }
      }
      check.worst.push_back(worst);
    }
  }
  return check;
}

}  // namespace opwear
