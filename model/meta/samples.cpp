#include "meta/samples.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <random>
#include <sstream>

#include "measure/waveform.hpp"

namespace whelk::meta {

const std::array<const char*, input_count> input_names = {"coarse", "fine", "vdd", "temp_c"};

namespace {

constexpr bool integer_input[input_count] = {true, true, false, false};

const char* const magic = "whelk_samples 1";

std::string where(const std::string& source, std::size_t line)
{
  return source + ":" + std::to_string(line) + ": ";
}

// Uniform in [0, 1) from the top 53 bits, so that a seed gives the same plan
// with every standard library
double uniform(std::mt19937_64& generator)
{
  return static_cast<double>(generator() >> 11) * 0x1.0p-53;
}

std::vector<std::size_t> permutation(std::size_t count, std::mt19937_64& generator)
{
  std::vector<std::size_t> order(count);
  for (std::size_t i = 0; i < count; ++i)
    order[i] = i;
  for (std::size_t i = count; i > 1; --i) {
    const std::size_t j = static_cast<std::size_t>(generator() % i);
    std::swap(order[i - 1], order[j]);
  }
  return order;
}

}  // namespace

double scale(double value, const Range& range)
{
  return (2.0 * value - (range.low + range.high)) / (range.high - range.low);
}

double unscale(double scaled, const Range& range)
{
  return 0.5 * (range.low + range.high) + 0.5 * scaled * (range.high - range.low);
}

double number_field(const std::string& text, const std::string& place)
{
  double value = 0.0;
  if (!measure::parse_number(text, value))
    throw Error(place + "field '" + text + "' is not a finite number");
  return value;
}

void read_range_line(const std::vector<std::string>& fields, const std::string& place, Ranges& ranges,
                     std::array<bool, input_count>& have_range)
{
  if (fields.size() != 4)
    throw Error(place + "expected 'range NAME LOW HIGH'");
  const auto found = std::find(input_names.begin(), input_names.end(), fields[1]);
  if (found == input_names.end())
    throw Error(place + "unknown input '" + fields[1] + "'");
  const std::size_t k = static_cast<std::size_t>(found - input_names.begin());
  if (have_range[k])
    throw Error(place + "range of " + fields[1] + " given twice");
  Range& range = ranges[k];
  range.low = number_field(fields[2], place);
  range.high = number_field(fields[3], place);
  if (!(range.high > range.low))
    throw Error(place + "range of " + fields[1] + " is empty");
  have_range[k] = true;
}

void require_ranges(const std::array<bool, input_count>& have_range, const std::string& source)
{
  for (std::size_t k = 0; k < input_count; ++k)
    if (!have_range[k])
      throw Error(source + ": no range for " + input_names[k]);
}

SampleSet read_samples(std::istream& in, const std::string& source)
{
  SampleSet samples;
  std::size_t line_number = 0;
  const std::string first = measure::first_line(in, source, line_number);
  if (first != magic)
    throw Error(where(source, line_number) + "not a sample file (expected '" + magic + "')");

  std::array<bool, input_count> have_range{};
  bool have_seed = false;
  bool have_columns = false;
  std::string line;
  while (std::getline(in, line)) {
    ++line_number;
    const std::string place = where(source, line_number);
    if (measure::blank_line(line) || line[0] == '#')
      continue;
    const std::vector<std::string> fields = measure::split_fields(line);

    if (fields[0] == "range") {
      if (have_columns)
        throw Error(place + "range after the column line");
      read_range_line(fields, place, samples.ranges, have_range);
      continue;
    }

    if (fields[0] == "seed") {
      if (fields.size() != 2)
        throw Error(place + "expected 'seed N'");
      const double value = number_field(fields[1], place);
      if (value < 0 || value != std::floor(value))
        throw Error(place + "seed must be a whole number");
      samples.seed = static_cast<std::uint64_t>(value);
      have_seed = true;
      continue;
    }

    if (fields[0] == "columns") {
      if (have_columns)
        throw Error(place + "second column line");
      const std::vector<std::string> plan = {"columns", "index", "coarse", "fine", "vdd", "temp_c"};
      std::vector<std::string> measured = plan;
      measured.push_back("freq_mhz");
      measured.push_back("steps_per_cycle");
      if (fields == measured)
        samples.measured = true;
      else if (fields != plan)
        throw Error(place + "columns must be 'index coarse fine vdd temp_c' and, once measured, "
                            "'freq_mhz steps_per_cycle'");
      have_columns = true;
      continue;
    }

    if (!have_columns)
      throw Error(place + "data before the column line");
    const std::size_t width = samples.measured ? 7 : 5;
    if (fields.size() != width)
      throw Error(place + "expected " + std::to_string(width) + " fields, found " +
                  std::to_string(fields.size()));
    SampleRow row;
    const double index = number_field(fields[0], place);
    if (index < 0 || index != std::floor(index))
      throw Error(place + "index must be a whole number");
    row.index = static_cast<int>(index);
    if (row.index != static_cast<int>(samples.rows.size()))
      throw Error(place + "index " + fields[0] + " out of sequence");
    for (std::size_t k = 0; k < input_count; ++k) {
      row.point[k] = number_field(fields[1 + k], place);
      if (integer_input[k] && row.point[k] != std::floor(row.point[k]))
        throw Error(place + input_names[k] + " must be an integer code");
    }
    if (samples.measured) {
      row.freq_mhz = number_field(fields[5], place);
      row.steps_per_cycle = number_field(fields[6], place);
      if (!(row.freq_mhz > 0.0))
        throw Error(place + "frequency must be positive");
    }
    samples.rows.push_back(row);
  }

  require_ranges(have_range, source);
  if (!have_seed)
    throw Error(source + ": no seed line");
  if (!have_columns || samples.rows.empty())
    throw Error(source + ": no samples");

  // A sample outside its range means the plan and the file disagree
  for (const SampleRow& row : samples.rows)
    for (std::size_t k = 0; k < input_count; ++k) {
      const Range& range = samples.ranges[k];
      if (row.point[k] < range.low || row.point[k] > range.high)
        throw Error(source + ": sample " + std::to_string(row.index) + " has " + input_names[k] +
                    " outside its range");
    }
  return samples;
}

SampleSet read_samples(const std::string& path)
{
  std::ifstream in = measure::open_input(path);
  return read_samples(in, path);
}

void write_samples(std::ostream& out, const SampleSet& samples)
{
  char buffer[160];
  out << magic << "\n";
  for (std::size_t k = 0; k < input_count; ++k) {
    std::snprintf(buffer, sizeof buffer, "range %s %.10g %.10g\n", input_names[k],
                  samples.ranges[k].low, samples.ranges[k].high);
    out << buffer;
  }
  out << "seed " << samples.seed << "\n";
  out << "columns index coarse fine vdd temp_c" << (samples.measured ? " freq_mhz steps_per_cycle" : "")
      << "\n";
  for (const SampleRow& row : samples.rows) {
    std::snprintf(buffer, sizeof buffer, "%d %.0f %.0f %.6f %.4f", row.index, row.point[0],
                  row.point[1], row.point[2], row.point[3]);
    out << buffer;
    if (samples.measured) {
      std::snprintf(buffer, sizeof buffer, " %.6f %.1f", row.freq_mhz, row.steps_per_cycle);
      out << buffer;
    }
    out << "\n";
  }
}

SampleSet latin_hypercube(std::size_t count, const Ranges& ranges, std::uint64_t seed)
{
  if (count < 2)
    throw Error("a Latin hypercube needs at least 2 samples");
  for (std::size_t k = 0; k < input_count; ++k) {
    const Range& range = ranges[k];
    if (!(range.high > range.low))
      throw Error(std::string("range of ") + input_names[k] + " is empty");
    if (integer_input[k] && (range.low != std::floor(range.low) || range.high != std::floor(range.high)))
      throw Error(std::string("range of ") + input_names[k] + " must be integer codes");
  }

  SampleSet samples;
  samples.ranges = ranges;
  samples.seed = seed;
  samples.rows.resize(count);
  for (std::size_t i = 0; i < count; ++i)
    samples.rows[i].index = static_cast<int>(i);

  std::mt19937_64 generator(seed);
  for (std::size_t k = 0; k < input_count; ++k) {
    const std::vector<std::size_t> stratum = permutation(count, generator);
    const double low = ranges[k].low;
    const double span = ranges[k].high - low + (integer_input[k] ? 1.0 : 0.0);
    for (std::size_t i = 0; i < count; ++i) {
      const double u = (static_cast<double>(stratum[i]) + uniform(generator)) / static_cast<double>(count);
      double value = low + u * span;
      if (integer_input[k])
        value = std::min(std::floor(value), ranges[k].high);
      samples.rows[i].point[k] = value;
    }
  }
  return samples;
}

}  // namespace whelk::meta
