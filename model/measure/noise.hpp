#pragma once

#include <string>
#include <vector>

#include "measure/edges.hpp"

namespace whelk::measure {

// Crossing times found on a cubic through the four samples around each crossing,
// which keeps sub-picosecond shifts readable at a few picoseconds a step
std::vector<double> cubic_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                    double level, Edge edge, double from);

// Impulse sensitivity function from charge kicks

struct Kick {
  double time = 0.0;    // pulse centre (s)
  double charge = 0.0;  // injected into the node (C)
};

struct IsfPoint {
  double phase = 0.0;   // cycles after the node's rising crossing, 0 to 1
  double gamma = 0.0;
  double charge = 0.0;
};

// Each edge set is one signal and direction, the same in both runs. A kick's shift is
// the change of the mean kicked-minus-reference edge time from the window before it
// to the window after it, and a positive charge that makes the edges earlier gives
// a positive gamma: gamma = -2 pi dt / T * q_max / q.
std::vector<IsfPoint> kick_response(const std::vector<std::vector<double>>& reference_edges,
                                    const std::vector<std::vector<double>>& kicked_edges,
                                    const std::vector<double>& node_rising_kicked,
                                    const std::vector<Kick>& kicks, double period, double q_max,
                                    double settle);

struct IsfSummary {
  int points = 0;
  double gamma_rms = 0.0;
  double gamma_dc = 0.0;
  double gamma_peak = 0.0;
};

// Points must cover the cycle with no gap over an eighth of it. The curve is taken as
// piecewise linear and periodic.
IsfSummary summarize_isf(std::vector<IsfPoint> points);
double isf_at(const std::vector<IsfPoint>& sorted_points, double phase);

// The dc value of the ISF from the frequency shift that a constant current into the
// node gives, 2 pi q_max (f_current - f_reference) / current, with each frequency taken
// from the rising edges of its run inside [from, to]
double gamma_dc_from_current(const std::vector<double>& reference_rising,
                             const std::vector<double>& current_rising, double from, double to,
                             double current, double q_max);

// Current noise of one source group at one bias point

struct NoiseFit {
  double white_low = 0.0;   // A^2/Hz, white floor below fit_limit
  double flicker = 0.0;     // A^2, so that S(f) = white_low + flicker / f
  double white_high = 0.0;  // A^2/Hz at the carrier
  double corner_hz() const { return white_low > 0.0 ? flicker / white_low : 0.0; }
};

NoiseFit fit_noise(const std::vector<double>& frequency, const std::vector<double>& density,
                   double fit_limit, double carrier);

// Device totals of an ngspice .noise summary (ascii raw, noise1 plot, in V/sqrt(Hz) or
// A/sqrt(Hz)) summed in power into the devices under local_prefix and all others
struct NoiseSplit {
  std::vector<double> frequency;
  std::vector<double> local;   // squared units per Hz
  std::vector<double> common;
  int local_devices = 0;
  int common_devices = 0;
};

NoiseSplit read_noise_summary(const std::string& path, const std::string& local_prefix);

// Hajimiri's ring model with cyclostationary sources. Local sources are independent
// at each of the ring's nodes, common ones (mirror, DACs, bias) reach all nodes alike,
// shifted by 1/nodes of a cycle from node to node.

struct BiasPoint {
  double phase = 0.0;
  NoiseFit local;
  NoiseFit common;
};

struct PhaseNoiseTerms {
  // each in A^2/Hz (flicker terms in A^2), so that
  // S_phi(f) = (white + flicker / f) / (q_max^2 (2 pi f)^2)
  double local_white = 0.0;
  double local_flicker = 0.0;
  double common_white = 0.0;
  double common_flicker = 0.0;
  double white() const { return local_white + common_white; }
  double flicker() const { return local_flicker + common_flicker; }
};

PhaseNoiseTerms phase_noise_terms(const std::vector<IsfPoint>& isf, std::vector<BiasPoint> points,
                                  int nodes);

struct PhaseNoise {
  PhaseNoiseTerms terms;
  double q_max = 0.0;
  double carrier = 0.0;

  // single-sideband L(f) in dBc/Hz, all sources or one term
  double l_dbc(double offset) const;
  double l_term_dbc(double term, double offset, bool flicker) const;
  double flicker_corner_hz() const;
  // rms jitter of one period of the given length from the white part alone
  double period_jitter(double period) const;
};

// rms jitter in seconds from L(f) in dBc/Hz, integrated as piecewise power laws
// between the given points over [f_low, f_high], phase noise taken double-sided
double integrated_jitter(const std::vector<double>& frequency, const std::vector<double>& l_dbc,
                         double f_low, double f_high, double carrier);

// Timing noise of one switching node: the driver's on current I into the node held at
// mid-supply, the node capacitance C and the current noise S (A^2/Hz) there. The edge
// takes t = C vdd / (2 I) to reach mid-supply and sigma^2 = S t / (2 I^2).
struct SwitchingNode {
  std::string name;
  double current = 0.0;
  double capacitance = 0.0;
  double density = 0.0;
};

double switching_jitter(const SwitchingNode& node, double vdd);
double chain_jitter(const std::vector<SwitchingNode>& nodes, double vdd);

}  // namespace whelk::measure
