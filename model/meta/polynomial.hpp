#pragma once

#include <array>
#include <string>
#include <vector>

#include "meta/samples.hpp"

namespace whelk::meta {

// Monomial of the scaled inputs, one power each in input order
struct Term {
  std::array<int, input_count> power{};

  int degree() const;
  double value(const Point& scaled) const;
  bool operator==(const Term& other) const { return power == other.power; }
  bool operator<(const Term& other) const;
};

// 'c^2*v', '1' for the constant
std::string term_name(const Term& term);

struct DegreeLimits {
  int total = 3;
  std::array<int, input_count> each = {3, 3, 2, 2};
};

// Every monomial within the limits, constant first, in ascending degree
std::vector<Term> candidate_terms(const DegreeLimits& limits);

struct LeastSquares {
  std::vector<double> coefficients;
  double residual_sum = 0.0;
  bool full_rank = false;
};

// Least squares by Householder QR; columns[j][i] is term j at sample i.
// A column that adds less than 1e-9 of its own norm to the span of those
// before it marks the problem as rank deficient, and no coefficients are given.
LeastSquares least_squares(const std::vector<std::vector<double>>& columns, const std::vector<double>& y);

}  // namespace whelk::meta
