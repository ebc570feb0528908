#include <unistd.h>

#include <CLI/CLI.hpp>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "opwear/characterise.h"
#include "opwear/corner.h"
#include "opwear/derive.h"
#include "opwear/library.h"

namespace fs = std::filesystem;

namespace {

void report(const opwear::Corner& corner, const opwear::LibraryOutputs& outputs, const std::string& build_dir) {
  for (const auto& note : corner.notes) std::cerr << "note: " << note << '\n';
  std::string path = build_dir + "/report/" + corner.name + ".left_out.txt";
  fs::create_directories(fs::path(path).parent_path());
  std::ofstream out(path);
  for (const auto& miss : outputs.left_out) {
    out << miss << '\n';
    std::cerr << "left out of " << corner.name << ": " << miss << '\n';
  }
  std::cout << outputs.liberty << '\n';
}

// an arc whose aged mean misses a midpoint by more than the bound joins the
// left-out list through its misses
void derive_tables(std::vector<opwear::CellModel>& models, const opwear::Corner& corner,
                   const opwear::CharacteriseOptions& options) {
  opwear::Derived check = opwear::derive_aged(models, corner, options);
  std::string path = options.build_dir + "/report/" + corner.name + ".midpoints.txt";
  fs::create_directories(fs::path(path).parent_path());
  std::ofstream out(path);
  out << "arc,points,worst_table,slew_ns,load_pf,ngspice_ns,table_ns,error_pct\n";
  std::ofstream all(options.build_dir + "/report/" + corner.name + ".midpoint_errors.csv");
  all << "cell,arc,table,slew_ns,load_pf,ngspice_ns,table_ns,error_pct\n";
  for (const auto& point : check.points)
    all << point.cell << ',' << point.arc << ',' << point.table << ',' << point.slew_ns << ',' << point.load_pf << ','
        << point.simulated_ns << ',' << point.tabled_ns << ','
        << 100 * (point.tabled_ns - point.simulated_ns) / std::fabs(point.simulated_ns) << '\n';
  if (!all) throw std::runtime_error("cannot write the midpoint errors of " + corner.name);
  for (const auto& worst : check.worst) {
    double error = 100 * std::fabs(worst.tabled_ns - worst.simulated_ns) / std::fabs(worst.simulated_ns);
    out << worst.arc << ',' << worst.points << ',' << worst.table << ',' << worst.slew_ns << ',' << worst.load_pf
        << ',' << worst.simulated_ns << ',' << worst.tabled_ns << ',' << error << '\n';
    std::cerr << corner.name << " midpoints of " << worst.arc << ": worst " << worst.table << " "
              << (worst.tabled_ns - worst.simulated_ns) * 1e3 << " ps (" << error << "%) of "
              << worst.points << '\n';
  }
  std::ofstream sigma(options.build_dir + "/report/" + corner.name + ".sigma_midpoints.csv");
  sigma << "cell,arc,table,level,place,slew_ns,load_pf,computed_ps,bilinear_ps,error_pct,excess\n";
  for (const auto& [point, excess, level, place] : check.sigma_points)
    sigma << point.cell << ',' << point.arc << ',' << point.table << ',' << level << ',' << place << ','
          << point.slew_ns << ',' << point.load_pf << ',' << point.simulated_ns * 1e3 << ',' << point.tabled_ns * 1e3 << ','
          << (point.simulated_ns > 0 ? 100 * (point.tabled_ns - point.simulated_ns) / point.simulated_ns : 0.0)
          << ',' << excess << '\n';
  if (!sigma) throw std::runtime_error("cannot write the sigma midpoints of " + corner.name);
  std::cerr << corner.name << ": " << check.planned << " runs at the mean shift for the midpoint check, "
            << check.simulated << " of them simulated here and the rest from the cache; no other run; "
            << check.sigma_grid_points << " points in the sigma tables, computed from the model\n";
  for (std::size_t c = 0; c < models.size(); ++c)
    for (std::size_t a = 0; a < models[c].arcs.size(); ++a) {
      for (const auto& miss : check.misses[c][a]) models[c].arcs[a].misses.push_back(miss);
      models[c].arcs[a].aged = check.tables[c][a];
    }
}

// the library names no folder, so it does not depend on where it was built
std::string file_name(const std::string& path) {
  fs::path normal = fs::path(path).lexically_normal();
  if (normal.filename().empty()) normal = normal.parent_path();
  return normal.filename().string();
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"aged, workload-aware LVF corners for sky130_fd_sc_hd lpflow cells"};
  app.require_subcommand(1);

