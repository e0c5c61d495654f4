// Event-driven loop: reference, DCO, divider and TDC edges around a controller
#pragma once

#include <cstdint>
#include <deque>
#include <memory>
#include <vector>

#include "sim/blocks.hpp"

namespace whelk::sim {

struct ControllerInputs {
  bool clk = false;
  bool rst_n = false;
  bool standby = false;
  bool div = false;
  bool sign = false;
  std::uint16_t q = 0;
};

struct ControllerOutputs {
  bool bias_en = false;
  bool dco_en = false;
  bool dco_byp = false;
  bool div_run = false;
  int coarse = 0;
  int fine = 0;
  int ratio = 10;
  int dither = 0;
  bool gate = false;
  bool lock = false;
  bool cal_fail = false;
  bool tdc_en = true;  // a controller without the pin leaves the TDC running
  // fine code before rounding, when the controller can give it
  bool has_exact_fine = false;
  double exact_fine = 0.0;
};

class Controller {
public:
  virtual ~Controller() = default;
  virtual ControllerOutputs evaluate(const ControllerInputs& inputs) = 0;
};

struct Reference {
  double frequency_hz = 100e6;
  double modulation_s = 0.0;  // peak phase modulation, in time
  double modulation_hz = 0.0;
  long modulation_cycle = 0;  // the modulation starts at zero phase on this edge
  double step_s = 0.0;  // added to every edge from step_cycle on
  long step_cycle = -1;
};

struct Settings {
  double vdd = 1.2;
  double temp_c = 27.0;
  // rst_n starts low, so the Verilated controller's negedge-reset flops never
  // see it fall and reset only on a clock edge inside reset. The dither's LFSR
  // takes the falling edge of the gated clock, which first pulses in the second
  // cycle, so reset must stay low for a third or the LFSR stays at 0.
  int reset_cycles = 3;
  NoiseSwitches noise{false, false, false};
  bool quantized_fine = true;
  double dco_start_fraction = 0.0;  // phase of a DCO at its enable, in cycles
  std::uint64_t seed = 1;
};

// What the engine keeps of each reference cycle
struct Cycle {
  double ref_time = 0.0;  // rising edge at the controller
  double dco_phase = 0.0;  // DCO cycles at that edge
  TdcWord word;  // word the controller captured at the falling edge after it
  bool word_fresh = false;
  int coarse = 0;
  int fine = 0;
  int dither = 0;  // code that delayed the TDC reference at this edge
  bool lock = false;
  bool dco_en = false;
  bool div_run = false;
  bool cal_fail = false;
};

class Loop {
public:
  Loop(const Dco& dco, const Tdc& tdc, const DividerModel& divider, const Parameters& parameters,
       Controller& controller, const Reference& reference, const Settings& settings);

  // Runs until the given number of reference rising edges have been handled in all
  void run_to_cycle(long cycle);

  void set_temperature(double temp_c);
  void set_standby(bool standby) { inputs_.standby = standby; }
  void set_reference(const Reference& reference) { reference_ = reference; }

  long cycle() const { return cycle_; }
  double now() const { return now_; }
  const ControllerOutputs& outputs() const { return outputs_; }
  const std::vector<Cycle>& cycles() const { return cycles_; }
  const std::vector<double>& ref_edges() const { return ref_edges_; }  // at the TDC, before dither
  const std::vector<double>& div_edges() const { return div_edges_; }  // at the TDC

  // Reference rising edge n, with modulation and step
  double reference_edge(long n) const;
  // rst_n rises on the falling reference edge after the last reset cycle
  double reset_release() const { return reference_edge(settings_.reset_cycles - 1) + 0.5 / reference_.frequency_hz; }

private:
  enum class Event { ref_rise, ref_fall, dco_edge, div_rise, div_fall };

  void advance_phase(double time);
  void follow_band();
  double fine_code() const;
  void retune();
  void evaluate();
  void on_ref_rise();
  void on_ref_fall();
  void on_dco_edge();
  void on_div_rise();
  void on_div_fall();
  double next_dco_edge() const;

  const Dco& dco_;
  const Tdc& tdc_;
  DividerModel divider_;
  Controller& controller_;
  Reference reference_;
  Settings settings_;
  DcoNoise dco_noise_;
  TdcNoise tdc_noise_;

  ControllerInputs inputs_;
  ControllerOutputs outputs_;
  double now_ = 0.0;
  long cycle_ = 0;  // next rising edge to handle
  double next_fall_ = 0.0;
  double tdc_ref_time_ = -1.0;  // last reference edge at the TDC, not yet paired
  bool tdc_ref_pending_ = false;
  double tdc_div_time_ = -1.0;
  bool tdc_div_pending_ = false;
  TdcWord word_;
  bool word_new_ = false;
  int dither_ = 0;

  // DCO phase: whole cycles, the fraction of the current one at phase_time_
  bool dco_running_ = false;
  long long dco_count_ = 0;
  double fraction_ = 0.0;
  double phase_time_ = 0.0;
  double frequency_ = 0.0;
  double noise_y_ = 0.0;

  // coarse filter, the band it was last charged to, and the last start
  CoarseSettling coarse_settling_;
  int filter_coarse_ = 0;
  DcoRestart restart_;
  double start_time_ = 0.0;

  // divider
  bool divider_started_ = false;
  int divider_count_ = 0;
  int divider_ratio_ = 0;
  std::deque<double> div_rises_;
  std::deque<double> div_falls_;

  std::vector<Cycle> cycles_;
  std::vector<double> ref_edges_;
  std::vector<double> div_edges_;
};

}  // namespace whelk::sim
