#pragma once

#include <string>
#include <vector>

#include "meta/polynomial.hpp"

namespace whelk::meta {

struct StepwiseResult {
  std::vector<Term> terms;
  std::vector<double> coefficients;
  double residual_sum = 0.0;
  int steps = 0;
};

// Forward-backward stepwise regression on partial F-tests. The constant is
// always in. Each step adds the candidate with the largest F when its p-value
// is below p_enter, then drops the term with the smallest F while its p-value
// is above twice p_enter. Points are already scaled to [-1, 1].
StepwiseResult stepwise(const std::vector<Term>& candidates, const std::vector<Point>& points,
                        const std::vector<double>& y, double p_enter);

// Upper tail P(F > f) of the F distribution with d1 and d2 degrees of freedom
double f_test_p_value(double f, double d1, double d2);

// Regularized incomplete beta function I_x(a, b)
double incomplete_beta(double a, double b, double x);

}  // namespace whelk::meta
