#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/coarse_fit.hpp"

using namespace whelk::measure;

namespace {

constexpr double step_at = 20e-9;
constexpr double strobe = 160e-9;

// A clock at f0 whose band steps at step_at towards f1, with tau_fast for the
// strobe (none when strobed is false) and tau_slow after it; every edge is a
// whole cycle of the phase. A strobed record with tau_slow equal to tau_fast
// settles to first order throughout, as the cell nearly does.
std::vector<double> edges(double f0, double f1, double tau_fast, double tau_slow, bool strobed, double t_end)
{
  const double lag0 = f0 - f1;
  const double lag_end = strobed ? lag0 * std::exp(-strobe / tau_fast) : lag0;
  auto phase = [&](double t) {
    if (t < step_at)
      return f0 * t;
    const double x = t - step_at;
    double cycles = f0 * step_at + f1 * x;
    if (strobed && x < strobe)
      return cycles + lag0 * tau_fast * (1.0 - std::exp(-x / tau_fast));
    const double from = strobed ? strobe : 0.0;
    if (strobed)
      cycles += lag0 * tau_fast * (1.0 - std::exp(-strobe / tau_fast));
    return cycles + lag_end * tau_slow * (1.0 - std::exp(-(x - from) / tau_slow));
  };
  std::vector<double> result;
  for (int cycle = 1;; ++cycle) {
    double low = 0.0, high = t_end;
    if (phase(high) < cycle)
      break;
    for (int i = 0; i < 200; ++i) {
      const double middle = 0.5 * (low + high);
      (phase(middle) < cycle ? low : high) = middle;
    }
    result.push_back(high);
  }
  return result;
}

std::vector<FrequencyPoint> spans(double f0, double f1, double tau_fast, double tau_slow, bool strobed)
{
  return period_frequencies(edges(f0, f1, tau_fast, tau_slow, strobed, 500e-9), 1);
}

CoarseFit fit(double f0, double f1, double tau_fast, double tau_slow)
{
  return fit_coarse_settling(spans(f0, f1, tau_fast, tau_fast, true), spans(f0, f1, tau_fast, tau_slow, false), step_at,
                             strobe);
}

// An oscillator that starts at step_at at (1 - share) of f1 and approaches f1
// with tau, over t_end
std::vector<FrequencyPoint> start_spans(double f1, double share, double tau, double t_end)
{
  auto phase = [&](double t) {
    const double x = std::fmax(t - step_at, 0.0);
    return f1 * (x - share * tau * (1.0 - std::exp(-x / tau)));
  };
  std::vector<double> result;
  for (int cycle = 1; phase(t_end) >= cycle; ++cycle) {
    double low = step_at, high = t_end;
    for (int i = 0; i < 100; ++i) {
      const double middle = 0.5 * (low + high);
      (phase(middle) < cycle ? low : high) = middle;
    }
    result.push_back(high);
  }
  return period_frequencies(result, 1);
}

void write_dump(const std::string& path, const std::vector<FrequencyPoint>& points)
{
  std::string text = "# time freq_hz\n";
  char line[64];
  for (const FrequencyPoint& point : points) {
    std::snprintf(line, sizeof line, "%.12e %.12e\n", point.time, point.frequency);
    text += line;
  }
  check::write_file(path, text);
}

}  // namespace

