#include "sim/runs.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <memory>

#include "loop_design.hpp"
#include "measure/correction.hpp"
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
constexpr int tail_cycles = 64;

// The settling run as the loop bench makes it: the start error settles for
// step_cycles, then the reference is modulated by a sine of modulation_depth
// TDC steps, and the transfer is read over whole periods after a lead-in.
constexpr int step_cycles = 64;
constexpr int modulation_period = 16;
constexpr int modulation_lead = 16;
constexpr int modulation_periods = 3;
constexpr double modulation_depth = 0.35;
constexpr int settle_cycles = step_cycles + modulation_lead + modulation_period * modulation_periods;
constexpr int wander_cycles = 32;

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
  return static_cast<std::uint32_t>(std::lround(gain_hz_per_code * 512.0 * period / 5.0 * 32768.0));
}

std::uint32_t r_code_for(double step_s)
{
  return static_cast<std::uint32_t>(std::lround(step_s / period * 1048576.0));
}

// Calibration results and the table entry of point 5 that a system saved
struct SavedEntry {
  std::uint32_t r = 0;  // UQ0.20
  std::uint32_t c = 0;  // UQ1.15
  int spacing = 0;
  int coarse = 16;
  std::uint32_t acc = 128u << 20;  // UQ8.20
  std::uint32_t kp = 0;  // UQ4.16
  std::uint32_t ki = 0;  // UQ0.20
};

SavedEntry preset_for(const Codes& codes, int ratio, std::uint32_t r, std::uint32_t c, int spacing, double fine)
{
  const DesignCodes& design = design_codes();
  const loop::Gains gains = loop::normalized_gains(design.coefficients, r, c, ratio, design.r0, design.c0);
  if (gains.cal_fail)
    throw Error("calibration codes r = " + whole(r) + ", c = " + whole(c) + " are outside the normalization window");
  if (spacing <= 0 || spacing >= 512)
    throw Error("band spacing of " + whole(spacing) + " codes is outside its register");
  SavedEntry entry;
  entry.r = r;
  entry.c = c;
  entry.spacing = spacing;
  entry.coarse = codes.coarse;
  entry.acc = static_cast<std::uint32_t>(std::lround(std::clamp(fine, 0.0, 255.0) * 1048576.0));
  entry.kp = gains.kp_code;
  entry.ki = gains.ki_code;
  return entry;
}

// whelk_ctrl out of a reset held in standby: the saved entry is written over
// the register port, one access a cycle as benches/loop_top.sv does, and the
// standby request falls, so the controller wakes from the entry at point 5.
struct Run {
  std::unique_ptr<WhelkCtrl> controller;
  std::unique_ptr<Loop> loop;

  Run(const Blocks& blocks, const SavedEntry& entry, const Reference& reference, const Settings& settings)
      : controller(std::make_unique<WhelkCtrl>()),
        loop(std::make_unique<Loop>(blocks.dco, blocks.tdc, blocks.divider, blocks.parameters, *controller,
                                    reference, settings))
  {
    loop->set_standby(true);
    loop->run_to_cycle(settings.reset_cycles + 1);
    const int writes[][2] = {{0x00, 0x001d},
                             {0x0a, static_cast<int>(entry.r)},
                             {0x0b, static_cast<int>(entry.c)},
                             {0x0c, entry.spacing},
                             {0x11, 5},
                             {0x13, static_cast<int>((entry.acc >> 4) & 0xffffu)},
                             {0x14, static_cast<int>(entry.kp & 0xffffu)},
                             {0x15, static_cast<int>(entry.kp >> 16)},
                             {0x16, static_cast<int>(entry.ki & 0xffffu)},
                             {0x17, static_cast<int>(entry.ki >> 16)},
                             {0x12, (entry.coarse << 8) | static_cast<int>(entry.acc >> 20)}};
    for (const auto& access : writes) {
      controller->write_register(access[0], access[1]);
      loop->run_to_cycle(loop->cycle() + 1);
    }
    loop->set_standby(false);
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
  return settings;
}

// Output clock time error at each reference edge of [from, to)
std::vector<double> output_time_error(const Loop& loop, long from, long to, int ratio)
{
  const double output_hz = ratio * reference_hz;
  std::vector<double> error;
  for (long i = from; i < to; ++i) {
    const Cycle& cycle = loop.cycles().at(static_cast<std::size_t>(i));
    error.push_back(cycle.ref_time - cycle.dco_phase / output_hz);
  }
  return error;
}

// A Verilated LFSR that missed its reset gives 0 for ever, so a run with the
// dither on fails here rather than measure a loop without it.
void require_dither(const Loop& loop, long from, long to, const std::string& what)
{
  const auto& cycles = loop.cycles();
  if (from < 0 || to > static_cast<long>(cycles.size()) || to - from < 16)
    throw Error("too short a record to check the dither of " + what);
  for (long i = from; i < to; ++i)
    if (cycles[static_cast<std::size_t>(i)].dither != 0)
      return;
  throw Error("the controller's dither stayed 0 over " + whole(to - from) + " cycles of " + what);
}

// temperature range of the die
constexpr double min_temp_c = -40.0;
constexpr double max_temp_c = 125.0;

// CONTROL register of whelk_ctrl
constexpr int control_dither = 1 << 3;
constexpr int control_sigma_delta = 1 << 4;
constexpr int control_design_gains = 1 << 5;
constexpr int control_reset = control_dither | control_sigma_delta;  // as whelk_ctrl leaves reset
constexpr int control_fill = 1 << 8;
constexpr int register_status = 0x01;
constexpr int register_r_cal = 0x0a;
constexpr int register_c_cal = 0x0b;
constexpr int register_table_select = 0x11;
constexpr int register_table_codes = 0x12;

// STATUS fields and sequencer states of whelk_ctrl
constexpr int status_lock = 1 << 0;
constexpr int status_cal_fail = 1 << 1;
constexpr int status_filling = 1 << 4;
constexpr int state_hold = 8;
constexpr int state_of(int status) { return (status >> 12) & 0xf; }
constexpr int point_in(int status) { return (status >> 9) & 0x7; }

// whelk_ctrl in the loop, cold started toward the point in its control word
struct Product {
  std::unique_ptr<WhelkCtrl> controller;
  std::unique_ptr<Loop> loop;

