#include "measure/overlap.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <vector>

#include "measure/error.hpp"
#include "measure/waveform.hpp"

namespace whelk::measure {

namespace {

bool parse_code(const std::string& text, int low, int high, int& code)
{
  double value = 0.0;
  if (!parse_number(text, value) || value != std::floor(value) || value < low || value > high)
    return false;
  code = static_cast<int>(value);
  return true;
}

}  // namespace

FrequencyTable parse_frequency_table(std::istream& in, const std::string& source)
{
  FrequencyTable table;
  std::string line;
  std::size_t line_number = 0;
  while (std::getline(in, line)) {
    ++line_number;
    const std::string where = source + ": line " + std::to_string(line_number) + ": ";
    const std::size_t hash = line.find('#');
    if (hash != std::string::npos)
      line.erase(hash);

    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
      fields.push_back(field);
    if (fields.empty())
      continue;
    if (fields.size() != 3)
      throw Error(where + "expected 'coarse fine freq_hz', found " + std::to_string(fields.size()) +
                  " fields");

    int coarse = 0;
    int fine = 0;
    double frequency = 0.0;
    if (!parse_code(fields[0], 0, coarse_codes - 1, coarse))
      throw Error(where + "coarse code '" + fields[0] + "' is not an integer in 0.." +
                  std::to_string(coarse_codes - 1));
    if (!parse_code(fields[1], 0, fine_top, fine))
      throw Error(where + "fine code '" + fields[1] + "' is not an integer in 0.." +
                  std::to_string(fine_top));
    if (!parse_number(fields[2], frequency) || frequency <= 0.0)
      throw Error(where + "frequency '" + fields[2] + "' is not a positive number");
    if (!table.emplace(std::make_pair(coarse, fine), frequency).second)
      throw Error(where + "code (" + fields[0] + ", " + fields[1] + ") appears twice");
  }
  return table;
}

FrequencyTable read_frequency_table(const std::string& path)
{
  std::ifstream in = open_input(path);
  return parse_frequency_table(in, path);
}

OverlapResult measure_overlap(const FrequencyTable& table)
{
  // Band edges
  std::vector<double> bottom(coarse_codes);
  std::vector<double> top(coarse_codes);
  for (int coarse = 0; coarse < coarse_codes; ++coarse) {
    const auto low = table.find({coarse, 0});
    const auto high = table.find({coarse, fine_top});
    if (low == table.end() || high == table.end())
      throw Error("table lacks coarse " + std::to_string(coarse) + " at fine 0 or " +
                  std::to_string(fine_top));
    bottom[coarse] = low->second;
    top[coarse] = high->second;
    if (top[coarse] - bottom[coarse] <= 0.0)
      throw Error("band " + std::to_string(coarse) +
                  " has no fine range (frequency at fine 255 not above fine 0)");
  }

  OverlapResult result;
  result.f_min_mhz = bottom.front() / 1e6;
  result.f_max_mhz = top.back() / 1e6;

  // Adjacent pairs
  double least_overlap = std::numeric_limits<double>::infinity();
  double least_range = std::numeric_limits<double>::infinity();
  double largest_step = -std::numeric_limits<double>::infinity();
  for (int coarse = 0; coarse + 1 < coarse_codes; ++coarse) {
    const double fine_range = top[coarse] - bottom[coarse];
    const double next_bottom = bottom[coarse + 1];
    largest_step = std::max(largest_step, next_bottom - bottom[coarse]);

    const bool counted = std::min(top[coarse], next_bottom) < seam_high_hz &&
                         std::max(top[coarse], next_bottom) > seam_low_hz;
    if (!counted)
      continue;
    const double overlap = (top[coarse] - next_bottom) / fine_range;
    if (overlap < least_overlap) {
      least_overlap = overlap;
      result.worst_band = coarse;
    }
    least_range = std::min(least_range, fine_range);
  }
  if (result.worst_band < 0)
    throw Error("no band seam lies between 0.5 and 1.0 GHz");

  result.band_overlap_min = least_overlap;
  result.coarse_step_mhz_max = largest_step / 1e6;
  result.fine_range_mhz_min = least_range / 1e6;
  return result;
}

SeamOverlapResult measure_seam_overlap(const FrequencyTable& table)
{
  auto known = [&](int coarse, int fine) { return table.count({coarse, fine}) != 0; };
  auto at = [&](int coarse, int fine) { return table.at({coarse, fine}); };

  for (int coarse = 0; coarse < coarse_codes; ++coarse)
    if (known(coarse, 0) && known(coarse, fine_top) && at(coarse, fine_top) - at(coarse, 0) <= 0.0)
      throw Error("band " + std::to_string(coarse) +
                  " has no fine range (frequency at fine 255 not above fine 0)");

  // Known seams, one unbroken run
  int first = -1;
  int last = -1;
  for (int coarse = 0; coarse + 1 < coarse_codes; ++coarse) {
    if (!known(coarse, fine_top) || !known(coarse + 1, 0))
      continue;
    if (last >= 0 && coarse != last + 1)
      throw Error("seams " + std::to_string(last) + " and " + std::to_string(coarse) +
                  " are known but not the ones between");
    if (first < 0)
      first = coarse;
    last = coarse;
  }
  if (first < 0)
    throw Error("table holds no seam (the top of one band and the bottom of the next)");

  // The run must start below the counted range and end above it
  if (first > 0 && std::max(at(first, fine_top), at(first + 1, 0)) > seam_low_hz)
    throw Error("the lowest known seam (band " + std::to_string(first) +
                ") is not below 0.5 GHz, so the table may miss counted seams under it");
  if (last + 2 < coarse_codes && std::min(at(last, fine_top), at(last + 1, 0)) < seam_high_hz)
    throw Error("the highest known seam (band " + std::to_string(last) +
                ") is not above 1.0 GHz, so the table may miss counted seams over it");

  SeamOverlapResult result;
  double least_overlap = std::numeric_limits<double>::infinity();
  double least_range = std::numeric_limits<double>::infinity();
  for (int coarse = first; coarse <= last; ++coarse) {
    const double top = at(coarse, fine_top);
    const double next_bottom = at(coarse + 1, 0);
    if (std::min(top, next_bottom) >= seam_high_hz || std::max(top, next_bottom) <= seam_low_hz)
      continue;
    if (!known(coarse, 0))
      throw Error("table lacks coarse " + std::to_string(coarse) + " at fine 0, the bottom of a counted band");
    const double fine_range = top - at(coarse, 0);
    const double overlap = (top - next_bottom) / fine_range;
    if (overlap < least_overlap) {
      least_overlap = overlap;
      result.worst_band = coarse;
    }
    least_range = std::min(least_range, fine_range);
    ++result.counted_seams;
  }
  if (result.worst_band < 0)
    throw Error("no band seam lies between 0.5 and 1.0 GHz");

  result.band_overlap_min = least_overlap;
  result.fine_range_mhz_min = least_range / 1e6;
  return result;
}

}  // namespace whelk::measure
