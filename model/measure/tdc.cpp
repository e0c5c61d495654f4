#include "measure/tdc.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>

#include "measure/edges.hpp"
#include "measure/error.hpp"

namespace whelk::measure {

int TdcWord::count() const
{
  return static_cast<int>(std::count(q.begin(), q.end(), true));
}

int TdcWord::error_half_steps() const
{
  return (sign ? 1 : -1) * (2 * count() + 1);
}

bool TdcWord::has_bubble() const
{
  bool seen_zero = false;
  for (bool bit : q) {
    if (!bit)
      seen_zero = true;
    else if (seen_zero)
      return true;
  }
  return false;
}

std::string TdcColumns::q(int index) const
{
  std::string name = q_pattern;
  const std::size_t at = name.find("%d");
  if (at == std::string::npos)
    throw Error("word column pattern '" + q_pattern + "' has no %d");
  return name.replace(at, 2, std::to_string(index));
}

std::vector<TdcWord> sample_tdc_words(const Waveform& wave, const TdcColumns& columns, double vdd,
                                      double from)
{
  const double threshold = vdd / 2.0;
  const std::vector<double>& time = wave.time();
  const std::vector<double>& sign = wave.column(columns.sign);
  const std::vector<double>& lock = wave.column(columns.lock);
  std::vector<const std::vector<double>*> bits;
  for (int i = 0; i < tdc_stages; ++i)
    bits.push_back(&wave.column(columns.q(i)));

  std::vector<TdcWord> words;
  for (double t : crossings(time, wave.column(columns.ref), threshold, Edge::falling, from)) {
    TdcWord word;
    word.time = t;
    word.sign = logic_at(time, sign, t, threshold);
    for (int i = 0; i < tdc_stages; ++i)
      word.q[i] = logic_at(time, *bits[i], t, threshold);
    word.lock = logic_at(time, lock, t, threshold);
    words.push_back(word);
  }
  return words;
}

TdcResult summarize_tdc(const std::vector<TdcWord>& words)
{
  if (words.size() < static_cast<std::size_t>(lock_window))
    throw Error("only " + std::to_string(words.size()) + " TDC words sampled, need at least " +
                std::to_string(lock_window));

  TdcResult result;
  result.cycles = static_cast<int>(words.size());
  for (const TdcWord& word : words)
    result.bubbles += word.has_bubble() ? 1 : 0;

  // Last lock window
  int error_sum = 0;
  for (auto word = words.end() - lock_window; word != words.end(); ++word) {
    result.k_max_last64 = std::max(result.k_max_last64, word->count());
    error_sum += word->error_half_steps();
  }
  result.e_mean_last64 = static_cast<double>(error_sum) / lock_window;
  result.locked = words.back().lock && result.k_max_last64 <= lock_k_max;
  return result;
}

std::vector<TdcTablePoint> parse_tdc_table(std::istream& in, const std::string& source)
{
  std::size_t line_number = 0;
  const std::string header = first_line(in, source, line_number);
  if (header.find_first_not_of(" \t") == std::string::npos || header[header.find_first_not_of(" \t")] != '#')
    throw Error(source + ": line " + std::to_string(line_number) + ": the table must start with a '#' comment line");

  std::vector<TdcTablePoint> table;
  std::string line;
  while (std::getline(in, line)) {
    ++line_number;
    if (blank_line(line))
      continue;
    const std::string where = source + ": line " + std::to_string(line_number) + ": ";
    const std::vector<std::string> fields = split_fields(line);
    if (fields.size() != 3)
      throw Error(where + "expected 'offset_ps count sign', found " + std::to_string(fields.size()) + " fields");
    double offset = 0.0, count = 0.0, sign = 0.0;
    if (!parse_number(fields[0], offset) || !parse_number(fields[1], count) || !parse_number(fields[2], sign))
      throw Error(where + "not a number");
    if (count != std::floor(count) || count < 0.0 || count > tdc_stages)
      throw Error(where + "count " + fields[1] + " is not a whole number from 0 to " + std::to_string(tdc_stages));
    if (sign != 0.0 && sign != 1.0)
      throw Error(where + "sign " + fields[2] + " is not 0 or 1");
    if (!table.empty() && !(offset > table.back().offset_ps))
      throw Error(where + "offset " + fields[0] + " ps does not increase");
    table.push_back({offset, static_cast<int>(count), sign == 1.0});
  }
  if (table.size() < 3)
    throw Error(source + ": a TDC table needs at least three points");
  return table;
}

std::vector<TdcTablePoint> read_tdc_table(const std::string& path)
{
  std::ifstream in = open_input(path);
  return parse_tdc_table(in, path);
}

void check_tdc_table_coverage(const std::vector<TdcTablePoint>& table, double span_ps, double edge_gap_ps,
                              double sign_gap_ps)
{
  if (table.empty())
    throw Error("empty TDC table");
  if (table.front().offset_ps > -span_ps || table.back().offset_ps < span_ps)
    throw Error("the TDC table runs from " + std::to_string(table.front().offset_ps) + " to " +
                std::to_string(table.back().offset_ps) + " ps, short of +-" + std::to_string(span_ps) + " ps");
  for (std::size_t i = 1; i < table.size(); ++i) {
    const TdcTablePoint& a = table[i - 1];
    const TdcTablePoint& b = table[i];
    // a hair of slack, so that points written 2 ps apart pass a 2 ps gap
    const double gap = a.count != b.count ? edge_gap_ps : sign_gap_ps;
    if ((a.count != b.count || a.sign != b.sign) && b.offset_ps - a.offset_ps > gap + 1e-6)
      throw Error("the TDC table's word changes between " + std::to_string(a.offset_ps) + " and " +
                  std::to_string(b.offset_ps) + " ps, a gap over " + std::to_string(gap) + " ps");
  }
}

TdcTableEdges tdc_table_edges(const std::vector<TdcTablePoint>& table)
{
  // widest run of k = 0
  std::size_t best_first = 0, best_last = 0, best_size = 0;
  for (std::size_t i = 0; i < table.size();) {
    if (table[i].count != 0) {
      ++i;
      continue;
    }
    std::size_t j = i;
    while (j + 1 < table.size() && table[j + 1].count == 0)
      ++j;
    if (j - i + 1 > best_size) {
      best_first = i;
      best_last = j;
      best_size = j - i + 1;
    }
    i = j + 1;
  }
  if (best_size == 0)
    throw Error("the TDC table has no point with k = 0");
  if (best_first == 0 || best_last + 1 == table.size())
    throw Error("the TDC table's k = 0 window reaches its end, so a code edge is missing");

  TdcTableEdges edges;
  edges.edge_minus_ps = 0.5 * (table[best_first - 1].offset_ps + table[best_first].offset_ps);
  edges.edge_plus_ps = 0.5 * (table[best_last].offset_ps + table[best_last + 1].offset_ps);
  const double centre = 0.5 * (edges.edge_minus_ps + edges.edge_plus_ps);
  bool found = false;
  for (std::size_t i = 1; i < table.size(); ++i) {
    if (table[i].sign == table[i - 1].sign)
      continue;
    ++edges.sign_changes;
    const double flip = 0.5 * (table[i - 1].offset_ps + table[i].offset_ps);
    if (!found || std::fabs(flip - centre) < std::fabs(edges.sign_flip_ps - centre))
      edges.sign_flip_ps = flip;
    found = true;
  }
  if (!found)
    throw Error("the TDC table's sign never changes");
  return edges;
}

std::vector<TdcWordPoint> pair_tdc_words(const std::vector<double>& edge_times, const std::vector<double>& errors_ps,
                                         const std::vector<WordTraceLine>& trace, double period,
                                         double dither_step_ps)
{
  if (edge_times.size() != errors_ps.size())
    throw Error("phase record with unequal time and error columns");
  if (edge_times.empty())
    throw Error("phase record holds no compared edge");
  if (!(period > 0.0) || !(dither_step_ps >= 0.0))
    throw Error("the period must be positive and the dither step not negative");
  for (std::size_t i = 1; i < trace.size(); ++i)
    if (!(trace[i].time > trace[i - 1].time))
      throw Error("trace time does not increase at " + time_text(trace[i].time));

  std::vector<TdcWordPoint> words;
  std::size_t line = 0;
  for (std::size_t n = 0; n < edge_times.size(); ++n) {
    const double edge = edge_times[n];
    while (line < trace.size() && trace[line].time <= edge)
      ++line;
    // A record that ends before the word of its last edge is shown stops here.
    if (line + 1 >= trace.size())
      break;
    const WordTraceLine& at_edge = trace[line];
    const WordTraceLine& shown = trace[line + 1];
    if (at_edge.time - edge > 0.75 * period || std::fabs(shown.time - at_edge.time - period) > 0.05 * period)
      throw Error("no trace lines half a period and one and a half periods after the edge at " + time_text(edge));
    const int half_steps = shown.error_half_steps;
    if (half_steps % 2 == 0 || std::abs(half_steps) > 2 * tdc_stages + 1)
      throw Error("trace error " + std::to_string(half_steps) + " at " + time_text(shown.time) +
                  " is not an odd number of half steps within the TDC's range");
    if (at_edge.dither < 0 || at_edge.dither > 7)
      throw Error("trace dither " + std::to_string(at_edge.dither) + " at " + time_text(at_edge.time) + " is not 0 to 7");
    TdcWordPoint word;
    word.time = edge;
    word.error_ps = errors_ps[n];
    word.dither = at_edge.dither;
    word.offset_ps = errors_ps[n] - at_edge.dither * dither_step_ps;
    word.sign = half_steps > 0;
    word.count = (std::abs(half_steps) - 1) / 2;
    words.push_back(word);
  }
  if (words.empty())
    throw Error("no compared edge has its word in the trace");
  return words;
}

std::vector<TdcTablePoint> table_from_words(const std::vector<TdcWordPoint>& words)
{
  std::vector<TdcTablePoint> table;
  for (const TdcWordPoint& word : words)
    table.push_back({word.offset_ps, word.count, word.sign});
  std::sort(table.begin(), table.end(),
            [](const TdcTablePoint& a, const TdcTablePoint& b) { return a.offset_ps < b.offset_ps; });
  std::vector<TdcTablePoint> unique;
  for (const TdcTablePoint& point : table)
    if (unique.empty() || point.offset_ps > unique.back().offset_ps)
      unique.push_back(point);
  return unique;
}

}  // namespace whelk::measure
