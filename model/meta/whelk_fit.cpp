// Command-line front end of the DCO metamodel

#include <cmath>
#include <cstdio>
#include <iostream>
#include <string>
#include <vector>

#include "measure/waveform.hpp"
#include "meta/frequency.hpp"
#include "meta/metamodel.hpp"
#include "meta/samples.hpp"
#include "tools/options.hpp"

using namespace whelk::meta;
using namespace whelk::tools;

namespace {

const char* const usage_text = R"(usage: whelk_fit COMMAND [FILE] [options]

Figures are printed as 'name = number' lines on stdout. A missing or garbled
input prints a message on stderr, no figure, and exits with status 2.

  lhs --samples N --seed S --vdd LOW,HIGH --temp LOW,HIGH
      [--coarse LOW,HIGH] [--fine LOW,HIGH] --out PLAN
      Latin hypercube plan over coarse code (default 0,31), fine code
      (default 0,255), supply (V) and temperature (C). Every input is split
      into N equal strata with one sample in each; the codes are rounded
      down to integers. Prints lhs_samples.

  measure PLAN --waves PATTERN --out SAMPLES [--column NAME] [--skip K]
      [--min-periods P] [--min-steps S]
      Reads the ngspice wrdata file of each sample (PATTERN with %d for its
      index), takes the rising crossings of the column (default v(out))
      through vdd/2 of that sample, drops the first K (default 1) and gives
      the mean frequency over the rest, at least P (default 2) periods. A
      sample with fewer than S (default 50) time steps a cycle fails. Prints
      measured_samples, freq_min_mhz, freq_max_mhz, steps_per_cycle_min,
      steps_worst_sample.

  fit SAMPLES --out FIT [--response log|frequency] [--degree D]
      [--degree-vdd D] [--degree-temp D] [--p-enter P]
      Forward-backward stepwise regression on partial F-tests (enter below
      p = P, default 0.05, leave above twice that) over the monomials of
      the inputs scaled to [-1, 1], total degree at most D (default 3),
      supply and temperature at most 2 each. Every third sample
      (index 2, 5, ...) is held out and gives the figures in MHz: RMSE,
      sigma (sample standard deviation), bias (mean of model - simulation)
      and the largest error with its sample. The response defaults to
      frequency.
      Prints fit_samples, fit_train, fit_held_out, fit_terms, fit_rmse_mhz,
      fit_sigma_mhz, fit_bias_mhz, fit_max_error_mhz, fit_worst_sample,
      fit_train_rmse_mhz.

  eval FIT --coarse C --fine F --vdd V --temp T
      Prints freq_mhz of the metamodel at that point.
)";

std::string format(double value)
{
  return format_number(value, 6);
}

std::string whole(std::size_t value)
{
  return std::to_string(value);
}

Range range_option(const Options& options, const std::string& name, const std::string& fallback)
{
  const std::string value = fallback.empty() ? options.text(name) : options.text(name, fallback);
  const std::size_t comma = value.find(',');
  Range range;
  if (comma == std::string::npos || !whelk::measure::parse_number(value.substr(0, comma), range.low) ||
      !whelk::measure::parse_number(value.substr(comma + 1), range.high))
    throw Error("option --" + name + " takes LOW,HIGH, got '" + value + "'");
  return range;
}

Figures run_lhs(const Options& options)
{
  const std::size_t count = options.count("samples", 0);
  const double seed = options.number("seed");
  if (seed < 0 || seed != std::floor(seed))
    throw Error("option --seed must be a whole number");
  const Ranges ranges = {range_option(options, "coarse", "0,31"), range_option(options, "fine", "0,255"),
                         range_option(options, "vdd", ""), range_option(options, "temp", "")};
  const SampleSet plan = latin_hypercube(count, ranges, static_cast<std::uint64_t>(seed));
  write_file(options.text("out"), [&](std::ostream& out) { write_samples(out, plan); });
  return {{"lhs_samples", whole(plan.rows.size())}};
}

