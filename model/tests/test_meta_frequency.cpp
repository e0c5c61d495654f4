#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/waveform.hpp"
#include "meta/frequency.hpp"

using namespace whelk::meta;
using whelk::measure::Waveform;

namespace {

// Ring output between 0 and vdd: the first period is stretched by stretch,
// then freq_hz with steps time points a cycle
std::string ring_wave(double freq_hz, int periods, int steps, double vdd, double stretch)
{
  std::ostringstream out;
  out << "time v(out)\n";
  const double period = 1.0 / freq_hz;
  const double first = period * stretch;
  const double stop = first + (periods - 1) * period;
  const int count = static_cast<int>(std::lround(stop / period * steps));
  char line[64];
  for (int i = 0; i <= count; ++i) {
    const double t = stop * i / count;
    // phase runs at the stretched rate until the first period ends
    const double phase = t < first ? t / first : 1.0 + (t - first) / period;
    std::snprintf(line, sizeof line, "%.15e %.15e\n", t, 0.5 * vdd * (1.0 - std::cos(2.0 * M_PI * phase)));
    out << line;
  }
  return out.str();
}

Waveform parse(const std::string& text)
{
  std::istringstream in(text);
  return whelk::measure::parse_waveform(in, "wave");
}

SampleSet two_sample_plan()
{
  SampleSet plan;
  plan.ranges = {Range{0, 31}, Range{0, 255}, Range{1.14, 1.26}, Range{7, 47}};
  plan.rows.resize(2);
  plan.rows[0].index = 0;
  plan.rows[0].point = {3, 10, 1.14, 20};
  plan.rows[1].index = 1;
  plan.rows[1].point = {30, 200, 1.26, 40};
  return plan;
}

}  // namespace

int main()
{
  // the rising crossing of a raised cosine through vdd/2 lies a quarter period in
  const Waveform wave = parse(ring_wave(1.25e9, 8, 100, 1.2, 1.3));
  const FrequencyReading reading = ring_frequency(wave, "v(out)", 0.6, 1, 2);
  check::near(reading.freq_hz, 1.25e9, 1.25e9 * 2e-5, "ring frequency after the first edge");
  check::that(reading.periods == 6, "six periods after the first edge, got " + std::to_string(reading.periods));
  check::near(reading.steps_per_cycle, 100.0, 1.0, "steps a cycle");

  // the stretched first period is what skip removes
  const FrequencyReading early = ring_frequency(wave, "v(out)", 0.6, 0, 2);
  check::that(early.freq_hz < 1.24e9, "the first period reads slow");

  // half the rate reads half
  const FrequencyReading half = ring_frequency(parse(ring_wave(0.625e9, 8, 100, 1.2, 1.0)), "v(out)", 0.6, 1, 2);
  check::near(half.freq_hz, 0.625e9, 0.625e9 * 2e-5, "half the frequency");

  // too few edges, missing column
  check::fails([] { ring_frequency(parse(ring_wave(1e9, 3, 100, 1.2, 1.0)), "v(out)", 0.6, 1, 2); },
               "three edges, four needed");
  check::fails([&] { ring_frequency(wave, "v(ring)", 0.6, 1, 2); }, "no such column");

  // a plan of two samples at unequal supplies
  check::write_file("meta_frequency_0.dat", ring_wave(0.40e9, 6, 60, 1.14, 1.2));
  check::write_file("meta_frequency_1.dat", ring_wave(1.30e9, 6, 80, 1.26, 1.2));
  MeasureSettings settings;
  settings.wave_pattern = "meta_frequency_%d.dat";
  MeasureSummary summary;
  SampleSet measured = measure_samples(two_sample_plan(), settings, summary);
  check::that(measured.measured, "marked as measured");
  check::near(measured.rows[0].freq_mhz, 400.0, 0.01, "slow sample");
  check::near(measured.rows[1].freq_mhz, 1300.0, 0.03, "fast sample");
  check::near(summary.freq_min_mhz, 400.0, 0.01, "lowest frequency");
  check::near(summary.freq_max_mhz, 1300.0, 0.03, "highest frequency");
  check::that(summary.steps_worst_index == 0, "fewest steps in sample 0");
  check::near(summary.steps_min, 60.0, 1.0, "fewest steps");

  // fewest steps in the other order
  check::write_file("meta_frequency_0.dat", ring_wave(0.40e9, 6, 80, 1.14, 1.2));
  check::write_file("meta_frequency_1.dat", ring_wave(1.30e9, 6, 60, 1.26, 1.2));
  measure_samples(two_sample_plan(), settings, summary);
  check::that(summary.steps_worst_index == 1, "fewest steps in sample 1");

  // too coarse a time step, a missing wave, a bad pattern
  check::write_file("meta_frequency_1.dat", ring_wave(1.30e9, 6, 40, 1.26, 1.2));
  check::fails([&] { measure_samples(two_sample_plan(), settings, summary); }, "40 steps a cycle");
  std::remove("meta_frequency_1.dat");
  check::fails([&] { measure_samples(two_sample_plan(), settings, summary); }, "missing wave");
  settings.wave_pattern = "meta_frequency.dat";
  check::fails([&] { measure_samples(two_sample_plan(), settings, summary); }, "pattern without %d");
  check::write_file("meta_frequency_0.dat", "time v(out)\n0 0\n1e-10 zero\n");
  settings.wave_pattern = "meta_frequency_%d.dat";
  check::fails([&] { measure_samples(two_sample_plan(), settings, summary); }, "garbled wave");
  return check::result();
}
