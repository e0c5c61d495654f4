// Time constants of the DCO's coarse path from two band steps, one with the bypass strobed
#pragma once

#include <string>
#include <vector>

#include "measure/settle.hpp"

namespace whelk::measure {

// 'time freq_hz' lines as whelk_measure settle --dump writes them, '#' lines skipped
std::vector<FrequencyPoint> read_frequency_dump(const std::string& path);

struct CoarseFit {
  double settled_hz = 0.0;  // mean of the strobed record's last quarter after the step
  double step_hz = 0.0;  // settled minus the mean before the step
  double end_share = 0.0;  // share of the step still to come in the strobe's last 20 ns
  double tau_fast_s = 0.0;
  double tau_slow_s = 0.0;
  double fast_rms_hz = 0.0;  // scatter of the settled spans
  int fast_points = 0;
  int slow_points = 0;
};

// The model moves the band to first order, with tau_fast while the strobe is
// high and tau_slow after it. The strobed record gives the settled frequency
// and tau_fast, chosen so that the share of the step left at the strobe's end
// is the record's, because that share is what the controller meets after the
// strobe; the cell's S-shaped approach inside the strobe is not followed. The
// record without the strobe gives tau_slow from the slope of ln |f - settled|
// over its spans after the step. Both records must step at step_at.
CoarseFit fit_coarse_settling(const std::vector<FrequencyPoint>& strobed, const std::vector<FrequencyPoint>& open,
                              double step_at, double strobe_s);

struct StartTable {
  double final_hz = 0.0;  // mean of the last quarter of the spans after the start
  std::vector<double> ratios;  // frequency over final_hz at k * step_s after the start
};

// The start of a DCO from its enable at start_at, as a table for the loop
// model. Each span after the start is dated at its middle and the frequency is
// linear between them. Before the first middle the first span holds, and the
// table ends at the last middle. At least 32 spans must follow the start.
StartTable start_table(const std::vector<FrequencyPoint>& points, double start_at, double step_s);

}  // namespace whelk::measure
