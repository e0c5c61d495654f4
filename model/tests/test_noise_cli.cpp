#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "cli.hpp"

using namespace cli;

namespace {

const double pi = std::acos(-1.0);
double known_gamma(double phase) { return 0.05 + 0.3 * std::cos(2.0 * pi * phase); }

// Three-phase 1 GHz ring at 5 ps a sample, with or without 20 kicks and a doubled one
void write_ring(const std::string& wave_path, const std::string& kick_path, bool kicked, double scale,
                double frequency = 1e9)
{
  const double period = 1e-9, q_max = 12e-15, charge = 0.1e-15;
  std::vector<double> times, shifts;
  std::ofstream kicks(kick_path);
  kicks << "# time_s charge_c\n";
  double total = 0.0;
  for (int k = 0; k <= 20; ++k) {
    const double phase = k < 20 ? k / 20.0 : 0.45;
    const double q = k < 20 ? charge : 2.0 * charge;
    const double time = (6 + 2 * k) * period + phase * period + total;
    const double shift = -scale * known_gamma(phase) * q / q_max * period / (2.0 * pi);
    kicks.precision(12);
    kicks << time << ' ' << q << '\n';
    times.push_back(time);
    shifts.push_back(shift);
    total += shift;
  }

  std::ofstream wave(wave_path);
  wave.precision(12);
  wave << " time v(xdco.ra) v(xdco.rb) v(xdco.rc)\n";
  for (int i = 0; i <= 50 * 200; ++i) {
    const double t = i * 5e-12;
    double moved = 0.0;
    if (kicked)
      for (std::size_t k = 0; k < times.size(); ++k)
        if (t > times[k] + 0.05 * period)
          moved += shifts[k];
    wave << t;
    for (int node = 0; node < 3; ++node)
      wave << ' ' << 0.6 + 0.6 * std::sin(2.0 * pi * ((t - moved) * frequency - node / 3.0));
    wave << '\n';
  }
}

const char* const raw_head =
    "Title: * test\n"
    "Plotname: Noise Spectral Density Curves\n"
    "Flags: real\n"
    "No. Variables: 5\n"
    "No. Points: 31\n"
    "Variables:\n"
    "\t0\tfrequency\tfrequency grid=3\n"
    "\t1\tinoise_spectrum\tvoltage-density\n"
    "\t2\tonoise_n.xdco.xs3.xps.nsg13_lv_pmos\tvoltage-density\n"
    "\t3\tonoise_n.xdco.xsd.nsg13_lv_pmos\tvoltage-density\n"
    "\t4\tonoise_spectrum\tvoltage-density\n"
    "Values:\n";

// White noise alone, 1e-23 A^2/Hz local and 4e-24 common, 1 kHz to 1 GHz
void write_raw(const std::string& path)
{
  std::ofstream out(path);
  out.precision(12);
  out << raw_head;
  for (int p = 0; p <= 30; ++p) {
    const double local = std::sqrt(1e-23), common = std::sqrt(4e-24);
    out << ' ' << p << '\t' << 1e3 * std::pow(10.0, p / 5.0) << "\n\t1\n\t" << local << "\n\t" << common << "\n\t"
        << std::sqrt(local * local + common * common) << '\n';
  }
}

}  // namespace

