#include <cmath>
#include <vector>

#include "check.hpp"
#include "measure/tdc.hpp"

using namespace whelk::measure;

namespace {

constexpr double vdd = 1.2;
constexpr double period = 10e-9;
constexpr double ramp = 100e-12;
constexpr double step = 50e-12;

struct Code {
  bool sign = false;
  int k = 0;
  bool lock = false;
  int bubble_at = -1;  // a one placed at this tap, past the thermometer
};

TdcWord word_of(const Code& code)
{
  TdcWord word;
  word.sign = code.sign;
  word.lock = code.lock;
  for (int i = 0; i < tdc_stages; ++i)
    word.q[i] = i < code.k || i == code.bubble_at;
  return word;
}

// Level that moves from before to after with a linear ramp starting at edge
double level(bool before, bool after, double t, double edge)
{
  const double from = before ? vdd : 0.0;
  const double to = after ? vdd : 0.0;
  if (t <= edge)
    return from;
  if (t >= edge + ramp)
    return to;
  return from + (to - from) * (t - edge) / ramp;
}

// Reference rises at n * period and falls half a period later. The word of cycle n
// settles 2 ns after the rising edge, so the falling edge samples it.
Waveform waveform_of(const std::vector<Code>& codes)
{
  Waveform wave;
  wave.source = "synthetic";
  wave.names = {"time", "v(ref)", "v(sign)", "v(lock)"};
  for (int i = 0; i < tdc_stages; ++i)
    wave.names.push_back("v(q" + std::to_string(i) + ")");
  wave.columns.assign(wave.names.size(), {});

  const std::size_t cycles = codes.size();
  const long points = std::lround(cycles * period / step) + 1;
  const Code idle;
  for (long index = 0; index < points; ++index) {
    const double t = index * step;
    const std::size_t n = std::min(cycles - 1, static_cast<std::size_t>(t / period));
    const double start = n * period;
    const TdcWord previous = word_of(n == 0 ? idle : codes[n - 1]);
    const TdcWord current = word_of(codes[n]);
    const double data_edge = start + 2e-9;

    wave.columns[0].push_back(t);
    const double in_cycle = t - start;
    wave.columns[1].push_back(in_cycle < period / 2 ? level(false, true, t, start)
                                                    : level(true, false, t, start + period / 2));
    wave.columns[2].push_back(level(previous.sign, current.sign, t, data_edge));
    wave.columns[3].push_back(level(previous.lock, current.lock, t, data_edge));
    for (int i = 0; i < tdc_stages; ++i)
      wave.columns[4 + i].push_back(level(previous.q[i], current.q[i], t, data_edge));
  }
  return wave;
}

std::vector<TdcWord> sample(const std::vector<Code>& codes, double from = 0.0)
{
  return sample_tdc_words(waveform_of(codes), TdcColumns{}, vdd, from);
}

// Acquisition at k = 9 late, then a tracking tail alternating +3 and -5 half steps
std::vector<Code> locking_record()
{
  std::vector<Code> codes;
  for (int n = 0; n < 30; ++n)
    codes.push_back({false, 9, false});
  for (int n = 30; n < 100; ++n)
    codes.push_back(n % 2 == 0 ? Code{true, 1, n >= 80} : Code{false, 2, n >= 80});
  return codes;
}

}  // namespace

