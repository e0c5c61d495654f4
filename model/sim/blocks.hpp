// Block models of the loop: DCO, TDC, divider and noise
#pragma once

#include <array>
#include <cstdint>
#include <random>
#include <utility>
#include <vector>

#include "sim/params.hpp"

namespace whelk::sim {

constexpr int coarse_codes = 32;
constexpr int fine_top = 255;
constexpr int tdc_stages = 16;

class Dco {
public:
  virtual ~Dco() = default;
  // fine is a double so that runs with the fine-DAC quantization switched off
  // can pass the filter's unrounded code
  virtual double frequency_hz(int coarse, double fine, double vdd, double temp_c) const = 0;
};

// The dco bench's points of every band. With dco_fine_points K the points sit
// at the codes dco_fine_code_00.. of every band (dco_band_mhz_CC_KK), and the
// frequency follows a monotone cubic through them (dco_fine_cubic 1), so the
// fine gain is continuous along the bow, or straight lines (0), as the loop
// bench's stand-in does. Without it each band has its points at fine 0 and
// 255 (dco_fine0_mhz_CC, dco_fine255_mhz_CC) and, with dco_fine_knee_code, a
// third point there (dco_knee_mhz_CC), joined by straight lines. First-order
// supply and temperature terms act around the table's own conditions, with
// the drift of every band (dco_tempco_per_k_CC) where the file gives it.
class TableDco : public Dco {
public:
  explicit TableDco(const Parameters& parameters);
  double frequency_hz(int coarse, double fine, double vdd, double temp_c) const override;

  double band_low_hz(int coarse) const { return points_hz_.at(coarse).front(); }
  double band_high_hz(int coarse) const { return points_hz_.at(coarse).back(); }

private:
  double at_table(int coarse, double fine) const;

  std::vector<double> codes_;
  std::array<std::vector<double>, coarse_codes> points_hz_{};
  std::array<std::vector<double>, coarse_codes> slopes_{};
  bool cubic_ = false;
  double table_vdd_ = 0.0;
  double table_temp_ = 0.0;
  std::array<double, coarse_codes> tempco_{};
  double supply_coefficient_ = 0.0;
};

// The fitted metamodel as a DCO, for any class with
// double frequency_mhz(double coarse, double fine, double vdd, double temp_c) const
// (whelk::meta::Metamodel). Hand one to Blocks in place of the table.
template <class Model>
class MetamodelDco : public Dco {
public:
  explicit MetamodelDco(Model model) : model_(std::move(model)) {}
  double frequency_hz(int coarse, double fine, double vdd, double temp_c) const override
  {
    return 1e6 * model_.frequency_mhz(static_cast<double>(coarse), fine, vdd, temp_c);
  }

private:
  Model model_;
};

// Coarse path of the DCO behind its low-pass filter. After a band change the
// frequency approaches the new band to first order, with tau_fast while the
// bypass strobe is high and tau_slow while it is low. The lag is kept in Hz
// and added to the frequency of the present codes. It does not decay while the
// DCO is stopped, and a start clears it, since the filter is pulled to the
// rails while the DCO is off and DcoRestart takes over. A time constant of
// zero settles at once.
class CoarseSettling {
public:
  explicit CoarseSettling(const Parameters& parameters);
  CoarseSettling(double tau_fast_s, double tau_slow_s);

  // Decays the lag up to time_s under the strobe state held since the last call
  void advance(double time_s, bool running);
  void set_bypass(bool bypass) { bypass_ = bypass; }
  // The frequency is continuous across a band change, so the lag takes the jump
  void change(double from_hz, double to_hz) { lag_hz_ += from_hz - to_hz; }
  void discharge() { lag_hz_ = 0.0; }

  double lag_hz() const { return lag_hz_; }
  // lag at a later time if the strobe state holds until then
  double lag_hz_at(double time_s) const;
  double tau_s() const { return bypass_ ? tau_fast_s_ : tau_slow_s_; }

private:
  double tau_fast_s_ = 0.0;
  double tau_slow_s_ = 0.0;
  bool bypass_ = false;
  double lag_hz_ = 0.0;
  double time_s_ = 0.0;
};

// Start of the DCO from its enable: the frequency over that of its codes, at
// equal steps of time from the enable, as the dco bench's enable run gives it
// with the controller's wake strobe. Between points it is linear, and after
// the last it is 1. With no points the DCO starts at its codes at once.
class DcoRestart {
public:
  explicit DcoRestart(const Parameters& parameters);
  DcoRestart(double step_s, std::vector<double> ratios);

