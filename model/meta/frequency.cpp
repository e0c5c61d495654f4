#include "meta/frequency.hpp"

#include <algorithm>
#include <cstdio>

#include "measure/edges.hpp"

namespace whelk::meta {

FrequencyReading ring_frequency(const measure::Waveform& wave, const std::string& column, double level,
                                std::size_t skip, std::size_t min_periods)
{
  const std::vector<double>& time = wave.time();
  const std::vector<double>& value = wave.column(column);
  const std::vector<double> edges = measure::crossings(time, value, level, measure::Edge::rising, time.front());
  if (edges.size() < skip + min_periods + 1)
    throw Error(wave.source + ": " + std::to_string(edges.size()) + " rising edges, " +
                std::to_string(skip + min_periods + 1) + " needed");

  FrequencyReading reading;
  const double first = edges[skip];
  const double last = edges.back();
  reading.periods = edges.size() - 1 - skip;
  reading.freq_hz = static_cast<double>(reading.periods) / (last - first);

  std::size_t steps = 0;
  for (double t : time)
    if (t > first && t <= last)
      ++steps;
  reading.steps_per_cycle = static_cast<double>(steps) / static_cast<double>(reading.periods);
  return reading;
}

std::string wave_path(const std::string& pattern, int index)
{
  const std::size_t at = pattern.find("%d");
  if (at == std::string::npos || pattern.find("%d", at + 2) != std::string::npos)
    throw Error("wave pattern '" + pattern + "' must hold '%d' exactly once");
  return pattern.substr(0, at) + std::to_string(index) + pattern.substr(at + 2);
}

SampleSet measure_samples(const SampleSet& plan, const MeasureSettings& settings, MeasureSummary& summary)
{
  if (plan.rows.empty())
    throw Error("the plan holds no samples");
  SampleSet samples = plan;
  samples.measured = true;
  summary = MeasureSummary();

  for (SampleRow& row : samples.rows) {
    const measure::Waveform wave = measure::read_waveform(wave_path(settings.wave_pattern, row.index));
    const double vdd = row.point[2];
    const FrequencyReading reading = ring_frequency(wave, settings.column, 0.5 * vdd, settings.skip,
                                                    settings.min_periods);
    if (reading.steps_per_cycle < settings.min_steps_per_cycle) {
      char text[160];
      std::snprintf(text, sizeof text, ": %.1f time steps a cycle at %.2f MHz, %.0f needed", reading.steps_per_cycle,
                    reading.freq_hz * 1e-6, settings.min_steps_per_cycle);
      throw Error(wave.source + text);
    }
    row.freq_mhz = reading.freq_hz * 1e-6;
    row.steps_per_cycle = reading.steps_per_cycle;

    if (summary.steps_worst_index < 0) {
      summary.freq_min_mhz = summary.freq_max_mhz = row.freq_mhz;
      summary.steps_min = row.steps_per_cycle;
      summary.steps_worst_index = row.index;
    }
    summary.freq_min_mhz = std::min(summary.freq_min_mhz, row.freq_mhz);
    summary.freq_max_mhz = std::max(summary.freq_max_mhz, row.freq_mhz);
    if (row.steps_per_cycle < summary.steps_min) {
      summary.steps_min = row.steps_per_cycle;
      summary.steps_worst_index = row.index;
    }
  }
  return samples;
}

}  // namespace whelk::meta