int main()
{
  // Word decode
  {
    const std::vector<Code> codes = {{true, 0}, {false, 0}, {true, 3}, {false, 5}, {true, 16}, {false, 16}};
    const int expected[] = {1, -1, 7, -11, 33, -33};
    const std::vector<TdcWord> words = sample(codes);
    check::that(words.size() == codes.size(), "one word per falling ref edge");
    for (std::size_t i = 0; i < words.size() && i < codes.size(); ++i) {
      const std::string tag = " of word " + std::to_string(i);
      check::that(words[i].count() == codes[i].k, "k" + tag);
      check::that(words[i].sign == codes[i].sign, "sign" + tag);
      check::that(words[i].error_half_steps() == expected[i], "e" + tag);
      check::that(!words[i].has_bubble(), "no bubble" + tag);
      check::near(words[i].time, i * period + period / 2 + ramp / 2, 1e-15, "sampling time" + tag);
    }
  }

  // Locking record
  {
    const TdcResult result = summarize_tdc(sample(locking_record()));
    check::that(result.cycles == 100, "cycles");
    check::that(result.bubbles == 0, "no bubbles");
    check::that(result.locked, "locked");
    check::that(result.k_max_last64 == 2, "k_max_last64");
    check::near(result.e_mean_last64, (32 * 3 - 32 * 5) / 64.0, 1e-12, "e_mean_last64");
  }

  // Swapped sign reads the opposite mean
  {
    std::vector<Code> codes = locking_record();
    for (Code& code : codes)
      code.sign = !code.sign;
    check::near(summarize_tdc(sample(codes)).e_mean_last64, 1.0, 1e-12, "e_mean_last64 with signs swapped");
  }

  // Start time drops the early words
  {
    const TdcResult result = summarize_tdc(sample(locking_record(), 30 * period));
    check::that(result.cycles == 70, "cycles after the start time");
  }

  // Bubbles
  {
    std::vector<Code> codes = locking_record();
    codes[10].bubble_at = 12;
    codes[90].k = 1;
    codes[90].bubble_at = 3;
    const std::vector<TdcWord> words = sample(codes);
    check::that(words[10].has_bubble() && words[90].has_bubble(), "bubble words found");
    check::that(words[90].count() == 2, "bubble word counts its ones");
    const TdcResult result = summarize_tdc(words);
    check::that(result.bubbles == 2, "two bubbles");
  }

  // Unlocked tails: a large word at either end of the window, and just outside it
  for (int position : {100 - 64, 99}) {
    std::vector<Code> codes = locking_record();
    codes[position].k = 5;
    const TdcResult result = summarize_tdc(sample(codes));
    const std::string tag = " with k = 5 at word " + std::to_string(position);
    check::that(!result.locked, "not locked" + tag);
    check::that(result.k_max_last64 == 5, "k_max_last64" + tag);
  }
  {
    std::vector<Code> codes = locking_record();
    codes[100 - 65].k = 5;
    const TdcResult result = summarize_tdc(sample(codes));
    check::that(result.locked && result.k_max_last64 == 2, "word before the window is ignored");
  }
  {
    std::vector<Code> codes = locking_record();
    codes[60].k = 3;
    codes[61].k = 4;
    check::that(summarize_tdc(sample(codes)).k_max_last64 == 4, "k_max_last64 picks 4 after 3");
    codes[60].k = 4;
    codes[61].k = 3;
    check::that(summarize_tdc(sample(codes)).k_max_last64 == 4, "k_max_last64 picks 4 before 3");
  }
  {
    std::vector<Code> codes = locking_record();
    codes.back().lock = false;
    check::that(!summarize_tdc(sample(codes)).locked, "not locked when lock falls at the end");
  }

  // Short and garbled records
  {
    std::vector<Code> codes = locking_record();
    codes.resize(63);
    check::fails([&] { summarize_tdc(sample(codes)); }, "63 words");
    check::fails([&] { summarize_tdc(sample(locking_record(), 40 * period)); }, "60 words after the start time");

    Waveform wave = waveform_of(locking_record());
    wave.names[4 + 7] = "v(q7x)";
    check::fails([&] { sample_tdc_words(wave, TdcColumns{}, vdd, 0.0); }, "missing q7 column");
    TdcColumns columns;
    columns.q_pattern = "v(q)";
    check::fails([&] { sample_tdc_words(waveform_of(locking_record()), columns, vdd, 0.0); },
                 "word pattern without %d");
  }

  return check::result();
}
