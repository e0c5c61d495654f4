#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "cli.hpp"

using namespace cli;

namespace {

// a clean run whose every line is a figure
void expect_figures(const std::string& arguments, const std::string& what)
{
  const Run result = expect_success(arguments, what);
  std::istringstream lines(result.out);
  std::string line;
  while (std::getline(lines, line))
    check::that(line.find(" = ") != std::string::npos, what + ": figure line '" + line + "'");
}

std::string overlap_table()
{
  std::ostringstream out;
  out << "# coarse fine freq_hz\n";
  for (int coarse = 0; coarse < 32; ++coarse) {
    const double bottom = 380e6 + 33e6 * coarse;
    out << coarse << " 0 " << bottom << "\n";
    out << coarse << " 255 " << bottom + (coarse == 12 ? 40e6 : 70e6) << "\n";
  }
  return out.str();
}

// Ring output at 1.0 GHz stepping to 1.04 GHz at 40.25 ns with a 10 ns time constant,
// 20 ps a sample. Its duty cycle falls from 0.5 to 0.31 at 90 ns, which moves only
// the falling edges, and v(outb) is its complement.
std::string settle_wave()
{
  const double t0 = 40.25e-9, tau = 10e-9, f0 = 1e9, f1 = 1.04e9;
  auto phase = [&](double t) {
    if (t < t0)
      return f0 * t;
    return f0 * t0 + f1 * (t - t0) + (f0 - f1) * tau * (1.0 - std::exp(-(t - t0) / tau));
  };
  std::ostringstream out;
  out.precision(12);
  out << " time v(out) v(outb)\n";
  for (int i = 0; i <= 20000; ++i) {
    const double t = i * 20e-12;
    // the warp keeps the rising point and its slope, and moves the falling point to 0.31
    const double cycle = phase(t) - std::floor(phase(t));
    const double warp = t < 90e-9 ? 0.0 : 0.6;
    const double w = cycle + warp * (1.0 - std::cos(2.0 * M_PI * cycle)) / (2.0 * M_PI);
    const double v = 0.6 + 0.6 * std::sin(2.0 * M_PI * w);
    out << t << ' ' << v << ' ' << 1.2 - v << '\n';
  }
  return out.str();
}

// Reference and divided clock with 10 ns period, the divided clock 300 ps late from the edge at 210 ns
std::string phase_wave()
{
  std::ostringstream out;
  out.precision(12);
  out << " time v(ref) v(div)\n";
  auto clock = [](double t, double edge) {
    const double phase = std::fmod(t - edge + 1e-6, 10e-9);
    if (phase < 50e-12)
      return 0.6 + 0.6 * phase / 50e-12;
    if (phase < 5e-9 - 50e-12)
      return 1.2;
    if (phase < 5e-9 + 50e-12)
      return 0.6 - 0.6 * (phase - 5e-9) / 50e-12;
    if (phase < 10e-9 - 50e-12)
      return 0.0;
    return 0.6 - 0.6 * (10e-9 - phase) / 50e-12;
  };
  for (int i = 0; i <= 40000; ++i) {
    const double t = i * 25e-12;
    const int cycle = static_cast<int>(std::floor((t - 2.5e-9) / 10e-9));
    const double error = cycle >= 20 ? 300e-12 * std::exp(-(cycle - 20) / 5.0) : 0.0;
    out << t << ' ' << clock(t, 0.0) << ' ' << clock(t, error) << '\n';
  }
  return out.str();
}

// Clean 1 GHz clock from a 10 ps grid
std::string spur_wave()
{
  std::ostringstream out;
  out.precision(12);
  out << " time v(out)\n";
  for (int i = 0; i <= 20000; ++i) {
    const double t = i * 10e-12;
    const double phase = std::fmod(t, 1e-9);
    const double value = phase < 50e-12 ? 1.2 * phase / 50e-12
                         : phase < 500e-12 ? 1.2
                         : phase < 550e-12 ? 1.2 * (1.0 - (phase - 500e-12) / 50e-12)
                                           : 0.0;
    out << t << ' ' << value << '\n';
  }
  return out.str();
}

// TDC word q0 = 1 with sign high, sampled 70 times
std::string tdc_wave()
{
  std::ostringstream out;
  out.precision(12);
  out << " time v(ref) v(sign) v(lock)";
  for (int i = 0; i < 16; ++i)
    out << " v(q" << i << ")";
  out << '\n';
  for (int n = 0; n < 70; ++n) {
    const double start = n * 10e-9;
    const double offsets[] = {0.0, 0.1e-9, 5e-9, 5.1e-9};
    const double ref[] = {0.0, 1.2, 1.2, 0.0};
    for (int p = 0; p < 4; ++p) {
      out << start + offsets[p] << ' ' << ref[p] << " 1.2 1.2 1.2";
      for (int i = 1; i < 16; ++i)
        out << " 0";
      out << '\n';
    }
  }
  out << 700e-9 << " 0 1.2 1.2 1.2";
  for (int i = 1; i < 16; ++i)
    out << " 0";
  out << '\n';
  return out.str();
}

// Clock with 50 ps ramps whose rising V/2 crossings lie at delay + k * period
double square(double t, double delay, double period)
{
  const double phase = std::fmod(t - delay + 100 * period + 25e-12, period);
  if (phase < 50e-12)
    return 1.2 * phase / 50e-12;
  if (phase < period / 2)
    return 1.2;
  if (phase < period / 2 + 50e-12)
    return 1.2 * (1.0 - (phase - period / 2) / 50e-12);
  return 0.0;
}

// DCO at 1 GHz with edges from 0.2 ns and its divide-by-10 with edges from 0.5 ns, up to 62 ns
std::string count_wave()
{
  std::ostringstream out;
  out.precision(12);
  out << " time v(dco_out) v(div)\n";
  for (int i = 0; i <= 2480; ++i) {
    const double t = i * 25e-12;
    out << t << ' ' << square(t, 0.2e-9, 1e-9) << ' ' << square(t, 0.5e-9, 10e-9) << '\n';
  }
  return out.str();
}

constexpr double correction_start = 200e-9;
constexpr double correction_period = 10e-9;

std::string correction_dump(double error_ps)
{
  std::ostringstream out;
  out.precision(17);
  out << "# time error_ps\n";
  out << correction_start << ' ' << error_ps << '\n';
  out << correction_start + correction_period << ' ' << 0.5 * error_ps << '\n';
  return out.str();
}

// Trace lines at t0 - 2P .. t0 + 3P under the header given, with fine in the second column
std::string correction_trace(const std::string& header, const std::vector<int>& fine)
{
  std::ostringstream out;
  out.precision(17);
  out << header << '\n';
  for (std::size_t i = 0; i < fine.size(); ++i) {
    const double t = correction_start + (static_cast<double>(i) - 2.0) * correction_period;
    out << "3 " << fine[i] << ' ' << t << " 1\n";
  }
  return out.str();
}

}  // namespace

