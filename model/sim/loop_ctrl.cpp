#include <cmath>

#include "Vloop_ctrl.h"
#include "Vloop_ctrl___024root.h"
#include "measure/error.hpp"
#include "sim/controllers.hpp"
#include "verilated.h"

namespace whelk::sim {

struct LoopCtrl::State {
  LoopCtrlPreset preset;
  std::unique_ptr<Vloop_ctrl> top;
  bool gains_written = false;
  bool acc_written = false;
  bool last_clk = false;
  double exact_fine = 0.0;
};

VerilatedContext* shared_context()
{
  static VerilatedContext* context = [] {
    auto* created = new VerilatedContext;
    created->fatalOnError(false);
    return created;
  }();
  return context;
}

namespace {

int preset_code(std::uint32_t acc)
{
  const std::uint32_t code = (acc + (1u << 19)) >> 20;
  return code > 255 ? 255 : static_cast<int>(code);
}

}  // namespace

LoopCtrl::LoopCtrl(const LoopCtrlPreset& preset) : state_(std::make_unique<State>())
{
  if (preset.acc > (255u << 20) || preset.kp >= (1u << 20) || preset.ki >= (1u << 20))
    throw measure::Error("loop_ctrl preset out of its fixed-point range");
  state_->preset = preset;
  state_->top = std::make_unique<Vloop_ctrl>(shared_context(), "loop_ctrl");
  state_->exact_fine = preset_code(preset.acc);
}

LoopCtrl::~LoopCtrl()
{
  if (state_ && state_->top)
    state_->top->final();
}

ControllerOutputs LoopCtrl::evaluate(const ControllerInputs& inputs)
{
  State& s = *state_;
  auto& root = *s.top->rootp;

  // The filter's next code before rounding, as the rising edge will take it
  const bool rising = inputs.clk && !s.last_clk;
  const double level = std::ldexp(static_cast<double>(static_cast<std::int64_t>(
                                      root.loop_ctrl__DOT__u_pi_filter__DOT__level << 26) >> 26),
                                  -20) - 0.5;
  s.last_clk = inputs.clk;

  s.top->din = (inputs.clk ? 1u : 0u) | (inputs.div ? 2u : 0u) | (inputs.sign ? 4u : 0u) |
               (static_cast<std::uint32_t>(inputs.q) << 3) | (inputs.rst_n ? 1u << 19 : 0u);
  s.top->eval();

  const std::uint32_t dout = s.top->dout;
  const bool dco_on = (dout >> 18) & 1u;
  const bool released = (dout >> 17) & 1u;

  if (!inputs.rst_n) {
    s.gains_written = false;
    s.acc_written = false;
  }
  if (dco_on && !s.gains_written) {
    root.loop_ctrl__DOT__u_gain_norm__DOT__kp = s.preset.kp;
    root.loop_ctrl__DOT__u_gain_norm__DOT__ki = s.preset.ki;
    s.gains_written = true;
  }
  if (released && !s.acc_written) {
    root.loop_ctrl__DOT__u_pi_filter__DOT__acc = s.preset.acc;
    root.loop_ctrl__DOT__u_pi_filter__DOT__fine = static_cast<CData>(preset_code(s.preset.acc));
    s.exact_fine = preset_code(s.preset.acc);
    s.acc_written = true;
  }

  ControllerOutputs out;
  out.bias_en = true;
  out.dco_en = dco_on;
  out.div_run = released;
  out.coarse = s.preset.coarse;
  out.ratio = s.preset.ratio;
  out.fine = released ? root.loop_ctrl__DOT__u_pi_filter__DOT__fine : preset_code(s.preset.acc);
  out.lock = (dout >> 19) & 1u;
  out.dither = static_cast<int>((dout >> 20) & 7u);
  out.gate = out.lock;
  if (rising && released && s.acc_written && std::lround(level) == out.fine)
    s.exact_fine = level;
  else if (std::lround(s.exact_fine) != out.fine)
    s.exact_fine = out.fine;
  out.has_exact_fine = true;
  out.exact_fine = s.exact_fine;
  return out;
}

bool LoopCtrl::boost() const { return state_->top->rootp->loop_ctrl__DOT__u_pi_filter__DOT__boost_left != 0; }

std::uint32_t LoopCtrl::integrator() const { return state_->top->rootp->loop_ctrl__DOT__u_pi_filter__DOT__acc; }

}  // namespace whelk::sim
