#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "opwear/characterise.h"
#include "opwear/session.h"

namespace {

namespace fs = std::filesystem;
using Clock = std::chrono::steady_clock;

const std::vector<std::string> kCells = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_8",
                                         "sky130_fd_sc_hd__lpflow_inputiso0n_1"};
constexpr double kStepV = 0.02;

// a slope or curvature that moves a figure by under 0.05 ps at 50 mV is noise
constexpr double kNoiseNs = 5e-5;
constexpr double kReach = 0.05;

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

double since(Clock::time_point start) {
  return std::chrono::duration<double>(Clock::now() - start).count();
}

struct Point {
  std::size_t arc = 0;
  double slew_ns = 0;
  double load_pf = 0;
  std::string name;
  bool kit = true;  // on the kit's grid, not added by refinement
};

// slope and curvature of every group and table, from the runs of point_runs
struct Terms {
  std::vector<double> slope;
  std::vector<double> curvature;
};

Terms terms(const std::vector<std::vector<double>>& figures, std::size_t groups) {
  Terms result;
  for (std::size_t g = 0; g < groups; ++g)
    for (std::size_t t = 0; t < 4; ++t) {
      double fresh = figures[0][t], plus = figures[1 + 2 * g][t], minus = figures[2 + 2 * g][t];
      result.slope.push_back((plus - minus) / (2 * kStepV));
      result.curvature.push_back((plus - 2 * fresh + minus) / (kStepV * kStepV));
    }
  return result;
}

// Largest effect at 50 mV (ns) of a finger or cross term that the runs now
// leave out, from the old runs of every term. A finger term left out is
// written as H/k, a cross term as zero.
double left_out_effect(const opwear::CellSetup& cell, std::size_t arc, const std::vector<bool>& active,
                       const std::vector<std::vector<double>>& figures) {
  std::size_t groups = cell.groups.size(), next = 1 + 2 * groups;
  auto curvature = [&](std::size_t plus, std::size_t minus, std::size_t t) {
    return (figures[plus][t] - 2 * figures[0][t] + figures[minus][t]) / (kStepV * kStepV);
  };
  double worst = 0;
  for (std::size_t g = 0; g < groups; ++g) {
    std::size_t fingers = cell.groups[g].members.size();
    if (fingers < 2) continue;
    if (!active[g])
      for (std::size_t t = 0; t < 4; ++t) {
        double finger = curvature(next, next + 1, t) - curvature(1 + 2 * g, 2 + 2 * g, t) / fingers;
        worst = std::max(worst, std::fabs(finger) * kReach * kReach);
      }
    next += 2;
  }
  for (const auto& [first, second] : cell.pairs) {
    if (!active[first] || !active[second] || opwear::pair_held_off(cell, arc, first, second))
      for (std::size_t t = 0; t < 4; ++t) {
        double cross = curvature(next, next + 1, t) / 2 -
                       0.5 * (curvature(1 + 2 * first, 2 + 2 * first, t) + curvature(1 + 2 * second, 2 + 2 * second, t));
        worst = std::max(worst, std::fabs(cross) * kReach * kReach);
      }
    next += 2;
  }
  return worst;
}

// worst relative difference of the terms above noise, and how many were compared
struct Difference {
  double slope = 0;
  double curvature = 0;
  int compared = 0;
};

bool detail = false;

Difference compare(const Terms& value, const Terms& reference, const char* label = "") {
  Difference worst;
  for (std::size_t k = 0; k < reference.slope.size(); ++k) {
    const char* table = opwear::kTableNames[k % 4].c_str();
    if (std::fabs(reference.slope[k]) * kReach > kNoiseNs) {
      double error = std::fabs(value.slope[k] / reference.slope[k] - 1);
      if (detail && error > 0.01)
        std::printf("    %s group %zu %s S %.6g against %.6g\n", label, k / 4, table, value.slope[k], reference.slope[k]);
      worst.slope = std::max(worst.slope, error);
      ++worst.compared;
    }
    if (std::fabs(reference.curvature[k]) * kReach * kReach > kNoiseNs) {
      double error = std::fabs(value.curvature[k] / reference.curvature[k] - 1);
      if (detail && error > 0.01)
        std::printf("    %s group %zu %s H %.6g against %.6g\n", label, k / 4, table, value.curvature[k], reference.curvature[k]);
      worst.curvature = std::max(worst.curvature, error);
      ++worst.compared;
    }
  }
  return worst;
}

