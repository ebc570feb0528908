#pragma once

#include <Eigen/Dense>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "opwear/cells.h"
#include "opwear/corner.h"
#include "opwear/liberty_reader.h"
#include "opwear/netlist.h"
#include "opwear/stress.h"
#include "opwear/table.h"

namespace opwear {

class Session;

inline const std::vector<std::string> kTableNames = {"cell_rise", "cell_fall", "rise_transition",
                                                     "fall_transition"};

struct ArcSetup {
  ArcDescription description;
  std::map<std::string, bool> side_levels;  // other inputs at their sensitising level
  bool output_follows = true;               // positive unate
  KitGrid kit_grid;
  std::map<std::string, std::vector<double>> kit_tables;  // only to size windows
  std::vector<bool> off_groups;  // gate held at the level that turns the group off
};

struct CellSetup {
  CellDescription description;
  Subckt subckt;
  std::vector<DeviceGroup> groups;
  std::vector<std::pair<std::size_t, std::size_t>> pairs;  // groups of one stage
  std::vector<ArcSetup> arcs;
  KitConditions conditions;
  std::string models_path;
  std::string section;
  std::string deck_template;
  double area = 0;
};

CellSetup prepare_cell(const std::string& cell, const std::string& cells_dir,
                       const LibertyGroup& kit_library, const Corner& corner,
                       const std::string& deck_template);

// one transient with a rising then a falling edge on the related pin
struct RunSpec {
  std::size_t arc = 0;
  double slew_ns = 0;
  double load_pf = 0;
  int group = -1;        // perturbed group, -1 for none
  double shift_v = 0;    // threshold increase of every finger of that group
  double step_scale = 1; // tests only: scales the fine time step
  double window_scale = 1; // tests only: scales the settling time after each edge
  bool fixed_step = false; // the whole window at the fine step, for references and the benchmark
  bool alone = false;      // a figure of its own with no finite difference, so no lattice windows
  int partner = -1;      // a second group shifted with the first, for cross terms
  bool single_finger = false;      // only the group's first finger is shifted
  std::vector<double> mean_shift;  // per group, for runs on an aged corner's netlist
};

// the unshifted run at one point of an arc
RunSpec fresh_point(std::size_t arc, double slew_ns, double load_pf);

// the same at a midpoint that only checks a table
RunSpec midpoint_run(std::size_t arc, double slew_ns, double load_pf);

// the fresh run at one point, the runs of every group's S and H, and the
// finger and cross runs of the active groups; a pair with a group that the arc
// holds off is left out unless every pair is asked for
std::vector<RunSpec> point_runs(const CellSetup& cell, std::size_t arc, double slew_ns, double load_pf,
                                double step_v, const std::vector<bool>& active, bool every_pair = false);

// A group is active at a point where its S or H moves one of the four figures
// by more than 0.05 ps at 50 mV. The stencil is the fresh run and the + and -
// runs of every group, in the order of point_runs.
constexpr double kNoiseShiftV = 0.05;
constexpr double kNoiseFloorNs = 5e-5;
std::vector<bool> active_groups(const std::vector<std::vector<double>>& stencil, std::size_t groups, double step_v);

// the same test for one group's slope (ns/V) and curvature (ns/V^2)
bool moves_a_figure(double slope, double curvature);

// a cross term that the arc's side inputs hold at zero
bool pair_held_off(const CellSetup& cell, std::size_t arc, std::size_t first, std::size_t second);

struct RunTiming {
  double start_s = 0;
  double ramp_s = 0;
  double half_s = 0;
  double step_s = 0;    // fine step, across every edge
  double coarse_s = 0;  // largest step where nothing moves
  double stop_s = 0;
};

RunTiming run_timing(const CellSetup& cell, const RunSpec& run);

// deck text with this run's values in place, followed by the transient and the
// measurement definition; its hash with the run environment is the cache key
std::string canonical_deck(const CellSetup& cell, const RunSpec& run);
std::string deck_key(const std::string& canonical, const std::string& environment);

// the deck as loaded once per cell in a worker, with zero shifts
std::string base_deck(const CellSetup& cell);

// cell_rise, cell_fall, rise_transition, fall_transition (ns),
// rising and falling input charge (pC)
constexpr std::size_t kRunFigures = 6;
std::vector<double> run_point(Session& session, const CellSetup& cell, const RunSpec& run);

// output and internal net levels at every input vector
LevelTable run_levels(Session& session, const CellSetup& cell);

struct CrossTerm {
  std::size_t first = 0;
  std::size_t second = 0;
  Eigen::MatrixXd curvature;  // mixed second derivative, ns/V^2
};

struct TableModel {
  Eigen::MatrixXd fresh;
  std::vector<Eigen::MatrixXd> slope;      // per group, ns/V
  std::vector<Eigen::MatrixXd> curvature;  // per group, ns/V^2
  std::vector<Eigen::MatrixXd> finger_curvature;  // per group, one finger alone, ns/V^2
  std::vector<CrossTerm> cross;            // pairs of groups in one stage
};

struct RefinementMiss {
  std::string table;
  double slew_ns = 0;
  double load_pf = 0;
  double simulated_ns = 0;
  double interpolated_ns = 0;
};

// an aged corner's mean tables over the model's grid and its sigma tables,
// each over its own grid; not stored in the model file
struct AgedTables {
  std::vector<double> index1;
  std::vector<double> index2;
  std::map<std::string, Table> mean;
  std::map<std::string, Table> sigma;
};

// The mean grid holds the fresh tables, the term grid every sensitivity term.
// Both start from the kit's grid and are refined by rules of their own.
struct ArcModel {
  ArcDescription description;
  std::map<std::string, bool> side_levels;
  std::vector<double> index1;
  std::vector<double> index2;
  std::map<std::string, Eigen::MatrixXd> fresh;
  std::vector<double> term_index1;
  std::vector<double> term_index2;
  std::map<std::string, TableModel> terms;     // about zero shift
  std::map<std::string, TableModel> stressed;  // S and H with every group at mu_max
  std::vector<RefinementMiss> misses;
  std::optional<AgedTables> aged;
};

struct GroupModel {
  std::string name;
  std::vector<std::string> devices;
  bool pmos = false;
  std::string gate;
  double width_um = 0;
  double length_um = 0;
};

struct CellModel {
  std::string cell;
  std::string kit_corner;
  double step_v = 0;
  double mu_max_v = 0;  // the upper level of the terms, and the largest group mean shift they serve
  double area = 0;
  std::vector<GroupModel> groups;
  LevelTable levels;
  std::map<std::string, std::pair<double, double>> capacitance;  // pin: rise, fall (pF)
  std::map<std::string, double> max_transition;                 // input pin: ns
  std::vector<ArcModel> arcs;
};

void save_model(const CellModel& model, const std::string& path);
CellModel load_model(const std::string& path);

struct CharacteriseOptions {
  int jobs = 1;
  std::string build_dir = "build";
  std::string cells_dir = "cells";
  std::string deck_path = "decks/arc.sp";
  double step_v = 0.02;
  int max_added_points = 4;
  double mu_max_v = 0.05;
  int term_levels = 2;
  std::size_t term_points = 13;  // an axis
};

std::vector<CellModel> characterise(const Corner& corner, const CharacteriseOptions& options);

// an aged mean table's worst midpoint against a run on the mean-shifted netlist
struct MidpointWorst {
  std::string arc;
  std::string table;
  double slew_ns = 0;
  double load_pf = 0;
  double simulated_ns = 0;
  double tabled_ns = 0;
  double ratio = -1;  // error over the specification's bound
  std::size_t points = 0;
};
struct MidpointPoint {
  std::string cell;
  std::string arc;
  std::string table;
  double slew_ns = 0;
  double load_pf = 0;
  double simulated_ns = 0;
  double tabled_ns = 0;
};
// the measured S and H of one group at one point, for tests
struct Sensitivity {
  std::vector<double> slope;
  std::vector<double> curvature;
};
Sensitivity point_sensitivity(Session& session, const CellSetup& cell, RunSpec base, double step_v);

}  // namespace opwear
