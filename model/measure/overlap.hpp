#pragma once

#include <istream>
#include <map>
#include <string>
#include <utility>

namespace whelk::measure {

constexpr int coarse_codes = 32;
constexpr int fine_top = 255;

// Measured DCO frequency in Hz by (coarse, fine) code
using FrequencyTable = std::map<std::pair<int, int>, double>;

FrequencyTable parse_frequency_table(std::istream& in, const std::string& source);
FrequencyTable read_frequency_table(const std::string& path);

struct OverlapResult {
  double f_min_mhz = 0.0;
  double f_max_mhz = 0.0;
  double band_overlap_min = 0.0;
  int worst_band = -1;
  double coarse_step_mhz_max = 0.0;
  double fine_range_mhz_min = 0.0;
};

// Band seams counted for the overlap lie in this output range
constexpr double seam_low_hz = 500e6;
constexpr double seam_high_hz = 1000e6;

OverlapResult measure_overlap(const FrequencyTable& table);

}  // namespace whelk::measure
