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

// Device totals of an ngspice .noise summary (ascii raw, noise1 plot, through a 1 V/A
// meter), squared to A^2/Hz. They must add up to onoise_spectrum. A device is named by
// its instance path and element (xdco.xs3.xps.nsg13_lv_pmos, or rc0 at the top level).
struct DeviceNoise {
  std::vector<double> frequency;
  std::vector<std::string> names;
  std::vector<std::vector<double>> density;
};

DeviceNoise read_device_noise(const std::string& path);

// Hajimiri's ring model with cyclostationary sources, each device weighted by its own
// signed noise modulating function. The amplitude of a device at a bias point is the
// sign of its current's transfer into the ring node times the root of each fitted term.
struct SignedNoise {
  double phase = 0.0;
  double white_low = 0.0;   // A/sqrt(Hz)
  double flicker = 0.0;     // A, its square over f is the 1/f density
  double white_high = 0.0;  // A/sqrt(Hz) at the carrier
};

SignedNoise signed_noise(double phase, const NoiseFit& fit, double transfer);

// Each in A^2/Hz (flicker in A^2), so that
// S_phi(f) = (white + flicker / f) / (q_max^2 (2 pi f)^2)
struct NoiseTerms {
  double white = 0.0;
  double flicker = 0.0;
  NoiseTerms& operator+=(const NoiseTerms& other)
  {
    white += other.white;
    flicker += other.flicker;
    return *this;
  }
};

// Gamma at the centres of an even grid over the cycle
std::vector<double> isf_grid(const std::vector<IsfPoint>& isf, int size);

// The ring node, the inner nodes of the stage that drives it (the starving devices'
// drains) and the fast gate lines are all held, each with its own ISF from kicks. A
// source reaches each held node with a transfer h and a charge Q, the charge that its
// quasi-static response leaves on the node through the capacitance of the slow gate
// lines. A slow source n then gives the node h n + d(Q n)/dt, and d/dt is carrier
// d/dphase over the cycle.
struct HeldPoint {
  double phase = 0.0;
  std::vector<double> transfer;        // A into each held node per A of the source
  std::vector<double> charge;          // C on each held node per A of the source
  std::vector<SignedNoise> amplitude;  // signed root of each fitted term at each held node
};

// Noise terms of one device over the held nodes, gammas[k] being node k's ISF on the grid.
// The first `local` held nodes belong to the driving stage. A ring device reaches its own
// stage alone and is counted once a stage. A shared one reaches every stage coherently,
// each at its own phase a 1/nodes cycle apart, so its effective ISF is
// sum_j sum_k gamma_k(phi + j/nodes) a_k(phi + j/nodes) over the stage's nodes, plus
// gamma_k(phi) a_k(phi) over the common nodes (fast gate lines), whose ISF from kicks
// already holds every stage. The dc part of the effective ISF sees the noise near the
// offset and flicker, the harmonics the white noise at the carrier. The grid size must
// be a multiple of the node count. The charge term takes the source's own amplitude
// from the bias point and node where its transfer is largest, because a device that
// reaches a gate line is biased by the static network and its own noise does not change
// over the cycle. A ring device counts its stage's nodes alone.
NoiseTerms held_noise_terms(const std::vector<std::vector<double>>& gammas, std::size_t local,
                            std::vector<HeldPoint> points, double carrier, bool shared, int nodes);

// Frequency shift per ampere of a constant shared current with these transfers and
// charges: [nodes mean(sum_local gamma_k i_k) + mean(sum_common gamma_k i_k)] / (2 pi q_max)
// with i_k = h_k + carrier dQ_k/dphase
double held_current_gain(const std::vector<std::vector<double>>& gammas, std::size_t local,
                         std::vector<HeldPoint> points, double carrier, int nodes, double q_max);

// Frequency shift per ampere of a constant current from the rising edges of two runs
// inside [from, to]
double current_gain(const std::vector<double>& reference_rising, const std::vector<double>& current_rising,
                    double from, double to, double current);

struct PhaseNoise {
  NoiseTerms terms;
  double q_max = 0.0;
  double carrier = 0.0;

  // single-sideband L(f) in dBc/Hz of all sources or of given terms
  double l_dbc(double offset) const { return l_dbc(terms, offset); }
  double l_dbc(const NoiseTerms& part, double offset) const;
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
