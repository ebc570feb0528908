#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>

#include "opwear/characterise.h"
#include "opwear/session.h"

namespace {

long resident_kib() {
  std::ifstream status("/proc/self/status");
  std::string line;
  while (std::getline(status, line))
    if (line.rfind("VmRSS:", 0) == 0) return std::stol(line.substr(6));
  return -1;
}

}  // namespace

int main(int argc, char** argv) {
  int runs = argc > 1 ? std::stoi(argv[1]) : 1000;
  std::ifstream deck("decks/arc.sp");
  std::stringstream text;
  text << deck.rdbuf();

  opwear::Corner corner = opwear::load_corner("corners/tt_025C_1v80.toml");
  opwear::LibertyGroup kit = opwear::read_liberty(opwear::kit_liberty_path(corner.kit_corner));
  opwear::CellSetup cell =
      opwear::prepare_cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "cells", kit, corner, text.str());
  opwear::Session session;
  session.load(opwear::base_deck(cell));

  long start = 0;
  for (int k = 0; k < runs; ++k) {
    opwear::RunSpec run = opwear::fresh_point(0, 0.01, 0.0005 + 1e-6 * (k % 7));
    opwear::run_point(session, cell, run);
    if (k == 9) start = resident_kib();
  }
  long end = resident_kib();
  std::printf("runs %d resident after 10 runs %ld KiB, after %d runs %ld KiB, growth %.1f%%\n", runs, start,
              runs, end, 100.0 * (end - start) / start);
  return 0;
}
