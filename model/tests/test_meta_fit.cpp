#include <algorithm>
#include <cmath>
#include <cstdio>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "meta/metamodel.hpp"
#include "meta/samples.hpp"
#include "meta/stepwise.hpp"

using namespace whelk::meta;

namespace {

const Ranges corner_ranges = {Range{0, 31}, Range{0, 255}, Range{1.14, 1.26}, Range{7, 47}};

struct TrueTerm {
  Term term;
  double coefficient;
};

Term term(int c, int f, int v, int t)
{
  Term result;
  result.power = {c, f, v, t};
  return result;
}

double evaluate(const std::vector<TrueTerm>& truth, const Point& point)
{
  Point scaled;
  for (std::size_t k = 0; k < input_count; ++k)
    scaled[k] = scale(point[k], corner_ranges[k]);
  double sum = 0.0;
  for (const TrueTerm& t : truth)
    sum += t.coefficient * t.term.value(scaled);
  return sum;
}

// Box-Muller on a fixed-seed generator, the same on every library
double gaussian(std::mt19937_64& generator)
{
  const double u1 = (static_cast<double>(generator() >> 11) + 0.5) * 0x1.0p-53;
  const double u2 = static_cast<double>(generator() >> 11) * 0x1.0p-53;
  return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
}

SampleSet synthetic(const std::vector<TrueTerm>& truth, std::size_t count, double noise, bool logarithmic)
{
  SampleSet samples = latin_hypercube(count, corner_ranges, 3);
  samples.measured = true;
  std::mt19937_64 generator(11);
  for (SampleRow& row : samples.rows) {
    const double value = evaluate(truth, row.point) + noise * gaussian(generator);
    row.freq_mhz = logarithmic ? std::exp(value) : value;
    row.steps_per_cycle = 60;
  }
  return samples;
}

// Every true term chosen, each coefficient within tolerance. With exact set,
// nothing else may be chosen; otherwise any other term must stay within it.
void check_recovered(const Metamodel& model, const std::vector<TrueTerm>& truth, double tolerance,
                     const std::string& what, bool exact = true)
{
  if (exact)
    check::that(model.terms().size() == truth.size(),
                what + ": " + std::to_string(model.terms().size()) + " terms chosen, " +
                    std::to_string(truth.size()) + " true");
  for (std::size_t j = 0; j < model.terms().size(); ++j) {
    const bool listed = std::any_of(truth.begin(), truth.end(),
                                    [&](const TrueTerm& t) { return t.term == model.terms()[j]; });
    if (!listed && !exact)
      check::near(model.coefficients()[j], 0.0, tolerance, what + ": spurious " + term_name(model.terms()[j]));
  }
  for (const TrueTerm& t : truth) {
    const auto found = std::find(model.terms().begin(), model.terms().end(), t.term);
    if (found == model.terms().end()) {
      check::that(false, what + ": term " + term_name(t.term) + " not chosen");
      continue;
    }
    const double coefficient = model.coefficients()[static_cast<std::size_t>(found - model.terms().begin())];
    check::near(coefficient, t.coefficient, tolerance, what + ": coefficient of " + term_name(t.term));
  }
}

}  // namespace

