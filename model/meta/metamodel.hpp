#pragma once

#include <cstddef>
#include <istream>
#include <ostream>
#include <string>
#include <vector>

#include "meta/polynomial.hpp"
#include "meta/samples.hpp"

namespace whelk::meta {

// What the polynomial gives: the frequency in MHz, or its natural log
enum class Response { frequency, log_frequency };

std::string response_name(Response response);
Response parse_response(const std::string& name);

// Error figures of residuals r = model - simulation. sigma is the sample
// standard deviation, so a constant bias b adds to the RMSE (rmse^2 is about
// sigma^2 + b^2) and leaves sigma alone.
struct ResidualFigures {
  std::size_t count = 0;
  double rmse = 0.0;
  double sigma = 0.0;
  double bias = 0.0;
  double max_error = 0.0;
  int worst_index = -1;
};

ResidualFigures residual_figures(const std::vector<double>& residuals, const std::vector<int>& indices);

// Every third sample (index 2, 5, 8, ...) is held out of the fit
bool held_out(int index);

struct FitFigures {
  std::size_t samples = 0;
  std::size_t train = 0;
  ResidualFigures held_out;
  double train_rmse = 0.0;
};

class Metamodel {
public:
  // A p_enter of 0.05 suits simulated data, whose residual is lack of fit
  // rather than noise. Noisy data wants about 0.05 / m for m candidates.
  static Metamodel fit(const SampleSet& samples, Response response, const DegreeLimits& limits,
                       double p_enter = 0.05);
  static Metamodel read(std::istream& in);
  static Metamodel read(std::istream& in, const std::string& source);
  static Metamodel read_file(const std::string& path);
  void write(std::ostream& out) const;

  double frequency_mhz(double coarse, double fine, double vdd, double temp_c) const;

  Response response() const { return response_; }
  const Ranges& ranges() const { return ranges_; }
  const std::vector<Term>& terms() const { return terms_; }
  const std::vector<double>& coefficients() const { return coefficients_; }
  const FitFigures& figures() const { return figures_; }

private:
  double polynomial(const Point& point) const;

  Response response_ = Response::frequency;
  Ranges ranges_{};
  std::vector<Term> terms_;
  std::vector<double> coefficients_;
  FitFigures figures_;
};

}  // namespace whelk::meta
