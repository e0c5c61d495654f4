#pragma once

#include <cstddef>
#include <string>

#include "measure/waveform.hpp"
#include "meta/samples.hpp"

namespace whelk::meta {

struct FrequencyReading {
  double freq_hz = 0.0;
  double steps_per_cycle = 0.0;
  std::size_t periods = 0;
};

// Mean frequency over the rising crossings of level, after dropping the
// first skip crossings, which still carry the start of the ring. At least
// min_periods whole periods must remain.
FrequencyReading ring_frequency(const measure::Waveform& wave, const std::string& column, double level,
                                std::size_t skip, std::size_t min_periods);

struct MeasureSettings {
  std::string wave_pattern;  // '%d' stands for the sample index
  std::string column = "v(out)";
  std::size_t skip = 1;
  std::size_t min_periods = 2;
  double min_steps_per_cycle = 50.0;
};

struct MeasureSummary {
  double freq_min_mhz = 0.0;
  double freq_max_mhz = 0.0;
  double steps_min = 0.0;
  int steps_worst_index = -1;
};

std::string wave_path(const std::string& pattern, int index);

// Reads one wave per sample of the plan (threshold vdd / 2 of that sample)
// and fills in freq_mhz and steps_per_cycle. Fails on the first sample that
// has too few periods or too few time steps a cycle.
SampleSet measure_samples(const SampleSet& plan, const MeasureSettings& settings, MeasureSummary& summary);

}  // namespace whelk::meta
