#pragma once

#include <vector>

namespace whelk::measure {

constexpr int spur_periods_min = 8;

// Floor for a sideband that reads exactly zero, so that a figure is always a finite number
constexpr double spur_floor_dbc = -300.0;

struct SpurResult {
  double f_out_mhz = 0.0;
  double spur_dbc = 0.0;
  double spur_offset_mhz = 0.0;
  int ref_periods = 0;
  int edges = 0;
};

struct LineFit {
  double start = 0.0;
  double period = 0.0;
};

// Least-squares fit of t_i = start + i * period
LineFit fit_edge_line(const std::vector<double>& edges, std::size_t count);

// Single-sided amplitude of x_i, sampled at i * period, at the given frequency
double tone_amplitude(const std::vector<double>& x, double period, double frequency);

SpurResult measure_spur(const std::vector<double>& edges, double f_ref, int harmonics);

}  // namespace whelk::measure
