#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace opwear {

struct SessionError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Limits on the time step of one transient, applied through ngspice's
// synchronisation callback. Within a lattice window the step lands on
// multiples of the window's step, so runs that differ only in a shift share
// their time points across the edge. Outside every window a watched node that
// is more than the margin away from both rails also holds its own lattice.
// Elsewhere ngspice's truncation-error control sets the step, up to the coarse
// step, and within a listed interval up to that interval's step.
struct StepPlan {
  struct Interval {
    double from_s = 0;
    double to_s = 0;
    double step_s = 0;
  };
  struct Watch {
    std::string probe;  // v(node)
    double step_s = 0;  // fine step while this node moves
  };
  double fine_s = 0;
  double coarse_s = 0;
  double low_v = 0;
  double high_v = 0;
  double margin_v = 0;
  std::size_t quiet_points = 10;  // accepted points on its rails before a node counts as settled
  std::vector<Watch> watched;
  std::vector<Interval> intervals;
  std::vector<Interval> lattices;  // lattice windows, each with its step

  // the whole window at one step, as the first characteriser ran it
  static StepPlan fixed(double step_s);

  // more than the margin from both rails, an overshoot past a rail included
  bool off_rails(double v) const;

  // the step ngspice proposes at `time`, limited by the plan; a positive
  // lattice step is in force while a watched node moves, and elsewhere the
  // fastest watched node may move by half the margin in one step
  double limit(double time, double proposed, double lattice_s, double rate_v_per_s) const;
};

// One libngspice instance. ngspice keeps global state, so a process holds at
// most one Session and workers are separate processes.
class Session {
 public:
  Session();
  ~Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  void load(const std::string& deck);
  void command(const std::string& text);

  // values of the requested vectors (v(node), i(source)) at every accepted time point
  using Sink = std::function<void(double time, const std::vector<double>& values)>;
  void transient(double step_s, double stop_s, const std::vector<std::string>& vectors,
                 const Sink& sink);
  void transient(const StepPlan& plan, double stop_s, const std::vector<std::string>& vectors,
                 const Sink& sink);

  // accepted time points of the last transient
  std::size_t steps() const { return steps_; }

  // where each watched node of the last transient was off its rails, from the
  // accepted point before it left them to the point at which it had settled
  const std::vector<StepPlan::Interval>& moving() const { return moving_; }

  std::map<std::string, double> operating_point(const std::vector<std::string>& nodes);

  std::string version();
  std::vector<std::string> log() const;

  // called by the C callbacks
  void on_text(const std::string& line);
  void on_exit(int status);
  void on_init(const std::vector<std::string>& names);
  void on_data(double time, const std::vector<std::pair<std::string, double>>& values);
  void on_data_raw(int count, void* values);
  void on_sync(double time, double* delta);

 private:
  void check(const std::string& what);

  std::vector<std::string> log_;
  std::vector<std::string> errors_;
  bool exited_ = false;
  std::vector<int> columns_;
  int time_column_ = -1;
  std::vector<std::string> wanted_;
  const Sink* sink_ = nullptr;
  std::vector<double> row_;
  std::string version_;
  const StepPlan* plan_ = nullptr;
  std::vector<int> watched_columns_;
  std::size_t sink_width_ = 0;
  std::vector<std::size_t> watched_quiet_;
  std::vector<double> watched_last_;
  std::vector<double> watched_start_;  // start of the open movement, or NaN
  std::vector<StepPlan::Interval> moving_;
  double last_time_ = 0;
  double rate_ = 0;
  double moving_step_ = 0;  // lattice step while a watched node moves, else 0
  double final_time_ = 0;
  std::size_t steps_ = 0;
};

// v(a) -> a, i(vin) -> vin#branch, lower case, as ngspice names vectors
std::string vector_name(const std::string& probe);

}  // namespace opwear
