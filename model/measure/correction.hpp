#pragma once

#include <istream>
#include <string>
#include <vector>

#include "measure/phase.hpp"
#include "measure/tdc.hpp"

namespace whelk::measure {

// One controller trace line, taken once a reference cycle
struct TraceLine {
  double time = 0.0;
  int fine = 0;
};

// Phase dump as 'phase --dump' writes it, errors converted back to seconds
std::vector<PhasePoint> parse_phase_dump(std::istream& in, const std::string& source);
std::vector<PhasePoint> read_phase_dump(const std::string& path);

// Controller trace under a '# name ...' header naming at least time and fine
std::vector<TraceLine> parse_trace(std::istream& in, const std::string& source);
std::vector<TraceLine> read_trace(const std::string& path);

// The same trace with its error word (column e) and dither (column dth)
std::vector<WordTraceLine> parse_word_trace(std::istream& in, const std::string& source);
std::vector<WordTraceLine> read_word_trace(const std::string& path);

constexpr double default_ref_period = 10e-9;

struct CorrectionResult {
  double start_error_ps = 0.0;
  int fine_before = 0;
  int fine_after = 0;
  int correction_codes = 0;
  bool correction_right = false;
};

// First fine-code step after the first compared edge; a late divided clock must raise the code
CorrectionResult measure_correction(const std::vector<PhasePoint>& phase,
                                    const std::vector<TraceLine>& trace, double ref_period);

}  // namespace whelk::measure
