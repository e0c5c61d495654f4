#include "measure/noise.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "measure/error.hpp"
#include "measure/waveform.hpp"

namespace whelk::measure {

namespace {

const double pi = std::acos(-1.0);

double lagrange(const double* t, const double* v, int count, double x)
{
  double sum = 0.0;
  for (int i = 0; i < count; ++i) {
    double weight = 1.0;
    for (int j = 0; j < count; ++j)
      if (j != i)
        weight *= (x - t[j]) / (t[i] - t[j]);
    sum += weight * v[i];
  }
  return sum;
}

double wrap_phase(double phase)
{
  phase -= std::floor(phase);
  return phase >= 1.0 ? 0.0 : phase;
}

// Periodic linear interpolation over points sorted by phase
template <class Value>
double periodic_at(const std::vector<double>& phases, Value value, double phase)
{
  const std::size_t n = phases.size();
  phase = wrap_phase(phase);
  std::size_t upper = static_cast<std::size_t>(
      std::upper_bound(phases.begin(), phases.end(), phase) - phases.begin());
  double left_phase, right_phase;
  std::size_t left, right;
  if (upper == 0) {
    left = n - 1;
    right = 0;
    left_phase = phases[left] - 1.0;
    right_phase = phases[right];
  } else if (upper == n) {
    left = n - 1;
    right = 0;
    left_phase = phases[left];
    right_phase = phases[right] + 1.0;
  } else {
    left = upper - 1;
    right = upper;
    left_phase = phases[left];
    right_phase = phases[right];
  }
  const double span = right_phase - left_phase;
  const double fraction = span > 0.0 ? (phase - left_phase) / span : 0.0;
  return value(left) + fraction * (value(right) - value(left));
}

// Slope of the same interpolation, per cycle
template <class Value>
double periodic_slope(const std::vector<double>& phases, Value value, double phase)
{
  const std::size_t n = phases.size();
  phase = wrap_phase(phase);
  const std::size_t upper = static_cast<std::size_t>(
      std::upper_bound(phases.begin(), phases.end(), phase) - phases.begin());
  const std::size_t left = upper == 0 ? n - 1 : upper - 1;
  const std::size_t right = upper == n ? 0 : upper;
  double span = phases[right] - phases[left];
  if (span <= 0.0)
    span += 1.0;
  return (value(right) - value(left)) / span;
}

bool finite(double value) { return std::isfinite(value); }

}  // namespace

std::vector<double> cubic_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                    double level, Edge edge, double from)
{
  if (time.size() != value.size())
    throw Error("time and value columns differ in length");
  std::vector<double> result;
  const std::size_t n = time.size();
  for (std::size_t i = 1; i < n; ++i) {
    const double before = value[i - 1];
    const double after = value[i];
    if (!crosses(before, after, level, edge))
      continue;

    // four samples around the crossing, fewer at the ends of the record
    const std::size_t first = i >= 2 ? i - 2 : i - 1;
    const std::size_t last = std::min(n - 1, i + 1);
    const int count = static_cast<int>(last - first + 1);
    const double* t = &time[first];
    const double* v = &value[first];

    double low = time[i - 1];
    double high = time[i];
    if (!(high > low))
      throw Error("time does not increase at " + time_text(low));
    for (int step = 0; step < 60; ++step) {
      const double middle = 0.5 * (low + high);
      const double above = lagrange(t, v, count, middle) - level;
      const bool past = edge == Edge::rising ? above >= 0.0 : above <= 0.0;
      (past ? high : low) = middle;
    }
    const double crossing = 0.5 * (low + high);
    if (crossing >= from)
      result.push_back(crossing);
  }
  return result;
}

