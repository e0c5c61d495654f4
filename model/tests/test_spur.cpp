#include <cmath>
#include <vector>

#include "check.hpp"
#include "measure/spur.hpp"

using namespace whelk::measure;

namespace {

const double pi = std::acos(-1.0);
constexpr double f_ref = 100e6;

struct Tone {
  double offset_hz;
  double amplitude_s;
  double phase;
};

std::vector<double> edges_of(double f_out, const std::vector<Tone>& tones, int count = 2000)
{
  std::vector<double> edges;
  for (int i = 0; i < count; ++i) {
    const double t = 3e-9 + i / f_out;
    double shift = 0.0;
    for (const Tone& tone : tones)
      shift += tone.amplitude_s * std::sin(2.0 * pi * tone.offset_hz * t + tone.phase);
    edges.push_back(t + shift);
  }
  return edges;
}

double sideband_dbc(double f_out, double amplitude)
{
  return 20.0 * std::log10(pi * f_out * amplitude);
}

}  // namespace

int main()
{
  // One tone of 1 ps at the reference offset
  const double expected = sideband_dbc(1e9, 1e-12);  // -50.06 dBc
  for (double phase : {0.0, 0.7, pi / 2}) {
    const SpurResult result = measure_spur(edges_of(1e9, {{f_ref, 1e-12, phase}}), f_ref, 4);
    const std::string tag = " at phase " + std::to_string(phase);
    check::near(result.spur_dbc, expected, 0.2, "1 ps sideband" + tag);
    check::near(result.spur_offset_mhz, 100.0, 1e-9, "offset" + tag);
    check::near(result.f_out_mhz, 1000.0, 1e-4, "output frequency" + tag);
    check::that(result.ref_periods == 199, "whole reference periods" + tag);
    check::that(result.edges == 1990, "edges used" + tag);
  }

  // Doubled amplitude reads 6 dB higher
  {
    const double single = measure_spur(edges_of(1e9, {{f_ref, 1e-12, 0.3}}), f_ref, 4).spur_dbc;
    const double doubled = measure_spur(edges_of(1e9, {{f_ref, 2e-12, 0.3}}), f_ref, 4).spur_dbc;
    check::near(doubled - single, 20.0 * std::log10(2.0), 0.05, "doubled amplitude");
  }

  // Worst of two offsets, in both orders
  {
    const SpurResult first = measure_spur(edges_of(1e9, {{100e6, 1e-12, 0.1}, {200e6, 0.5e-12, 0.2}}), f_ref, 4);
    check::near(first.spur_offset_mhz, 100.0, 1e-9, "worst at 100 MHz");
    check::near(first.spur_dbc, expected, 0.2, "worst level at 100 MHz");
    const SpurResult second = measure_spur(edges_of(1e9, {{100e6, 0.5e-12, 0.1}, {200e6, 1e-12, 0.2}}), f_ref, 4);
    check::near(second.spur_offset_mhz, 200.0, 1e-9, "worst at 200 MHz");
    check::near(second.spur_dbc, expected, 0.2, "worst level at 200 MHz");
    const SpurResult third = measure_spur(edges_of(1e9, {{400e6, 1e-12, 0.1}, {300e6, 0.5e-12, 0.2}}), f_ref, 4);
    check::near(third.spur_offset_mhz, 400.0, 1e-9, "worst at the fourth harmonic");
  }

  // Harmonic count and the half-rate limit
  {
    const SpurResult result = measure_spur(edges_of(1e9, {{200e6, 1e-12, 0.0}}), f_ref, 1);
    check::near(result.spur_offset_mhz, 100.0, 1e-9, "only the first offset with one harmonic");
    check::that(result.spur_dbc < expected - 40.0, "tone at 200 MHz unseen with one harmonic");
    const SpurResult slow = measure_spur(edges_of(500e6, {{100e6, 0.2e-12, 0.0}, {200e6, 0.1e-12, 0.0}}), f_ref, 8);
    check::near(slow.f_out_mhz, 500.0, 1e-6, "500 MHz output");
    check::near(slow.spur_dbc, sideband_dbc(500e6, 0.2e-12), 0.2, "500 MHz output sideband");
    check::near(slow.spur_offset_mhz, 100.0, 1e-9, "500 MHz output worst offset");
  }

  // Output slightly off the multiple of the reference
  {
    const SpurResult result = measure_spur(edges_of(999.9e6, {{f_ref, 1e-12, 0.4}}), f_ref, 4);
    check::near(result.f_out_mhz, 999.9, 1e-4, "off-multiple output frequency");
    check::near(result.spur_dbc, sideband_dbc(999.9e6, 1e-12), 0.2, "off-multiple sideband");
  }

  // Clean edges sit at the floor
  check::that(measure_spur(edges_of(1e9, {}), f_ref, 4).spur_dbc < -150.0, "clean edges");

  // Failures
  check::fails([] { measure_spur(edges_of(1e9, {}, 70), f_ref, 4); }, "under 8 reference periods");
  check::that(measure_spur(edges_of(1e9, {}, 82), f_ref, 4).ref_periods == 8, "8 reference periods are enough");
  check::fails([] { measure_spur({1e-9, 2e-9}, f_ref, 4); }, "two edges");
  check::fails([] { measure_spur(edges_of(1e9, {}), 0.0, 4); }, "zero reference frequency");
  check::fails([] { measure_spur(edges_of(1e9, {}), f_ref, 0); }, "no harmonics");
  check::fails([] { measure_spur(edges_of(150e6, {}), f_ref, 4); }, "no offset below half the output rate");

  return check::result();
}