  Product(const Blocks& blocks, const Settings& settings, int control)
      : controller(std::make_unique<WhelkCtrl>()),
        loop(std::make_unique<Loop>(blocks.dco, blocks.tdc, blocks.divider, blocks.parameters, *controller,
                                    Reference{}, settings))
  {
    // written during the bias wait, so the cold start heads for the point
    loop->run_to_cycle(10);
    write(control);
  }

  void write(int value) { write_to(0, value); }

  void write_to(int address, int value)
  {
    controller->write_register(address, value);
    loop->run_to_cycle(loop->cycle() + 1);
  }

  int read(int address)
  {
    controller->read_register(address);
    loop->run_to_cycle(loop->cycle() + 1);
    return controller->read_data();
  }

  double reset_release() const { return loop->reset_release(); }

  // runs until the lock flag rises, failing on cal_fail or after the limit
  void run_to_lock(long limit, const std::string& what)
  {
    const long end = loop->cycle() + limit;
    while (!loop->outputs().lock) {
      if (loop->outputs().cal_fail)
        throw Error("whelk_ctrl raised cal_fail during " + what);
      if (loop->cycle() >= end)
        throw Error("no lock flag within " + whole(limit) + " reference cycles of " + what);
      loop->run_to_cycle(loop->cycle() + 1);
    }
  }

  void run_while_lock(long limit, const std::string& what)
  {
    const long end = loop->cycle() + limit;
    while (loop->outputs().lock) {
      if (loop->cycle() >= end)
        throw Error("lock flag still up " + whole(limit) + " reference cycles into " + what);
      loop->run_to_cycle(loop->cycle() + 1);
    }
  }
};

int point_of(int ratio) { return ratio - 5; }

constexpr long cold_start_limit = 6000;
constexpr long lock_margin = 300;  // past the lock flag, so the gear shift has ended

struct PointResult {
  double bandwidth_hz = 0.0;
  double peaking_db = 0.0;
};

// Long enough that the loop's own noise moves a gain by about 0.1 dB
constexpr long record_cycles = 32000;

PointResult transfer_sweep(const Blocks& blocks, int ratio, int control, bool fine_quantized, std::uint64_t seed)
{
  // Two loops with the same seeds run side by side, and only the first one
  // sees the modulation. Their noise sources draw the same sequences, so the
  // difference of their outputs is the response to the modulation without
  // the loop's own noise, while the noise still acts on the TDC in both.
  Settings settings = settings_for(blocks, seed + ratio, true);
  settings.quantized_fine = fine_quantized;
  Product product(blocks, settings, point_of(ratio) | control);
  Product twin(blocks, settings, point_of(ratio) | control);
  product.run_to_lock(cold_start_limit, "the cold start at N = " + whole(ratio));
  Loop& loop = *product.loop;
  Loop& quiet = *twin.loop;
  const long locked = loop.cycle();
  loop.run_to_cycle(loop.cycle() + lock_margin);
  quiet.run_to_cycle(loop.cycle());
  if (!quiet.outputs().lock || quiet.cycles().back().dco_phase != loop.cycles().back().dco_phase)
    throw Error("the unmodulated twin parted from the loop before any modulation at N = " + whole(ratio));

  // Tones one after another, each from zero phase and over whole periods, so
  // the reference phase stays continuous from one to the next. Reference
  // cycles a modulation period:
  const int divisors[] = {400, 200, 125, 100, 80, 64, 50, 40, 32, 25, 16};
  std::vector<double> frequency, gain_db;
  auto tone = [&](int cycles_per_period) {
    Reference reference;
    reference.modulation_hz = reference_hz / cycles_per_period;
    reference.modulation_s = 0.4 * blocks.tdc.step_s();
    reference.modulation_cycle = loop.cycle();
    loop.set_reference(reference);
    const long from = loop.cycle() + ((200 + cycles_per_period - 1) / cycles_per_period) * cycles_per_period;
    const long to = from + ((record_cycles + cycles_per_period - 1) / cycles_per_period) * cycles_per_period;
    loop.run_to_cycle(to);
    quiet.run_to_cycle(to);
    if (!loop.outputs().lock || !quiet.outputs().lock)
      throw Error("lock lost under a reference modulation at N = " + whole(ratio));

    std::vector<double> input, response;
    const std::vector<double> modulated = output_time_error(loop, from, to, ratio);
    const std::vector<double> unmodulated = output_time_error(quiet, from, to, ratio);
    for (long n = from; n < to; ++n) {
      input.push_back(loop.reference_edge(n) - (n + 1) * period);
      response.push_back(modulated[n - from] - unmodulated[n - from]);
    }
    const std::complex<double> h = transfer_at(input, response, reference_hz, reference.modulation_hz);
    frequency.push_back(reference.modulation_hz);
    gain_db.push_back(20.0 * std::log10(std::abs(h)));
  };
  for (int cycles_per_period : divisors)
    tone(cycles_per_period);

  // A loop far off its design gain, as with the design gains at a corner
  // whose DCO gain is twice the design value, can still pass 6.25 MHz. Higher
  // tones, up to a third of the reference, follow only then, so the usual
  // sweep keeps its length.
  const double corner = -10.0 * std::log10(2.0);
  for (int cycles_per_period : {12, 10, 8, 6, 5, 4, 3})
    if (gain_db.back() >= corner)
      tone(cycles_per_period);
  require_dither(loop, locked, loop.cycle(), "the bandwidth run at N = " + whole(ratio));
  require_dither(quiet, locked, quiet.cycle(), "the unmodulated twin at N = " + whole(ratio));

  return {bandwidth_3db_hz(frequency, gain_db), peaking_db(gain_db)};
}

}  // namespace

