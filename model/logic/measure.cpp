#include "logic/measure.hpp"

#include <algorithm>
#include <cmath>

#include "measure/error.hpp"
#include "sim/analysis.hpp"

namespace whelk::logic {

using measure::Error;

std::vector<Window> gate_windows(const std::vector<Change>& changes, double end)
{
  std::vector<Window> windows;
  bool open = false;
  double last_time = -INFINITY;
  for (const Change& change : changes) {
    if (!std::isfinite(change.time) || change.time < last_time)
      throw Error("output changes are not in time order");
    last_time = change.time;
    if (change.outputs.gate && !open) {
      windows.push_back({change.time, end, change.requested_ratio});
      open = true;
    } else if (!change.outputs.gate && open) {
      windows.back().end = change.time;
      open = false;
    }
  }
  if (open && end < windows.back().start)
    throw Error("the record ends before the last gate opening");
  return windows;
}

ClockCheck check_output_clock(const std::vector<sim::Cycle>& cycles, const std::vector<Window>& windows,
                              double reference_hz)
{
  if (!(reference_hz > 0.0))
    throw Error("reference frequency must be positive");
  for (std::size_t n = 1; n < cycles.size(); ++n)
    if (!(cycles[n].ref_time > cycles[n - 1].ref_time))
      throw Error("reference cycles are not in time order");
  ClockCheck check;
  for (const Window& window : windows) {
    if (!(window.end >= window.start) || window.ratio < 1)
      throw Error("garbled gate window");
    const auto first = std::lower_bound(cycles.begin(), cycles.end(), window.start,
                                        [](const sim::Cycle& cycle, double time) { return cycle.ref_time < time; });
    for (auto cycle = first; cycle != cycles.end() && std::next(cycle) != cycles.end() &&
                             std::next(cycle)->ref_time <= window.end;
         ++cycle) {
      const long n = static_cast<long>(std::next(cycle) - cycles.begin());
      const double error = std::fabs(frequency_error(cycles, n, window.ratio, reference_hz));
      ++check.cycles;
      if (error > check.worst) {
        check.worst = error;
        check.worst_time = cycles[n].ref_time;
      }
    }
  }
  return check;
}

double frequency_error(const std::vector<sim::Cycle>& cycles, long n, int ratio, double reference_hz)
{
  if (n < 1 || n >= static_cast<long>(cycles.size()))
    throw Error("no reference cycle " + std::to_string(n) + " in the record");
  const double cycles_run = cycles[n].dco_phase - cycles[n - 1].dco_phase;
  const double interval = cycles[n].ref_time - cycles[n - 1].ref_time;
  return cycles_run / interval / (ratio * reference_hz) - 1.0;
}

double phase_error(const std::vector<sim::Cycle>& cycles, const std::vector<double>& div_edges, long n,
                   double reference_hz)
{
  if (n < 0 || n >= static_cast<long>(cycles.size()))
    throw Error("no reference edge " + std::to_string(n) + " in the record");
  return sim::nearest_edge_errors({cycles[n].ref_time}, div_edges, 0.5 / reference_hz, INFINITY).front();
}

double relock_time(const std::vector<sim::Cycle>& cycles, const std::vector<double>& div_edges, long event,
                   long end, int ratio, double reference_hz)
{
  if (event < 0 || end > static_cast<long>(cycles.size()) || end - event < 2)
    throw Error("relock record out of range");
  std::vector<double> time, frequency;
  for (long n = event + 1; n < end; ++n) {
    time.push_back(cycles[n].ref_time);
    frequency.push_back(frequency_error(cycles, n, ratio, reference_hz));
  }
  const std::vector<double> phase = sim::nearest_edge_errors(time, div_edges, 0.5 / reference_hz, 1.0);
  const double settled = std::max(sim::settled_time(time, frequency, 0.01), sim::settled_time(time, phase, 200e-12));
  return settled - cycles[event].ref_time;
}

}  // namespace whelk::logic
