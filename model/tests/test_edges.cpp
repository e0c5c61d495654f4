#include <cmath>
#include <vector>

#include "check.hpp"
#include "measure/edges.hpp"

using namespace whelk::measure;

namespace {

constexpr double vdd = 1.2;
constexpr double period = 10e-9;
constexpr double ramp = 100e-12;

// Square wave with linear edges, rising ramp starting at delay + k * period
double square(double t, double delay)
{
  const double phase = std::fmod(t - delay + 10 * period, period);
  if (phase < ramp)
    return vdd * phase / ramp;
  if (phase < period / 2)
    return vdd;
  if (phase < period / 2 + ramp)
    return vdd * (1.0 - (phase - period / 2) / ramp);
  return 0.0;
}

}  // namespace

int main()
{
  // Sampled square wave pair, div late by a known delay
  const double delay = 123e-12;
  std::vector<double> time;
  std::vector<double> ref;
  std::vector<double> div;
  for (double t = 0.0; t < 20.3 * period; t += 7e-12) {
    time.push_back(t);
    ref.push_back(square(t, 1e-9));
    div.push_back(square(t, 1e-9 + delay));
  }

  const std::vector<double> ref_rise = crossings(time, ref, vdd / 2, Edge::rising, 0.0);
  const std::vector<double> div_rise = crossings(time, div, vdd / 2, Edge::rising, 0.0);
  const std::vector<double> ref_fall = crossings(time, ref, vdd / 2, Edge::falling, 0.0);
  check::that(ref_rise.size() == 21, "21 rising ref edges");
  check::that(div_rise.size() == 21, "21 rising div edges");
  check::that(ref_fall.size() == 20, "20 falling ref edges");
  for (std::size_t i = 0; i < ref_rise.size() && i < div_rise.size(); ++i) {
    check::near(ref_rise[i], 1e-9 + i * period + ramp / 2, 1e-15, "rising edge time " + std::to_string(i));
    check::near(div_rise[i] - ref_rise[i], delay, 1e-15, "delay at edge " + std::to_string(i));
  }
  for (std::size_t i = 0; i < ref_fall.size(); ++i)
    check::near(ref_fall[i], 1e-9 + i * period + period / 2 + ramp / 2, 1e-15,
                "falling edge time " + std::to_string(i));

  // Start time
  const std::vector<double> late = crossings(time, ref, vdd / 2, Edge::rising, 5.5 * period);
  check::that(late.size() == 15, "edges after the start time");
  check::that(!late.empty() && late.front() > 5.5 * period, "first edge after the start time");

  // Interpolated values and levels
  check::near(value_at(time, ref, 1e-9 + 0.25 * ramp), 0.25 * vdd, 1e-12, "value on a ramp");
  check::near(value_at(time, ref, time.back()), ref.back(), 0.0, "value at the last point");
  check::that(logic_at(time, ref, 1e-9 + 2e-9, vdd / 2), "high in the first half cycle");
  check::that(!logic_at(time, ref, 1e-9 + 7e-9, vdd / 2), "low in the second half cycle");
  check::fails([&] { value_at(time, ref, -1e-9); }, "time before the record");
  check::fails([&] { value_at(time, ref, time.back() + 1e-12); }, "time after the record");

  return check::result();
}
