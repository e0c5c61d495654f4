#include "measure/phase.hpp"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <string>

#include "measure/error.hpp"

namespace whelk::measure {

namespace {

double median_period(const std::vector<double>& edges)
{
  std::vector<double> periods;
  for (std::size_t i = 1; i < edges.size(); ++i)
    periods.push_back(edges[i] - edges[i - 1]);
  std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
  return periods[periods.size() / 2];
}

}  // namespace

std::vector<PhasePoint> phase_errors(const std::vector<double>& ref_edges,
                                     const std::vector<double>& div_edges, double step_at,
                                     double record_end)
{
  if (ref_edges.size() < 2)
    throw Error("fewer than 2 reference edges");
  if (div_edges.empty())
    throw Error("no divided-clock edge");
  const double half_period = median_period(ref_edges) / 2.0;

  std::vector<PhasePoint> points;
  for (double t_ref : ref_edges) {
    // Nearest divided edge
    const auto after = std::lower_bound(div_edges.begin(), div_edges.end(), t_ref);
    double nearest = 0.0;
    if (after == div_edges.end())
      nearest = div_edges.back();
    else if (after == div_edges.begin())
      nearest = *after;
    else
      nearest = (*after - t_ref < t_ref - *std::prev(after)) ? *after : *std::prev(after);

    if (std::fabs(nearest - t_ref) <= half_period) {
      points.push_back({t_ref, nearest - t_ref});
      continue;
    }

    // A lost divided edge during the response means the loop broke, so no figure is given
    if (t_ref >= step_at && t_ref + half_period <= record_end)
      throw Error("no divided-clock edge within half a reference period of the reference edge at " +
                  time_text(t_ref));
  }
  return points;
}

PhaseStepResult measure_phase_step(const std::vector<PhasePoint>& points, double step_at,
                                   double band_ps)
{
  std::vector<double> time;
  std::vector<double> error;
  for (const PhasePoint& point : points) {
    if (point.time >= step_at) {
      time.push_back(point.time);
      error.push_back(point.error * 1e12);
    }
  }
  const std::size_t cycles = error.size();
  const std::size_t tail = cycles / 4;
  if (tail < static_cast<std::size_t>(final_cycles_min))
    throw Error("only " + std::to_string(cycles) + " reference cycles after the step, need " +
                std::to_string(4 * final_cycles_min) + " so that the last quarter holds " +
                std::to_string(final_cycles_min));

  PhaseStepResult result;
  result.cycles = static_cast<int>(cycles);
  result.initial_error_ps = error.front();

  // Final value
  double sum = 0.0;
  for (std::size_t i = cycles - tail; i < cycles; ++i)
    sum += error[i];
  const double final_error = sum / static_cast<double>(tail);
  result.final_error_ps = final_error;

  const double step = result.initial_error_ps - final_error;
  if (std::fabs(step) <= band_ps)
    throw Error("initial error lies within the settling band of the final value, so no step is seen "
                "after " + time_text(step_at));

  // Settling time
  std::size_t settled_from = 0;
  for (std::size_t i = 0; i < cycles; ++i)
    if (std::fabs(error[i] - final_error) > band_ps)
      settled_from = i + 1;
  if (settled_from >= cycles)
    throw Error("phase error is still outside the settling band at the end of the record");
  result.settling_ns = (time[settled_from] - step_at) * 1e9;

  // Overshoot past the final value
  const double direction = step > 0.0 ? 1.0 : -1.0;
  double excursion = 0.0;
  for (double value : error)
    excursion = std::max(excursion, -direction * (value - final_error));
  result.overshoot_pct = 100.0 * excursion / std::fabs(step);
  return result;
}

WanderResult measure_wander(const std::vector<PhasePoint>& points, int cycles)
{
  if (cycles < 2)
    throw Error("the wander needs at least 2 cycles");
  const std::size_t count = static_cast<std::size_t>(cycles);
  if (points.size() < count)
    throw Error("only " + std::to_string(points.size()) + " phase points, need the last " +
                std::to_string(cycles));

  WanderResult result;
  result.cycles = cycles;
  double sum = 0.0;
  double low = points[points.size() - count].error;
  double high = low;
  for (std::size_t i = points.size() - count; i < points.size(); ++i) {
    sum += points[i].error;
    low = std::min(low, points[i].error);
    high = std::max(high, points[i].error);
  }
  const double mean = sum / static_cast<double>(count);
  double square = 0.0;
  for (std::size_t i = points.size() - count; i < points.size(); ++i)
    square += (points[i].error - mean) * (points[i].error - mean);
  result.mean_ps = mean * 1e12;
  result.rms_ps = std::sqrt(square / static_cast<double>(count)) * 1e12;
  result.peak_to_peak_ps = (high - low) * 1e12;
  return result;
}

}  // namespace whelk::measure
