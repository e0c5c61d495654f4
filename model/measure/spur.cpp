#include "measure/spur.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "measure/error.hpp"

namespace whelk::measure {

LineFit fit_edge_line(const std::vector<double>& edges, std::size_t count)
{
  // Centre both axes to keep the sums well conditioned
  const double n = static_cast<double>(count);
  const double index_mean = (n - 1.0) / 2.0;
  double time_mean = 0.0;
  for (std::size_t i = 0; i < count; ++i)
    time_mean += edges[i];
  time_mean /= n;

  double covariance = 0.0;
  double variance = 0.0;
  for (std::size_t i = 0; i < count; ++i) {
    const double di = static_cast<double>(i) - index_mean;
    covariance += di * (edges[i] - time_mean);
    variance += di * di;
  }
  LineFit fit;
  fit.period = covariance / variance;
  fit.start = time_mean - fit.period * index_mean;
  return fit;
}

double tone_amplitude(const std::vector<double>& x, double period, double frequency)
{
  const double pi = std::acos(-1.0);
  double real = 0.0;
  double imaginary = 0.0;
  for (std::size_t i = 0; i < x.size(); ++i) {
    const double angle = 2.0 * pi * frequency * period * static_cast<double>(i);
    real += x[i] * std::cos(angle);
    imaginary -= x[i] * std::sin(angle);
  }
  return 2.0 * std::hypot(real, imaginary) / static_cast<double>(x.size());
}

SpurResult measure_spur(const std::vector<double>& edges, double f_ref, int harmonics)
{
  if (f_ref <= 0.0)
    throw Error("reference frequency must be positive");
  if (harmonics < 1)
    throw Error("harmonics must be at least 1");
  if (edges.size() < 3)
    throw Error("fewer than 3 output edges");

  // Whole reference periods in the record
  const LineFit rough = fit_edge_line(edges, edges.size());
  if (!(rough.period > 0.0))
    throw Error("output edges do not advance in time");
  const double span = rough.period * static_cast<double>(edges.size() - 1);
  const int periods = static_cast<int>(std::floor(span * f_ref + 1e-9));
  if (periods < spur_periods_min)
    throw Error("record holds " + std::to_string(periods) + " whole reference periods, need " +
                std::to_string(spur_periods_min));

  // Edges spanning exactly those periods, so each offset m * f_ref falls on a DFT bin
  const std::size_t count = static_cast<std::size_t>(std::lround(periods / (f_ref * rough.period)));
  if (count < 3 || count > edges.size())
    throw Error("cannot fit a whole number of reference periods to the output edges");
  const LineFit fit = fit_edge_line(edges, count);
  std::vector<double> residual(count);
  for (std::size_t i = 0; i < count; ++i)
    residual[i] = edges[i] - (fit.start + fit.period * static_cast<double>(i));

  SpurResult result;
  const double f_out = 1.0 / fit.period;
  result.f_out_mhz = f_out / 1e6;
  result.ref_periods = periods;
  result.edges = static_cast<int>(count);

  // Sidebands below half the output frequency
  const double pi = std::acos(-1.0);
  bool any = false;
  for (int m = 1; m <= harmonics; ++m) {
    const double offset = m * f_ref;
    if (offset >= f_out / 2.0)
      break;
    const double amplitude = tone_amplitude(residual, fit.period, offset);
    const double dbc = amplitude > 0.0
                           ? std::max(spur_floor_dbc, 20.0 * std::log10(pi * f_out * amplitude))
                           : spur_floor_dbc;
    if (!any || dbc > result.spur_dbc) {
      result.spur_dbc = dbc;
      result.spur_offset_mhz = offset / 1e6;
      any = true;
    }
  }
  if (!any)
    throw Error("no reference offset lies below half the output frequency");
  return result;
}

}  // namespace whelk::measure
