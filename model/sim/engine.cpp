#include "sim/engine.hpp"

#include <cmath>
#include <limits>

#include "measure/error.hpp"

namespace whelk::sim {

using measure::Error;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double never = std::numeric_limits<double>::infinity();

}  // namespace

Loop::Loop(const Dco& dco, const Tdc& tdc, const DividerModel& divider, const Parameters& parameters,
           Controller& controller, const Reference& reference, const Settings& settings)
    : dco_(dco),
      tdc_(tdc),
      divider_(divider),
      controller_(controller),
      reference_(reference),
      settings_(settings),
      dco_noise_(parameters, settings.noise, settings.seed),
      tdc_noise_(parameters, settings.noise.tdc, settings.seed ^ 0x9e3779b97f4a7c15ull),
      coarse_settling_(parameters),
      restart_(parameters)
{
  if (!(reference_.frequency_hz > 0.0))
    throw Error("reference frequency must be positive");
  if (settings_.reset_cycles < 3)
    throw Error("the controller needs at least three reset cycles");
  next_fall_ = never;
  outputs_ = controller_.evaluate(inputs_);
}

double Loop::reference_edge(long n) const
{
  const double period = 1.0 / reference_.frequency_hz;
  const double nominal = (n + 1) * period;
  double time = nominal;
  if (reference_.modulation_s != 0.0 && n >= reference_.modulation_cycle)
    time += reference_.modulation_s *
            std::sin(2.0 * pi * reference_.modulation_hz * (n - reference_.modulation_cycle) * period);
  if (reference_.step_cycle >= 0 && n >= reference_.step_cycle)
    time += reference_.step_s;
  return time;
}

void Loop::set_temperature(double temp_c)
{
  advance_phase(now_);
  settings_.temp_c = temp_c;
  retune();
}

void Loop::advance_phase(double time)
{
  if (dco_running_) {
    fraction_ += (time - phase_time_) * frequency_;
    phase_time_ = time;
  }
}

double Loop::fine_code() const
{
  return !settings_.quantized_fine && outputs_.has_exact_fine
             ? std::fmin(std::fmax(outputs_.exact_fine, 0.0), fine_top)
             : outputs_.fine;
}

void Loop::follow_band()
{
  if (!dco_running_ || outputs_.coarse == filter_coarse_)
    return;
  const double fine = fine_code();
  const double from = dco_.frequency_hz(filter_coarse_, fine, settings_.vdd, settings_.temp_c);
  coarse_settling_.change(from, dco_.frequency_hz(outputs_.coarse, fine, settings_.vdd, settings_.temp_c));
  filter_coarse_ = outputs_.coarse;
}

// The frequency holds until the next event, so the coarse lag and the start
// are taken half way to the next DCO edge, which keeps the phase of a
// settling band to second order in the DCO period.
void Loop::retune()
{
  if (!dco_running_)
    return;
  const double codes = dco_.frequency_hz(outputs_.coarse, fine_code(), settings_.vdd, settings_.temp_c);
  if (!(codes > 0.0))
    throw Error("DCO model gave a frequency that is not positive");
  // A starting DCO runs slower than its codes, so its half-way point is
  // found from the start's ratio, refined once.
  double halfway = now_ + 0.5 * (1.0 - fraction_) / (codes * restart_.ratio(now_ - start_time_));
  halfway = now_ + 0.5 * (1.0 - fraction_) / (codes * restart_.ratio(halfway - start_time_));
  const double base = codes * restart_.ratio(halfway - start_time_);
  coarse_settling_.advance(now_, true);
  const double settling = base + coarse_settling_.lag_hz_at(halfway);
  if (!(settling > 0.0))
    throw Error("DCO model gave a frequency that is not positive while its band settles");
  frequency_ = settling * (1.0 + noise_y_);
}

double Loop::next_dco_edge() const
{
  return dco_running_ ? phase_time_ + (1.0 - fraction_) / frequency_ : never;
}

void Loop::evaluate()
{
  advance_phase(now_);
  const ControllerOutputs before = outputs_;
  outputs_ = controller_.evaluate(inputs_);
  coarse_settling_.advance(now_, dco_running_);

  // The coarse filter was pulled to the rails while the DCO was off, so a
  // start follows the restart from its codes, whatever band the filter held.
  if (outputs_.dco_en && !dco_running_) {
    dco_running_ = true;
    fraction_ = settings_.dco_start_fraction;
    phase_time_ = now_;
    noise_y_ = 0.0;
    start_time_ = now_;
    filter_coarse_ = outputs_.coarse;
    coarse_settling_.discharge();
  } else if (!outputs_.dco_en && dco_running_) {
    dco_running_ = false;
  }
  follow_band();
  coarse_settling_.set_bypass(outputs_.dco_byp);
  retune();

  if (before.div_run && !outputs_.div_run) {
    divider_started_ = false;
    div_rises_.clear();
  }
  dither_ = outputs_.dither;
}

