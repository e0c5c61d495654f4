#pragma once

#include <array>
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

}  // namespace whelk::measure
