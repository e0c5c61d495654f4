#include <cmath>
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

// DCO edges at a constant frequency from start to end
void edges_at(std::vector<double>& edges, double start, double end, double frequency)
{
  for (double t = start; t < end - 1e-15; t += 1.0 / frequency)
    edges.push_back(t);
}

sim::Cycle cycle_at(double time, double phase)
{
  sim::Cycle cycle;
  cycle.ref_time = time;
  cycle.dco_phase = phase;
  return cycle;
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

  // 1 GHz while the gate is open at N = 10, then 0.5 GHz after it closes: exact
  std::vector<double> edges;
  edges_at(edges, 0.0, 2e-6, 1e9);
  edges_at(edges, 2e-6, 3e-6, 0.5e9);
  const std::vector<Window> at_ten{{1e-6, 2e-6, 10}};
  const ClockCheck clean = check_output_clock(edges, at_ten, fref);
  check::that(clean.periods >= 998 && clean.periods <= 1000, "about 1000 periods in 1 us at 1 GHz");
  check::near(clean.worst, 0.0, 1e-6, "no error at the requested frequency");

  // the same edges judged against N = 5 are twice too short
  const ClockCheck halved = check_output_clock(edges, {{1e-6, 2e-6, 5}}, fref);
  check::near(halved.worst, 0.5, 1e-6, "period half the requested one");

  // one slow period in the window, with a small error before it and after it
  std::vector<double> slip;
  edges_at(slip, 0.0, 1e-6, 1e9);
  slip.push_back(slip.back() + 1.02e-9);
  slip.push_back(slip.back() + 1.005e-9);
  const ClockCheck slipped = check_output_clock(slip, {{0.0, 2e-6, 10}}, fref);
  check::near(slipped.worst, 0.02, 1e-6, "2% period found");
  check::near(slipped.worst_time, slip[slip.size() - 2], 1e-15, "where the worst period ended");
  std::vector<double> late_worst;
  edges_at(late_worst, 0.0, 1e-6, 1e9);
  late_worst.push_back(late_worst.back() + 1.005e-9);
  late_worst.push_back(late_worst.back() + 1.02e-9);
  check::near(check_output_clock(late_worst, {{0.0, 2e-6, 10}}, fref).worst, 0.02, 1e-6, "2% period found last");

  // edges outside every window don't count
  const ClockCheck outside = check_output_clock(edges, {{2.5e-6, 2.6e-6, 10}}, fref);
  check::near(outside.worst, 1.0, 1e-6, "0.5 GHz judged at N = 10 inside its window");
  check::that(check_output_clock(edges, {}, fref).periods == 0, "no window, no period");

  // garbled inputs
  std::vector<double> unsorted{1e-9, 0.5e-9, 2e-9};
  check::fails([&] { check_output_clock(unsorted, at_ten, fref); }, "DCO edges out of order");
  check::fails([&] { check_output_clock(edges, {{2e-6, 1e-6, 10}}, fref); }, "window that ends before it starts");
  check::fails([&] { check_output_clock(edges, at_ten, 0.0); }, "zero reference");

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

  // STATUS fields
  const Status status = decode_status(0xa000 | 5 << 9 | 1 << 6 | 1 << 2 | 1);
  check::that(status.state == State::locked && status.point == 5 && status.lock && status.gate && status.gain_fail &&
                  !status.cal_fail && !status.band_fail,
              "STATUS decode");
  return check::result();
}
