#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/noise.hpp"

using namespace whelk::measure;

namespace {

const double pi = std::acos(-1.0);

// ISF with a known dc and rms: 0.05 + 0.3 cos(2 pi phase)
double known_gamma(double phase) { return 0.05 + 0.3 * std::cos(2.0 * pi * phase); }
const double known_dc = 0.05;
const double known_rms = std::sqrt(0.05 * 0.05 + 0.3 * 0.3 / 2.0);

struct KickRun {
  std::vector<std::vector<double>> reference;
  std::vector<std::vector<double>> kicked;
  std::vector<double> node_rising;
  std::vector<Kick> kicks;
  std::vector<double> phases;
};

// Three nodes a third of a cycle apart, both edges each; kick k lands at phase k/count
// of cycle 8 + 2k, and every edge after it moves by the shift that the known ISF gives.
KickRun synthetic_kicks(int count, double period, double q_max, double charge, double sign = 1.0)
{
  KickRun run;
  const int cycles = 8 + 2 * count + 4;
  std::vector<double> kick_times, shifts;
  double total = 0.0;
  for (int k = 0; k < count; ++k) {
    const double phase = static_cast<double>(k) / count;
    const double time = (8 + 2 * k) * period + phase * period + total;
    const double dt = -sign * known_gamma(phase) * charge / q_max * period / (2.0 * pi);
    kick_times.push_back(time);
    shifts.push_back(dt);
    run.kicks.push_back({time, charge});
    run.phases.push_back(phase);
    total += dt;
  }
  auto moved = [&](double t) {
    double shift = 0.0;
    for (std::size_t k = 0; k < kick_times.size(); ++k)
      if (t > kick_times[k] + 0.05 * period)
        shift += shifts[k];
    return shift;
  };
  for (int node = 0; node < 3; ++node)
    for (double half : {0.0, 0.5}) {
      std::vector<double> reference, kicked;
      for (int c = 0; c < cycles; ++c) {
        const double t = (c + node / 3.0 + half) * period;
        reference.push_back(t);
        kicked.push_back(t + moved(t));
        if (node == 0 && half == 0.0)
          run.node_rising.push_back(t + moved(t));
      }
      run.reference.push_back(reference);
      run.kicked.push_back(kicked);
    }
  return run;
}

void test_cubic_crossings()
{
  // 1 GHz sine at 25 ps a sample, crossed three quarters up where it bends, so that
  // linear interpolation errs by about 0.3 ps
  const double period = 1e-9;
  std::vector<double> time, value;
  for (int i = 0; i <= 400; ++i) {
    time.push_back(i * 25e-12 + 3e-12);
    value.push_back(0.6 + 0.6 * std::sin(2.0 * pi * time.back() / period));
  }
  const std::vector<double> rising = cubic_crossings(time, value, 0.9, Edge::rising, 0.0);
  const std::vector<double> falling = cubic_crossings(time, value, 0.9, Edge::falling, 0.0);
  const std::vector<double> linear = crossings(time, value, 0.9, Edge::rising, 0.0);
  check::that(rising.size() == 10 && falling.size() == 10, "ten crossings each way");
  for (std::size_t i = 0; i < rising.size(); ++i)
    check::near(rising[i], (i + 1.0 / 12.0) * period, 0.05e-12, "rising crossing " + std::to_string(i));
  for (std::size_t i = 0; i < falling.size(); ++i)
    check::near(falling[i], (i + 5.0 / 12.0) * period, 0.05e-12, "falling crossing " + std::to_string(i));
  double linear_error = 0.0;
  for (std::size_t i = 0; i < linear.size(); ++i)
    linear_error = std::max(linear_error, std::fabs(linear[i] - (i + 1.0 / 12.0) * period));
  check::that(linear_error > 0.1e-12, "the same record misleads a linear crossing");
}

void test_kicks()
{
  const double period = 1e-9, q_max = 12e-15, charge = 0.25e-15;
  const KickRun run = synthetic_kicks(24, period, q_max, charge);
  const std::vector<IsfPoint> points =
      kick_response(run.reference, run.kicked, run.node_rising, run.kicks, period, q_max, 0.6 * period);
  check::that(points.size() == 24, "one point a kick");
  for (std::size_t k = 0; k < points.size(); ++k) {
    check::near(points[k].phase, run.phases[k], 1e-9, "kick phase " + std::to_string(k));
    check::near(points[k].gamma, known_gamma(run.phases[k]), 1e-6, "kick gamma " + std::to_string(k));
  }
  const IsfSummary summary = summarize_isf(points);
  check::near(summary.gamma_dc, known_dc, 1e-6, "ISF dc");
  check::near(summary.gamma_rms, known_rms, 0.01 * known_rms, "ISF rms");
  check::near(summary.gamma_peak, 0.35, 1e-6, "ISF peak");

  // a negative charge reads the same curve
  {
    const KickRun negative = synthetic_kicks(24, period, q_max, -charge);
    const IsfSummary other = summarize_isf(
        kick_response(negative.reference, negative.kicked, negative.node_rising, negative.kicks, period, q_max,
                      0.6 * period));
    check::near(other.gamma_dc, known_dc, 1e-6, "ISF dc from negative kicks");
  }

  // a swapped sign or a factor of two in the shifts shows
  {
    const KickRun swapped = synthetic_kicks(24, period, q_max, charge, -1.0);
    const IsfSummary other = summarize_isf(
        kick_response(swapped.reference, swapped.kicked, swapped.node_rising, swapped.kicks, period, q_max,
                      0.6 * period));
    check::near(other.gamma_dc, -known_dc, 1e-6, "swapped shifts give the opposite dc");
    const KickRun doubled = synthetic_kicks(24, period, q_max, charge, 2.0);
    const IsfSummary twice = summarize_isf(
        kick_response(doubled.reference, doubled.kicked, doubled.node_rising, doubled.kicks, period, q_max,
                      0.6 * period));
    check::near(twice.gamma_rms, 2.0 * summary.gamma_rms, 1e-6, "doubled shifts give twice the rms");
  }

  // garbled runs fail
  {
    KickRun lost = run;
    lost.kicked[2].resize(lost.kicked[2].size() - 5);
    check::fails([&] { kick_response(lost.reference, lost.kicked, lost.node_rising, lost.kicks, period, q_max,
                                     0.6 * period); }, "lost edges");
    KickRun large = run;
    for (double& t : large.kicked[0])
      t += 0.3 * period;
    check::fails([&] { kick_response(large.reference, large.kicked, large.node_rising, large.kicks, period,
                                     q_max, 0.6 * period); }, "edges moved by a third of a period");
    KickRun crowded = run;
    crowded.kicks[3].time = crowded.kicks[2].time + 0.1 * period;
    check::fails([&] { kick_response(crowded.reference, crowded.kicked, crowded.node_rising, crowded.kicks,
                                     period, q_max, 0.6 * period); }, "kicks closer than the settling time");
    KickRun empty = run;
    empty.kicks[4].charge = 0.0;
    check::fails([&] { kick_response(empty.reference, empty.kicked, empty.node_rising, empty.kicks, period,
                                     q_max, 0.6 * period); }, "kick with no charge");
  }
}

void test_dc_check()
{
  // 2 uA into a node with q_max 15 fC and gamma dc -0.4 moves 1 GHz by -8.49 MHz
  const double q_max = 15e-15, current = 2e-6, dc = -0.4;
  const double shift = dc * current / (2.0 * pi * q_max);
  std::vector<double> reference, kicked;
  for (int i = 0; i < 16; ++i) {
    reference.push_back(0.3e-9 + i / 1e9);
    kicked.push_back(0.3e-9 + i / (1e9 + shift));
  }
  check::near(gamma_dc_from_current(reference, kicked, 4e-9, 15.5e-9, current, q_max), dc, 1e-9, "dc from a current");
  check::near(gamma_dc_from_current(reference, kicked, 4e-9, 15.5e-9, -current, q_max), -dc, 1e-9,
              "dc from a current drawn out");
  check::near(gamma_dc_from_current(kicked, reference, 4e-9, 15.5e-9, current, q_max), -dc, 1e-9,
              "runs swapped");
  check::fails([&] { gamma_dc_from_current(reference, kicked, 4e-9, 6e-9, current, q_max); }, "two edges in the window");
  check::fails([&] { gamma_dc_from_current(reference, kicked, 4e-9, 15.5e-9, 0.0, q_max); }, "no current");
}

void test_isf_summary()
{
  std::vector<IsfPoint> points;
  for (int k = 0; k < 24; ++k) {
    IsfPoint point;
    point.phase = (k + 0.3) / 24.0;
    point.gamma = known_gamma(point.phase);
    points.push_back(point);
  }
  const IsfSummary summary = summarize_isf(points);
  check::near(summary.gamma_dc, known_dc, 1e-9, "dc of a sampled sinusoid");
  check::near(summary.gamma_rms, known_rms, 0.01 * known_rms, "rms of a sampled sinusoid");
  check::near(isf_at(points, 0.3 / 24.0 + 1.0), known_gamma(0.3 / 24.0), 1e-12, "curve wraps at one cycle");

  std::vector<IsfPoint> half(points.begin(), points.begin() + 12);
  check::fails([&] { summarize_isf(half); }, "half a cycle of kicks");
  std::vector<IsfPoint> few(points.begin(), points.begin() + 7);
  check::fails([&] { summarize_isf(few); }, "seven kicks");
  std::vector<IsfPoint> garbled = points;
  garbled[5].gamma = std::nan("");
  check::fails([&] { summarize_isf(garbled); }, "NaN gamma");
  garbled = points;
  garbled[5].phase = 1.2;
  check::fails([&] { summarize_isf(garbled); }, "phase past the cycle");
}

void test_noise_fit()
{
  const double white = 1e-23, flicker = 1e-17;
  std::vector<double> frequency, density;
  for (int i = 0; i <= 35; ++i) {
    frequency.push_back(1e3 * std::pow(10.0, i / 5.0));
    density.push_back(white + flicker / frequency.back());
  }
  const NoiseFit fit = fit_noise(frequency, density, 10e6, 1e9);
  check::near(fit.white_low, white, 1e-6 * white, "white floor");
  check::near(fit.flicker, flicker, 1e-6 * flicker, "flicker coefficient");
  check::near(fit.corner_hz(), 1e6, 1.0, "current noise corner");
  check::near(fit.white_high, white + flicker / 1e9, 1e-6 * white, "density at the carrier");

  // pure white noise keeps no flicker
  const NoiseFit flat = fit_noise(frequency, std::vector<double>(frequency.size(), 2e-23), 10e6, 1e9);
  check::near(flat.flicker, 0.0, 1e-30, "no flicker in white noise");
  check::near(flat.white_low, 2e-23, 1e-29, "white noise level");

  std::vector<double> bad = density;
  bad[3] = -1e-23;
  check::fails([&] { fit_noise(frequency, bad, 10e6, 1e9); }, "negative density");
  std::vector<double> backwards = frequency;
  std::swap(backwards[4], backwards[5]);
  check::fails([&] { fit_noise(backwards, density, 10e6, 1e9); }, "frequencies out of order");
  check::fails([&] { fit_noise(frequency, density, 10e6, 1e12); }, "carrier beyond the sweep");
  check::fails([&] { fit_noise(frequency, density, 1e3, 1e9); }, "one point below the fit limit");
}

const char* const raw_text =
    "Title: * test\n"
    "Date: today\n"
    "Plotname: Noise Spectral Density Curves\n"
    "Flags: real\n"
    "No. Variables: 7\n"
    "No. Points: 3\n"
    "Variables:\n"
    "\t0\tfrequency\tfrequency grid=3\n"
    "\t1\tinoise_spectrum\tvoltage-density\n"
    "\t2\tonoise_n.xdco.xs3.xps.nsg13_lv_pmos\tvoltage-density\n"
    "\t3\tonoise_n.xdco.xs3.xps.nsg13_lv_pmos_flicker\tvoltage-density\n"
    "\t4\tonoise_n.xdco.xsd.nsg13_lv_pmos\tvoltage-density\n"
    "\t5\tonoise_n.xdco.xsd.nsg13_lv_pmos_idid\tvoltage-density\n"
    "\t6\tonoise_spectrum\tvoltage-density\n"
    "Values:\n"
    " 0\t1e3\n\t1\n\t3e-12\n\t3e-12\n\t4e-12\n\t4e-12\n\t5e-12\n"
    " 1\t1e6\n\t1\n\t6e-12\n\t6e-12\n\t8e-12\n\t8e-12\n\t1e-11\n"
    " 2\t1e9\n\t1\n\t1.2e-11\n\t1.2e-11\n\t1.6e-11\n\t1.6e-11\n\t2e-11\n";

void test_device_noise()
{
  check::write_file("noise_good.raw", raw_text);
  const DeviceNoise noise = read_device_noise("noise_good.raw");
  check::that(noise.names.size() == 2, "two device totals");
  check::that(noise.names[0] == "xdco.xs3.xps.nsg13_lv_pmos" && noise.names[1] == "xdco.xsd.nsg13_lv_pmos",
              "device names without the element letter");
  check::near(noise.density[0][1], 36e-24, 1e-30, "first device's power");
  check::near(noise.density[1][2], 256e-24, 1e-30, "second device's power");
  check::near(noise.frequency[2], 1e9, 1e-3, "frequency scale");

  std::string text = raw_text;
  text.replace(text.find("\t5e-12"), 6, "\t9e-12");
  check::write_file("noise_sum.raw", text);
  check::fails([] { read_device_noise("noise_sum.raw"); }, "devices that don't add up");
  text = raw_text;
  text.resize(text.size() - 20);
  check::write_file("noise_short.raw", text);
  check::fails([] { read_device_noise("noise_short.raw"); }, "truncated values");
  text = raw_text;
  text.replace(text.find("Noise Spectral"), 5, "AC   ");
  check::write_file("noise_plot.raw", text);
  check::fails([] { read_device_noise("noise_plot.raw"); }, "not a noise plot");
  text = raw_text;
  text.replace(text.find("\t8e-12\n\t1e-11"), 6, "\t8e-1x");
  check::write_file("noise_garbled.raw", text);
  check::fails([] { read_device_noise("noise_garbled.raw"); }, "garbled value");
  check::fails([] { read_device_noise("noise_missing.raw"); }, "missing file");
}

std::vector<IsfPoint> sampled_isf()
{
  std::vector<IsfPoint> points;
  for (int k = 0; k < 48; ++k) {
    IsfPoint point;
    point.phase = k / 48.0;
    point.gamma = known_gamma(point.phase);
    points.push_back(point);
  }
  return points;
}

// Noise of one device over 48 bias points, each amplitude times shape(phase)
std::vector<SignedNoise> shaped(double white, double flicker, double (*shape)(double))
{
  std::vector<SignedNoise> points;
  for (int k = 0; k < 48; ++k) {
    SignedNoise point;
    point.phase = k / 48.0;
    point.white_low = std::sqrt(white) * shape(point.phase);
    point.white_high = point.white_low;
    point.flicker = std::sqrt(flicker) * shape(point.phase);
    points.push_back(point);
  }
  return points;
}

// The single-node estimate through the held-node one: the ring node alone, no charge
NoiseTerms single_terms(const std::vector<double>& gamma, const std::vector<SignedNoise>& points, bool shared,
                        int nodes)
{
  std::vector<HeldPoint> held_points;
  for (const SignedNoise& point : points) {
    HeldPoint held;
    held.phase = point.phase;
    held.transfer = {1.0};
    held.charge = {0.0};
    held.amplitude = {point};
    held_points.push_back(held);
  }
  return held_noise_terms({gamma}, 1, held_points, 1e9, shared, nodes);
}

struct TransferPoint {
  double phase = 0.0;
  double transfer = 0.0;
};

double single_gain(const std::vector<double>& gamma, const std::vector<TransferPoint>& points, int nodes, double q_max)
{
  std::vector<HeldPoint> held_points;
  for (const TransferPoint& point : points) {
    HeldPoint held;
    held.phase = point.phase;
    held.transfer = {point.transfer};
    held.charge = {0.0};
    held_points.push_back(held);
  }
  return held_current_gain({gamma}, 1, held_points, 1e9, nodes, q_max);
}

double flat(double) { return 1.0; }
double cosine(double phase) { return std::cos(2.0 * pi * phase); }
double minus_cosine(double phase) { return -std::cos(2.0 * pi * phase); }
double rectified(double phase) { return std::fabs(std::cos(2.0 * pi * phase)); }

void test_signed_terms()
{
  const std::vector<double> gamma = isf_grid(sampled_isf(), 1440);
  const double rms2 = summarize_isf(sampled_isf()).gamma_rms * summarize_isf(sampled_isf()).gamma_rms;
  const double white = 1e-23, flicker = 1e-17, q_max = 12e-15;

  // stationary white noise at each node: L = N rms^2 S / (2 q^2 w^2), as in Hajimiri and Lee
  PhaseNoise noise;
  noise.q_max = q_max;
  noise.carrier = 1e9;
  noise.terms = single_terms(gamma, shaped(white, 0.0, flat), false, 3);
  check::near(noise.terms.white, 3.0 * rms2 * white, 1e-3 * 3.0 * rms2 * white, "local white term");
  const double w = 2.0 * pi * 1e6;
  check::near(noise.l_dbc(1e6), 10.0 * std::log10(3.0 * rms2 * white / (2.0 * q_max * q_max * w * w)), 0.01,
              "L at 1 MHz");
  check::near(noise.l_dbc(2e6) - noise.l_dbc(1e6), -20.0 * std::log10(2.0), 1e-6, "20 dB a decade");
  {
    PhaseNoise one = noise;
    one.terms = single_terms(isf_grid(sampled_isf(), 480), shaped(white, 0.0, flat), false, 1);
    const double w0 = 2.0 * pi * 1e9;
    check::near(one.period_jitter(1e-9), std::sqrt(rms2 * white * 1e-9 / (2.0 * q_max * q_max * w0 * w0)),
                1e-3 * one.period_jitter(1e-9), "period jitter");
  }

  // flicker sees the dc of the effective ISF alone
  noise.terms = single_terms(gamma, shaped(white, flicker, flat), false, 3);
  check::near(noise.terms.flicker, 3.0 * known_dc * known_dc * flicker, 1e-3 * 3.0 * known_dc * known_dc * flicker,
              "local flicker term");
  check::near(noise.flicker_corner_hz(), known_dc * known_dc * flicker / (rms2 * white), 1e-3 * noise.flicker_corner_hz(),
              "phase noise corner");

  // A local source whose transfer follows cos(2 pi phase): mean(gamma a) = 0.15 sqrt(K), so
  // 3 * 0.0225 K, where the rectified amplitude gives 3 (0.05 * 2 / pi)^2 K.
  const NoiseTerms local = single_terms(gamma, shaped(white, flicker, cosine), false, 3);
  check::near(local.flicker, 0.0675 * flicker, 0.01 * 0.0675 * flicker, "local signed flicker");
  const NoiseTerms unsigned_local = single_terms(gamma, shaped(white, flicker, rectified), false, 3);
  check::near(unsigned_local.flicker, 3.0 * std::pow(0.1 / pi, 2) * flicker, 0.02 * 3.0 * std::pow(0.1 / pi, 2) * flicker,
              "local rectified flicker");

  // A shared source with the same sign-changing transfer: over the three nodes
  // sum_j (0.05 + 0.3 cos) cos = 0.45, a constant, so the flicker and the white term are
  // both 0.2025 times the source and nothing cancels.
  const NoiseTerms shared = single_terms(gamma, shaped(white, flicker, cosine), true, 3);
  check::near(shared.flicker, 0.2025 * flicker, 0.01 * 0.2025 * flicker, "shared signed flicker");
  check::near(shared.white, 0.2025 * white, 0.01 * 0.2025 * white, "shared signed white");
  const NoiseTerms flipped = single_terms(gamma, shaped(white, flicker, minus_cosine), true, 3);
  check::near(flipped.flicker, shared.flicker, 1e-9 * shared.flicker, "the source's own sign does not matter");
  const NoiseTerms rectified_shared = single_terms(gamma, shaped(white, flicker, rectified), true, 3);
  check::that(rectified_shared.flicker < 0.1 * shared.flicker, "a rectified shared transfer loses the flicker");

  // a stationary shared source sees the three nodes' gamma summed, where the cosine cancels
  const NoiseTerms common = single_terms(gamma, shaped(white, 0.0, flat), true, 3);
  check::near(common.white, 9.0 * known_dc * known_dc * white, 1e-3 * 9.0 * known_dc * known_dc * white,
              "stationary shared white term");

  // twice the amplitude is four times the power, and devices add in power
  const NoiseTerms doubled = single_terms(gamma, shaped(4.0 * white, 4.0 * flicker, cosine), true, 3);
  check::near(doubled.flicker, 4.0 * shared.flicker, 1e-9 * doubled.flicker, "twice the amplitude");
  NoiseTerms sum = shared;
  sum += local;
  check::near(sum.flicker, shared.flicker + local.flicker, 1e-12 * sum.flicker, "powers add");

  // noise that flows while gamma peaks counts more than noise at its zero crossings
  {
    auto pulse_at = [&](double phase) {
      std::vector<SignedNoise> points;
      for (int k = 0; k < 4; ++k) {
        SignedNoise point;
        point.phase = std::fmod(k / 4.0 + phase, 1.0);
        point.white_low = point.white_high = k == 0 ? std::sqrt(white) : 0.0;
        points.push_back(point);
      }
      return single_terms(gamma, points, false, 3).white;
    };
    check::that(pulse_at(0.0) > 3.0 * pulse_at(0.25), "noise at the ISF peak weighs more");
  }

  std::vector<SignedNoise> one = shaped(white, 0.0, flat);
  one.resize(1);
  check::fails([&] { single_terms(gamma, one, false, 3); }, "one bias point");
  std::vector<SignedNoise> past = shaped(white, 0.0, flat);
  past[3].phase = 1.5;
  check::fails([&] { single_terms(gamma, past, false, 3); }, "bias point past the cycle");
  std::vector<SignedNoise> twice = shaped(white, 0.0, flat);
  twice[3].phase = twice[2].phase;
  check::fails([&] { single_terms(gamma, twice, false, 3); }, "two bias points at one phase");
  check::fails([&] { single_terms(isf_grid(sampled_isf(), 1000), shaped(white, 0.0, flat), true, 3); },
               "grid not a multiple of the nodes");
  std::vector<IsfPoint> short_isf = sampled_isf();
  short_isf.resize(20);
  check::fails([&] { isf_grid(short_isf, 1440); }, "ISF over part of the cycle");
  check::fails([] { signed_noise(0.0, NoiseFit{1e-23, 0.0, 1e-23}, std::nan("")); }, "NaN transfer");
  check::near(signed_noise(0.2, NoiseFit{4e-24, 9e-18, 1e-24}, -0.3).flicker, -3e-9, 1e-21, "signed amplitude");
}

void test_current_gain()
{
  const std::vector<double> gamma = isf_grid(sampled_isf(), 1440);
  const double q_max = 12e-15;

  // a constant transfer sees the dc of gamma, a cosine one 0.15 of it
  std::vector<TransferPoint> constant, wave, doubled;
  for (int k = 0; k < 48; ++k) {
    const double phase = k / 48.0;
    constant.push_back({phase, 0.5});
    wave.push_back({phase, std::cos(2.0 * pi * phase)});
    doubled.push_back({phase, 2.0 * std::cos(2.0 * pi * phase)});
  }
  check::near(single_gain(gamma, constant, 3, q_max), 3.0 * 0.05 * 0.5 / (2.0 * pi * q_max),
              1e-3 * 3.0 * 0.05 * 0.5 / (2.0 * pi * q_max), "gain of a constant transfer");
  const double expected = 3.0 * 0.15 / (2.0 * pi * q_max);
  check::near(single_gain(gamma, wave, 3, q_max), expected, 0.01 * expected, "gain of a signed transfer");
  check::near(single_gain(gamma, doubled, 3, q_max), 2.0 * single_gain(gamma, wave, 3, q_max),
              1e-9 * expected, "twice the transfer");
  wave[7].transfer = std::nan("");
  check::fails([&] { single_gain(gamma, wave, 3, q_max); }, "NaN transfer");
  check::fails([&] { single_gain(gamma, constant, 3, 0.0); }, "no q_max");

  // 2 uA that moves 1 GHz by +16 MHz is 8e12 Hz/A, and swapping the runs swaps the sign
  std::vector<double> reference, shifted;
  for (int i = 0; i < 16; ++i) {
    reference.push_back(0.3e-9 + i / 1e9);
    shifted.push_back(0.3e-9 + i / 1.016e9);
  }
  check::near(current_gain(reference, shifted, 4e-9, 15.5e-9, 2e-6), 8e12, 1e3, "measured gain");
  check::near(current_gain(shifted, reference, 4e-9, 15.5e-9, 2e-6), -8e12, 1e3, "runs swapped");
  check::fails([&] { current_gain(reference, shifted, 4e-9, 6e-9, 2e-6); }, "two edges in the window");
  check::fails([&] { current_gain(reference, shifted, 4e-9, 15.5e-9, 0.0); }, "no current");
}

// One device over 48 bias points and two held nodes, with a transfer into node 0 and a
// charge on it, and a transfer into node 1
std::vector<HeldPoint> held(double white, double flicker, double transfer, double charge, double inner,
                            double (*shape)(double))
{
  std::vector<HeldPoint> points;
  for (int k = 0; k < 48; ++k) {
    HeldPoint point;
    point.phase = k / 48.0;
    point.transfer = {transfer, inner};
    point.charge = {charge * shape(point.phase), 0.0};
    for (double h : point.transfer)
      point.amplitude.push_back(signed_noise(point.phase, NoiseFit{white * h * h, flicker * h * h, white * h * h}, h));
    points.push_back(point);
  }
  return points;
}

double sine(double phase) { return std::sin(2.0 * pi * phase); }

void test_held_nodes()
{
  const std::vector<double> gamma = isf_grid(sampled_isf(), 1440);
  const std::vector<double> flat_gamma(1440, 0.1);
  const std::vector<std::vector<double>> gammas = {gamma, flat_gamma};
  const double white = 1e-23, flicker = 1e-17, q_max = 12e-15, carrier = 1e9;

  // A charge Q0 sin(2 pi phase) on node 0 gives the current carrier 2 pi Q0 cos, and
  // mean((0.05 + 0.3 cos) cos) = 0.15. With carrier 2 pi Q0 = 1 a unit transfer into node 0
  // alone weighs 0.05 + 0.15 = 0.2, and one into node 1 alone weighs 0.1.
  const double charge = 1.0 / (2.0 * pi * carrier);
  const NoiseTerms local = held_noise_terms(gammas, 2, held(white, flicker, 1.0, charge, 0.0, sine), carrier, false, 1);
  check::near(local.flicker, 0.04 * flicker, 0.01 * 0.04 * flicker, "charge on a held node");
  const NoiseTerms minus = held_noise_terms(gammas, 2, held(white, flicker, 1.0, -charge, 0.0, sine), carrier, false, 1);
  check::near(minus.flicker, 0.01 * flicker, 0.02 * 0.01 * flicker, "charge of the other sign");
  const NoiseTerms steady = held_noise_terms(gammas, 2, held(white, flicker, 1.0, charge, 0.0, flat), carrier, false, 1);
  check::near(steady.flicker, 0.0025 * flicker, 1e-6 * flicker, "a constant charge adds nothing");
  const NoiseTerms inner = held_noise_terms(gammas, 2, held(white, flicker, 0.0, 0.0, 1.0, flat), carrier, false, 1);
  check::near(inner.flicker, 0.01 * flicker, 1e-6 * flicker, "a transfer into the inner node");
  const NoiseTerms both = held_noise_terms(gammas, 2, held(white, flicker, 1.0, 0.0, -1.0, flat), carrier, false, 3);
  check::near(both.flicker, 3.0 * 0.0025 * flicker, 1e-6 * flicker, "two held nodes of opposite sign");

  // The own amplitude comes from the largest transfer, here 0.5 into node 1, so the
  // charge on node 0 weighs 0.15 of it and node 1 adds 0.1 * 0.5.
  {
    std::vector<HeldPoint> points = held(white, flicker, 0.0, charge, 0.5, sine);
    const NoiseTerms mixed = held_noise_terms(gammas, 2, points, carrier, false, 1);
    check::near(mixed.flicker, 0.04 * flicker, 0.01 * 0.04 * flicker, "charge with the own amplitude");
  }

  // current gain: the same weights over q_max, times the node count
  std::vector<HeldPoint> points = held(white, flicker, 1.0, charge, 0.0, sine);
  const double expected = 3.0 * 0.2 / (2.0 * pi * q_max);
  check::near(held_current_gain(gammas, 2, points, carrier, 3, q_max), expected, 0.01 * expected, "held gain");
  check::near(held_current_gain(gammas, 2, held(white, flicker, 1.0, -charge, 0.0, sine), carrier, 3, q_max),
              3.0 * -0.1 / (2.0 * pi * q_max), 0.02 * 0.1 * 3.0 / (2.0 * pi * q_max), "held gain, charge reversed");
  check::near(held_current_gain(gammas, 2, held(white, flicker, 0.0, 0.0, 2.0, flat), carrier, 3, q_max),
              3.0 * 0.2 / (2.0 * pi * q_max), 1e-6 * expected, "held gain into the inner node");

  // A held node common to every stage (a fast gate line) is not repeated at the stages'
  // phases: a flat 0.1 with a unit transfer gives 0.1 once, where a stage node gives it
  // three times. A ring device does not reach a common node.
  {
    const std::vector<HeldPoint> line = held(white, flicker, 0.0, 0.0, 1.0, flat);
    check::near(held_current_gain(gammas, 1, line, carrier, 3, q_max), 0.1 / (2.0 * pi * q_max), 1e-6 * expected,
                "gain through a common node");
    check::near(held_current_gain(gammas, 2, line, carrier, 3, q_max), 0.3 / (2.0 * pi * q_max), 1e-6 * expected,
                "gain through a stage node");
    check::near(held_noise_terms(gammas, 1, line, carrier, true, 3).flicker, 0.01 * flicker, 1e-6 * flicker,
                "shared flicker through a common node");
    check::near(held_noise_terms(gammas, 2, line, carrier, true, 3).flicker, 0.09 * flicker, 1e-6 * flicker,
                "shared flicker through a stage node");
    check::near(held_noise_terms(gammas, 1, line, carrier, false, 3).flicker, 0.0, 1e-30, "a ring device skips it");
    check::fails([&] { held_current_gain(gammas, 0, line, carrier, 3, q_max); }, "no stage node");
    check::fails([&] { held_noise_terms(gammas, 3, line, carrier, true, 3); }, "more stage nodes than held");
  }

  // missing and garbled inputs
  std::vector<HeldPoint> short_point = points;
  short_point[5].charge.resize(1);
  check::fails([&] { held_current_gain(gammas, 2, short_point, carrier, 3, q_max); }, "a point without every node");
  std::vector<HeldPoint> garbled = points;
  garbled[9].charge[0] = std::nan("");
  check::fails([&] { held_noise_terms(gammas, 2, garbled, carrier, true, 3); }, "NaN charge");
  check::fails([&] { held_current_gain({gamma, std::vector<double>(480, 0.1)}, 2, points, carrier, 3, q_max); },
               "ISF grids of two sizes");
  check::fails([&] { held_current_gain(gammas, 2, points, 0.0, 3, q_max); }, "no carrier");
  check::fails([&] { held_current_gain({}, 1, points, carrier, 3, q_max); }, "no held node");
  std::vector<HeldPoint> no_amplitude = points;
  for (HeldPoint& point : no_amplitude)
    point.amplitude.clear();
  check::fails([&] { held_noise_terms(gammas, 2, no_amplitude, carrier, true, 3); }, "noise without amplitudes");
}

void test_integrated_jitter()
{
  // flat -100 dBc/Hz: sqrt(2 L (f2 - f1)) / (2 pi f0)
  const double flat = integrated_jitter({1e3, 1e8}, {-100.0, -100.0}, 10e3, 50e6, 1e9);
  check::near(flat, std::sqrt(2e-10 * (50e6 - 10e3)) / (2.0 * pi * 1e9), 1e-18, "flat profile");
  check::near(flat, 15.91e-12, 0.01e-12, "flat profile in ps");

  // -90 dBc/Hz at 1 MHz falling 20 dB a decade: 2 L0 f0^2 (1/f1 - 1/f2)
  const double expected = std::sqrt(2e-9 * 1e12 * (1.0 / 10e3 - 1.0 / 50e6)) / (2.0 * pi * 1e9);
  check::near(integrated_jitter({1e3, 1e8}, {-30.0, -130.0}, 10e3, 50e6, 1e9), expected, 1e-16,
              "1/f^2 profile");
  std::vector<double> frequency, level;
  for (int i = 0; i <= 50; ++i) {
    frequency.push_back(1e3 * std::pow(10.0, i / 10.0));
    level.push_back(-90.0 - 20.0 * std::log10(frequency.back() / 1e6));
  }
  check::near(integrated_jitter(frequency, level, 10e3, 50e6, 1e9), expected, 1e-16, "1/f^2 on a dense grid");
  check::near(integrated_jitter(frequency, level, 10e3, 50e6, 0.5e9), 2.0 * expected, 1e-16,
              "half the carrier, twice the jitter");

  // 1/f exactly, the logarithmic case
  const double log_case = integrated_jitter({1e3, 1e8}, {-100.0, -150.0}, 1e4, 1e6, 1e9);
  check::near(log_case, std::sqrt(2.0 * 1e-10 * 1e3 * std::log(100.0)) / (2.0 * pi * 1e9), 1e-18, "1/f profile");

  check::fails([] { integrated_jitter({1e3, 1e8}, {-100.0, std::nan("")}, 10e3, 50e6, 1e9); }, "NaN level");
  check::fails([] { integrated_jitter({1e8, 1e3}, {-100.0, -100.0}, 10e3, 50e6, 1e9); }, "falling frequencies");
  check::fails([] { integrated_jitter({1e5, 1e8}, {-100.0, -100.0}, 10e3, 50e6, 1e9); }, "band below the profile");
  check::fails([] { integrated_jitter({1e3}, {-100.0}, 10e3, 50e6, 1e9); }, "one point");
}

void test_switching()
{
  // 100 uA into 10 fF at 1.2 V: t = 60 ps, sigma^2 = 1e-23 * 60e-12 / (2 * 1e-8)
  const SwitchingNode node{"a", 100e-6, 10e-15, 1e-23};
  check::near(switching_jitter(node, 1.2), std::sqrt(3e-26), 1e-18, "one node");
  const SwitchingNode slow{"b", 50e-6, 10e-15, 1e-23};
  check::near(switching_jitter(slow, 1.2), std::sqrt(3e-26) * std::pow(2.0, 1.5), 1e-18, "half the current");
  check::near(chain_jitter({node, node}, 1.2), std::sqrt(6e-26), 1e-18, "two nodes add in power");
  check::fails([] { switching_jitter({"c", 0.0, 10e-15, 1e-23}, 1.2); }, "no current");
  check::fails([] { switching_jitter({"c", 1e-4, 10e-15, std::nan("")}, 1.2); }, "NaN density");
  check::fails([] { chain_jitter({}, 1.2); }, "no nodes");
}

}  // namespace

int main()
{
  test_cubic_crossings();
  test_kicks();
  test_isf_summary();
  test_dc_check();
  test_noise_fit();
  test_device_noise();
  test_signed_terms();
  test_current_gain();
  test_held_nodes();
  test_integrated_jitter();
  test_switching();
  return check::result();
}
