// Command-line front end of the measurement library

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "measure/correction.hpp"
#include "measure/count.hpp"
#include "measure/edges.hpp"
#include "measure/error.hpp"
#include "measure/overlap.hpp"
#include "measure/phase.hpp"
#include "measure/power.hpp"
#include "measure/spur.hpp"
#include "measure/tdc.hpp"
#include "measure/waveform.hpp"

using namespace whelk::measure;

namespace {

const char* const usage_text = R"(usage: whelk_measure COMMAND FILE [options]

Waveform files are ngspice wrdata output written with 'set wr_singlescale' and
'set wr_vecnames'. Columns are found by name (case-insensitive). Times are in
seconds and voltages in volts. Figures are printed as 'name = number' lines on
stdout. Any missing or garbled input prints a message on stderr, no figure, and
exits with status 2.

  overlap TABLE
      TABLE holds lines 'coarse fine freq_hz' ('#' starts a comment), with every
      coarse code 0..31 at fine 0 and 255. A pair of adjacent bands is counted
      when its seam lies between 0.5 and 1.0 GHz. Overlap is
      (f(c,255) - f(c+1,0)) / (f(c,255) - f(c,0)), negative for a gap.
      Prints f_min_mhz, f_max_mhz, band_overlap_min, worst_band,
      coarse_step_mhz_max, fine_range_mhz_min.

  tdc WAVE --vdd V [--from T] [--ref NAME] [--sign NAME] [--lock NAME]
           [--q PATTERN] [--dump FILE]
      Samples sign, q0..q15 and lock at each falling crossing of ref through
      V/2 at or after T. Columns default to v(ref), v(sign), v(lock) and the
      PATTERN v(q%d). e = (sign ? +1 : -1) * (2k + 1) half steps, k the number
      of ones. A word with a one after a zero (from q0) is a bubble. locked is 1
      when lock is high in the last word and each of the last 64 words has
      k <= 2. At least 64 words are needed.
      Prints cycles, bubbles, locked, k_max_last64, e_mean_last64.
      --dump writes 'time sign k e lock' per word.

  phase WAVE --vdd V --step-at T --step-ps P [--band-ps B] [--from T]
             [--ref NAME] [--div NAME] [--dump FILE]
      Error is t_div - t_ref at each rising ref edge (V/2, at or after --from)
      against the nearest div edge within half a reference period. Cycle 0 is
      the first ref edge at or after the step time. The final value is the mean
      over the last quarter of the cycles after the step (at least 16 cycles).
      Settling is the time from the step until the error stays within B of the
      final value (B defaults to 10% of |P|). Overshoot is the largest excursion
      past the final value on the side opposite the initial error, in percent
      of |initial - final|. Columns default to v(ref) and v(div).
      Prints cycles, initial_error_ps, final_error_ps, settling_ns, overshoot_pct.
      --dump writes 'time error_ps' per reference edge, also when the record is
      too short for the figures (the command still fails then).

  correction PHASE --trace TRACE [--period P]
      PHASE is a dump of phase --dump, whose first point gives t0 and e0 (ps).
      TRACE starts with '#' and its column names, at least time (s) and fine (an
      integer 0..255) in any order, then one line of numbers per reference
      cycle. fine_before is the fine code of the last trace line with time < t0
      and fine_after that of the last line with time <= t0 + 2P (P defaults to
      10e-9), which must lie after t0. correction_codes is their difference.
      correction_right is 1 when it is nonzero and has the sign of e0, because a
      late divided clock (e0 > 0) must raise the code, and 0 otherwise.
      Prints start_error_ps, fine_before, fine_after, correction_codes,
      correction_right.

  wander PHASE [--last N]
      PHASE is a dump of phase --dump. Over its last N points (default 64)
      prints the mean, the rms about that mean and the peak-to-peak spread of
      the error. Fewer than N points fail.
      Prints cycles, wander_mean_ps, wander_rms_ps, wander_p2p_ps.