void Loop::on_ref_rise()
{
  const double period = 1.0 / reference_.frequency_hz;
  inputs_.clk = true;

  // TDC reference input, delayed by the dither and its own noise
  const int tdc_dither = dither_;
  const double tdc_time = now_ + tdc_.dither_delay_s(tdc_dither) + tdc_noise_.next();
  ref_edges_.push_back(now_);
  tdc_ref_time_ = tdc_time;
  tdc_ref_pending_ = true;
  const double high_time = divider_.high_cycles / (frequency_ > 0.0 ? frequency_ : 1e9);
  if (tdc_div_pending_ && tdc_time - tdc_div_time_ < high_time && tdc_time - tdc_div_time_ >= 0.0) {
    word_ = tdc_.convert(tdc_div_time_ - tdc_time);
    word_new_ = true;
    tdc_ref_pending_ = false;
    tdc_div_pending_ = false;
  }

  evaluate();

  Cycle record;
  record.ref_time = now_;
  record.dco_phase = dco_count_ + fraction_;
  record.coarse = outputs_.coarse;
  record.fine = outputs_.fine;
  record.dither = tdc_dither;
  record.lock = outputs_.lock;
  record.dco_en = outputs_.dco_en;
  record.div_run = outputs_.div_run;
  record.cal_fail = outputs_.cal_fail;
  cycles_.push_back(record);
  next_fall_ = now_ + period / 2.0;
  ++cycle_;
}

void Loop::on_ref_fall()
{
  next_fall_ = never;
  inputs_.clk = false;
  inputs_.sign = word_.sign;
  inputs_.q = word_.thermometer();
  if (!cycles_.empty()) {
    cycles_.back().word = word_;
    cycles_.back().word_fresh = word_new_;
  }
  word_new_ = false;
  if (cycle_ == settings_.reset_cycles)
    inputs_.rst_n = true;
  evaluate();
}

void Loop::on_dco_edge()
{
  fraction_ = 0.0;
  phase_time_ = now_;
  ++dco_count_;
  const double base = frequency_ / (1.0 + noise_y_);
  noise_y_ = dco_noise_.next(1.0 / base);
  retune();

  // The divider starts counting on the first DCO edge after run rises and
  // loads a new ratio at its terminal count.
  if (!outputs_.div_run)
    return;
  if (!divider_started_) {
    divider_started_ = true;
    divider_count_ = 0;
    divider_ratio_ = outputs_.ratio;
    return;
  }
  if (++divider_count_ >= divider_ratio_) {
    divider_count_ = 0;
    divider_ratio_ = outputs_.ratio;
    div_rises_.push_back(now_ + divider_.delay_s);
    div_falls_.push_back(now_ + divider_.delay_s + divider_.high_cycles / base);
  }
}

void Loop::on_div_rise()
{
  div_rises_.pop_front();
  div_edges_.push_back(now_);
  inputs_.div = true;

  const double period = 1.0 / reference_.frequency_hz;
  tdc_div_time_ = now_;
  tdc_div_pending_ = true;
  if (tdc_ref_pending_ && now_ - tdc_ref_time_ < period / 2.0) {
    word_ = tdc_.convert(now_ - tdc_ref_time_);
    word_new_ = true;
    tdc_ref_pending_ = false;
    tdc_div_pending_ = false;
  }
  evaluate();
}

void Loop::on_div_fall()
{
  div_falls_.pop_front();
  inputs_.div = false;
  evaluate();
}

void Loop::run_to_cycle(long cycle)
{
  while (true) {
    const double rise = reference_edge(cycle_);
    const double dco_edge = next_dco_edge();
    const double div_rise = div_rises_.empty() ? never : div_rises_.front();
    const double div_fall = div_falls_.empty() ? never : div_falls_.front();

    Event event = Event::ref_rise;
    double time = rise;
    if (next_fall_ < time) {
      event = Event::ref_fall;
      time = next_fall_;
    }
    if (div_fall < time) {
      event = Event::div_fall;
      time = div_fall;
    }
    if (div_rise < time) {
      event = Event::div_rise;
      time = div_rise;
    }
    if (dco_edge < time) {
      event = Event::dco_edge;
      time = dco_edge;
    }
    if (event == Event::ref_rise && cycle_ >= cycle)
      return;
    if (time < now_)
      throw Error("event engine went back in time");

    advance_phase(time);
    now_ = time;
    switch (event) {
      case Event::ref_rise: on_ref_rise(); break;
      case Event::ref_fall: on_ref_fall(); break;
      case Event::dco_edge: on_dco_edge(); break;
      case Event::div_rise: on_div_rise(); break;
      case Event::div_fall: on_div_fall(); break;
    }
  }
}

}  // namespace whelk::sim
