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

// White noise of one device of each group and one left out, 1 kHz to 1 GHz, in A^2/Hz
struct Densities {
  double ring = 1e-23, shared = 4e-24, dac = 1e-24, bias = 2e-24, outside = 1e-30;
};

void write_raw(const std::string& path, const Densities& d, bool with_shared = true)
{
  std::vector<std::pair<std::string, double>> devices = {{"onoise_n.xdco.xs3.xps.nsg13_lv_pmos", d.ring},
                                                         {"onoise_n.xdco.xf0.nsg13_lv_nmos", d.dac},
                                                         {"onoise_n.xbias.xm1.nsg13_lv_nmos", d.bias},
                                                         {"onoise_rc0", d.outside}};
  if (with_shared)
    devices.push_back({"onoise_n.xdco.xsd.nsg13_lv_pmos", d.shared});
  std::ofstream out(path);
  out.precision(12);
  out << "Title: * test\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: "
      << devices.size() + 3 << "\nNo. Points: 31\nVariables:\n\t0\tfrequency\tfrequency grid=3\n"
      << "\t1\tinoise_spectrum\tvoltage-density\n";
  for (std::size_t k = 0; k < devices.size(); ++k)
    out << '\t' << k + 2 << '\t' << devices[k].first << "\tvoltage-density\n";
  out << '\t' << devices.size() + 2 << "\tonoise_spectrum\tvoltage-density\nValues:\n";
  double total = 0.0;
  for (const auto& device : devices)
    total += device.second;
  for (int p = 0; p <= 30; ++p) {
    out << ' ' << p << '\t' << 1e3 * std::pow(10.0, p / 5.0) << "\n\t1\n";
    for (const auto& device : devices)
      out << '\t' << std::sqrt(device.second) << '\n';
    out << '\t' << std::sqrt(total) << '\n';
  }
}

// Meter readings at both bias points: the node reads -1, so a device whose meter reads
// negative sends its current into the node
std::string transfers_text(double bus = 0.5)
{
  std::string text;
  for (const char* phase : {"0.0", "0.5"}) {
    const std::string p = phase;
    text += p + " node -1 0 -1 0\n";
    text += p + " bus " + std::to_string(bus) + " 0 0.2 -0.1\n";
    text += p + " p1 -0.7 0 -0.5 0.1\n";
    text += p + " p2 -0.2 0 -0.1 0\n";
    text += p + " p3 0.1 0 0.05 0\n";
    text += p + " p4 -0.3 0 -0.3 0\n";
  }
  return text;
}

