#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>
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

  // Continuous table: asymmetric edges at -41 and +29 ps, flip at +5 ps
  {
    std::string text = "# offset_ps count sign\n";
    for (int offset = -360; offset <= 360; offset += 2) {
      const int k = offset >= 29 ? 1 + (offset - 29) / 30 : offset <= -41 ? 1 + (-41 - offset) / 30 : 0;
      text += std::to_string(offset) + " " + std::to_string(std::min(k, 16)) + " " + (offset > 5 ? "1" : "0") + "\n";
    }
    std::istringstream in(text);
    const std::vector<TdcTablePoint> table = parse_tdc_table(in, "table");
    check::that(table.size() == 361, "every table line read");
    check_tdc_table_coverage(table, 350.0, 2.0, 2.0);
    const TdcTableEdges edges = tdc_table_edges(table);
    check::near(edges.edge_plus_ps, 29.0, 1e-9, "late edge half way between 28 and 30 ps");
    check::near(edges.edge_minus_ps, -41.0, 1e-9, "early edge half way between -42 and -40 ps");
    check::near(edges.sign_flip_ps, 5.0, 1e-9, "sign flip half way between 4 and 6 ps");
    check::that(edges.sign_changes == 1, "one change of sign");
    check::fails([&] { check_tdc_table_coverage(table, 400.0, 2.0, 2.0); }, "table short of +-400 ps");
    check::fails([&] { check_tdc_table_coverage(table, 350.0, 1.0, 2.0); }, "edge gap over 1 ps");
    check::fails([&] { check_tdc_table_coverage(table, 350.0, 2.0, 1.0); }, "sign gap over 1 ps");
  }

  // A sign change 5 ps wide passes only with a sign gap of 5 ps, and a count
  // change 5 ps wide never passes on the sign gap
  {
    std::string text = "# offset_ps count sign\n";
    for (int offset = -360; offset <= 360; offset += 2) {
      if (offset == 4)
        continue;
      const int k = offset >= 29 ? 1 + (offset - 29) / 30 : offset <= -41 ? 1 + (-41 - offset) / 30 : 0;
      text += std::to_string(offset) + " " + std::to_string(std::min(k, 16)) + " " + (offset > 3 ? "1" : "0") + "\n";
    }
    std::istringstream in(text);
    std::vector<TdcTablePoint> table = parse_tdc_table(in, "table");
    check::fails([&] { check_tdc_table_coverage(table, 350.0, 2.0, 2.0); }, "a 4 ps sign gap over 2 ps");
    check_tdc_table_coverage(table, 350.0, 2.0, 5.0);
    check::near(tdc_table_edges(table).sign_flip_ps, 4.0, 1e-9, "sign flip half way between 2 and 6 ps");
    table.erase(std::remove_if(table.begin(), table.end(), [](const TdcTablePoint& point) { return point.offset_ps == 30.0; }),
                table.end());
    check::fails([&] { check_tdc_table_coverage(table, 350.0, 2.0, 5.0); }, "a 4 ps count gap over 2 ps");
  }

  // Garbled or missing tables
  {
    const auto parse = [](const std::string& text) {
      std::istringstream in(text);
      return parse_tdc_table(in, "garbled");
    };
    check::fails([&] { parse("-10 1 0\n0 0 0\n10 1 1\n"); }, "no comment line");
    check::fails([&] { parse("# t\n-10 1 0\n0 0\n10 1 1\n"); }, "two fields");
    check::fails([&] { parse("# t\n-10 1 0\n0 0 x\n10 1 1\n"); }, "not a number");
    check::fails([&] { parse("# t\n-10 1 0\n0 17 0\n10 1 1\n"); }, "count 17");
    check::fails([&] { parse("# t\n-10 1 0\n0 0.5 0\n10 1 1\n"); }, "count not whole");
    check::fails([&] { parse("# t\n-10 1 0\n0 0 2\n10 1 1\n"); }, "sign 2");
    check::fails([&] { parse("# t\n-10 1 0\n10 0 0\n0 1 1\n"); }, "offset decreasing");
    check::fails([&] { parse("# t\n-10 1 0\n-10 0 0\n10 1 1\n"); }, "offset repeated");
    check::fails([&] { parse("# t\n"); }, "no points");
    check::fails([&] { read_tdc_table("no_such_table.txt"); }, "missing table file");
    check::fails([&] { tdc_table_edges(parse("# t\n-10 1 0\n0 1 0\n10 1 1\n")); }, "no k = 0");
    check::fails([&] { tdc_table_edges(parse("# t\n-10 0 0\n0 0 0\n10 1 1\n")); }, "k = 0 at the table's end");
    check::fails([&] { tdc_table_edges(parse("# t\n-10 1 0\n0 0 0\n10 1 0\n")); }, "sign never changes");
  }

  // Words against phase errors: the dither of the first trace line after an
  // edge and the error of the second
  {
    // edges at 100, 110, 120 ns; trace lines at 95, 105, ... 135 ns
    const std::vector<double> times = {100e-9, 110e-9, 120e-9};
    const std::vector<double> errors = {150.0, -20.0, 8.0};
    std::vector<WordTraceLine> trace;
    const int half_steps[] = {33, 33, 11, -1, 1, 1, 1, 1};
    const int dither[] = {0, 0, 3, 7, 0, 0, 0, 0};
    for (int i = 0; i < 8; ++i)
      trace.push_back({95e-9 + i * 10e-9 - 0.5e-9 * (i == 0), half_steps[i], dither[i]});
    // edge 100 ns: dither of line 105 (0), word of line 115 (e = 11, k = 5 late)
    // edge 110 ns: dither of line 115 (3), word of line 125 (e = -1)
    // edge 120 ns: dither of line 125 (7), word of line 135 (e = +1)
    const std::vector<TdcWordPoint> words = pair_tdc_words(times, errors, trace, 10e-9, 4.0);
    check::that(words.size() == 3, "three words paired");
    if (words.size() == 3) {
      check::that(words[0].count == 5 && words[0].sign && words[0].dither == 0, "first word k = 5, late");
      check::near(words[0].offset_ps, 150.0, 1e-9, "first offset without dither");
      check::that(words[1].count == 0 && !words[1].sign && words[1].dither == 3, "second word k = 0, early");
      check::near(words[1].offset_ps, -32.0, 1e-9, "second offset less 3 dither codes of 4 ps");
      check::that(words[2].count == 0 && words[2].sign && words[2].dither == 7, "third word k = 0, late");
      check::near(words[2].offset_ps, -20.0, 1e-9, "third offset less 7 codes");
    }
    const std::vector<TdcTablePoint> table = table_from_words(words);
    check::that(table.size() == 3 && table[0].offset_ps == -32.0 && table[2].offset_ps == 150.0,
                "words sorted by offset");
    // a word that the trace does not reach is left out, a trace line far from the edge fails
    const std::vector<TdcWordPoint> short_words =
        pair_tdc_words({100e-9, 160e-9}, {1.0, 2.0}, trace, 10e-9, 4.0);
    check::that(short_words.size() == 1, "the edge whose word is past the trace is left out");
    std::vector<WordTraceLine> late = trace;
    for (WordTraceLine& line : late)
      line.time += 4e-9;
    check::fails([&] { pair_tdc_words(times, errors, late, 10e-9, 4.0); }, "trace line 9 ns after the edge");
    std::vector<WordTraceLine> even = trace;
    even[3].error_half_steps = 10;
    check::fails([&] { pair_tdc_words(times, errors, even, 10e-9, 4.0); }, "even error word");
    check::fails([&] { pair_tdc_words(times, {1.0}, trace, 10e-9, 4.0); }, "unequal columns");
  }

  return check::result();
}