std::vector<IsfPoint> kick_response(const std::vector<std::vector<double>>& reference_edges,
                                    const std::vector<std::vector<double>>& kicked_edges,
                                    const std::vector<double>& node_rising_kicked,
                                    const std::vector<Kick>& kicks, double period, double q_max,
                                    double settle)
{
  if (!(period > 0.0) || !(q_max > 0.0) || !(settle >= 0.0))
    throw Error("period, q_max and settle must be positive");
  if (kicks.size() < 2)
    throw Error("at least two kicks are needed");
  if (reference_edges.empty() || reference_edges.size() != kicked_edges.size())
    throw Error("reference and kicked runs need the same edge sets");
  for (std::size_t k = 0; k < kicks.size(); ++k) {
    if (!(kicks[k].charge != 0.0) || !finite(kicks[k].charge) || !finite(kicks[k].time))
      throw Error("kick " + std::to_string(k) + " has no charge");
    if (k > 0 && !(kicks[k].time > kicks[k - 1].time + settle))
      throw Error("kicks must be in time order and further apart than the settling time");
  }

  // kicked minus reference edge time, paired by index
  struct Offset {
    double time;
    double shift;
  };
  std::vector<Offset> offsets;
  for (std::size_t s = 0; s < reference_edges.size(); ++s) {
    const std::vector<double>& reference = reference_edges[s];
    const std::vector<double>& kicked = kicked_edges[s];
    const std::size_t count = std::min(reference.size(), kicked.size());
    if (reference.size() > count + 1 || kicked.size() > count + 1)
      throw Error("edge set " + std::to_string(s) + " lost edges between the runs");
    for (std::size_t i = 0; i < count; ++i) {
      const double shift = kicked[i] - reference[i];
      if (std::fabs(shift) > 0.25 * period)
        throw Error("edge set " + std::to_string(s) + " moved by more than a quarter period at " +
                    time_text(reference[i]) + ", so the kicks are too large");
      offsets.push_back({reference[i], shift});
    }
  }

  const double guard = 0.1 * period;
  auto mean_shift = [&](double from, double to) {
    double sum = 0.0;
    int count = 0;
    for (const Offset& offset : offsets)
      if (offset.time >= from && offset.time < to) {
        sum += offset.shift;
        ++count;
      }
    if (count == 0)
      throw Error("no edges between " + time_text(from) + " and " + time_text(to));
    return sum / count;
  };

  std::vector<IsfPoint> result;
  double before = mean_shift(kicks.front().time - 1.5 * period, kicks.front().time - guard);
  for (std::size_t k = 0; k < kicks.size(); ++k) {
    const double from = kicks[k].time + settle;
    const double to = k + 1 < kicks.size() ? kicks[k + 1].time - guard : from + 2.0 * period;
    const double after = mean_shift(from, to);
    const double shift = after - before;
    before = after;

    const auto edge = std::upper_bound(node_rising_kicked.begin(), node_rising_kicked.end(), kicks[k].time);
    if (edge == node_rising_kicked.begin())
      throw Error("no rising node edge before the kick at " + time_text(kicks[k].time));
    const double phase = (kicks[k].time - *(edge - 1)) / period;
    if (phase > 1.2)
      throw Error("the node stopped before the kick at " + time_text(kicks[k].time));

    IsfPoint point;
    point.phase = wrap_phase(phase);
    point.gamma = -2.0 * pi * shift / period * q_max / kicks[k].charge;
    point.charge = kicks[k].charge;
    result.push_back(point);
  }
  return result;
}

IsfSummary summarize_isf(std::vector<IsfPoint> points)
{
  if (points.size() < 8)
    throw Error("at least 8 points are needed across the cycle, got " + std::to_string(points.size()));
  for (const IsfPoint& point : points)
    if (!finite(point.gamma) || !(point.phase >= 0.0 && point.phase < 1.0))
      throw Error("ISF point outside the cycle or not a number");
  std::sort(points.begin(), points.end(),
            [](const IsfPoint& a, const IsfPoint& b) { return a.phase < b.phase; });

  const std::size_t n = points.size();
  double sum = 0.0;
  double square = 0.0;
  double peak = 0.0;
  for (std::size_t i = 0; i < n; ++i) {
    const IsfPoint& a = points[i];
    const IsfPoint& b = points[(i + 1) % n];
    const double width = i + 1 < n ? b.phase - a.phase : b.phase + 1.0 - a.phase;
    if (width > 0.125 + 1e-12)
      throw Error("the kicks leave a gap of " + std::to_string(width) + " cycles");
    sum += 0.5 * (a.gamma + b.gamma) * width;
    square += (a.gamma * a.gamma + a.gamma * b.gamma + b.gamma * b.gamma) / 3.0 * width;
    peak = std::max(peak, std::fabs(a.gamma));
  }

  IsfSummary summary;
  summary.points = static_cast<int>(n);
  summary.gamma_dc = sum;
  summary.gamma_rms = std::sqrt(square);
  summary.gamma_peak = peak;
  return summary;
}

