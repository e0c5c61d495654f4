#include <cmath>

#include "measure/error.hpp"
#include "sim/controllers.hpp"

#ifdef WHELK_HAVE_WHELK_CTRL
#include "Vwhelk_ctrl.h"
#include "Vwhelk_ctrl___024root.h"
#endif
#include "verilated.h"

namespace whelk::sim {

VerilatedContext* shared_context()
{
  static VerilatedContext* context = [] {
    auto* created = new VerilatedContext;
    created->fatalOnError(false);
    return created;
  }();
  return context;
}

#ifdef WHELK_HAVE_WHELK_CTRL

struct WhelkCtrl::State {
  std::unique_ptr<Vwhelk_ctrl> top;
  bool pending = false;
  bool write = false;
  int address = 0;
  int data = 0;
  bool last_clk = false;
  double exact_fine = 128.0;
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

void WhelkCtrl::write_register(int address, int data)
{
  if (address < 0 || address > 31 || data < 0 || data > 0xffff)
    throw measure::Error("register write out of range");
  state_->pending = true;
  state_->write = true;
  state_->address = address;
  state_->data = data;
}

void WhelkCtrl::read_register(int address)
{
  if (address < 0 || address > 31)
    throw measure::Error("register read out of range");
  state_->pending = true;
  state_->write = false;
  state_->address = address;
  state_->data = 0;
}

bool WhelkCtrl::access_pending() const { return state_->pending; }

int WhelkCtrl::read_data() const { return state_->top->reg_rdata; }

ControllerOutputs WhelkCtrl::evaluate(const ControllerInputs& inputs)
{
  State& s = *state_;
  Vwhelk_ctrl& top = *s.top;
  auto& root = *top.rootp;

  // filter's next code before rounding or sigma-delta, as the rising edge takes it
  const bool rising = inputs.clk && !s.last_clk;
  s.last_clk = inputs.clk;
  const std::int64_t level = static_cast<std::int64_t>(root.whelk_ctrl__DOT__u_pi_filter__DOT__level << 26) >> 26;
  const double unrounded =
      std::ldexp(static_cast<double>(level - root.whelk_ctrl__DOT__u_pi_filter__DOT__residual_used), -20);
  const bool filter_running = root.whelk_ctrl__DOT__u_pi_filter__DOT__enable;

  // register port, held for the one rising edge that takes the access
  const bool access = rising && s.pending;
  top.reg_valid = access;
  top.reg_write = access && s.write;
  top.reg_addr = access ? s.address : 0;
  top.reg_wdata = access ? s.data : 0;

  top.clk_ref = inputs.clk;
  top.rst_n = inputs.rst_n;
  top.standby = inputs.standby;
  top.div = inputs.div;
  top.sign = inputs.sign;
  top.q = inputs.q;
  top.eval();
  if (access) {
    s.pending = false;
    top.reg_valid = 0;
    top.reg_write = 0;
  }

  ControllerOutputs out;
  out.bias_en = top.bias_en;
  out.dco_en = top.dco_en;
  out.dco_byp = top.dco_byp;
  out.div_run = top.div_run;
  out.coarse = top.coarse;
  out.fine = top.fine;
  out.ratio = top.ratio;
  out.dither = top.dither;
  out.gate = top.gate;
  out.lock = top.lock;
  out.cal_fail = top.cal_fail;
  out.tdc_en = top.tdc_en;

  if (rising && filter_running && std::floor(unrounded + std::ldexp(1.0, -21)) <= 255.0 &&
      std::lround(std::fmin(std::fmax(std::floor(std::ldexp(static_cast<double>(level), -20)), 0.0), 255.0)) == out.fine)
    s.exact_fine = std::fmin(std::fmax(unrounded, 0.0), 255.0);
  else if (std::fabs(s.exact_fine - out.fine) >= 1.0)
    s.exact_fine = out.fine;
  out.has_exact_fine = true;
  out.exact_fine = s.exact_fine;
  return out;
}

#else

struct WhelkCtrl::State {};

WhelkCtrl::WhelkCtrl() { throw measure::Error("whelk_ctrl was not Verilated into this build (no rtl/whelk_ctrl.sv)"); }
WhelkCtrl::~WhelkCtrl() = default;
bool WhelkCtrl::built() { return false; }
void WhelkCtrl::write_register(int, int) {}
void WhelkCtrl::read_register(int) {}
bool WhelkCtrl::access_pending() const { return false; }
int WhelkCtrl::read_data() const { return 0; }
ControllerOutputs WhelkCtrl::evaluate(const ControllerInputs&) { return {}; }

#endif

}  // namespace whelk::sim
