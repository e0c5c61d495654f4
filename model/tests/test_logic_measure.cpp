#include <algorithm>
#include <cmath>
#include <utility>
#include <vector>

#include "check.hpp"
#include "logic/measure.hpp"
#include "logic/watch.hpp"

using namespace whelk;
using namespace whelk::logic;

namespace {

constexpr double fref = 100e6;

Change change(double time, bool gate, int ratio)
{
  Change made;
  made.time = time;
  made.outputs.gate = gate;
  made.outputs.lock = gate;
  made.requested_ratio = ratio;
  return made;
}

sim::Cycle cycle_at(double time, double phase)
{
  sim::Cycle cycle;
  cycle.ref_time = time;
  cycle.dco_phase = phase;
  return cycle;
}

// Reference edges every 10 ns from 10 ns, and the DCO at each given
// frequency for the given number of reference cycles
std::vector<sim::Cycle> cycles_at(const std::vector<std::pair<int, double>>& runs)
{
  std::vector<sim::Cycle> cycles{cycle_at(10e-9, 0.0)};
  for (const auto& [count, frequency] : runs)
    for (int i = 0; i < count; ++i)
      cycles.push_back(cycle_at(10e-9 * static_cast<double>(cycles.size() + 1), cycles.back().dco_phase + frequency * 10e-9));
  return cycles;
}

}  // namespace