const char* const devices_text = "xdco.xs3.xps p1 1\nxdco.xsd p2 1\nxdco.xf0 p3 -1\nxbias.xm1 p4 1\n";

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

  // Probes of a small DCO: one for each pair of terminals, the other stages left out
  check::write_file("noise_cells.spice",
                    ".subckt dco_stage vdd vss in out nstv pstv\n"
                    "xps vp pstv vdd vdd sg13_lv_pmos w=8u l=0.26u\nxpi out in vp vdd sg13_lv_pmos w=2u l=0.13u\n"
                    "xni out in vn vss sg13_lv_nmos w=1u l=0.13u\nxns vn nstv vss vss sg13_lv_nmos w=2u l=0.26u\n"
                    ".ends\n.subckt dco vdd vss nbias out\nxsd psum psum vdd vdd sg13_lv_pmos w=4u l=0.26u\n"
                    "xs1 vdd vss ra rb nstv psum dco_stage\nxs2 vdd vss rb rc nstv psum dco_stage\n"
                    "xs3 vdd vss rc ra nstv psum dco_stage\nxf0 bus nf vss vss sg13_lv_nmos w=0.3u l=0.5u\n"
                    "xf1 bus nf vss vss sg13_lv_nmos w=0.3u l=0.5u\nxbr nbias nbf rppd w=0.5u l=20u\n.ends\n");
  check::write_file("noise_deck.sp", "* deck\nvdd vdd 0 1.2\nrbias s_bias bias 50\nxdco vdd 0 bias out dco\n.end\n");
  const std::string probe_options = " --netlist noise_cells.spice --stages xs1,xs2,xs3 --driver xs3"
                                    " --spice noise_probes.sp --devices noise_devices.txt";
  {
    const Run result = expect_success("probes noise_deck.sp" + probe_options, "probes");
    check::near(figure(result, "noise_probes"), 7.0, 0.0, "probes, the two DAC fingers sharing one");
    check::near(figure(result, "probe_devices"), 8.0, 0.0, "probed devices");
    const std::string spice = slurp("noise_probes.sp");
    check::that(spice.find("iprobe_p2 vdd xdco.xs3.vp dc 0 ac 0") != std::string::npos, "probe across the starving device");
    const std::string listed = slurp("noise_devices.txt");
    check::that(listed.find("xdco.xs3.xps p2 -1\n") != std::string::npos, "starving device drain to source");
    check::that(listed.find("xdco.xs1.") == std::string::npos, "other stages left out");
  }
  check::write_file("noise_cells_no_shared.spice", std::string(slurp("noise_cells.spice")).replace(
                                                       slurp("noise_cells.spice").find("xsd psum"), 3, "xqd"));
  expect_failure("probes noise_deck.sp --netlist noise_cells_no_shared.spice --stages xs1,xs2,xs3 --driver xs3"
                 " --spice noise_probes_x.sp --devices noise_devices_x.txt", "probes without a shared device");
  expect_failure("probes noise_deck.sp" + probe_options + " --driver xs4", "probes with a driver outside the ring");

  // Phase noise from two flat bias points with every transfer positive:
  // L = (3 rms^2 W_ring + 9 dc^2 (W_shared + W_dac + W_bias)) / (q^2 w^2) / 2
  {
    std::ofstream dump("noise_isf_known.txt");
    dump.precision(12);
    dump << "# qmax_c 1.2e-14 carrier_hz 1e9\n";
    for (int k = 0; k < 48; ++k)
      dump << k / 48.0 << ' ' << known_gamma(k / 48.0) << " 1e-16\n";
  }
  const Densities base;
  write_raw("noise_point_a.raw", base);
  write_raw("noise_point_b.raw", base);
  check::write_file("noise_points.txt", "0.0 noise_point_a.raw\n0.5 noise_point_b.raw\n");
  check::write_file("noise_known_devices.txt", devices_text);
  check::write_file("noise_transfers.txt", transfers_text());
  const std::string pnoise = "pnoise noise_isf_known.txt --points noise_points.txt --devices noise_known_devices.txt"
                             " --stages xs1,xs2,xs3 --driver xs3";
  const double w = 2.0 * pi * 1e6, q = 1.2e-14, rms2 = 0.05 * 0.05 + 0.045;
  auto level = [&](double white) { return 10.0 * std::log10(white / (q * q * w * w) / 2.0); };
  const double predicted = 3.0 * 0.05 * 0.5 / (2.0 * pi * q) * 1e-12;
  {
    const Run result = expect_success(pnoise + " --transfers noise_transfers.txt --profile noise_profile.txt", "pnoise");
    const double white = 3.0 * rms2 * base.ring + 9.0 * 0.05 * 0.05 * (base.shared + base.dac + base.bias);
    check::near(figure(result, "dco_l1m_dbc"), level(white), 0.05, "pnoise L at 1 MHz");
    check::near(figure(result, "dco_l1m_ring_dbc"), level(3.0 * rms2 * base.ring), 0.05, "ring L at 1 MHz");
    check::near(figure(result, "dco_l1m_shared_dbc"), level(9.0 * 0.05 * 0.05 * base.shared), 0.05, "shared L at 1 MHz");
    check::near(figure(result, "dco_l1m_dac_dbc"), level(9.0 * 0.05 * 0.05 * base.dac), 0.05, "DAC L at 1 MHz");
    check::near(figure(result, "dco_l1m_bias_dbc"), level(9.0 * 0.05 * 0.05 * base.bias), 0.05, "bias L at 1 MHz");
    check::near(figure(result, "dco_period_jitter_fs"),
                std::sqrt(white / (q * q * 4.0 * pi * pi) / 2.0 / 1e18 * 1e-9) * 1e15, 0.01 * figure(result, "dco_period_jitter_fs"),
                "pnoise period jitter");
    check::near(figure(result, "dco_flicker_corner_hz"), 0.0, 1e-6, "pnoise flicker corner of white noise");
    check::near(figure(result, "noise_devices"), 4.0, 0.0, "counted devices");
    check::near(figure(result, "shared_gain_predicted_mhz_ua"), predicted, 0.005 * predicted, "predicted shared gain");
    const Run jitter = expect_success("jitter noise_profile.txt --carrier 1e9", "jitter on the profile");
    check::near(figure(jitter, "jitter_ps"), figure(result, "dco_free_jitter_ps"), 0.01, "jitter matches pnoise");
    const Run ring = expect_success("jitter noise_profile.txt --carrier 1e9 --column 3", "jitter of the ring column");
    check::that(figure(ring, "jitter_ps") < figure(jitter, "jitter_ps"), "one source below the total");
  }

  // four times the ring's power is 6 dB, twice the bus transfer twice the gain
  {
    Densities louder = base;
    louder.ring *= 4.0;
    write_raw("noise_point_loud.raw", louder);
    check::write_file("noise_points_loud.txt", "0.0 noise_point_loud.raw\n0.5 noise_point_loud.raw\n");
    check::write_file("noise_transfers_bus.txt", transfers_text(1.0));
    const Run result = expect_success("pnoise noise_isf_known.txt --points noise_points_loud.txt --devices"
                                      " noise_known_devices.txt --stages xs1,xs2,xs3 --driver xs3"
                                      " --transfers noise_transfers_bus.txt", "pnoise, louder ring");
    check::near(figure(result, "dco_l1m_ring_dbc"), level(3.0 * rms2 * base.ring) + 10.0 * std::log10(4.0), 0.05,
                "four times the ring's power");
    check::near(figure(result, "shared_gain_predicted_mhz_ua"), 2.0 * predicted, 0.01 * predicted, "twice the bus transfer");
  }

  // the gain check fails past 10% either way
  {
    const std::string run_gain = pnoise + " --transfers noise_transfers.txt --measured-gain ";
    const Run close = expect_success(run_gain + std::to_string(1.05 * predicted), "gain 5% above");
    check::near(figure(close, "shared_gain_error_pct"), 100.0 * (1.0 - 1.0 / 1.05), 0.1, "gain error in percent");
    check::near(figure(close, "shared_gain_measured_mhz_ua"), 1.05 * predicted, 1e-5, "measured gain echoed");
    expect_success(run_gain + std::to_string(0.95 * predicted), "gain 5% below");
    expect_failure(run_gain + std::to_string(1.15 * predicted), "measured gain 15% above");
    expect_failure(run_gain + std::to_string(predicted / 1.15), "measured gain 15% below");
    expect_failure(run_gain + std::to_string(-predicted), "measured gain of the other sign");
  }

  // the left-out share is the worst bias point, in either order
  {
    Densities loud_outside = base;
    loud_outside.outside = 1e-24;
    write_raw("noise_point_outside.raw", loud_outside);
    const double share = 1e-24 / (base.ring + base.shared + base.dac + base.bias + 1e-24) * 100.0;
    for (const char* order : {"0.0 noise_point_outside.raw\n0.5 noise_point_a.raw\n",
                              "0.0 noise_point_a.raw\n0.5 noise_point_outside.raw\n"}) {
      check::write_file("noise_points_outside.txt", order);
      const Run result = expect_success("pnoise noise_isf_known.txt --points noise_points_outside.txt --devices"
                                        " noise_known_devices.txt --stages xs1,xs2,xs3 --driver xs3"
                                        " --transfers noise_transfers.txt", "pnoise, loud bench device");
      check::near(figure(result, "noise_left_out_pct"), share, 1e-3 * share, "left-out share of the worst point");
    }
  }

  // missing and garbled inputs of pnoise
  {
    std::string text = transfers_text();
    text.erase(text.rfind("0.5 p2"), text.find('\n', text.rfind("0.5 p2")) - text.rfind("0.5 p2") + 1);
    check::write_file("noise_transfers_short.txt", text);
    expect_failure(pnoise + " --transfers noise_transfers_short.txt", "pnoise with a transfer missing");
    text = transfers_text();
    text.replace(text.find("-0.2"), 4, "-0.x");
    check::write_file("noise_transfers_garbled.txt", text);
    expect_failure(pnoise + " --transfers noise_transfers_garbled.txt", "pnoise with a garbled transfer");
    text = transfers_text();
    text.replace(text.find("node -1"), 7, "node -2");
    check::write_file("noise_transfers_node.txt", text);
    expect_failure(pnoise + " --transfers noise_transfers_node.txt", "pnoise with the node's own transfer off");
    text = transfers_text();
    text.replace(text.find("0.5 p1"), 3, "0.7");
    check::write_file("noise_transfers_phase.txt", text);
    expect_failure(pnoise + " --transfers noise_transfers_phase.txt", "pnoise with a transfer off the bias points");
    expect_failure(pnoise + " --transfers no_such_transfers.txt", "pnoise without transfers");

    write_raw("noise_point_no_shared.raw", base, false);
    check::write_file("noise_points_no_shared.txt", "0.0 noise_point_no_shared.raw\n0.5 noise_point_no_shared.raw\n");
    expect_failure("pnoise noise_isf_known.txt --points noise_points_no_shared.txt --devices noise_known_devices.txt"
                   " --stages xs1,xs2,xs3 --driver xs3 --transfers noise_transfers.txt", "pnoise without a shared device");
    check::write_file("noise_devices_short.txt", "xdco.xs3.xps p1 1\nxdco.xsd p2 1\nxdco.xf0 p3 -1\n");
    expect_failure("pnoise noise_isf_known.txt --points noise_points.txt --devices noise_devices_short.txt"
                   " --stages xs1,xs2,xs3 --driver xs3 --transfers noise_transfers.txt", "pnoise with a device unprobed");
    expect_failure("pnoise noise_isf_known.txt --points noise_points.txt --devices no_such_devices.txt"
                   " --stages xs1,xs2,xs3 --driver xs3 --transfers noise_transfers.txt", "pnoise without devices");
    expect_failure("pnoise noise_isf_known.txt --points noise_points.txt --devices noise_known_devices.txt"
                   " --stages xs1,xs2 --driver xs3 --transfers noise_transfers.txt", "pnoise with the driver not a stage");
    check::write_file("noise_points_missing.txt", "0.0 noise_point_a.raw\n0.5 no_such.raw\n");
    expect_failure("pnoise noise_isf_known.txt --points noise_points_missing.txt --devices noise_known_devices.txt"
                   " --stages xs1,xs2,xs3 --driver xs3 --transfers noise_transfers.txt", "pnoise with a missing raw");
    check::write_file("noise_isf_bad.txt", "0.0 0.3\n0.5 -0.3\n");
    expect_failure("pnoise noise_isf_bad.txt --points noise_points.txt --devices noise_known_devices.txt"
                   " --stages xs1,xs2,xs3 --driver xs3 --transfers noise_transfers.txt", "pnoise without the ISF header");
  }

  // A held inner node vp with the ring node's ISF, bias points at phases 0.25 and 0.75, and
  // a gate line pg. A drawn bus current reaches the ring node and vp at 0.5 each (0.05 * 0.5
  // twice). The line's charge on vp, Q0 at 0.25 and -Q0 at 0.75 per A injected, is a
  // triangle whose slope weighs mean(0.3 cos slope) = 0.3 * 8 Q0 / pi, so with
  // Q0 = 0.015 pi / (2.4 f0) the drawn current loses 0.015: 3 * 0.035 / (2 pi q).
  {
    std::ofstream dump("noise_isf_vp.txt");
    dump.precision(12);
    dump << "# qmax_c 1.2e-14 carrier_hz 1e9\n";
    for (int k = 0; k < 48; ++k)
      dump << k / 48.0 << ' ' << known_gamma(k / 48.0) << " 1e-16\n";
  }
  {
    std::ofstream dump("noise_isf_line.txt");
    dump << "# qmax_c 1.2e-14 carrier_hz 1e9\n";
    for (int k = 0; k < 48; ++k)
      dump << k / 48.0 << " 0.1 1e-16\n";
  }
  {
    std::ofstream dump("noise_isf_vp_other.txt");
    dump << "# qmax_c 2.4e-14 carrier_hz 1e9\n";
    for (int k = 0; k < 48; ++k)
      dump << k / 48.0 << " 0.1 1e-16\n";
  }
  std::string held_transfers;
  for (const char* phase : {"0.25", "0.75"}) {
    const std::string p = phase;
    held_transfers += p + " node -1 0 -1 0\n" + p + " bus 0.5 0 0.2 -0.1\n" + p + " p1 -0.7 0 -0.5 0.1\n" + p +
                      " p2 -0.2 0 -0.1 0\n" + p + " p3 0.1 0 0.05 0\n" + p + " p4 -0.3 0 -0.3 0\n";
    held_transfers += p + " vp vp -1 0 -1 0\n" + p + " bus vp 0.5 0 0 0\n" + p + " p1 vp 0 0 0 0\n" + p +
                      " p2 vp 0 0 0 0\n" + p + " p3 vp 0 0 0 0\n" + p + " p4 vp 0 0 0 0\n";
  }
  check::write_file("noise_held_transfers.txt", held_transfers);
  check::write_file("noise_held_points.txt", "0.25 noise_point_a.raw\n0.25 noise_point_b.raw vp\n"
                                             "0.75 noise_point_b.raw\n0.75 noise_point_a.raw vp\n");
  const double q0 = 0.015 * pi / 2.4e9;
  const double cap = -q0 * 2.0 * pi * 1e7;
  auto line_text = [&](double sign) {
    std::string text;
    for (const char* probe : {"bus", "p1", "p2", "p3", "p4", "node", "vp"}) {
      const double volts = std::string(probe) == "bus" ? sign : 0.0;
      text += std::string("0.25 ") + probe + " pg " + std::to_string(volts) + "\n";
      text += std::string("0.75 ") + probe + " pg " + std::to_string(-volts) + "\n";
    }
    return text;
  };
  check::write_file("noise_lines.txt", line_text(1.0));
  check::write_file("noise_lines_swapped.txt", line_text(-1.0));
  check::write_file("noise_line_caps.txt", "0.25 pg vp 0 " + std::to_string(cap) + " 1e7\n0.75 pg vp 0 " +
                                               std::to_string(cap) + " 1e7\n");
  const std::string held = "pnoise noise_isf_known.txt --points noise_held_points.txt --devices noise_known_devices.txt"
                           " --stages xs1,xs2,xs3 --driver xs3 --transfers noise_held_transfers.txt"
                           " --held vp=noise_isf_vp.txt";
  const double unit_gain = 3.0 / (2.0 * pi * q) * 1e-12;
  {
    const Run plain = expect_success(held, "pnoise with a held inner node");
    check::near(figure(plain, "shared_gain_predicted_mhz_ua"), 0.05 * unit_gain, 0.002 * unit_gain,
                "gain over the ring and inner nodes");
    const Run charged = expect_success(held + " --lines noise_lines.txt --line-caps noise_line_caps.txt",
                                       "pnoise with the gate lines' charge");
    check::near(figure(charged, "shared_gain_predicted_mhz_ua"), 0.035 * unit_gain, 0.002 * unit_gain,
                "gain with the charge on the inner node");
    check::near(figure(charged, "dco_l1m_ring_dbc"), figure(plain, "dco_l1m_ring_dbc"), 1e-6,
                "a ring device without charge is unchanged");
    const Run swapped = expect_success(held + " --lines noise_lines_swapped.txt --line-caps noise_line_caps.txt",
                                       "pnoise with the line voltages reversed");
    check::near(figure(swapped, "shared_gain_predicted_mhz_ua"), 0.065 * unit_gain, 0.002 * unit_gain,
                "gain with the charge reversed");
    const Run checked = expect_success(held + " --lines noise_lines.txt --line-caps noise_line_caps.txt"
                                              " --measured-gain " + std::to_string(0.035 * unit_gain * 1.05),
                                       "held gain check 5% apart");
    check::near(figure(checked, "shared_gain_error_pct"), 100.0 * (1.0 - 1.0 / 1.05), 0.2, "held gain error");
    expect_failure(held + " --lines noise_lines.txt --line-caps noise_line_caps.txt --measured-gain " +
                       std::to_string(0.035 * unit_gain * 1.15),
                   "held gain check 15% apart");
  }
  // the same bus current into a common node with a flat 0.1 counts once, not three times
  {
    std::string common_transfers = held_transfers;
    for (const char* phase : {"0.25", "0.75"}) {
      const std::string p = phase;
      common_transfers += p + " pg pg -1 0 -1 0\n" + p + " bus pg 1 0 0 0\n" + p + " p1 pg 0 0 0 0\n" + p +
                          " p2 pg 0 0 0 0\n" + p + " p3 pg 0 0 0 0\n" + p + " p4 pg 0 0 0 0\n";
    }
    check::write_file("noise_common_transfers.txt", common_transfers);
    check::write_file("noise_common_points.txt", slurp("noise_held_points.txt") +
                                                    "0.25 noise_point_a.raw pg\n0.75 noise_point_b.raw pg\n");
    const Run common = expect_success("pnoise noise_isf_known.txt --points noise_common_points.txt --devices"
                                      " noise_known_devices.txt --stages xs1,xs2,xs3 --driver xs3"
                                      " --transfers noise_common_transfers.txt --held vp=noise_isf_vp.txt"
                                      " --common pg=noise_isf_line.txt", "pnoise with a common node");
    check::near(figure(common, "shared_gain_predicted_mhz_ua"), (0.05 + 0.1 / 3.0) * unit_gain, 0.002 * unit_gain,
                "gain through a common node");
    expect_failure("pnoise noise_isf_known.txt --points noise_common_points.txt --devices noise_known_devices.txt"
                   " --stages xs1,xs2,xs3 --driver xs3 --transfers noise_common_transfers.txt"
                   " --held vp=noise_isf_vp.txt --common vp=noise_isf_line.txt", "a common node named twice");
  }
  {
    expect_failure(held + " --lines noise_lines.txt", "lines without their capacitance");
    expect_failure("pnoise noise_isf_known.txt --points noise_held_points.txt --devices noise_known_devices.txt"
                   " --stages xs1,xs2,xs3 --driver xs3 --transfers noise_held_transfers.txt --held vp",
                   "held node without its ISF");
    expect_failure("pnoise noise_isf_known.txt --points noise_held_points.txt --devices noise_known_devices.txt"
                   " --stages xs1,xs2,xs3 --driver xs3 --transfers noise_held_transfers.txt"
                   " --held vp=noise_isf_vp_other.txt", "held node ISF with another q_max");
    expect_failure("pnoise noise_isf_known.txt --points noise_held_points.txt --devices noise_known_devices.txt"
                   " --stages xs1,xs2,xs3 --driver xs3 --transfers noise_held_transfers.txt"
                   " --held vp=no_such_isf.txt", "held node ISF missing");
    check::write_file("noise_held_points_short.txt", "0.25 noise_point_a.raw\n0.25 noise_point_b.raw vp\n"
                                                     "0.75 noise_point_b.raw\n");
    expect_failure(std::string(held).replace(held.find("noise_held_points.txt"), 21, "noise_held_points_short.txt"),
                   "held node without a summary at one point");
    std::string text = held_transfers;
    text.erase(text.find("0.75 p3 vp"), text.find('\n', text.find("0.75 p3 vp")) - text.find("0.75 p3 vp") + 1);
    check::write_file("noise_held_transfers_short.txt", text);
    expect_failure(std::string(held).replace(held.find("noise_held_transfers.txt"), 24, "noise_held_transfers_short.txt"),
                   "held node without one transfer");
    text = held_transfers;
    text.replace(text.find("0.75 vp vp -1"), 13, "0.75 vp vp -3");
    check::write_file("noise_held_transfers_own.txt", text);
    expect_failure(std::string(held).replace(held.find("noise_held_transfers.txt"), 24, "noise_held_transfers_own.txt"),
                   "held node's own transfer off");
    std::string lines = line_text(1.0);
    lines.erase(lines.find("0.75 p2"), lines.find('\n', lines.find("0.75 p2")) - lines.find("0.75 p2") + 1);
    check::write_file("noise_lines_short.txt", lines);
    expect_failure(held + " --lines noise_lines_short.txt --line-caps noise_line_caps.txt", "a probe without its line");
    check::write_file("noise_line_caps_short.txt", "0.25 pg vp 0 1e-12 1e7\n");
    expect_failure(held + " --lines noise_lines.txt --line-caps noise_line_caps_short.txt",
                   "a line without its capacitance into vp at one point");
    check::write_file("noise_line_caps_node.txt", "0.25 pg vp 0 1e-12 1e7\n0.75 pg vp 0 1e-12 1e7\n"
                                                  "0.25 pg node 0 1e-12 1e7\n");
    expect_failure(held + " --lines noise_lines.txt --line-caps noise_line_caps_node.txt", "a line charging the ring node");
    check::write_file("noise_line_caps_garbled.txt", "0.25 pg vp 0 1e-12 0\n0.75 pg vp 0 1e-12 1e7\n");
    expect_failure(held + " --lines noise_lines.txt --line-caps noise_line_caps_garbled.txt", "a line run at 0 Hz");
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
  expect_failure("isf noise_kicked.txt" + isf_options + " --min-kicks 21", "isf with fewer kicks than asked");
  expect_failure("isf noise_kicked.txt" + isf_options + " --min-kicks 4", "isf asked for too few kicks");
  expect_success("isf noise_kicked.txt" + isf_options + " --min-kicks 10", "isf with ten kicks allowed");
  expect_failure("isf noise_kicked.txt --reference noise_ref.txt --kicks noise_kicks.txt --vdd 1.2 --node 'v(xdco.ra)'"
                 " --edges 'v(xdco.rz)' --cnode 10e-15", "isf with a missing column");
  check::write_file("noise_garbled.txt", "1e3 -100\n1e8 nan\n");
  expect_failure("jitter noise_garbled.txt --carrier 1e9", "jitter on a NaN level");
  expect_failure("jitter noise_flat.txt", "jitter without a carrier");
  check::write_file("noise_edges_short.txt", "a 100e-6 10e-15\n");
  expect_failure("edgenoise noise_edges_short.txt --vdd 1.2 --name tdc", "edgenoise with three columns");
  check::write_file("noise_edges_nan.txt", "a 100e-6 -nan 1e-23\n");
  expect_failure("edgenoise noise_edges_nan.txt --vdd 1.2 --name tdc", "edgenoise with a NaN capacitance");

  return check::result();
}