  long cores = sysconf(_SC_NPROCESSORS_ONLN);
  opwear::CharacteriseOptions options;
  options.jobs = cores > 0 ? static_cast<int>(cores) : 1;

  std::string corner_path;
  auto* characterise = app.add_subcommand("characterise", "fresh tables, sensitivity model, Liberty and netlists");
  characterise->add_option("corner", corner_path, "corner file")->required()->check(CLI::ExistingFile);
  characterise->add_option("--jobs", options.jobs, "worker processes (default: nproc)")->check(CLI::PositiveNumber);
  characterise->add_option("--build", options.build_dir, "output folder");
  double mu_max_mv = options.mu_max_v * 1e3;
  characterise->add_option("--mu-max", mu_max_mv, "upper level of the terms and largest group mean shift they serve (mV)")
      ->check(CLI::PositiveNumber);

  std::string model_dir;
  auto* derive = app.add_subcommand("derive", "an aged corner from a stored sensitivity model, its mean checked by runs at the midpoints");
  derive->add_option("model_dir", model_dir, "sensitivity model folder")->required();
  derive->add_option("corner", corner_path, "corner file")->required()->check(CLI::ExistingFile);
  derive->add_option("--build", options.build_dir, "output folder");
  derive->add_option("--jobs", options.jobs, "worker processes for the midpoint check (default: nproc)")
      ->check(CLI::PositiveNumber);
  std::string pending_path;
  for (auto* command : {characterise, derive})
    command->add_option("--pending", pending_path, "list of unmet figures; an arc with a sigma:CORNER:CELL:PIN row is left out")
        ->check(CLI::ExistingFile);

  auto* shifts = app.add_subcommand("shifts", "mean-shifted netlists and shift tables of an aged corner, with no simulation");
  shifts->add_option("model_dir", model_dir, "sensitivity model folder")->required();
  shifts->add_option("corner", corner_path, "corner file")->required()->check(CLI::ExistingFile);
  shifts->add_option("--build", options.build_dir, "output folder");

  CLI11_PARSE(app, argc, argv);
  options.mu_max_v = mu_max_mv * 1e-3;

  try {
    opwear::Corner corner = opwear::load_corner(corner_path);
    std::string command;
    std::vector<opwear::CellModel> models;
    std::vector<opwear::SigmaMiss> sigma_misses;
    if (*shifts) {
      if (!corner.aged()) throw std::runtime_error(corner_path + " is a fresh corner, which has no shifts");
      opwear::LibraryOutputs outputs;
      opwear::write_shifts(opwear::load_models(model_dir, corner), corner, options.build_dir, outputs);
      for (const auto& path : outputs.netlists) std::cout << path << '\n';
      for (const auto& path : outputs.shift_tables) std::cout << path << '\n';
      return 0;
    }
    if (*characterise) {
      models = opwear::characterise(corner, options);
      for (const auto& model : models)
        opwear::save_model(model, options.build_dir + "/models/" + corner.kit_corner + "/" + model.cell + ".json");
      command = "opwear characterise " + file_name(corner_path);
    } else {
      models = opwear::load_models(model_dir, corner);
      command = "opwear derive " + file_name(model_dir) + " " + file_name(corner_path);
      if (corner.aged()) derive_tables(models, corner, options);
    }
    if (!pending_path.empty()) {
      std::ifstream in(pending_path);
      std::stringstream text;
      text << in.rdbuf();
      if (!in) throw std::runtime_error("cannot read " + pending_path);
      sigma_misses = opwear::sigma_misses_of(text.str(), corner.name);
    }
    auto outputs = opwear::write_corner(models, corner, options.build_dir, options.cells_dir, command, sigma_misses);
    report(corner, outputs, options.build_dir);
  } catch (const std::exception& error) {
    std::cerr << "opwear: " << error.what() << '\n';
    return 1;
  }
  return 0;
}
