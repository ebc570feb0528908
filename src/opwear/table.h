#pragma once

#include <Eigen/Dense>
#include <vector>

namespace opwear {

// values(i, j) belongs to index1[i] (input slew, ns) and index2[j] (load, pF)
struct Table {
  std::vector<double> index1;
  std::vector<double> index2;
  Eigen::MatrixXd values;

  Table() = default;
  Table(std::vector<double> first, std::vector<double> second);

  // bilinear in the index values, as timing tools read Liberty; beyond the
  // ends the last interval is extended linearly
  double interpolate(double x1, double x2) const;

  // the same at every point of another grid
  Eigen::MatrixXd interpolate(const std::vector<double>& x1, const std::vector<double>& x2) const;
};

// the geometric midpoint of two index values
double geometric_mid(double a, double b);

// index of the interval [axis[k], axis[k+1]] used for x, clamped to the ends
std::size_t interval(const std::vector<double>& axis, double x);

}  // namespace opwear
