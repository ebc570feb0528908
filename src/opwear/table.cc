#include "opwear/table.h"

#include <cmath>
#include <stdexcept>
#include <string>

namespace opwear {

Table::Table(std::vector<double> first, std::vector<double> second)
    : index1(std::move(first)), index2(std::move(second)) {
  values = Eigen::MatrixXd::Zero(static_cast<Eigen::Index>(index1.size()),
                                 static_cast<Eigen::Index>(index2.size()));
}

double geometric_mid(double a, double b) { return a > 0 && b > 0 ? std::sqrt(a * b) : 0.5 * (a + b); }

std::size_t interval(const std::vector<double>& axis, double x) {
  if (axis.size() < 2)
    throw std::invalid_argument("table axis needs at least 2 points, has " +
                                std::to_string(axis.size()));
  for (std::size_t k = 1; k < axis.size(); ++k)
    if (!(axis[k] > axis[k - 1]))
      throw std::invalid_argument("table axis is not strictly increasing at point " +
                                  std::to_string(k));

  if (std::isnan(x)) throw std::invalid_argument("table look-up at NaN");

  std::size_t k = 0;
  while (k + 2 < axis.size() && x > axis[k + 1]) ++k;
  return k;
}

double Table::interpolate(double x1, double x2) const {
  if (values.rows() != static_cast<Eigen::Index>(index1.size()) ||
      values.cols() != static_cast<Eigen::Index>(index2.size()))
    throw std::invalid_argument("table values do not match its axes");

  const std::size_t i = interval(index1, x1);
  const std::size_t j = interval(index2, x2);

  // fractions run past 0 or 1 off the grid, which extends the end interval
  const double u = (x1 - index1[i]) / (index1[i + 1] - index1[i]);
  const double v = (x2 - index2[j]) / (index2[j + 1] - index2[j]);

  const auto r = static_cast<Eigen::Index>(i);
  const auto c = static_cast<Eigen::Index>(j);
  return (1 - u) * (1 - v) * values(r, c) + u * (1 - v) * values(r + 1, c) +
         (1 - u) * v * values(r, c + 1) + u * v * values(r + 1, c + 1);
}

Eigen::MatrixXd Table::interpolate(const std::vector<double>& x1, const std::vector<double>& x2) const {
  Eigen::MatrixXd out(x1.size(), x2.size());
  for (std::size_t i = 0; i < x1.size(); ++i)
    for (std::size_t j = 0; j < x2.size(); ++j) out(i, j) = interpolate(x1[i], x2[j]);
  return out;
}

}  // namespace opwear
