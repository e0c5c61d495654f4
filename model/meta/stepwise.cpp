#include "meta/stepwise.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace whelk::meta {

namespace {

// Continued fraction of the incomplete beta function by the modified Lentz method
double beta_fraction(double a, double b, double x)
{
  const double tiny = 1e-300;
  auto guard = [&](double value) { return std::fabs(value) < tiny ? tiny : value; };
  double c = 1.0;
  double d = 1.0 / guard(1.0 - (a + b) * x / (a + 1.0));
  double h = d;
  for (int m = 1; m <= 500; ++m) {
    const double m2 = 2.0 * m;
    double term = m * (b - m) * x / ((a + m2 - 1.0) * (a + m2));
    d = 1.0 / guard(1.0 + term * d);
    c = guard(1.0 + term / c);
    h *= d * c;
    term = -(a + m) * (a + b + m) * x / ((a + m2) * (a + m2 + 1.0));
    d = 1.0 / guard(1.0 + term * d);
    c = guard(1.0 + term / c);
    const double change = d * c;
    h *= change;
    if (std::fabs(change - 1.0) < 1e-15)
      return h;
  }
  throw Error("incomplete beta function did not converge");
}

struct Model {
  std::vector<std::size_t> chosen;
  LeastSquares fit;
};

}  // namespace

double incomplete_beta(double a, double b, double x)
{
  if (!(a > 0.0 && b > 0.0) || !(x >= 0.0 && x <= 1.0))
    throw Error("incomplete beta function outside its domain");
  if (x == 0.0 || x == 1.0)
    return x;
  const double front = std::exp(std::lgamma(a + b) - std::lgamma(a) - std::lgamma(b) + a * std::log(x) +
                                b * std::log1p(-x));
  if (x < (a + 1.0) / (a + b + 2.0))
    return front * beta_fraction(a, b, x) / a;
  return 1.0 - front * beta_fraction(b, a, 1.0 - x) / b;
}

double f_test_p_value(double f, double d1, double d2)
{
  if (!(f > 0.0))
    return 1.0;
  return incomplete_beta(0.5 * d2, 0.5 * d1, d2 / (d2 + d1 * f));
}

StepwiseResult stepwise(const std::vector<Term>& candidates, const std::vector<Point>& points,
                        const std::vector<double>& y, double p_enter)
{
  const std::size_t n = y.size();
  if (points.size() != n)
    throw Error("stepwise: point and response counts differ");
  if (candidates.empty() || candidates.front().degree() != 0)
    throw Error("stepwise: the candidates must start with the constant");

  // Keep ten degrees of freedom for the residual at the largest model
  const std::size_t reserve = 10;
  if (n < reserve + 2)
    throw Error("stepwise: " + std::to_string(n) + " samples are too few to fit");
  const std::size_t most_terms = n - reserve;
  if (!(p_enter > 0.0 && p_enter < 0.5))
    throw Error("stepwise: the entry p-value must lie between 0 and 0.5");
  const double p_remove = 2.0 * p_enter;

  std::vector<std::vector<double>> column(candidates.size(), std::vector<double>(n));
  for (std::size_t j = 0; j < candidates.size(); ++j)
    for (std::size_t i = 0; i < n; ++i)
      column[j][i] = candidates[j].value(points[i]);

  auto evaluate = [&](std::vector<std::size_t> chosen) {
    Model model;
    std::sort(chosen.begin(), chosen.end());
    model.chosen = chosen;
    std::vector<std::vector<double>> columns;
    for (std::size_t j : chosen)
      columns.push_back(column[j]);
    model.fit = least_squares(columns, y);
    return model;
  };

  // Partial F of the larger model against the smaller, one term apart
  auto partial_f = [&](const Model& smaller, const Model& larger) {
    const double dof = static_cast<double>(n - larger.chosen.size());
    const double rss = std::max(larger.fit.residual_sum, 1e-300);
    return (smaller.fit.residual_sum - larger.fit.residual_sum) / (rss / dof);
  };

  Model current = evaluate({0});
  if (!current.fit.full_rank)
    throw Error("stepwise: the constant alone can't be fitted");

  int steps = 0;
  const int step_limit = 4 * static_cast<int>(candidates.size());
  while (steps < step_limit && current.chosen.size() < most_terms) {
    // forward
    Model best;
    double best_f = -1.0;
    for (std::size_t j = 1; j < candidates.size(); ++j) {
      if (std::find(current.chosen.begin(), current.chosen.end(), j) != current.chosen.end())
        continue;
      std::vector<std::size_t> trial = current.chosen;
      trial.push_back(j);
      Model model = evaluate(trial);
      if (!model.fit.full_rank)
        continue;
      const double f = partial_f(current, model);
      if (f > best_f) {
        best_f = f;
        best = model;
      }
    }
    if (best_f <= 0.0 ||
        f_test_p_value(best_f, 1.0, static_cast<double>(n - best.chosen.size())) >= p_enter)
      break;
    current = best;
    ++steps;

    // backward
    while (current.chosen.size() > 1) {
      Model lighter;
      double least_f = std::numeric_limits<double>::infinity();
      for (std::size_t j : current.chosen) {
        if (j == 0)
          continue;
        std::vector<std::size_t> trial;
        for (std::size_t other : current.chosen)
          if (other != j)
            trial.push_back(other);
        Model model = evaluate(trial);
        const double f = partial_f(model, current);
        if (f < least_f) {
          least_f = f;
          lighter = model;
        }
      }
      if (f_test_p_value(least_f, 1.0, static_cast<double>(n - current.chosen.size())) <= p_remove)
        break;
      current = lighter;
      ++steps;
    }
  }

  StepwiseResult result;
  for (std::size_t j : current.chosen)
    result.terms.push_back(candidates[j]);
  result.coefficients = current.fit.coefficients;
  result.residual_sum = current.fit.residual_sum;
  result.steps = steps;
  return result;
}

}  // namespace whelk::meta
