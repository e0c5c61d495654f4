#include <algorithm>
#include <cmath>
#include <functional>
#include <vector>

#include "check.hpp"
#include "measure/edges.hpp"
#include "measure/phase.hpp"

using namespace whelk::measure;

namespace {

constexpr double period = 10e-9;
constexpr double first_edge = 0.3e-9;
constexpr int step_cycle = 20;
constexpr int cycles = 220;
constexpr double step_at = step_cycle * period + 0.1e-9;  // 0.2 ns before cycle 0
constexpr double vdd = 1.2;
constexpr double ramp = 100e-12;

struct Edges {
  std::vector<double> ref;
  std::vector<double> div;
};

// Divided edges placed at t_ref + offset + response(j) for cycle j after the step
Edges edges_of(double offset_ps, const std::function<double(int)>& response_ps, int count = cycles)
{
  Edges edges;
  for (int n = 0; n < count; ++n) {
    const double t_ref = first_edge + n * period;
    const double error_ps = offset_ps + (n >= step_cycle ? response_ps(n - step_cycle) : 0.0);
    edges.ref.push_back(t_ref);
    edges.div.push_back(t_ref + error_ps * 1e-12);
  }
  return edges;
}

PhaseStepResult measure(const Edges& edges, double band_ps)
{
  const double record_end = edges.ref.back() + period;
  return measure_phase_step(phase_errors(edges.ref, edges.div, step_at, record_end), step_at, band_ps);
}

// Hand-made response with a known 20% overshoot
double staircase(int j, double scale)
{
  const double shape[] = {300, 200, 100, 0, -60, -20, -10};
  return j < 7 ? scale * shape[j] / 300.0 : 0.0;
}

double damped(int j, double amplitude)
{
  const double pi = std::acos(-1.0);
  return amplitude * std::exp(-j / 4.0) * std::cos(pi * j / 8.0);
}

// Square wave whose rising V/2 crossings are at the given edges
std::vector<double> clock_samples(const std::vector<double>& time, const std::vector<double>& edges)
{
  std::vector<double> starts;
  for (double edge : edges)
    starts.push_back(edge - ramp / 2);
  std::vector<double> value;
  for (double t : time) {
    const auto after = std::upper_bound(starts.begin(), starts.end(), t);
    if (after == starts.begin()) {
      value.push_back(0.0);
      continue;
    }
    const double phase = t - *std::prev(after);
    if (phase < ramp)
      value.push_back(vdd * phase / ramp);
    else if (phase < period / 2)
      value.push_back(vdd);
    else if (phase < period / 2 + ramp)
      value.push_back(vdd * (1.0 - (phase - period / 2) / ramp));
    else
      value.push_back(0.0);
  }
  return value;
}

}  // namespace