std::vector<std::vector<double>> simulate(opwear::Session& session, const opwear::CellSetup& cell,
                                          std::vector<opwear::RunSpec> runs, bool fixed, double step_scale,
                                          double& seconds, std::size_t& steps, double window_scale = 1) {
  std::vector<std::vector<double>> figures;
  Clock::time_point start = Clock::now();
  for (auto& run : runs) {
    run.fixed_step = fixed;
    run.step_scale = step_scale;
    run.window_scale = window_scale;
    figures.push_back(opwear::run_point(session, cell, run));
    steps += session.steps();
  }
  seconds += since(start);
  return figures;
}

// one batch ngspice process for the deck, models loaded afresh, the whole
// window at the fine step since a batch run has no step control of its own
double one_process(const opwear::CellSetup& cell, const opwear::RunSpec& run, const std::string& folder) {
  opwear::RunTiming timing = opwear::run_timing(cell, run);
  std::string deck = opwear::canonical_deck(cell, run);
  deck = deck.substr(0, deck.find("\n.end\n") + 1);
  char control[256];
  std::snprintf(control, sizeof control, ".control\nset num_threads=1\ntran %.9g %.9g 0 %.9g\n.endc\n.end\n",
                timing.step_s, timing.stop_s, timing.step_s);
  fs::create_directories(folder);
  std::ofstream(folder + "/deck.sp") << deck << control;
  std::ofstream(folder + "/.spiceinit") << "* opwear bench: no user settings\n";
  Clock::time_point start = Clock::now();
  std::string command = "cd " + folder + " && ngspice -b deck.sp > out.txt 2>&1";
  if (std::system(command.c_str()) != 0) throw std::runtime_error("batch ngspice failed in " + folder);
  return since(start);
}

}  // namespace

