#include "measure/coarse_fit.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>

#include "measure/error.hpp"
#include "measure/waveform.hpp"

namespace whelk::measure {

std::vector<FrequencyPoint> read_frequency_dump(const std::string& path)
{
  std::ifstream in = open_input(path);
  std::vector<FrequencyPoint> points;
  std::string line;
  std::size_t number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (blank_line(line) || line.front() == '#')
      continue;
    const std::vector<std::string> fields = split_fields(line);
    FrequencyPoint point;
    if (fields.size() != 2 || !parse_number(fields[0], point.time) || !parse_number(fields[1], point.frequency) ||
        !(point.frequency > 0.0))
      throw Error(path + ":" + std::to_string(number) + ": not a 'time freq_hz' line");
    if (!points.empty() && !(point.time > points.back().time))
      throw Error(path + ":" + std::to_string(number) + ": times do not rise");
    point.start = point.time - 1.0 / point.frequency;
    points.push_back(point);
  }
  if (points.empty())
    throw Error(path + ": no frequency spans");
  return points;
}

namespace {

struct Sample {
  double t = 0.0;  // from the step
  double f = 0.0;
};

// Spans that start at or after the step and end by the limit, each dated at
// its middle, where a span's mean frequency of a smooth approach belongs.
std::vector<Sample> window(const std::vector<FrequencyPoint>& points, double step_at, double limit)
{
  std::vector<Sample> samples;
  for (const FrequencyPoint& point : points)
    if (point.start >= step_at && point.time <= limit)
      samples.push_back({0.5 * (point.start + point.time) - step_at, point.frequency});
  return samples;
}

}  // namespace

CoarseFit fit_coarse_settling(const std::vector<FrequencyPoint>& strobed, const std::vector<FrequencyPoint>& open,
                              double step_at, double strobe_s)
{
  if (!(strobe_s > 0.0))
    throw Error("the strobe must last a positive time");

  // start and settled values of the strobed record, as whelk_measure settle reads them
  double initial = 0.0;
  int before = 0;
  for (const FrequencyPoint& point : strobed)
    if (point.time <= step_at) {
      initial += point.frequency;
      ++before;
    }
  if (before < settle_before_min)
    throw Error("only " + std::to_string(before) + " spans of the strobed record end before the step, " +
                std::to_string(settle_before_min) + " are needed");
  initial /= before;
  const std::vector<Sample> after = window(strobed, step_at, INFINITY);
  if (after.size() < 4 * static_cast<std::size_t>(settle_final_min))
    throw Error("only " + std::to_string(after.size()) + " spans of the strobed record follow the step, " +
                std::to_string(4 * settle_final_min) + " are needed");
  const std::size_t tail = after.size() - after.size() / 4;
  double settled = 0.0;
  for (std::size_t i = tail; i < after.size(); ++i)
    settled += after[i].f;
  settled /= static_cast<double>(after.size() - tail);
  double scatter = 0.0;
  for (std::size_t i = tail; i < after.size(); ++i)
    scatter += (after[i].f - settled) * (after[i].f - settled);
  scatter = std::sqrt(scatter / static_cast<double>(after.size() - tail));
  if (after[tail].t < strobe_s)
    throw Error("the strobed record ends inside its strobe");

  CoarseFit fit;
  fit.settled_hz = settled;
  fit.step_hz = settled - initial;
  fit.fast_rms_hz = scatter;
  if (!(std::fabs(fit.step_hz) > 10.0 * scatter))
    throw Error("the strobed record shows no band step above its own scatter");

  // Fast constant: the first-order approach that leaves the same share of the
  // step at the strobe's end as the record does, from its last 20 ns there. The
  // share is not read below the scatter of the settled spans.
  double end_sum = 0.0, end_time = 0.0;
  for (const Sample& s : after)
    if (s.t >= strobe_s - 20e-9 && s.t <= strobe_s) {
      end_sum += s.f;
      end_time += s.t;
      ++fit.fast_points;
    }
  if (fit.fast_points < 4)
    throw Error("only " + std::to_string(fit.fast_points) +
                " spans of the strobed record lie in the last 20 ns of the strobe, 4 are needed");
  const double end_share = (settled - end_sum / fit.fast_points) / fit.step_hz;
  fit.end_share = end_share;
  const double floor = std::max(scatter / std::fabs(fit.step_hz), 1e-3);
  fit.tau_fast_s = end_time / fit.fast_points / std::log(1.0 / std::max(end_share, floor));

  // slow constant: the lag keeps its sign and decays without the strobe
  const std::vector<Sample> slow = window(open, step_at, INFINITY);
  if (slow.size() < 8)
    throw Error("only " + std::to_string(slow.size()) + " spans of the open record follow the step, 8 are needed");
  double n = 0.0, st = 0.0, sl = 0.0, stt = 0.0, stl = 0.0;
  for (const Sample& s : slow) {
    const double lag = fit.settled_hz - s.f;
    if (!(lag * fit.step_hz > 0.0))
      throw Error("the open record reaches the settled frequency, so it holds no slow decay");
    const double l = std::log(std::fabs(lag));
    n += 1.0;
    st += s.t;
    sl += l;
    stt += s.t * s.t;
    stl += s.t * l;
  }
  const double slope = (n * stl - st * sl) / (n * stt - st * st);
  if (!(slope < 0.0))
    throw Error("the open record does not approach the settled frequency");
  fit.tau_slow_s = -1.0 / slope;
  fit.slow_points = static_cast<int>(slow.size());
  return fit;
}

StartTable start_table(const std::vector<FrequencyPoint>& points, double start_at, double step_s)
{
  if (!(step_s > 0.0))
    throw Error("the start table's time step must be positive");
  const std::vector<Sample> started = window(points, start_at, INFINITY);
  if (started.size() < 32)
    throw Error("only " + std::to_string(started.size()) + " spans follow the start, 32 are needed");

  StartTable table;
  const std::size_t tail = started.size() - started.size() / 4;
  for (std::size_t i = tail; i < started.size(); ++i)
    table.final_hz += started[i].f;
  table.final_hz /= static_cast<double>(started.size() - tail);

  std::size_t next = 0;
  for (int k = 0;; ++k) {
    const double t = k * step_s;
    if (t > started.back().t)
      break;
    while (next < started.size() && started[next].t < t)
      ++next;
    double f = started.front().f;
    if (next > 0) {
      const Sample& a = started[next - 1];
      const Sample& b = started[next];
      f = a.f + (b.f - a.f) * (t - a.t) / (b.t - a.t);
    }
    table.ratios.push_back(f / table.final_hz);
  }
  return table;
}

}  // namespace whelk::measure
