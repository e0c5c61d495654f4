#include "sim/runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>

#include "loop_design.hpp"
#include "measure/error.hpp"
#include "measure/phase.hpp"
#include "sim/analysis.hpp"
#include "sim/controllers.hpp"
#include "sim/engine.hpp"

namespace whelk::sim {

using measure::Error;

namespace {

constexpr double reference_hz = 100e6;
constexpr double period = 1.0 / reference_hz;
constexpr int settle_ratio = 10;
constexpr double settle_step_s = 300e-12;
constexpr double design_tdc_step_s = 30e-12;  // r preset of the loop bench
constexpr int settle_cycles = 110;
constexpr int tail_cycles = 64;

std::string text(double value, int digits)
{
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
  return buffer;
}

std::string whole(long value) { return std::to_string(value); }

struct DesignCodes {
  loop::Coefficients coefficients;
  std::uint32_t r0 = 0;
  std::uint32_t c0 = 0;
};

const DesignCodes& design_codes()
{
  static const DesignCodes codes = [] {
    const loop::Targets targets;
    const loop::DesignPoint point;
    return DesignCodes{loop::design(targets), loop::r_code(loop::design_r(targets, point)),
                       loop::c_code(loop::design_c(targets, point))};
  }();
  return codes;
}

// c as the gain calibration counts it: divided edges per fine code at N = 5 over 512 cycles
std::uint32_t c_code_for(double gain_hz_per_code)
{
  return static_cast<std::uint32_t>(std::lround(gain_hz_per_code * 512.0 * period / 5.0 * 65536.0));
}

std::uint32_t r_code_for(double step_s)
{
  return static_cast<std::uint32_t>(std::lround(step_s / period * 1048576.0));
}

LoopCtrlPreset preset_for(const Codes& codes, int ratio, std::uint32_t r, std::uint32_t c, double fine)
{
  const DesignCodes& design = design_codes();
  const loop::Gains gains = loop::normalized_gains(design.coefficients, r, c, ratio, design.r0, design.c0);
  if (gains.cal_fail)
    throw Error("calibration codes r = " + whole(r) + ", c = " + whole(c) + " are outside the normalization window");
  LoopCtrlPreset preset;
  preset.coarse = codes.coarse;
  preset.ratio = ratio;
  preset.acc = static_cast<std::uint32_t>(std::lround(std::clamp(fine, 0.0, 255.0) * 1048576.0));
  preset.kp = gains.kp_code;
  preset.ki = gains.ki_code;
  return preset;
}

// fine code for the target in the chosen band, with its fraction
double exact_fine(const Blocks& blocks, const Codes& codes, double target_hz, double temp_c)
{
  const double low = blocks.dco.frequency_hz(codes.coarse, 0.0, blocks.vdd, temp_c);
  const double high = blocks.dco.frequency_hz(codes.coarse, fine_top, blocks.vdd, temp_c);
  return (target_hz - low) / (high - low) * fine_top;
}

struct Run {
  std::unique_ptr<LoopCtrl> controller;
  std::unique_ptr<Loop> loop;

  Run(const Blocks& blocks, const LoopCtrlPreset& preset, const Reference& reference, const Settings& settings)
      : controller(std::make_unique<LoopCtrl>(preset)),
        loop(std::make_unique<Loop>(blocks.dco, blocks.tdc, blocks.divider, blocks.parameters, *controller,
                                    reference, settings))
  {
  }

