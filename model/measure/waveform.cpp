#include "measure/waveform.hpp"

#include <cctype>
#include <charconv>
#include <cmath>
#include <system_error>
#include <fstream>
#include <sstream>
#include <utility>

namespace whelk::measure {

namespace {

std::string lower(std::string text)
{
  for (char& c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// Fields of a data row as [begin, end) offsets, found without copying
void split_row(const std::string& line, std::vector<std::pair<std::size_t, std::size_t>>& fields)
{
  fields.clear();
  std::size_t i = 0;
  while (i < line.size()) {
    while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i])))
      ++i;
    const std::size_t begin = i;
    while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i])))
      ++i;
    if (i > begin)
      fields.emplace_back(begin, i);
  }
}

}  // namespace

std::vector<std::string> split_fields(const std::string& line)
{
  std::istringstream stream(line);
  std::vector<std::string> fields;
  std::string field;
  while (stream >> field)
    fields.push_back(field);
  return fields;
}

bool blank_line(const std::string& line)
{
  for (char c : line)
    if (!std::isspace(static_cast<unsigned char>(c)))
      return false;
  return true;
}

std::string first_line(std::istream& in, const std::string& source, std::size_t& line_number)
{
  std::string line;
  line_number = 0;
  while (std::getline(in, line)) {
    ++line_number;
    if (!blank_line(line))
      return line;
  }
  throw Error(source + ": empty file");
}

bool parse_number(const std::string& text, double& value)
{
  const char* begin = text.data();
  const char* end = begin + text.size();

  // from_chars takes no plus sign, which C and ngspice allow
  if (begin != end && *begin == '+') {
    ++begin;
    if (begin != end && (*begin == '+' || *begin == '-'))
      return false;
  }
  const std::from_chars_result result = std::from_chars(begin, end, value);
  return result.ec == std::errc() && result.ptr == end && std::isfinite(value);
}

bool Waveform::has(const std::string& name) const
{
  const std::string wanted = lower(name);
  for (const std::string& candidate : names)
    if (lower(candidate) == wanted)
      return true;
  return false;
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
  const std::string wanted = lower(name);
  for (std::size_t i = 0; i < names.size(); ++i)
    if (lower(names[i]) == wanted)
      return columns[i];

  std::string known;
  for (const std::string& candidate : names)
    known += " " + candidate;
  throw Error(source + ": no column '" + name + "' (columns:" + known + ")");
}

Waveform parse_waveform(std::istream& in, const std::string& source)
{
  Waveform wave;
  wave.source = source;

  // Header of vector names
  std::size_t line_number = 0;
  std::string line = first_line(in, source, line_number);
  wave.names = split_fields(line);
  if (lower(wave.names.front()) != "time")
    throw Error(source + ": line " + std::to_string(line_number) +
                ": header must name the vectors starting with 'time' (set wr_vecnames and wr_singlescale)");
  if (wave.names.size() < 2)
    throw Error(source + ": header names no vector besides time");
  wave.columns.assign(wave.names.size(), {});

  // Rows of numbers
  const auto where = [&source](std::size_t number) {
    return source + ": line " + std::to_string(number) + ": ";
  };
  std::vector<std::pair<std::size_t, std::size_t>> fields;
  while (std::getline(in, line)) {
    ++line_number;
    if (blank_line(line))
      continue;
    split_row(line, fields);
    if (fields.size() != wave.names.size())
      throw Error(where(line_number) + "expected " + std::to_string(wave.names.size()) +
                  " fields, found " + std::to_string(fields.size()));
    for (std::size_t i = 0; i < fields.size(); ++i) {
      const std::string text = line.substr(fields[i].first, fields[i].second - fields[i].first);
      double value = 0.0;
      if (!parse_number(text, value))
        throw Error(where(line_number) + "field '" + text + "' is not a finite number");
      wave.columns[i].push_back(value);
    }
    const std::vector<double>& time = wave.columns.front();
    if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
      throw Error(where(line_number) + "time does not increase");
  }

  if (wave.size() < 2)
    throw Error(source + ": fewer than 2 time points");
  return wave;
}

std::ifstream open_input(const std::string& path)
{
  std::ifstream in(path);
  if (!in)
    throw Error(path + ": cannot open");
  return in;
}

Waveform read_waveform(const std::string& path)
{
  std::ifstream in = open_input(path);
  return parse_waveform(in, path);
}

}  // namespace whelk::measure
