#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "check.hpp"
#include "sim/blocks.hpp"
#include "sim/engine.hpp"
#include "sim/params.hpp"

using namespace whelk::sim;

namespace {

constexpr double period = 10e-9;
constexpr int change_edge = 300;  // rising edge that applies band 4
constexpr int strobe_edges = 16;

// DCO on at band 3 from the first edge with the strobe, band 4 from
// change_edge with the strobe again or, as a tracking step in lock, without
// it, divider held
class StepController : public Controller {
public:
  explicit StepController(bool strobed) : strobed_(strobed) {}

  ControllerOutputs evaluate(const ControllerInputs& inputs) override
  {
    if (inputs.clk && !last_clk_)
      ++rises_;
    last_clk_ = inputs.clk;
    ControllerOutputs out;
    out.dco_en = rises_ >= 1;
    out.coarse = rises_ >= change_edge ? 4 : 3;
    out.dco_byp = (rises_ >= 1 && rises_ < 1 + strobe_edges) ||
                  (strobed_ && rises_ >= change_edge && rises_ < change_edge + strobe_edges);
    out.fine = 100;
    return out;
  }

private:
  bool strobed_ = true;
  int rises_ = 0;
  bool last_clk_ = false;
};

// DCO on at band 3 from the first edge, band 4 from change_edge with the
// strobe, off from stop_edge and on again without a strobe from
// restart_edge
constexpr int stop_edge = 305;
constexpr int restart_edge = 310;

class RestartController : public Controller {
public:
  ControllerOutputs evaluate(const ControllerInputs& inputs) override
  {
    if (inputs.clk && !last_clk_)
      ++rises_;
    last_clk_ = inputs.clk;
    ControllerOutputs out;
    out.dco_en = rises_ >= 1 && (rises_ < stop_edge || rises_ >= restart_edge);
    out.coarse = rises_ >= change_edge ? 4 : 3;
    out.dco_byp = rises_ >= change_edge && rises_ < stop_edge;
    out.fine = 100;
    return out;
  }

private:
  int rises_ = 0;
  bool last_clk_ = false;
};

// bands 30 MHz apart from 900 MHz at fine 0, 0.2 MHz a code
std::string parameters(const std::string& fast_ns, const std::string& slow_ns)
{
  std::string text = "dco_table_vdd_v 1.2\ndco_table_temp_c 27\ndco_tempco_per_k 0\ndco_supply_per_v 0\n";
  for (int c = 0; c < 32; ++c) {
    char line[96];
    std::snprintf(line, sizeof line, "dco_fine0_mhz_%02d %.17g\ndco_fine255_mhz_%02d %.17g\n", c, 900.0 + 30.0 * c, c,
                  900.0 + 30.0 * c + 51.0);
    text += line;
  }
  text += "tdc_step_ps 25\ntdc_first_edge_late_ps 25\ntdc_first_edge_early_ps 25\ntdc_sign_offset_ps 0\n";
  text += "tdc_dither_ps_per_code 3\ndivider_high_cycles 3\ndivider_delay_ps 300\n";
  text += "dco_jitter_fs 0\ndco_flicker_corner_hz 0\ntdc_noise_fs 0\n";
  text += "dco_coarse_tau_fast_ns " + fast_ns + "\ndco_coarse_tau_slow_ns " + slow_ns + "\n";
  text += "dco_restart_points 0\n";
  return text;
}

// the same with a restart table in place of the start at once
std::string with_restart(const std::string& table)
{
  std::string text = parameters("40", "500");
  text.replace(text.find("dco_restart_points 0\n"), 21, table);
  return text;
}

// DCO cycles in each of the first reference periods after the start
std::vector<double> start_cycles(const std::string& text, int periods)
{
  const Parameters values = Parameters::parse(text, "restart");
  const TableDco dco(values);
  const Tdc tdc(values);
  const DividerModel divider(values);
  StepController controller(true);
  Loop loop(dco, tdc, divider, values, controller, Reference{}, Settings{});
  loop.run_to_cycle(periods + 2);
  std::vector<double> cycles;
  for (int i = 0; i < periods; ++i)
    cycles.push_back(loop.cycles().at(i + 1).dco_phase - loop.cycles().at(i).dco_phase);
  return cycles;
}

// DCO cycles from edge a to edge b after the change, for the first-order lag
// behind a strobe of the given length
double expected_cycles(double a, double b, double settled_hz, double step_hz, double tau_fast, double tau_slow,
                       int strobe_length)
{
  const double strobe_end = strobe_length * period;
  double cycles = settled_hz * (b - a);
  const double lag_end = step_hz * std::exp(-strobe_end / tau_fast);
  if (a < strobe_end) {
    const double end = std::fmin(b, strobe_end);
    cycles += step_hz * tau_fast * (std::exp(-a / tau_fast) - std::exp(-end / tau_fast));
  }
  if (b > strobe_end) {
    const double start = std::fmax(a, strobe_end);
    cycles += lag_end * tau_slow * (std::exp(-(start - strobe_end) / tau_slow) - std::exp(-(b - strobe_end) / tau_slow));
  }
  return cycles;
}

// Largest difference in DCO cycles a reference period between a run and the
// first-order law with the given time constants
double worst_cycle_error(const std::string& fast_ns, const std::string& slow_ns, double law_fast, double law_slow,
                         bool strobed = true, int law_strobe = strobe_edges)
{
  const Parameters values = Parameters::parse(parameters(fast_ns, slow_ns), "settling");
  const TableDco dco(values);
  const Tdc tdc(values);
  const DividerModel divider(values);
  StepController controller(strobed);
  Loop loop(dco, tdc, divider, values, controller, Reference{}, Settings{});
  loop.run_to_cycle(change_edge + 200);

  const double settled = dco.frequency_hz(4, 100.0, 1.2, 27.0);
  const double step = dco.frequency_hz(3, 100.0, 1.2, 27.0) - settled;
  const auto& cycles = loop.cycles();
  const double origin = cycles.at(change_edge - 1).ref_time;
  double worst = 0.0;
  for (int i = change_edge - 1; i < change_edge + 150; ++i) {
    const double a = cycles.at(i).ref_time - origin;
    const double b = cycles.at(i + 1).ref_time - origin;
    const double run = cycles.at(i + 1).dco_phase - cycles.at(i).dco_phase;
    worst = std::fmax(worst, std::fabs(run - expected_cycles(a, b, settled, step, law_fast, law_slow, law_strobe)));
  }
  return worst;
}

}  // namespace

