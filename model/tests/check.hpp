#pragma once

#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>

#include "measure/error.hpp"

namespace check {

inline int failures = 0;

inline void that(bool ok, const std::string& what)
{
  if (!ok) {
    ++failures;
    std::fprintf(stderr, "FAIL: %s\n", what.c_str());
  }
}

inline void near(double actual, double expected, double tolerance, const std::string& what)
{
  if (!(std::fabs(actual - expected) <= tolerance)) {
    ++failures;
    std::fprintf(stderr, "FAIL: %s: got %.12g, expected %.12g within %.3g\n", what.c_str(), actual,
                 expected, tolerance);
  }
}

// Passes only when the call raises the library's own error
template <class Call>
void fails(Call&& call, const std::string& what)
{
  try {
    call();
  } catch (const whelk::measure::Error& error) {
    std::printf("expected failure (%s): %s\n", what.c_str(), error.what());
    return;
  }
  ++failures;
  std::fprintf(stderr, "FAIL: %s: no error raised\n", what.c_str());
}

inline void write_file(const std::string& path, const std::string& text)
{
  std::ofstream out(path);
  out << text;
}

inline int result()
{
  if (failures != 0)
    std::fprintf(stderr, "%d check(s) failed\n", failures);
  else
    std::printf("all checks passed\n");
  return failures == 0 ? 0 : 1;
}

}  // namespace check
