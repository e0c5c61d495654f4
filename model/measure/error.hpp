#pragma once

#include <cstdio>
#include <stdexcept>
#include <string>

namespace whelk::measure {

// Raised for every input that can't give a figure: missing, garbled or too short
class Error : public std::runtime_error {
public:
  explicit Error(const std::string& message) : std::runtime_error(message) {}
};

// Time for a message, such as '2.5e-07 s'
inline std::string time_text(double seconds)
{
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g s", seconds);
  return buffer;
}

}  // namespace whelk::measure