int main()
{
  // one band up at 1 GHz, 40 ns strobed and 8.4 us without, as the first cut's filter
  const CoarseFit up = fit(965e6, 1000e6, 40e-9, 8.4e-6);
  std::printf("up: tau_fast %.3f ns, tau_slow %.1f ns, settled %.4f MHz, step %.4f MHz, end share %.5f\n",
              up.tau_fast_s * 1e9, up.tau_slow_s * 1e9, up.settled_hz / 1e6, up.step_hz / 1e6, up.end_share);
  check::near(up.tau_fast_s, 40e-9, 1.2e-9, "fast time constant of a step up");
  check::near(up.tau_slow_s, 8.4e-6, 0.42e-6, "slow time constant of a step up");
  check::near(up.settled_hz, 1000e6, 0.05e6, "settled frequency");
  check::near(up.step_hz, 35e6, 1e6, "step up");
  check::near(up.end_share, std::exp(-150.0 / 40.0), 0.003, "share left at the strobe's end");

  // unequal constants and a step down, and twice each constant
  const CoarseFit down = fit(1000e6, 960e6, 30e-9, 2e-6);
  check::near(down.tau_fast_s, 30e-9, 1e-9, "fast time constant of a step down");
  check::near(down.tau_slow_s, 2e-6, 0.1e-6, "slow time constant of a step down");
  check::near(down.step_hz, -40e6, 1e6, "step down");
  const CoarseFit slower = fit(965e6, 1000e6, 80e-9, 16.8e-6);
  check::near(slower.tau_fast_s / up.tau_fast_s, 2.0, 0.08, "twice the fast constant reads twice");
  check::near(slower.tau_slow_s / up.tau_slow_s, 2.0, 0.1, "twice the slow constant reads twice");

  // A strobe that settles far below 0.1 % reads the floor: the span middles of the
  // last 20 ns of the strobe average about 150 ns from the step
  const CoarseFit quick = fit(965e6, 1000e6, 8e-9, 8.4e-6);
  check::near(quick.tau_fast_s, 150e-9 / std::log(1000.0), 0.5e-9, "fast constant at the floor");

  // the files as the dco bench writes them
  write_dump("coarse_strobed.freq", spans(965e6, 1000e6, 40e-9, 40e-9, true));
  write_dump("coarse_open.freq", spans(965e6, 1000e6, 40e-9, 8.4e-6, false));
  const CoarseFit read = fit_coarse_settling(read_frequency_dump("coarse_strobed.freq"),
                                             read_frequency_dump("coarse_open.freq"), step_at, strobe);
  check::near(read.tau_fast_s, up.tau_fast_s, 1e-12, "the dumps give the same fit");

  // A start at half of 1 GHz with 100 ns, tabled every 10 ns and held
  // against the law at 100 and 200 ns, and the same with 200 ns.
  const StartTable start = start_table(start_spans(1e9, 0.5, 100e-9, 2e-6), step_at, 10e-9);
  const double law_100 = 1.0 - 0.5 * std::exp(-1.0), law_200 = 1.0 - 0.5 * std::exp(-2.0);
  std::printf("start: %zu points, final %.4f MHz, %.4f at 100 ns, %.4f at 200 ns\n", start.ratios.size(),
              start.final_hz / 1e6, start.ratios.at(10), start.ratios.at(20));
  check::near(start.final_hz, 1e9, 0.2e6, "final value of the start");
  check::near(start.ratios.at(10), law_100, 0.003, "ratio 100 ns after the start");
  check::near(start.ratios.at(20), law_200, 0.003, "ratio 200 ns after the start");
  check::that(start.ratios.front() > 0.5 && start.ratios.front() < 0.52, "the first span, one cycle after the start, holds from it");
  check::that(start.ratios.size() >= 195 && start.ratios.size() <= 200, "points up to the last span's middle");
  const StartTable slow_start = start_table(start_spans(1e9, 0.5, 200e-9, 2e-6), step_at, 10e-9);
  check::near(slow_start.ratios.at(10), 1.0 - 0.5 * std::exp(-0.5), 0.003, "twice the time constant reads slower");
  const StartTable coarse_grid = start_table(start_spans(1e9, 0.5, 100e-9, 2e-6), step_at, 20e-9);
  check::near(coarse_grid.ratios.at(5), law_100, 0.003, "a 20 ns step reads the same law");
  const StartTable upside = start_table(start_spans(0.8e9, -0.25, 50e-9, 1e-6), step_at, 10e-9);
  check::near(upside.ratios.at(5), 1.0 + 0.25 * std::exp(-1.0), 0.003, "a start from above comes down");

  // starts that can't be tabled
  const std::vector<FrequencyPoint> started = start_spans(1e9, 0.5, 100e-9, 2e-6);
  check::fails([&] { start_table(started, 1.99e-6, 10e-9); }, "too few spans after the start");
  check::fails([&] { start_table(started, step_at, 0.0); }, "a zero time step");

  // records that can't give the constants
  const std::vector<FrequencyPoint> flat = spans(1000e6, 1000e6, 40e-9, 40e-9, true);
  check::fails([&] { fit_coarse_settling(flat, flat, step_at, strobe); }, "no step");
  const std::vector<FrequencyPoint> strobed = spans(965e6, 1000e6, 40e-9, 40e-9, true);
  check::fails([&] { fit_coarse_settling(strobed, spans(965e6, 1010e6, 40e-9, 1e-9, false), step_at, strobe); },
               "an open record past the settled frequency");
  check::fails([&] { fit_coarse_settling(strobed, spans(965e6, 1000e6, 40e-9, 8.4e-6, false), 600e-9, strobe); },
               "a step after the records");
  check::fails([&] { fit_coarse_settling(strobed, strobed, step_at, 400e-9); }, "a record that ends in its strobe");
  check::fails([&] { fit_coarse_settling(strobed, strobed, step_at, 0.0); }, "a strobe of no length");
  check::write_file("coarse_garbled.freq", "# time freq_hz\n1e-9 1.0e9\n2e-9 1.0e9 x\n");
  check::fails([] { read_frequency_dump("coarse_garbled.freq"); }, "a garbled line");
  check::write_file("coarse_backwards.freq", "2e-9 1.0e9\n1e-9 1.0e9\n");
  check::fails([] { read_frequency_dump("coarse_backwards.freq"); }, "times that run back");
  check::write_file("coarse_empty.freq", "# time freq_hz\n");
  check::fails([] { read_frequency_dump("coarse_empty.freq"); }, "no spans");
  check::fails([] { read_frequency_dump("no_such_file.freq"); }, "a missing file");

  return check::result();
}
