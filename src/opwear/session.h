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

  std::map<std::string, double> operating_point(const std::vector<std::string>& nodes);

  std::string version();
  std::vector<std::string> log() const;

  // called by the C callbacks
  void on_text(const std::string& line);
  void on_exit(int status);
  void on_init(const std::vector<std::string>& names);
  void on_data(double time, const std::vector<std::pair<std::string, double>>& values);
  void on_data_raw(int count, void* values);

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
};

// v(a) -> a, i(vin) -> vin#branch, lower case, as ngspice names vectors
std::string vector_name(const std::string& probe);

}  // namespace opwear
