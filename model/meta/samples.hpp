#pragma once

#include <array>
#include <cstddef>
#include <cstdint>
#include <istream>
#include <ostream>
#include <string>
#include <vector>

#include "measure/error.hpp"

namespace whelk::meta {

using Error = whelk::measure::Error;

// Inputs in a fixed order: coarse code, fine code, supply (V), temperature (C)
constexpr std::size_t input_count = 4;
using Point = std::array<double, input_count>;

extern const std::array<const char*, input_count> input_names;

struct Range {
  double low = 0.0;
  double high = 0.0;
};
using Ranges = std::array<Range, input_count>;

// Map between an input and [-1, 1] over its range
double scale(double value, const Range& range);
double unscale(double scaled, const Range& range);

struct SampleRow {
  int index = 0;
  Point point{};
  double freq_mhz = 0.0;
  double steps_per_cycle = 0.0;
};

// A sample plan (no frequency yet) or the measured samples
struct SampleSet {
  Ranges ranges{};
  std::uint64_t seed = 0;
  bool measured = false;
  std::vector<SampleRow> rows;
};

// Readers of sample and fit files. place is 'file:line: ' for messages. A
// range line is 'range NAME LOW HIGH', exactly one for each input.
double number_field(const std::string& text, const std::string& place);
void read_range_line(const std::vector<std::string>& fields, const std::string& place, Ranges& ranges,
                     std::array<bool, input_count>& have_range);
void require_ranges(const std::array<bool, input_count>& have_range, const std::string& source);

SampleSet read_samples(std::istream& in, const std::string& source);
SampleSet read_samples(const std::string& path);
void write_samples(std::ostream& out, const SampleSet& samples);

// Latin hypercube over the ranges, one sample in each of count equal strata
// of every input. Coarse and fine are integer codes: their strata span
// [low, high + 1) and each value is rounded down.
SampleSet latin_hypercube(std::size_t count, const Ranges& ranges, std::uint64_t seed);

}  // namespace whelk::meta
