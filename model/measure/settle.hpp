#pragma once

#include <vector>

namespace whelk::measure {

// Mean frequency over `periods` consecutive periods, dated at the span's last edge
struct FrequencyPoint {
  double start = 0.0;
  double time = 0.0;
  double frequency = 0.0;
};

std::vector<FrequencyPoint> period_frequencies(const std::vector<double>& edges, int periods);

constexpr int settle_before_min = 4;
constexpr int settle_final_min = 8;

struct SettleResult {
  int periods_before = 0;
  int periods_after = 0;
  double initial_hz = 0.0;
  double final_hz = 0.0;
  double settle_ns = 0.0;
};

// Settling of the frequency after a step at step_at. The initial value is the mean of
// the spans that end by the step, the final value the mean of the last quarter of the
// spans that start after it. Settling runs from the step to the end of the last span
// whose frequency is further than band_share of the step from the final value.
SettleResult measure_frequency_settling(const std::vector<FrequencyPoint>& points, double step_at,
                                        double band_share);

// Settling of an oscillator that starts at start_at. There is no initial value, so the
// band is band_share of the final value, and only spans that start after start_at count.
SettleResult measure_start_settling(const std::vector<FrequencyPoint>& points, double start_at,
                                    double band_share);

}  // namespace whelk::measure
