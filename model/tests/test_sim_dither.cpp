// The model's dither against whelk_ctrl in Icarus, replayed on the model's own controller inputs
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "loop_design.hpp"
#include "measure/error.hpp"
#include "sim/controllers.hpp"
#include "sim/engine.hpp"
#include "sim/runs.hpp"

using namespace whelk::sim;
using whelk::measure::Error;

namespace {

constexpr double reference_hz = 100e6;
constexpr int ratio = 10;
constexpr long dithered_cycles = 20;

// whelk_ctrl with the inputs of every evaluation written down, the register
// port as WhelkCtrl drives it: an access only on the rising edge that takes it
class Recorder : public Controller {
public:
  void attach(const Loop* loop) { loop_ = loop; }

  void write_register(int address, int data)
  {
    controller_.write_register(address, data);
    address_ = address;
    data_ = data;
  }

  ControllerOutputs evaluate(const ControllerInputs& inputs) override
  {
    const bool access = inputs.clk && !last_clk_ && controller_.access_pending();
    last_clk_ = inputs.clk;
    const double time = loop_ ? loop_->now() : 0.0;
    char line[160];
    std::snprintf(line, sizeof line, "%lld %d %d %d %d %d %d %d %d %d %d\n", std::llround(time * 1e15),
                  inputs.clk ? 1 : 0, inputs.rst_n ? 1 : 0, inputs.standby ? 1 : 0, inputs.div ? 1 : 0,
                  inputs.sign ? 1 : 0, static_cast<int>(inputs.q), access ? 1 : 0, access ? 1 : 0,
                  access ? address_ : 0, access ? data_ : 0);
    stimulus_ += line;
    return controller_.evaluate(inputs);
  }

  const std::string& stimulus() const { return stimulus_; }

private:
  WhelkCtrl controller_;
  const Loop* loop_ = nullptr;
  bool last_clk_ = false;
  int address_ = 0;
  int data_ = 0;
  std::string stimulus_;
};

// Icarus codes file: "EDGE CODE" for edges 0, 1, ... and "end COUNT" last
std::vector<int> read_codes(const std::string& path)
{
  std::ifstream in(path);
  if (!in)
    throw Error("no Icarus codes file " + path);
  std::vector<int> codes;
  std::string line;
  bool ended = false;
  while (std::getline(in, line)) {
    std::istringstream fields(line);
    std::string first, extra;
    long second = -1;
    if (ended)
      throw Error(path + ": line after the end line");
    if (!(fields >> first >> second) || (fields >> extra))
      throw Error(path + ": garbled line '" + line + "'");
    if (first == "end") {
      if (second != static_cast<long>(codes.size()))
        throw Error(path + ": end line counts " + std::to_string(second) + " edges, the file has " +
                    std::to_string(codes.size()));
      ended = true;
      continue;
    }
    if (first != std::to_string(codes.size()))
      throw Error(path + ": edge '" + first + "' where edge " + std::to_string(codes.size()) + " belongs");
    if (second < 0 || second > 7)
      throw Error(path + ": dither code " + std::to_string(second) + " at edge " + first);
    codes.push_back(static_cast<int>(second));
  }
  if (!ended)
    throw Error(path + ": no end line, so the simulation stopped early");
  return codes;
}

// dth of rtl/dither.sv on each enabled cycle from its seed
std::vector<int> lfsr_codes(int count)
{
  std::uint32_t state = 1;
  std::vector<int> codes;
  for (int i = 0; i < count; ++i) {
    for (int shift = 0; shift < 3; ++shift)
      state = ((state << 1) & 0x7fffu) | (((state >> 14) ^ (state >> 13)) & 1u);
    codes.push_back(static_cast<int>(state & 7u));
  }
  return codes;
}

void codes_file_cases()
{
  const auto written = [](const std::string& name, const std::string& text) {
    check::write_file(name, text);
    return name;
  };
  const std::vector<int> codes = read_codes(written("codes_good.txt", "0 0\n1 5\n2 7\nend 3\n"));
  check::that(codes == std::vector<int>{0, 5, 7}, "a good codes file reads 0, 5, 7");

  check::fails([] { read_codes("no_such_codes.txt"); }, "missing codes file");
  check::fails([&] { read_codes(written("codes_empty.txt", "")); }, "empty codes file");
  check::fails([&] { read_codes(written("codes_x.txt", "0 0\n1 x\nend 2\n")); }, "unknown code");
  check::fails([&] { read_codes(written("codes_range.txt", "0 0\n1 8\nend 2\n")); }, "code out of range");
  check::fails([&] { read_codes(written("codes_skip.txt", "0 0\n2 1\nend 2\n")); }, "edge skipped");
  check::fails([&] { read_codes(written("codes_extra.txt", "0 0 1\nend 1\n")); }, "three fields");
  check::fails([&] { read_codes(written("codes_cut.txt", "0 0\n1 3\n")); }, "no end line");
  check::fails([&] { read_codes(written("codes_count.txt", "0 0\n1 3\nend 3\n")); }, "end count wrong");
  check::fails([&] { read_codes(written("codes_after.txt", "0 0\nend 1\n1 3\n")); }, "line after the end");

  check::that(lfsr_codes(6) == std::vector<int>{0, 0, 0, 0, 3, 0}, "seed 1 gives 0, 0, 0, 0, 3, 0");
}

// edges whose codes differ
std::vector<long> mismatches(const std::vector<int>& model, const std::vector<int>& icarus)
{
  std::vector<long> edges;
  for (std::size_t i = 0; i < model.size() && i < icarus.size(); ++i)
    if (model[i] != icarus[i])
      edges.push_back(static_cast<long>(i));
  return edges;
}

int run(const std::string& command)
{
  std::printf("%s\n", command.c_str());
  return std::system(command.c_str());
}

}  // namespace

