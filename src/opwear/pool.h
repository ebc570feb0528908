#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "opwear/characterise.h"

namespace opwear::detail {

// written into every run folder so that ngspice reads no user's .spiceinit
inline constexpr char kSpiceInit[] = "* opwear worker: no user settings\n";

struct Job {
  std::size_t cell = 0;
  bool levels = false;
  std::string key;  // levels only
  std::vector<std::pair<std::string, RunSpec>> runs;
};

// figures of every run by deck key
std::map<std::string, std::vector<double>> execute(const std::vector<CellSetup>& cells,
                                                   std::vector<Job> jobs, int workers,
                                                   const std::string& build_dir);

}  // namespace opwear::detail
