#include "opwear/session.h"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstring>
#include <memory>

namespace opwear {

namespace {

Session* active = nullptr;

int send_char(char* text, int, void*) {
  if (active && text) active->on_text(text);
  return 0;
}

int send_stat(char*, int, void*) { return 0; }

int controlled_exit(int status, NG_BOOL, NG_BOOL, int, void*) {
  if (active) active->on_exit(status);
  return 0;
}

int send_data(pvecvaluesall values, int count, int, void*) {
  if (active && values) active->on_data_raw(count, values);
  return 0;
}

int send_sync(double time, double* delta, double, int, int, int, void*) {
  if (active) active->on_sync(time, delta);
  return 0;
}

int send_init_data(pvecinfoall info, int, void*) {
  if (!active || !info) return 0;
  std::vector<std::string> names;
  for (int i = 0; i < info->veccount; ++i) names.push_back(info->vecs[i]->vecname);
  active->on_init(names);
  return 0;
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

}  // namespace

std::string vector_name(const std::string& probe) {
  std::string name = lower(probe);
  if (name.size() > 3 && name[1] == '(' && name.back() == ')') {
    std::string inner = name.substr(2, name.size() - 3);
    if (name[0] == 'v') return inner;
    if (name[0] == 'i') return inner + "#branch";
  }
  return name;
}

Session::Session() {
  if (active) throw SessionError("one ngspice session per process");
  active = this;
  if (ngSpice_Init(send_char, send_stat, controlled_exit, send_data, send_init_data, nullptr,
                   nullptr) != 0) {
    active = nullptr;
    throw SessionError("ngSpice_Init failed");
  }
  ngSpice_Init_Sync(nullptr, nullptr, send_sync, nullptr, nullptr);
  command("set num_threads=1");
}

Session::~Session() {
  ngSpice_Command(const_cast<char*>("remcirc"));
  active = nullptr;
}

void Session::on_text(const std::string& line) {
  log_.push_back(line);
  if (log_.size() > 400) log_.erase(log_.begin(), log_.begin() + 200);

  // ngspice prefixes its streams; errors arrive on stderr
  std::string body = line;
  bool is_stderr = body.rfind("stderr ", 0) == 0;
  if (is_stderr) body = body.substr(7);
  std::string text = lower(body);
  if (text.find("error") != std::string::npos || text.find("timestep too small") != std::string::npos ||
      text.find("singular matrix") != std::string::npos || text.find("no such") != std::string::npos ||
      text.find("no assignment") != std::string::npos || text.find("unknown") != std::string::npos)
    errors_.push_back(body);
  if (text.rfind("******", 0) != 0 && text.find("ngspice-") != std::string::npos && version_.empty())
    version_ = body;
}

void Session::on_exit(int status) {
  exited_ = true;
  errors_.push_back("ngspice exit request, status " + std::to_string(status));
}

void Session::on_init(const std::vector<std::string>& names) {
  columns_.assign(wanted_.size(), -1);
  time_column_ = -1;
  for (std::size_t i = 0; i < names.size(); ++i) {
    std::string name = lower(names[i]);
    if (name == "time") time_column_ = static_cast<int>(i);
    for (std::size_t k = 0; k < wanted_.size(); ++k)
      if (name == wanted_[k]) columns_[k] = static_cast<int>(i);
  }
}

void Session::on_data(double, const std::vector<std::pair<std::string, double>>&) {}

void Session::on_data_raw(int, void* raw) {
  if (!sink_) return;
  auto* values = static_cast<pvecvaluesall>(raw);
  if (time_column_ < 0) return;
  ++steps_;
  for (int column : columns_)
    if (column < 0 || column >= values->veccount) return;
  row_.resize(sink_width_);
  for (std::size_t k = 0; k < sink_width_; ++k) row_[k] = values->vecsa[columns_[k]]->creal;

  // a watched node off its rails keeps the fine step, and so does one that
  // left them within the last few points
  if (plan_) {
    double time = values->vecsa[time_column_]->creal;
    moving_step_ = 0;
    rate_ = 0;
    for (std::size_t k = sink_width_; k < columns_.size(); ++k) {
      std::size_t w = k - sink_width_;
      double v = values->vecsa[columns_[k]]->creal;
      std::size_t& quiet = watched_quiet_[w];
      double step = plan_->watched[w].step_s;
      if (plan_->off_rails(v)) {
        if (quiet >= plan_->quiet_points) watched_start_[w] = last_time_;
        quiet = 0;
      } else if (++quiet == plan_->quiet_points) {
        moving_.push_back({watched_start_[w], time, step});
      }
      if (quiet < plan_->quiet_points && (moving_step_ == 0 || step < moving_step_)) moving_step_ = step;
      double& last = watched_last_[w];
      if (std::isfinite(last) && time > last_time_) rate_ = std::max(rate_, std::fabs(v - last) / (time - last_time_));
      last = v;
    }
    last_time_ = time;
  }
  (*sink_)(values->vecsa[time_column_]->creal, row_);
}

void Session::on_sync(double time, double* delta) {
  if (!delta || !sink_) return;

  // With synchronisation on, ngspice cuts any step that passes the final time
  // to 1.1 minimum steps short of it, and the step after that fails as too
  // small. The last step therefore ends a few ulps before the final time,
  // which ngspice counts as reaching it.
  double end = final_time_ * (1 - 1e-14);
  if (time + *delta > end) *delta = end - time;

  if (plan_) *delta = plan_->limit(time, *delta, moving_step_, rate_);
}

bool StepPlan::off_rails(double v) const { return std::min(std::fabs(v - low_v), std::fabs(v - high_v)) > margin_v; }

double StepPlan::limit(double time, double proposed, double lattice_s, double rate_v_per_s) const {
  double step = std::min(proposed, coarse_s);

  // a lattice window sets the lattice where it holds, and a step that would
  // pass its start lands on it
  double window_lattice = 0;
  for (const auto& window : lattices) {
    if (time >= window.from_s - 1e-6 * window.step_s && time < window.to_s) {
      if (window_lattice == 0 || window.step_s < window_lattice) window_lattice = window.step_s;
    } else if (time < window.from_s && time + step > window.from_s) {
      step = window.from_s - time;
    }
  }
  if (window_lattice > 0) lattice_s = window_lattice;

  if (lattice_s <= 0 && rate_v_per_s > 0) step = std::min(step, std::max(fine_s, 0.5 * margin_v / rate_v_per_s));
  for (const auto& interval : intervals)
    if (time < interval.to_s && time + step > interval.from_s) step = std::min(step, interval.step_s);
  if (lattice_s > 0) {
    // next lattice point, at least a quarter step ahead
    double ahead = (std::floor(time / lattice_s + 1e-9) + 1) * lattice_s - time;
    if (ahead < 0.25 * lattice_s) ahead += lattice_s;
    step = std::min(step, ahead);
  }
  return step;
}

void Session::check(const std::string& what) {
  if (errors_.empty() && !exited_) return;
  std::string message = "ngspice failed at '" + what + "':";
  for (const auto& line : errors_) message += " " + line + ";";
  errors_.clear();
  throw SessionError(message);
}

void Session::command(const std::string& text) {
  errors_.clear();
  if (exited_) throw SessionError("ngspice has exited; '" + text + "' not run");
  // ngspice matches saved vectors and device names in lower case only
  std::string line = lower(text);
  int status = ngSpice_Command(const_cast<char*>(line.c_str()));
  if (status != 0) errors_.push_back("command returned " + std::to_string(status));
  check(text);
}

void Session::load(const std::string& deck) {
  std::vector<std::unique_ptr<char[]>> storage;
  std::vector<char*> lines;
  std::size_t start = 0;
  while (start <= deck.size()) {
    std::size_t end = deck.find('\n', start);
    if (end == std::string::npos) end = deck.size();
    std::string line = deck.substr(start, end - start);
    if (!line.empty() || end < deck.size()) {
      storage.emplace_back(new char[line.size() + 1]);
      std::memcpy(storage.back().get(), line.c_str(), line.size() + 1);
      lines.push_back(storage.back().get());
    }
    start = end + 1;
  }
  lines.push_back(nullptr);

  command("remcirc");
  errors_.clear();
  if (ngSpice_Circ(lines.data()) != 0) errors_.push_back("ngSpice_Circ returned non-zero");
  check("load deck");
}

StepPlan StepPlan::fixed(double step_s) {
  StepPlan plan;
  plan.fine_s = plan.coarse_s = step_s;
  return plan;
}

void Session::transient(double step_s, double stop_s, const std::vector<std::string>& vectors,
                        const Sink& sink) {
  transient(StepPlan::fixed(step_s), stop_s, vectors, sink);
}

void Session::transient(const StepPlan& plan, double stop_s, const std::vector<std::string>& vectors,
                        const Sink& sink) {
  if (!(plan.fine_s > 0) || !(plan.coarse_s >= plan.fine_s) || !(stop_s > 0))
    throw SessionError("transient needs 0 < fine step <= coarse step and a positive stop time");
  std::vector<std::string> probes = vectors;
  for (const auto& watch : plan.watched) {
    if (!(watch.step_s > 0)) throw SessionError("watched node " + watch.probe + " has no fine step");
    probes.push_back(watch.probe);
  }
  wanted_.clear();
  for (const auto& probe : probes) wanted_.push_back(vector_name(probe));
  std::string save = "save";
  for (const auto& probe : probes) save += " " + probe;
  command("delete all");
  command(save);

  char line[160];
  std::snprintf(line, sizeof line, "tran %.6g %.6g 0 %.6g", plan.fine_s, stop_s, plan.coarse_s);
  char stop_text[40];
  std::snprintf(stop_text, sizeof stop_text, "%.6g", stop_s);
  final_time_ = std::strtod(stop_text, nullptr);
  sink_ = &sink;
  sink_width_ = vectors.size();
  steps_ = 0;
  moving_step_ = 0;
  watched_quiet_.assign(plan.watched.size(), plan.quiet_points);
  watched_last_.assign(plan.watched.size(), std::nan(""));
  watched_start_.assign(plan.watched.size(), std::nan(""));
  moving_.clear();
  last_time_ = 0;
  rate_ = 0;
  plan_ = plan.watched.empty() && plan.intervals.empty() && plan.lattices.empty() ? nullptr : &plan;
  try {
    command(line);
  } catch (...) {
    sink_ = nullptr;
    plan_ = nullptr;
    ngSpice_Command(const_cast<char*>("destroy all"));
    throw;
  }
  sink_ = nullptr;
  for (std::size_t w = 0; w < plan.watched.size(); ++w)
    if (watched_quiet_[w] < plan.quiet_points) moving_.push_back({watched_start_[w], last_time_, plan.watched[w].step_s});
  plan_ = nullptr;
  for (std::size_t k = 0; k < columns_.size(); ++k)
    if (columns_[k] < 0) throw SessionError("vector " + probes[k] + " was not in the run");
  command("destroy all");
}

std::map<std::string, double> Session::operating_point(const std::vector<std::string>& nodes) {
  std::string save = "save";
  for (const auto& node : nodes) save += " v(" + node + ")";
  command("delete all");
  command(save);
  command("op");

  std::map<std::string, double> result;
  for (const auto& node : nodes) {
    std::string name = lower(node);
    pvector_info info = ngGet_Vec_Info(const_cast<char*>(name.c_str()));
    if (!info || !info->v_realdata || info->v_length < 1 || !std::isfinite(info->v_realdata[0])) {
      command("destroy all");
      throw SessionError("operating point has no value for " + node);
    }
    result[node] = info->v_realdata[0];
  }
  command("destroy all");
  return result;
}

std::string Session::version() {
  if (version_.empty()) command("version -s");
  if (version_.empty()) throw SessionError("ngspice printed no version");
  return version_;
}

std::vector<std::string> Session::log() const { return log_; }

}  // namespace opwear
