// Verilated controllers behind the engine's controller interface
#pragma once

#include <cstdint>
#include <memory>

#include "sim/engine.hpp"

class VerilatedContext;

namespace whelk::sim {

// Every Verilated model lives in this one context, which is never destroyed:
// Verilator unregisters a model's scopes through the thread's current context,
// so a model outliving its own context hangs in its destructor.
VerilatedContext* shared_context();

// rtl/whelk_ctrl.sv, the product top
class WhelkCtrl : public Controller {
public:
  WhelkCtrl();
  ~WhelkCtrl() override;
  ControllerOutputs evaluate(const ControllerInputs& inputs) override;
  static bool built();

  // A write lands, and a read loads reg_rdata, at the next rising edge of clk_ref
  void write_register(int address, int data);
  void read_register(int address);
  bool access_pending() const;
  int read_data() const;

private:
  struct State;
  std::unique_ptr<State> state_;
};

}  // namespace whelk::sim