int main()
{
  // Staircase with a known overshoot and settling
  {
    const PhaseStepResult result = measure(edges_of(-7.0, [](int j) { return staircase(j, 300.0); }), 30.0);
    check::that(result.cycles == cycles - step_cycle, "cycles after the step");
    check::near(result.initial_error_ps, 293.0, 1e-6, "initial error");
    check::near(result.final_error_ps, -7.0, 1e-6, "final error");
    check::near(result.overshoot_pct, 20.0, 1e-6, "overshoot");
    check::near(result.settling_ns, 50.2, 1e-6, "settling within 30 ps");
  }
  {
    const PhaseStepResult result = measure(edges_of(-7.0, [](int j) { return staircase(j, 300.0); }), 70.0);
    check::near(result.settling_ns, 30.2, 1e-6, "settling within 70 ps");
  }

  // Negative step overshoots on the positive side
  {
    const PhaseStepResult result = measure(edges_of(4.0, [](int j) { return staircase(j, -300.0); }), 30.0);
    check::near(result.initial_error_ps, -296.0, 1e-6, "initial error of a negative step");
    check::near(result.final_error_ps, 4.0, 1e-6, "final error of a negative step");
    check::near(result.overshoot_pct, 20.0, 1e-6, "overshoot of a negative step");
    check::near(result.settling_ns, 50.2, 1e-6, "settling of a negative step");
  }

  // Swapped edges read the opposite error
  {
    Edges edges = edges_of(-7.0, [](int j) { return staircase(j, 300.0); });
    std::swap(edges.ref, edges.div);
    const PhaseStepResult result = measure(edges, 30.0);
    check::near(result.initial_error_ps, -293.0, 1e-6, "initial error with edges swapped");
  }

  // No overshoot when the response never crosses
  {
    const PhaseStepResult result =
        measure(edges_of(0.0, [](int j) { return 300.0 * std::exp(-j / 3.0); }), 30.0);
    check::near(result.overshoot_pct, 0.0, 1e-9, "monotonic response");
    // exp(-j/3) * 300 <= 30 from j = 7 (6.9 rounded up)
    check::near(result.settling_ns, 70.2, 1e-6, "monotonic settling");
  }

  // Damped response: the largest sampled excursion is at j = 7 and the last sample
  // outside 30 ps is at j = 8
  {
    const PhaseStepResult result = measure(edges_of(5.0, [](int j) { return damped(j, 300.0); }), 30.0);
    const double pi = std::acos(-1.0);
    check::near(result.initial_error_ps, 305.0, 1e-6, "damped initial error");
    check::near(result.final_error_ps, 5.0, 1e-3, "damped final error");
    check::near(result.overshoot_pct, 100.0 * std::exp(-1.75) * std::cos(pi / 8.0), 1e-3, "damped overshoot");
    check::near(result.settling_ns, 90.2, 1e-6, "damped settling");
  }

  // Same response through sampled clocks and the crossing finder
  {
    const Edges edges = edges_of(5.0, [](int j) { return damped(j, 300.0); });
    std::vector<double> time;
    for (double t = 0.0; t <= cycles * period; t += 25e-12)
      time.push_back(t);
    const std::vector<double> ref = crossings(time, clock_samples(time, edges.ref), vdd / 2, Edge::rising, 0.0);
    const std::vector<double> div = crossings(time, clock_samples(time, edges.div), vdd / 2, Edge::rising, 0.0);
    const PhaseStepResult result =
        measure_phase_step(phase_errors(ref, div, step_at, time.back()), step_at, 30.0);
    const PhaseStepResult direct = measure(edges, 30.0);
    check::near(result.initial_error_ps, direct.initial_error_ps, 1e-3, "sampled initial error");
    check::near(result.overshoot_pct, direct.overshoot_pct, 1e-3, "sampled overshoot");
    check::near(result.settling_ns, direct.settling_ns, 1e-6, "sampled settling");
  }

  // Failures
  {
    const Edges short_record = edges_of(0.0, [](int j) { return staircase(j, 300.0); }, step_cycle + 63);
    check::fails([&] { measure(short_record, 30.0); }, "63 cycles after the step");
    const Edges enough = edges_of(0.0, [](int j) { return staircase(j, 300.0); }, step_cycle + 64);
    check::that(measure(enough, 30.0).cycles == 64, "64 cycles after the step are enough");

    Edges unsettled = edges_of(0.0, [](int j) { return staircase(j, 300.0); });
    unsettled.div.back() += 60e-12;
    check::fails([&] { measure(unsettled, 30.0); }, "outside the band at the end");

    Edges lost = edges_of(0.0, [](int j) { return staircase(j, 300.0); });
    lost.div.erase(lost.div.begin() + 50);
    check::fails([&] { measure(lost, 30.0); }, "divided edge lost after the step");

    Edges early = edges_of(0.0, [](int j) { return staircase(j, 300.0); });
    early.div.erase(early.div.begin() + 5);
    check::near(measure(early, 30.0).overshoot_pct, 20.0, 1e-6, "divided edge missing before the step");

    const Edges flat = edges_of(3.0, [](int) { return 0.0; });
    check::fails([&] { measure(flat, 30.0); }, "no step in the record");

    check::fails([] { phase_errors({1e-9}, {1e-9}, 0.0, 1e-6); }, "one reference edge");
    check::fails([] { phase_errors({1e-9, 11e-9}, {}, 0.0, 1e-6); }, "no divided edge");
  }

  // Wander over the last 64 points: a triangle of known spread after an offset start
  {
    std::vector<PhasePoint> points;
    for (int j = 0; j < 20; ++j)
      points.push_back({j * period, 500e-12});
    // 16-point triangle from -30 to +30 ps, four times over
    for (int j = 0; j < 64; ++j) {
      const int phase = j % 16;
      const double ps = phase < 8 ? -30.0 + 60.0 * phase / 8.0 : 30.0 - 60.0 * (phase - 8) / 8.0;
      points.push_back({(20 + j) * period, (ps + 7.0) * 1e-12});
    }
    const WanderResult result = measure_wander(points, 64);
    check::that(result.cycles == 64, "wander cycles");
    check::near(result.mean_ps, 7.0, 1e-9, "wander mean");
    check::near(result.peak_to_peak_ps, 60.0, 1e-9, "wander peak to peak");
    double square = 0.0;
    for (int phase = 0; phase < 16; ++phase) {
      const double ps = phase < 8 ? -30.0 + 60.0 * phase / 8.0 : 30.0 - 60.0 * (phase - 8) / 8.0;
      square += ps * ps;
    }
    check::near(result.rms_ps, std::sqrt(square / 16.0), 1e-9, "wander rms about the mean");
    // squares over one period sum to 4950 ps^2
    check::near(result.rms_ps, std::sqrt(4950.0 / 16.0), 1e-9, "wander rms of the triangle");

    // The start offset lies outside the last 64, so it must not count; with 65 it does
    const WanderResult wider = measure_wander(points, 65);
    check::near(wider.peak_to_peak_ps, 500.0 - (-23.0), 1e-9, "wander over 65 points reaches the offset");

    // The spread does not depend on which side the extreme lies
    std::vector<PhasePoint> flipped = points;
    for (PhasePoint& point : flipped)
      point.error = -point.error;
    check::near(measure_wander(flipped, 64).peak_to_peak_ps, 60.0, 1e-9, "wander with the sign swapped");
    check::near(measure_wander(flipped, 64).mean_ps, -7.0, 1e-9, "wander mean with the sign swapped");

    check::fails([&] { measure_wander(std::vector<PhasePoint>(points.begin(), points.begin() + 63), 64); },
                 "63 points for a 64-point wander");
    check::fails([&] { measure_wander(points, 1); }, "one-point wander");
  }

  return check::result();
}
