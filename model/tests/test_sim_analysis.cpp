#include <cmath>
#include <complex>
#include <random>
#include <vector>

#include "check.hpp"
#include "sim/analysis.hpp"

using namespace whelk::sim;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double rate = 100e6;

std::vector<double> sine(std::size_t count, double amplitude, double frequency, double phase)
{
  std::vector<double> samples;
  for (std::size_t n = 0; n < count; ++n)
    samples.push_back(amplitude * std::sin(2.0 * pi * frequency * n / rate + phase));
  return samples;
}

}  // namespace

int main()
{
  // transfer: twice the input, 30 degrees later, on an offset and a ramp
  const double fm = rate / 125.0;
  const std::vector<double> input = sine(125 * 32, 10e-12, fm, 0.0);
  std::vector<double> output = sine(125 * 32, 20e-12, fm, -pi / 6.0);
  for (std::size_t n = 0; n < output.size(); ++n)
    output[n] += 3e-9 + 1e-15 * n;
  const std::complex<double> h = transfer_at(input, output, rate, fm);
  check::near(std::abs(h), 2.0, 1e-6, "transfer magnitude");
  check::near(std::arg(h) * 180.0 / pi, -30.0, 1e-4, "transfer phase");
  std::vector<double> inverted = output;
  for (double& value : inverted)
    value = -value;
  check::near(std::arg(transfer_at(input, inverted, rate, fm)) * 180.0 / pi, 150.0, 1e-4,
              "swapped sign turns the phase by 180 degrees");
  check::fails([&] { transfer_at(input, output, rate, rate / 120.0); }, "record of partial periods");
  check::fails([&] { transfer_at(input, std::vector<double>(output.begin() + 1, output.end()), rate, fm); },
               "records of different length");
  std::vector<double> broken = output;
  broken[17] = std::nan("");
  check::fails([&] { transfer_at(input, broken, rate, fm); }, "record with a NaN");
  check::fails([&] { transfer_at(std::vector<double>(input.size(), 0.0), output, rate, fm); }, "no input modulation");

  // modulation transfer: 0.6 of the reference modulation, 40 degrees late, after a settled step
  {
    Tone tone;
    tone.amplitude_s = 10.5e-12;
    tone.start = 64;
    tone.first = 80;
    tone.count = 48;
    std::vector<double> time, error;
    for (long k = 0; k < 140; ++k) {
      const double theta = 2.0 * pi * (k - tone.start) / tone.cycles;
      const double reference = k >= tone.start ? tone.amplitude_s * std::sin(theta) : 0.0;
      const double divided = k >= tone.start ? 0.6 * tone.amplitude_s * std::sin(theta - 40.0 * pi / 180.0) : 0.0;
      time.push_back(k * tone.period_s + 300e-12 * std::exp(-k / 8.0) + reference);
      error.push_back(divided - reference - 4e-12 + 300e-12 * std::exp(-k / 8.0));
    }
    const std::complex<double> h = modulation_transfer(time, error, tone);
    check::near(std::abs(h), 0.6, 2e-4, "modulation transfer magnitude");
    check::near(std::arg(h) * 180.0 / pi, -40.0, 0.02, "modulation transfer phase");
    std::vector<double> inverted = error;
    for (double& value : inverted)
      value = -value;
    check::near(std::abs(modulation_transfer(time, inverted, tone)), 1.588, 0.002,
                "an error of the wrong sign reads as a far larger transfer");
    Tone doubled = tone;
    doubled.amplitude_s *= 2.0;
    check::near(std::abs(modulation_transfer(time, error, doubled)), 0.755, 0.002,
                "a doubled modulation depth reads as a different transfer");
    std::vector<double> short_time(time.begin(), time.begin() + 100), short_error(error.begin(), error.begin() + 100);
    check::fails([&] { modulation_transfer(short_time, short_error, tone); }, "record ends before the tone record");
    std::vector<double> gap_time = time, gap_error = error;
    gap_time.erase(gap_time.begin() + 90);
    gap_error.erase(gap_error.begin() + 90);
    check::fails([&] { modulation_transfer(gap_time, gap_error, tone); }, "a missing compared edge");
    std::vector<double> uneven = time;
    uneven[95] += 0.5 * tone.period_s;
    check::fails([&] { modulation_transfer(uneven, error, tone); }, "an edge off the reference grid");
    Tone early = tone;
    early.first = 60;
    check::fails([&] { modulation_transfer(time, error, early); }, "record before the modulation");
    check::fails([&] { modulation_transfer({}, {}, tone); }, "empty record");
  }

  // -3 dB of a first-order response with its corner at 2 MHz
  std::vector<double> frequency, gain;
  for (double f = 0.2e6; f < 12e6; f *= 1.25) {
    frequency.push_back(f);
    gain.push_back(-10.0 * std::log10(1.0 + (f / 2e6) * (f / 2e6)));
  }
  check::near(bandwidth_3db_hz(frequency, gain), 2e6, 0.03e6, "first-order corner");
  std::vector<double> reversed_frequency(frequency.rbegin(), frequency.rend());
  std::vector<double> reversed_gain(gain.rbegin(), gain.rend());
  check::fails([&] { bandwidth_3db_hz(reversed_frequency, reversed_gain); }, "falling frequencies");
  check::fails([&] { bandwidth_3db_hz({1e6, 2e6}, {0.0, -1.0}); }, "no crossing");
  check::fails([&] { bandwidth_3db_hz({1e6, 2e6}, {-4.0, -6.0}); }, "below -3 dB from the start");
  check::fails([&] { bandwidth_3db_hz({1e6, 2e6}, {0.0}); }, "a gain missing");

  // peaking
  check::near(peaking_db({0.2, 1.2, -3.0}), 1.2, 0.0, "peak in the middle");
  check::near(peaking_db({-3.0, 1.2, 0.2}), 1.2, 0.0, "peak in the middle, reversed");
  check::near(peaking_db({-0.1, -3.0}), 0.0, 0.0, "no peaking");
  check::fails([] { peaking_db({}); }, "no gains");
  check::fails([] { peaking_db({0.1, std::nan("")}); }, "NaN gain");

  // integration: a 1 MHz sine of 10 ps gives 7.07 ps rms inside the band and little outside
  const Spectrum tone = power_spectrum(sine(1u << 17, 10e-12, 1e6, 0.3), rate, 1u << 14);
  check::near(integrated_rms(tone, 10e3, 50e6), 10e-12 / std::sqrt(2.0), 0.05e-12, "sine inside the band");
  check::that(integrated_rms(tone, 2e6, 50e6) < 0.2e-12, "sine outside the band");

  // white noise of 1 ps rms: a quarter of the spectrum holds half the power
  std::mt19937_64 random(5);
  std::normal_distribution<double> gauss(0.0, 1e-12);
  std::vector<double> white(1u << 17);
  for (double& value : white)
    value = gauss(random);
  const Spectrum flat = power_spectrum(white, rate, 1u << 12);
  check::near(integrated_rms(flat, 25e6, 50e6), 1e-12 / std::sqrt(2.0), 0.03e-12, "white noise, upper half");
  check::near(integrated_rms(flat, 0.1e6, 50e6), 1e-12, 0.04e-12, "white noise, whole band");
  check::fails([&] { integrated_rms(flat, 10e3, 50e6); }, "resolution too coarse for 10 kHz");
  check::fails([&] { integrated_rms(flat, 1e6, 60e6); }, "band above half the sample rate");
  check::fails([&] { integrated_rms(flat, 2e6, 1e6); }, "band upside down");
  check::fails([&] { power_spectrum(std::vector<double>(100, 0.0), rate, 1u << 12); }, "record shorter than a segment");
  check::fails([&] { power_spectrum(white, rate, 1000); }, "segment not a power of two");

  // worst in both orders
  const Worst up = worst_of({1.0, 3.0, 2.0});
  const Worst down = worst_of({3.0, 1.0, 2.0});
  const Worst last = worst_of({1.0, 2.0, 3.0});
  check::that(up.value == 3.0 && up.index == 1, "worst in the middle");
  check::that(down.value == 3.0 && down.index == 0, "worst first");
  check::that(last.value == 3.0 && last.index == 2, "worst last");
  check::fails([] { worst_of({}); }, "worst of nothing");
  check::fails([] { worst_of({1.0, std::nan("")}); }, "worst with a NaN");

  // tail of a record
  std::vector<double> record(100, 50.0);
  for (int i = 0; i < 64; ++i)
    record[36 + i] = (i % 2 == 0) ? 3.0 : -1.0;
  const TailStats tail = tail_stats(record, 64);
  check::near(tail.rms, 2.0, 1e-12, "tail rms about its mean");
  check::near(tail.peak_to_peak, 4.0, 1e-12, "tail peak to peak");
  check::near(tail.mean, 1.0, 1e-12, "tail mean");
  check::fails([&] { tail_stats(std::vector<double>(63, 0.0), 64); }, "record shorter than its tail");

  // settling to a tolerance
  const std::vector<double> time{0, 1, 2, 3, 4, 5};
  check::near(settled_time(time, {9, -5, 0.5, 2, 0.5, 0.1}, 1.0), 4.0, 0.0, "settles at the last excursion");
  check::near(settled_time(time, {0.1, 0.5, 2, 0.5, -5, 0.1}, 1.0), 5.0, 0.0, "excursion late in the record");
  check::fails([&] { settled_time(time, {0, 0, 0, 0, 0, 3}, 1.0); }, "outside at the end");
  check::fails([&] { settled_time(time, {0, 0, 0}, 1.0); }, "times and values differ in count");

  // nearest divided edge, late positive, none beyond half a period
  const std::vector<double> errors =
      nearest_edge_errors({10e-9, 20e-9, 30e-9, 40e-9}, {10.1e-9, 19.95e-9, 35.5e-9}, 5e-9, 1.0);
  check::near(errors.at(0), 0.1e-9, 1e-18, "divided edge late");
  check::near(errors.at(1), -0.05e-9, 1e-18, "divided edge early");
  check::near(errors.at(2), 1.0, 0.0, "no divided edge within half a period");
  check::near(errors.at(3), -4.5e-9, 1e-18, "nearest of two");
  check::fails([] { nearest_edge_errors({10e-9}, {12e-9, 11e-9}, 5e-9, 1.0); }, "divided edges out of order");
  check::fails([] { nearest_edge_errors({std::nan("")}, {11e-9}, 5e-9, 1.0); }, "NaN reference edge");

  check::near(share_of(5.0, 3.0), 4.0, 1e-12, "share of a source");
  check::near(share_of(3.0, 5.0), 0.0, 0.0, "share never imaginary");

  // largest in size, keeping its sign, in both orders
  check::near(largest_magnitude({0.1, -0.3, 0.2}), -0.3, 0.0, "largest negative");
  check::near(largest_magnitude({0.2, -0.3, 0.1}), -0.3, 0.0, "largest negative, other order");
  check::near(largest_magnitude({-0.1, 0.4, -0.3}), 0.4, 0.0, "largest positive");
  check::fails([] { largest_magnitude({}); }, "no values");
  check::fails([] { largest_magnitude({0.1, std::nan("")}); }, "NaN among the values");

  // release: calibration high, preset low, release high, retrack low
  const std::vector<bool> div_run{false, false, true, true, true, false, false, true, true, false, true};
  check::that(release_index(div_run, 2) == 7, "release after the calibration");
  check::that(release_index(div_run, 5) == 7, "release from the hold");
  check::that(release_index(div_run, 8) == 10, "release after a retrack");
  check::fails([] { release_index({true, true, false, false}, 0); }, "no release");
  check::fails([] { release_index({false, true}, 5); }, "start past the record");

  check::near(frequency_error_pct(501e6, 500e6), 0.2, 1e-9, "preset 0.2 % high");
  check::near(frequency_error_pct(998e6, 1e9), -0.2, 1e-9, "preset 0.2 % low");
  check::near(frequency_error_pct(1e9, 500e6), 100.0, 1e-9, "twice the target");
  check::fails([] { frequency_error_pct(-1.0, 500e6); }, "negative frequency");
  check::fails([] { frequency_error_pct(1e9, std::nan("")); }, "NaN target");

  // c = 32768 is one divided edge a code over 512 cycles at N = 5: 976.5625 kHz
  check::near(calibrated_gain_hz(32768.0, 10e-9), 976562.5, 1e-6, "one edge a code");
  check::near(calibrated_gain_hz(16384.0, 10e-9), 488281.25, 1e-6, "half an edge a code");
  check::near(calibrated_gain_hz(16384.0, 5e-9), 976562.5, 1e-6, "half the reference period");
  check::fails([] { calibrated_gain_hz(-1.0, 10e-9); }, "negative code");
  check::fails([] { calibrated_gain_hz(100.0, 0.0); }, "no reference period");

  check::near(local_gain_hz(100, 999.0e6, 1000.0e6, 1001.2e6), 1.1e6, 1e-3, "centred difference");
  check::near(local_gain_hz(0, 0.0, 500.0e6, 501.0e6), 1.0e6, 1e-3, "one-sided at fine 0");
  check::near(local_gain_hz(255, 699.5e6, 700.0e6, 0.0), 0.5e6, 1e-3, "one-sided at fine 255");
  check::fails([] { local_gain_hz(256, 1.0, 2.0, 3.0); }, "fine code above 255");
  check::fails([] { local_gain_hz(100, 1001e6, 1000e6, 999e6); }, "falling band");

  check::near(gain_ratio(1.0e6, 1.0e6), 1.0, 1e-12, "equal gains");
  check::near(gain_ratio(2.0e6, 1.0e6), 2.0, 1e-12, "twice the local gain");
  check::near(gain_ratio(0.5e6, 1.0e6), 0.5, 1e-12, "half the local gain");
  check::fails([] { gain_ratio(1.0e6, 0.0); }, "no local gain");
  check::fails([] { gain_ratio(std::nan(""), 1.0e6); }, "NaN calibrated gain");
  return check::result();
}
