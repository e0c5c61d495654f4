#include <algorithm>
#include <cstdint>
#include <string>

#include "check.hpp"
#include "sim/controllers.hpp"

using namespace whelk::sim;

namespace {

// pi_filter's update in its own fixed point
struct Filter {
  std::int64_t acc = 0;
  int fine = 0;
  std::int64_t residual = std::int64_t{1} << 19;  // sigma-delta fraction, one half after a load

  // error in half steps, dither in eighth steps
  void update(std::int64_t kp, std::int64_t ki, bool boost, int error, int dither)
  {
    const std::int64_t ki_used = boost ? ki << 4 : ki;
    const std::int64_t kp_used = boost ? kp << 2 : kp;
    const std::int64_t offset = 4 * error + dither;
    const std::int64_t product = ki_used * offset + 2;
    const std::int64_t step = product >= 0 ? product / 4 : -((-product + 3) / 4);
    acc = std::clamp<std::int64_t>(acc + step, 0, std::int64_t{255} << 20);
    const std::int64_t level = acc + ((kp_used * offset) << 2) + residual;
    fine = static_cast<int>(std::clamp<std::int64_t>(level >> 20, 0, 255));
    residual = level & ((std::int64_t{1} << 20) - 1);
  }
};

}  // namespace

int main()
{
  LoopCtrlPreset preset;
  preset.coarse = 19;
  preset.ratio = 10;
  preset.acc = (84u << 20) + 300000u;
  preset.kp = 4000;
  preset.ki = 900;
  LoopCtrl controller(preset);

  // a fixed word, two steps early (k = 2, e = -5), with a divided edge every cycle
  ControllerInputs in;
  in.sign = false;
  in.q = 0x3;
  bool released = false;
  int updates = 0, boosted = 0, mismatches = 0, captured = 0;
  Filter model;
  bool dithered = false;
  for (int cycle = 0; cycle < 200; ++cycle) {
    in.rst_n = cycle >= 2;
    in.clk = true;
    const bool boost = controller.boost();
    const std::uint32_t before = controller.integrator();
    const ControllerOutputs out = controller.evaluate(in);
    if (out.div_run && !released) {
      released = true;
      check::that(out.fine == 84, "preset code at the release, got " + std::to_string(out.fine));
    } else if (released && controller.integrator() != before) {
      if (updates == 0)
        check::that(before == preset.acc, "first update starts from the preset integrator");
      model.acc = before;
      model.update(preset.kp, preset.ki, boost, -5, captured);
      dithered = dithered || captured != 0;
      if (controller.integrator() != model.acc || out.fine != model.fine)
        ++mismatches;
      ++updates;
      boosted += boost ? 1 : 0;
    }
    check::that(out.coarse == 19 && out.ratio == 10, "preset coarse code and ratio");
    in.div = released;
    controller.evaluate(in);
    in.div = false;
    // the falling edge captures the dither that is out before it
    captured = controller.evaluate(in).dither;
    in.clk = false;
    controller.evaluate(in);
  }
  check::that(released, "divider released");
  check::that(mismatches == 0, std::to_string(mismatches) + " updates differ from the filter's arithmetic");
  check::that(updates > 100, "filter updates seen: " + std::to_string(updates));
  check::that(dithered, "the reference dither reaches the filter");
  check::that(boosted == 60, "60 updates with the gear shift, saw " + std::to_string(boosted));
  return check::result();
}
