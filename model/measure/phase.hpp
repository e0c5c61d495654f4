#pragma once

#include <vector>

namespace whelk::measure {

// Phase error t_div - t_ref at one reference edge, both in seconds
struct PhasePoint {
  double time = 0.0;
  double error = 0.0;
};

// Pairs each reference edge with the nearest divided edge within half a reference period.
// Reference edges before step_at, or too close to record_end to see their divided edge, may go unpaired.
std::vector<PhasePoint> phase_errors(const std::vector<double>& ref_edges,
                                     const std::vector<double>& div_edges, double step_at,
                                     double record_end);

constexpr int final_cycles_min = 16;

struct PhaseStepResult {
  int cycles = 0;
  double initial_error_ps = 0.0;
  double final_error_ps = 0.0;
  double settling_ns = 0.0;
  double overshoot_pct = 0.0;
};

PhaseStepResult measure_phase_step(const std::vector<PhasePoint>& points, double step_at,
                                   double band_ps);

struct WanderResult {
  int cycles = 0;
  double mean_ps = 0.0;
  double rms_ps = 0.0;  // about the mean
  double peak_to_peak_ps = 0.0;
};

// Spread of the phase error over the last `cycles` points of a record
WanderResult measure_wander(const std::vector<PhasePoint>& points, int cycles);

}  // namespace whelk::measure
