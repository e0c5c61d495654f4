#include "measure/coarse_fit.hpp"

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

struct Exponential {
  double settled = 0.0;
  double lag = 0.0;
  double sse = 0.0;
};

// f = settled + lag * exp(-t / tau), linear in settled and lag for a given tau
Exponential fit_at(const std::vector<Sample>& samples, double tau)
{
  double n = 0.0, sx = 0.0, sy = 0.0, sxx = 0.0, sxy = 0.0;
  for (const Sample& s : samples) {
    const double x = std::exp(-s.t / tau);
    n += 1.0;
    sx += x;
    sy += s.f;
    sxx += x * x;
    sxy += x * s.f;
  }
  Exponential fit;
  const double det = n * sxx - sx * sx;
  if (!(std::fabs(det) > 0.0)) {
    fit.sse = INFINITY;
    return fit;
  }
  fit.lag = (n * sxy - sx * sy) / det;
  fit.settled = (sy - fit.lag * sx) / n;
  for (const Sample& s : samples) {
    const double r = s.f - fit.settled - fit.lag * std::exp(-s.t / tau);
    fit.sse += r * r;
  }
  return fit;
}

}  // namespace

CoarseFit fit_coarse_settling(const std::vector<FrequencyPoint>& strobed, const std::vector<FrequencyPoint>& open,
                              double step_at, double strobe_s)
{
  if (!(strobe_s > 0.0))
    throw Error("the strobe must last a positive time");

  // fast constant: the time constant is scanned on a log grid from 50 ps to
  // ten strobes and refined by golden section around the best point
  const std::vector<Sample> fast = window(strobed, step_at, step_at + strobe_s);
  if (fast.size() < 8)
    throw Error("only " + std::to_string(fast.size()) + " spans of the strobed record lie inside the strobe, 8 are needed");
  const double low = 50e-12, high = 10.0 * strobe_s;
  const int grid = 400;
  int best = 0;
  double best_sse = INFINITY;
  for (int i = 0; i <= grid; ++i) {
    const double sse = fit_at(fast, low * std::pow(high / low, static_cast<double>(i) / grid)).sse;
    if (sse < best_sse) {
      best_sse = sse;
      best = i;
    }
  }
  if (best == 0 || best == grid)
    throw Error("the strobed record does not settle to first order inside the strobe");
  double a = std::log(low) + std::log(high / low) * (best - 1) / grid;
  double b = std::log(low) + std::log(high / low) * (best + 1) / grid;
  const double golden = (std::sqrt(5.0) - 1.0) / 2.0;
  for (int k = 0; k < 60; ++k) {
    const double c = b - golden * (b - a), d = a + golden * (b - a);
    if (fit_at(fast, std::exp(c)).sse < fit_at(fast, std::exp(d)).sse)
      b = d;
    else
      a = c;
  }
  CoarseFit fit;
  fit.tau_fast_s = std::exp((a + b) / 2.0);
  const Exponential strobe_fit = fit_at(fast, fit.tau_fast_s);
  fit.settled_hz = strobe_fit.settled;
  fit.step_hz = -strobe_fit.lag;
  fit.fast_points = static_cast<int>(fast.size());
  fit.fast_rms_hz = std::sqrt(strobe_fit.sse / fast.size());
  if (!(std::fabs(fit.step_hz) > 10.0 * fit.fast_rms_hz))
    throw Error("the strobed record shows no band step above its own scatter");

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