double isf_at(const std::vector<IsfPoint>& sorted_points, double phase)
{
  if (sorted_points.empty())
    throw Error("no ISF points");
  std::vector<double> phases;
  for (const IsfPoint& point : sorted_points)
    phases.push_back(point.phase);
  return periodic_at(phases, [&](std::size_t i) { return sorted_points[i].gamma; }, phase);
}

double current_gain(const std::vector<double>& reference_rising, const std::vector<double>& current_rising,
                    double from, double to, double current)
{
  if (!(current != 0.0) || !finite(current) || !(to > from))
    throw Error("a current gain needs a current and a window");
  auto frequency = [&](const std::vector<double>& edges, const char* run) {
    double first = 0.0, last = 0.0;
    int count = 0;
    for (double t : edges)
      if (t >= from && t <= to) {
        if (count == 0)
          first = t;
        last = t;
        ++count;
      }
    if (count < 4)
      throw Error(std::string("fewer than four edges in the ") + run + " run's window");
    return (count - 1) / (last - first);
  };
  return (frequency(current_rising, "current") - frequency(reference_rising, "reference")) / current;
}

double gamma_dc_from_current(const std::vector<double>& reference_rising,
                             const std::vector<double>& current_rising, double from, double to,
                             double current, double q_max)
{
  if (!(q_max > 0.0))
    throw Error("a dc check needs q_max");
  return 2.0 * pi * q_max * current_gain(reference_rising, current_rising, from, to, current);
}

NoiseFit fit_noise(const std::vector<double>& frequency, const std::vector<double>& density,
                   double fit_limit, double carrier)
{
  if (frequency.size() != density.size() || frequency.size() < 3)
    throw Error("a noise spectrum needs at least three points");
  for (std::size_t i = 0; i < frequency.size(); ++i) {
    if (!(frequency[i] > 0.0) || !finite(frequency[i]) || (i > 0 && !(frequency[i] > frequency[i - 1])))
      throw Error("noise frequencies must be positive and rising");
    if (!(density[i] > 0.0) || !finite(density[i]))
      throw Error("noise density at " + std::to_string(frequency[i]) + " Hz is not positive");
  }
  if (!(carrier >= frequency.front() && carrier <= frequency.back()))
    throw Error("the carrier lies outside the noise sweep");

  // S = W + K/f, least squares on the relative error
  double a11 = 0.0, a12 = 0.0, a22 = 0.0, b1 = 0.0, b2 = 0.0;
  int used = 0;
  for (std::size_t i = 0; i < frequency.size(); ++i) {
    if (frequency[i] > fit_limit)
      continue;
    const double x1 = 1.0 / density[i];
    const double x2 = 1.0 / (frequency[i] * density[i]);
    a11 += x1 * x1;
    a12 += x1 * x2;
    a22 += x2 * x2;
    b1 += x1;
    b2 += x2;
    ++used;
  }
  if (used < 3)
    throw Error("fewer than three noise points below the fit limit");

  NoiseFit fit;
  const double determinant = a11 * a22 - a12 * a12;
  if (determinant > 0.0) {
    fit.white_low = (b1 * a22 - b2 * a12) / determinant;
    fit.flicker = (a11 * b2 - a12 * b1) / determinant;
  }
  if (!(determinant > 0.0) || fit.white_low < 0.0 || fit.flicker < 0.0) {
    // one term alone fits better; keep the one with the smaller residual
    const double white = b1 / a11;
    const double flicker = b2 / a22;
    const double white_residual = used - b1 * b1 / a11;
    const double flicker_residual = used - b2 * b2 / a22;
    fit.white_low = white_residual <= flicker_residual ? white : 0.0;
    fit.flicker = white_residual <= flicker_residual ? 0.0 : flicker;
  }

  const auto upper = std::lower_bound(frequency.begin(), frequency.end(), carrier);
  const std::size_t i = static_cast<std::size_t>(upper - frequency.begin());
  if (frequency[i] == carrier) {
    fit.white_high = density[i];
  } else {
    const double fraction = std::log(carrier / frequency[i - 1]) / std::log(frequency[i] / frequency[i - 1]);
    fit.white_high = std::exp(std::log(density[i - 1]) + fraction * std::log(density[i] / density[i - 1]));
  }
  return fit;
}