  spur WAVE --vdd V --fref F [--from T] [--harmonics H] [--column NAME]
      Fits a line to the rising V/2 crossings of the output at or after T and
      takes the DFT of the residual over the largest whole number of reference
      periods (at least 8). The sideband at each offset m * F (m = 1..H, default
      4, below half the output frequency) is 20 log10(pi f_out A) dBc, with A
      the single-sided amplitude of the residual. An exactly zero residual reads
      -300. Column defaults to v(out).
      Prints f_out_mhz, spur_dbc, spur_offset_mhz, ref_periods, edges.

  power WAVE --vdd V --from T0 --to T1 [--column NAME]
      power_mw = -V * mean(i) * 1e3 over [T0, T1] by the trapezoid rule, with
      the window inside the record. The column defaults to i(vdd), ngspice's
      source current, which is negative when the source delivers.
      Prints power_mw.

  count WAVE --vdd V [--clock NAME] [--divided NAME] [--from T]
      Takes the rising V/2 crossings of the clock and the divided clock at or
      after T (default: record start). For each pair of consecutive divided
      edges d(i), d(i+1) it counts the clock edges t with d(i) <= t < d(i+1).
      At least one complete divided period is needed. clock_edges and
      divided_edges count every edge at or after T. Columns default to
      v(dco_out) and v(div).
      Prints periods, count_min, count_max, clock_edges, divided_edges.
)";

class Options {
public:
  Options(const std::vector<std::string>& arguments, const std::set<std::string>& allowed)
  {
    for (std::size_t i = 0; i < arguments.size(); ++i) {
      const std::string& argument = arguments[i];
      if (argument.rfind("--", 0) != 0) {
        if (!file_.empty())
          throw Error("unexpected argument '" + argument + "'");
        file_ = argument;
        continue;
      }
      std::string name = argument.substr(2);
      std::string value;
      const std::size_t equals = name.find('=');
      if (equals != std::string::npos) {
        value = name.substr(equals + 1);
        name.erase(equals);
      } else {
        if (i + 1 >= arguments.size())
          throw Error("option --" + name + " needs a value");
        value = arguments[++i];
      }
      if (allowed.count(name) == 0)
        throw Error("unknown option --" + name);
      if (!values_.emplace(name, value).second)
        throw Error("option --" + name + " given twice");
    }
    if (file_.empty())
      throw Error("no input file given");
  }

  const std::string& file() const { return file_; }
  bool has(const std::string& name) const { return values_.count(name) != 0; }

  std::string text(const std::string& name, const std::string& fallback) const
  {
    const auto found = values_.find(name);
    return found == values_.end() ? fallback : found->second;
  }

  double number(const std::string& name) const
  {
    const auto found = values_.find(name);
    if (found == values_.end())
      throw Error("option --" + name + " is required");
    double value = 0.0;
    if (!parse_number(found->second, value))
      throw Error("option --" + name + " value '" + found->second + "' is not a number");
    return value;
  }

  double number(const std::string& name, double fallback) const
  {
    return has(name) ? number(name) : fallback;
  }

  double positive(const std::string& name) const
  {
    const double value = number(name);
    if (value <= 0.0)
      throw Error("option --" + name + " must be positive");
    return value;
  }

private:
  std::string file_;
  std::map<std::string, std::string> values_;
};

using Figures = std::vector<std::pair<std::string, std::string>>;

std::string format(double value)
{
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.8g", value);
  return buffer;
}

std::ofstream open_dump(const std::string& path)
{
  std::ofstream out(path);
  if (!out)
    throw Error(path + ": cannot write");
  return out;
}

void close_dump(std::ofstream& out, const std::string& path)
{
  out.close();
  if (!out)
    throw Error(path + ": write failed");
}

Figures run_overlap(const Options& options)
{
  const OverlapResult result = measure_overlap(read_frequency_table(options.file()));
  return {{"f_min_mhz", format(result.f_min_mhz)},
          {"f_max_mhz", format(result.f_max_mhz)},
          {"band_overlap_min", format(result.band_overlap_min)},
          {"worst_band", std::to_string(result.worst_band)},
          {"coarse_step_mhz_max", format(result.coarse_step_mhz_max)},
          {"fine_range_mhz_min", format(result.fine_range_mhz_min)}};
}

