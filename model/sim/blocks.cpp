#include "sim/blocks.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

#include "measure/error.hpp"

namespace whelk::sim {

using measure::Error;

namespace {

constexpr double pi = 3.14159265358979323846;

std::string band_name(const char* kind, int coarse)
{
  char name[32];
  std::snprintf(name, sizeof name, "dco_%s_mhz_%02d", kind, coarse);
  return name;
}

}  // namespace

namespace {

// Fritsch-Carlson slopes of a monotone cubic through (x, y)
std::vector<double> monotone_slopes(const std::vector<double>& x, const std::vector<double>& y)
{
  const std::size_t n = x.size();
  std::vector<double> secant(n - 1), slope(n);
  for (std::size_t i = 0; i + 1 < n; ++i)
    secant[i] = (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
  // one-sided three-point ends, kept to the sign of their segment
  auto end = [](double h0, double h1, double d0, double d1) {
    const double s = ((2.0 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
    if (s * d0 <= 0.0)
      return 0.0;
    if (d0 * d1 < 0.0 && std::fabs(s) > std::fabs(3.0 * d0))
      return 3.0 * d0;
    return s;
  };
  if (n == 2) {
    slope[0] = slope[1] = secant[0];
    return slope;
  }
  slope[0] = end(x[1] - x[0], x[2] - x[1], secant[0], secant[1]);
  slope[n - 1] = end(x[n - 1] - x[n - 2], x[n - 2] - x[n - 3], secant[n - 2], secant[n - 3]);
  for (std::size_t i = 1; i + 1 < n; ++i) {
    if (secant[i - 1] * secant[i] <= 0.0) {
      slope[i] = 0.0;
      continue;
    }
    // weighted harmonic mean, which keeps every segment monotone
    const double h0 = x[i] - x[i - 1], h1 = x[i + 1] - x[i];
    const double w0 = 2.0 * h1 + h0, w1 = h1 + 2.0 * h0;
    slope[i] = (w0 + w1) / (w0 / secant[i - 1] + w1 / secant[i]);
  }
  return slope;
}

std::string point_name(int coarse, int point)
{
  char name[40];
  std::snprintf(name, sizeof name, "dco_band_mhz_%02d_%02d", coarse, point);
  return name;
}

}  // namespace

TableDco::TableDco(const Parameters& parameters)
{
  const std::string& source = parameters.source();
  if (parameters.has("dco_fine_points")) {
    if (parameters.has(band_name("fine0", 0)) || parameters.has("dco_fine_knee_code"))
      throw Error(source + ": a fine table and band lines of fine 0, 255 or a knee are both given");
    const int points = parameters.integer("dco_fine_points");
    if (points < 2 || points > 64)
      throw Error(source + ": dco_fine_points must be 2 to 64");
    for (int k = 0; k < points; ++k) {
      char name[40];
      std::snprintf(name, sizeof name, "dco_fine_code_%02d", k);
      const int code = parameters.integer(name);
      if (!codes_.empty() && code <= codes_.back())
        throw Error(source + ": fine table codes must increase");
      codes_.push_back(code);
    }
    if (codes_.front() != 0 || codes_.back() != fine_top)
      throw Error(source + ": the fine table must run from code 0 to 255");
    const int cubic = parameters.integer("dco_fine_cubic");
    if (cubic != 0 && cubic != 1)
      throw Error(source + ": dco_fine_cubic must be 0 or 1");
    cubic_ = cubic == 1;
    char extra[40];
    std::snprintf(extra, sizeof extra, "dco_fine_code_%02d", points);
    if (parameters.has(extra) || parameters.has(point_name(0, points)))
      throw Error(source + ": more fine table points than dco_fine_points");
    for (int c = 0; c < coarse_codes; ++c)
      for (int k = 0; k < points; ++k)
        points_hz_[c].push_back(1e6 * parameters.positive(point_name(c, k)));
  } else {
    int knee = 0;
    if (parameters.has("dco_fine_knee_code")) {
      knee = parameters.integer("dco_fine_knee_code");
      if (knee < 1 || knee >= fine_top)
        throw Error(source + ": dco_fine_knee_code must be 1 to 254");
    } else if (parameters.has(band_name("knee", 0))) {
      throw Error(source + ": knee frequencies without dco_fine_knee_code");
    }
    codes_ = knee > 0 ? std::vector<double>{0.0, static_cast<double>(knee), static_cast<double>(fine_top)}
                      : std::vector<double>{0.0, static_cast<double>(fine_top)};
    for (int c = 0; c < coarse_codes; ++c) {
      points_hz_[c].push_back(1e6 * parameters.positive(band_name("fine0", c)));
      if (knee > 0)
        points_hz_[c].push_back(1e6 * parameters.positive(band_name("knee", c)));
      points_hz_[c].push_back(1e6 * parameters.positive(band_name("fine255", c)));
    }
  }
  for (int c = 0; c < coarse_codes; ++c) {
    const std::vector<double>& band = points_hz_[c];
    for (std::size_t k = 0; k + 1 < band.size(); ++k)
      if (!(band[k + 1] > band[k]))
        throw Error(source + ": band " + std::to_string(c) + " does not rise with the fine code at code " +
                    std::to_string(static_cast<int>(codes_[k + 1])));
    slopes_[c] = cubic_ ? monotone_slopes(codes_, band) : std::vector<double>{};
  }

  table_vdd_ = parameters.positive("dco_table_vdd_v");
  table_temp_ = parameters.number("dco_table_temp_c");
  const double tempco = parameters.number("dco_tempco_per_k");
  const bool per_band = parameters.has("dco_tempco_per_k_00");
  for (int c = 0; c < coarse_codes; ++c) {
    char name[40];
    std::snprintf(name, sizeof name, "dco_tempco_per_k_%02d", c);
    tempco_[c] = per_band ? parameters.number(name) : tempco;
  }
  supply_coefficient_ = parameters.number("dco_supply_per_v");
}

double TableDco::at_table(int coarse, double fine) const
{
  const std::vector<double>& band = points_hz_[coarse];
  const std::size_t last = codes_.size() - 1;
  std::size_t k = 0;
  while (k + 1 < last && fine > codes_[k + 1])
    ++k;
  const double h = codes_[k + 1] - codes_[k];
  const double t = (fine - codes_[k]) / h;
  if (!cubic_ || t < 0.0 || t > 1.0)
    return band[k] + (band[k + 1] - band[k]) * t;
  const double t2 = t * t, t3 = t2 * t;
  return (2 * t3 - 3 * t2 + 1) * band[k] + (t3 - 2 * t2 + t) * h * slopes_[coarse][k] +
         (-2 * t3 + 3 * t2) * band[k + 1] + (t3 - t2) * h * slopes_[coarse][k + 1];
}

double TableDco::frequency_hz(int coarse, double fine, double vdd, double temp_c) const
{
  if (coarse < 0 || coarse >= coarse_codes)
    throw Error("coarse code " + std::to_string(coarse) + " out of range");
  return at_table(coarse, fine) * (1.0 + tempco_[coarse] * (temp_c - table_temp_)) *
         (1.0 + supply_coefficient_ * (vdd - table_vdd_));
}

CoarseSettling::CoarseSettling(const Parameters& parameters)
    : CoarseSettling(1e-9 * parameters.number("dco_coarse_tau_fast_ns"),
                     1e-9 * parameters.number("dco_coarse_tau_slow_ns"))
{
}

CoarseSettling::CoarseSettling(double tau_fast_s, double tau_slow_s) : tau_fast_s_(tau_fast_s), tau_slow_s_(tau_slow_s)
{
  if (!(tau_fast_s >= 0.0) || !(tau_slow_s >= 0.0))
    throw Error("coarse settling time constants can't be negative");
}

double CoarseSettling::lag_hz_at(double time_s) const
{
  const double tau = tau_s();
  if (lag_hz_ == 0.0 || time_s <= time_s_)
    return lag_hz_;
  return tau > 0.0 ? lag_hz_ * std::exp(-(time_s - time_s_) / tau) : 0.0;
}

void CoarseSettling::advance(double time_s, bool running)
{
  if (running)
    lag_hz_ = lag_hz_at(time_s);
  time_s_ = time_s;
}

DcoRestart::DcoRestart(const Parameters& parameters)
{
  const int points = parameters.integer("dco_restart_points");
  if (points < 0 || points > 10000)
    throw Error(parameters.source() + ": dco_restart_points must be 0 to 10000");
  if (points == 0)
    return;
  step_s_ = 1e-9 * parameters.positive("dco_restart_step_ns");
  for (int k = 0; k < points; ++k) {
    char name[40];
    std::snprintf(name, sizeof name, "dco_restart_ratio_%03d", k);
    ratios_.push_back(parameters.positive(name));
  }
  char extra[40];
  std::snprintf(extra, sizeof extra, "dco_restart_ratio_%03d", points);
  if (parameters.has(extra))
    throw Error(parameters.source() + ": more restart ratios than dco_restart_points");
}

DcoRestart::DcoRestart(double step_s, std::vector<double> ratios) : step_s_(step_s), ratios_(std::move(ratios))
{
  if (!ratios_.empty() && !(step_s_ > 0.0))
    throw Error("the restart's time step must be positive");
  for (double r : ratios_)
    if (!(r > 0.0) || !std::isfinite(r))
      throw Error("a restart ratio must be a positive number");
}

double DcoRestart::ratio(double since_start_s) const
{
  if (ratios_.empty())
    return 1.0;
  if (since_start_s <= 0.0)
    return ratios_.front();
  const double position = since_start_s / step_s_;
  const std::size_t k = static_cast<std::size_t>(position);
  if (k + 1 >= ratios_.size())
    return 1.0;
  const double share = position - static_cast<double>(k);
  return ratios_[k] + (ratios_[k + 1] - ratios_[k]) * share;
}

Codes codes_for(const Dco& dco, double target_hz, double vdd, double temp_c)
{
  Codes best;
  double best_distance = -1.0;
  double best_position = 0.0;
  for (int c = 0; c < coarse_codes; ++c) {
    const double low = dco.frequency_hz(c, 0.0, vdd, temp_c);
    const double gain = (dco.frequency_hz(c, fine_top, vdd, temp_c) - low) / fine_top;
    if (!(gain > 0.0))
      continue;
    const double position = (target_hz - low) / gain;
    const double distance = std::fabs(position - 127.5);
    if (best_distance < 0.0 || distance < best_distance) {
      best_distance = distance;
      best_position = position;
      best.coarse = c;
      best.gain_hz_per_code = gain;
    }
  }
  if (best_distance < 0.0 || best_position < 0.0 || best_position > fine_top)
    throw Error("no band reaches " + std::to_string(target_hz / 1e6) + " MHz");
  best.fine = static_cast<int>(std::lround(best_position));
  return best;
}

std::uint16_t TdcWord::thermometer() const
{
  return static_cast<std::uint16_t>(count >= tdc_stages ? 0xffff : (1u << count) - 1u);
}

Tdc::Tdc(const Parameters& parameters)
{
  step_s_ = 1e-12 * parameters.positive("tdc_step_ps");
  dither_delay_s_ = 1e-12 * parameters.number("tdc_dither_ps_per_code");
  const std::string& source = parameters.source();
  const bool ideal = parameters.has("tdc_first_edge_late_ps") || parameters.has("tdc_first_edge_early_ps") ||
                     parameters.has("tdc_sign_offset_ps");
  if (!parameters.has("tdc_table_points")) {
    if (!ideal)
      throw Error(source + ": no TDC table (tdc_table_points) and no ideal code edges");
    first_edge_late_s_ = 1e-12 * parameters.number("tdc_first_edge_late_ps");
    first_edge_early_s_ = 1e-12 * parameters.number("tdc_first_edge_early_ps");
    sign_offset_s_ = 1e-12 * parameters.number("tdc_sign_offset_ps");
    if (first_edge_late_s_ < 0.0 || first_edge_early_s_ < 0.0)
      throw Error(source + ": TDC first code edges are magnitudes and can't be negative");
    return;
  }
  if (ideal)
    throw Error(source + ": both a TDC table and ideal code edges are given");

  const int points = parameters.integer("tdc_table_points");
  if (points < 3 || points > 100000)
    throw Error(source + ": tdc_table_points must be 3 to 100000");
  for (int i = 0; i < points; ++i) {
    char index[8];
    std::snprintf(index, sizeof index, "%03d", i);
    const std::string suffix = index;
    TdcPoint point;
    point.offset_s = 1e-12 * parameters.number("tdc_table_offset_ps_" + suffix);
    const int count = parameters.integer("tdc_table_count_" + suffix);
    const int sign = parameters.integer("tdc_table_sign_" + suffix);
    if (count < 0 || count > tdc_stages)
      throw Error(source + ": TDC table count " + suffix + " is outside 0 to 16");
    if (sign != 0 && sign != 1)
      throw Error(source + ": TDC table sign " + suffix + " is not 0 or 1");
    if (!table_.empty() && !(point.offset_s > table_.back().offset_s))
      throw Error(source + ": TDC table offset " + suffix + " does not increase");
    point.word.count = count;
    point.word.sign = sign == 1;
    table_.push_back(point);
  }
  char extra[40];
  std::snprintf(extra, sizeof extra, "tdc_table_offset_ps_%03d", points);
  if (parameters.has(extra))
    throw Error(source + ": more TDC table points than tdc_table_points");

  // Both ends must show a code, and the table a k = 0 between them, so that
  // each side has an edge to continue from.
  if (table_.front().word.count == 0 || table_.back().word.count == 0)
    throw Error(source + ": the TDC table ends at k = 0, so a side has no code edge");
  bool zero = false;
  for (const TdcPoint& point : table_)
    zero = zero || point.word.count == 0;
  if (!zero)
    throw Error(source + ": the TDC table has no point with k = 0");
  std::size_t late = table_.size() - 1;
  while (table_[late - 1].word.count == table_[late].word.count)
    --late;
  outer_edge_late_s_ = 0.5 * (table_[late - 1].offset_s + table_[late].offset_s);
  std::size_t early = 0;
  while (table_[early + 1].word.count == table_[early].word.count)
    ++early;
  outer_edge_early_s_ = 0.5 * (table_[early].offset_s + table_[early + 1].offset_s);
}

TdcWord Tdc::beyond(const TdcPoint& end, double edge_s, double difference_s) const
{
  // The next edge is the first whole number of mean steps past the outermost
  // one that lies outside the table.
  TdcWord word = end.word;
  const double distance = std::fabs(difference_s - edge_s);
  const double next = step_s_ * std::max(1.0, std::ceil(std::fabs(end.offset_s - edge_s) / step_s_));
  if (distance >= next) {
    const double codes = 1.0 + std::floor((distance - next) / step_s_);
    word.count = static_cast<int>(std::min<double>(tdc_stages, end.word.count + codes));
  }
  return word;
}

TdcWord Tdc::from_table(double difference_s) const
{
  if (difference_s <= table_.front().offset_s)
    return beyond(table_.front(), outer_edge_early_s_, difference_s);
  if (difference_s >= table_.back().offset_s)
    return beyond(table_.back(), outer_edge_late_s_, difference_s);
  // nearest point, the lower one on a tie
  const auto above = std::lower_bound(table_.begin(), table_.end(), difference_s,
                                      [](const TdcPoint& point, double value) { return point.offset_s < value; });
  const auto below = above - 1;
  return difference_s - below->offset_s <= above->offset_s - difference_s ? below->word : above->word;
}

TdcWord Tdc::convert(double difference_s) const
{
  if (!table_.empty())
    return from_table(difference_s);
  TdcWord word;
  word.sign = difference_s > sign_offset_s_;
  const double size = std::fabs(difference_s);
  const double first = difference_s >= 0.0 ? first_edge_late_s_ : first_edge_early_s_;
  if (size >= first) {
    const double steps = std::floor((size - first) / step_s_);
    word.count = steps >= tdc_stages - 1 ? tdc_stages : 1 + static_cast<int>(steps);
  }
  return word;
}

DividerModel::DividerModel(const Parameters& parameters)
{
  delay_s = 1e-12 * parameters.positive("divider_delay_ps");
  high_cycles = parameters.integer("divider_high_cycles");
  if (high_cycles < 1 || high_cycles > 4)
    throw Error(parameters.source() + ": divider_high_cycles must be 1 to 4");
}

DcoNoise::DcoNoise(const Parameters& parameters, const NoiseSwitches& switches, std::uint64_t seed)
    : white_random_(seed), flicker_random_(seed + 0x5851f42d4c957f2dull)
{
  const double jitter_s = 1e-15 * parameters.number("dco_jitter_fs");
  const double corner_hz = parameters.number("dco_flicker_corner_hz");
  if (jitter_s < 0.0 || corner_hz < 0.0)
    throw Error(parameters.source() + ": DCO noise parameters can't be negative");
  white_ = switches.dco_white && jitter_s > 0.0;
  flicker_ = switches.dco_flicker && jitter_s > 0.0 && corner_hz > 0.0;

  // period jitter s at T0 = 1 ns: S_y = 2 s^2 / T0
  white_level_ = 2.0 * jitter_s * jitter_s / 1e-9;

  // Lorentzians of equal variance h*fc*ln(r), spaced by r, sum to h*fc/f
  const double spacing = std::sqrt(10.0);
  for (double corner = 1e3; corner <= 1.01e8; corner *= spacing)
    corner_hz_.push_back(corner);
  state_.assign(corner_hz_.size(), 0.0);
  flicker_sigma_ = std::sqrt(white_level_ * corner_hz * std::log(spacing));
  if (flicker_)
    for (double& value : state_)
      value = flicker_sigma_ * flicker_gauss_(flicker_random_);
}

double DcoNoise::next(double period_s)
{
  double y = 0.0;
  if (white_)
    y += std::sqrt(white_level_ / (2.0 * period_s)) * white_gauss_(white_random_);
  if (flicker_) {
    // The coefficients follow the period only when it moves by more than 1 ppm
    if (std::fabs(period_s - cached_period_) > 1e-6 * period_s) {
      cached_period_ = period_s;
      decay_.resize(state_.size());
      drive_.resize(state_.size());
      interval_.resize(state_.size());
      for (std::size_t i = 0; i < state_.size(); ++i) {
        std::uint64_t interval = 1;
        while (interval < 4096 && 2.0 * pi * corner_hz_[i] * period_s * interval * 2 < 0.1)
          interval *= 2;
        interval_[i] = interval;
        decay_[i] = std::exp(-2.0 * pi * corner_hz_[i] * period_s * interval);
        drive_[i] = flicker_sigma_ * std::sqrt(1.0 - decay_[i] * decay_[i]);
      }
    }
    for (std::size_t i = 0; i < state_.size(); ++i) {
      if ((calls_ & (interval_[i] - 1)) == 0)
        state_[i] = decay_[i] * state_[i] + drive_[i] * flicker_gauss_(flicker_random_);
      y += state_[i];
    }
    ++calls_;
  }
  return y;
}

TdcNoise::TdcNoise(const Parameters& parameters, bool on, std::uint64_t seed) : random_(seed)
{
  const double sigma = 1e-15 * parameters.number("tdc_noise_fs");
  if (sigma < 0.0)
    throw Error(parameters.source() + ": tdc_noise_fs can't be negative");
  sigma_s_ = on ? sigma : 0.0;
}

}  // namespace whelk::sim