int main()
{
  // gate windows, the last one open to the end
  const std::vector<Change> changes{change(0.0, false, 10), change(1e-6, true, 10), change(2e-6, false, 5),
                                    change(3e-6, true, 5)};
  const std::vector<Window> windows = gate_windows(changes, 4e-6);
  check::that(windows.size() == 2, "two gate windows");
  check::near(windows.at(0).start, 1e-6, 1e-18, "first window start");
  check::near(windows.at(0).end, 2e-6, 1e-18, "first window end");
  check::that(windows.at(0).ratio == 10, "first window takes the ratio requested when it opened");
  check::near(windows.at(1).end, 4e-6, 1e-18, "last window closed at the record end");
  check::fails([&] { gate_windows({change(2e-6, true, 10), change(1e-6, false, 10)}, 3e-6); },
               "changes out of order");

  // 1 GHz for 200 reference cycles, then 0.5 GHz: judged at N = 10 and at N = 5
  const std::vector<sim::Cycle> clock = cycles_at({{200, 1e9}, {100, 0.5e9}});
  const std::vector<Window> at_ten{{0.995e-6, 2.005e-6, 10}};
  const ClockCheck clean = check_output_clock(clock, at_ten, fref);
  check::that(clean.cycles == 100, "100 reference cycles in 1 us");
  check::near(clean.worst, 0.0, 1e-9, "no error at the requested frequency");
  check::near(check_output_clock(clock, {{0.995e-6, 2.005e-6, 5}}, fref).worst, 1.0, 1e-9, "twice the requested frequency");
  check::near(check_output_clock(clock, {{2.2e-6, 2.6e-6, 10}}, fref).worst, 0.5, 1e-9, "half the requested frequency");
  check::near(check_output_clock(clock, {{2.2e-6, 2.6e-6, 5}}, fref).worst, 0.0, 1e-9, "0.5 GHz at N = 5");

  // a window that reaches one cycle past the switch sees it
  const ClockCheck across = check_output_clock(clock, {{1.5e-6, 2.025e-6, 10}}, fref);
  check::near(across.worst, 0.5, 1e-9, "switch seen at the window end");
  check::near(across.worst_time, 2.02e-6, 1e-15, "where the worst cycle ended");
  check::near(check_output_clock(clock, {{1.5e-6, 2.015e-6, 10}}, fref).worst, 0.0, 1e-9, "switch just outside");

  // one cycle 2% fast and one 1% slow, in both orders
  const ClockCheck fast_first = check_output_clock(cycles_at({{10, 1e9}, {1, 1.02e9}, {1, 0.99e9}, {10, 1e9}}),
                                                   {{0.0, 1e-6, 10}}, fref);
  const ClockCheck slow_first = check_output_clock(cycles_at({{10, 1e9}, {1, 0.99e9}, {1, 1.02e9}, {10, 1e9}}),
                                                   {{0.0, 1e-6, 10}}, fref);
  check::near(fast_first.worst, 0.02, 1e-9, "2% found first");
  check::near(slow_first.worst, 0.02, 1e-9, "2% found last");
  check::near(fast_first.worst_time, 120e-9, 1e-15, "2% cycle ends at edge 11");
  check::that(check_output_clock(clock, {}, fref).cycles == 0, "no window, no cycle");

  // garbled inputs
  std::vector<sim::Cycle> unsorted = clock;
  std::swap(unsorted[3], unsorted[4]);
  check::fails([&] { check_output_clock(unsorted, at_ten, fref); }, "cycles out of order");
  check::fails([&] { check_output_clock(clock, {{2e-6, 1e-6, 10}}, fref); }, "window that ends before it starts");
  check::fails([&] { check_output_clock(clock, at_ten, 0.0); }, "zero reference");

  // frequency over a cycle: 1% fast, then 2% slow
  std::vector<sim::Cycle> cycles{cycle_at(10e-9, 0.0), cycle_at(20e-9, 10.1), cycle_at(30e-9, 19.9)};
  check::near(frequency_error(cycles, 1, 10, fref), 0.01, 1e-9, "1% fast");
  check::near(frequency_error(cycles, 2, 10, fref), -0.02, 1e-9, "2% slow");
  check::fails([&] { frequency_error(cycles, 0, 10, fref); }, "cycle before the record");
  check::fails([&] { frequency_error(cycles, 3, 10, fref); }, "cycle after the record");

  // phase at an edge: divided edge 150 ps late, then 80 ps early
  const std::vector<double> divided{10e-9 + 150e-12, 20e-9 - 80e-12};
  check::near(phase_error(cycles, divided, 0, fref), 150e-12, 1e-18, "late divided edge");
  check::near(phase_error(cycles, divided, 1, fref), -80e-12, 1e-18, "early divided edge");
  check::that(std::isinf(phase_error(cycles, divided, 2, fref)), "no divided edge within half a period");

  // relock: 3% off for five cycles and 300 ps late for three more, then exact.
  // Edge 0 is the event, so the record settles at edge 9, 90 ns later.
  std::vector<sim::Cycle> relock;
  std::vector<double> relock_divided;
  double phase = 0.0;
  for (int n = 0; n < 40; ++n) {
    relock.push_back(cycle_at(10e-9 * (n + 1), phase));
    phase += n < 5 ? 10.3 : 10.0;
    relock_divided.push_back(10e-9 * (n + 1) + (n < 9 ? 300e-12 : 20e-12));
  }
  check::near(relock_time(relock, relock_divided, 0, 40, 10, fref), 90e-9, 1e-15, "phase settles last");
  for (int n = 0; n < 40; ++n)
    relock_divided[n] = 10e-9 * (n + 1);
  check::near(relock_time(relock, relock_divided, 0, 40, 10, fref), 60e-9, 1e-15, "frequency settles last");
  check::fails([&] { relock_time(relock, relock_divided, 0, 41, 10, fref); }, "record too short");
  relock_divided.pop_back();
  check::fails([&] { relock_time(relock, relock_divided, 0, 40, 10, fref); }, "missing last divided edge");

  // clk_out through the clock buffer's two DCO-clocked flops, DCO at 1.05 GHz
  // with its phase 0 at the first reference edge (10 ns)
  auto outputs_at = [](double time, bool en, bool gate) {
    Change made;
    made.time = time;
    made.outputs.dco_en = en;
    made.outputs.gate = gate;
    return made;
  };
  const double fdco = 1.05e9;
  auto edge_time = [&](double phase) { return 10e-9 + phase / fdco; };
  {
    const std::vector<sim::Cycle> running = cycles_at({{30, fdco}});
    const ClkbufTrace trace = trace_clkbuf(
        {outputs_at(0.0, true, false), outputs_at(55e-9, true, true), outputs_at(155e-9, true, false)}, running, true);
    check::that(trace.edges.size() == 105, "gate open from 55 to 155 ns passes DCO edges 50 to 154");
    check::near(trace.edges.front(), edge_time(50.0), 1e-15, "first clk_out edge two DCO edges after the gate");
    check::near(trace.edges.back(), edge_time(154.0), 1e-15, "last clk_out edge two DCO edges after the gate fell");
    check::that(trace.stuck.empty(), "no stuck clk_out with the ring running");
  }
  {
    // reset at 105 ns stops the ring with the gate path set, restart at 210 ns
    std::vector<sim::Cycle> stopped = cycles_at({{9, fdco}});
    stopped.push_back(cycle_at(110e-9, 95e-9 * fdco));
    for (int n = 12; n <= 21; ++n)
      stopped.push_back(cycle_at(n * 10e-9, 95e-9 * fdco));
    stopped.back().dco_phase = 99.0;
    for (int n = 22; n <= 30; ++n)
      stopped.push_back(cycle_at(n * 10e-9, stopped.back().dco_phase + 10e-9 * fdco));
    const std::vector<Change> reset{outputs_at(0.0, true, true), outputs_at(105e-9, false, false),
                                    outputs_at(210e-9, true, false)};
    const ClkbufTrace kept = trace_clkbuf(reset, stopped, false);
    check::that(kept.stuck.size() == 1, "without the clear clk_out sticks high once");
    check::near(kept.stuck.at(0).first, 105e-9, 1e-15, "stuck from the stop");
    check::near(kept.stuck.at(0).second, 210e-9, 1e-15, "stuck until the restart");
    const auto late = std::count_if(kept.edges.begin(), kept.edges.end(), [](double t) { return t > 105e-9; });
    check::that(late == 2, "without the clear the restart passes two edges");
    const ClkbufTrace cleared = trace_clkbuf(reset, stopped, true);
    check::that(cleared.stuck.empty(), "the clear leaves clk_out low with the ring stopped");
    check::that(std::none_of(cleared.edges.begin(), cleared.edges.end(), [](double t) { return t > 105e-9; }),
                "the clear passes no edge at the restart");
    check::that(cleared.edges.size() == kept.edges.size() - 2, "the same edges before the stop either way");
  }
  check::fails([&] { trace_clkbuf({}, cycles_at({{5, fdco}}), true); }, "clk_out without output changes");
  check::fails([&] { trace_clkbuf({outputs_at(2e-8, true, true), outputs_at(1e-8, true, false)}, cycles_at({{5, fdco}}), true); },
               "clk_out from changes out of order");

  // STATUS fields
  const Status status = decode_status(0xa000 | 5 << 9 | 1 << 6 | 1 << 2 | 1);
  check::that(status.state == State::locked && status.point == 5 && status.lock && status.gate && status.gain_fail &&
                  !status.cal_fail && !status.band_fail,
              "STATUS decode");
  return check::result();
}
