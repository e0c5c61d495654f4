#include "logic/bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iterator>
#include <memory>

#include "logic/measure.hpp"
#include "logic/watch.hpp"
#include "measure/error.hpp"
#include "sim/analysis.hpp"
#include "sim/runs.hpp"

namespace whelk::logic {

using measure::Error;

namespace {

constexpr double reference_hz = 100e6;
constexpr double period = 1.0 / reference_hz;

// CONTROL and table registers
constexpr int control_address = 0x00;
constexpr int band_address = 0x03;
constexpr int preset_address = 0x07;
constexpr int r_cal_address = 0x0a;
constexpr int c_cal_address = 0x0b;
constexpr int spacing_address = 0x0c;
constexpr int table_select_address = 0x11;
constexpr int table_codes_address = 0x12;
constexpr int control_reset = 1 << 3 | 1 << 4;  // dither and sigma-delta on, as whelk_ctrl leaves reset
constexpr int control_fill = 1 << 8;
constexpr int control_recalibrate = 1 << 9;

// bounds
constexpr double cold_start_limit_s = 40e-6;
constexpr double relock_limit_s = 5e-6;
constexpr double frequency_tolerance = 0.01;
constexpr double phase_tolerance_s = 200e-12;
constexpr long loss_limit_cycles = 10;
constexpr double cal_fail_limit_s = 60e-6;

// run lengths in reference cycles
constexpr long cold_start_cycles = 4500;
constexpr long relock_cycles = 1000;
constexpr long fill_cycles = 40000;
constexpr long lock_margin = 300;  // past the lock flag, so the gear shift has ended

// The die moves at this rate until the fine code reaches the edge of its
// tracking window, then 10 C further in the direction that rails it.
constexpr double stored_ramp_k_per_s = 20e3;
constexpr double stored_offset_c = 10.0;

// -40 to 125 C in 5 ms of model time, 33 K/ms
constexpr double ramp_low_c = -40.0;
constexpr double ramp_high_c = 125.0;
constexpr long ramp_cycles = 500000;

// fixed-code drift budget, five times the tt bench figure
constexpr double budget_tempco_per_k = 0.001;

std::string format(const char* pattern, double value)
{
  char buffer[96];
  std::snprintf(buffer, sizeof buffer, pattern, value);
  return buffer;
}

std::string us(double seconds) { return format("%.2f us", seconds * 1e6); }
std::string ps(double seconds) { return format("%.0f ps", seconds * 1e12); }
std::string pct(double fraction) { return format("%.2f%%", fraction * 100.0); }

class Verdict {
public:
  void need(bool ok, const std::string& reason)
  {
    if (!ok && first_.empty())
      first_ = reason;
    if (!ok)
      ++misses_;
  }
  void note(const std::string& text) { notes_ += (notes_.empty() ? "" : ", ") + text; }

  Result result(const std::string& name) const
  {
    std::string reason = first_;
    if (misses_ > 1)
      reason += " (and " + std::to_string(misses_ - 1) + " more)";
    return {name, misses_ == 0, reason, notes_};
  }

private:
  std::string first_;
  int misses_ = 0;
  std::string notes_;
};

// DCO faults and variants
class DeadFineDco : public sim::Dco {
public:
  explicit DeadFineDco(const sim::Dco& base) : base_(base) {}
  double frequency_hz(int coarse, double, double vdd, double temp_c) const override
  {
    return base_.frequency_hz(coarse, 128.0, vdd, temp_c);
  }

private:
  const sim::Dco& base_;
};

// fine gain times a factor about fine 128
class FineGainDco : public sim::Dco {
public:
  FineGainDco(const sim::Dco& base, double factor, double centre = 128.0)
      : base_(base), factor_(factor), centre_(centre) {}
  double frequency_hz(int coarse, double fine, double vdd, double temp_c) const override
  {
    return base_.frequency_hz(coarse, centre_ + factor_ * (fine - centre_), vdd, temp_c);
  }

private:
  const sim::Dco& base_;
  double factor_;
  double centre_;
};

class ScaledDco : public sim::Dco {
public:
  ScaledDco(const sim::Dco& base, double factor) : base_(base), factor_(factor) {}
  double frequency_hz(int coarse, double fine, double vdd, double temp_c) const override
  {
    return factor_ * base_.frequency_hz(coarse, fine, vdd, temp_c);
  }

private:
  const sim::Dco& base_;
  double factor_;
};

// The fine-gain cases are set in multiples of the design gain of 0.278 MHz a
// code, so the factor on the plant is taken at the band that holds the target.
constexpr double design_fine_mhz = 71.0 / 255.0;

// fine code of the target in the band that holds it
double plant_code(const sim::Blocks& blocks, int ratio)
{
  const double target = ratio * reference_hz;
  for (int c = 0; c < sim::coarse_codes; ++c) {
    double low = 0.0, high = 255.0;
    if (target < blocks.dco.frequency_hz(c, low, blocks.vdd, blocks.temp_c) ||
        target > blocks.dco.frequency_hz(c, high, blocks.vdd, blocks.temp_c))
      continue;
    for (int k = 0; k < 40; ++k) {
      const double middle = 0.5 * (low + high);
      (blocks.dco.frequency_hz(c, middle, blocks.vdd, blocks.temp_c) < target ? low : high) = middle;
    }
    return 0.5 * (low + high);
  }
  throw Error("no band of the plant holds N = " + std::to_string(ratio));
}

double plant_fine_mhz(const sim::Blocks& blocks, int ratio)
{
  const double target = ratio * reference_hz;
  for (int c = 0; c < sim::coarse_codes; ++c) {
    const double low = blocks.dco.frequency_hz(c, 0.0, blocks.vdd, blocks.temp_c);
    const double high = blocks.dco.frequency_hz(c, 255.0, blocks.vdd, blocks.temp_c);
    if (target >= low && target <= high)
      return (high - low) / 255.0 / 1e6;
  }
  throw Error("no band of the plant holds N = " + std::to_string(ratio));
}

// added to every scenario's own seed, 0 for the bench's figures
std::uint64_t seed_base = 0;

struct Setup {
  double temp_c = 0.0;
  std::uint64_t seed = 1;
  double start_fraction = 0.0;
  bool restore = false;  // reset held in standby, for a restore before the wake
};

// whelk_ctrl and the loop, cold started toward one ratio
class Rig {
public:
  Rig(const sim::Blocks& blocks, const sim::Dco& dco, int ratio, const Setup& setup) : temp_c_(setup.temp_c)
  {
    sim::Settings settings;
    settings.vdd = blocks.vdd;
    settings.temp_c = setup.temp_c;
    settings.seed = seed_base + setup.seed;
    settings.noise = sim::NoiseSwitches{true, true, true};
    settings.dco_start_fraction = setup.start_fraction;
    watch_ = std::make_unique<Watch>();
    loop_ = std::make_unique<sim::Loop>(dco, blocks.tdc, blocks.divider, blocks.parameters, *watch_,
                                        sim::Reference{}, settings);
    watch_->attach(loop_.get());

    // written during the bias wait, so the cold start heads for the ratio
    loop_->set_standby(setup.restore);
    loop_->run_to_cycle(10);
    request(ratio);
  }

  Watch& watch() { return *watch_; }
  const Watch& watch() const { return *watch_; }
  sim::Loop& loop() { return *loop_; }
  const sim::ControllerOutputs& outputs() const { return loop_->outputs(); }
  const std::vector<sim::Cycle>& cycles() const { return loop_->cycles(); }
  long last() const { return static_cast<long>(loop_->cycles().size()) - 1; }
  // The last event handled lies past the last reference edge, so a time
  // that must fall on an edge comes from cycles() instead.
  double now() const { return loop_->now(); }
  double temperature() const { return temp_c_; }
  double reset_release() const { return loop_->reset_release(); }

  void step(long cycles = 1) { loop_->run_to_cycle(loop_->cycle() + cycles); }

  void request(int ratio, int extra = 0)
  {
    watch_->set_requested_ratio(ratio);
    watch_->write(control_address, (ratio - 5) | control_reset | extra);
    step();
  }

  void write(int address, int data)
  {
    watch_->write(address, data);
    step();
  }

  int read(int address)
  {
    watch_->read(address);
    for (int i = 0; i < 4 && !watch_->read_ready(); ++i)
      step();
    if (!watch_->read_ready())
      throw Error("register read not taken");
    return watch_->read_data();
  }

  void set_temperature(double temp_c)
  {
    temp_c_ = temp_c;
    loop_->set_temperature(temp_c);
  }

  // Steps until the condition holds, at most limit cycles
  template <class Condition>
  bool run_until(Condition condition, long limit)
  {
    const long end = loop_->cycle() + limit;
    while (!condition()) {
      if (loop_->cycle() >= end)
        return false;
      step();
    }
    return true;
  }

