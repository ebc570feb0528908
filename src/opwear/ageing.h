#pragma once

#include <map>
#include <string>
#include <vector>

#include "opwear/characterise.h"
#include "opwear/corner.h"
#include "opwear/stress.h"
#include "opwear/table.h"

namespace opwear {

struct GroupShift {
  double duty = 0;       // stress duty factor of the group's devices
  double occupancy = 0;  // mean occupancy at that duty factor
  DefectFigures figures;
};

// stress duty factor and threshold shift of every group of a cell; inputs are
// independent and a pin's duty factor is its probability of being low
std::vector<GroupShift> group_shifts(const CellModel& model, const Corner& corner);

struct AgedTable {
  Table mean;
  Table sigma;
};

// mean d0 + sum(S mu + H mu^2 / 2) + sum over stage pairs of Hgh mu_g mu_h;
// variance sum(k (slope / k)^2 sigma^2) with the slope taken at the aged mean
AgedTable age_table(const TableModel& table, const std::vector<double>& index1,
                    const std::vector<double>& index2, const std::vector<GroupModel>& groups,
                    const std::vector<GroupShift>& shifts);

}  // namespace opwear