Figures run_tdc(const Options& options)
{
  TdcColumns columns;
  columns.ref = options.text("ref", columns.ref);
  columns.sign = options.text("sign", columns.sign);
  columns.lock = options.text("lock", columns.lock);
  columns.q_pattern = options.text("q", columns.q_pattern);

  const Waveform wave = read_waveform(options.file());
  const std::vector<TdcWord> words =
      sample_tdc_words(wave, columns, options.positive("vdd"), options.number("from", wave.time().front()));
  const TdcResult result = summarize_tdc(words);

  if (options.has("dump")) {
    const std::string path = options.text("dump", "");
    std::ofstream out = open_dump(path);
    out << "# time sign k e lock\n";
    for (const TdcWord& word : words)
      out << format(word.time) << ' ' << word.sign << ' ' << word.count() << ' '
          << word.error_half_steps() << ' ' << word.lock << '\n';
    close_dump(out, path);
  }

  return {{"cycles", std::to_string(result.cycles)},
          {"bubbles", std::to_string(result.bubbles)},
          {"locked", result.locked ? "1" : "0"},
          {"k_max_last64", std::to_string(result.k_max_last64)},
          {"e_mean_last64", format(result.e_mean_last64)}};
}

Figures run_phase(const Options& options)
{
  const double vdd = options.positive("vdd");
  const double step_at = options.number("step-at");
  const double step_ps = options.number("step-ps");
  if (step_ps == 0.0)
    throw Error("option --step-ps must not be zero");
  const double band_ps = options.has("band-ps") ? options.positive("band-ps") : 0.1 * std::fabs(step_ps);

  const Waveform wave = read_waveform(options.file());
  const double from = options.number("from", wave.time().front());
  const std::vector<double>& time = wave.time();
  const std::vector<double> ref_edges =
      crossings(time, wave.column(options.text("ref", "v(ref)")), vdd / 2.0, Edge::rising, from);
  const std::vector<double> div_edges =
      crossings(time, wave.column(options.text("div", "v(div)")), vdd / 2.0, Edge::rising, from);
  const std::vector<PhasePoint> points = phase_errors(ref_edges, div_edges, step_at, time.back());

  // The dump is written before the step is judged, so a record too short for
  // the settling figures still gives its errors edge by edge.
  if (options.has("dump")) {
    const std::string path = options.text("dump", "");
    std::ofstream out = open_dump(path);
    out << "# time error_ps\n";
    for (const PhasePoint& point : points)
      out << format(point.time) << ' ' << format(point.error * 1e12) << '\n';
    close_dump(out, path);
  }

  const PhaseStepResult result = measure_phase_step(points, step_at, band_ps);

  return {{"cycles", std::to_string(result.cycles)},
          {"initial_error_ps", format(result.initial_error_ps)},
          {"final_error_ps", format(result.final_error_ps)},
          {"settling_ns", format(result.settling_ns)},
          {"overshoot_pct", format(result.overshoot_pct)}};
}

Figures run_spur(const Options& options)
{
  const double vdd = options.positive("vdd");
  const double f_ref = options.positive("fref");
  const double harmonics = options.number("harmonics", 4.0);
  if (harmonics < 1.0 || harmonics != std::floor(harmonics) || harmonics > 1000.0)
    throw Error("option --harmonics must be a whole number from 1 to 1000");

  const Waveform wave = read_waveform(options.file());
  const std::vector<double> edges =
      crossings(wave.time(), wave.column(options.text("column", "v(out)")), vdd / 2.0, Edge::rising,
                options.number("from", wave.time().front()));
  const SpurResult result = measure_spur(edges, f_ref, static_cast<int>(harmonics));

  return {{"f_out_mhz", format(result.f_out_mhz)},
          {"spur_dbc", format(result.spur_dbc)},
          {"spur_offset_mhz", format(result.spur_offset_mhz)},
          {"ref_periods", std::to_string(result.ref_periods)},
          {"edges", std::to_string(result.edges)}};
}

Figures run_power(const Options& options)
{
  const double vdd = options.positive("vdd");
  const double from = options.number("from");
  const double to = options.number("to");
  const Waveform wave = read_waveform(options.file());
  const double power =
      supply_power_mw(wave.time(), wave.column(options.text("column", "i(vdd)")), vdd, from, to);
  return {{"power_mw", format(power)}};
}

