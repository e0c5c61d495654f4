#include "measure/settle.hpp"

#include <cmath>
#include <string>

#include "measure/error.hpp"

namespace whelk::measure {

std::vector<FrequencyPoint> period_frequencies(const std::vector<double>& edges, int periods)
{
  if (periods < 1)
    throw Error("a frequency span needs at least one period");
  std::vector<FrequencyPoint> points;
  for (std::size_t i = 0; i + periods < edges.size(); ++i) {
    const double span = edges[i + periods] - edges[i];
    if (!(span > 0.0))
      throw Error("edges do not rise in time");
    points.push_back({edges[i], edges[i + periods], periods / span});
  }
  return points;
}

namespace {

double mean_frequency(const std::vector<FrequencyPoint>& points, std::size_t from, std::size_t to)
{
  double sum = 0.0;
  for (std::size_t i = from; i < to; ++i)
    sum += points[i].frequency;
  return sum / static_cast<double>(to - from);
}

// Checks the last quarter, from `tail` on, and sets the time from `from` to the end
// of the last span from `first` on that lies further than `band` from the final value
void judge_tail(const std::vector<FrequencyPoint>& points, std::size_t first, std::size_t tail, double from,
                double band, double step, SettleResult& result)
{
  // A record that ends while the frequency still moves has no final value. The
  // halves of the last quarter may differ by a quarter of the band, which holds
  // the error of the final value well inside the band for a first-order tail.
  const std::size_t middle = tail + (points.size() - tail) / 2;
  const double drift = mean_frequency(points, middle, points.size()) - mean_frequency(points, tail, middle);
  if (std::fabs(drift) > 0.25 * band)
    throw Error("the frequency still moves by " + std::to_string(std::fabs(drift / step) * 100.0) +
                "% of the step in the last quarter of the record");

  // Last span outside the band
  std::size_t last_out = points.size();
  for (std::size_t i = first; i < points.size(); ++i)
    if (std::fabs(points[i].frequency - result.final_hz) > band)
      last_out = i;
  if (last_out != points.size() && last_out >= tail)
    throw Error("the frequency leaves the band in the last quarter of the record");
  result.settle_ns = last_out == points.size() ? 0.0 : (points[last_out].time - from) * 1e9;
}

}  // namespace

SettleResult measure_frequency_settling(const std::vector<FrequencyPoint>& points, double step_at,
                                        double band_share)
{
  if (!(band_share > 0.0 && band_share < 1.0))
    throw Error("the settling band must be a share between 0 and 1 of the step");

  // Spans before, across and after the step
  std::size_t before = 0;
  while (before < points.size() && points[before].time <= step_at)
    ++before;
  std::size_t after = before;
  while (after < points.size() && points[after].start < step_at)
    ++after;
  const std::size_t settled = points.size() - after;
  if (before < static_cast<std::size_t>(settle_before_min))
    throw Error("only " + std::to_string(before) + " frequency spans end before the step, " +
                std::to_string(settle_before_min) + " are needed");
  if (settled < 4 * static_cast<std::size_t>(settle_final_min))
    throw Error("only " + std::to_string(settled) + " frequency spans start after the step, " +
                std::to_string(4 * settle_final_min) + " are needed");

  SettleResult result;
  result.periods_before = static_cast<int>(before);
  result.periods_after = static_cast<int>(settled);
  result.initial_hz = mean_frequency(points, 0, before);
  const std::size_t tail = points.size() - settled / 4;
  result.final_hz = mean_frequency(points, tail, points.size());
  const double step = result.final_hz - result.initial_hz;
  const double band = band_share * std::fabs(step);
  if (!(band > 0.0))
    throw Error("the frequency does not step");

  judge_tail(points, before, tail, step_at, band, step, result);
  return result;
}

SettleResult measure_start_settling(const std::vector<FrequencyPoint>& points, double start_at, double band_share)
{
  if (!(band_share > 0.0 && band_share < 1.0))
    throw Error("the settling band must be a share between 0 and 1 of the final frequency");

  std::size_t first = 0;
  while (first < points.size() && points[first].start < start_at)
    ++first;
  const std::size_t settled = points.size() - first;
  if (settled < 4 * static_cast<std::size_t>(settle_final_min))
    throw Error("only " + std::to_string(settled) + " frequency spans start after the start, " +
                std::to_string(4 * settle_final_min) + " are needed");

  SettleResult result;
  result.periods_after = static_cast<int>(settled);
  const std::size_t tail = points.size() - settled / 4;
  result.final_hz = mean_frequency(points, tail, points.size());
  judge_tail(points, first, tail, start_at, band_share * result.final_hz, result.final_hz, result);
  return result;
}

}  // namespace whelk::measure