DeviceNoise read_device_noise(const std::string& path)
{
  std::ifstream in = open_input(path);

  std::string line;
  std::string plot_name;
  bool complex_values = false;
  long variables = -1, points = -1;
  std::vector<std::string> names;
  while (std::getline(in, line)) {
    if (line.rfind("Plotname:", 0) == 0)
      plot_name = line;
    else if (line.rfind("Flags:", 0) == 0)
      complex_values = line.find("complex") != std::string::npos;
    else if (line.rfind("No. Variables:", 0) == 0)
      variables = std::atol(line.c_str() + 14);
    else if (line.rfind("No. Points:", 0) == 0)
      points = std::atol(line.c_str() + 11);
    else if (line.rfind("Variables:", 0) == 0) {
      if (variables <= 0)
        throw Error(path + ": variable count missing");
      for (long k = 0; k < variables; ++k) {
        if (!std::getline(in, line))
          throw Error(path + ": variable list ends early");
        const std::vector<std::string> fields = split_fields(line);
        if (fields.size() < 2 || fields[0] != std::to_string(k))
          throw Error(path + ": unreadable variable line '" + line + "'");
        names.push_back(fields[1]);
      }
    } else if (line.rfind("Values:", 0) == 0) {
      break;
    } else if (line.rfind("Binary:", 0) == 0) {
      throw Error(path + ": binary raw file, expected ascii");
    }
  }
  if (plot_name.find("Noise Spectral Density") == std::string::npos)
    throw Error(path + ": not a noise spectral density plot");
  if (complex_values)
    throw Error(path + ": complex values in a noise plot");
  if (names.empty() || points < 3 || names.front() != "frequency")
    throw Error(path + ": no frequency scale or too few points");

  std::vector<std::vector<double>> columns(names.size());
  std::string token;
  for (long p = 0; p < points; ++p) {
    if (!(in >> token) || token != std::to_string(p))
      throw Error(path + ": point " + std::to_string(p) + " missing");
    for (std::size_t k = 0; k < names.size(); ++k) {
      double value = 0.0;
      if (!(in >> token) || !parse_number(token, value) || !finite(value))
        throw Error(path + ": value " + std::to_string(k) + " of point " + std::to_string(p) + " garbled");
      columns[k].push_back(value);
    }
  }

  // device totals are the summary names that no other name extends as its sources
  const std::set<std::string> all(names.begin(), names.end());
  DeviceNoise noise;
  noise.frequency = columns.front();
  const std::vector<double>* total = nullptr;
  for (std::size_t k = 0; k < names.size(); ++k) {
    const std::string& name = names[k];
    if (name == "onoise_spectrum") {
      total = &columns[k];
      continue;
    }
    if (name.rfind("onoise_", 0) != 0)
      continue;
    bool source = false;
    for (std::size_t at = name.find('_', 7); at != std::string::npos && !source; at = name.find('_', at + 1))
      source = all.count(name.substr(0, at)) != 0;
    if (source)
      continue;

    const std::size_t dot = name.find('.');
    noise.names.push_back(dot == std::string::npos ? name.substr(7) : name.substr(dot + 1));
    std::vector<double> density;
    for (double value : columns[k])
      density.push_back(value * value);
    noise.density.push_back(density);
  }
  if (total == nullptr)
    throw Error(path + ": no onoise_spectrum, so the devices can't be checked");
  if (noise.names.empty())
    throw Error(path + ": no device totals");
  for (long p = 0; p < points; ++p) {
    const double expected = (*total)[p] * (*total)[p];
    double found = 0.0;
    for (const std::vector<double>& density : noise.density)
      found += density[p];
    if (!(std::fabs(found - expected) <= 1e-3 * expected))
      throw Error(path + ": device noise does not add up to onoise_spectrum at point " + std::to_string(p));
  }
  return noise;
}