  bool run_to_lock(long limit)
  {
    return run_until([&] { return outputs().lock || outputs().cal_fail; }, limit) && outputs().lock;
  }

private:
  std::unique_ptr<Watch> watch_;
  std::unique_ptr<sim::Loop> loop_;
  double temp_c_ = 0.0;
};

// Lock must be flagged, with the DCO and the divided edge where they belong
void check_at_lock(Verdict& verdict, Rig& rig, long n, int ratio)
{
  rig.step(2);  // the divided edge nearest edge n may come after it
  const double frequency = frequency_error(rig.cycles(), n, ratio, reference_hz);
  const double phase = phase_error(rig.cycles(), rig.loop().div_edges(), n, reference_hz);
  verdict.note("frequency error at lock " + pct(frequency));
  verdict.note("phase at lock " + ps(phase));
  verdict.need(std::fabs(frequency) <= frequency_tolerance,
               "frequency " + pct(frequency) + " off N = " + std::to_string(ratio) + " at lock, over 1%");
  verdict.need(std::fabs(phase) <= phase_tolerance_s, "phase " + ps(phase) + " at lock, over 200 ps");
}

// A wake or move requested at reference edge 'event'
void check_relock(Verdict& verdict, Rig& rig, long event, int ratio, bool from_table)
{
  if (!rig.run_until([&] { return !rig.outputs().lock; }, 3)) {
    verdict.need(false, "lock still flagged 3 cycles after the request");
    return;
  }
  if (!rig.run_to_lock(relock_cycles)) {
    verdict.need(false, rig.outputs().cal_fail ? "cal_fail instead of lock" : "no lock flag within 10 us");
    return;
  }
  const double flag = rig.cycles().back().ref_time - rig.cycles().at(event).ref_time;
  verdict.note("lock flag " + us(flag));
  verdict.need(flag <= relock_limit_s, "lock flag after " + us(flag) + ", over 5 us");

  rig.step(lock_margin);
  try {
    const double relock = relock_time(rig.cycles(), rig.loop().div_edges(), event, rig.last() + 1, ratio, reference_hz);
    verdict.note("within 1% and 200 ps after " + us(relock));
    verdict.need(relock <= relock_limit_s, "within 1% and 200 ps only after " + us(relock) + ", over 5 us");
  } catch (const Error& error) {
    verdict.need(false, std::string("no relock: ") + error.what());
  }
  verdict.need(rig.outputs().lock, "lock dropped within 3 us of its flag");

  const Counts& counts = rig.watch().counts();
  verdict.need(counts.losses == 0, "loss of lock raised");
  verdict.need(counts.timeouts == 0, "acquisition timed out into a new search");
  if (from_table)
    verdict.need(counts.searches == 0, "band search instead of the stored codes");
  verdict.need(counts.gate_without_lock == 0, "gate open without lock");
}

// 2 us of standby, then a wake that must relock at the ratio from its stored codes
void standby_and_wake(Verdict& verdict, Rig& rig, int ratio)
{
  rig.loop().set_standby(true);
  verdict.need(rig.run_until([&] { return !rig.outputs().dco_en; }, 100), "DCO still running after standby");
  rig.step(200);
  rig.watch().clear_counts();
  const long event = rig.loop().cycle();
  rig.loop().set_standby(false);
  rig.step();
  check_relock(verdict, rig, event, ratio, true);
}

bool any_change(const Rig& rig, double from, double to, bool (*what)(const sim::ControllerOutputs&))
{
  for (const Change& change : rig.watch().changes())
    if (change.time >= from && change.time < to && what(change.outputs))
      return true;
  return false;
}

double first_change(const Rig& rig, double from, bool (*what)(const sim::ControllerOutputs&))
{
  for (const Change& change : rig.watch().changes())
    if (change.time >= from && what(change.outputs))
      return change.time;
  return INFINITY;
}

bool lock_up(const sim::ControllerOutputs& outputs) { return outputs.lock; }
bool gate_open(const sim::ControllerOutputs& outputs) { return outputs.gate; }
bool gate_closed(const sim::ControllerOutputs& outputs) { return !outputs.gate; }
bool dco_stopped(const sim::ControllerOutputs& outputs) { return !outputs.dco_en; }
bool tdc_enabled(const sim::ControllerOutputs& outputs) { return outputs.tdc_en; }

struct Context {
  const sim::Parameters& parameters;
  const Options& options;
  const std::function<void(const Result&)>& report;
};

// A cold start, locked with some margin, or an error when it can't lock
void lock_first(Rig& rig, int ratio)
{
  if (!rig.run_to_lock(cold_start_cycles))
    throw Error("the cold start at N = " + std::to_string(ratio) + " did not lock" +
                (rig.outputs().cal_fail ? " (cal_fail)" : ""));
  rig.step(lock_margin);
}

// Where the band search must stop, the preset it must give and the band
// that must lock, when a case is set up to land on them
// band and preset as the calibration reports them, after the band choice
struct Landing {
  int band = -1;
  int preset_low = -1024;
  int preset_high = 1023;
  int locked_band = -1;
};

Verdict cold_start(const sim::Blocks& blocks, const sim::Dco& dco, int ratio, const Setup& setup, bool plant,
                   const Landing& landing = {})
{
  Verdict verdict;
  Rig rig(blocks, dco, ratio, setup);
  if (!rig.run_to_lock(cold_start_cycles)) {
    verdict.need(false, rig.outputs().cal_fail ? "cal_fail raised" : "no lock flag within 45 us");
    return verdict;
  }
  const long n = rig.last();
  const double time = rig.cycles()[n].ref_time - rig.reset_release();
  verdict.note("lock flag " + us(time));
  verdict.need(time <= cold_start_limit_s, "lock flag after " + us(time) + ", over 40 us");
  verdict.need(rig.outputs().gate, "gate still closed at the lock flag");
  verdict.need(rig.watch().counts().gate_without_lock == 0, "gate open without lock");
  verdict.need(rig.watch().counts().searches == 1 && rig.watch().counts().timeouts == 0,
               "more than one band search in the cold start");
  check_at_lock(verdict, rig, n, plant ? ratio + 1 : ratio);
  const auto dithered = [](const sim::Cycle& cycle) { return cycle.dither != 0; };
  verdict.need(std::any_of(rig.cycles().begin(), rig.cycles().end(), dithered), "the dither stayed 0 up to the lock flag");

  const int band = rig.read(band_address);
  const int preset = static_cast<std::int16_t>(rig.read(preset_address));
  verdict.note("band " + std::to_string(band) + ", preset " + std::to_string(preset) + ", locked in band " +
               std::to_string(rig.outputs().coarse));
  if (landing.band >= 0)
    verdict.need(band == landing.band && preset >= landing.preset_low && preset <= landing.preset_high,
                 "the calibration gave band " + std::to_string(band) + " and preset " + std::to_string(preset) +
                     " against band " + std::to_string(landing.band) + " and " +
                     std::to_string(landing.preset_low) + " to " + std::to_string(landing.preset_high));
  if (landing.locked_band >= 0)
    verdict.need(rig.outputs().coarse == landing.locked_band,
                 "locked in band " + std::to_string(rig.outputs().coarse) + ", not " + std::to_string(landing.locked_band));
  return verdict;
}

Verdict cold_start(const sim::Blocks& blocks, int ratio, const Setup& setup, bool plant, const Landing& landing = {})
{
  return cold_start(blocks, blocks.dco, ratio, setup, plant, landing);
}

// 1. cold start at every ratio
void scenario_cold_start(const Context& context)
{
  const sim::Blocks blocks(context.parameters);
  for (int ratio = 5; ratio <= 10; ++ratio) {
    const Verdict verdict = cold_start(blocks, ratio, {blocks.temp_c, 100u + ratio}, context.options.plant);
    context.report(verdict.result("cold_start_n" + std::to_string(ratio)));
  }
}

// Every ordered pair of the six points once, as one walk from and back to
// 'start' (an Euler circuit of the complete directed graph)
std::vector<int> every_ordered_pair(int points, int start)
{
  std::vector<std::vector<int>> unused(points);
  for (int from = 0; from < points; ++from)
    for (int to = 0; to < points; ++to)
      if (to != from)
        unused[from].push_back(to);
  std::vector<int> stack{start}, circuit;
  while (!stack.empty()) {
    const int at = stack.back();
    if (unused[at].empty()) {
      circuit.push_back(at);
      stack.pop_back();
    } else {
      stack.push_back(unused[at].back());
      unused[at].pop_back();
    }
  }
  std::reverse(circuit.begin(), circuit.end());
  return circuit;
}

// 2 and 4. table fill on command, then every move between two points
void scenario_fill_and_moves(const Context& context)
{
  const sim::Blocks blocks(context.parameters);
  Rig rig(blocks, blocks.dco, 10, {blocks.temp_c, 200});
  lock_first(rig, 10);

  // fill
  {
    Verdict verdict;
    const long command = rig.loop().cycle();
    const double command_time = rig.now();
    rig.request(10, control_fill);
    const bool dropped = rig.run_until([&] { return !rig.outputs().lock; }, 3);
    verdict.need(dropped, "lock still flagged 3 cycles after the fill command");
    const bool relocked = rig.run_to_lock(fill_cycles);
    verdict.need(relocked, "no lock at N = 10 within 400 us of the fill command");
    const double end = rig.cycles().back().ref_time;
    verdict.note("fill " + us(end - rig.cycles().at(command).ref_time));
    const double closed = first_change(rig, command_time, gate_closed);
    verdict.need(!any_change(rig, closed, end, gate_open), "gate opened during the fill");
    verdict.need(rig.watch().counts().gate_without_lock == 0, "gate open without lock");
    const Counts counts = rig.watch().counts();
    verdict.note(std::to_string(counts.timeouts) + " time-outs");
    rig.step(lock_margin);
    for (int point = 0; point < 6; ++point) {
      rig.write(table_select_address, point);
      const int codes = rig.read(table_codes_address);
      verdict.need(codes >> 15 & 1, "no valid entry for N = " + std::to_string(point + 5) + " after the fill");
    }
    context.report(verdict.result("table_fill"));
    if (!relocked)
      throw Error("no lock after the table fill");
  }

  // moves
  const std::vector<int> walk = every_ordered_pair(6, 5);
  for (std::size_t i = 1; i < walk.size(); ++i) {
    Verdict verdict;
    const int ratio = walk[i] + 5;
    rig.watch().clear_counts();
    const long event = rig.loop().cycle();
    rig.request(ratio);
    check_relock(verdict, rig, event, ratio, true);
    context.report(verdict.result("move_n" + std::to_string(walk[i - 1] + 5) + "_to_n" + std::to_string(ratio)));
  }

  // what the tile saw on clk_out over the whole run
  Verdict verdict;
  const std::vector<Window> windows = gate_windows(rig.watch().changes(), rig.now());
  const ClockCheck clock = check_output_clock(rig.cycles(), windows, reference_hz);
  verdict.note(std::to_string(clock.cycles) + " reference cycles in " + std::to_string(windows.size()) + " openings");
  verdict.note("worst frequency error " + pct(clock.worst));
  verdict.need(windows.size() == walk.size() + 1, "gate opened " + std::to_string(windows.size()) +
                                                      " times, once a lock expected");
  verdict.need(clock.cycles > 0, "no clk_out edge at all");
  verdict.need(clock.worst <= frequency_tolerance,
               "clk_out frequency " + pct(clock.worst) + " off the requested one at " + us(clock.worst_time));
  context.report(verdict.result("clk_out_frequency"));
}

// 3. standby and wake at every ratio
void scenario_standby(const Context& context)
{
  const sim::Blocks blocks(context.parameters);
  for (int ratio = 5; ratio <= 10; ++ratio) {
    Verdict verdict;
    Rig rig(blocks, blocks.dco, ratio, {blocks.temp_c, 300u + ratio});
    lock_first(rig, ratio);

    // A register write is lost while the controller clock is gated, so the
    // table select written in standby must read back as before.
    rig.write(table_select_address, 2);
    verdict.need(rig.read(table_select_address) == 2, "register port not working before standby");

    const double request = rig.now();
    rig.loop().set_standby(true);
    const bool stopped = rig.run_until([&] { return !rig.outputs().dco_en && !rig.outputs().div_run; }, 100);
    verdict.need(stopped, "DCO or divider still running 1 us after the standby request");
    rig.step(20);
    const double gate_fall = first_change(rig, request, gate_closed);
    const double dco_fall = first_change(rig, request, dco_stopped);
    verdict.note("gate closed " + format("%.0f ns", (dco_fall - gate_fall) * 1e9) + " before the DCO stopped");
    verdict.need(gate_fall < dco_fall, "gate not closed before the DCO stopped");

    const double phase = rig.cycles().back().dco_phase;
    const std::size_t divided = rig.loop().div_edges().size();
    const long clock_edges = rig.watch().rising_edges();
    rig.write(table_select_address, 5);
    rig.step(200);
    verdict.need(rig.cycles().back().dco_phase == phase, "DCO edges in standby");
    verdict.need(rig.loop().div_edges().size() == divided, "divided edges in standby");
    verdict.need(!rig.outputs().dco_en && !rig.outputs().div_run && !rig.outputs().gate && !rig.outputs().lock,
                 "DCO, divider, gate or lock not held off in standby");
    verdict.need(rig.outputs().bias_en, "bias switched off in standby");
    verdict.need(!rig.outputs().tdc_en && !any_change(rig, dco_fall, rig.now(), tdc_enabled), "TDC enabled in standby");
    verdict.need(rig.watch().rising_edges() > clock_edges, "reference stopped in the bench");

    rig.watch().clear_counts();
    const long event = rig.loop().cycle();
    rig.loop().set_standby(false);
    rig.step();
    check_relock(verdict, rig, event, ratio, true);
    verdict.need(rig.read(table_select_address) == 2, "a register write was taken in standby, so the controller clock ran");
    context.report(verdict.result("standby_wake_n" + std::to_string(ratio)));
  }
}

// Moves the die until the mean fine code of the last 64 cycles reaches the
// target, at the ramp rate, and returns that mean
double bring_fine_to(Rig& rig, double target)
{
  const double step_c = stored_ramp_k_per_s * period * (target > 128.0 ? -1.0 : 1.0);
  const int coarse = rig.outputs().coarse;
  auto mean_fine = [&] {
    double sum = 0.0;
    for (long n = rig.last() - 63; n <= rig.last(); ++n)
      sum += rig.cycles().at(n).fine;
    return sum / 64.0;
  };
  while (target > 128.0 ? mean_fine() < target : mean_fine() > target) {
    const double next = rig.temperature() + step_c;
    if (next < ramp_low_c || next > ramp_high_c)
      throw Error("fine code " + format("%.0f", mean_fine()) + " at the end of the temperature range");
    rig.set_temperature(next);
    rig.step();
    if (!rig.outputs().lock)
      throw Error("lock lost while moving the fine code to " + format("%.0f", target));
  }
  rig.step(20);
  if (rig.outputs().coarse != coarse)
    throw Error("band tracking acted before the fine code reached " + format("%.0f", target));
  return mean_fine();
}

// Drift of every band, and of the fixed code, for the budget ramps
void set_tempco(sim::Parameters& parameters, double tempco_per_k)
{
  parameters.set("dco_tempco_per_k", tempco_per_k);
  for (int c = 0; c < sim::coarse_codes; ++c) {
    char name[32];
    std::snprintf(name, sizeof name, "dco_tempco_per_k_%02d", c);
    if (parameters.has(name))
      parameters.set(name, tempco_per_k);
  }
}

// 5. wake and move from codes stored at the ends of the tracking window,
// with the die 10 C further out
void scenario_stored_codes(const Context& context)
{
  sim::Parameters parameters = context.parameters;
  set_tempco(parameters, budget_tempco_per_k);
  const sim::Blocks blocks(parameters);

  for (double target : {224.0, 32.0}) {
    const double offset = target > 128.0 ? -stored_offset_c : stored_offset_c;
    const std::string where = target > 128.0 ? "window_top_colder" : "window_bottom_warmer";

    // wake
    {
      Verdict verdict;
      Rig rig(blocks, blocks.dco, 10, {blocks.temp_c, 400u + static_cast<unsigned>(target)});
      lock_first(rig, 10);
      const double stored = bring_fine_to(rig, target);
      verdict.note("stored at band " + std::to_string(rig.outputs().coarse) + ", fine " + format("%.0f", stored) +
                   format(", %.1f C", rig.temperature()));
      rig.loop().set_standby(true);
      if (!rig.run_until([&] { return !rig.outputs().dco_en; }, 100))
        throw Error("DCO still running after the standby request");
      rig.step(20);
      rig.set_temperature(rig.temperature() + offset);
      rig.watch().clear_counts();
      const long event = rig.loop().cycle();
      rig.loop().set_standby(false);
      rig.step();
      check_relock(verdict, rig, event, 10, false);
      verdict.note("locked in band " + std::to_string(rig.outputs().coarse));
      context.report(verdict.result("wake_from_" + where));
    }

    // move away, recalibrating the other point at the same temperature, and back
    {
      Verdict verdict;
      Rig rig(blocks, blocks.dco, 10, {blocks.temp_c, 500u + static_cast<unsigned>(target)});
      lock_first(rig, 10);
      const double stored = bring_fine_to(rig, target);
      verdict.note("stored at band " + std::to_string(rig.outputs().coarse) + ", fine " + format("%.0f", stored) +
                   format(", %.1f C", rig.temperature()));
      rig.request(9);
      if (!rig.run_until([&] { return !rig.outputs().lock; }, 3) || !rig.run_to_lock(cold_start_cycles))
        throw Error("no lock at N = 9 after the move");
      rig.step(lock_margin);
      rig.set_temperature(rig.temperature() + offset);
      rig.watch().clear_counts();
      const long event = rig.loop().cycle();
      rig.request(10);
      check_relock(verdict, rig, event, 10, false);
      verdict.note("locked in band " + std::to_string(rig.outputs().coarse));
      context.report(verdict.result("move_from_" + where));
    }
  }
}

// 6. the die warms from -40 to 125 C in lock
void scenario_temperature_ramp(const Context& context)
{
  for (bool budget : {false, true}) {
    sim::Parameters parameters = context.parameters;
    if (budget)
      set_tempco(parameters, budget_tempco_per_k);
    const sim::Blocks blocks(parameters);
    Verdict verdict;
    Rig rig(blocks, blocks.dco, 10, {ramp_low_c, budget ? 601u : 600u});
    lock_first(rig, 10);
    rig.watch().clear_counts();

    const int coarse = rig.outputs().coarse;
    long unlocked = 0;
    double worst = 0.0;
    int fine_low = 255, fine_high = 0;
    for (long k = 1; k <= ramp_cycles; ++k) {
      rig.set_temperature(ramp_low_c + (ramp_high_c - ramp_low_c) * k / ramp_cycles);
      rig.step();
      if (!rig.outputs().lock)
        ++unlocked;
      worst = std::max(worst, std::fabs(frequency_error(rig.cycles(), rig.last(), 10, reference_hz)));
      fine_low = std::min(fine_low, rig.outputs().fine);
      fine_high = std::max(fine_high, rig.outputs().fine);
    }
    rig.step(lock_margin);
    const Counts& counts = rig.watch().counts();
    verdict.note("band " + std::to_string(coarse) + " to " + std::to_string(rig.outputs().coarse));
    verdict.note("fine " + std::to_string(fine_low) + " to " + std::to_string(fine_high));
    verdict.note("worst frequency error " + pct(worst));
    verdict.need(unlocked == 0 && rig.outputs().lock, "lock low in " + std::to_string(unlocked) + " cycles of the ramp");
    verdict.need(counts.losses == 0, "loss of lock raised");
    verdict.need(worst <= frequency_tolerance, "frequency " + pct(worst) + " off in the ramp, over 1%");
    verdict.need(counts.gate_without_lock == 0, "gate open without lock");
    context.report(verdict.result(budget ? "temperature_ramp_budget_drift" : "temperature_ramp_tt"));
  }
}

// 7. a stopped divider drops lock
void scenario_divider_stop(const Context& context)
{
  const sim::Blocks blocks(context.parameters);
  Verdict verdict;
  Rig rig(blocks, blocks.dco, 10, {blocks.temp_c, 700});
  lock_first(rig, 10);
  const long stop = rig.loop().cycle();
  rig.watch().stop_divider(true);
  const bool dropped = rig.run_until([&] { return !rig.outputs().lock; }, 50);
  const long cycles = rig.loop().cycle() - stop;
  verdict.need(dropped, "lock still flagged 50 cycles after the divider stopped");
  if (dropped) {
    verdict.note("lock dropped after " + std::to_string(cycles) + " cycles");
    verdict.need(cycles <= loss_limit_cycles, "lock dropped only after " + std::to_string(cycles) + " cycles");
  }
  verdict.need(!rig.outputs().gate, "gate open after the loss");
  rig.step(10);
  verdict.need(rig.watch().counts().losses == 1, "the loss did not start one new search");
  context.report(verdict.result("divider_stop_drops_lock"));
}

// Band table of equal steps, fine range 71 MHz as at tt
sim::Parameters with_bands(sim::Parameters parameters, double fine0_band0_mhz, double step_mhz)
{
  // A file with a fine table gets straight bands at its own codes
  const bool table = parameters.has("dco_fine_points");
  const int points = table ? parameters.integer("dco_fine_points") : 0;
  for (int c = 0; c < sim::coarse_codes; ++c) {
    const double low = fine0_band0_mhz + step_mhz * c;
    char name[32];
    if (table) {
      for (int k = 0; k < points; ++k) {
        std::snprintf(name, sizeof name, "dco_fine_code_%02d", k);
        const double code = parameters.number(name);
        std::snprintf(name, sizeof name, "dco_band_mhz_%02d_%02d", c, k);
        parameters.set(name, low + 71.0 * code / 255.0);
      }
      continue;
    }
    std::snprintf(name, sizeof name, "dco_fine0_mhz_%02d", c);
    parameters.set(name, low);
    std::snprintf(name, sizeof name, "dco_fine255_mhz_%02d", c);
    parameters.set(name, low + 71.0);
  }
  return parameters;
}

// 8. target at a band edge, and on an exact count of the band search
void scenario_band_edges(const Context& context)
{
  constexpr double fine_range = 71.0;
  constexpr double target = 1000.0;

  // 1000 MHz is fine 255 of band 19, and band 20 counts 129 at fine 128,
  // so the search keeps band 19 with the chord preset on its top code. The
  // band choice moves it into band 20, where 1000 MHz sits 27.6 MHz above
  // fine 0 (fine 99), nearer the middle, and the loop locks there.
  {
    const double step = 43.4;
    const double band19 = target - fine_range;
    const sim::Blocks blocks(with_bands(context.parameters, band19 - 19 * step, step));
    const int expected = static_cast<int>((fine_range - step) * 255.0 / fine_range + 0.5);
    Verdict verdict;
    for (int phase = 0; phase < 4; ++phase) {
      const Verdict one = cold_start(blocks, 10, {blocks.temp_c, 800u + phase, phase / 4.0}, false,
                                     {20, expected - 6, expected + 6, 20});
      const Result result = one.result("");
      verdict.need(result.pass, "start phase " + std::to_string(phase) + "/4: " + result.reason);
      verdict.note(format("phase %.2f: ", phase / 4.0) + result.notes);
    }
    context.report(verdict.result("band_edge_target"));
  }

  // Band 19 runs at fine 128 where its search window counts exactly 128
  // edges (kept) or exactly 129 (refused), and the count reads one either
  // side by start phase. Kept, the preset sits near 128 in band 19. Refused,
  // the search stops in band 18 with the target 26.2 MHz above its fine 128,
  // a preset near 222 that the band choice moves back into band 19, to about
  // fine 100 there.
  {
    const double step = 33.8;
    const double code_mhz = fine_range / 255.0;
    Verdict verdict;
    for (int count : {128, 129}) {
      const double band19 = target * count / 128.0 - fine_range * 128.0 / 255.0;
      const sim::Blocks blocks(with_bands(context.parameters, band19 - 19 * step, step));
      const double expected =
          count == 128 ? 128.0 : 128.0 + (target - (target * count / 128.0 - step)) / code_mhz - step / code_mhz;
      const Landing landing{19, static_cast<int>(expected) - 6, static_cast<int>(expected) + 6, 19};
      for (int phase = 0; phase < 4; ++phase) {
        const Verdict one = cold_start(blocks, 10, {blocks.temp_c, 810u + phase, phase / 4.0}, false, landing);
        const Result result = one.result("");
        verdict.need(result.pass, "count " + std::to_string(count) + ", start phase " + std::to_string(phase) +
                                      "/4: " + result.reason);
        verdict.note(format("count %.0f", count) + format(" phase %.2f: ", phase / 4.0) + result.notes);
      }
    }
    context.report(verdict.result("count_threshold_target"));
  }
}

// An ideal TDC of the given step in place of the plant's measured table
void ideal_tdc(sim::Parameters& parameters, double step_ps)
{
  parameters.remove_prefix("tdc_table_");
  parameters.set("tdc_step_ps", step_ps);
  parameters.set("tdc_first_edge_late_ps", step_ps);
  parameters.set("tdc_first_edge_early_ps", step_ps);
  parameters.set("tdc_sign_offset_ps", 0.0);
}

// 8b. cold starts at the ends of the TDC step budget
void scenario_tdc_steps(const Context& context)
{
  for (double step_ps : {20.0, 40.0}) {
    sim::Parameters parameters = context.parameters;
    ideal_tdc(parameters, step_ps);
    parameters.set("tdc_dither_ps_per_code", step_ps / 8.0);
    const sim::Blocks blocks(parameters);
    for (int ratio : {5, 10}) {
      const Verdict verdict = cold_start(blocks, ratio, {blocks.temp_c, 850u + ratio}, false);
      context.report(verdict.result(format("cold_start_tdc_%.0fps", step_ps) + "_n" + std::to_string(ratio)));
    }
  }
}

// 8c. cold starts at the ends of the DCO's fine-gain spread over corners and
// points (0.19 to 0.72 MHz a code), which the gain window must accept
void scenario_fine_gains(const Context& context)
{
  const sim::Blocks blocks(context.parameters);
  for (double factor : {0.6, 2.5}) {
    for (int ratio : {5, 10}) {
      // The fine axis narrows about the target's own code, so the target stays
      // inside its band whatever the bow of the plant's fine curve.
      const FineGainDco dco(blocks.dco, factor * design_fine_mhz / plant_fine_mhz(blocks, ratio), plant_code(blocks, ratio));
      const Verdict verdict = cold_start(blocks, dco, ratio, {blocks.temp_c, 870u + ratio}, false);
      context.report(verdict.result(format("cold_start_fine_gain_%03.0f", 100.0 * factor) + "_n" +
                                    std::to_string(ratio)));
    }
  }
}

// 9. calibrations that can't succeed
Verdict cal_fail_case(const sim::Blocks& blocks, const sim::Dco& dco, int ratio, bool tdc_saturated,
                      std::uint64_t seed, bool gain_fail = false)
{
  Verdict verdict;
  Rig rig(blocks, dco, ratio, {blocks.temp_c, seed});
  rig.watch().saturate_tdc(tdc_saturated);
  const bool failed = rig.run_until([&] { return rig.outputs().cal_fail; }, cold_start_cycles + 1500);
  const double time = rig.cycles().back().ref_time - rig.reset_release();
  verdict.need(failed, "no cal_fail within 60 us");
  if (failed) {
    verdict.note("cal_fail after " + us(time));
    verdict.need(time <= cal_fail_limit_s, "cal_fail only after " + us(time));
  }
  rig.step(1000);
  const double step = rig.read(r_cal_address) * period / 1048576.0;
  const Status status = decode_status(rig.read(0x01));
  verdict.note("TDC step read as " + ps(step));
  verdict.note(std::string("status") + (status.band_fail ? " band_fail" : "") + (status.gain_fail ? " gain_fail" : "") +
               (status.lock_fail ? " lock_fail" : ""));
  if (gain_fail)
    verdict.need(status.gain_fail && !status.band_fail, "the status names no gain failure");
  verdict.need(!any_change(rig, 0.0, INFINITY, lock_up), "lock flagged");
  verdict.need(!any_change(rig, 0.0, INFINITY, gate_open), "gate opened");
  verdict.need(rig.outputs().cal_fail, "cal_fail did not stay up");
  verdict.need(!rig.outputs().div_run, "divider not held while parked");
  return verdict;
}

void scenario_cal_fail(const Context& context)
{
  const sim::Blocks blocks(context.parameters);

  const DeadFineDco dead(blocks.dco);
  context.report(cal_fail_case(blocks, dead, 10, false, 901).result("cal_fail_dead_fine_dac"));

  context.report(cal_fail_case(blocks, blocks.dco, 10, true, 902).result("cal_fail_tdc_never_in_range"));

  // 1 GHz above a DCO that tops out near 870 MHz, and 500 MHz below one
  // that starts near 740 MHz
  const double top = blocks.dco.frequency_hz(sim::coarse_codes - 1, 255.0, blocks.vdd, blocks.temp_c);
  const double bottom = blocks.dco.frequency_hz(0, 0.0, blocks.vdd, blocks.temp_c);
  const ScaledDco slow(blocks.dco, 870e6 / top);
  context.report(cal_fail_case(blocks, slow, 10, false, 903).result("cal_fail_target_above_range"));
  const ScaledDco fast(blocks.dco, 740e6 / bottom);
  context.report(cal_fail_case(blocks, fast, 5, false, 904).result("cal_fail_target_below_range"));

  // TDC steps outside half and twice their design value. The window judges
  // the measured step, and code density reads a 14 ps step as 16 ps with
  // some seeds, so the steps sit well outside it.
  for (double step_ps : {10.0, 90.0}) {
    sim::Parameters parameters = context.parameters;
    ideal_tdc(parameters, step_ps);
    const sim::Blocks steps(parameters);
    context.report(cal_fail_case(steps, steps.dco, 10, false, 905).result(format("cal_fail_tdc_step_%.0fps", step_ps)));
  }
  // The window accepts 0.08 to 1.9 MHz a code, 0.29 to 6.8 times the design
  // gain. At 0.35 times the fine range of 25 MHz reaches 1.0 GHz in no band,
  // so that start ends in a band failure. At 0.25 times, bands 12 MHz apart
  // overlap, the band choice succeeds and the step's c lies below the window.
  const FineGainDco weak(blocks.dco, 0.35 * design_fine_mhz / plant_fine_mhz(blocks, 10));
  context.report(cal_fail_case(blocks, weak, 10, false, 906).result("cal_fail_fine_gain_035"));
  const double close_step = 12.0;
  const sim::Blocks close(with_bands(context.parameters, 1000.0 - 71.0 * 128.0 / 255.0 - 19 * close_step, close_step));
  const FineGainDco weaker(close.dco, 0.25 * design_fine_mhz / plant_fine_mhz(close, 10));
  context.report(cal_fail_case(close, weaker, 10, false, 908, true).result("cal_fail_fine_gain_025"));
  // The same straight bands at 2.3 MHz a code, about the target's own code.
  // The plant's own bowed bands, stretched that far, reach negative
  // frequencies at the parking code.
  const FineGainDco strong(close.dco, 2.3 / plant_fine_mhz(close, 10), plant_code(close, 10));
  context.report(cal_fail_case(close, strong, 10, false, 907, true).result("cal_fail_fine_gain_2300khz"));
}

// Standby and wake around one request, then the relock at the point of that request
void standby_and_wake(Verdict& verdict, Rig& rig, long wait_limit, int ratio)
{
  const double request = rig.now();
  rig.loop().set_standby(true);
  const bool stopped = rig.run_until([&] { return !rig.outputs().dco_en && !rig.outputs().div_run; }, wait_limit);
  verdict.need(stopped, "DCO or divider still running " + us(wait_limit * period) + " after the standby request");
  verdict.note("DCO stopped " + us(first_change(rig, request, dco_stopped) - request) + " after the request");
  verdict.need(!any_change(rig, first_change(rig, request, gate_closed), rig.now(), gate_open),
               "gate opened after the standby request");
  rig.step(100);
  rig.watch().clear_counts();
  const long event = rig.loop().cycle();
  rig.loop().set_standby(false);
  rig.step();
  check_relock(verdict, rig, event, ratio, true);
}

// 10. standby requested in the middle of other sequences
void scenario_interrupted(const Context& context)
{
  const sim::Blocks blocks(context.parameters);

  // during the acquisition after a move, before lock comes back
  {
    Verdict verdict;
    Rig rig(blocks, blocks.dco, 10, {blocks.temp_c, 1000});
    lock_first(rig, 10);
    rig.request(10, control_fill);
    if (!rig.run_until([&] { return !rig.outputs().lock; }, 3) || !rig.run_to_lock(fill_cycles))
      throw Error("no lock after the table fill");
    rig.step(lock_margin);
    rig.request(7);
    rig.step(20);
    const State state = rig.watch().status().state;
    verdict.need(state == State::hold || state == State::acquire,
                 "the move was over before the standby request, so the case missed its point");
    standby_and_wake(verdict, rig, 100, 7);
    context.report(verdict.result("standby_during_move"));
  }

  // during a table fill, which finishes first
  {
    Verdict verdict;
    Rig rig(blocks, blocks.dco, 10, {blocks.temp_c, 1001});
    lock_first(rig, 10);
    rig.request(10, control_fill);
    rig.step(200);
    standby_and_wake(verdict, rig, fill_cycles, 10);
    context.report(verdict.result("standby_during_fill"));
  }

  // parked after a failed calibration, which a wake must not leave
  {
    Verdict verdict;
    const DeadFineDco dead(blocks.dco);
    Rig rig(blocks, dead, 10, {blocks.temp_c, 1002});
    if (!rig.run_until([&] { return rig.outputs().cal_fail; }, cold_start_cycles))
      throw Error("no cal_fail from a dead fine DAC");
    rig.step(100);
    rig.loop().set_standby(true);
    const bool stopped = rig.run_until([&] { return !rig.outputs().dco_en; }, 100);
    verdict.need(stopped, "DCO still running 1 us after the standby request");
    rig.step(100);
    rig.loop().set_standby(false);
    rig.step(1000);
    verdict.need(rig.outputs().cal_fail && rig.outputs().dco_en, "not parked again after the wake");
    verdict.need(!any_change(rig, 0.0, INFINITY, lock_up), "lock flagged");
    verdict.need(!any_change(rig, 0.0, INFINITY, gate_open), "gate opened");
    context.report(verdict.result("standby_while_parked"));
  }
}

// 11. calibration and table entry saved in lock, restored after a reset held in standby
void scenario_restore(const Context& context)
{
  const sim::Blocks blocks(context.parameters);
  const int saved_addresses[] = {r_cal_address, c_cal_address, spacing_address, 0x13, 0x14, 0x15, 0x16, 0x17};
  std::vector<int> saved;
  int codes = 0;
  {
    Rig rig(blocks, blocks.dco, 10, {blocks.temp_c, 1100});
    lock_first(rig, 10);
    rig.write(table_select_address, 5);
    for (int address : saved_addresses)
      saved.push_back(rig.read(address));
    codes = rig.read(table_codes_address);
    if (!(codes & 0x8000))
      throw Error("no valid entry at N = 10 after the cold start");
  }

  // wake from the restored entry
  {
    Verdict verdict;
    Rig rig(blocks, blocks.dco, 10, {blocks.temp_c, 1101, 0.0, true});
    verdict.need(rig.watch().status().state == State::restore, "a reset held in standby did not park in restore");
    rig.write(table_select_address, 5);
    for (std::size_t i = 0; i < saved.size(); ++i)
      rig.write(saved_addresses[i], saved[i]);
    rig.write(table_codes_address, codes & 0x1fff);
    for (std::size_t i = 0; i < 3; ++i)
      verdict.need(rig.read(saved_addresses[i]) == saved[i],
                   "calibration register " + std::to_string(saved_addresses[i]) + " not restored");
    verdict.need(rig.read(table_codes_address) == codes, "table entry not restored");
    rig.step(50);
    verdict.need(!rig.outputs().dco_en && !rig.outputs().div_run && !rig.outputs().gate && rig.outputs().bias_en,
                 "restore not held with the bias on and the DCO, divider and gate off");
    verdict.need(rig.loop().div_edges().empty() && rig.cycles().back().dco_phase == 0.0, "DCO edges in restore");
    rig.watch().clear_counts();
    const long event = rig.loop().cycle();
    rig.loop().set_standby(false);
    rig.step();
    check_relock(verdict, rig, event, 10, true);
    verdict.need(rig.read(r_cal_address) == saved[0], "the wake lost the restored r");
    context.report(verdict.result("restore_wake"));
  }

  // restore without an entry at the requested point: a cold start with its bias wait
  {
    Verdict verdict;
    Rig rig(blocks, blocks.dco, 10, {blocks.temp_c, 1102, 0.0, true});
    rig.write(r_cal_address, saved[0]);
    rig.write(table_select_address, 2);
    rig.write(table_codes_address, codes & 0x1fff);
    rig.step(20);
    rig.watch().clear_counts();
    const long event = rig.loop().cycle();
    rig.loop().set_standby(false);
    verdict.need(rig.run_until([&] { return rig.outputs().dco_en; }, 300), "no DCO start within 3 us of the wake");
    const double start = rig.cycles().back().ref_time - rig.cycles().at(event).ref_time;
    verdict.note("DCO started " + us(start) + " after the wake");
    verdict.need(start >= 2e-6, "the DCO started before the bias wait had passed");
    verdict.need(rig.run_to_lock(cold_start_cycles), "no lock after the cold start out of restore");
    verdict.need(rig.watch().counts().searches == 1, "no band search in the cold start out of restore");
    verdict.need(rig.watch().counts().gate_without_lock == 0, "gate open without lock");
    context.report(verdict.result("restore_without_entry"));
  }
}

// Strobe on every coarse change and DCO start, 16 reference cycles from a
// band change and 64 from a start unless a new change extends it, high in the
// bias wait before the first start, and never with the DCO stopped after it. A
// one-band step applied in lock is quiet and gets none, and if lock then ends
// on the drifting band, the strobe rises one reference cycle later.
void check_strobes(Verdict& verdict, const Rig& rig, bool expect_quiet)
{
  int rises = 0, misses = 0, wrong_lengths = 0, stopped = 0, charging = 0, quiet = 0, quiet_strobed = 0,
      drift_ends = 0, stray = 0;
  bool last_en = false, last_byp = false, last_lock = false, drifting = false, ever_started = false;
  int last_coarse = -1;
  double changed = -1.0, started = -1.0, drift_end_due = -1.0;
  const std::vector<StateChange>& states = rig.watch().states();
  std::size_t next_state = 0;
  State state = State::bias_wait;
  for (const Change& change : rig.watch().changes()) {
    const sim::ControllerOutputs& out = change.outputs;
    while (next_state < states.size() && states[next_state].time <= change.time)
      state = states[next_state++].state;
    const bool applied = out.dco_en && (!last_en || out.coarse != last_coarse);
    // a move's table load, applied in the hold, gets the start's strobe
    const bool loaded = applied && last_en && (state == State::hold || state == State::table_read);
    const bool one_band = std::abs(out.coarse - last_coarse) == 1;
    if (applied && last_en && last_lock && one_band) {
      ++quiet;
      if (out.dco_byp && !last_byp)
        ++quiet_strobed;
      drifting = true;
    } else if (applied) {
      ++rises;
      if (!out.dco_byp)
        ++misses;
      changed = change.time;
      if (!last_en || loaded)
        started = change.time;
      ever_started = true;
      drifting = false;
      drift_end_due = -1.0;
    } else if (out.dco_byp && !last_byp && out.dco_en) {
      if (drift_end_due >= 0.0 && std::fabs(change.time - drift_end_due) < 1e-12) {
        ++drift_ends;
        changed = change.time;
      } else {
        ++stray;
      }
      drifting = false;
      drift_end_due = -1.0;
    }
    if (drifting && last_lock && !out.lock && out.dco_en)
      drift_end_due = change.time + period;
    const double end = std::max(changed + 16 * period, started + 64 * period);
    if (last_byp && !out.dco_byp && out.dco_en && std::fabs(change.time - end) > 1e-12)
      ++wrong_lengths;
    if (out.dco_byp && !out.dco_en)
      ++(ever_started ? stopped : charging);
    last_en = out.dco_en;
    last_byp = out.dco_byp;
    last_lock = out.lock;
    last_coarse = out.coarse;
  }
  verdict.note(std::to_string(rises) + " band changes and starts, " + std::to_string(quiet) + " quiet steps in lock, " +
               std::to_string(drift_ends) + " strobes as lock ended on a drifting band");
  verdict.need(rises > 0, "no band change seen");
  verdict.need(!expect_quiet || quiet > 0, "no quiet tracking step seen");
  verdict.need(misses == 0, std::to_string(misses) + " band changes or starts without the strobe");
  verdict.need(quiet_strobed == 0, std::to_string(quiet_strobed) + " tracking steps in lock with the strobe");
  verdict.need(stray == 0, std::to_string(stray) + " strobes without a change");
  verdict.need(wrong_lengths == 0,
               std::to_string(wrong_lengths) + " strobes not 160 ns after a change or 640 ns after a start or table load");
  verdict.need(charging > 0, "no strobe in the bias wait to charge the fine reference");
  verdict.need(stopped == 0, "strobe high with the DCO stopped");
}

// Band tracking in lock over the die ramp from -40 to 125 C at 1.0 GHz. In
// lock every band step must be quiet, so the strobe stays low for the whole
// ramp, and the integrator follows the band as it moves through the filter.
void filter_ramp(const Context& context, const sim::Blocks& blocks, const std::string& name, std::uint64_t seed)
{
  Verdict verdict;
  Rig warm(blocks, blocks.dco, 10, {ramp_low_c, seed});
  lock_first(warm, 10);
  warm.watch().clear_counts();
  const int coarse = warm.outputs().coarse;
  const std::size_t first_change = warm.watch().changes().size();
  long unlocked = 0, strobed = 0;
  double worst = 0.0;
  int fine_low = 255, fine_high = 0;
  for (long k = 1; k <= ramp_cycles; ++k) {
    warm.set_temperature(ramp_low_c + (ramp_high_c - ramp_low_c) * k / ramp_cycles);
    warm.step();
    if (!warm.outputs().lock)
      ++unlocked;
    if (warm.outputs().dco_byp)
      ++strobed;
    worst = std::max(worst, std::fabs(frequency_error(warm.cycles(), warm.last(), 10, reference_hz)));
    fine_low = std::min(fine_low, warm.outputs().fine);
    fine_high = std::max(fine_high, warm.outputs().fine);
  }
  const long first_cycle = warm.last() - ramp_cycles + 1;
  std::vector<double> ref_times;
  for (long n = first_cycle; n <= warm.last(); ++n)
    ref_times.push_back(warm.cycles()[n].ref_time);
  const std::vector<double> phases =
      sim::nearest_edge_errors(ref_times, warm.loop().div_edges(), 0.5 / reference_hz, 0.5 / reference_hz);
  double phase_worst = 0.0, phase_power = 0.0;
  for (double phase : phases) {
    phase_worst = std::max(phase_worst, std::fabs(phase));
    phase_power += phase * phase;
  }
  int steps = 0;
  for (std::size_t i = std::max<std::size_t>(first_change, 1); i < warm.watch().changes().size(); ++i)
    if (warm.watch().changes()[i].outputs.coarse != warm.watch().changes()[i - 1].outputs.coarse)
      ++steps;
  verdict.note("band " + std::to_string(coarse) + " to " + std::to_string(warm.outputs().coarse) + " in " +
               std::to_string(steps) + " steps");
  verdict.note("fine " + std::to_string(fine_low) + " to " + std::to_string(fine_high));
  verdict.note("worst frequency error " + pct(worst));
  verdict.note("phase error " + ps(std::sqrt(phase_power / phases.size())) + " rms, " + ps(phase_worst) + " worst");
  verdict.need(steps > 0, "no band step in the ramp");
  verdict.need(unlocked == 0, "lock low in " + std::to_string(unlocked) + " cycles of the ramp");
  verdict.need(warm.watch().counts().losses == 0, "loss of lock raised");
  verdict.need(strobed == 0, "strobe high in " + std::to_string(strobed) + " cycles of the ramp");
  verdict.need(worst <= frequency_tolerance, "frequency " + pct(worst) + " off in the ramp, over 1%");
  context.report(verdict.result(name));
}

// 12. A coarse path whose filter takes 10 us without the strobe and 20 ns
// with it, and whose starts are as slow as the lowest band's. The
// controller's strobe and settling wait must keep every count, release and
// relock as good as with a DCO that settles at once, and the same cold start
// with the strobe kept from the DCO must miss, so the cases can fail.
constexpr double slow_filter_fast_ns = 20.0;
constexpr double slow_filter_slow_ns = 10000.0;

// Constants of the split DCO, fitted by whelk_measure coarse-tau to the dco
// bench's one-band step at each corner (schematic), with and without the strobe
struct FilterCorner {
  const char* name;
  double fast_ns;
  double slow_ns;
};

constexpr FilterCorner filter_corners[] = {
    {"tt", 39.7, 9890.0},
    {"ss", 43.4, 11600.0},
    {"ff", 21.7, 11650.0},
};

// Start of coarse 0 at ff every 50 ns, over its final 583.5 MHz, typed from
// a schematic run of the dco bench's enable step at that code with byp held
// for 800 ns. The filter slews at the band's small current for 300 ns first.
constexpr double slow_start[] = {0.26, 0.235, 0.225, 0.22, 0.232, 0.273, 0.29,
                                 0.40, 0.688, 0.908, 0.98, 0.9966, 0.9995, 1.0};

void scenario_coarse_settling(const Context& context)
{
  sim::Parameters parameters = context.parameters;
  parameters.set("dco_coarse_tau_fast_ns", slow_filter_fast_ns);
  parameters.set("dco_coarse_tau_slow_ns", slow_filter_slow_ns);
  // The plant's own start table may hold more points, which the start's end fills.
  const std::size_t points = std::max<std::size_t>(
      std::size(slow_start), parameters.has("dco_restart_points") ? parameters.integer("dco_restart_points") : 0);
  parameters.set("dco_restart_points", points);
  parameters.set("dco_restart_step_ns", 50.0);
  for (std::size_t k = 0; k < points; ++k) {
    char name[40];
    std::snprintf(name, sizeof name, "dco_restart_ratio_%03zu", k);
    parameters.set(name, k < std::size(slow_start) ? slow_start[k] : 1.0);
  }
  const sim::Blocks blocks(parameters);

  for (int ratio : {5, 10}) {
    const Verdict verdict = cold_start(blocks, ratio, {blocks.temp_c, 1200u + ratio}, false);
    context.report(verdict.result("slow_filter_cold_start_n" + std::to_string(ratio)));
  }

  // fill, the two longest moves and a wake
  Rig rig(blocks, blocks.dco, 10, {blocks.temp_c, 1210});
  lock_first(rig, 10);
  {
    Verdict verdict;
    rig.request(10, control_fill);
    verdict.need(rig.run_until([&] { return !rig.outputs().lock; }, 3), "lock still flagged after the fill command");
    verdict.need(rig.run_to_lock(fill_cycles), "no lock at N = 10 within 400 us of the fill command");
    verdict.need(rig.watch().counts().gate_without_lock == 0, "gate open without lock");
    rig.step(lock_margin);
    context.report(verdict.result("slow_filter_fill"));
  }
  for (int ratio : {5, 10}) {
    Verdict verdict;
    rig.watch().clear_counts();
    const long event = rig.loop().cycle();
    rig.request(ratio);
    check_relock(verdict, rig, event, ratio, true);
    context.report(verdict.result("slow_filter_move_to_n" + std::to_string(ratio)));
  }
  {
    Verdict verdict;
    standby_and_wake(verdict, rig, 10);
    context.report(verdict.result("slow_filter_wake_n10"));
  }
  {
    Verdict verdict;
    check_strobes(verdict, rig, false);
    context.report(verdict.result("strobe_on_every_band_change"));
  }

  filter_ramp(context, blocks, "slow_filter_temperature_ramp", 1230);

  // the control: the same cold start with the strobe kept from the DCO
  {
    Verdict verdict;
    Rig blind(blocks, blocks.dco, 10, {blocks.temp_c, 1220});
    blind.watch().drop_strobe(true);
    const bool locked = blind.run_to_lock(cold_start_cycles);
    double error = 1.0;
    if (locked) {
      blind.step(2);
      error = std::fabs(frequency_error(blind.cycles(), blind.last() - 2, 10, reference_hz));
    }
    verdict.note(locked ? "locked " + pct(error) + " off" : blind.outputs().cal_fail ? "cal_fail" : "no lock");
    verdict.need(!locked || error > frequency_tolerance || blind.watch().counts().searches > 1,
                 "a cold start without the strobe locked as well, so the slow filter tests nothing");
    context.report(verdict.result("slow_filter_without_strobe_misses"));
  }
}

// 13. The fitted filter of each corner. The cold start, a wake and the two
// longest moves run with both fitted constants. The die ramp, at the tt drift and
// at the plan's budget drift (five band steps), keeps the fitted slow constant
// and lets a strobed change settle at once, as the dco bench's step does inside
// its strobe: a ramp in lock never raises the strobe, which the case checks, so
// the fast constant acts only on the cold start ahead of it.
void scenario_filter_corners(const Context& context)
{
  for (std::size_t i = 0; i < std::size(filter_corners); ++i) {
    const FilterCorner& corner = filter_corners[i];
    const std::string prefix = std::string("filter_") + corner.name + "_";
    sim::Parameters parameters = context.parameters;
    parameters.set("dco_coarse_tau_fast_ns", corner.fast_ns);
    parameters.set("dco_coarse_tau_slow_ns", corner.slow_ns);
    const sim::Blocks fitted(parameters);

    const std::uint64_t seed = 1300 + 20 * i;
    context.report(cold_start(fitted, 10, {fitted.temp_c, seed}, false).result(prefix + "cold_start_n10"));

    // a wake and the two longest moves from a rig locked at N = 10, which
    // the fitted fast constant may keep from locking at all
    Rig rig(fitted, fitted.dco, 10, {fitted.temp_c, seed + 1});
    const bool locked = rig.run_to_lock(cold_start_cycles);
    rig.step(lock_margin);
    {
      Verdict verdict;
      verdict.need(locked, "no lock at N = 10 to sleep from");
      if (locked)
        standby_and_wake(verdict, rig, 10);
      context.report(verdict.result(prefix + "wake_n10"));
    }

    // A move loads its point from the table, so the table is filled first
    bool filled = false;
    if (locked) {
      rig.request(10, control_fill);
      filled = rig.run_until([&] { return !rig.outputs().lock; }, 3) && rig.run_to_lock(fill_cycles);
      rig.step(lock_margin);
    }
    for (int ratio : {5, 10}) {
      Verdict verdict;
      verdict.need(locked, "no lock at N = 10 to move from");
      verdict.need(!locked || filled, "no lock at N = 10 after the table fill");
      if (locked && filled) {
        rig.watch().clear_counts();
        const long event = rig.loop().cycle();
        rig.request(ratio);
        check_relock(verdict, rig, event, ratio, true);
      }
      context.report(verdict.result(prefix + "move_to_n" + std::to_string(ratio)));
    }
    parameters.set("dco_coarse_tau_fast_ns", 0.0);
    const sim::Blocks slow(parameters);
    filter_ramp(context, slow, prefix + "temperature_ramp", seed + 2);
    set_tempco(parameters, budget_tempco_per_k);
    const sim::Blocks budget(parameters);
    filter_ramp(context, budget, prefix + "budget_drift", seed + 3);
  }

  // The integrator glides with one constant of its own, so the budget ramp
  // must also hold with a filter four times faster or 2.4 times slower.
  for (double slow_ns : {4000.0, 40000.0}) {
    sim::Parameters parameters = context.parameters;
    parameters.set("dco_coarse_tau_fast_ns", 0.0);
    parameters.set("dco_coarse_tau_slow_ns", slow_ns);
    set_tempco(parameters, budget_tempco_per_k);
    const sim::Blocks blocks(parameters);
    filter_ramp(context, blocks, "filter_slow_" + format("%.0f", slow_ns / 1000.0) + "us_budget_drift",
                1400 + static_cast<std::uint64_t>(slow_ns / 1000.0));
  }
}

// Standby requested inside a sequence. The controller must pass through the
// gate drain into sleep with the DCO, the divider, the TDC and its own clock
// stopped for 1000 reference cycles, and the wake must start the calibration
// again and lock at the ratio.
void standby_inside(Verdict& verdict, Rig& rig, int ratio)
{
  rig.write(table_select_address, 2);
  const double request = rig.now();
  const std::size_t states_before = rig.watch().states().size();
  rig.loop().set_standby(true);
  const bool stopped = rig.run_until(
      [&] { return !rig.outputs().dco_en && !rig.outputs().div_run && !rig.outputs().tdc_en; }, 100);
  verdict.need(stopped, "DCO, divider or TDC still running 1 us after the standby request");
  rig.step(20);
  bool drained = false, asleep = false;
  for (std::size_t i = states_before; i < rig.watch().states().size(); ++i) {
    const State state = rig.watch().states()[i].state;
    drained = drained || state == State::leave;
    asleep = asleep || (drained && state == State::sleep);
  }
  verdict.need(drained && asleep, "no gate drain into sleep after the standby request");

  const double phase = rig.cycles().back().dco_phase;
  const std::size_t divided = rig.loop().div_edges().size();
  const double quiet_from = rig.now();
  rig.write(table_select_address, 5);
  rig.step(1000);
  const double dco_edges = std::floor(rig.cycles().back().dco_phase - phase);
  verdict.note(format("%.0f DCO edges in 1000 reference cycles of standby", dco_edges));
  verdict.need(dco_edges == 0.0, format("%.0f DCO edges in 1000 reference cycles of standby", dco_edges));
  verdict.need(rig.loop().div_edges().size() == divided, "divided edges in standby");
  verdict.need(!rig.outputs().tdc_en && !any_change(rig, quiet_from, rig.now(), tdc_enabled), "TDC enabled in standby");
  verdict.need(rig.outputs().bias_en, "bias switched off in standby");
  verdict.need(!any_change(rig, request, rig.now(), gate_open), "gate opened after the standby request");

  rig.watch().clear_counts();
  const long event = rig.loop().cycle();
  rig.loop().set_standby(false);
  if (!rig.run_to_lock(cold_start_cycles)) {
    verdict.need(false, rig.outputs().cal_fail ? "cal_fail after the wake" : "no lock within 45 us of the wake");
    return;
  }
  const long n = rig.last();
  const double flag = rig.cycles()[n].ref_time - rig.cycles().at(event).ref_time;
  verdict.note("lock flag " + us(flag) + " after the wake");
  verdict.need(flag <= cold_start_limit_s, "lock flag " + us(flag) + " after the wake, over 40 us");
  verdict.need(rig.watch().counts().searches == 1, "not one band search after the wake");
  verdict.need(rig.watch().counts().gate_without_lock == 0, "gate open without lock");
  check_at_lock(verdict, rig, n, ratio);
  verdict.need(rig.read(table_select_address) == 2, "a register write was taken in standby, so the controller clock ran");
}

// 14. standby from inside a recalibration's bias wait, a band search and the
// two calibrations of a cold start
void scenario_standby_anywhere(const Context& context)
{
  const sim::Blocks blocks(context.parameters);
  {
    Verdict verdict;
    Rig rig(blocks, blocks.dco, 10, {blocks.temp_c, 1500});
    lock_first(rig, 10);
    rig.request(10, control_recalibrate);
    rig.step(19);
    verdict.need(rig.watch().status().state == State::bias_wait,
                 "the recalibration was not in its bias wait at the request, so the case missed its point");
    standby_inside(verdict, rig, 10);
    context.report(verdict.result("standby_after_recalibrate"));
  }

  const std::pair<State, const char*> steps[] = {
      {State::search, "standby_during_search"},
      {State::gain_cal, "standby_during_gain_cal"},
      {State::tdc_cal, "standby_during_tdc_cal"},
  };
  std::uint64_t seed = 1501;
  for (const auto& [step, name] : steps) {
    Verdict verdict;
    Rig rig(blocks, blocks.dco, 10, {blocks.temp_c, seed++});
    if (!rig.run_until([&] { return rig.watch().status().state == step; }, cold_start_cycles))
      throw Error(std::string("the cold start never reached the step of ") + name);
    rig.step(100);
    verdict.need(rig.watch().status().state == step, "the step was over before the request, so the case missed its point");
    standby_inside(verdict, rig, 10);
    context.report(verdict.result(name));
  }
}

// 15. A reset while locked with the gate open. Reset lowers gate and dco_en
// together, so the clock buffer's DCO-clocked flops see no edge to take the
// closed gate. The plant's buffer clears them while en is low, as the cell
// does: clk_out must not stick high and the restart at the reset codes must
// pass no pulse. The same run through a buffer without the clear must show
// one or the other, or the case tests nothing.
void scenario_reset(const Context& context)
{
  const sim::Blocks blocks(context.parameters);
  Rig rig(blocks, blocks.dco, 10, {blocks.temp_c, 1600});
  lock_first(rig, 10);
  const bool open = rig.outputs().gate;
  const double before = rig.now();
  rig.watch().hold_reset(true);
  rig.step(20);
  const double reset = first_change(rig, before, dco_stopped);
  const bool held = !rig.outputs().gate && !rig.outputs().dco_en && !rig.outputs().lock;
  rig.watch().hold_reset(false);
  rig.step();
  const long release = rig.loop().cycle();
  rig.watch().clear_counts();
  const bool locked = rig.run_to_lock(cold_start_cycles);
  const long n = rig.last();
  const double reopen = first_change(rig, reset, gate_open);

  {
    Verdict verdict;
    verdict.need(open, "gate closed in lock, so the case missed its point");
    verdict.need(held, "gate, DCO or lock not low in reset");
    verdict.need(locked, "no lock after the reset");
    if (locked) {
      const double flag = rig.cycles()[n].ref_time - rig.cycles().at(release).ref_time;
      verdict.note("lock flag " + us(flag) + " after the release");
      verdict.need(flag <= cold_start_limit_s, "lock flag " + us(flag) + " after the release, over 40 us");
      verdict.need(rig.watch().counts().searches == 1, "not one band search after the reset");
      check_at_lock(verdict, rig, n, 10);
    }
    const ClkbufTrace trace = trace_clkbuf(rig.watch().changes(), rig.cycles(), true);
    const auto pulses = std::count_if(trace.edges.begin(), trace.edges.end(),
                                      [&](double time) { return time > reset && time < reopen; });
    double stuck = 0.0;
    for (const auto& [from, to] : trace.stuck)
      if (to > reset)
        stuck += to - std::max(from, reset);
    verdict.note(std::to_string(pulses) + " clk_out edges from the reset to the gate opening, clk_out stuck for " +
                 us(stuck));
    verdict.need(stuck == 0.0, "clk_out stuck high for " + us(stuck) + " after the reset");
    verdict.need(pulses == 0, std::to_string(pulses) + " clk_out edges between the reset and the next gate opening");
    context.report(verdict.result("reset_while_locked"));
  }
  {
    Verdict verdict;
    const ClkbufTrace trace = trace_clkbuf(rig.watch().changes(), rig.cycles(), false);
    const auto pulses = std::count_if(trace.edges.begin(), trace.edges.end(),
                                      [&](double time) { return time > reset && time < reopen; });
    const bool stuck = std::any_of(trace.stuck.begin(), trace.stuck.end(),
                                   [&](const std::pair<double, double>& span) { return span.second > reset; });
    verdict.note(std::to_string(pulses) + " clk_out edges after the reset" + (stuck ? ", clk_out stuck high" : ""));
    verdict.need(stuck || pulses > 0, "a buffer without the clear gave no stuck clk_out or pulse either, so the case tests nothing");
    context.report(verdict.result("reset_without_clear_misses"));
  }
}

// 16. A move during an acquisition that follows a loss of lock must start
// the new point with no time-outs counted. The TDC is held saturated through
// two time-outs at the new point and then let go, so the third acquisition
// must lock. Retries carried over from the loss would raise cal_fail at the
// second.
void scenario_move_retries(const Context& context)
{
  const sim::Blocks blocks(context.parameters);
  Verdict verdict;
  Rig rig(blocks, blocks.dco, 10, {blocks.temp_c, 1700});
  lock_first(rig, 10);
  rig.request(10, control_fill);
  if (!rig.run_until([&] { return !rig.outputs().lock; }, 3) || !rig.run_to_lock(fill_cycles))
    throw Error("no lock after the table fill");
  rig.step(lock_margin);

  rig.watch().clear_counts();
  rig.watch().saturate_tdc(true);
  const bool lost = rig.run_until([&] { return rig.watch().counts().losses > 0; }, 50);
  const bool acquiring =
      lost && rig.run_until([&] { return rig.watch().status().state == State::acquire; }, cold_start_cycles);
  verdict.need(lost && acquiring, "no loss of lock and new acquisition with the TDC saturated");
  rig.step(100);
  rig.watch().clear_counts();
  rig.request(7);
  const bool timed_out = rig.run_until([&] { return rig.watch().counts().timeouts >= 2 || rig.outputs().cal_fail; },
                                       3 * cold_start_cycles);
  verdict.note(std::to_string(rig.watch().counts().timeouts) + " time-outs at N = 7");
  verdict.need(timed_out && !rig.outputs().cal_fail, "cal_fail after fewer than three time-outs at the new point");
  rig.watch().saturate_tdc(false);
  if (!rig.run_to_lock(cold_start_cycles)) {
    verdict.need(false, rig.outputs().cal_fail ? "cal_fail instead of lock at N = 7" : "no lock at N = 7");
  } else {
    check_at_lock(verdict, rig, rig.last(), 7);
  }
  context.report(verdict.result("move_clears_retries"));
}

struct Scenario {
  const char* name;
  void (*run)(const Context&);
};

const Scenario scenarios[] = {
    {"cold_start", scenario_cold_start},
    {"fill_and_moves", scenario_fill_and_moves},
    {"standby", scenario_standby},
    {"stored_codes", scenario_stored_codes},
    {"temperature_ramp", scenario_temperature_ramp},
    {"divider_stop", scenario_divider_stop},
    {"band_edges", scenario_band_edges},
    {"tdc_steps", scenario_tdc_steps},
    {"fine_gains", scenario_fine_gains},
    {"cal_fail", scenario_cal_fail},
    {"interrupted", scenario_interrupted},
    {"restore", scenario_restore},
    {"coarse_settling", scenario_coarse_settling},
    {"filter_corners", scenario_filter_corners},
    {"standby_anywhere", scenario_standby_anywhere},
    {"reset", scenario_reset},
    {"move_retries", scenario_move_retries},
};

}  // namespace

std::vector<std::string> scenario_names()
{
  std::vector<std::string> names;
  for (const Scenario& scenario : scenarios)
    names.push_back(scenario.name);
  return names;
}

void run_bench(const sim::Parameters& parameters, const Options& options,
               const std::function<void(const Result&)>& report)
{
  for (const std::string& name : options.only)
    if (std::none_of(std::begin(scenarios), std::end(scenarios),
                     [&](const Scenario& scenario) { return name == scenario.name; }))
      throw Error("no scenario named " + name);

  // the tt file itself must be whole before any scenario runs
  const sim::Blocks check(parameters);

  seed_base = options.seed;
  const Context context{parameters, options, report};
  for (const Scenario& scenario : scenarios) {
    if (!options.only.empty() && std::find(options.only.begin(), options.only.end(), scenario.name) == options.only.end())
      continue;
    // A scenario that can't go on is one more miss, under its own name
    try {
      scenario.run(context);
    } catch (const Error& error) {
      report({scenario.name, false, std::string("could not run: ") + error.what(), ""});
    }
  }
}

}  // namespace whelk::logic
