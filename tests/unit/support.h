#pragma once

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "opwear/session.h"

namespace opwear::support {

inline std::string source_dir() {
  const char* dir = std::getenv("OPWEAR_SOURCE_DIR");
  return dir ? dir : OPWEAR_SOURCE_DIR;
}

inline std::string read_text(const std::string& path) {
  std::ifstream in(path);
  std::stringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

// a + b x + c y + d x y, which bilinear interpolation reproduces in every cell
inline Eigen::MatrixXd bilinear(const std::vector<double>& x, const std::vector<double>& y, double a, double b,
                                double c, double d) {
  Eigen::MatrixXd values(x.size(), y.size());
  for (std::size_t i = 0; i < x.size(); ++i)
    for (std::size_t j = 0; j < y.size(); ++j) values(i, j) = a + b * x[i] + c * y[j] + d * x[i] * y[j];
  return values;
}

// ngspice allows one instance a process, so every test of a binary shares it
inline Session& session() {
  static Session instance;
  return instance;
}

}  // namespace opwear::support