int main(int argc, char** argv) {
  bool reference = false;
  int processes = 3;
  for (int k = 1; k < argc; ++k) {
    std::string word = argv[k];
    if (word == "--reference") {
      reference = true;
    } else if (word == "--detail") {
      detail = true;
    } else if (word == "--processes" && k + 1 < argc) {
      processes = std::stoi(argv[++k]);
    } else {
      std::fprintf(stderr, "usage: opwear_bench_transient [--reference] [--detail] [--processes N]\n");
      return 2;
    }
  }

  try {
    opwear::Corner corner = opwear::load_corner("corners/tt_025C_1v80.toml");
    opwear::LibertyGroup kit = opwear::read_liberty(opwear::kit_liberty_path(corner.kit_corner));
    std::string deck = read_text("decks/arc.sp");
    opwear::Session session;

    double fixed_total = 0, edge_total = 0, half_window_total = 0;
    std::size_t runs_total = 0, old_runs = 0, fixed_steps = 0, edge_steps = 0;
    double worst_left_out = 0, largest_added_term = 0;
    Difference worst_between, worst_fixed, worst_edge;
    std::vector<std::pair<std::size_t, opwear::RunSpec>> batch;
    std::vector<opwear::CellSetup> cells;
    for (const auto& name : kCells) cells.push_back(opwear::prepare_cell(name, "cells", kit, corner, deck));

    std::printf("%-38s %-12s %-30s %5s %10s %10s %7s %9s %9s\n", "cell", "arc", "point", "runs", "fixed s/run",
                "edge s/run", "ratio", "dS", "dH");
    for (std::size_t c = 0; c < cells.size(); ++c) {
      const opwear::CellSetup& cell = cells[c];
      session.load(opwear::base_deck(cell));
      for (std::size_t a = 0; a < cell.arcs.size(); ++a) {
        // first, middle and last index of the kit's grid on each axis
        const auto& grid = cell.arcs[a].kit_grid;
        std::vector<Point> points;
        const char* slews[] = {"fast", "middle", "slow"};
        const char* loads[] = {"small", "middle", "large"};
        for (int i = 0; i < 3; ++i)
          for (int j = 0; j < 3; ++j)
            points.push_back({a, grid.index1[i * (grid.index1.size() - 1) / 2],
                              grid.index2[j * (grid.index2.size() - 1) / 2],
                              std::string(slews[i]) + " slew, " + loads[j] + " load"});

        // points that refinement would add: the next slew up from the fast
        // and middle rows, at the same loads
        for (int i = 0; i < 2; ++i)
          for (int j = 0; j < 3; ++j) {
            std::size_t row = i * (grid.index1.size() - 1) / 2;
            points.push_back({a, std::sqrt(grid.index1[row] * grid.index1[row + 1]),
                              grid.index2[j * (grid.index2.size() - 1) / 2],
                              std::string("added ") + slews[i] + " slew, " + loads[j] + " load", false});
          }
        for (const auto& point : points) {
          // before: every term at every point, each run at the fixed step; now:
          // the finger and cross terms of the active groups only, and the fine
          // step across edges
          std::size_t groups = cell.groups.size();
          std::vector<opwear::RunSpec> every = opwear::point_runs(cell, point.arc, point.slew_ns, point.load_pf,
                                                                  kStepV, std::vector<bool>(groups, true), true);
          std::vector<opwear::RunSpec> stencil = opwear::point_runs(cell, point.arc, point.slew_ns, point.load_pf,
                                                                    kStepV, std::vector<bool>(groups, false));
          double fixed_seconds = 0, edge_seconds = 0;
          auto fixed = simulate(session, cell, every, true, 1, fixed_seconds, fixed_steps);
          auto edge = simulate(session, cell, stencil, false, 1, edge_seconds, edge_steps);
          // an added point has its S and H runs only
          std::vector<bool> active = opwear::active_groups(edge, groups, kStepV);
          if (!point.kit) active.assign(groups, false);
          std::vector<opwear::RunSpec> runs =
              opwear::point_runs(cell, point.arc, point.slew_ns, point.load_pf, kStepV, active);
          simulate(session, cell, std::vector<opwear::RunSpec>(runs.begin() + stencil.size(), runs.end()), false, 1,
                   edge_seconds, edge_steps);
          double left_out = left_out_effect(cell, a, active, fixed);
          if (point.kit)
            worst_left_out = std::max(worst_left_out, left_out);
          else
            largest_added_term = std::max(largest_added_term, left_out);
          old_runs += every.size();

          // the settling time after each edge halved, as a window sized from
          // the point's measured delay instead of the kit's estimate would be
          std::size_t ignored = 0;
          simulate(session, cell, runs, false, 1, half_window_total, ignored, 0.5);
          Terms fixed_terms = terms(fixed, cell.groups.size());
          Terms edge_terms = terms(edge, cell.groups.size());
          Difference between = compare(edge_terms, fixed_terms);
          worst_between.slope = std::max(worst_between.slope, between.slope);
          worst_between.curvature = std::max(worst_between.curvature, between.curvature);
          fixed_total += fixed_seconds;
          edge_total += edge_seconds;
          runs_total += runs.size();
          const auto& arc = cell.arcs[a].description;
          std::printf("%-38s %-12s %-30s %2zu/%2zu %10.3f %10.3f %7.2f %8.2f%% %8.2f%%\n", cell.description.name.c_str(),
                      (arc.related_pin + "->" + arc.pin).c_str(), point.name.c_str(), every.size(), runs.size(),
                      fixed_seconds / every.size(), edge_seconds / runs.size(), fixed_seconds / edge_seconds,
                      100 * between.slope, 100 * between.curvature);
          if (batch.size() < static_cast<std::size_t>(processes) && point.name.rfind("fast slew, small", 0) == 0)
            batch.push_back({c, runs.front()});

          // a fifth of the fine step over the whole window as the converged reference
          if (reference) {
            double seconds = 0;
            std::size_t steps = 0;
            Terms converged = terms(simulate(session, cell, stencil, true, 0.2, seconds, steps), cell.groups.size());
            Difference fixed_error = compare(fixed_terms, converged, "fixed");
            Difference edge_error = compare(edge_terms, converged, "edge");
            std::printf("  against the converged reference (%zu terms): fixed dS %.3f%% dH %.3f%%, edge dS %.3f%% dH %.3f%%\n",
                        static_cast<std::size_t>(edge_error.compared), 100 * fixed_error.slope,
                        100 * fixed_error.curvature, 100 * edge_error.slope, 100 * edge_error.curvature);
            for (auto [into, from] : {std::pair{&worst_fixed, &fixed_error}, std::pair{&worst_edge, &edge_error}}) {
              into->slope = std::max(into->slope, from->slope);
              into->curvature = std::max(into->curvature, from->curvature);
            }
          }
        }
      }
    }

    std::size_t points = 15 * (cells[0].arcs.size() + cells[1].arcs.size());
    std::printf("\n%zu points of every arc of both cells (9 of the kit's grid and 6 that refinement would add), one session a cell\n", points);
    std::printf("before, fixed step over the window: %zu transients, %.1f s, %.4f s a transient, %.0f time points a transient\n",
                old_runs, fixed_total, fixed_total / old_runs, double(fixed_steps) / old_runs);
    std::printf("now, fine step across edges: %zu transients, %.1f s, %.4f s a transient, %.0f time points a transient\n",
                runs_total, edge_total, edge_total / runs_total, double(edge_steps) / runs_total);
    std::printf("cost of a transient, before / now: %.2f\n", (fixed_total / old_runs) / (edge_total / runs_total));
    std::printf("cost of the points, before / now: %.2f\n", fixed_total / edge_total);
    std::printf("fine step across edges with half the settling time: %.1f s, ratio to the full window %.2f\n",
                half_window_total, edge_total / half_window_total);
    std::printf("finger and cross runs not made: %zu of %zu transients\n", old_runs - runs_total, old_runs);
    std::printf("largest finger or cross term written as zero at a kit point: %.4f ps at 50 mV\n", worst_left_out * 1e3);
    std::printf("largest finger or cross term at an added point, where it is read from the kit's grid: %.4f ps at 50 mV\n",
                largest_added_term * 1e3);
    std::printf("worst S and H difference of edge against fixed: %.2f%% and %.2f%%\n", 100 * worst_between.slope,
                100 * worst_between.curvature);
    if (reference)
      std::printf("worst against the converged reference: fixed S %.3f%% H %.3f%%, edge S %.3f%% H %.3f%%\n",
                  100 * worst_fixed.slope, 100 * worst_fixed.curvature, 100 * worst_edge.slope,
                  100 * worst_edge.curvature);

    if (!batch.empty()) {
      double batch_seconds = 0, fixed_seconds = 0, edge_seconds = 0;
      std::size_t ignored = 0;
      std::string folder = (fs::temp_directory_path() / "opwear_bench_batch").string();
      for (std::size_t k = 0; k < batch.size(); ++k) {
        const auto& [c, run] = batch[k];
        batch_seconds += one_process(cells[c], run, folder + "/" + std::to_string(k));
        session.load(opwear::base_deck(cells[c]));
        simulate(session, cells[c], {run}, true, 1, fixed_seconds, ignored);
        simulate(session, cells[c], {run}, false, 1, edge_seconds, ignored);
      }
      std::printf("one ngspice process per deck, %zu decks: %.2f s a deck; in one session %.3f s fixed, %.3f s edge\n",
                  batch.size(), batch_seconds / batch.size(), fixed_seconds / batch.size(), edge_seconds / batch.size());
      std::printf("cost ratio one process per deck / edge in one session: %.1f\n", batch_seconds / edge_seconds);
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "opwear_bench_transient: %s\n", error.what());
    return 1;
  }
  return 0;
}
