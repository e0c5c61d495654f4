#include "measure/tdc.hpp"

#include <algorithm>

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

}  // namespace whelk::measure
