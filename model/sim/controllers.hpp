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

// Codes and gains that the loop bench's controller wrapper takes as parameters
struct LoopCtrlPreset {
  int coarse = 16;
  int ratio = 10;
  std::uint32_t acc = 128u << 20;  // UQ8.20
  std::uint32_t kp = 0;  // UQ4.16
  std::uint32_t ki = 0;  // UQ0.20
};

// benches/loop_ctrl.sv, Verilated once with the normalization path. The
// wrapper's presets are Verilog parameters, so the model writes the preset
// gains into the normalization's output registers once it is ready, and the
// preset integrator into the filter right after the release load.
class LoopCtrl : public Controller {
public:
  explicit LoopCtrl(const LoopCtrlPreset& preset);
  ~LoopCtrl() override;
  ControllerOutputs evaluate(const ControllerInputs& inputs) override;

  bool boost() const;
  std::uint32_t integrator() const;

private:
  struct State;
  std::unique_ptr<State> state_;
};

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
