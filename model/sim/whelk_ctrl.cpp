#include "measure/error.hpp"
#include "sim/controllers.hpp"

#ifdef WHELK_HAVE_WHELK_CTRL
#include "Vwhelk_ctrl.h"
#include "verilated.h"
#endif

namespace whelk::sim {

#ifdef WHELK_HAVE_WHELK_CTRL

struct WhelkCtrl::State {
  std::unique_ptr<Vwhelk_ctrl> top;
};

WhelkCtrl::WhelkCtrl() : state_(std::make_unique<State>())
{
  state_->top = std::make_unique<Vwhelk_ctrl>(shared_context(), "whelk_ctrl");
}

WhelkCtrl::~WhelkCtrl()
{
  if (state_ && state_->top)
    state_->top->final();
}

bool WhelkCtrl::built() { return true; }

ControllerOutputs WhelkCtrl::evaluate(const ControllerInputs& inputs)
{
  Vwhelk_ctrl& top = *state_->top;
  top.clk_ref = inputs.clk;
  top.rst_n = inputs.rst_n;
  top.standby = inputs.standby;
  top.reg_valid = 0;
  top.reg_write = 0;
  top.reg_addr = 0;
  top.reg_wdata = 0;
  top.div = inputs.div;
  top.sign = inputs.sign;
  top.q = inputs.q;
  top.eval();

  ControllerOutputs out;
  out.bias_en = top.bias_en;
  out.dco_en = top.dco_en;
  out.div_run = top.div_run;
  out.coarse = top.coarse;
  out.fine = top.fine;
  out.ratio = top.ratio;
  out.dither = top.dither;
  out.has_dither = true;
  out.gate = top.gate;
  out.lock = top.lock;
  out.cal_fail = top.cal_fail;
  return out;
}

#else

struct WhelkCtrl::State {};

WhelkCtrl::WhelkCtrl() { throw measure::Error("whelk_ctrl was not Verilated into this build (no rtl/whelk_ctrl.sv)"); }
WhelkCtrl::~WhelkCtrl() = default;
bool WhelkCtrl::built() { return false; }
ControllerOutputs WhelkCtrl::evaluate(const ControllerInputs&) { return {}; }

#endif

}  // namespace whelk::sim