int main()
{
  // the block alone: a 30 MHz step down, 20 ns strobed, 2 us unstrobed
  CoarseSettling block(20e-9, 2e-6);
  block.set_bypass(true);
  block.advance(0.0, true);
  block.change(930e6, 900e6);
  check::near(block.lag_hz(), 30e6, 1e-6, "the lag takes the whole step");
  check::near(block.lag_hz_at(20e-9), 30e6 * std::exp(-1.0), 1e-3, "one fast time constant");
  check::near(block.lag_hz_at(40e-9), 30e6 * std::exp(-2.0), 1e-3, "two fast time constants");
  block.advance(160e-9, true);
  check::near(block.lag_hz(), 30e6 * std::exp(-8.0), 1e-3, "end of a 160 ns strobe");
  block.set_bypass(false);
  check::near(block.lag_hz_at(2160e-9), 30e6 * std::exp(-9.0), 1e-3, "one slow time constant after the strobe");
  block.advance(1160e-9, false);
  check::near(block.lag_hz(), 30e6 * std::exp(-8.0), 1e-3, "the lag does not decay while the DCO is stopped");
  block.advance(3160e-9, true);
  check::near(block.lag_hz(), 30e6 * std::exp(-9.0), 1e-3, "and the slow decay goes on once it runs");

  // unequal steps in both directions, and a time constant of zero
  CoarseSettling up(20e-9, 2e-6);
  up.set_bypass(true);
  up.advance(0.0, true);
  up.change(900e6, 960e6);
  check::near(up.lag_hz_at(20e-9), -60e6 * std::exp(-1.0), 1e-3, "a two-band step up lags below");
  CoarseSettling instant(0.0, 0.0);
  instant.advance(0.0, true);
  instant.change(900e6, 930e6);
  check::that(instant.lag_hz_at(1e-15) == 0.0, "zero time constants settle at once");

  // the engine against the law, and against the law at twice either time constant
  // A 40 ns bypass leaves 1.8% of the step at the end of the strobe, so the
  // slow time constant shows too.
  const double tolerance = 1e-4;
  const double error = worst_cycle_error("40", "500", 40e-9, 500e-9);
  std::printf("worst DCO cycle error a reference period: %.3g\n", error);
  check::that(error < tolerance, "engine follows the first-order law through and after the strobe");
  const double fast_doubled = worst_cycle_error("80", "500", 40e-9, 500e-9);
  const double slow_doubled = worst_cycle_error("40", "1000", 40e-9, 500e-9);
  const double instant_run = worst_cycle_error("0", "0", 40e-9, 500e-9);
  std::printf("against the law: fast doubled %.3g, slow doubled %.3g, no settling %.3g cycles\n", fast_doubled,
              slow_doubled, instant_run);
  check::that(fast_doubled > 10 * tolerance, "twice the fast time constant is seen");
  check::that(slow_doubled > 10 * tolerance, "twice the slow time constant is seen");
  check::that(instant_run > 100 * tolerance, "a run that settles at once differs from the law");

  // A step without the strobe settles with the slow constant from its first
  // edge, and a law that strobes it, or that takes the fast constant
  // throughout, is told apart.
  const double quiet = worst_cycle_error("40", "500", 40e-9, 500e-9, false, 0);
  const double quiet_as_strobed = worst_cycle_error("40", "500", 40e-9, 500e-9, false, strobe_edges);
  const double quiet_as_fast = worst_cycle_error("40", "500", 40e-9, 40e-9, false, 0);
  std::printf("unstrobed step: %.3g against the slow law, %.3g against a strobed law, %.3g against the fast one\n",
              quiet, quiet_as_strobed, quiet_as_fast);
  check::that(quiet < tolerance, "an unstrobed step follows the slow constant from the change");
  check::that(quiet_as_strobed > 10 * tolerance, "an unstrobed step is not settled as a strobed one");
  check::that(quiet_as_fast > 10 * tolerance, "an unstrobed step does not take the fast constant");
  const double quiet_slow_doubled = worst_cycle_error("40", "1000", 40e-9, 500e-9, false, 0);
  check::that(quiet_slow_doubled > 10 * tolerance, "twice the slow constant is seen on an unstrobed step");

  // the restart alone: linear between points, 1 after the last
  const DcoRestart ramp(10e-9, {0.2, 0.6, 1.0});
  check::near(ramp.ratio(0.0), 0.2, 1e-12, "the first point at the enable");
  check::near(ramp.ratio(-1e-9), 0.2, 1e-12, "the first point before it");
  check::near(ramp.ratio(5e-9), 0.4, 1e-12, "half way to the second point");
  check::near(ramp.ratio(15e-9), 0.8, 1e-12, "half way to the third point");
  check::near(ramp.ratio(25e-9), 1.0, 1e-12, "1 after the last point");
  const DcoRestart falling(10e-9, {1.3, 0.7, 1.0});
  check::near(falling.ratio(5e-9), 1.0, 1e-12, "a start that overshoots comes down");
  check::near(DcoRestart(Parameters::parse("dco_restart_points 0\n", "none")).ratio(0.0), 1.0, 0.0,
              "no points start at the codes");

  // The engine from a start at ratio 0.5 for 10 ns, rising to 1 over the next
  // 10 ns: 0.5, 0.75 and 1 of the codes' cycles in the first three periods.
  const std::vector<double> started = start_cycles(
      with_restart("dco_restart_points 3\ndco_restart_step_ns 10\ndco_restart_ratio_000 0.5\n"
                   "dco_restart_ratio_001 0.5\ndco_restart_ratio_002 1\n"),
      4);
  const double codes_cycles = period * (900e6 + 90e6 + 100.0 * 51e6 / 255.0);
  std::printf("start: %.4f %.4f %.4f %.4f cycles a period, %.4f at the codes\n", started[0], started[1], started[2],
              started[3], codes_cycles);
  // Each DCO period holds one frequency, which leaves about 0.01 cycle at the kinks.
  check::near(started[0], 0.5 * codes_cycles, 0.02, "half the codes' frequency from the enable");
  check::near(started[1], 0.75 * codes_cycles, 0.02, "the ramp to the codes");
  check::near(started[2], codes_cycles, 0.02, "the codes' frequency after the table");
  check::near(started[3], codes_cycles, 0.02, "and after that");

  // A stop during a band's settling drops its lag: the filter is pulled to
  // the rails while the DCO is off, so the restart is at the codes at once.
  {
    const Parameters values = Parameters::parse(parameters("40", "500"), "stop");
    const TableDco dco(values);
    const Tdc tdc(values);
    const DividerModel divider(values);
    RestartController controller;
    Loop loop(dco, tdc, divider, values, controller, Reference{}, Settings{});
    loop.run_to_cycle(restart_edge + 20);
    const double codes_hz = dco.frequency_hz(4, 100.0, 1.2, 27.0);
    const auto& cycles = loop.cycles();
    const double run = cycles.at(restart_edge + 10).dco_phase - cycles.at(restart_edge + 9).dco_phase;
    std::printf("after the restart: %.5f cycles a period against %.5f at the codes\n", run, codes_hz * period);
    check::near(run, codes_hz * period, 1e-6, "no lag after a restart, where a held one gives 0.07 cycles less");
  }

  // missing, garbled and out-of-range restart tables
  check::fails([] { DcoRestart(Parameters::parse("dco_coarse_tau_fast_ns 20\n", "missing")); }, "no restart points");
  check::fails([] { DcoRestart(Parameters::parse("dco_restart_points 2\ndco_restart_ratio_000 0.5\n"
                                                 "dco_restart_ratio_001 1\n", "x")); }, "no time step");
  check::fails([] { DcoRestart(Parameters::parse("dco_restart_points 2\ndco_restart_step_ns 10\n"
                                                 "dco_restart_ratio_000 0.5\n", "x")); }, "a ratio missing");
  check::fails([] { DcoRestart(Parameters::parse("dco_restart_points 1\ndco_restart_step_ns 10\n"
                                                 "dco_restart_ratio_000 0.5\ndco_restart_ratio_001 1\n", "x")); },
               "more ratios than points");
  check::fails([] { DcoRestart(Parameters::parse("dco_restart_points 1\ndco_restart_step_ns 10\n"
                                                 "dco_restart_ratio_000 -0.5\n", "x")); }, "a negative ratio");
  check::fails([] { DcoRestart(Parameters::parse("dco_restart_points 1.5\n", "x")); }, "a fraction of a point");
  check::fails([] { DcoRestart(Parameters::parse("dco_restart_points -1\n", "x")); }, "negative points");
  check::fails([] { DcoRestart(10e-9, {0.5, 0.0}); }, "a zero ratio");

  // missing, garbled and negative time constants
  check::fails([] { CoarseSettling(Parameters::parse("dco_coarse_tau_slow_ns 500\n", "missing")); },
               "no fast time constant");
  check::fails([] { CoarseSettling(Parameters::parse("dco_coarse_tau_fast_ns 20\n", "missing")); },
               "no slow time constant");
  check::fails([] { Parameters::parse("dco_coarse_tau_fast_ns 20 ns\ndco_coarse_tau_slow_ns 500\n", "garbled"); },
               "a unit after the number");
  check::fails([] { Parameters::parse("dco_coarse_tau_fast_ns twenty\ndco_coarse_tau_slow_ns 500\n", "garbled"); },
               "a word for a number");
  check::fails([] { CoarseSettling(Parameters::parse("dco_coarse_tau_fast_ns -20\ndco_coarse_tau_slow_ns 500\n", "x")); },
               "a negative time constant");
  check::fails([] { Parameters::parse(parameters("20", "500") + "dco_coarse_tau_fast_ns 30\n", "twice"); },
               "a time constant given twice");

  return check::result();
}