Figures run_measure(const Options& options)
{
  const SampleSet plan = read_samples(options.file());
  if (plan.measured)
    throw Error(options.file() + ": already measured, a plan is expected");
  MeasureSettings settings;
  settings.wave_pattern = options.text("waves");
  settings.column = options.text("column", settings.column);
  settings.skip = options.count("skip", settings.skip);
  settings.min_periods = options.count("min-periods", settings.min_periods);
  if (settings.min_periods < 1)
    throw Error("option --min-periods must be at least 1");
  if (options.has("min-steps"))
    settings.min_steps_per_cycle = options.number("min-steps");

  MeasureSummary summary;
  const SampleSet samples = measure_samples(plan, settings, summary);
  write_file(options.text("out"), [&](std::ostream& out) { write_samples(out, samples); });
  return {{"measured_samples", whole(samples.rows.size())},
          {"freq_min_mhz", format(summary.freq_min_mhz)},
          {"freq_max_mhz", format(summary.freq_max_mhz)},
          {"steps_per_cycle_min", format(summary.steps_min)},
          {"steps_worst_sample", std::to_string(summary.steps_worst_index)}};
}

Figures run_fit(const Options& options)
{
  const SampleSet samples = read_samples(options.file());
  DegreeLimits limits;
  limits.total = static_cast<int>(options.count("degree", 3));
  limits.each = {limits.total, limits.total, static_cast<int>(options.count("degree-vdd", 2)),
                 static_cast<int>(options.count("degree-temp", 2))};
  if (limits.total < 1 || limits.total > 6)
    throw Error("option --degree must lie in 1 to 6");
  const double p_enter = options.has("p-enter") ? options.number("p-enter") : 0.05;
  const Metamodel model =
      Metamodel::fit(samples, parse_response(options.text("response", "frequency")), limits, p_enter);
  write_file(options.text("out"), [&](std::ostream& out) { model.write(out); });

  const FitFigures& figures = model.figures();
  return {{"fit_samples", whole(figures.samples)},
          {"fit_train", whole(figures.train)},
          {"fit_held_out", whole(figures.held_out.count)},
          {"fit_terms", whole(model.terms().size())},
          {"fit_rmse_mhz", format(figures.held_out.rmse)},
          {"fit_sigma_mhz", format(figures.held_out.sigma)},
          {"fit_bias_mhz", format(figures.held_out.bias)},
          {"fit_max_error_mhz", format(figures.held_out.max_error)},
          {"fit_worst_sample", std::to_string(figures.held_out.worst_index)},
          {"fit_train_rmse_mhz", format(figures.train_rmse)}};
}

Figures run_eval(const Options& options)
{
  const Metamodel model = Metamodel::read_file(options.file());
  const double freq = model.frequency_mhz(options.number("coarse"), options.number("fine"),
                                          options.number("vdd"), options.number("temp"));
  return {{"freq_mhz", format(freq)}};
}

}  // namespace

int main(int argc, char** argv)
{
  const std::vector<std::string> arguments(argv + 1, argv + argc);
  if (arguments.empty() || arguments[0] == "help" || arguments[0] == "--help") {
    std::fputs(usage_text, arguments.empty() ? stderr : stdout);
    return arguments.empty() ? 2 : 0;
  }

  try {
    const std::string command = arguments[0];
    const std::vector<std::string> rest(arguments.begin() + 1, arguments.end());
    Figures figures;
    if (command == "lhs")
      figures = run_lhs(Options(rest, {"samples", "seed", "coarse", "fine", "vdd", "temp", "out"}, false));
    else if (command == "measure")
      figures = run_measure(Options(rest, {"waves", "out", "column", "skip", "min-periods", "min-steps"}, true));
    else if (command == "fit")
      figures = run_fit(Options(rest, {"out", "response", "degree", "degree-vdd", "degree-temp", "p-enter"}, true));
    else if (command == "eval")
      figures = run_eval(Options(rest, {"coarse", "fine", "vdd", "temp"}, true));
    else
      throw Error("unknown command '" + command + "' (see whelk_fit help)");

    return print_figures(figures);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "whelk_fit: %s\n", error.what());
    return 2;
  }
}
