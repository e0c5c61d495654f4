#include "sim/analysis.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <string>

#include "measure/error.hpp"

namespace whelk::sim {

using measure::Error;

namespace {

constexpr double pi = 3.14159265358979323846;

void require_finite(const std::vector<double>& values, const char* what)
{
  for (double value : values)
    if (!std::isfinite(value))
      throw Error(std::string(what) + " holds a value that is not finite");
}

// least-squares a + b*n + c*cos(wn) + d*sin(wn), returns c - jd
std::complex<double> fitted_phasor(const std::vector<double>& samples, double omega)
{
  const std::size_t count = samples.size();
  std::array<std::array<double, 5>, 4> system{};
  const double middle = 0.5 * static_cast<double>(count - 1);
  for (std::size_t n = 0; n < count; ++n) {
    const double x = static_cast<double>(n);
    const std::array<double, 4> basis{1.0, (x - middle) / count, std::cos(omega * x), std::sin(omega * x)};
    for (int i = 0; i < 4; ++i) {
      for (int j = 0; j < 4; ++j)
        system[i][j] += basis[i] * basis[j];
      system[i][4] += basis[i] * samples[n];
    }
  }
  for (int column = 0; column < 4; ++column) {
    int pivot = column;
    for (int row = column + 1; row < 4; ++row)
      if (std::fabs(system[row][column]) > std::fabs(system[pivot][column]))
        pivot = row;
    std::swap(system[column], system[pivot]);
    if (std::fabs(system[column][column]) < 1e-12)
      throw Error("sine fit is singular");
    for (int row = 0; row < 4; ++row) {
      if (row == column)
        continue;
      const double factor = system[row][column] / system[column][column];
      for (int k = column; k < 5; ++k)
        system[row][k] -= factor * system[column][k];
    }
  }
  const double c = system[2][4] / system[2][2];
  const double d = system[3][4] / system[3][3];
  return {c, -d};
}

void fft(std::vector<std::complex<double>>& data)
{
  const std::size_t size = data.size();
  for (std::size_t i = 1, j = 0; i < size; ++i) {
    std::size_t bit = size >> 1;
    for (; j & bit; bit >>= 1)
      j ^= bit;
    j ^= bit;
    if (i < j)
      std::swap(data[i], data[j]);
  }
  for (std::size_t length = 2; length <= size; length <<= 1) {
    const std::complex<double> root = std::polar(1.0, -2.0 * pi / static_cast<double>(length));
    for (std::size_t start = 0; start < size; start += length) {
      std::complex<double> w = 1.0;
      for (std::size_t k = 0; k < length / 2; ++k) {
        const std::complex<double> a = data[start + k];
        const std::complex<double> b = w * data[start + k + length / 2];
        data[start + k] = a + b;
        data[start + k + length / 2] = a - b;
        w *= root;
      }
    }
  }
}

}  // namespace

std::complex<double> transfer_at(const std::vector<double>& input, const std::vector<double>& output,
                                 double sample_rate_hz, double frequency_hz)
{
  if (input.size() != output.size())
    throw Error("input and output records differ in length");
  if (!(sample_rate_hz > 0.0) || !(frequency_hz > 0.0) || frequency_hz >= sample_rate_hz / 2.0)
    throw Error("modulation frequency must lie between 0 and half the sample rate");
  require_finite(input, "input record");
  require_finite(output, "output record");
  const double periods = static_cast<double>(input.size()) * frequency_hz / sample_rate_hz;
  if (periods < 1.0 - 1e-9 || std::fabs(periods - std::round(periods)) > 1e-6)
    throw Error("record holds " + std::to_string(periods) + " modulation periods, not a whole number");

  const double omega = 2.0 * pi * frequency_hz / sample_rate_hz;
  const std::complex<double> in = fitted_phasor(input, omega);
  if (std::abs(in) == 0.0)
    throw Error("no modulation in the input record");
  return fitted_phasor(output, omega) / in;
}

std::complex<double> modulation_transfer(const std::vector<double>& time, const std::vector<double>& error,
                                         const Tone& tone)
{
  if (time.empty() || time.size() != error.size())
    throw Error("phase record is empty or its columns differ in length");
  if (!(tone.period_s > 0.0) || !(tone.amplitude_s > 0.0) || tone.cycles < 4 || tone.count <= 0 ||
      tone.first < tone.start)
    throw Error("modulation record starts before the modulation or is empty");
  require_finite(time, "edge times");
  require_finite(error, "phase errors");

  const double pi = std::acos(-1.0);
  std::vector<double> input(static_cast<std::size_t>(tone.count), 0.0);
  std::vector<double> output(input.size(), 0.0);
  std::vector<bool> seen(input.size(), false);
  for (std::size_t i = 0; i < time.size(); ++i) {
    const double cycles = (time[i] - time.front()) / tone.period_s;
    const long k = std::lround(cycles);
    if (std::fabs(cycles - static_cast<double>(k)) > 0.25)
      throw Error("compared edge at " + std::to_string(time[i]) + " s is off the reference grid");
    if (k < tone.first || k >= tone.first + tone.count)
      continue;
    const std::size_t index = static_cast<std::size_t>(k - tone.first);
    if (seen[index])
      throw Error("two compared edges in cycle " + std::to_string(k));
    seen[index] = true;
    const double modulation = tone.amplitude_s * std::sin(2.0 * pi * static_cast<double>(k - tone.start) / tone.cycles);
    input[index] = modulation;
    output[index] = error[i] + modulation;
  }
  for (std::size_t index = 0; index < seen.size(); ++index)
    if (!seen[index])
      throw Error("no compared edge in cycle " + std::to_string(tone.first + static_cast<long>(index)));
  return transfer_at(input, output, 1.0 / tone.period_s, 1.0 / (tone.period_s * tone.cycles));
}

double bandwidth_3db_hz(const std::vector<double>& frequency_hz, const std::vector<double>& gain_db)
{
  if (frequency_hz.size() != gain_db.size() || frequency_hz.size() < 2)
    throw Error("bandwidth needs at least two frequencies, each with a gain");
  require_finite(frequency_hz, "frequency list");
  require_finite(gain_db, "gain list");
  for (std::size_t i = 0; i < frequency_hz.size(); ++i)
    if (!(frequency_hz[i] > 0.0) || (i > 0 && !(frequency_hz[i] > frequency_hz[i - 1])))
      throw Error("frequencies must be positive and rising");

  const double corner = -10.0 * std::log10(2.0);
  if (gain_db.front() < corner)
    throw Error("gain is already below -3 dB at the lowest frequency");
  for (std::size_t i = 1; i < gain_db.size(); ++i) {
    if (gain_db[i] < corner) {
      const double a = std::log(frequency_hz[i - 1]);
      const double b = std::log(frequency_hz[i]);
      const double fraction = (gain_db[i - 1] - corner) / (gain_db[i - 1] - gain_db[i]);
      return std::exp(a + fraction * (b - a));
    }
  }
  throw Error("gain never falls below -3 dB");
}

double peaking_db(const std::vector<double>& gain_db)
{
  if (gain_db.empty())
    throw Error("no gains");
  require_finite(gain_db, "gain list");
  return std::max(0.0, *std::max_element(gain_db.begin(), gain_db.end()));
}

Spectrum power_spectrum(const std::vector<double>& samples, double sample_rate_hz, std::size_t segment)
{
  if (segment < 16 || (segment & (segment - 1)) != 0)
    throw Error("spectrum segment must be a power of two of at least 16");
  if (samples.size() < segment)
    throw Error("record of " + std::to_string(samples.size()) + " samples is shorter than a segment of " +
                std::to_string(segment));
  if (!(sample_rate_hz > 0.0))
    throw Error("sample rate must be positive");
  require_finite(samples, "record");

  std::vector<double> window(segment);
  double window_power = 0.0;
  for (std::size_t n = 0; n < segment; ++n) {
    window[n] = 0.5 - 0.5 * std::cos(2.0 * pi * static_cast<double>(n) / static_cast<double>(segment));
    window_power += window[n] * window[n];
  }

  Spectrum spectrum;
  spectrum.resolution_hz = sample_rate_hz / static_cast<double>(segment);
  spectrum.density.assign(segment / 2 + 1, 0.0);
  std::size_t segments = 0;
  std::vector<std::complex<double>> data(segment);
  for (std::size_t start = 0; start + segment <= samples.size(); start += segment / 2) {
    double mean = 0.0;
    for (std::size_t n = 0; n < segment; ++n)
      mean += samples[start + n];
    mean /= static_cast<double>(segment);
    for (std::size_t n = 0; n < segment; ++n)
      data[n] = (samples[start + n] - mean) * window[n];
    fft(data);
    for (std::size_t k = 0; k <= segment / 2; ++k) {
      const double scale = (k == 0 || k == segment / 2) ? 1.0 : 2.0;
      spectrum.density[k] += scale * std::norm(data[k]) / (sample_rate_hz * window_power);
    }
    ++segments;
  }
  for (double& value : spectrum.density)
    value /= static_cast<double>(segments);
  return spectrum;
}

double integrated_rms(const Spectrum& spectrum, double low_hz, double high_hz)
{
  const double df = spectrum.resolution_hz;
  if (!(df > 0.0) || spectrum.density.size() < 2)
    throw Error("empty spectrum");
  const double nyquist = df * static_cast<double>(spectrum.density.size() - 1);
  if (!(low_hz > 0.0) || !(high_hz > low_hz))
    throw Error("integration band must be positive and rising");
  if (high_hz > nyquist * (1.0 + 1e-9))
    throw Error("integration band ends above half the sample rate");
  if (low_hz < 1.5 * df)
    throw Error("spectrum resolution of " + std::to_string(df) + " Hz is too coarse for a band from " +
                std::to_string(low_hz) + " Hz");

  double sum = 0.0;
  for (std::size_t k = 0; k < spectrum.density.size(); ++k) {
    const double center = df * static_cast<double>(k);
    const double lo = std::max(center - df / 2.0, low_hz);
    const double hi = std::min(center + df / 2.0, high_hz);
    if (hi > lo)
      sum += spectrum.density[k] * (hi - lo);
  }
  return std::sqrt(sum);
}

Worst worst_of(const std::vector<double>& values)
{
  if (values.empty())
    throw Error("no values to pick the worst from");
  require_finite(values, "value list");
  const auto found = std::max_element(values.begin(), values.end());
  return {*found, static_cast<std::size_t>(found - values.begin())};
}

TailStats tail_stats(const std::vector<double>& values, std::size_t count)
{
  if (count == 0 || values.size() < count)
    throw Error("record of " + std::to_string(values.size()) + " values has no tail of " +
                std::to_string(count));
  const std::vector<double> tail(values.end() - static_cast<long>(count), values.end());
  require_finite(tail, "record tail");
  TailStats stats;
  double square = 0.0;
  for (double value : tail) {
    stats.mean += value;
    square += value * value;
  }
  stats.mean /= static_cast<double>(count);
  stats.rms = std::sqrt(std::max(0.0, square / static_cast<double>(count) - stats.mean * stats.mean));
  const auto [low, high] = std::minmax_element(tail.begin(), tail.end());
  stats.peak_to_peak = *high - *low;
  return stats;
}

double settled_time(const std::vector<double>& time, const std::vector<double>& value, double tolerance)
{
  if (time.size() != value.size() || time.empty())
    throw Error("settling needs a time for every value");
  require_finite(time, "time list");
  require_finite(value, "value list");
  if (!(tolerance > 0.0))
    throw Error("tolerance must be positive");
  std::size_t first = 0;
  for (std::size_t i = 0; i < value.size(); ++i)
    if (std::fabs(value[i]) > tolerance)
      first = i + 1;
  if (first >= value.size())
    throw Error("still outside the tolerance at the end of the record");
  return time[first];
}

std::vector<double> nearest_edge_errors(const std::vector<double>& ref_edges,
                                        const std::vector<double>& div_edges, double half_period,
                                        double missing)
{
  if (!(half_period > 0.0))
    throw Error("half period must be positive");
  require_finite(ref_edges, "reference edges");
  require_finite(div_edges, "divided edges");
  if (!std::is_sorted(div_edges.begin(), div_edges.end()))
    throw Error("divided edges are not in time order");

  std::vector<double> errors;
  for (double t_ref : ref_edges) {
    double best = missing;
    double best_size = half_period;
    const auto after = std::lower_bound(div_edges.begin(), div_edges.end(), t_ref);
    if (after != div_edges.end() && *after - t_ref < best_size) {
      best = *after - t_ref;
      best_size = *after - t_ref;
    }
    if (after != div_edges.begin() && t_ref - *std::prev(after) < best_size)
      best = *std::prev(after) - t_ref;
    errors.push_back(best);
  }
  return errors;
}

double share_of(double total, double without)
{
  return std::sqrt(std::max(0.0, total * total - without * without));
}

double largest_magnitude(const std::vector<double>& values)
{
  if (values.empty())
    throw Error("no values to take the largest of");
  std::vector<double> sizes;
  for (double value : values)
    sizes.push_back(std::fabs(value));
  return values[worst_of(sizes).index];
}

std::size_t release_index(const std::vector<bool>& div_run, std::size_t from)
{
  std::size_t i = from;
  while (i < div_run.size() && div_run[i])
    ++i;
  while (i < div_run.size() && !div_run[i])
    ++i;
  if (i >= div_run.size())
    throw Error("no release of the divider after cycle " + std::to_string(from));
  return i;
}

double frequency_error_pct(double frequency_hz, double target_hz)
{
  if (!(frequency_hz > 0.0) || !(target_hz > 0.0) || !std::isfinite(frequency_hz) || !std::isfinite(target_hz))
    throw Error("a frequency error needs a positive frequency and target");
  return 100.0 * (frequency_hz / target_hz - 1.0);
}

double calibrated_gain_hz(double c_code, double reference_period_s)
{
  if (!(c_code >= 0.0) || !(reference_period_s > 0.0) || !std::isfinite(c_code))
    throw Error("a calibrated gain needs a code of 0 or more and a positive reference period");
  return c_code / 32768.0 * 5.0 / (512.0 * reference_period_s);
}

double local_gain_hz(int fine, double below_hz, double at_hz, double above_hz)
{
  if (fine < 0 || fine > 255)
    throw Error("fine code " + std::to_string(fine) + " is outside 0 to 255");
  const double gain = fine == 0 ? above_hz - at_hz : fine == 255 ? at_hz - below_hz : (above_hz - below_hz) / 2.0;
  if (!(gain > 0.0) || !std::isfinite(gain))
    throw Error("the band does not rise about fine code " + std::to_string(fine));
  return gain;
}

double gain_ratio(double calibrated_hz, double local_hz)
{
  if (!(local_hz > 0.0) || !(calibrated_hz >= 0.0) || !std::isfinite(calibrated_hz) || !std::isfinite(local_hz))
    throw Error("a gain ratio needs a positive local gain and a calibrated gain of 0 or more");
  return calibrated_hz / local_hz;
}

}  // namespace whelk::sim