  long release() const
  {
    const auto& cycles = loop->cycles();
    for (std::size_t i = 0; i < cycles.size(); ++i)
      if (cycles[i].div_run)
        return static_cast<long>(i);
    throw Error("the controller never released the divider");
  }
};

Settings settings_for(const Blocks& blocks, std::uint64_t seed, bool noisy)
{
  Settings settings;
  settings.vdd = blocks.vdd;
  settings.temp_c = blocks.temp_c;
  settings.seed = seed;
  settings.noise = noisy ? NoiseSwitches{true, true, true} : NoiseSwitches{false, false, false};
  settings.model_dither = noisy;
  return settings;
}

// Output clock time error at each reference edge from the given cycle on
std::vector<double> output_time_error(const Loop& loop, long from, int ratio)
{
  const double output_hz = ratio * reference_hz;
  std::vector<double> error;
  for (std::size_t i = static_cast<std::size_t>(from); i < loop.cycles().size(); ++i) {
    const Cycle& cycle = loop.cycles()[i];
    error.push_back(cycle.ref_time - cycle.dco_phase / output_hz);
  }
  return error;
}

// Cycles of the run before the measured record: release, gear shift and settling
constexpr long lead_cycles = 400;

struct PointResult {
  double bandwidth_hz = 0.0;
  double peaking_db = 0.0;
};

// Long enough that the loop's own noise moves a gain by about 0.1 dB
constexpr long record_cycles = 32000;

PointResult transfer_sweep(const Blocks& blocks, int ratio, bool calibrated, std::uint64_t seed)
{
  const double target = ratio * reference_hz;
  const Codes codes = codes_for(blocks.dco, target, blocks.vdd, blocks.temp_c);
  const DesignCodes& design = design_codes();
  const std::uint32_t r = calibrated ? r_code_for(blocks.tdc.step_s()) : design.r0;
  const std::uint32_t c = calibrated ? c_code_for(codes.gain_hz_per_code) : design.c0;
  const LoopCtrlPreset preset = preset_for(codes, ratio, r, c, exact_fine(blocks, codes, target, blocks.temp_c));

  // Reference cycles a modulation period, so every record holds whole periods
  const int divisors[] = {400, 200, 125, 100, 80, 64, 50, 40, 32, 25, 16};
  std::vector<double> frequency, gain_db;
  for (int cycles_per_period : divisors) {
    Reference reference;
    reference.modulation_hz = reference_hz / cycles_per_period;
    reference.modulation_s = 0.4 * blocks.tdc.step_s();
    Settings settings = settings_for(blocks, seed + cycles_per_period, true);
    if (std::getenv("WHELK_EXPERIMENT_EXACT"))
      settings.quantized_fine = false;
    Run run(blocks, preset, reference, settings);
    run.loop->run_to_cycle(lead_cycles);
    const long from = run.release() + lead_cycles / 2;
    const long periods = (record_cycles + cycles_per_period - 1) / cycles_per_period;
    run.loop->run_to_cycle(from + periods * cycles_per_period);

    std::vector<double> input;
    for (long n = from; n < from + periods * cycles_per_period; ++n)
      input.push_back(run.loop->reference_edge(n) - (n + 1) * period);
    const std::vector<double> output = output_time_error(*run.loop, from, ratio);
    const std::complex<double> h = transfer_at(input, output, reference_hz, reference.modulation_hz);
    frequency.push_back(reference.modulation_hz);
    gain_db.push_back(20.0 * std::log10(std::abs(h)));
    if (std::getenv("WHELK_MODEL_DEBUG"))
      std::fprintf(stderr, "N %d cal %d f %.4g MHz gain %.2f dB phase %.1f\n", ratio, calibrated ? 1 : 0,
                   reference.modulation_hz / 1e6, gain_db.back(), std::arg(h) * 57.2958);
  }
  return {bandwidth_3db_hz(frequency, gain_db), peaking_db(gain_db)};
}

}  // namespace

Blocks::Blocks(const Parameters& values)
    : parameters(values), dco(values), tdc(values), divider(values)
{
  vdd = values.positive("vdd_v");
  temp_c = values.number("temp_c");
  if (temp_c < -60.0 || temp_c > 150.0)
    throw Error(values.source() + ": temp_c " + text(temp_c, 1) + " is outside any corner");
  // the noise parameters are read here too, so that a missing one fails before any run
  DcoNoise(values, NoiseSwitches{}, 1);
  TdcNoise(values, true, 1);
}

Figures run_settle(const Blocks& blocks, std::uint64_t seed, const std::string& dump)
{
  // presets as the loop bench makes them: codes nearest mid-range, r from the
  // design TDC step, c from the band's fine gain
  const double target = settle_ratio * reference_hz;
  const Codes codes = codes_for(blocks.dco, target, blocks.vdd, blocks.temp_c);
  const LoopCtrlPreset preset = preset_for(codes, settle_ratio, r_code_for(design_tdc_step_s),
                                           c_code_for(codes.gain_hz_per_code), codes.fine);
  const Settings settings = settings_for(blocks, seed, false);

  // pre-run for the natural phase of the first divided edge
  Run pre(blocks, preset, Reference{}, settings);
  pre.loop->run_to_cycle(120);
  const long release = pre.release();
  if (pre.loop->div_edges().empty())
    throw Error("no divided edge in the pre-run");
  const double natural = pre.loop->div_edges().front() - pre.loop->reference_edge(release + 1);

  // every edge from the first compared one moves so that the divided clock is 300 ps late
  Reference reference;
  reference.step_cycle = release + 1;
  reference.step_s = natural - settle_step_s;
  Run run(blocks, preset, reference, settings);
  const long last = release + 1 + settle_cycles;
  run.loop->run_to_cycle(last + 1);

  const double step_at = run.loop->reference_edge(release + 1) - 0.1e-9;
  const std::vector<measure::PhasePoint> points =
      measure::phase_errors(run.loop->ref_edges(), run.loop->div_edges(), step_at, run.loop->now());
  const measure::PhaseStepResult step = measure::measure_phase_step(points, step_at, 0.1 * settle_step_s * 1e12);

  std::vector<double> error_ps;
  for (const measure::PhasePoint& point : points)
    if (point.time >= step_at)
      error_ps.push_back(point.error * 1e12);
  const TailStats tail = tail_stats(error_ps, tail_cycles);

  int k_max = 0;
  const auto& cycles = run.loop->cycles();
  for (std::size_t i = cycles.size() - tail_cycles; i < cycles.size(); ++i)
    k_max = std::max(k_max, cycles[i].word.count);
  const bool locked = cycles.back().lock && k_max <= 2;

  if (!dump.empty()) {
    std::ofstream out(dump);
    if (!out)
      throw Error("can't write " + dump);
    out << "# time_s phase_error_ps fine lock\n";
    std::size_t i = 0;
    for (const measure::PhasePoint& point : points) {
      if (point.time < step_at)
        continue;
      while (i < cycles.size() && cycles[i].ref_time < point.time - 1e-12)
        ++i;
      const Cycle& cycle = cycles[std::min(i, cycles.size() - 1)];
      char line[128];
      std::snprintf(line, sizeof line, "%.9e %.3f %d %d\n", point.time, point.error * 1e12, cycle.fine,
                    cycle.lock ? 1 : 0);
      out << line;
    }
  }

  return {{"coarse_preset", whole(preset.coarse)},
          {"fine_preset", whole(codes.fine)},
          {"kdco_hz_per_code", text(codes.gain_hz_per_code, 1)},
          {"kp_preset", whole(preset.kp)},
          {"ki_preset", whole(preset.ki)},
          {"natural_phase_ps", text(natural * 1e12, 1)},
          {"start_error_ps", text(step.initial_error_ps, 1)},
          {"settling_ns", text(step.settling_ns, 1)},
          {"overshoot_pct", text(step.overshoot_pct, 1)},
          {"phase_rms_last64_ps", text(tail.rms, 2)},
          {"phase_pp_last64_ps", text(tail.peak_to_peak, 2)},
          {"phase_mean_last64_ps", text(tail.mean, 2)},
          {"k_max_last64", whole(k_max)},
          {"settle_locked", locked ? "1" : "0"},
          {"fine_final", whole(cycles.back().fine)}};
}

Figures run_bandwidth(const Blocks& blocks, std::uint64_t seed)
{
  Figures figures;
  for (bool calibrated : {true, false}) {
    const std::string tag = calibrated ? "" : "uncal_";
    std::vector<double> bandwidth, peaking;
    for (int ratio = 5; ratio <= 10; ++ratio) {
      const PointResult point = transfer_sweep(blocks, ratio, calibrated, seed);
      bandwidth.push_back(point.bandwidth_hz / 1e6);
      peaking.push_back(point.peaking_db);
      figures.push_back({"bandwidth_" + tag + "mhz_n" + whole(ratio), text(point.bandwidth_hz / 1e6, 3)});
      figures.push_back({"peaking_" + tag + "db_n" + whole(ratio), text(point.peaking_db, 2)});
    }
    std::vector<double> negated;
    for (double value : bandwidth)
      negated.push_back(-value);
    figures.push_back({"bandwidth_" + tag + "min_mhz", text(-worst_of(negated).value, 3)});
    figures.push_back({"bandwidth_" + tag + "max_mhz", text(worst_of(bandwidth).value, 3)});
    figures.push_back({"peaking_" + tag + "max_db", text(worst_of(peaking).value, 2)});
  }
  return figures;
}

namespace {

struct JitterCase {
  const char* name;
  NoiseSwitches noise;
  bool quantized_fine;
};

double jitter_run(const Blocks& blocks, std::uint64_t seed, const JitterCase& jitter_case)
{
  const int ratio = 10;
  const double target = ratio * reference_hz;
  const Codes codes = codes_for(blocks.dco, target, blocks.vdd, blocks.temp_c);
  const LoopCtrlPreset preset =
      preset_for(codes, ratio, r_code_for(blocks.tdc.step_s()), c_code_for(codes.gain_hz_per_code),
                 exact_fine(blocks, codes, target, blocks.temp_c));
  Settings settings = settings_for(blocks, seed, true);
  settings.noise = jitter_case.noise;
  settings.quantized_fine = jitter_case.quantized_fine;
  Run run(blocks, preset, Reference{}, settings);

  constexpr std::size_t record = 1u << 17;
  constexpr std::size_t segment = 1u << 14;
  run.loop->run_to_cycle(lead_cycles);
  const long from = run.release() + lead_cycles / 2;
  run.loop->run_to_cycle(from + static_cast<long>(record));
  const std::vector<double> error = output_time_error(*run.loop, from, ratio);
  const Spectrum spectrum = power_spectrum(error, reference_hz, segment);
  return integrated_rms(spectrum, 10e3, 50e6);
}

}  // namespace

Figures run_jitter(const Blocks& blocks, std::uint64_t seed)
{
  const JitterCase all{"all", {true, true, true}, true};
  const double total = jitter_run(blocks, seed, all);
  Figures figures{{"jitter_ps", text(total * 1e12, 2)}};

  const JitterCase without[] = {
      {"dco_white", {false, true, true}, true},
      {"dco_flicker", {true, false, true}, true},
      {"tdc_noise", {true, true, false}, true},
      {"fine_quantization", {true, true, true}, false},
  };
  for (const JitterCase& jitter_case : without) {
    const double rest = jitter_run(blocks, seed, jitter_case);
    figures.push_back({std::string("jitter_") + jitter_case.name + "_ps", text(share_of(total, rest) * 1e12, 2)});
  }

  // Nothing random left but the reference dither: TDC quantization and the
  // limit cycles it leaves
  const double quantization = jitter_run(blocks, seed, {"tdc_quantization", {false, false, false}, false});
  figures.push_back({"jitter_tdc_quantization_ps", text(quantization * 1e12, 2)});
  return figures;
}

Figures run_relock(const Blocks& blocks, std::uint64_t seed)
{
  const double frequency_tolerance = 0.01;
  const double phase_tolerance = 200e-12;
  const double offsets[] = {-10.0, 10.0};
  const double start_phases[] = {0.0, 0.25, 0.5, 0.75};

  std::vector<double> relock, wake;
  for (int ratio = 5; ratio <= 10; ++ratio) {
    const double target = ratio * reference_hz;
    const Codes codes = codes_for(blocks.dco, target, blocks.vdd, blocks.temp_c);
    const LoopCtrlPreset preset =
        preset_for(codes, ratio, r_code_for(blocks.tdc.step_s()), c_code_for(codes.gain_hz_per_code),
                   exact_fine(blocks, codes, target, blocks.temp_c));
    for (double offset : offsets) {
      for (double start_phase : start_phases) {
        Settings settings = settings_for(blocks, seed + ratio, true);
        settings.temp_c = blocks.temp_c + offset;
        settings.dco_start_fraction = start_phase;
        Run run(blocks, preset, Reference{}, settings);
        run.loop->run_to_cycle(1000);

        const auto& cycles = run.loop->cycles();
        const long release = run.release();
        long enable = release;
        while (enable > 0 && cycles[enable - 1].dco_en)
          --enable;

        // frequency over each reference cycle and the phase at each compared edge
        std::vector<double> time, frequency_error;
        for (std::size_t i = static_cast<std::size_t>(enable); i + 1 < cycles.size(); ++i) {
          time.push_back(cycles[i + 1].ref_time);
          frequency_error.push_back((cycles[i + 1].dco_phase - cycles[i].dco_phase) * reference_hz / target - 1.0);
        }
        const double step_at = run.loop->reference_edge(release + 1) - 0.1e-9;
        const auto points = measure::phase_errors(run.loop->ref_edges(), run.loop->div_edges(), step_at, run.loop->now());
        std::vector<double> phase_time, phase_error;
        for (const auto& point : points) {
          if (point.time >= step_at) {
            phase_time.push_back(point.time);
            phase_error.push_back(point.error);
          }
        }
        if (phase_time.empty())
          throw Error("no divided edge after the release");
        const double settled = std::max(settled_time(time, frequency_error, frequency_tolerance),
                                        settled_time(phase_time, phase_error, phase_tolerance));
        relock.push_back((settled - cycles[release].ref_time) * 1e6);
        wake.push_back((settled - cycles[enable].ref_time) * 1e6);
      }
    }
  }
  const Worst worst_relock = worst_of(relock);
  return {{"relock_us", text(worst_relock.value, 3)},
          {"relock_worst_ratio", whole(5 + static_cast<long>(worst_relock.index / 8))},
          {"wake_us", text(worst_of(wake).value, 3)},
          {"relock_runs", whole(static_cast<long>(relock.size()))}};
}

Figures run_coldstart(const Blocks& blocks, std::uint64_t seed)
{
  WhelkCtrl controller;
  Loop loop(blocks.dco, blocks.tdc, blocks.divider, blocks.parameters, controller, Reference{},
            settings_for(blocks, seed, true));
  constexpr long limit = 10000;
  for (long n = 64; n <= limit; n += 64) {
    loop.run_to_cycle(n);
    const auto& cycles = loop.cycles();
    for (std::size_t i = 0; i < cycles.size(); ++i) {
      if (cycles[i].cal_fail)
        throw Error("whelk_ctrl raised cal_fail at " + measure::time_text(cycles[i].ref_time));
      if (cycles[i].lock) {
        const double release = loop.reference_edge(1) + period / 2.0;
        return {{"cold_start_us", text((cycles[i].ref_time - release) * 1e6, 3)},
                {"coarse_final", whole(cycles.back().coarse)},
                {"fine_final", whole(cycles.back().fine)}};
      }
    }
  }
  throw Error("whelk_ctrl raised no lock flag in " + whole(limit) + " reference cycles");
}

}  // namespace whelk::sim
