#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace opwear {

struct MeasureError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Crossing {
  double time;
  bool rising;
};

// Crossings of one level, found on the fly. The crossing time comes from the
// cubic through the two samples on either side, because linear interpolation
// moves with the time grid and spoils second differences of delay.
class CrossingTracker {
 public:
  explicit CrossingTracker(double level) : level_(level) {}
  void feed(double time, double value);
  void finish();
  const std::vector<Crossing>& crossings() const { return crossings_; }
  double level() const { return level_; }

 private:
  void check_interval(std::size_t first);
  double level_;
  std::vector<double> times_;
  std::vector<double> values_;
  std::vector<Crossing> crossings_;
};

// first crossing in the given direction at or after `after` and before `before`
double first_crossing(const std::vector<Crossing>& crossings, bool rising, double after,
                      double before, const std::string& what);

// trapezoidal charge of a current over [from, to]
class ChargeIntegrator {
 public:
  ChargeIntegrator(double from, double to) : from_(from), to_(to) {}
  void feed(double time, double current);
  double charge() const { return charge_; }

 private:
  double from_;
  double to_;
  bool started_ = false;
  double last_time_ = 0;
  double last_current_ = 0;
  double charge_ = 0;
};

// one input edge and the output's response, with the library's thresholds
struct EdgeThresholds {
  double input = 0.5;
  double output = 0.5;
  double lower = 0.2;
  double upper = 0.8;
};

struct EdgeFigures {
  double delay = 0;       // s, output threshold crossing less input threshold crossing
  double transition = 0;  // s, between the slew thresholds, divided by the slew derate
};

// all times in s; vdd in V; the window is [start, end) of one input edge
struct EdgeWindow {
  double start = 0;
  double end = 0;
  bool input_rises = true;
  bool output_rises = true;
};

class EdgeMeter {
 public:
  EdgeMeter(double vdd, EdgeThresholds rise, EdgeThresholds fall, double slew_derate);
  void feed(double time, double input, double output);
  void finish();
  EdgeFigures figures(const EdgeWindow& window) const;
  double last_output() const { return last_output_; }

 private:
  double vdd_;
  EdgeThresholds rise_;
  EdgeThresholds fall_;
  double slew_derate_;
  std::vector<CrossingTracker> input_;
  std::vector<CrossingTracker> output_;
  double last_output_ = 0;
};

}  // namespace opwear
