#include "opwear/measure.h"

#include <cmath>

namespace opwear {

void CrossingTracker::feed(double time, double value) {
  if (!std::isfinite(time) || !std::isfinite(value))
    throw MeasureError("non-finite sample at t = " + std::to_string(time));
  if (!times_.empty() && !(time > times_.back())) return;
  times_.push_back(time);
  values_.push_back(value);
  if (times_.size() == 3) check_interval(0);
  if (times_.size() == 4) {
    check_interval(1);
    times_.erase(times_.begin());
    values_.erase(values_.begin());
  }
}

void CrossingTracker::finish() {
  if (times_.size() >= 2) check_interval(times_.size() - 2);
  times_.clear();
  values_.clear();
}

void CrossingTracker::check_interval(std::size_t first) {
  double t0 = times_[first], t1 = times_[first + 1];
  double v0 = values_[first], v1 = values_[first + 1];
  bool was_below = v0 < level_;
  bool is_below = v1 < level_;
  if (was_below == is_below) return;
  double linear = t0 + (level_ - v0) / (v1 - v0) * (t1 - t0);

  // Lagrange cubic through up to four neighbouring samples, solved by bisection
  std::size_t from = first > 0 ? first - 1 : first;
  std::size_t to = std::min(times_.size(), first + 3);
  if (to - from < 4) {
    crossings_.push_back({linear, !is_below});
    return;
  }
  auto curve = [&](double t) {
    double sum = 0;
    for (std::size_t i = from; i < to; ++i) {
      double term = values_[i];
      for (std::size_t j = from; j < to; ++j)
        if (j != i) term *= (t - times_[j]) / (times_[i] - times_[j]);
      sum += term;
    }
    return sum - level_;
  };
  double low = t0, high = t1;
  double f_low = curve(low);
  for (int step = 0; step < 60; ++step) {
    double middle = 0.5 * (low + high);
    double f_middle = curve(middle);
    if ((f_middle < 0) == (f_low < 0)) {
      low = middle;
      f_low = f_middle;
    } else {
      high = middle;
    }
  }
  double time = 0.5 * (low + high);
  // a cubic that leaves the interval's sign pattern falls back to the chord
  if (!(time > t0 && time < t1) || (curve(t0) < 0) == (curve(t1) < 0)) time = linear;
  crossings_.push_back({time, !is_below});
}

double first_crossing(const std::vector<Crossing>& crossings, bool rising, double after,
                      double before, const std::string& what) {
  for (const auto& crossing : crossings)
    if (crossing.rising == rising && crossing.time >= after && crossing.time < before)
      return crossing.time;
  throw MeasureError("no " + std::string(rising ? "rising" : "falling") + " crossing of " + what);
}

void ChargeIntegrator::feed(double time, double current) {
  if (!std::isfinite(current)) throw MeasureError("non-finite current");
  if (started_ && time > from_ && last_time_ < to_) {
    double t0 = std::max(last_time_, from_);
    double t1 = std::min(time, to_);
    auto at = [&](double t) {
      return last_current_ + (current - last_current_) * (t - last_time_) / (time - last_time_);
    };
    if (t1 > t0) charge_ += 0.5 * (at(t0) + at(t1)) * (t1 - t0);
  }
  started_ = true;
  last_time_ = time;
  last_current_ = current;
}

EdgeMeter::EdgeMeter(double vdd, EdgeThresholds rise, EdgeThresholds fall, double slew_derate)
    : vdd_(vdd), rise_(rise), fall_(fall), slew_derate_(slew_derate) {
  if (!(vdd > 0) || !(slew_derate > 0)) throw MeasureError("bad supply or slew derate");
  input_ = {CrossingTracker(rise.input * vdd), CrossingTracker(fall.input * vdd)};
  output_ = {CrossingTracker(rise.output * vdd), CrossingTracker(fall.output * vdd),
             CrossingTracker(rise.lower * vdd),  CrossingTracker(rise.upper * vdd),
             CrossingTracker(fall.lower * vdd),  CrossingTracker(fall.upper * vdd)};
}

void EdgeMeter::feed(double time, double input, double output) {
  for (auto& tracker : input_) tracker.feed(time, input);
  for (auto& tracker : output_) tracker.feed(time, output);
  last_output_ = output;
}

void EdgeMeter::finish() {
  for (auto& tracker : input_) tracker.finish();
  for (auto& tracker : output_) tracker.finish();
}

EdgeFigures EdgeMeter::figures(const EdgeWindow& window) const {
  const auto& in = input_[window.input_rises ? 0 : 1];
  double input_time =
      first_crossing(in.crossings(), window.input_rises, window.start, window.end, "the input");

  EdgeFigures result;
  bool up = window.output_rises;
  const auto& out = output_[up ? 0 : 1];
  double output_time = first_crossing(out.crossings(), up, window.start, window.end, "the output");

  // a crossing of the opposite sense first means the arc's sense is not the one described
  for (const auto& crossing : out.crossings())
    if (crossing.time >= window.start && crossing.time < output_time && crossing.rising != up)
      throw MeasureError("output moved against the arc's sense");

  result.delay = output_time - input_time;
  const auto& lower = output_[up ? 2 : 4];
  const auto& upper = output_[up ? 3 : 5];
  double t_lower = first_crossing(lower.crossings(), up, window.start, window.end, "the lower slew threshold");
  double t_upper = first_crossing(upper.crossings(), up, window.start, window.end, "the upper slew threshold");
  result.transition = std::fabs(t_upper - t_lower) / slew_derate_;
  return result;
}

}  // namespace opwear
