#include <unistd.h>

#include <CLI/CLI.hpp>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>

#include "opwear/characterise.h"
#include "opwear/corner.h"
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

  std::string model_dir;
  auto* derive = app.add_subcommand("derive", "an aged corner from a stored sensitivity model, with no simulation");
  derive->add_option("model_dir", model_dir, "sensitivity model folder")->required();
  derive->add_option("corner", corner_path, "corner file")->required()->check(CLI::ExistingFile);
  derive->add_option("--build", options.build_dir, "output folder");

  CLI11_PARSE(app, argc, argv);

  try {
    opwear::Corner corner = opwear::load_corner(corner_path);
    std::string command;
    std::vector<opwear::CellModel> models;
    if (*characterise) {
      models = opwear::characterise(corner, options);
      for (const auto& model : models)
        opwear::save_model(model, options.build_dir + "/models/" + corner.kit_corner + "/" + model.cell + ".json");
      command = "opwear characterise " + corner_path;
    } else {
      models = opwear::load_models(model_dir, corner);
      command = "opwear derive " + model_dir + " " + corner_path;
    }
    auto outputs = opwear::write_corner(models, corner, options.build_dir, options.cells_dir, command);
    report(corner, outputs, options.build_dir);
  } catch (const std::exception& error) {
    std::cerr << "opwear: " << error.what() << '\n';
    return 1;
  }
  return 0;
}
