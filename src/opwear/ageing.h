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

// central moments of one finger's shift: a compound Poisson sum of exponential
// impacts (cumulants N_c n! eta^n) plus the normal sigma0 term
struct ShiftMoments {
  double m2 = 0;
  double m3 = 0;
  double m4 = 0;
};
ShiftMoments shift_moments(const DefectFigures& figures);

// the variance of a quadratic in the per-finger shifts, split into the first
// order part and the rest
struct VarianceParts {
  double first = 0;
  double second = 0;
  double total() const { return first + second; }
};

// One table entry. Fingers of a group share every net, so the per-finger
// curvature matrix has one diagonal value a group (finger) and one value for two
// fingers of the group, (whole / k - finger) / (k - 1); two fingers of different
// groups share cross / (k_g k_h).
struct EntryTerms {
  std::vector<double> slope;      // whole group, at the aged mean
  std::vector<double> whole;      // whole-group curvature H_g
  std::vector<double> finger;     // one finger alone F_g
  std::vector<std::pair<std::pair<std::size_t, std::size_t>, double>> cross;
};
VarianceParts entry_variance(const EntryTerms& terms, const std::vector<GroupModel>& groups,
                             const std::vector<GroupShift>& shifts);

// slope from a run at a point and one a step h beyond it, less half the
// curvature times the step
double forward_slope(double at_point, double beyond, double curvature, double h);

// mean d0 + sum(S mu + H mu^2 / 2) + sum over stage pairs of Hgh mu_g mu_h;
// variance of the quadratic about the aged mean, slope taken at that mean:
// simulated there where slopes are given (per group, whole-group slope),
// else S + H mu + sum Hgh mu_h
AgedTable age_table(const TableModel& table, const std::vector<double>& index1,
                    const std::vector<double>& index2, const std::vector<GroupModel>& groups,
                    const std::vector<GroupShift>& shifts, const std::vector<Eigen::MatrixXd>* slopes = nullptr);

}  // namespace opwear