int main()
{
  // known polynomial in the scaled inputs, with 0.2 MHz of noise
  const std::vector<TrueTerm> truth = {
      {term(0, 0, 0, 0), 900.0}, {term(1, 0, 0, 0), 450.0}, {term(0, 1, 0, 0), 35.0},
      {term(0, 0, 1, 0), 30.0},  {term(0, 0, 0, 1), -4.0},  {term(2, 0, 0, 0), -60.0},
      {term(1, 1, 0, 0), -12.0}, {term(1, 0, 1, 0), 8.0},   {term(3, 0, 0, 0), 6.0},
  };
  const SampleSet samples = synthetic(truth, 90, 0.2, false);
  const double strict = 0.05 / static_cast<double>(candidate_terms(DegreeLimits()).size());
  check::that(candidate_terms(DegreeLimits()).size() == 33, "33 candidates of degree 3");
  const Metamodel direct = Metamodel::fit(samples, Response::frequency, DegreeLimits(), strict);
  check_recovered(direct, truth, 0.4, "direct");
  check::near(direct.figures().held_out.rmse, 0.2, 0.08, "held-out RMSE near the noise");
  check::that(direct.figures().train == 60 && direct.figures().held_out.count == 30, "two thirds trained");

  // the same check must fail on a factor of 2 or a swapped sign
  for (double factor : {2.0, -1.0}) {
    const int before = check::failures;
    std::vector<TrueTerm> wrong = truth;
    wrong[4].coefficient *= factor;
    check_recovered(direct, wrong, 0.4, "wrong truth");
    check::that(check::failures == before + 1, "a wrong coefficient is caught");
    check::failures = before;
  }

  // a missing term is caught as well
  {
    const int before = check::failures;
    std::vector<TrueTerm> shorter(truth.begin(), truth.end() - 1);
    check_recovered(direct, shorter, 0.4, "shorter truth");
    check::that(check::failures > before, "an extra term is caught");
    check::failures = before;
  }

  // at the default entry level noise terms may come in, but only small ones.
  // They widen the spread of the correlated c and c^3 coefficients a little.
  const Metamodel lenient = Metamodel::fit(samples, Response::frequency, DegreeLimits());
  std::printf("default entry level: %zu terms for 9 true\n", lenient.terms().size());
  check_recovered(lenient, truth, 0.6, "default entry level", false);
  check::near(lenient.figures().held_out.rmse, 0.2, 0.08, "held-out RMSE near the noise, default entry level");

  // log response: a multiplicative supply and temperature dependence
  const std::vector<TrueTerm> log_truth = {
      {term(0, 0, 0, 0), 6.8},   {term(1, 0, 0, 0), 0.7},  {term(0, 1, 0, 0), 0.04},
      {term(0, 0, 1, 0), 0.035}, {term(0, 0, 0, 1), 0.004}, {term(2, 0, 0, 0), -0.15},
      {term(1, 1, 0, 0), -0.02},
  };
  const Metamodel logarithmic = Metamodel::fit(synthetic(log_truth, 90, 2e-4, true), Response::log_frequency,
                                               DegreeLimits(), strict);
  check_recovered(logarithmic, log_truth, 2e-4, "log");
  check::that(logarithmic.response() == Response::log_frequency, "log response kept");
  const double middle = std::exp(6.8 - 0.15 * 0.0);
  check::near(logarithmic.frequency_mhz(15.5, 127.5, 1.2, 27.0), middle, 0.5, "log model at the middle");

  // residual figures: a known bias shows as RMSE above sigma
  std::vector<double> residuals;
  std::vector<int> indices;
  for (int i = 0; i < 10; ++i) {
    residuals.push_back(2.0 + (i % 2 == 0 ? 1.0 : -1.0));
    indices.push_back(i);
  }
  ResidualFigures biased = residual_figures(residuals, indices);
  check::near(biased.bias, 2.0, 1e-12, "bias");
  check::near(biased.rmse, std::sqrt(5.0), 1e-12, "RMSE with bias");
  check::near(biased.sigma, std::sqrt(10.0 / 9.0), 1e-12, "sigma ignores the bias");
  for (double& r : residuals)
    r -= 4.0;
  biased = residual_figures(residuals, indices);
  check::near(biased.bias, -2.0, 1e-12, "negative bias");
  check::near(biased.rmse, std::sqrt(5.0), 1e-12, "RMSE with negative bias");

  // worst residual, in both orders
  const ResidualFigures forward = residual_figures({1.0, -5.0, 3.0}, {0, 1, 2});
  check::that(forward.worst_index == 1, "worst is the largest magnitude");
  check::near(forward.max_error, 5.0, 1e-12, "largest error");
  const ResidualFigures backward = residual_figures({3.0, -5.0, 1.0}, {2, 1, 0});
  check::that(backward.worst_index == 1, "worst, reversed");
  check::that(residual_figures({4.0, -2.0}, {7, 8}).worst_index == 7, "worst first");
  check::that(residual_figures({-2.0, 4.0}, {7, 8}).worst_index == 8, "worst last");

  // fit file round trip
  std::stringstream text;
  direct.write(text);
  const Metamodel read = Metamodel::read(text);
  for (const SampleRow& row : samples.rows)
    check::near(read.frequency_mhz(row.point[0], row.point[1], row.point[2], row.point[3]),
                direct.frequency_mhz(row.point[0], row.point[1], row.point[2], row.point[3]), 1e-9,
                "read model agrees");
  check::near(read.figures().held_out.rmse, direct.figures().held_out.rmse, 1e-12, "figures read back");

  // outside the fitted range, too few samples, plan without frequencies
  check::fails([&] { direct.frequency_mhz(32, 0, 1.2, 27); }, "coarse beyond the range");
  check::fails([&] { direct.frequency_mhz(0, 0, 1.2, 60); }, "temperature beyond the range");
  check::fails([] { Metamodel::fit(synthetic({{term(0, 0, 0, 0), 900.0}}, 12, 0.1, false), Response::frequency,
                                   DegreeLimits()); },
               "12 samples");
  check::fails([] { Metamodel::fit(latin_hypercube(60, corner_ranges, 1), Response::frequency, DegreeLimits()); },
               "a plan has no frequencies");
  check::fails([&] { Metamodel::fit(samples, Response::frequency, DegreeLimits(), 0.0); }, "entry level 0");

  // least squares on a known line, and a repeated column
  const LeastSquares line = least_squares({{1, 1, 1, 1}, {0, 1, 2, 3}}, {1, 3, 5, 7});
  check::that(line.full_rank, "line is full rank");
  check::near(line.coefficients[0], 1.0, 1e-12, "intercept");
  check::near(line.coefficients[1], 2.0, 1e-12, "slope");
  check::that(!least_squares({{1, 1, 1, 1}, {2, 2, 2, 2}}, {1, 2, 3, 4}).full_rank, "repeated column");

  // F-test tails against tabulated 5% and 1% points
  check::near(f_test_p_value(4.965, 1, 10), 0.05, 2e-4, "F(1, 10) at 5%");
  check::near(f_test_p_value(7.077, 1, 60), 0.01, 1e-4, "F(1, 60) at 1%");
  check::near(f_test_p_value(3.326, 5, 10), 0.05, 2e-4, "F(5, 10) at 5%");
  check::near(incomplete_beta(2, 3, 0.4), 0.5248, 1e-4, "incomplete beta");
  return check::result();
}
