#pragma once

#include <cstddef>
#include <fstream>
#include <istream>
#include <string>
#include <vector>

#include "measure/error.hpp"

namespace whelk::measure {

// A table written by ngspice wrdata with wr_singlescale and wr_vecnames
struct Waveform {
  std::string source;
  std::vector<std::string> names;
  std::vector<std::vector<double>> columns;

  std::size_t size() const { return columns.empty() ? 0 : columns.front().size(); }
  const std::vector<double>& time() const { return columns.front(); }
  bool has(const std::string& name) const;
  const std::vector<double>& column(const std::string& name) const;
};

Waveform parse_waveform(std::istream& in, const std::string& source);
Waveform read_waveform(const std::string& path);

// Text helpers shared with the other readers
std::ifstream open_input(const std::string& path);
std::vector<std::string> split_fields(const std::string& line);
bool blank_line(const std::string& line);

// First line that is not blank, counting lines read; throws on an empty file
std::string first_line(std::istream& in, const std::string& source, std::size_t& line_number);

// Strict number parsing
bool parse_number(const std::string& text, double& value);

}  // namespace whelk::measure
