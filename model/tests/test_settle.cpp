#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/settle.hpp"

using namespace whelk::measure;

namespace {

// Edges of a clock at f0 that steps at t0 towards f1 with time constant tau,
// stopping at t_end; every edge is a whole cycle of the phase
std::vector<double> stepped_edges(double f0, double f1, double t0, double tau, double t_end)
{
  auto phase = [&](double t) {
    if (t < t0)
      return f0 * t;
    const double x = t - t0;
    return f0 * t0 + f1 * x + (f0 - f1) * tau * (1.0 - std::exp(-x / tau));
  };
  std::vector<double> edges;
  for (int cycle = 1;; ++cycle) {
    double low = 0.0, high = t_end;
    if (phase(high) < cycle)
      break;
    for (int i = 0; i < 200; ++i) {
      const double middle = 0.5 * (low + high);
      (phase(middle) < cycle ? low : high) = middle;
    }
    edges.push_back(0.5 * (low + high));
  }
  return edges;
}

// A first-order step settles into 1 % after tau ln 100; a period dated at its end
// adds up to one period, so the answer lies within a period of tau ln 100 + T / 2
void check_exponential(double f0, double f1, double tau, const std::string& tag)
{
  const double t0 = 50.3e-9;
  const std::vector<double> edges = stepped_edges(f0, f1, t0, tau, t0 + 14.0 * tau);
  const SettleResult result = measure_frequency_settling(period_frequencies(edges, 1), t0, 0.01);
  const double period = 1.0 / f1;
  check::near(result.settle_ns, (tau * std::log(100.0) + 0.5 * period) * 1e9, period * 1e9, "settle_ns " + tag);
  check::near(result.initial_hz, f0, 1e-6 * f0, "initial " + tag);
  check::near(result.final_hz, f1, 1e-5 * std::fabs(f1 - f0), "final " + tag);
}

}  // namespace

