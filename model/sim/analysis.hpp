// Loop figures from sampled records: transfer, bandwidth, spectra, settling
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

namespace whelk::sim {

// Output over input at one frequency, each a sine fitted together with an
// offset and a ramp. The record must hold a whole number of periods.
std::complex<double> transfer_at(const std::vector<double>& input, const std::vector<double>& output,
                                 double sample_rate_hz, double frequency_hz);

// A reference phase modulation A*sin(2*pi*(k - start)/cycles), from cycle start on
struct Tone {
  double period_s = 10e-9;  // reference period
  double amplitude_s = 0.0;
  long start = 0;  // cycles from the first compared edge
  int cycles = 16;  // reference cycles a modulation period
  long first = 0;  // record, in cycles from the first compared edge
  long count = 0;
};

// Divided clock over reference modulation at the tone, from the phase error
// (divided minus reference edge) of each compared edge. The first sample is
// the first compared edge, and every cycle of the record must be there once.
std::complex<double> modulation_transfer(const std::vector<double>& time, const std::vector<double>& error,
                                         const Tone& tone);

// First fall through -3 dB, interpolated on a log frequency axis
double bandwidth_3db_hz(const std::vector<double>& frequency_hz, const std::vector<double>& gain_db);

// Highest gain above 0 dB, or 0
double peaking_db(const std::vector<double>& gain_db);

struct Spectrum {
  double resolution_hz = 0.0;
  std::vector<double> density;  // one-sided, units^2/Hz, bin k at k*resolution
};

// Welch estimate with a Hann window and half-overlapping segments
Spectrum power_spectrum(const std::vector<double>& samples, double sample_rate_hz,
                        std::size_t segment);

// Root of the spectrum's integral from low to high, partial bins counted in part
double integrated_rms(const Spectrum& spectrum, double low_hz, double high_hz);

struct Worst {
  double value = 0.0;
  std::size_t index = 0;
};

// Largest value and where it was
Worst worst_of(const std::vector<double>& values);

struct TailStats {
  double rms = 0.0;  // about the mean
  double peak_to_peak = 0.0;
  double mean = 0.0;
};

TailStats tail_stats(const std::vector<double>& values, std::size_t count);

// Time of the first sample after which every sample stays within the
// tolerance to the end of the record
double settled_time(const std::vector<double>& time, const std::vector<double>& value,
                    double tolerance);

// t_div - t_ref for each reference edge against the nearest divided edge
// within half a period, or the given value where there is none
std::vector<double> nearest_edge_errors(const std::vector<double>& ref_edges,
                                        const std::vector<double>& div_edges, double half_period,
                                        double missing);

// Combined square-root difference, for a source's share of a total
double share_of(double total, double without);

// The signed value of largest size
double largest_magnitude(const std::vector<double>& values);

// Index of the release: from cycle from on, the first cycle with div_run low,
// then the first one after it with div_run high
std::size_t release_index(const std::vector<bool>& div_run, std::size_t from);

// Frequency error of a code against its target, in %
double frequency_error_pct(double frequency_hz, double target_hz);

// c_cal (UQ1.15, divided edges a fine code at N = 5 over 512 reference cycles)
// in Hz a fine code
double calibrated_gain_hz(double c_code, double reference_period_s);

// Centred difference of a band's frequency about a fine code, one-sided at 0
// and 255, from frequencies of codes fine - 1, fine and fine + 1
double local_gain_hz(int fine, double below_hz, double at_hz, double above_hz);

// Calibrated over local fine gain
double gain_ratio(double calibrated_hz, double local_hz);

}  // namespace whelk::sim
