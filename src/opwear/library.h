#pragma once

#include <string>
#include <vector>

#include "opwear/characterise.h"
#include "opwear/corner.h"

namespace opwear {

struct LibraryOutputs {
  std::string liberty;
  std::vector<std::string> netlists;
  std::vector<std::string> shift_tables;
  std::vector<std::string> left_out;  // arcs with a refinement miss, with their error
};

// Liberty file, netlists and shift tables of a corner from stored sensitivity
// models, with no simulation
LibraryOutputs write_corner(const std::vector<CellModel>& models, const Corner& corner,
                            const std::string& build_dir, const std::string& cells_dir,
                            const std::string& command);

std::vector<CellModel> load_models(const std::string& model_dir, const Corner& corner);

}  // namespace opwear