SignedNoise signed_noise(double phase, const NoiseFit& fit, double transfer)
{
  if (!finite(transfer))
    throw Error("transfer at phase " + std::to_string(phase) + " is not a number");
  const double sign = transfer > 0.0 ? 1.0 : transfer < 0.0 ? -1.0 : 0.0;
  SignedNoise point;
  point.phase = phase;
  point.white_low = sign * std::sqrt(fit.white_low);
  point.flicker = sign * std::sqrt(fit.flicker);
  point.white_high = sign * std::sqrt(fit.white_high);
  return point;
}

std::vector<double> isf_grid(const std::vector<IsfPoint>& isf, int size)
{
  if (size < 8)
    throw Error("an ISF grid needs at least 8 points");
  std::vector<IsfPoint> sorted = isf;
  std::sort(sorted.begin(), sorted.end(), [](const IsfPoint& a, const IsfPoint& b) { return a.phase < b.phase; });
  summarize_isf(sorted);
  std::vector<double> phases, gammas;
  for (const IsfPoint& point : sorted) {
    phases.push_back(point.phase);
    gammas.push_back(point.gamma);
  }
  std::vector<double> grid;
  for (int i = 0; i < size; ++i)
    grid.push_back(periodic_at(phases, [&](std::size_t k) { return gammas[k]; }, (i + 0.5) / size));
  return grid;
}

namespace {

// Values given at sorted phases, linear and periodic on the grid's centres
template <class Value>
std::vector<double> on_grid(const std::vector<double>& phases, Value value, std::size_t size)
{
  std::vector<double> result;
  for (std::size_t i = 0; i < size; ++i)
    result.push_back(periodic_at(phases, value, (i + 0.5) / size));
  return result;
}

void check_grid(const std::vector<double>& gamma, int nodes)
{
  if (nodes < 1)
    throw Error("a ring needs at least one node");
  if (gamma.empty() || gamma.size() % static_cast<std::size_t>(nodes) != 0)
    throw Error("the ISF grid is not a multiple of the node count");
}

template <class Point>
std::vector<double> sorted_phases(std::vector<Point>& points)
{
  if (points.size() < 2)
    throw Error("at least two bias points are needed across the cycle");
  for (const Point& point : points)
    if (!(point.phase >= 0.0 && point.phase < 1.0))
      throw Error("bias point phase outside the cycle");
  std::sort(points.begin(), points.end(), [](const Point& a, const Point& b) { return a.phase < b.phase; });
  std::vector<double> phases;
  for (const Point& point : points) {
    if (!phases.empty() && !(point.phase > phases.back()))
      throw Error("two bias points share a phase");
    phases.push_back(point.phase);
  }
  return phases;
}

}  // namespace