Figures run_count(const Options& options)
{
  const double vdd = options.positive("vdd");
  const Waveform wave = read_waveform(options.file());
  const double from = options.number("from", wave.time().front());
  const std::vector<double>& time = wave.time();
  const std::vector<double> clock_edges =
      crossings(time, wave.column(options.text("clock", "v(dco_out)")), vdd / 2.0, Edge::rising, from);
  const std::vector<double> divided_edges =
      crossings(time, wave.column(options.text("divided", "v(div)")), vdd / 2.0, Edge::rising, from);
  const CountResult result = count_clock_edges(clock_edges, divided_edges);

  return {{"periods", std::to_string(result.periods)},
          {"count_min", std::to_string(result.count_min)},
          {"count_max", std::to_string(result.count_max)},
          {"clock_edges", std::to_string(result.clock_edges)},
          {"divided_edges", std::to_string(result.divided_edges)}};
}

Figures run_correction(const Options& options)
{
  if (!options.has("trace"))
    throw Error("option --trace is required");
  const double period = options.has("period") ? options.positive("period") : default_ref_period;
  const std::vector<PhasePoint> phase = read_phase_dump(options.file());
  const std::vector<TraceLine> trace = read_trace(options.text("trace", ""));
  const CorrectionResult result = measure_correction(phase, trace, period);

  return {{"start_error_ps", format(result.start_error_ps)},
          {"fine_before", std::to_string(result.fine_before)},
          {"fine_after", std::to_string(result.fine_after)},
          {"correction_codes", std::to_string(result.correction_codes)},
          {"correction_right", result.correction_right ? "1" : "0"}};
}

Figures run_wander(const Options& options)
{
  const double last = options.number("last", 64.0);
  if (last < 2.0 || last != std::floor(last) || last > 1e6)
    throw Error("option --last must be a whole number from 2 to 1000000");
  const std::vector<PhasePoint> phase = read_phase_dump(options.file());
  const WanderResult result = measure_wander(phase, static_cast<int>(last));

  return {{"cycles", std::to_string(result.cycles)},
          {"wander_mean_ps", format(result.mean_ps)},
          {"wander_rms_ps", format(result.rms_ps)},
          {"wander_p2p_ps", format(result.peak_to_peak_ps)}};
}

int run(const std::vector<std::string>& arguments)
{
  for (const std::string& argument : arguments) {
    if (argument == "--help" || argument == "-h") {
      std::cout << usage_text;
      return 0;
    }
  }
  if (arguments.empty())
    throw Error("no command given (try --help)");

  const std::string command = arguments.front();
  const std::vector<std::string> rest(arguments.begin() + 1, arguments.end());
  Figures figures;
  if (command == "overlap")
    figures = run_overlap(Options(rest, {}));
  else if (command == "tdc")
    figures = run_tdc(Options(rest, {"vdd", "from", "ref", "sign", "lock", "q", "dump"}));
  else if (command == "phase")
    figures = run_phase(
        Options(rest, {"vdd", "step-at", "step-ps", "band-ps", "from", "ref", "div", "dump"}));
  else if (command == "correction")
    figures = run_correction(Options(rest, {"trace", "period"}));
  else if (command == "wander")
    figures = run_wander(Options(rest, {"last"}));
  else if (command == "spur")
    figures = run_spur(Options(rest, {"vdd", "fref", "from", "harmonics", "column"}));
  else if (command == "power")
    figures = run_power(Options(rest, {"vdd", "from", "to", "column"}));
  else if (command == "count")
    figures = run_count(Options(rest, {"vdd", "clock", "divided", "from"}));
  else
    throw Error("unknown command '" + command + "' (try --help)");

  // Figures are printed only once every step has succeeded
  for (const auto& [name, value] : figures)
    std::cout << name << " = " << value << '\n';
  std::cout.flush();
  return std::cout ? 0 : 2;
}

}  // namespace

int main(int argc, char** argv)
{
  try {
    return run(std::vector<std::string>(argv + 1, argv + argc));
  } catch (const std::exception& error) {
    std::cerr << "whelk_measure: " << error.what() << '\n';
    return 2;
  }
}
