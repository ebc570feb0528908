#pragma once

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>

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

// ngspice allows one instance a process, so every test of a binary shares it
inline Session& session() {
  static Session instance;
  return instance;
}

}  // namespace opwear::support
