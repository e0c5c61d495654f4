// whelk_ctrl in the loop model, with its outputs and STATUS watched at every evaluation
#pragma once

#include <cstdint>
#include <vector>

#include "sim/controllers.hpp"
#include "sim/engine.hpp"

namespace whelk::logic {

// sequencer state codes of STATUS [15:12]
enum class State {
  bias_wait, dco_start, cal_start, search, gain_cal, tdc_cal, normalize, norm_wait,
  hold, acquire, locked, leave, sleep, table_read, fail, restore
};

struct Status {
  bool lock = false;
  bool cal_fail = false;
  bool gate = false;
  bool filling = false;
  bool band_fail = false;
  bool gain_fail = false;
  bool lock_fail = false;
  int point = 0;
  State state = State::bias_wait;
};

Status decode_status(int word);

// An output change, at the model time of the evaluation that made it
struct Change {
  double time = 0.0;
  sim::ControllerOutputs outputs;
  int requested_ratio = 10;
};

// A new sequencer state in STATUS, at the model time of the poll that read it
struct StateChange {
  double time = 0.0;
  State state = State::bias_wait;
};

struct Counts {
  long gate_without_lock = 0;  // evaluations with the gate open and lock low
  long losses = 0;  // lock -> new search
  long timeouts = 0;  // acquisition -> new search, outside a table fill
  long searches = 0;  // band searches started
};

class Watch : public sim::Controller {
public:
  Watch();
  sim::ControllerOutputs evaluate(const sim::ControllerInputs& inputs) override;

  void attach(const sim::Loop* loop) { loop_ = loop; }
  sim::WhelkCtrl& controller() { return controller_; }

  // The register port takes one access a rising edge. STATUS is read at every
  // edge that has no access of the bench's own.
  void write(int address, int data) { controller_.write_register(address, data); }
  void read(int address);
  bool read_ready() const { return !pending_read_ && !controller_.access_pending(); }
  int read_data() const { return read_data_; }

  void set_requested_ratio(int ratio) { requested_ratio_ = ratio; }

  // A stopped divider gives no edge and leaves the TDC flops unclocked, so
  // the word holds. A TDC stuck in saturation reads all sixteen taps set.
  void stop_divider(bool stopped) { divider_stopped_ = stopped; }
  void saturate_tdc(bool saturated) { tdc_saturated_ = saturated; }
  // The DCO sees dco_byp low throughout, as if the controller never strobed it.
  void drop_strobe(bool dropped) { strobe_dropped_ = dropped; }
  // rst_n held low at the controller from the next evaluation on
  void hold_reset(bool held) { reset_held_ = held; }

  const Status& status() const { return status_; }
  const Counts& counts() const { return counts_; }
  void clear_counts() { counts_ = Counts{}; }
  const std::vector<Change>& changes() const { return changes_; }
  const std::vector<StateChange>& states() const { return states_; }
  long rising_edges() const { return rising_edges_; }

private:
  sim::WhelkCtrl controller_;
  const sim::Loop* loop_ = nullptr;
  sim::ControllerOutputs last_;
  bool have_last_ = false;
  bool last_clk_ = false;
  int requested_ratio_ = 10;

  bool divider_stopped_ = false;
  bool tdc_saturated_ = false;
  bool strobe_dropped_ = false;
  bool reset_held_ = false;
  bool held_sign_ = false;
  std::uint16_t held_q_ = 0;

  bool pending_read_ = false;
  int read_address_ = 0;
  bool polling_ = false;
  int read_data_ = 0;
  Status status_;
  bool have_status_ = false;
  Counts counts_;
  std::vector<Change> changes_;
  std::vector<StateChange> states_;
  long rising_edges_ = 0;
};

}  // namespace whelk::logic