int main()
{
  // Known answers up and down, and twice the time constant
  check_exponential(1.000e9, 1.036e9, 20e-9, "up, tau 20 ns");
  check_exponential(1.036e9, 1.000e9, 20e-9, "down, tau 20 ns");
  check_exponential(1.000e9, 1.036e9, 40e-9, "up, tau 40 ns");
  {
    const double t0 = 50.3e-9;
    const SettleResult one = measure_frequency_settling(
        period_frequencies(stepped_edges(1e9, 1.036e9, t0, 20e-9, t0 + 600e-9), 1), t0, 0.01);
    const SettleResult two = measure_frequency_settling(
        period_frequencies(stepped_edges(1e9, 1.036e9, t0, 40e-9, t0 + 600e-9), 1), t0, 0.01);
    check::near(two.settle_ns / one.settle_ns, 2.0, 0.03, "doubled time constant doubles the settling");
  }

  // A band of 10 % gives tau ln 10
  {
    const double t0 = 50.3e-9, tau = 20e-9;
    const SettleResult result = measure_frequency_settling(
        period_frequencies(stepped_edges(1e9, 1.1e9, t0, tau, t0 + 300e-9), 1), t0, 0.1);
    check::near(result.settle_ns, (tau * std::log(10.0) + 0.5e-9) * 1e9, 1.0, "band of 10 %");
  }

  // An instant step at 50.3 ns from 1.0 to 1.2 GHz settles with the period across
  // it, which ends at 50.883 ns; a span of four periods ends three periods later
  {
    const std::vector<double> edges = stepped_edges(1e9, 1.2e9, 50.3e-9, 1e-15, 200e-9);
    const SettleResult one = measure_frequency_settling(period_frequencies(edges, 1), 50.3e-9, 0.01);
    check::near(one.settle_ns, 0.7 / 1.2, 1e-3, "instant step, the period across the edge");
    const SettleResult four = measure_frequency_settling(period_frequencies(edges, 4), 50.3e-9, 0.01);
    check::near(four.settle_ns, 3.7 / 1.2, 1e-3, "instant step in spans of four");
    check::that(four.periods_after == one.periods_after - 3, "spans of four after the step");
  }

  // A start at t0 towards f1 from f1 (1 - a) settles into 1 % of f1 after tau ln(100 a),
  // dated at the end of its span; twice the time constant doubles it
  {
    const double t0 = 50.3e-9, f1 = 1.0e9, tau = 20e-9, a = 0.3;
    const std::vector<double> all = stepped_edges(f1 * (1.0 - a), f1, t0, tau, t0 + 600e-9);
    std::vector<double> edges;
    for (double edge : all)
      if (edge > t0)
        edges.push_back(edge);
    const SettleResult result = measure_start_settling(period_frequencies(edges, 1), t0, 0.01);
    check::near(result.settle_ns, (tau * std::log(100.0 * a) + 0.5e-9) * 1e9, 1.0, "start, tau 20 ns");
    check::near(result.final_hz, f1, 1e-5 * f1, "start, final value");
    const SettleResult coarse = measure_start_settling(period_frequencies(edges, 1), t0, 0.1);
    check::near(coarse.settle_ns, (tau * std::log(10.0 * a) + 0.5e-9) * 1e9, 1.0, "start, 10 % band");

    std::vector<double> slow_edges;
    for (double edge : stepped_edges(f1 * (1.0 - a), f1, t0, 2.0 * tau, t0 + 1200e-9))
      if (edge > t0)
        slow_edges.push_back(edge);
    const SettleResult slow = measure_start_settling(period_frequencies(slow_edges, 1), t0, 0.01);
    check::near(slow.settle_ns / result.settle_ns, 2.0, 0.05, "start, doubled time constant");

    // edges before the start are left out
    const SettleResult early = measure_start_settling(period_frequencies(all, 1), t0, 0.01);
    check::near(early.settle_ns, result.settle_ns, 1e-6, "start, edges before it left out");

    check::fails([&] { measure_start_settling(period_frequencies(edges, 1), t0 + 580e-9, 0.01); },
                 "start with fewer than 32 spans after it");
    check::fails([&] { measure_start_settling(period_frequencies(edges, 1), t0, 0.0); }, "start with a zero band");
    std::vector<double> short_edges;
    for (double edge : edges)
      if (edge < t0 + 80e-9)
        short_edges.push_back(edge);
    check::fails([&] { measure_start_settling(period_frequencies(short_edges, 1), t0, 0.01); },
                 "start whose record ends while settling");
  }

  // Faults
  {
    const double t0 = 50.3e-9;
    const std::vector<FrequencyPoint> flat = period_frequencies(stepped_edges(1e9, 1e9, t0, 20e-9, 200e-9), 1);
    check::fails([&] { measure_frequency_settling(flat, t0, 0.01); }, "no step");
    const std::vector<FrequencyPoint> short_tail =
        period_frequencies(stepped_edges(1e9, 1.036e9, t0, 20e-9, t0 + 100e-9), 1);
    check::fails([&] { measure_frequency_settling(short_tail, t0, 0.01); }, "record ends while settling");
    const std::vector<FrequencyPoint> points = period_frequencies(stepped_edges(1e9, 1.036e9, t0, 2e-9, 300e-9), 1);
    check::fails([&] { measure_frequency_settling(points, 3.5e-9, 0.01); }, "fewer than four periods before");
    check::fails([&] { measure_frequency_settling(points, 280e-9, 0.01); }, "fewer than 32 spans after");
    check::fails([&] { measure_frequency_settling(points, t0, 0.0); }, "zero band");
    check::fails([&] { measure_frequency_settling(points, t0, 1.5); }, "band over the step");
    check::fails([&] { measure_frequency_settling({}, t0, 0.01); }, "no spans");
    std::vector<FrequencyPoint> kicked = points;
    kicked[kicked.size() - 3].frequency += 5e6;
    check::fails([&] { measure_frequency_settling(kicked, t0, 0.01); }, "leaves the band in the last quarter");
    check::fails([] { period_frequencies({1e-9, 2e-9, 3e-9}, 0); }, "spans of no period");
    check::fails([] { period_frequencies({1e-9, 2e-9, 2e-9, 3e-9}, 1); }, "edges that do not rise");
  }

  return check::result();
}
