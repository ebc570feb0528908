#include "opwear/pool.h"

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "opwear/detail.h"
#include "opwear/session.h"

namespace opwear::detail {

namespace fs = std::filesystem;

namespace {

constexpr std::size_t kChunkRuns = 60;

std::string describe(const CellSetup& cell, const RunSpec& run) {
  const ArcSetup& arc = cell.arcs.at(run.arc);
  return cell.description.name + " " + arc.description.related_pin + "->" + arc.description.pin +
         " slew " + format(run.slew_ns) + " ns load " + format(run.load_pf) + " pF" +
         (run.group >= 0 ? std::string(run.single_finger ? " one finger of" : "") + " group " +
                               cell.groups[run.group].name + " shift " + format(run.shift_v) + " V"
                         : std::string());
}

void work(const std::vector<CellSetup>& cells, const std::vector<Job>& jobs, const std::string& folder,
          int worker) {
  std::ofstream out(folder + "/results.txt");
  out.precision(17);
  std::string current;
  try {
    Session session;
    std::size_t done = 0, total = 0;
    for (const auto& job : jobs) total += job.levels ? 1 : job.runs.size();
    std::size_t loaded = static_cast<std::size_t>(-1);
    for (const auto& job : jobs) {
      const CellSetup& cell = cells[job.cell];
      if (loaded != job.cell) {
        current = "load " + cell.description.name;
        session.load(base_deck(cell));
        loaded = job.cell;
      }
      if (job.levels) {
        current = cell.description.name + " levels";
        LevelTable levels = run_levels(session, cell);
        out << job.key;
        for (const auto& row : levels.high)
          for (bool high : row) out << ' ' << (high ? 1 : 0);
        out << '\n' << std::flush;
        ++done;
        continue;
      }
      for (const auto& [key, run] : job.runs) {
        current = describe(cell, run) + " deck " + key.substr(0, 16);
        std::vector<double> figures = run_point(session, cell, run);
        out << key;
        for (double value : figures) out << ' ' << value;
        out << '\n' << std::flush;
        if (++done % 50 == 0 || done == total)
          std::fprintf(stderr, "worker %d: %zu of %zu runs\n", worker, done, total);
      }
    }
  } catch (const std::exception& error) {
    std::ofstream failure(folder + "/error.txt");
    failure << current << ": " << error.what() << '\n';
    failure.close();
    out.close();
    std::_Exit(3);
  }
  out.close();
  std::_Exit(0);
}

}  // namespace

std::map<std::string, std::vector<double>> execute(const std::vector<CellSetup>& cells,
                                                   std::vector<Job> jobs, int workers,
                                                   const std::string& build_dir) {
  std::map<std::string, std::vector<double>> results;
  if (jobs.empty()) return results;

  // long jobs in chunks, so the cores share the largest arc; every chunk
  // loads the models again, so chunks are no smaller than needed
  std::size_t total = 0;
  for (const auto& job : jobs) total += job.runs.size();
  std::size_t chunk = std::max(kChunkRuns, (total + workers - 1) / std::max(1, workers));
  std::vector<Job> chunks;
  for (auto& job : jobs) {
    if (job.levels || job.runs.size() <= chunk) {
      chunks.push_back(std::move(job));
      continue;
    }
    for (std::size_t from = 0; from < job.runs.size(); from += chunk) {
      Job part;
      part.cell = job.cell;
      std::size_t to = std::min(job.runs.size(), from + chunk);
      part.runs.assign(job.runs.begin() + from, job.runs.begin() + to);
      chunks.push_back(std::move(part));
    }
  }
  jobs = std::move(chunks);

  // largest jobs first onto the least loaded worker, so the split is fixed
  std::stable_sort(jobs.begin(), jobs.end(),
                   [](const Job& a, const Job& b) { return a.runs.size() > b.runs.size(); });
  int count = std::max(1, std::min<int>(workers, static_cast<int>(jobs.size())));
  std::vector<std::vector<Job>> assigned(count);
  std::vector<std::size_t> load(count, 0);
  for (auto& job : jobs) {
    int least = static_cast<int>(std::min_element(load.begin(), load.end()) - load.begin());
    load[least] += job.levels ? 1 : job.runs.size();
    assigned[least].push_back(std::move(job));
  }
  for (auto& list : assigned)
    std::stable_sort(list.begin(), list.end(), [](const Job& a, const Job& b) { return a.cell < b.cell; });

  std::vector<pid_t> children;
  std::vector<std::string> folders;
  std::fflush(nullptr);
  for (int w = 0; w < count; ++w) {
    std::string folder = build_dir + "/run/worker-" + std::to_string(w);
    fs::create_directories(folder);
    fs::remove(folder + "/error.txt");
    std::ofstream(folder + "/.spiceinit") << kSpiceInit;
    folders.push_back(folder);
    pid_t pid = fork();
    if (pid < 0) throw std::runtime_error("fork failed");
    if (pid == 0) {
      if (chdir(folder.c_str()) != 0) std::_Exit(4);
      work(cells, assigned[w], fs::absolute(".").string(), w);
    }
    children.push_back(pid);
  }

  std::string failures;
  for (int w = 0; w < count; ++w) {
    int status = 0;
    waitpid(children[w], &status, 0);
    bool ok = WIFEXITED(status) && WEXITSTATUS(status) == 0;
    if (!ok) {
      std::ifstream error(folders[w] + "/error.txt");
      std::string line;
      std::getline(error, line);
      failures += "worker " + std::to_string(w) + ": " + (line.empty() ? "exited abnormally" : line) + "\n";
    }
    std::ifstream in(folders[w] + "/results.txt");
    std::string line;
    while (std::getline(in, line)) {
      std::istringstream words(line);
      std::string key;
      words >> key;
      std::vector<double> values;
      double value;
      while (words >> value) values.push_back(value);
      if (key.size() != 64 || values.empty() || !words.eof())
        throw std::runtime_error("garbled result line in " + folders[w] + "/results.txt: " + line.substr(0, 80));
      results[key] = values;
    }
  }
  if (!failures.empty()) throw std::runtime_error("simulation failed\n" + failures);
  return results;
}

}  // namespace opwear::detail
