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

// Overlap from a table that holds only the bands around the counted seams. The
// known seams must run without a hole from one below 0.5 GHz (or band 0) to one
// above 1.0 GHz (or band 31), because the bands outside the table are taken to
// rise with the code. Only band_overlap_min, worst_band and fine_range_mhz_min
// are filled, and counted_seams gives the number of seams judged.
struct SeamOverlapResult {
  double band_overlap_min = 0.0;
  int worst_band = -1;
  double fine_range_mhz_min = 0.0;
  int counted_seams = 0;
};

SeamOverlapResult measure_seam_overlap(const FrequencyTable& table);

}  // namespace whelk::measure