int main(int argc, char** argv)
{
  if (!start(argc, argv, "test_cli PATH_TO_WHELK_MEASURE", "cli"))
    return 2;

  // Inputs
  check::write_file("cli_overlap.txt", overlap_table());
  check::write_file("cli_phase.txt", phase_wave());
  check::write_file("cli_settle.txt", settle_wave());
  check::write_file("cli_spur.txt", spur_wave());
  check::write_file("cli_tdc.txt", tdc_wave());
  check::write_file("cli_count.txt", count_wave());
  check::write_file("cli_power.txt", " time i(vdd) i(vbuf)\n 0 -1e-3 -2e-3\n 1e-6 -1e-3 -2e-3\n 2e-6 -1e-3 -2e-3\n");

  // Help
  {
    const Run result = run("--help");
    check::that(result.status == 0 && result.out.find("usage: whelk_measure") != std::string::npos, "--help");
  }

  // Good inputs
  expect_figures("overlap cli_overlap.txt", "overlap");
  {
    const Run result = run("overlap cli_overlap.txt");
    check::near(figure(result, "worst_band"), 12, 0, "overlap worst_band");
    check::near(figure(result, "band_overlap_min"), 7.0 / 40.0, 1e-6, "overlap band_overlap_min");
    check::near(figure(result, "f_min_mhz"), 380.0, 1e-6, "overlap f_min_mhz");
  }

  {
    std::ostringstream seams;
    seams << "# coarse fine freq_hz\n1 255 " << 380e6 + 33e6 + 70e6 << '\n';
    for (int coarse = 2; coarse <= 18; ++coarse)
      seams << coarse << " 0 " << 380e6 + 33e6 * coarse << '\n'
            << coarse << " 255 " << 380e6 + 33e6 * coarse + (coarse == 12 ? 40e6 : 70e6) << '\n';
    seams << "19 0 " << 380e6 + 33e6 * 19 << '\n';
    check::write_file("cli_seams.txt", seams.str());
    check::write_file("cli_seams_short.txt", seams.str().substr(0, seams.str().rfind("19 0")));
  }
  expect_figures("overlap cli_seams.txt --bands seams", "overlap of seams");
  {
    const Run result = run("overlap cli_seams.txt --bands seams");
    check::near(figure(result, "worst_band"), 12, 0, "seam overlap worst_band");
    check::near(figure(result, "band_overlap_min"), 7.0 / 40.0, 1e-6, "seam overlap band_overlap_min");
    check::near(figure(result, "counted_seams"), 16, 0, "seam overlap counted_seams");
    const Run whole = run("overlap cli_overlap.txt --bands seams");
    check::near(figure(whole, "band_overlap_min"), 7.0 / 40.0, 1e-6, "seam overlap of the whole table");
  }
  expect_failure("overlap cli_seams.txt", "a seam table read as a whole table");
  expect_failure("overlap cli_seams_short.txt --bands seams", "seam table without the band above the seams");
  expect_failure("overlap cli_seams.txt --bands some", "unknown band choice");

  // 10 ns ln 100 = 46.05 ns after the step, plus up to one period
  expect_figures("settle cli_settle.txt --vdd 1.2 --step-at 40.25e-9 --dump cli_settle_dump.txt", "settle");
  {
    const Run result = run("settle cli_settle.txt --vdd 1.2 --step-at 40.25e-9");
    check::near(figure(result, "settle_ns"), 46.05 + 0.5, 0.6, "settle settle_ns");
    check::near(figure(result, "initial_mhz"), 1000.0, 0.01, "settle initial_mhz");
    check::near(figure(result, "final_mhz"), 1040.0, 0.01, "settle final_mhz");
    check::near(figure(result, "step_mhz"), 40.0, 0.02, "settle step_mhz");
    // the falling edges jump at 90 ns, long after the rising ones have settled
    const Run falling = run("settle cli_settle.txt --vdd 1.2 --step-at 40.25e-9 --column 'v(outb)'");
    check::that(falling.status != 0 || figure(falling, "settle_ns") > 49.0, "settle reads the rising edges only");
    const Run wide = run("settle cli_settle.txt --vdd 1.2 --step-at 40.25e-9 --band-pct 10");
    check::near(figure(wide, "settle_ns"), 23.03 + 0.5, 0.6, "settle with a 10 % band");
  }
  expect_failure("settle cli_settle.txt --vdd 1.2 --step-at 2e-9", "settle with no periods before the step");
  // read as a start at 40.25 ns, the 40 MHz left settles into 1 % of 1.04 GHz after 10 ns ln(40 / 10.4)
  expect_figures("settle cli_settle.txt --vdd 1.2 --start-at 40.25e-9", "settle from a start");
  {
    const Run result = run("settle cli_settle.txt --vdd 1.2 --start-at 40.25e-9");
    check::near(figure(result, "settle_ns"), 13.47 + 0.5, 0.6, "settle from a start, settle_ns");
    check::near(figure(result, "final_mhz"), 1040.0, 0.01, "settle from a start, final_mhz");
  }
  expect_failure("settle cli_settle.txt --vdd 1.2 --step-at 40.25e-9 --start-at 40.25e-9", "settle with both times");
  expect_failure("settle cli_settle.txt --vdd 1.2", "settle with neither time");
  expect_failure("settle cli_settle.txt --vdd 1.2 --step-at 40.25e-9 --average 0", "settle spans of no period");
  expect_failure("settle cli_settle.txt --vdd 1.2 --step-at 40.25e-9 --column 'v(x)'", "settle on a missing column");
  expect_failure("settle cli_power.txt --vdd 1.2 --step-at 1e-7 --column 'i(vdd)'", "settle on a record without edges");
  expect_failure("settle no_such_wave.txt --vdd 1.2 --step-at 1e-7", "settle on a missing file");
  check::write_file("cli_settle_garbled.txt", " time v(out)\n 0 0\n 1e-9 1.2\n 2e-9 high\n");
  expect_failure("settle cli_settle_garbled.txt --vdd 1.2 --step-at 1e-9", "settle on a garbled file");

  // A start at 0.5 GHz for 200 ns, then 1 GHz for 300 ns, tabled every 10 ns
  {
    std::ostringstream dump;
    dump << "# time freq_hz\n";
    for (int i = 1; i <= 100; ++i)
      dump << 2e-9 * i << " 5e8\n";
    for (int i = 1; i <= 300; ++i)
      dump << 200e-9 + 1e-9 * i << " 1e9\n";
    check::write_file("cli_start.freq", dump.str());
    check::write_file("cli_start_garbled.freq", "# time freq_hz\n1e-9 1e9\n2e-9 fast\n");
  }
  expect_figures("start-table cli_start.freq --start-at 0 --step-ns 10", "start-table");
  {
    const Run result = run("start-table cli_start.freq --start-at 0 --step-ns 10");
    check::near(figure(result, "dco_restart_step_ns"), 10, 0, "start-table step");
    check::near(figure(result, "dco_restart_points"), 50, 0, "start-table points up to the last span's middle");
    check::near(figure(result, "dco_restart_ratio_000"), 0.5, 1e-9, "start-table at the start");
    check::near(figure(result, "dco_restart_ratio_019"), 0.5, 1e-9, "start-table at 190 ns");
    check::near(figure(result, "dco_restart_ratio_020"), 0.5 + 0.5 * 1.0 / 1.5, 1e-6, "start-table between the rates");
    check::near(figure(result, "dco_restart_ratio_030"), 1.0, 1e-9, "start-table at 300 ns");
    check::near(figure(result, "start_final_mhz"), 1000.0, 1e-6, "start-table final value");
    const Run later = run("start-table cli_start.freq --start-at 100e-9 --step-ns 20");
    check::near(figure(later, "dco_restart_ratio_005"), 0.5 + 0.5 * 1.0 / 1.5, 1e-6, "start-table from a later start");
    check::near(figure(later, "dco_restart_ratio_004"), 0.5, 1e-9, "start-table from a later start, before the change");
  }
  expect_failure("start-table cli_start.freq --start-at 0", "start-table without a step");
  expect_failure("start-table cli_start.freq --start-at 0 --step-ns 0", "start-table with a zero step");
  expect_failure("start-table cli_start.freq --start-at 480e-9 --step-ns 10", "start-table with too few spans after the start");
  expect_failure("start-table cli_start_garbled.freq --start-at 0 --step-ns 10", "start-table on a garbled dump");
  expect_failure("start-table no_such_dump.freq --start-at 0 --step-ns 10", "start-table on a missing dump");

  expect_figures("phase cli_phase.txt --vdd 1.2 --step-at 205e-9 --step-ps 300 --dump cli_phase_dump.txt", "phase");
  {
    const Run result = run("phase cli_phase.txt --vdd 1.2 --step-at 205e-9 --step-ps 300");
    check::near(figure(result, "initial_error_ps"), 300.0, 1e-3, "phase initial_error_ps");
    check::near(figure(result, "final_error_ps"), 0.0, 1e-3, "phase final_error_ps");
    check::near(figure(result, "overshoot_pct"), 0.0, 1e-3, "phase overshoot_pct");
    // 300 exp(-j/5) <= 30 from j = 12, the edge at 330 ns
    check::near(figure(result, "settling_ns"), 125.0, 1e-6, "phase settling_ns");
    const Run swapped = run("phase cli_phase.txt --vdd 1.2 --step-at 205e-9 --step-ps 300 --ref 'v(div)' --div 'v(ref)'");
    check::near(figure(swapped, "initial_error_ps"), -300.0, 1e-3, "phase with clocks swapped");
    const Run banded = run("phase cli_phase.txt --vdd 1.2 --step-at=205e-9 --step-ps=300 --band-ps=60");
    check::near(figure(banded, "settling_ns"), 95.0, 1e-6, "phase settling_ns within 60 ps");
    check::that(slurp("cli_phase_dump.txt").find("# time error_ps") == 0, "phase dump header");
  }

  // Reading the phase dump back
  {
    std::istringstream dump(slurp("cli_phase_dump.txt"));
    std::string header;
    double first_edge = 0.0;
    std::getline(dump, header);
    dump >> first_edge;
    std::ostringstream trace;
    trace.precision(17);
    trace << "# time fine\n" << first_edge - 10e-9 << " 80\n" << first_edge + 10e-9 << " 81\n";
    check::write_file("cli_phase_trace.txt", trace.str());
    const Run result = run("correction cli_phase_dump.txt --trace cli_phase_trace.txt");
    check::that(result.status == 0, "correction on the phase dump (stderr: " + result.err + ")");
    check::near(figure(result, "fine_before"), 80, 0, "correction fine_before from the phase dump");
    check::near(figure(result, "fine_after"), 81, 0, "correction fine_after from the phase dump");
  }

  // A record too short for the settling figures still dumps its errors
  {
    std::remove("cli_phase_short.txt");
    expect_failure("phase cli_phase.txt --vdd 1.2 --step-at 905e-9 --from 905e-9 --step-ps 300 --dump cli_phase_short.txt",
                   "phase on nine cycles");
    std::istringstream dump(slurp("cli_phase_short.txt"));
    std::string line;
    int points = 0;
    double first_edge = 0.0;
    std::getline(dump, line);
    check::that(line == "# time error_ps", "short phase dump header");
    while (std::getline(dump, line))
      if (points++ == 0)
        first_edge = std::stod(line.substr(0, line.find(' ')));
    check::that(points >= 8 && points <= 10, "short phase dump holds the nine or so edges, got " + std::to_string(points));
    check::near(first_edge, 910e-9, 0.1e-9, "short phase dump starts at the first edge after the step");
  }

  expect_figures("spur cli_spur.txt --vdd 1.2 --fref 100e6 --from 20e-9", "spur");
  {
    const Run result = run("spur cli_spur.txt --vdd 1.2 --fref 100e6 --from 20e-9");
    check::near(figure(result, "f_out_mhz"), 1000.0, 1e-6, "spur f_out_mhz");
    check::that(figure(result, "spur_dbc") < -100.0, "spur of a clean clock");
  }

  expect_figures("tdc cli_tdc.txt --vdd 1.2 --dump cli_tdc_dump.txt", "tdc");
  {
    const Run result = run("tdc cli_tdc.txt --vdd 1.2");
    check::near(figure(result, "cycles"), 70, 0, "tdc cycles");
    check::near(figure(result, "locked"), 1, 0, "tdc locked");
    check::near(figure(result, "k_max_last64"), 1, 0, "tdc k_max_last64");
    check::near(figure(result, "e_mean_last64"), 3, 0, "tdc e_mean_last64");
    check::near(figure(result, "bubbles"), 0, 0, "tdc bubbles");
    check::that(slurp("cli_tdc_dump.txt").find("# time sign k e lock\n") == 0, "tdc dump header");
  }

  expect_figures("power cli_power.txt --vdd 1.2 --from 0.5e-6 --to 1.5e-6", "power");
  check::near(figure(run("power cli_power.txt --vdd 1.2 --from 0.5e-6 --to 1.5e-6"), "power_mw"), 1.2, 1e-9,
              "power_mw");
  check::near(figure(run("power cli_power.txt --vdd 1.2 --from 0 --to 2e-6 --column 'i(vbuf)'"), "power_mw"), 2.4,
              1e-9, "power_mw of another column");

  expect_figures("count cli_count.txt --vdd 1.2", "count");
  {
    const Run result = run("count cli_count.txt --vdd 1.2");
    check::near(figure(result, "periods"), 6, 0, "count periods");
    check::near(figure(result, "count_min"), 10, 0, "count count_min");
    check::near(figure(result, "count_max"), 10, 0, "count count_max");
    check::near(figure(result, "clock_edges"), 62, 0, "count clock_edges");
    check::near(figure(result, "divided_edges"), 7, 0, "count divided_edges");
    const Run later = run("count cli_count.txt --vdd 1.2 --from 5e-9");
    check::near(figure(later, "periods"), 5, 0, "count periods from 5 ns");
    check::near(figure(later, "clock_edges"), 57, 0, "count clock_edges from 5 ns");
    check::near(figure(later, "divided_edges"), 6, 0, "count divided_edges from 5 ns");
    const Run swapped = run("count cli_count.txt --vdd 1.2 --clock 'v(div)' --divided 'v(dco_out)'");
    check::near(figure(swapped, "count_min"), 0, 0, "count_min with clocks swapped");
    check::near(figure(swapped, "count_max"), 1, 0, "count_max with clocks swapped");
  }

  const std::string trace_header = "# e fine time lock";
  check::write_file("cli_dump_late.txt", correction_dump(150.0));
  check::write_file("cli_dump_early.txt", correction_dump(-150.0));
  check::write_file("cli_trace_rising.txt", correction_trace(trace_header, {90, 100, 100, 104, 106, 120}));
  check::write_file("cli_trace_falling.txt", correction_trace(trace_header, {110, 100, 100, 97, 94, 80}));
  expect_figures("correction cli_dump_late.txt --trace cli_trace_rising.txt", "correction");
  {
    const Run result = run("correction cli_dump_late.txt --trace cli_trace_rising.txt");
    check::near(figure(result, "start_error_ps"), 150.0, 1e-9, "correction start_error_ps");
    check::near(figure(result, "fine_before"), 100, 0, "correction fine_before");
    check::near(figure(result, "fine_after"), 106, 0, "correction fine_after at t0 + 2P");
    check::near(figure(result, "correction_codes"), 6, 0, "correction_codes");
    check::near(figure(result, "correction_right"), 1, 0, "late clock with fine rising");
    const Run falling = run("correction cli_dump_late.txt --trace cli_trace_falling.txt");
    check::near(figure(falling, "correction_codes"), -6, 0, "correction_codes falling");
    check::near(figure(falling, "correction_right"), 0, 0, "late clock with fine falling");
    const Run early = run("correction cli_dump_early.txt --trace cli_trace_falling.txt");
    check::near(figure(early, "start_error_ps"), -150.0, 1e-9, "early start_error_ps");
    check::near(figure(early, "correction_right"), 1, 0, "early clock with fine falling");
    const Run early_rising = run("correction cli_dump_early.txt --trace cli_trace_rising.txt");
    check::near(figure(early_rising, "correction_right"), 0, 0, "early clock with fine rising");
    const Run short_period = run("correction cli_dump_late.txt --trace cli_trace_rising.txt --period 5e-9");
    check::near(figure(short_period, "fine_after"), 104, 0, "correction fine_after with a 5 ns period");
  }
  {
    std::ostringstream trace;
    trace.precision(17);
    trace << "# time fine\n" << correction_start - correction_period << " 100\n"
          << correction_start + correction_period << " 104\n"
          << std::nextafter(correction_start + 2 * correction_period, 1.0) << " 106\n";
    check::write_file("cli_trace_past.txt", trace.str());
    const Run result = run("correction cli_dump_late.txt --trace cli_trace_past.txt");
    check::near(figure(result, "fine_after"), 104, 0, "correction line just past t0 + 2P");
  }

  // Missing and garbled inputs
  check::write_file("cli_bad_header.txt", " 0 1 2\n 1e-9 1 2\n 2e-9 1 2\n");
  check::write_file("cli_non_numeric.txt", " time i(vdd)\n 0 -1e-3\n 1e-6 -1e-3x\n 2e-6 -1e-3\n");
  check::write_file("cli_short_row.txt", " time i(vdd) i(vbuf)\n 0 -1e-3 -2e-3\n 1e-6 -1e-3\n 2e-6 -1e-3 -2e-3\n");
  check::write_file("cli_time_back.txt", " time i(vdd)\n 0 -1e-3\n 2e-6 -1e-3\n 1e-6 -1e-3\n");
  check::write_file("cli_count_garbled.txt", " time v(dco_out) v(div)\n 0 0 0\n 1e-9 1.2 O\n 2e-9 0 1.2\n");
  check::write_file("cli_trace_garbled.txt", "# time fine\n1.9e-07 100\n2.1e-07 1O4\n");
  check::write_file("cli_trace_no_fine.txt", "# time coarse\n1.9e-07 10\n2.1e-07 10\n");
  check::write_file("cli_trace_back.txt", "# time fine\n1.9e-07 100\n2.1e-07 104\n2.0e-07 104\n");
  check::write_file("cli_trace_short_row.txt", "# time fine\n1.9e-07 100\n2.1e-07\n");
  check::write_file("cli_trace_late.txt", "# time fine\n2.1e-07 100\n2.2e-07 104\n");
  check::write_file("cli_one_point.txt", " time i(vdd)\n 0 -1e-3\n");
  check::write_file("cli_short_table.txt", "0 0 380e6\n0 255 450e6\n1 0 413e6\n");
  check::write_file("cli_garbled_table.txt", "0 0 380e6\n0 255\n");

  // wander on a phase dump: 70 points, the last 64 alternating +5 and -5 ps after a 300 ps start
  {
    std::ostringstream dump;
    dump << "# time error_ps\n";
    for (int j = 0; j < 70; ++j)
      dump << 1e-6 + j * 10e-9 << ' ' << (j < 6 ? 300.0 : (j % 2 ? 5.0 : -5.0) + 2.0) << '\n';
    check::write_file("cli_wander.txt", dump.str());
    expect_figures("wander cli_wander.txt", "wander");
    const Run result = run("wander cli_wander.txt");
    check::near(figure(result, "cycles"), 64, 0, "wander cycles");
    check::near(figure(result, "wander_mean_ps"), 2.0, 1e-9, "wander mean");
    check::near(figure(result, "wander_rms_ps"), 5.0, 1e-9, "wander rms");
    check::near(figure(result, "wander_p2p_ps"), 10.0, 1e-9, "wander peak to peak");
    const Run longer = run("wander cli_wander.txt --last 65");
    check::near(figure(longer, "wander_p2p_ps"), 303.0, 1e-9, "wander over 65 points reaches the start");
    expect_failure("wander cli_wander.txt --last 71", "wander longer than the dump");
    expect_failure("wander cli_wander.txt --last 2.5", "fractional wander length");
    check::write_file("cli_wander_garbled.txt", "# time error_ps\n1e-6 five\n");
    expect_failure("wander cli_wander_garbled.txt --last 2", "garbled phase dump");
    expect_failure("wander no_such_dump.txt", "missing phase dump");
  }

  expect_failure("", "no command");
  expect_failure("frobnicate cli_power.txt", "unknown command");
  expect_failure("overlap no_such_table.txt", "missing table");
  expect_failure("overlap cli_short_table.txt", "short table");
  expect_failure("overlap cli_garbled_table.txt", "garbled table");
  expect_failure("power no_such_wave.txt --vdd 1.2 --from 0 --to 1e-6", "missing waveform");
  expect_failure("power cli_bad_header.txt --vdd 1.2 --from 0 --to 1e-9", "bad header");
  expect_failure("power cli_non_numeric.txt --vdd 1.2 --from 0 --to 1e-6", "non-numeric field");
  expect_failure("power cli_short_row.txt --vdd 1.2 --from 0 --to 1e-6", "short row");
  expect_failure("power cli_time_back.txt --vdd 1.2 --from 0 --to 1e-6", "time going back");
  expect_failure("power cli_one_point.txt --vdd 1.2 --from 0 --to 0", "one point");
  expect_failure("power cli_power.txt --vdd 1.2 --from 0 --to 3e-6", "window past the record");
  expect_failure("power cli_power.txt --vdd 1.2 --from 0 --to 1e-6 --column 'i(vx)'", "missing column");
  expect_failure("power cli_power.txt --from 0 --to 1e-6", "missing --vdd");
  expect_failure("power cli_power.txt --vdd one --from 0 --to 1e-6", "non-numeric --vdd");
  expect_failure("power cli_power.txt --vdd 1.2 --from 0 --to 1e-6 --bogus 1", "unknown option");
  expect_failure("power cli_power.txt --vdd 1.2 --from 0 --to", "option without a value");
  expect_failure("power --vdd 1.2 --from 0 --to 1e-6", "no file");
  expect_failure("phase cli_power.txt --vdd 1.2 --step-at 0 --step-ps 300", "phase on a file without clocks");
  expect_failure("phase cli_phase.txt --vdd 1.2 --step-at 1.5e-6 --step-ps 300", "phase step past the record");
  expect_failure("spur cli_spur.txt --vdd 1.2 --fref 100e6 --from 150e-9", "spur record under 8 periods");
  expect_failure("spur cli_spur.txt --vdd 1.2 --fref 100e6 --harmonics 0", "spur with no harmonics");
  expect_failure("tdc cli_tdc.txt --vdd 1.2 --from 100e-9", "tdc with 60 words");
  expect_failure("tdc cli_phase.txt --vdd 1.2", "tdc on a file without the word");
  expect_failure("tdc cli_tdc.txt --vdd 1.2 --dump no_such_dir/dump.txt", "tdc dump to a missing folder");
  expect_failure("count no_such_wave.txt --vdd 1.2", "count on a missing file");
  expect_failure("count cli_count_garbled.txt --vdd 1.2", "count on a garbled file");
  expect_failure("count cli_power.txt --vdd 1.2", "count on a file without the clocks");
  expect_failure("count cli_count.txt --vdd 1.2 --divided 'v(nope)'", "count with a missing divided column");
  expect_failure("count cli_count.txt --vdd 1.2 --clock 'v(nope)'", "count with a missing clock column");
  expect_failure("count cli_count.txt --vdd 1.2 --from 55e-9", "count with one divided edge");
  expect_failure("count cli_count.txt", "count without --vdd");
  expect_failure("correction cli_dump_late.txt", "correction without --trace");
  expect_failure("correction no_such_dump.txt --trace cli_trace_rising.txt", "correction on a missing dump");
  expect_failure("correction cli_dump_late.txt --trace no_such_trace.txt", "correction on a missing trace");
  expect_failure("correction cli_trace_rising.txt --trace cli_dump_late.txt", "correction with the files swapped");
  expect_failure("correction cli_non_numeric.txt --trace cli_trace_rising.txt", "correction on a waveform");
  expect_failure("correction cli_dump_late.txt --trace cli_trace_garbled.txt", "correction on a garbled trace");
  expect_failure("correction cli_dump_late.txt --trace cli_trace_no_fine.txt", "correction on a trace without fine");
  expect_failure("correction cli_dump_late.txt --trace cli_trace_back.txt", "correction on a trace going back");
  expect_failure("correction cli_dump_late.txt --trace cli_trace_short_row.txt", "correction on a short trace row");
  expect_failure("correction cli_dump_late.txt --trace cli_trace_late.txt", "correction with no trace line before t0");
  expect_failure("correction cli_dump_late.txt --trace cli_trace_rising.txt --period 0", "correction with zero period");


  // TDC table: edges at +29 and -41 ps and the flip at +5 ps, written as model parameters
  {
    std::string table = "# offset_ps count sign\n";
    for (int offset = -360; offset <= 360; offset += 2) {
      const int k = offset >= 29 ? 1 + (offset - 29) / 30 : offset <= -41 ? 1 + (-41 - offset) / 30 : 0;
      table += std::to_string(offset) + " " + std::to_string(k > 16 ? 16 : k) + " " + (offset > 5 ? "1" : "0") + "\n";
    }
    check::write_file("cli_tdc_table.txt", table);
    check::write_file("cli_tdc_table_garbled.txt", "# offset_ps count sign\n-10 1 0\n0 0\n10 1 1\n");
    const Run result = expect_success("tdc-table cli_tdc_table.txt --params cli_tdc_table.params", "tdc-table");
    check::near(figure(result, "table_points"), 361, 0, "tdc-table points");
    check::near(figure(result, "edge_plus_ps"), 29.0, 1e-9, "tdc-table late edge");
    check::near(figure(result, "edge_minus_ps"), -41.0, 1e-9, "tdc-table early edge");
    check::near(figure(result, "sign_flip_ps"), 5.0, 1e-9, "tdc-table sign flip");
    const std::string params = slurp("cli_tdc_table.params");
    check::that(params.rfind("tdc_table_points 361\n", 0) == 0, "tdc-table parameters start with the point count");
    check::that(params.find("tdc_table_offset_ps_180 0\ntdc_table_count_180 0\ntdc_table_sign_180 0\n") != std::string::npos,
                "tdc-table point 180 at 0 ps");
    check::that(params.find("tdc_table_count_360 12\ntdc_table_sign_360 1\n") != std::string::npos,
                "tdc-table last point k = 12, late");
  }
  expect_failure("tdc-table cli_tdc_table_garbled.txt", "tdc-table on a garbled table");
  expect_failure("tdc-table no_such_table.txt", "tdc-table on a missing table");
  expect_failure("tdc-table cli_tdc_table.txt --span-ps 400", "tdc-table short of its span");

  // TDC words against the phase errors of their edges
  {
    check::write_file("cli_words_phase.txt", "# time error_ps\n1e-7 150\n1.1e-7 -20\n1.2e-7 8\n1.3e-7 -90\n");
    check::write_file("cli_words_trace.txt",
                      "# time fine e acc kp ki lock boost dth coarse active\n"
                      "9.5e-8 100 33 0 0 0 0 0 0 8 0\n1.05e-7 100 33 0 0 0 0 0 0 8 1\n"
                      "1.15e-7 100 11 0 0 0 0 0 3 8 1\n1.25e-7 100 -1 0 0 0 0 0 7 8 1\n"
                      "1.35e-7 100 1 0 0 0 0 0 0 8 1\n1.45e-7 100 -5 0 0 0 0 0 0 8 1\n");
    const Run result =
        expect_success("tdc-words cli_words_trace.txt --phase cli_words_phase.txt --dither-ps 4 --table cli_words.table",
                       "tdc-words");
    check::near(figure(result, "words"), 4, 0, "tdc-words pairs four edges");
    check::near(figure(result, "early_k1_max_ps"), -90.0, 1e-9, "tdc-words k = 2 at -90 ps");
    check::near(figure(result, "k0_min_ps"), -32.0, 1e-9, "tdc-words lowest k = 0 offset, less 3 dither codes");
    check::near(figure(result, "sign1_min_ps"), -20.0, 1e-9, "tdc-words lowest offset read late, less 7 codes");
    check::near(figure(result, "late_k1_min_ps"), 150.0, 1e-9, "tdc-words k = 5 at 150 ps");
    check::that(slurp("cli_words.table").find("\n-90 2 0\n-32 0 0\n-20 0 1\n150 5 1\n") != std::string::npos,
                "tdc-words table sorted by offset");
  }
  expect_failure("tdc-words cli_words_trace.txt --phase cli_words_phase.txt", "tdc-words without the dither step");
  expect_failure("tdc-words cli_words_trace.txt --dither-ps 4", "tdc-words without the phase record");
  expect_failure("tdc-words cli_dump_late.txt --phase cli_words_phase.txt --dither-ps 4", "tdc-words on a trace without e");
  expect_failure("tdc-words cli_words_trace.txt --phase no_such_phase.txt --dither-ps 4", "tdc-words on a missing record");

  return check::result();
}
