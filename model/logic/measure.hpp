// Figures the logic bench takes from the loop record
#pragma once

#include <utility>
#include <vector>

#include "logic/watch.hpp"
#include "sim/engine.hpp"

namespace whelk::logic {

// An interval with the output gate open, and the ratio requested when it opened
struct Window {
  double start = 0.0;
  double end = 0.0;
  int ratio = 0;
};

// Gate-open intervals from the output changes, the last one closed at end
std::vector<Window> gate_windows(const std::vector<Change>& changes, double end);

struct ClockCheck {
  long cycles = 0;
  double worst = 0.0;  // largest fractional frequency error
  double worst_time = 0.0;  // end of that reference cycle
};

// The output clock's frequency over every reference cycle that lies wholly
// inside a window, against the ratio requested there. The gate moves on
// reference edges, so the windows hold whole cycles.
ClockCheck check_output_clock(const std::vector<sim::Cycle>& cycles, const std::vector<Window>& windows,
                              double reference_hz);

// clk_out as the clock buffer makes it
struct ClkbufTrace {
  std::vector<double> edges;  // rising edges of clk_out
  std::vector<std::pair<double, double>> stuck;  // ring stopped with the gate path set, so clk_out high
};

// The cell passes gate through two flops on the DCO's rising edges and
// gives the ring ANDed with the second, and a stopped ring parks high. With
// clear, both flops clear while en is low, as the cell does. DCO edges are
// placed at a linear phase between reference edges, over the part of each
// cycle in which en was high.
ClkbufTrace trace_clkbuf(const std::vector<Change>& changes, const std::vector<sim::Cycle>& cycles, bool clear);

// Fractional frequency error over reference cycle n (from edge n - 1 to n)
double frequency_error(const std::vector<sim::Cycle>& cycles, long n, int ratio, double reference_hz);

// t_div - t_ref at reference edge n, nearest divided edge within half a period
double phase_error(const std::vector<sim::Cycle>& cycles, const std::vector<double>& div_edges, long n,
                   double reference_hz);

// From reference edge 'event' until the DCO stays within 1% of N times the
// reference in every cycle and every divided edge within 200 ps of its
// reference edge, up to edge 'end'. A reference edge with no divided edge
// within half a period counts as outside.
double relock_time(const std::vector<sim::Cycle>& cycles, const std::vector<double>& div_edges, long event,
                   long end, int ratio, double reference_hz);

}  // namespace whelk::logic