int main()
{
  try {
    codes_file_cases();
    check::that(mismatches({0, 3, 5}, {0, 3, 5}).empty(), "equal codes compare equal");
    check::that(mismatches({0, 3, 5}, {0, 5, 3}) == std::vector<long>{1, 2}, "two swapped codes both differ");
    check::that(mismatches({0, 0, 0}, {0, 0, 3}) == std::vector<long>{2}, "a dead model differs");

    // fewer than three reset cycles is refused
    {
      const Blocks blocks(Parameters::read(WHELK_CASES "/model_tt.txt"));
      Recorder recorder;
      Settings settings;
      settings.reset_cycles = 2;
      check::fails([&] { Loop(blocks.dco, blocks.tdc, blocks.divider, blocks.parameters, recorder, Reference{}, settings); },
                   "two reset cycles");
    }

    // The model: reset held in standby, the saved entry written, the wake,
    // as the settling run restores whelk_ctrl. The engine's own reset length
    // is the one under test.
    const Blocks blocks(Parameters::read(WHELK_CASES "/model_tt.txt"));
    const Codes codes = codes_for(blocks.dco, ratio * reference_hz, blocks.vdd, blocks.temp_c);
    const double band_step = blocks.dco.frequency_hz(codes.coarse + 1, 0.0, blocks.vdd, blocks.temp_c) -
                             blocks.dco.frequency_hz(codes.coarse, 0.0, blocks.vdd, blocks.temp_c);
    const whelk::loop::Targets targets;
    const whelk::loop::DesignPoint point;
    const std::uint32_t r = whelk::loop::r_code(whelk::loop::design_r(targets, point));
    const std::uint32_t c = whelk::loop::c_code(whelk::loop::design_c(targets, point));
    const whelk::loop::Gains gains = whelk::loop::normalized_gains(whelk::loop::design(targets), r, c, ratio, r, c);
    if (gains.cal_fail)
      throw Error("the restored gains are outside the normalization window");
    const int spacing = static_cast<int>(std::lround(band_step / codes.gain_hz_per_code));
    const std::uint32_t acc = static_cast<std::uint32_t>(codes.fine) << 20;

    Settings settings;
    settings.vdd = blocks.vdd;
    settings.temp_c = blocks.temp_c;
    Recorder recorder;
    Loop loop(blocks.dco, blocks.tdc, blocks.divider, blocks.parameters, recorder, Reference{}, settings);
    recorder.attach(&loop);
    loop.set_standby(true);
    loop.run_to_cycle(settings.reset_cycles + 1);
    const int writes[][2] = {{0x00, 0x001d},
                             {0x0a, static_cast<int>(r)},
                             {0x0b, static_cast<int>(c)},
                             {0x0c, spacing},
                             {0x11, 5},
                             {0x13, static_cast<int>((acc >> 4) & 0xffffu)},
                             {0x14, static_cast<int>(gains.kp_code & 0xffffu)},
                             {0x15, static_cast<int>(gains.kp_code >> 16)},
                             {0x16, static_cast<int>(gains.ki_code & 0xffffu)},
                             {0x17, static_cast<int>(gains.ki_code >> 16)},
                             {0x12, (codes.coarse << 8) | static_cast<int>(acc >> 20)}};
    for (const auto& access : writes) {
      recorder.write_register(access[0], access[1]);
      loop.run_to_cycle(loop.cycle() + 1);
    }
    loop.set_standby(false);
    while (!loop.cycles().back().div_run && loop.cycle() < 200)
      loop.run_to_cycle(loop.cycle() + 1);
    if (!loop.cycles().back().div_run)
      throw Error("the controller did not release the divider within 200 cycles of reset");

    // The filter, and with it the dither, runs from the release edge, and the
    // first code delays the next edge.
    const long release = loop.cycle() - 1;
    const long end = release + 1 + dithered_cycles;
    loop.run_to_cycle(end);
    std::vector<int> model;
    for (const Cycle& cycle : loop.cycles())
      model.push_back(cycle.dither);

    // the same inputs into whelk_ctrl in Icarus
    check::write_file("dither_stimulus.txt", recorder.stimulus());
    std::remove("dither_replay.vvp");
    std::remove("dither_codes.txt");
    const std::string root = WHELK_ROOT;
    const int compiled = run("iverilog -g2012 -Wall -Wno-timescale -o dither_replay.vvp " + root +
                             "/tests/rtl/tb_dither_replay.sv " + root + "/rtl/*.sv > dither_iverilog.log 2>&1");
    check::that(compiled == 0, "iverilog compiled the replay bench (dither_iverilog.log)");
    const int simulated = run("vvp -n dither_replay.vvp +stimulus=dither_stimulus.txt +codes=dither_codes.txt"
                              " > dither_vvp.log 2>&1");
    check::that(simulated == 0, "vvp ran the replay (dither_vvp.log)");
    const std::vector<int> icarus = read_codes("dither_codes.txt");

    std::string model_line, icarus_line;
    for (long i = 0; i < end && i < static_cast<long>(icarus.size()); ++i) {
      model_line += std::to_string(model[i]);
      icarus_line += std::to_string(icarus[i]);
    }
    std::printf("release edge %ld, codes of edges 0 to %ld\n  model  %s\n  icarus %s\n", release, end - 1,
                model_line.c_str(), icarus_line.c_str());

    check::that(static_cast<long>(model.size()) == end, "the model recorded every edge");
    check::that(static_cast<long>(icarus.size()) == end,
                "Icarus gave " + std::to_string(icarus.size()) + " edges, the model " + std::to_string(end));
    const std::vector<long> differ = mismatches(model, icarus);
    std::string listed;
    for (long edge : differ)
      listed += " " + std::to_string(edge);
    check::that(differ.empty(), "model and Icarus dither differ at " + std::to_string(differ.size()) + " edges:" + listed);

    // Icarus itself: 0 up to the release, then the LFSR from its seed
    const std::vector<int> expected = lfsr_codes(dithered_cycles);
    bool known = static_cast<long>(icarus.size()) == end;
    for (long i = 0; known && i < end; ++i)
      known = icarus[i] == (i <= release ? 0 : expected[i - release - 1]);
    check::that(known, "Icarus dither is 0 up to the release edge and then the sequence from the seed");
  } catch (const std::exception& error) {
    std::fprintf(stderr, "FAIL: %s\n", error.what());
    return 1;
  }
  return check::result();
}
