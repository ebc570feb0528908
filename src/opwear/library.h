#pragma once

#include <string>
#include <vector>

#include "opwear/ageing.h"
#include "opwear/characterise.h"
#include "opwear/corner.h"

namespace opwear {

struct LibraryOutputs {
  std::string liberty;
  std::vector<std::string> netlists;
  std::vector<std::string> shift_tables;
  std::vector<std::string> left_out;  // arcs with a refinement miss, with their error
};

// an arc whose sigma misses the Monte Carlo check, from a row
// "sigma:CORNER:CELL:RELATED_PIN  reason" of the list of unmet figures
struct SigmaMiss {
  std::string cell;
  std::string related_pin;
  std::string reason;
};
std::vector<SigmaMiss> sigma_misses_of(const std::string& pending_text, const std::string& corner);

// mean-shifted netlists and shift tables of a corner, into LibraryOutputs'
// netlists and shift_tables; returns the group shifts of every model
std::vector<std::vector<GroupShift>> write_shifts(const std::vector<CellModel>& models, const Corner& corner,
                                                  const std::string& build_dir, LibraryOutputs& outputs);

// Liberty file, netlists and shift tables of a corner from stored sensitivity
// models, with no simulation of its own
LibraryOutputs write_corner(const std::vector<CellModel>& models, const Corner& corner,
                            const std::string& build_dir, const std::string& cells_dir,
                            const std::string& command, const std::vector<SigmaMiss>& sigma_misses = {});

// header comment of a corner's library: the whole workload and the command
// without its job count or paths, so the file depends on neither
std::vector<std::string> header_comment(const Corner& corner, const std::string& command);

std::vector<CellModel> load_models(const std::string& model_dir, const Corner& corner);

}  // namespace opwear