namespace {

// transfers and amplitudes with the slope of the charge, on the grid, for each held node
struct HeldGrid {
  std::vector<std::vector<double>> low, high, flicker, current;
};

HeldGrid held_grid(const std::vector<std::vector<double>>& gammas, std::vector<HeldPoint>& points, double carrier,
                   int nodes, bool noise)
{
  if (gammas.empty())
    throw Error("no held node");
  check_grid(gammas.front(), nodes);
  const std::size_t held = gammas.size();
  for (const std::vector<double>& gamma : gammas)
    if (gamma.size() != gammas.front().size())
      throw Error("the held nodes' ISF grids differ in size");
  if (!(carrier > 0.0) || !finite(carrier))
    throw Error("the carrier must be positive");
  for (const HeldPoint& point : points) {
    if (point.transfer.size() != held || point.charge.size() != held || (noise && point.amplitude.size() != held))
      throw Error("bias point at phase " + std::to_string(point.phase) + " does not cover every held node");
    for (std::size_t k = 0; k < held; ++k)
      if (!finite(point.transfer[k]) || !finite(point.charge[k]))
        throw Error("transfer or charge at phase " + std::to_string(point.phase) + " is not a number");
  }
  const std::vector<double> phases = sorted_phases(points);
  const std::size_t size = gammas.front().size();

  // own amplitude where the transfer is largest
  SignedNoise own;
  double largest = 0.0;
  for (const HeldPoint& point : points)
    for (std::size_t k = 0; k < held; ++k)
      if (std::fabs(point.transfer[k]) > largest) {
        largest = std::fabs(point.transfer[k]);
        if (noise) {
          own.white_low = std::fabs(point.amplitude[k].white_low) / largest;
          own.white_high = std::fabs(point.amplitude[k].white_high) / largest;
          own.flicker = std::fabs(point.amplitude[k].flicker) / largest;
        }
      }

  HeldGrid grid;
  for (std::size_t k = 0; k < held; ++k) {
    std::vector<double> slope;
    for (std::size_t i = 0; i < size; ++i)
      slope.push_back(carrier * periodic_slope(phases, [&](std::size_t p) { return points[p].charge[k]; },
                                               (i + 0.5) / size));
    const std::vector<double> transfer =
        on_grid(phases, [&](std::size_t p) { return points[p].transfer[k]; }, size);
    std::vector<double> current(size);
    for (std::size_t i = 0; i < size; ++i)
      current[i] = transfer[i] + slope[i];
    grid.current.push_back(current);
    if (!noise)
      continue;
    std::vector<double> low = on_grid(phases, [&](std::size_t p) { return points[p].amplitude[k].white_low; }, size);
    std::vector<double> high = on_grid(phases, [&](std::size_t p) { return points[p].amplitude[k].white_high; }, size);
    std::vector<double> flicker = on_grid(phases, [&](std::size_t p) { return points[p].amplitude[k].flicker; }, size);
    for (std::size_t i = 0; i < size; ++i) {
      low[i] += slope[i] * own.white_low;
      high[i] += slope[i] * own.white_high;
      flicker[i] += slope[i] * own.flicker;
    }
    grid.low.push_back(low);
    grid.high.push_back(high);
    grid.flicker.push_back(flicker);
  }
  return grid;
}

}  // namespace

NoiseTerms held_noise_terms(const std::vector<std::vector<double>>& gammas, std::size_t local,
                            std::vector<HeldPoint> points, double carrier, bool shared, int nodes)
{
  if (local < 1 || local > gammas.size())
    throw Error("the held nodes need the ring node first");
  const HeldGrid grid = held_grid(gammas, points, carrier, nodes, true);
  const std::size_t size = gammas.front().size();
  const std::size_t step = size / static_cast<std::size_t>(nodes);
  const int reach = shared ? nodes : 1;
  double mean_low = 0.0, mean_high = 0.0, mean_square = 0.0, mean_flicker = 0.0;
  for (std::size_t i = 0; i < size; ++i) {
    double g_low = 0.0, g_high = 0.0, g_flicker = 0.0;
    for (int j = 0; j < reach; ++j) {
      const std::size_t at = (i + static_cast<std::size_t>(j) * step) % size;
      for (std::size_t k = 0; k < local; ++k) {
        g_low += gammas[k][at] * grid.low[k][at];
        g_high += gammas[k][at] * grid.high[k][at];
        g_flicker += gammas[k][at] * grid.flicker[k][at];
      }
    }
    for (std::size_t k = local; shared && k < gammas.size(); ++k) {
      g_low += gammas[k][i] * grid.low[k][i];
      g_high += gammas[k][i] * grid.high[k][i];
      g_flicker += gammas[k][i] * grid.flicker[k][i];
    }
    mean_low += g_low;
    mean_high += g_high;
    mean_square += g_high * g_high;
    mean_flicker += g_flicker;
  }
  mean_low /= size;
  mean_high /= size;
  mean_square /= size;
  mean_flicker /= size;

  NoiseTerms terms;
  const double count = shared ? 1.0 : nodes;
  terms.white = count * (mean_low * mean_low + mean_square - mean_high * mean_high);
  terms.flicker = count * mean_flicker * mean_flicker;
  return terms;
}

double held_current_gain(const std::vector<std::vector<double>>& gammas, std::size_t local,
                         std::vector<HeldPoint> points, double carrier, int nodes, double q_max)
{
  if (!(q_max > 0.0))
    throw Error("q_max must be positive");
  if (local < 1 || local > gammas.size())
    throw Error("the held nodes need the ring node first");
  const HeldGrid grid = held_grid(gammas, points, carrier, nodes, false);
  const std::size_t size = gammas.front().size();
  double mean = 0.0;
  for (std::size_t k = 0; k < gammas.size(); ++k)
    for (std::size_t i = 0; i < size; ++i)
      mean += (k < local ? nodes : 1) * gammas[k][i] * grid.current[k][i];
  mean /= size;
  return mean / (2.0 * pi * q_max);
}

