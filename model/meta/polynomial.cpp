#include "meta/polynomial.hpp"

#include <algorithm>
#include <cmath>

namespace whelk::meta {

namespace {

const char* const symbols[input_count] = {"c", "f", "v", "t"};

}  // namespace

int Term::degree() const
{
  int sum = 0;
  for (int p : power)
    sum += p;
  return sum;
}

double Term::value(const Point& scaled) const
{
  double product = 1.0;
  for (std::size_t k = 0; k < input_count; ++k)
    for (int i = 0; i < power[k]; ++i)
      product *= scaled[k];
  return product;
}

bool Term::operator<(const Term& other) const
{
  if (degree() != other.degree())
    return degree() < other.degree();
  return power > other.power;
}

std::string term_name(const Term& term)
{
  std::string name;
  for (std::size_t k = 0; k < input_count; ++k) {
    if (term.power[k] == 0)
      continue;
    if (!name.empty())
      name += "*";
    name += symbols[k];
    if (term.power[k] > 1)
      name += "^" + std::to_string(term.power[k]);
  }
  return name.empty() ? "1" : name;
}

std::vector<Term> candidate_terms(const DegreeLimits& limits)
{
  std::vector<Term> terms;
  Term term;
  for (term.power[0] = 0; term.power[0] <= limits.each[0]; ++term.power[0])
    for (term.power[1] = 0; term.power[1] <= limits.each[1]; ++term.power[1])
      for (term.power[2] = 0; term.power[2] <= limits.each[2]; ++term.power[2])
        for (term.power[3] = 0; term.power[3] <= limits.each[3]; ++term.power[3])
          if (term.degree() <= limits.total)
            terms.push_back(term);
  std::sort(terms.begin(), terms.end());
  return terms;
}

LeastSquares least_squares(const std::vector<std::vector<double>>& columns, const std::vector<double>& y)
{
  const std::size_t p = columns.size();
  const std::size_t n = y.size();
  LeastSquares result;
  if (p == 0 || n <= p)
    return result;

  std::vector<std::vector<double>> a = columns;
  std::vector<double> b = y;
  std::vector<double> diagonal(p);

  // Householder reflections, applied to the later columns and to b
  for (std::size_t k = 0; k < p; ++k) {
    std::vector<double>& column = a[k];
    if (column.size() != n)
      throw Error("least squares: column length differs from the data");
    double whole = 0.0;
    for (double value : column)
      whole += value * value;
    double norm = 0.0;
    for (std::size_t i = k; i < n; ++i)
      norm += column[i] * column[i];
    norm = std::sqrt(norm);
    if (!(norm > 1e-9 * std::sqrt(whole)))
      return result;

    const double alpha = column[k] > 0.0 ? -norm : norm;
    column[k] -= alpha;
    double vv = 0.0;
    for (std::size_t i = k; i < n; ++i)
      vv += column[i] * column[i];

    auto reflect = [&](std::vector<double>& target) {
      double dot = 0.0;
      for (std::size_t i = k; i < n; ++i)
        dot += column[i] * target[i];
      const double factor = 2.0 * dot / vv;
      for (std::size_t i = k; i < n; ++i)
        target[i] -= factor * column[i];
    };
    for (std::size_t j = k + 1; j < p; ++j)
      reflect(a[j]);
    reflect(b);
    diagonal[k] = alpha;
  }

  // Back substitution on R, whose upper part sits in a above the diagonal
  result.coefficients.assign(p, 0.0);
  for (std::size_t k = p; k-- > 0;) {
    double sum = b[k];
    for (std::size_t j = k + 1; j < p; ++j)
      sum -= a[j][k] * result.coefficients[j];
    result.coefficients[k] = sum / diagonal[k];
  }
  for (std::size_t i = p; i < n; ++i)
    result.residual_sum += b[i] * b[i];
  result.full_rank = true;
  return result;
}

}  // namespace whelk::meta