int main(int argc, char** argv)
{
  if (!start(argc, argv, "test_noise_cli WHELK_MEASURE", "noise"))
    return 2;

  // ISF from synthetic kicks with a known curve
  write_ring("noise_ref.txt", "noise_kicks.txt", false, 1.0);
  write_ring("noise_kicked.txt", "noise_kicks.txt", true, 1.0);
  const std::string isf_options = " --reference noise_ref.txt --kicks noise_kicks.txt --vdd 1.2 --node 'v(xdco.ra)'"
                                  " --edges 'v(xdco.ra),v(xdco.rb),v(xdco.rc)' --cnode 10e-15";
  {
    const Run result = expect_success("isf noise_kicked.txt" + isf_options + " --dump noise_isf.txt", "isf");
    check::near(figure(result, "isf_kicks"), 20.0, 0.0, "isf kicks");
    check::near(figure(result, "dco_freq_mhz"), 1000.0, 0.01, "isf frequency");
    check::near(figure(result, "node_swing_v"), 1.2, 0.001, "isf swing");
    // q_max = 10 fF * 1.2 V against 12 fC in the synthesis, so gamma reads 1.2 / 1.2 = 1 times the curve
    check::near(figure(result, "isf_gamma_dc"), 0.05, 0.002, "isf dc");
    check::near(figure(result, "isf_gamma_rms"), std::sqrt(0.05 * 0.05 + 0.045), 0.004, "isf rms");
    check::that(figure(result, "isf_linearity_pct") < 5.0, "isf linearity");
  }
  write_ring("noise_kicked_swapped.txt", "noise_kicks.txt", true, -1.0);
  {
    const Run result = run("isf noise_kicked_swapped.txt" + isf_options);
    check::near(figure(result, "isf_gamma_dc"), -0.05, 0.002, "isf dc with the shifts swapped");
  }
  write_ring("noise_kicked_twice.txt", "noise_kicks.txt", true, 2.0);
  {
    const Run result = run("isf noise_kicked_twice.txt" + isf_options);
    check::near(figure(result, "isf_gamma_dc"), 0.1, 0.004, "isf dc with the shifts doubled");
  }
  write_ring("noise_kicked.txt", "noise_kicks.txt", true, 1.0);

  // A constant 1 uA into the node with gamma dc 0.05 and q_max 12 fC moves the ring by 0.663 MHz
  write_ring("noise_dc.txt", "noise_kicks_unused.txt", false, 1.0, 1e9 + 0.05 * 1e-6 / (2.0 * pi * 12e-15));
  {
    const Run result = expect_success("isf noise_kicked.txt" + isf_options + " --dc-wave noise_dc.txt --dc-current 1e-6",
                                      "isf with a dc check");
    check::near(figure(result, "isf_dc_from_current"), 0.05, 0.002, "dc from a current");
    check::that(figure(result, "isf_dc_check_pct") < 1.0, "dc check agrees");
  }
  expect_failure("isf noise_kicked.txt" + isf_options + " --dc-wave noise_dc.txt --dc-current -1e-6",
                 "isf with the dc current's sign swapped");
  expect_failure("isf noise_kicked.txt" + isf_options + " --dc-wave no_such_dc.txt --dc-current 1e-6",
                 "isf without its dc run");

  // Phase noise from two flat bias points: L = (3 rms^2 W + 9 dc^2 Wc) / (q^2 w^2) / 2
  write_raw("noise_point.raw");
  check::write_file("noise_points.txt", "0.0 noise_point.raw\n0.5 noise_point.raw\n");
  {
    std::ofstream dump("noise_isf_known.txt");
    dump.precision(12);
    dump << "# qmax_c 1.2e-14 carrier_hz 1e9\n";
    for (int k = 0; k < 48; ++k)
      dump << k / 48.0 << ' ' << known_gamma(k / 48.0) << " 1e-16\n";
  }
  {
    const Run result = expect_success("pnoise noise_isf_known.txt --points noise_points.txt --local xdco.xs3. --profile noise_profile.txt",
                                      "pnoise");
    const double w = 2.0 * pi * 1e6, q = 1.2e-14;
    const double white = 3.0 * (0.05 * 0.05 + 0.045) * 1e-23 + 9.0 * 0.05 * 0.05 * 4e-24;
    check::near(figure(result, "dco_l1m_dbc"), 10.0 * std::log10(white / (q * q * w * w) / 2.0), 0.05, "pnoise L at 1 MHz");
    check::near(figure(result, "dco_period_jitter_fs"),
                std::sqrt(white / (q * q * 4.0 * pi * pi) / 2.0 / 1e18 * 1e-9) * 1e15, 0.01 * figure(result, "dco_period_jitter_fs"),
                "pnoise period jitter");
    check::near(figure(result, "dco_flicker_corner_hz"), 0.0, 1e-6, "pnoise flicker corner of white noise");
    const Run jitter = expect_success("jitter noise_profile.txt --carrier 1e9", "jitter on the profile");
    check::near(figure(jitter, "jitter_ps"), figure(result, "dco_free_jitter_ps"), 0.01, "jitter matches pnoise");
  }

  // Jitter of a flat profile and edge noise of a known node
  check::write_file("noise_flat.txt", "# offset_hz l_dbc\n1e3 -100\n1e8 -100\n");
  check::near(figure(expect_success("jitter noise_flat.txt --carrier 1e9", "flat jitter"), "jitter_ps"),
              std::sqrt(2e-10 * (50e6 - 10e3)) / (2.0 * pi * 1e9) * 1e12, 1e-4, "flat jitter");
  check::write_file("noise_edges.txt", "a 100e-6 10e-15 1e-23\nb -100e-6 10e-15 1e-23\n");
  {
    const Run result = expect_success("edgenoise noise_edges.txt --vdd 1.2 --name tdc", "edgenoise");
    check::near(figure(result, "tdc_noise_fs"), std::sqrt(6e-26) * 1e15, 0.01, "edge noise of two nodes");
    check::near(figure(result, "tdc_nodes"), 2.0, 0.0, "edge node count");
  }

  // Missing and garbled inputs
  check::write_file("noise_kicks_few.txt", "6e-9 1e-16\n8e-9 1e-16\n1.0e-8 2e-16\n");
  expect_failure("isf noise_kicked.txt --reference noise_ref.txt --kicks noise_kicks_few.txt --vdd 1.2 --node 'v(xdco.ra)'"
                 " --edges 'v(xdco.ra)' --cnode 10e-15", "isf with three kicks");
  check::write_file("noise_kicks_garbled.txt", "6e-9 1e-16\n8e-9 x\n");
  expect_failure("isf noise_kicked.txt --reference noise_ref.txt --kicks noise_kicks_garbled.txt --vdd 1.2 --node 'v(xdco.ra)'"
                 " --edges 'v(xdco.ra)' --cnode 10e-15", "isf with a garbled kick");
  expect_failure("isf noise_kicked.txt --reference no_such_ref.txt --kicks noise_kicks.txt --vdd 1.2 --node 'v(xdco.ra)'"
                 " --edges 'v(xdco.ra)' --cnode 10e-15", "isf without its reference");
  expect_failure("isf noise_kicked.txt" + isf_options + " --linearity-max 0", "isf over its linearity limit");
  expect_failure("isf noise_kicked.txt --reference noise_ref.txt --kicks noise_kicks.txt --vdd 1.2 --node 'v(xdco.ra)'"
                 " --edges 'v(xdco.rz)' --cnode 10e-15", "isf with a missing column");
  check::write_file("noise_isf_bad.txt", "0.0 0.3\n0.5 -0.3\n");
  expect_failure("pnoise noise_isf_bad.txt --points noise_points.txt --local xdco.xs3.", "pnoise without the ISF header");
  check::write_file("noise_points_missing.txt", "0.0 noise_point.raw\n0.5 no_such.raw\n");
  expect_failure("pnoise noise_isf_known.txt --points noise_points_missing.txt --local xdco.xs3.", "pnoise with a missing raw");
  expect_failure("pnoise noise_isf_known.txt --points noise_points.txt --local xdco.xs9.", "pnoise with a wrong prefix");
  check::write_file("noise_garbled.txt", "1e3 -100\n1e8 nan\n");
  expect_failure("jitter noise_garbled.txt --carrier 1e9", "jitter on a NaN level");
  expect_failure("jitter noise_flat.txt", "jitter without a carrier");
  check::write_file("noise_edges_short.txt", "a 100e-6 10e-15\n");
  expect_failure("edgenoise noise_edges_short.txt --vdd 1.2 --name tdc", "edgenoise with three columns");
  check::write_file("noise_edges_nan.txt", "a 100e-6 -nan 1e-23\n");
  expect_failure("edgenoise noise_edges_nan.txt --vdd 1.2 --name tdc", "edgenoise with a NaN capacitance");

  return check::result();
}
