#include "opwear/plan.h"

#include <dlfcn.h>
#include <ngspice/sharedspice.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <set>
#include <stdexcept>

#include "opwear/detail.h"
#include "opwear/logic.h"

namespace opwear {

namespace fs = std::filesystem;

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

    for (const auto& group : setup.groups) {
      auto level = arc.side_levels.find(group.gate);
      arc.off_groups.push_back(level != arc.side_levels.end() && level->second == group.pmos);
    }

    arc.kit_grid = kit_grid(kit_library, cell, arc_description.pin, arc_description.related_pin);
    for (const auto& table : kTableNames)
      arc.kit_tables[table] = kit_table(kit_library, cell, arc_description.pin, arc_description.related_pin, table);
    setup.arcs.push_back(arc);
  }
  if (setup.arcs.empty()) throw std::runtime_error(cell + " has no arcs");
  return setup;
}

bool pair_held_off(const CellSetup& cell, std::size_t arc, std::size_t first, std::size_t second) {
  const auto& off = cell.arcs.at(arc).off_groups;
  return off.at(first) || off.at(second);
}

std::vector<RunSpec> point_runs(const CellSetup& cell, std::size_t arc, double slew, double load, double step_v,
                                const std::vector<bool>& active, bool every_pair) {
  if (active.size() != cell.groups.size())
    throw std::runtime_error(cell.description.name + ": one activity flag a group is needed");
  std::vector<RunSpec> runs;
  RunSpec run = fresh_point(arc, slew, load);
  runs.push_back(run);
  for (std::size_t g = 0; g < cell.groups.size(); ++g)
    for (double sign : {1.0, -1.0}) {
      run.group = static_cast<int>(g);
      run.shift_v = sign * step_v;
      runs.push_back(run);
    }
  for (std::size_t g = 0; g < cell.groups.size(); ++g)
    if (active[g] && cell.groups[g].members.size() > 1)
      for (double sign : {1.0, -1.0}) {
        run.group = static_cast<int>(g);
        run.single_finger = true;
        run.shift_v = sign * step_v;
        runs.push_back(run);
      }
  run.single_finger = false;
  for (const auto& [first, second] : cell.pairs) {
    if (!active[first] || !active[second] || (!every_pair && pair_held_off(cell, arc, first, second))) continue;
    for (double sign : {1.0, -1.0}) {
      run.group = static_cast<int>(first);
      run.partner = static_cast<int>(second);
      run.shift_v = sign * step_v;
      runs.push_back(run);
    }
  }
  return runs;
}

bool moves_a_figure(double slope, double curvature) {
  return std::fabs(slope) * kNoiseShiftV > kNoiseFloorNs ||
         std::fabs(curvature) * kNoiseShiftV * kNoiseShiftV > kNoiseFloorNs;
}

std::vector<bool> active_groups(const std::vector<std::vector<double>>& stencil, std::size_t groups, double step_v) {
  if (stencil.size() != 1 + 2 * groups) throw std::runtime_error("a stencil needs the fresh run and two runs a group");
  std::vector<bool> active(groups, false);
  for (std::size_t g = 0; g < groups; ++g)
    for (std::size_t t = 0; t < kTableNames.size(); ++t) {
      double fresh = stencil[0].at(t), plus = stencil[1 + 2 * g].at(t), minus = stencil[2 + 2 * g].at(t);
      double slope = (plus - minus) / (2 * step_v);
      double curvature = (plus - 2 * fresh + minus) / (step_v * step_v);
      if (moves_a_figure(slope, curvature)) active[g] = true;
    }
  return active;
}

namespace detail {

namespace {

std::string ngspice_identity() {
  Dl_info info{};
  if (dladdr(reinterpret_cast<void*>(&ngSpice_Init), &info) == 0 || !info.dli_fname)
    throw std::runtime_error("cannot locate libngspice");
  return sha256_hex(read_text(fs::canonical(info.dli_fname).string()));
}

}  // namespace

std::string run_environment(const std::string& measuring) {
  return "ngspice " + ngspice_identity() + "\nmodels " + model_hash(kit_models_path()) +
         "\noptions num_threads=1\nspiceinit " + kSpiceInit + "\nmeasuring " + measuring;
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

std::string Planner::key(std::size_t cell, const RunSpec& run) const {
  return deck_key(canonical_deck(cells[cell], run), environment);
}

std::string Planner::add(std::size_t cell, const RunSpec& run, Cache& cache,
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

void Planner::add_point(std::size_t cell, std::size_t arc, double slew, double load, Cache& cache,
                        std::map<std::string, std::vector<double>>& known) {
  std::vector<bool> none(cells[cell].groups.size(), false);
  for (const auto& run : point_runs(cells[cell], arc, slew, load, step_v, none)) add(cell, run, cache, known);
}

std::vector<bool> Planner::active(std::size_t cell, std::size_t arc, double slew, double load,
                                  const std::map<std::string, std::vector<double>>& known) const {
  std::vector<bool> none(cells[cell].groups.size(), false);
  std::vector<std::vector<double>> stencil;
  for (const auto& run : point_runs(cells[cell], arc, slew, load, step_v, none))
    stencil.push_back(lookup(known, key(cell, run)));
  return active_groups(stencil, cells[cell].groups.size(), step_v);
}

void Planner::add_terms(std::size_t cell, std::size_t arc, double slew, double load, Cache& cache,
                        std::map<std::string, std::vector<double>>& known) {
  std::vector<bool> moving = active(cell, arc, slew, load, known);
  for (const auto& run : point_runs(cells[cell], arc, slew, load, step_v, moving)) add(cell, run, cache, known);
}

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

}  // namespace detail

}  // namespace opwear