double PhaseNoise::l_dbc(const NoiseTerms& part, double offset) const
{
  if (!(offset > 0.0) || !(q_max > 0.0))
    throw Error("offset and q_max must be positive");
  const double w = 2.0 * pi * offset;
  const double s_phi = (part.white + part.flicker / offset) / (q_max * q_max * w * w);
  if (!(s_phi > 0.0))
    throw Error("no phase noise at " + std::to_string(offset) + " Hz");
  return 10.0 * std::log10(0.5 * s_phi);
}

double PhaseNoise::flicker_corner_hz() const
{
  if (!(terms.white > 0.0))
    throw Error("no white noise, so no flicker corner");
  return terms.flicker / terms.white;
}

double PhaseNoise::period_jitter(double period) const
{
  if (!(carrier > 0.0) || !(q_max > 0.0) || !(period > 0.0))
    throw Error("carrier, q_max and period must be positive");
  // L(f) f^2 / f0^2 is the timing variance gained per second
  const double l_times_f2 = 0.5 * terms.white / (q_max * q_max * 4.0 * pi * pi);
  return std::sqrt(l_times_f2 / (carrier * carrier) * period);
}

double integrated_jitter(const std::vector<double>& frequency, const std::vector<double>& l_dbc,
                         double f_low, double f_high, double carrier)
{
  if (frequency.size() != l_dbc.size() || frequency.size() < 2)
    throw Error("a phase-noise profile needs at least two points");
  if (!(carrier > 0.0) || !(f_low > 0.0) || !(f_high > f_low))
    throw Error("carrier and band must be positive with f_low < f_high");
  for (std::size_t i = 0; i < frequency.size(); ++i) {
    if (!(frequency[i] > 0.0) || !finite(frequency[i]) || (i > 0 && !(frequency[i] > frequency[i - 1])))
      throw Error("profile frequencies must be positive and rising");
    if (!finite(l_dbc[i]))
      throw Error("profile level at " + std::to_string(frequency[i]) + " Hz is not a number");
  }
  if (f_low < frequency.front() || f_high > frequency.back())
    throw Error("the profile does not cover the integration band");

  double area = 0.0;
  for (std::size_t i = 1; i < frequency.size(); ++i) {
    const double f1 = frequency[i - 1];
    const double f2 = frequency[i];
    const double u = std::max(f1, f_low);
    const double v = std::min(f2, f_high);
    if (!(v > u))
      continue;
    const double l1 = std::pow(10.0, l_dbc[i - 1] / 10.0);
    const double slope = (l_dbc[i] - l_dbc[i - 1]) / 10.0 / std::log10(f2 / f1);
    const double l_u = l1 * std::pow(u / f1, slope);
    if (std::fabs(slope + 1.0) < 1e-9)
      area += l_u * u * std::log(v / u);
    else
      area += l_u * u / (slope + 1.0) * (std::pow(v / u, slope + 1.0) - 1.0);
  }
  return std::sqrt(2.0 * area) / (2.0 * pi * carrier);
}

double switching_jitter(const SwitchingNode& node, double vdd)
{
  if (!(node.current > 0.0) || !(node.capacitance > 0.0) || !(node.density >= 0.0) || !(vdd > 0.0) ||
      !finite(node.current) || !finite(node.capacitance) || !finite(node.density))
    throw Error("node " + node.name + " needs a positive current and capacitance and a noise density");
  const double reach = node.capacitance * vdd / (2.0 * node.current);
  return std::sqrt(node.density * reach / (2.0 * node.current * node.current));
}

double chain_jitter(const std::vector<SwitchingNode>& nodes, double vdd)
{
  if (nodes.empty())
    throw Error("no switching nodes");
  double variance = 0.0;
  for (const SwitchingNode& node : nodes) {
    const double sigma = switching_jitter(node, vdd);
    variance += sigma * sigma;
  }
  return std::sqrt(variance);
}

}  // namespace whelk::measure