  double ratio(double since_start_s) const;

private:
  double step_s_ = 0.0;
  std::vector<double> ratios_;
};

struct Codes {
  int coarse = 0;
  int fine = 0;
  double gain_hz_per_code = 0.0;
};

// Band whose fine code for the target lies nearest mid-range, as benches/dco_codes.sh picks it
Codes codes_for(const Dco& dco, double target_hz, double vdd, double temp_c);

struct TdcWord {
  bool sign = false;
  int count = 0;

  std::uint16_t thermometer() const;
  int error_half_steps() const { return sign ? 2 * count + 1 : -(2 * count + 1); }
};

struct TdcPoint {
  double offset_s = 0.0;
  TdcWord word;
};

// Flash TDC on the time difference t_div - t_ref at its inputs, in one of two
// forms. The measured form looks the word up in the tdc deck's continuous
// table (tdc_table_points and its points), each side as measured. Past the
// table's ends k keeps rising by one a mean step from the outermost code edge
// of that side. The ideal form has one first code edge a side, the edges above
// it one mean step apart, and a sign threshold. k saturates at 16 in both.
class Tdc {
public:
  explicit Tdc(const Parameters& parameters);
  TdcWord convert(double difference_s) const;
  double dither_delay_s(int dither) const { return dither * dither_delay_s_; }
  double step_s() const { return step_s_; }
  bool measured() const { return !table_.empty(); }

private:
  TdcWord from_table(double difference_s) const;
  TdcWord beyond(const TdcPoint& end, double edge_s, double difference_s) const;

  double step_s_ = 0.0;
  double first_edge_late_s_ = 0.0;
  double first_edge_early_s_ = 0.0;
  double sign_offset_s_ = 0.0;
  double dither_delay_s_ = 0.0;
  std::vector<TdcPoint> table_;
  double outer_edge_early_s_ = 0.0;
  double outer_edge_late_s_ = 0.0;
};

struct DividerModel {
  double delay_s = 0.0;
  int high_cycles = 0;

  explicit DividerModel(const Parameters& parameters);
};

struct NoiseSwitches {
  bool dco_white = true;
  bool dco_flicker = true;
  bool tdc = true;
};

// Fractional frequency noise of the DCO, one value a DCO period. The white
// part gives the measured period jitter at 1 GHz. The flicker part is a sum of
// first-order processes, one every half decade from 1 kHz to 100 MHz, whose
// spectrum meets the white level at the flicker corner. A slow process is
// updated only every few periods, as long as it moves by a small part of
// its own correlation time in between.
class DcoNoise {
public:
  DcoNoise(const Parameters& parameters, const NoiseSwitches& switches, std::uint64_t seed);
  double next(double period_s);

private:
  // one stream a source, so switching one off leaves the others' sequences alone
  std::mt19937_64 white_random_;
  std::mt19937_64 flicker_random_;
  std::normal_distribution<double> white_gauss_{0.0, 1.0};
  std::normal_distribution<double> flicker_gauss_{0.0, 1.0};
  bool white_ = true;
  bool flicker_ = true;
  double white_level_ = 0.0;  // one-sided PSD of y, 1/Hz
  std::vector<double> corner_hz_;
  std::vector<double> state_;
  std::vector<double> decay_;
  std::vector<double> drive_;
  std::vector<std::uint64_t> interval_;
  std::uint64_t calls_ = 0;
  double flicker_sigma_ = 0.0;
  double cached_period_ = 0.0;
};

class TdcNoise {
public:
  TdcNoise(const Parameters& parameters, bool on, std::uint64_t seed);
  double next() { return sigma_s_ > 0.0 ? sigma_s_ * gauss_(random_) : 0.0; }

private:
  std::mt19937_64 random_;
  std::normal_distribution<double> gauss_{0.0, 1.0};
  double sigma_s_ = 0.0;
};

}  // namespace whelk::sim
