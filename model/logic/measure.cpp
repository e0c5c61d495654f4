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

ClkbufTrace trace_clkbuf(const std::vector<Change>& changes, const std::vector<sim::Cycle>& cycles, bool clear)
{
  if (changes.empty() || cycles.size() < 2)
    throw Error("no output changes or reference cycles to trace clk_out over");
  for (std::size_t i = 1; i < changes.size(); ++i)
    if (!(changes[i].time >= changes[i - 1].time))
      throw Error("output changes are not in time order");

  // DCO edges, cycle by cycle
  std::vector<double> dco_edges;
  std::size_t next = 0;
  bool enabled = false;
  for (std::size_t n = 1; n < cycles.size(); ++n) {
    const double t0 = cycles[n - 1].ref_time, t1 = cycles[n].ref_time;
    if (!(t1 > t0))
      throw Error("reference cycles are not in time order");
    while (next < changes.size() && changes[next].time <= t0)
      enabled = changes[next++].outputs.dco_en;
    // the running part of the cycle: up to a stop, or from a start
    double from = enabled ? t0 : NAN, to = t1;
    for (std::size_t i = next; i < changes.size() && changes[i].time <= t1; ++i) {
      if (enabled && !changes[i].outputs.dco_en) {
        to = changes[i].time;
        break;
      }
      if (!enabled && changes[i].outputs.dco_en) {
        from = changes[i].time;
        break;
      }
    }
    if (std::isnan(from) || !(to > from))
      continue;
    // A start resets the fraction of the phase, so the count runs from there.
    double p0 = cycles[n - 1].dco_phase;
    const double p1 = cycles[n].dco_phase;
    if (p1 < p0)
      p0 = std::floor(p1);
    for (double edge = std::floor(p0) + 1.0; edge <= p1; edge += 1.0)
      dco_edges.push_back(from + (edge - p0) / (p1 - p0) * (to - from));
  }

  // the gate path over the changes and the DCO edges in time order
  ClkbufTrace trace;
  bool gate = false, en = false, first = false, second = false;
  double stuck_from = NAN;
  std::size_t change = 0, edge = 0;
  const double end = cycles.back().ref_time;
  while (change < changes.size() || edge < dco_edges.size()) {
    const bool take_change = edge >= dco_edges.size() ||
                             (change < changes.size() && changes[change].time <= dco_edges[edge]);
    const double time = take_change ? changes[change].time : dco_edges[edge];
    if (time > end)
      break;
    if (take_change) {
      gate = changes[change].outputs.gate;
      en = changes[change].outputs.dco_en;
      ++change;
      if (clear && !en)
        first = second = false;
    } else {
      if (second)
        trace.edges.push_back(time);
      second = first;
      first = gate;
      ++edge;
    }
    const bool stuck = !en && second;
    if (stuck && std::isnan(stuck_from))
      stuck_from = time;
    if (!stuck && !std::isnan(stuck_from)) {
      trace.stuck.emplace_back(stuck_from, time);
      stuck_from = NAN;
    }
  }
  if (!std::isnan(stuck_from))
    trace.stuck.emplace_back(stuck_from, end);
  return trace;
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
