#include "measure/correction.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

#include "measure/error.hpp"
#include "measure/overlap.hpp"
#include "measure/waveform.hpp"

namespace whelk::measure {

namespace {

// Columns named on a '# name ...' first line, then rows of numbers with time increasing.
// Returns the required columns in the order asked, the first of which must be time.
std::vector<std::vector<double>> parse_table(std::istream& in, const std::string& source,
                                             const std::vector<std::string>& required)
{
  // Header
  std::size_t line_number = 0;
  std::string line = first_line(in, source, line_number);
  std::size_t hash = 0;
  while (std::isspace(static_cast<unsigned char>(line[hash])))
    ++hash;
  if (line[hash] != '#')
    throw Error(source + ": line " + std::to_string(line_number) +
                ": header must be '#' followed by the column names");
  const std::vector<std::string> names = split_fields(line.substr(hash + 1));
  for (std::size_t i = 0; i < names.size(); ++i)
    for (std::size_t j = 0; j < i; ++j)
      if (names[i] == names[j])
        throw Error(source + ": header names column '" + names[i] + "' twice");
  std::vector<std::size_t> indices;
  for (const std::string& name : required) {
    std::size_t index = 0;
    while (index < names.size() && names[index] != name)
      ++index;
    if (index == names.size())
      throw Error(source + ": header has no '" + name + "' column");
    indices.push_back(index);
  }

  // Rows
  std::vector<std::vector<double>> columns(required.size());
  std::vector<double> values(names.size());
  while (std::getline(in, line)) {
    ++line_number;
    if (blank_line(line))
      continue;
    const std::string where = source + ": line " + std::to_string(line_number) + ": ";
    const std::vector<std::string> fields = split_fields(line);
    if (fields.size() != names.size())
      throw Error(where + "expected " + std::to_string(names.size()) + " fields, found " +
                  std::to_string(fields.size()));
    for (std::size_t i = 0; i < fields.size(); ++i)
      if (!parse_number(fields[i], values[i]))
        throw Error(where + "field '" + fields[i] + "' is not a finite number");
    for (std::size_t i = 0; i < indices.size(); ++i)
      columns[i].push_back(values[indices[i]]);

    const std::vector<double>& time = columns.front();
    if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
      throw Error(where + "time does not increase");
  }
  return columns;
}

}  // namespace

std::vector<PhasePoint> parse_phase_dump(std::istream& in, const std::string& source)
{
  const std::vector<std::vector<double>> columns = parse_table(in, source, {"time", "error_ps"});
  const std::vector<double>& time = columns[0];
  const std::vector<double>& error_ps = columns[1];
  std::vector<PhasePoint> points;
  for (std::size_t i = 0; i < time.size(); ++i)
    points.push_back({time[i], error_ps[i] * 1e-12});
  return points;
}

std::vector<PhasePoint> read_phase_dump(const std::string& path)
{
  std::ifstream in = open_input(path);
  return parse_phase_dump(in, path);
}

std::vector<TraceLine> parse_trace(std::istream& in, const std::string& source)
{
  const std::vector<std::vector<double>> columns = parse_table(in, source, {"time", "fine"});
  const std::vector<double>& time = columns[0];
  const std::vector<double>& fine = columns[1];
  std::vector<TraceLine> lines;
  for (std::size_t i = 0; i < time.size(); ++i) {
    if (fine[i] != std::floor(fine[i]) || fine[i] < 0.0 || fine[i] > fine_top)
      throw Error(source + ": fine code at " + time_text(time[i]) + " is not an integer in 0.." +
                  std::to_string(fine_top));
    lines.push_back({time[i], static_cast<int>(fine[i])});
  }
  return lines;
}

std::vector<TraceLine> read_trace(const std::string& path)
{
  std::ifstream in = open_input(path);
  return parse_trace(in, path);
}

std::vector<WordTraceLine> parse_word_trace(std::istream& in, const std::string& source)
{
  const std::vector<std::vector<double>> columns = parse_table(in, source, {"time", "e", "dth"});
  std::vector<WordTraceLine> lines;
  for (std::size_t i = 0; i < columns[0].size(); ++i) {
    const double error = columns[1][i];
    const double dither = columns[2][i];
    if (error != std::floor(error) || dither != std::floor(dither))
      throw Error(source + ": error or dither at " + time_text(columns[0][i]) + " is not a whole number");
    lines.push_back({columns[0][i], static_cast<int>(error), static_cast<int>(dither)});
  }
  return lines;
}

std::vector<WordTraceLine> read_word_trace(const std::string& path)
{
  std::ifstream in = open_input(path);
  return parse_word_trace(in, path);
}

CorrectionResult measure_correction(const std::vector<PhasePoint>& phase,
                                    const std::vector<TraceLine>& trace, double ref_period)
{
  if (phase.empty())
    throw Error("phase dump holds no compared edge");
  if (!(ref_period > 0.0))
    throw Error("reference period must be positive");
  for (std::size_t i = 1; i < trace.size(); ++i)
    if (!(trace[i].time > trace[i - 1].time))
      throw Error("trace time does not increase at " + time_text(trace[i].time));

  const double start = phase.front().time;
  const double error = phase.front().error;
  // The word is captured half a period after the edge and the new code applied at the next
  // rising edge, so the trace line at t0 + 2P is the first to show it
  const double applied_by = start + 2.0 * ref_period;

  // Last lines before the edge and by the time the new code is applied
  const TraceLine* before = nullptr;
  const TraceLine* after = nullptr;
  for (const TraceLine& line : trace) {
    if (line.time < start)
      before = &line;
    if (line.time <= applied_by)
      after = &line;
  }
  if (before == nullptr)
    throw Error("no trace line before the first compared edge at " + time_text(start));
  if (after == nullptr || !(after->time > start))
    throw Error("no trace line after the first compared edge at " + time_text(start) +
                " and by " + time_text(applied_by));

  CorrectionResult result;
  result.start_error_ps = error * 1e12;
  result.fine_before = before->fine;
  result.fine_after = after->fine;
  result.correction_codes = after->fine - before->fine;
  result.correction_right =
      (result.correction_codes > 0 && error > 0.0) || (result.correction_codes < 0 && error < 0.0);
  return result;
}

}  // namespace whelk::measure
