#include "logic/watch.hpp"

namespace whelk::logic {

namespace {

constexpr int status_address = 0x01;

bool differ(const sim::ControllerOutputs& a, const sim::ControllerOutputs& b)
{
  return a.bias_en != b.bias_en || a.dco_en != b.dco_en || a.dco_byp != b.dco_byp || a.div_run != b.div_run ||
         a.coarse != b.coarse ||
         a.ratio != b.ratio || a.gate != b.gate || a.lock != b.lock || a.cal_fail != b.cal_fail ||
         a.tdc_en != b.tdc_en;
}

}  // namespace

Status decode_status(int word)
{
  Status status;
  status.lock = word & 1;
  status.cal_fail = word >> 1 & 1;
  status.gate = word >> 2 & 1;
  status.filling = word >> 4 & 1;
  status.band_fail = word >> 5 & 1;
  status.gain_fail = word >> 6 & 1;
  status.lock_fail = word >> 7 & 1;
  status.point = word >> 9 & 7;
  status.state = static_cast<State>(word >> 12 & 15);
  return status;
}

Watch::Watch() = default;

void Watch::read(int address)
{
  pending_read_ = true;
  read_address_ = address;
}

sim::ControllerOutputs Watch::evaluate(const sim::ControllerInputs& inputs)
{
  // A stopped divider, or a TDC that tdc_en holds off, leaves the TDC flops
  // unclocked, so the word holds.
  sim::ControllerInputs seen = inputs;
  const bool tdc_off = have_last_ && !last_.tdc_en;
  if (divider_stopped_)
    seen.div = false;
  if (divider_stopped_ || tdc_off) {
    seen.sign = held_sign_;
    seen.q = held_q_;
  } else {
    held_sign_ = inputs.sign;
    held_q_ = inputs.q;
  }
  if (tdc_saturated_)
    seen.q = 0xffff;
  if (reset_held_)
    seen.rst_n = false;

  // one access at each rising edge: the bench's own, or a STATUS poll
  const bool rising = inputs.clk && !last_clk_;
  last_clk_ = inputs.clk;
  bool polled = false;
  bool answered = false;
  if (rising) {
    ++rising_edges_;
    if (!controller_.access_pending()) {
      if (pending_read_) {
        controller_.read_register(read_address_);
        pending_read_ = false;
        answered = true;
      } else {
        controller_.read_register(status_address);
        polled = true;
      }
    }
  }

  sim::ControllerOutputs outputs = controller_.evaluate(seen);
  if (strobe_dropped_)
    outputs.dco_byp = false;

  if (answered)
    read_data_ = controller_.read_data();
  if (polled) {
    const Status status = decode_status(controller_.read_data());
    if (have_status_) {
      if (status.state == State::cal_start && status_.state == State::locked)
        ++counts_.losses;
      if (status.state == State::cal_start && status_.state == State::acquire && !status_.filling)
        ++counts_.timeouts;
      if (status.state == State::search && status_.state != State::search)
        ++counts_.searches;
    }
    if (!have_status_ || status.state != status_.state)
      states_.push_back({loop_ ? loop_->now() : 0.0, status.state});
    status_ = status;
    have_status_ = true;
  }

  if (outputs.gate && !outputs.lock)
    ++counts_.gate_without_lock;
  if (!have_last_ || differ(outputs, last_))
    changes_.push_back({loop_ ? loop_->now() : 0.0, outputs, requested_ratio_});
  last_ = outputs;
  have_last_ = true;
  return outputs;
}

}  // namespace whelk::logic