Blocks::Blocks(const Parameters& values, std::unique_ptr<const Dco> model)
    : parameters(values),
      dco_model(model ? std::move(model) : std::make_unique<const TableDco>(values)),
      dco(*dco_model),
      tdc(values),
      divider(values)
{
  vdd = values.positive("vdd_v");
  temp_c = values.number("temp_c");
  if (temp_c < -60.0 || temp_c > 150.0)
    throw Error(values.source() + ": temp_c " + text(temp_c, 1) + " is outside any corner");
  // the noise and coarse settling parameters are read here too, so that a missing one fails before any run
  DcoNoise(values, NoiseSwitches{}, 1);
  CoarseSettling{values};
  DcoRestart{values};
  TdcNoise(values, true, 1);
}

Figures run_settle(const Blocks& blocks, std::uint64_t seed, const std::string& dump, const std::string& compare,
                   const std::vector<long>& restored)
{
  // The entry is the loop bench's when it gives one. Otherwise it is made as
  // the bench makes it: codes nearest mid-range, r from the measured TDC step,
  // c from the band's fine gain, the spacing from the band step.
  const double target = settle_ratio * reference_hz;
  const Codes codes = codes_for(blocks.dco, target, blocks.vdd, blocks.temp_c);
  if (codes.coarse + 1 >= coarse_codes)
    throw Error("the settling run's band has no band above it");
  const double band_step = blocks.dco.frequency_hz(codes.coarse + 1, 0.0, blocks.vdd, blocks.temp_c) -
                           blocks.dco.frequency_hz(codes.coarse, 0.0, blocks.vdd, blocks.temp_c);
  const int spacing = static_cast<int>(std::lround(band_step / codes.gain_hz_per_code));
  SavedEntry entry = preset_for(codes, settle_ratio, r_code_for(blocks.tdc.step_s()),
                                c_code_for(codes.gain_hz_per_code), spacing, codes.fine);
  if (!restored.empty()) {
    const long limits[] = {65535, 65535, 511, coarse_codes - 1, 255l << 20, (1l << 20) - 1, (1l << 20) - 1};
    if (restored.size() != 7)
      throw Error("a restored entry has seven fields: r, c, spacing, coarse, integrator, Kp and Ki");
    for (std::size_t i = 0; i < 7; ++i)
      if (restored[i] < 0 || restored[i] > limits[i])
        throw Error("restored entry field " + whole(static_cast<long>(i + 1)) + " out of its register");
    entry.r = static_cast<std::uint32_t>(restored[0]);
    entry.c = static_cast<std::uint32_t>(restored[1]);
    entry.spacing = static_cast<int>(restored[2]);
    entry.coarse = static_cast<int>(restored[3]);
    entry.acc = static_cast<std::uint32_t>(restored[4]);
    entry.kp = static_cast<std::uint32_t>(restored[5]);
    entry.ki = static_cast<std::uint32_t>(restored[6]);
  }
  const Settings settings = settings_for(blocks, seed, false);

  // pre-run for the natural phase of the first divided edge
  Run pre(blocks, entry, Reference{}, settings);
  pre.loop->run_to_cycle(120);
  const long release = pre.release();
  if (pre.loop->div_edges().empty())
    throw Error("no divided edge in the pre-run");
  const double natural = pre.loop->div_edges().front() - pre.loop->reference_edge(release + 1);

  // every edge from the first compared one moves so that the divided clock is
  // 300 ps late, and the modulation starts once the loop has settled
  Tone tone;
  tone.period_s = period;
  tone.amplitude_s = modulation_depth * blocks.tdc.step_s();
  tone.start = step_cycles;
  tone.cycles = modulation_period;
  tone.first = step_cycles + modulation_lead;
  tone.count = modulation_period * modulation_periods;
  Reference reference;
  reference.step_cycle = release + 1;
  reference.step_s = natural - settle_step_s;
  reference.modulation_cycle = release + 1 + step_cycles;
  reference.modulation_hz = reference_hz / modulation_period;
  reference.modulation_s = tone.amplitude_s;
  Run run(blocks, entry, reference, settings);
  const long last = release + 1 + settle_cycles;
  run.loop->run_to_cycle(last + 1);
  if (run.release() != release)
    throw Error("the settling run released the divider at another edge than its pre-run");
  require_dither(*run.loop, release + 1, last + 1, "the settling run");
  const auto& cycles = run.loop->cycles();
  for (const Cycle& cycle : cycles)
    if (cycle.div_run && cycle.coarse != entry.coarse)
      throw Error("the controller left the preset band in the settling run");

  // the response to the start error, read up to the modulation
  const double step_at = run.loop->reference_edge(release + 1) - 0.1e-9;
  const double modulated_at = run.loop->reference_edge(release + 1 + step_cycles) - 0.5 * period;
  const std::vector<measure::PhasePoint> points =
      measure::phase_errors(run.loop->ref_edges(), run.loop->div_edges(), step_at, run.loop->now());
  std::vector<measure::PhasePoint> step_points;
  for (const measure::PhasePoint& point : points)
    if (point.time < modulated_at)
      step_points.push_back(point);
  const measure::PhaseStepResult step = measure::measure_phase_step(step_points, step_at, 0.1 * settle_step_s * 1e12);

  std::vector<double> error_ps;
  for (const measure::PhasePoint& point : step_points)
    if (point.time >= step_at)
      error_ps.push_back(point.error * 1e12);
  const TailStats tail = tail_stats(error_ps, wander_cycles);

  int k_max = 0;
  for (std::size_t i = cycles.size() - tail_cycles; i < cycles.size(); ++i)
    k_max = std::max(k_max, cycles[i].word.count);
  const bool locked = cycles.back().lock && k_max <= 2;

  // modulation transfer, and the settling run's on the same record
  const auto transfer_of = [&](const std::vector<measure::PhasePoint>& record) {
    std::vector<double> time, error;
    for (const measure::PhasePoint& point : record) {
      time.push_back(point.time);
      error.push_back(point.error);
    }
    return modulation_transfer(time, error, tone);
  };
  const std::complex<double> model_transfer = transfer_of(points);

  // noiseless limit cycle of an unmodulated twin over its last cycles, to set
  // beside the settling band
  Reference unmodulated = reference;
  unmodulated.modulation_s = 0.0;
  Run twin(blocks, entry, unmodulated, settings);
  twin.loop->run_to_cycle(last + 1);
  std::vector<double> twin_ps;
  for (const measure::PhasePoint& point :
       measure::phase_errors(twin.loop->ref_edges(), twin.loop->div_edges(), step_at, twin.loop->now()))
    twin_ps.push_back(point.error * 1e12);
  const TailStats limit_cycle = tail_stats(twin_ps, tail_cycles);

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

  const double degrees = 180.0 / std::acos(-1.0);
  Figures figures = {{"coarse_preset", whole(entry.coarse)},
                     {"fine_preset", text(entry.acc / 1048576.0, 3)},
                     {"kdco_hz_per_code", text(codes.gain_hz_per_code, 1)},
                     {"spacing_preset", whole(entry.spacing)},
                     {"kp_preset", whole(entry.kp)},
                     {"ki_preset", whole(entry.ki)},
                     {"release_edge", whole(release)},
                     {"natural_phase_ps", text(natural * 1e12, 1)},
                     {"start_error_ps", text(step.initial_error_ps, 1)},
                     {"settling_ns", text(step.settling_ns, 1)},
                     {"overshoot_pct", text(step.overshoot_pct, 1)},
                     {"phase_rms_last32_ps", text(tail.rms, 2)},
                     {"phase_pp_last32_ps", text(tail.peak_to_peak, 2)},
                     {"phase_mean_last32_ps", text(tail.mean, 2)},
                     {"settling_band_ps", text(0.1 * settle_step_s * 1e12, 1)},
                     {"limit_cycle_pp_last64_ps", text(limit_cycle.peak_to_peak, 2)},
                     {"limit_cycle_rms_last64_ps", text(limit_cycle.rms, 2)},
                     {"limit_cycle_mean_last64_ps", text(limit_cycle.mean, 2)},
                     {"k_max_last64", whole(k_max)},
                     {"settle_locked", locked ? "1" : "0"},
                     {"fine_final", whole(cycles.back().fine)},
                     {"step_cycles", whole(step_cycles)},
                     {"modulation_period_cycles", whole(modulation_period)},
                     {"modulation_lead_cycles", whole(modulation_lead)},
                     {"modulation_periods", whole(modulation_periods)},
                     {"modulation_depth_steps", text(modulation_depth, 2)},
                     {"modulation_peak_ps", text(tone.amplitude_s * 1e12, 2)},
                     {"modulation_gain", text(std::abs(model_transfer), 4)},
                     {"modulation_phase_deg", text(std::arg(model_transfer) * degrees, 2)}};
  if (!compare.empty()) {
    const std::complex<double> run_transfer = transfer_of(measure::read_phase_dump(compare));
    figures.push_back({"run_modulation_gain", text(std::abs(run_transfer), 4)});
    figures.push_back({"run_modulation_phase_deg", text(std::arg(run_transfer) * degrees, 2)});
    figures.push_back(
        {"modulation_error_pct", text(100.0 * std::abs(model_transfer - run_transfer) / std::abs(run_transfer), 1)});
  }
  return figures;
}

