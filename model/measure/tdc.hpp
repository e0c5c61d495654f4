#pragma once

#include <array>
#include <istream>
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace whelk::measure {

constexpr int tdc_stages = 16;
constexpr int lock_window = 64;
constexpr int lock_k_max = 2;

// One TDC word as the controller reads it at a falling edge of ref
struct TdcWord {
  double time = 0.0;
  bool sign = false;
  std::array<bool, tdc_stages> q{};
  bool lock = false;

  int count() const;
  int error_half_steps() const;
  bool has_bubble() const;
};

struct TdcColumns {
  std::string ref = "v(ref)";
  std::string sign = "v(sign)";
  std::string lock = "v(lock)";
  std::string q_pattern = "v(q%d)";

  std::string q(int index) const;
};

std::vector<TdcWord> sample_tdc_words(const Waveform& wave, const TdcColumns& columns, double vdd,
                                      double from);

struct TdcResult {
  int cycles = 0;
  int bubbles = 0;
  bool locked = false;
  int k_max_last64 = 0;
  double e_mean_last64 = 0.0;
};

TdcResult summarize_tdc(const std::vector<TdcWord>& words);

// Continuous-cycle table of the tdc deck: a '#' comment line, then
// 'offset_ps count sign' lines with the offset (div minus ref at the TDC pins)
// increasing
struct TdcTablePoint {
  double offset_ps = 0.0;
  int count = 0;
  bool sign = false;
};

std::vector<TdcTablePoint> parse_tdc_table(std::istream& in, const std::string& source);
std::vector<TdcTablePoint> read_tdc_table(const std::string& path);

// The table must reach span_ps on both sides, and where the count changes
// between two neighbours they may lie at most edge_gap_ps apart. A change of
// the sign alone may span sign_gap_ps, since the deck brackets the flip with
// the cycles it measures rather than placing it from tap timing.
void check_tdc_table_coverage(const std::vector<TdcTablePoint>& table, double span_ps, double edge_gap_ps,
                              double sign_gap_ps);

// Code edges of the table: the widest run of k = 0 points is the window, its
// edges lie half way to the next point on each side, and the sign flip is the
// change of sign nearest the window's centre.
struct TdcTableEdges {
  double edge_plus_ps = 0.0;
  double edge_minus_ps = 0.0;
  double sign_flip_ps = 0.0;
  int sign_changes = 0;
};

TdcTableEdges tdc_table_edges(const std::vector<TdcTablePoint>& table);

// One settling-run word next to the phase error of its compared edge. The
// offset is the error less the dither delay that was in force at that edge.
struct TdcWordPoint {
  double time = 0.0;
  double error_ps = 0.0;
  double offset_ps = 0.0;
  int count = 0;
  bool sign = false;
  int dither = 0;
};

// Controller trace line with the filter's error word (half steps) and dither
struct WordTraceLine {
  double time = 0.0;
  int error_half_steps = 0;
  int dither = 0;
};

// The trace line at a falling reference edge shows the register values from
// before that edge. The dither of the first line after a compared edge is
// therefore the one in force at it, and the error of the next line is its word.
std::vector<TdcWordPoint> pair_tdc_words(const std::vector<double>& edge_times, const std::vector<double>& errors_ps,
                                         const std::vector<WordTraceLine>& trace, double period,
                                         double dither_step_ps);

// Table of the words sorted by offset, one point an offset
std::vector<TdcTablePoint> table_from_words(const std::vector<TdcWordPoint>& words);

}  // namespace whelk::measure