Figures run_bandwidth(const Blocks& blocks, std::uint64_t seed, bool sigma_delta, bool fine_quantized)
{
  Figures figures;
  const int options = control_dither | (sigma_delta ? control_sigma_delta : 0);
  for (bool calibrated : {true, false}) {
    const std::string tag = calibrated ? "" : "uncal_";
    std::vector<double> bandwidth, peaking;
    for (int ratio = 5; ratio <= 10; ++ratio) {
      const PointResult point =
          transfer_sweep(blocks, ratio, options | (calibrated ? 0 : control_design_gains), fine_quantized, seed);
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

double jitter_run(const Blocks& blocks, std::uint64_t seed, bool sigma_delta, const JitterCase& jitter_case)
{
  const int ratio = 10;
  Settings settings = settings_for(blocks, seed, true);
  settings.noise = jitter_case.noise;
  settings.quantized_fine = jitter_case.quantized_fine;
  Product product(blocks, settings, point_of(ratio) | control_dither | (sigma_delta ? control_sigma_delta : 0));
  product.run_to_lock(cold_start_limit, std::string("the cold start of the jitter run without ") + jitter_case.name);
  Loop& loop = *product.loop;
  loop.run_to_cycle(loop.cycle() + lock_margin);

  constexpr long record = 1L << 17;
  constexpr std::size_t segment = 1u << 14;
  const long from = loop.cycle();
  loop.run_to_cycle(from + record);
  if (!loop.outputs().lock)
    throw Error(std::string("lock lost in the jitter run without ") + jitter_case.name);
  require_dither(loop, from, from + record, std::string("the jitter run without ") + jitter_case.name);
  const Spectrum spectrum = power_spectrum(output_time_error(loop, from, from + record, ratio), reference_hz, segment);
  return integrated_rms(spectrum, 10e3, 50e6);
}

}  // namespace

Figures run_jitter(const Blocks& blocks, std::uint64_t seed, bool sigma_delta)
{
  const double total = jitter_run(blocks, seed, sigma_delta, {"nothing", {true, true, true}, true});
  Figures figures{{"jitter_ps", text(total * 1e12, 2)}};

  const JitterCase without[] = {
      {"dco_white", {false, true, true}, true},
      {"dco_flicker", {true, false, true}, true},
      {"tdc_noise", {true, true, false}, true},
      {"fine_quantization", {true, true, true}, false},
  };
  for (const JitterCase& jitter_case : without) {
    const double rest = jitter_run(blocks, seed, sigma_delta, jitter_case);
    figures.push_back({std::string("jitter_") + jitter_case.name + "_ps", text(share_of(total, rest) * 1e12, 2)});
  }

  // Nothing random left but the reference dither: TDC quantization and the
  // limit cycles it leaves
  const double quantization =
      jitter_run(blocks, seed, sigma_delta, {"any random source or fine quantization", {false, false, false}, false});
  figures.push_back({"jitter_tdc_quantization_ps", text(quantization * 1e12, 2)});
  return figures;
}

namespace {

// From the event edge until the DCO stays within 1% of the target and every
// divided edge within 200 ps of its reference edge
double relock_time(const Loop& loop, long event, long end, int ratio)
{
  const double target = ratio * reference_hz;
  const auto& cycles = loop.cycles();
  std::vector<double> time, frequency_error;
  for (long i = event; i + 1 < end; ++i) {
    const Cycle& cycle = cycles.at(static_cast<std::size_t>(i));
    const Cycle& next = cycles.at(static_cast<std::size_t>(i + 1));
    time.push_back(next.ref_time);
    frequency_error.push_back((next.dco_phase - cycle.dco_phase) * reference_hz / target - 1.0);
  }
  // a reference edge without a divided edge counts as far out
  const std::vector<double> phase_error = nearest_edge_errors(time, loop.div_edges(), period / 2.0, 1.0);
  const double settled = std::max(settled_time(time, frequency_error, 0.01), settled_time(time, phase_error, 200e-12));
  return settled - cycles.at(static_cast<std::size_t>(event)).ref_time;
}

struct Relock {
  std::string kind;
  int from = 0;
  int to = 0;
  double offset_c = 0.0;
  double settle_s = 0.0;
  double lock_s = 0.0;
};

}  // namespace

Figures run_relock(const Blocks& blocks, std::uint64_t seed)
{
  const long wait = 2000;  // past the controller's own 5 us time-out
  std::vector<Relock> events;

  // Tours of the six points, each path in both directions: three zigzag
  // Hamiltonian paths split the 15 pairs of points between them, so the six
  // tours hold every ordered pair once and start at every point once.
  const std::vector<std::vector<int>> paths{{0, 1, 5, 2, 4, 3}, {1, 2, 0, 3, 5, 4}, {2, 3, 1, 4, 0, 5}};
  std::vector<std::vector<int>> tours;
  for (const auto& path : paths) {
    tours.push_back(path);
    tours.emplace_back(path.rbegin(), path.rend());
  }

  // Each tour starts from codes stored at the corner's temperature by a table
  // fill, enters standby at its first point, wakes with the die 10 C away and
  // then moves along its path. A point's entry is rewritten when it locks, so
  // each tour visits a point once.
  // At the corners of the temperature range the die can move only inwards.
  for (double offset : {10.0, -10.0}) {
    if (blocks.temp_c + offset > max_temp_c || blocks.temp_c + offset < min_temp_c)
      continue;
    for (std::size_t t = 0; t < tours.size(); ++t) {
      const std::vector<int>& tour = tours[t];
      Settings settings = settings_for(blocks, seed + t, true);
      const int control = control_reset;
      Product product(blocks, settings, 5 | control);
      Loop& loop = *product.loop;
      product.run_to_lock(cold_start_limit, "the cold start");
      product.write(5 | control | control_fill);
      product.run_while_lock(wait, "the table fill");
      product.run_to_lock(40000, "the table fill");
      if (tour.front() != 5) {
        product.write(tour.front() | control);
        product.run_to_lock(wait, "the move to point " + whole(tour.front()));
      }
      loop.run_to_cycle(loop.cycle() + lock_margin);

      // standby, drift, wake
      loop.set_standby(true);
      const long sleep_limit = loop.cycle() + 100;
      while (loop.outputs().dco_en && loop.cycle() < sleep_limit)
        loop.run_to_cycle(loop.cycle() + 1);
      if (loop.outputs().dco_en)
        throw Error("the DCO still runs 100 cycles after the standby request");
      loop.run_to_cycle(loop.cycle() + 20);
      loop.set_temperature(blocks.temp_c + offset);
      loop.set_standby(false);

      long event = loop.cycle();
      for (std::size_t step = 0; step < tour.size(); ++step) {
        const int point = tour[step];
        const std::string kind = step == 0 ? "wake" : "move";
        product.run_to_lock(wait, kind + " to point " + whole(point));
        const double lock = loop.cycles().back().ref_time - loop.cycles().at(static_cast<std::size_t>(event)).ref_time;
        loop.run_to_cycle(loop.cycle() + lock_margin);
        require_dither(loop, loop.cycle() - lock_margin, loop.cycle(), kind + " to point " + whole(point));
        events.push_back({kind, step == 0 ? point : tour[step - 1], point, offset,
                          relock_time(loop, event, loop.cycle(), point + 5), lock});
        if (step + 1 < tour.size()) {
          event = loop.cycle();
          product.write(tour[step + 1] | control);
        }
      }
    }
  }

  std::vector<double> all, wakes, moves, locks;
  for (const Relock& relock : events) {
    all.push_back(relock.settle_s * 1e6);
    (relock.kind == "wake" ? wakes : moves).push_back(relock.settle_s * 1e6);
    locks.push_back(relock.lock_s * 1e6);
  }
  const Relock& worst = events.at(worst_of(all).index);
  return {{"relock_us", text(worst.settle_s * 1e6, 3)},
          {"relock_worst_wake", worst.kind == "wake" ? "1" : "0"},
          {"relock_worst_from_n", whole(worst.from + 5)},
          {"relock_worst_to_n", whole(worst.to + 5)},
          {"relock_worst_offset_c", text(worst.offset_c, 0)},
          {"wake_us", text(worst_of(wakes).value, 3)},
          {"move_us", text(worst_of(moves).value, 3)},
          {"relock_lock_flag_us", text(worst_of(locks).value, 3)},
          {"relock_runs", whole(static_cast<long>(events.size()))}};
}

namespace {

double r_error_pct(const Blocks& blocks, Product& product)
{
  const double r_exact = blocks.tdc.step_s() / period * 1048576.0;
  return 100.0 * (product.read(register_r_cal) / r_exact - 1.0);
}

// The calibrated fine gain over the band's own slope at the locked code
double gain_ratio_at(const Blocks& blocks, double temp_c, int coarse, int fine, int c_code)
{
  auto at = [&](int code) {
    return blocks.dco.frequency_hz(coarse, std::clamp(code, 0, fine_top), blocks.vdd, temp_c);
  };
  const double local = local_gain_hz(fine, at(fine - 1), at(fine), at(fine + 1));
  return gain_ratio(calibrated_gain_hz(c_code, period), local);
}

// Frequency of the codes at the release against the point's target
double preset_error_at(const Blocks& blocks, double temp_c, const Loop& loop, std::size_t release, int ratio)
{
  const Cycle& cycle = loop.cycles().at(release);
  return frequency_error_pct(blocks.dco.frequency_hz(cycle.coarse, cycle.fine, blocks.vdd, temp_c),
                             ratio * reference_hz);
}

std::vector<bool> div_run_record(const Loop& loop)
{
  std::vector<bool> record;
  for (const Cycle& cycle : loop.cycles())
    record.push_back(cycle.div_run);
  return record;
}

// The cold start's release: the divider first runs for the band search, stops
// while the DCO goes to the preset, and is released after the hold
std::size_t cold_release(const Loop& loop)
{
  const std::vector<bool> record = div_run_record(loop);
  const auto first = std::find(record.begin(), record.end(), true);
  if (first == record.end())
    throw Error("the divider never ran");
  return release_index(record, static_cast<std::size_t>(first - record.begin()));
}

struct LockCheck {
  double preset_error_pct = 0.0;
  double gain_ratio = 0.0;
};

LockCheck lock_check(const Blocks& blocks, Product& product, int ratio)
{
  const Loop& loop = *product.loop;
  const int coarse = loop.outputs().coarse;
  const int fine = loop.outputs().fine;
  const double preset = preset_error_at(blocks, blocks.temp_c, loop, cold_release(loop), ratio);
  return {preset, gain_ratio_at(blocks, blocks.temp_c, coarse, fine, product.read(register_c_cal))};
}

std::string offset_name(double offset)
{
  std::string name = offset < 0.0 ? "minus" : offset > 0.0 ? "plus" : "";
  std::string size = text(std::fabs(offset), 1);
  if (size.size() > 2 && size.substr(size.size() - 2) == ".0")
    size.resize(size.size() - 2);
  std::replace(size.begin(), size.end(), '.', 'p');
  return name + size;
}

}  // namespace

Figures run_coldstart(const Blocks& blocks, std::uint64_t seed)
{
  std::vector<double> times, r_errors, presets, ratios;
  Figures figures;
  for (int ratio = 5; ratio <= 10; ++ratio) {
    Settings settings = settings_for(blocks, seed + ratio, true);
    Product product(blocks, settings, point_of(ratio) | control_reset);
    product.run_to_lock(cold_start_limit, "the cold start at N = " + whole(ratio));
    require_dither(*product.loop, 0, product.loop->cycle(), "the cold start at N = " + whole(ratio));
    times.push_back((product.loop->cycles().back().ref_time - product.reset_release()) * 1e6);
    figures.push_back({"cold_start_us_n" + whole(ratio), text(times.back(), 3)});
    const LockCheck check = lock_check(blocks, product, ratio);
    presets.push_back(check.preset_error_pct);
    ratios.push_back(check.gain_ratio);
    figures.push_back({"preset_error_pct_n" + whole(ratio), text(check.preset_error_pct, 3)});
    figures.push_back({"gain_ratio_n" + whole(ratio), text(check.gain_ratio, 4)});
    r_errors.push_back(r_error_pct(blocks, product));
  }
  std::vector<double> sizes, negated;
  for (double value : presets)
    sizes.push_back(std::fabs(value));
  for (double value : ratios)
    negated.push_back(-value);
  figures.insert(figures.begin(), {{"cold_start_us", text(worst_of(times).value, 3)},
                                   {"r_cal_error_max_pct", text(largest_magnitude(r_errors), 2)},
                                   {"preset_error_max_pct", text(largest_magnitude(presets), 3)},
                                   {"preset_error_abs_max_pct", text(worst_of(sizes).value, 3)},
                                   {"gain_ratio_min", text(-worst_of(negated).value, 4)},
                                   {"gain_ratio_max", text(worst_of(ratios).value, 4)}});
  return figures;
}

Figures run_calibration(const Blocks& blocks, std::uint64_t seed)
{
  // Cold starts at every point from eight DCO start phases, each with its own
  // noise, so the TDC code density sees different slip patterns
  constexpr int trials = 8;
  std::vector<double> r_errors, ratios;
  for (int trial = 0; trial < trials; ++trial) {
    for (int ratio = 5; ratio <= 10; ++ratio) {
      Settings settings = settings_for(blocks, seed + 16 * trial + ratio, true);
      settings.dco_start_fraction = static_cast<double>(trial) / trials;
      Product product(blocks, settings, point_of(ratio) | control_reset);
      product.run_to_lock(cold_start_limit, "the cold start at N = " + whole(ratio));
      require_dither(*product.loop, 0, product.loop->cycle(), "the cold start at N = " + whole(ratio));
      ratios.push_back(lock_check(blocks, product, ratio).gain_ratio);
      r_errors.push_back(r_error_pct(blocks, product));
    }
  }
  double r_mean = 0.0;
  for (double value : r_errors)
    r_mean += value / static_cast<double>(r_errors.size());
  std::vector<double> r_negated, ratio_negated;
  for (double value : r_errors)
    r_negated.push_back(-value);
  for (double value : ratios)
    ratio_negated.push_back(-value);
  return {{"r_cal_error_min_pct", text(-worst_of(r_negated).value, 2)},
          {"r_cal_error_max_pct", text(worst_of(r_errors).value, 2)},
          {"r_cal_error_mean_pct", text(r_mean, 2)},
          {"gain_ratio_min", text(-worst_of(ratio_negated).value, 4)},
          {"gain_ratio_max", text(worst_of(ratios).value, 4)},
          {"calibration_runs", whole(static_cast<long>(r_errors.size()))}};
}

Figures run_coldstart_die(const Blocks& blocks, std::uint64_t seed)
{
  // Cold starts at N = 5 with the die away from the corner that the table was
  // measured at. A start that never flags lock counts as failed, and the others
  // still give their figures.
  constexpr int ratio = 5;
  const double offsets[] = {-10.0, -5.0, -2.5, 0.0, 2.5, 5.0, 10.0};
  Figures figures;
  std::vector<double> times;
  int failures = 0, skipped = 0;
  for (std::size_t k = 0; k < std::size(offsets); ++k) {
    const double offset = offsets[k];
    const std::string name = offset_name(offset);
    const double temp_c = blocks.temp_c + offset;
    if (temp_c < min_temp_c || temp_c > max_temp_c) {
      ++skipped;
      figures.push_back({"cold_start_die_skipped_" + name, "1"});
      continue;
    }
    Settings settings = settings_for(blocks, seed + 32 + k, true);
    settings.temp_c = temp_c;
    Product product(blocks, settings, point_of(ratio) | control_reset);
    Loop& loop = *product.loop;
    while (!loop.outputs().lock && !loop.outputs().cal_fail && loop.cycle() < cold_start_limit)
      loop.run_to_cycle(loop.cycle() + 1);
    if (!loop.outputs().lock) {
      ++failures;
      figures.push_back({"cold_start_die_failed_" + name, "1"});
      continue;
    }
    require_dither(loop, 0, loop.cycle(), "the cold start with the die at " + text(temp_c, 1) + " C");
    times.push_back((loop.cycles().back().ref_time - product.reset_release()) * 1e6);
    figures.push_back({"cold_start_die_us_" + name, text(times.back(), 3)});
  }
  if (!times.empty())
    figures.insert(figures.begin(), {"cold_start_die_us", text(worst_of(times).value, 3)});
  figures.push_back({"cold_start_die_failures", whole(failures)});
  figures.push_back({"cold_start_die_skipped", whole(skipped)});
  return figures;
}

Figures run_die_sweep(const Blocks& blocks, std::uint64_t seed)
{
  // Cold starts at every point with the die from -10 to +10 K off the corner in
  // 0.1 K steps. The drift of each band moves the slip of the band that the TDC
  // calibration runs in by about 0.0005 a kelvin, so the sweep carries it
  // across the slips near simple fractions of the divided period that are
  // within reach. Every start gives its r error against the model's TDC step
  // and its time to the lock flag, or that it failed.
  constexpr int steps = 200;
  constexpr double span = 10.0;
  constexpr double budget_pct = 6.0;
  Figures figures, starts;
  std::vector<double> times, sizes;
  int failures = 0, misses = 0, runs = 0;
  double squares = 0.0;
  for (int ratio = 5; ratio <= 10; ++ratio)
    for (int k = 0; k <= steps; ++k) {
      const double offset = -span + 2.0 * span * k / steps;
      const double temp_c = blocks.temp_c + offset;
      if (temp_c < min_temp_c || temp_c > max_temp_c)
        continue;
      Settings settings = settings_for(blocks, seed + 64 + 256 * ratio + k, true);
      settings.temp_c = temp_c;
      Product product(blocks, settings, point_of(ratio) | control_reset);
      Loop& loop = *product.loop;
      while (!loop.outputs().lock && !loop.outputs().cal_fail && loop.cycle() < cold_start_limit)
        loop.run_to_cycle(loop.cycle() + 1);
      const bool locked = loop.outputs().lock;
      const double time_us = (loop.cycles().back().ref_time - product.reset_release()) * 1e6;
      const double r_error = r_error_pct(blocks, product);
      ++runs;
      sizes.push_back(std::fabs(r_error));
      squares += r_error * r_error;
      if (std::fabs(r_error) > budget_pct)
        ++misses;
      const std::string name = "die_sweep_n" + whole(ratio) + "_" + offset_name(offset);
      starts.push_back({name + "_r_error_pct", text(r_error, 2)});
      if (locked) {
        times.push_back(time_us);
        starts.push_back({name + "_us", text(time_us, 3)});
      } else {
        ++failures;
        starts.push_back({name + "_failed", "1"});
      }
    }
  if (runs == 0)
    throw Error("the die sweep has no start inside the temperature range");
  figures.push_back({"die_sweep_starts", whole(runs)});
  figures.push_back({"die_sweep_failures", whole(failures)});
  if (!times.empty())
    figures.push_back({"die_sweep_cold_start_us", text(worst_of(times).value, 3)});
  figures.push_back({"die_sweep_r_error_max_pct", text(worst_of(sizes).value, 2)});
  figures.push_back({"die_sweep_r_error_rms_pct", text(std::sqrt(squares / runs), 2)});
  figures.push_back({"die_sweep_r_misses", whole(misses)});
  figures.insert(figures.end(), starts.begin(), starts.end());
  return figures;
}

Figures run_fill(const Blocks& blocks, std::uint64_t seed)
{
  // Cold start at N = 10, the fill command, and the lock back at home. STATUS
  // is read every cycle to follow the fill, except for one read of c_cal in
  // each filled point's hold, which comes after its gain count.
  constexpr int home = 5;
  constexpr long fill_limit = 40000;
  Settings settings = settings_for(blocks, seed, true);
  Product product(blocks, settings, home | control_reset);
  Loop& loop = *product.loop;
  product.run_to_lock(cold_start_limit, "the cold start before the fill");
  loop.run_to_cycle(loop.cycle() + lock_margin);

  struct Filled {
    int point = -1;
    long hold = -1;  // first cycle the point was seen in its hold
    int c_code = -1;
    long locked = -1;  // last cycle the point was seen before the next began
  };
  std::vector<Filled> filled;
  const long command = loop.cycle();
  product.write(home | control_reset | control_fill);
  bool started = false, cal_fail = false;
  long end = -1;
  while (loop.cycle() < command + fill_limit) {
    const int status = product.read(register_status);
    const bool filling = status & status_filling;
    const int point = point_in(status);
    if (status & status_cal_fail) {
      cal_fail = true;
      break;
    }
    if (filling) {
      started = true;
      if (filled.empty() || filled.back().point != point)
        filled.push_back({point, -1, -1, -1});
      Filled& live = filled.back();
      live.locked = loop.cycle();
      if (state_of(status) == state_hold && live.hold < 0) {
        live.hold = loop.cycle();
        live.c_code = product.read(register_c_cal);
      }
    } else if (started && (status & status_lock)) {
      end = loop.cycle();
      break;
    }
  }
  if (!cal_fail && end < 0)
    throw Error("no lock at home within " + whole(fill_limit) + " reference cycles of the fill command");

  int points = 0;
  for (int point = 0; point <= home; ++point) {
    product.write_to(register_table_select, point);
    points += (product.read(register_table_codes) >> 15) & 1;
  }

  Figures figures;
  if (!cal_fail)
    figures.push_back({"fill_us", text((loop.cycles().at(static_cast<std::size_t>(end)).ref_time -
                                        loop.cycles().at(static_cast<std::size_t>(command)).ref_time) * 1e6, 3)});
  figures.push_back({"fill_points", whole(points)});
  figures.push_back({"fill_cal_fail", cal_fail ? "1" : "0"});

  // The release of a point is the first edge with the divider running after
  // its hold, and its lock the last cycle before the next point began.
  const std::vector<bool> record = div_run_record(loop);
  std::vector<double> presets, ratios;
  for (std::size_t k = 0; k < filled.size(); ++k) {
    const Filled& live = filled[k];
    const bool finished = k + 1 < filled.size() || (!cal_fail && end >= 0);
    if (live.point == home || live.hold < 0 || !finished)
      continue;
    const int ratio = live.point + 5;
    const std::size_t release = release_index(record, static_cast<std::size_t>(live.hold - 2));
    const Cycle& locked = loop.cycles().at(static_cast<std::size_t>(live.locked - 3));
    presets.push_back(preset_error_at(blocks, blocks.temp_c, loop, release, ratio));
    ratios.push_back(gain_ratio_at(blocks, blocks.temp_c, locked.coarse, locked.fine, live.c_code));
    figures.push_back({"fill_preset_error_pct_n" + whole(ratio), text(presets.back(), 3)});
    figures.push_back({"fill_gain_ratio_n" + whole(ratio), text(ratios.back(), 4)});
  }
  if (!presets.empty()) {
    std::vector<double> negated;
    for (double value : ratios)
      negated.push_back(-value);
    figures.push_back({"fill_preset_error_max_pct", text(largest_magnitude(presets), 3)});
    figures.push_back({"fill_gain_ratio_min", text(-worst_of(negated).value, 4)});
    figures.push_back({"fill_gain_ratio_max", text(worst_of(ratios).value, 4)});
  }
  return figures;
}

}  // namespace whelk::sim
