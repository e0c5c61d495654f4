#include "meta/metamodel.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>

#include "measure/waveform.hpp"
#include "meta/stepwise.hpp"

namespace whelk::meta {

namespace {

const char* const magic = "whelk_metamodel 1";

std::size_t count_field(const std::string& text, const std::string& place)
{
  const double value = number_field(text, place);
  if (value < 0 || value != std::floor(value))
    throw Error(place + "'" + text + "' is not a count");
  return static_cast<std::size_t>(value);
}

std::string format(double value)
{
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.17g", value);
  return buffer;
}

// Ranges come from the plan, which holds at most ten digits
std::string short_format(double value)
{
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.10g", value);
  return buffer;
}

}  // namespace

std::string response_name(Response response)
{
  return response == Response::log_frequency ? "log_frequency_mhz" : "frequency_mhz";
}

Response parse_response(const std::string& name)
{
  if (name == "log_frequency_mhz" || name == "log")
    return Response::log_frequency;
  if (name == "frequency_mhz" || name == "frequency")
    return Response::frequency;
  throw Error("unknown response '" + name + "' (log or frequency)");
}

bool held_out(int index)
{
  return index % 3 == 2;
}

ResidualFigures residual_figures(const std::vector<double>& residuals, const std::vector<int>& indices)
{
  if (residuals.size() != indices.size())
    throw Error("residual and index counts differ");
  if (residuals.size() < 2)
    throw Error("at least 2 residuals are needed for a sigma");

  ResidualFigures figures;
  figures.count = residuals.size();
  const double n = static_cast<double>(residuals.size());
  double sum = 0.0;
  double squares = 0.0;
  for (std::size_t i = 0; i < residuals.size(); ++i) {
    sum += residuals[i];
    squares += residuals[i] * residuals[i];
    if (std::fabs(residuals[i]) > figures.max_error) {
      figures.max_error = std::fabs(residuals[i]);
      figures.worst_index = indices[i];
    }
  }
  figures.bias = sum / n;
  figures.rmse = std::sqrt(squares / n);
  double spread = 0.0;
  for (double r : residuals)
    spread += (r - figures.bias) * (r - figures.bias);
  figures.sigma = std::sqrt(spread / (n - 1.0));
  if (figures.worst_index < 0)
    figures.worst_index = indices.front();
  return figures;
}

Metamodel Metamodel::fit(const SampleSet& samples, Response response, const DegreeLimits& limits,
                         double p_enter)
{
  if (!samples.measured)
    throw Error("the samples carry no frequencies");

  Metamodel model;
  model.response_ = response;
  model.ranges_ = samples.ranges;

  auto scaled = [&](const Point& point) {
    Point result;
    for (std::size_t k = 0; k < input_count; ++k)
      result[k] = scale(point[k], samples.ranges[k]);
    return result;
  };
  auto target = [&](double freq_mhz) {
    return response == Response::log_frequency ? std::log(freq_mhz) : freq_mhz;
  };

  std::vector<Point> points;
  std::vector<double> y;
  for (const SampleRow& row : samples.rows)
    if (!held_out(row.index)) {
      points.push_back(scaled(row.point));
      y.push_back(target(row.freq_mhz));
    }

  const StepwiseResult chosen = stepwise(candidate_terms(limits), points, y, p_enter);
  model.terms_ = chosen.terms;
  model.coefficients_ = chosen.coefficients;

  // Errors are taken in MHz whatever the response
  std::vector<double> train_residuals;
  std::vector<int> train_indices;
  std::vector<double> test_residuals;
  std::vector<int> test_indices;
  for (const SampleRow& row : samples.rows) {
    const double r = model.frequency_mhz(row.point[0], row.point[1], row.point[2], row.point[3]) - row.freq_mhz;
    if (held_out(row.index)) {
      test_residuals.push_back(r);
      test_indices.push_back(row.index);
    } else {
      train_residuals.push_back(r);
      train_indices.push_back(row.index);
    }
  }
  if (test_residuals.size() < 2)
    throw Error("fewer than 2 held-out samples");
  model.figures_.samples = samples.rows.size();
  model.figures_.train = train_residuals.size();
  model.figures_.held_out = residual_figures(test_residuals, test_indices);
  model.figures_.train_rmse = residual_figures(train_residuals, train_indices).rmse;
  return model;
}

double Metamodel::polynomial(const Point& point) const
{
  Point scaled;
  for (std::size_t k = 0; k < input_count; ++k) {
    const Range& range = ranges_[k];
    const double margin = 1e-9 * (range.high - range.low);
    if (!(point[k] >= range.low - margin && point[k] <= range.high + margin))
      throw Error(std::string("metamodel: ") + input_names[k] + " = " + format(point[k]) +
                  " lies outside the fitted range " + format(range.low) + " to " + format(range.high));
    scaled[k] = scale(point[k], range);
  }
  double sum = 0.0;
  for (std::size_t j = 0; j < terms_.size(); ++j)
    sum += coefficients_[j] * terms_[j].value(scaled);
  return sum;
}

double Metamodel::frequency_mhz(double coarse, double fine, double vdd, double temp_c) const
{
  const double value = polynomial({coarse, fine, vdd, temp_c});
  return response_ == Response::log_frequency ? std::exp(value) : value;
}

void Metamodel::write(std::ostream& out) const
{
  out << magic << "\n";
  out << "response " << response_name(response_) << "\n";
  for (std::size_t k = 0; k < input_count; ++k)
    out << "range " << input_names[k] << " " << short_format(ranges_[k].low) << " "
        << short_format(ranges_[k].high) << "\n";
  out << "samples " << figures_.samples << "\n";
  out << "train " << figures_.train << "\n";
  out << "held_out " << figures_.held_out.count << "\n";
  out << "rmse_mhz " << format(figures_.held_out.rmse) << "\n";
  out << "sigma_mhz " << format(figures_.held_out.sigma) << "\n";
  out << "bias_mhz " << format(figures_.held_out.bias) << "\n";
  out << "max_error_mhz " << format(figures_.held_out.max_error) << "\n";
  out << "worst_sample " << figures_.held_out.worst_index << "\n";
  out << "train_rmse_mhz " << format(figures_.train_rmse) << "\n";
  out << "terms " << terms_.size() << "\n";
  for (std::size_t j = 0; j < terms_.size(); ++j) {
    out << "term";
    for (int p : terms_[j].power)
      out << " " << p;
    out << " " << format(coefficients_[j]) << "\n";
  }
  out << "end\n";
}

Metamodel Metamodel::read(std::istream& in)
{
  return read(in, "fit file");
}

Metamodel Metamodel::read_file(const std::string& path)
{
  std::ifstream in = measure::open_input(path);
  return read(in, path);
}

Metamodel Metamodel::read(std::istream& in, const std::string& source)
{
  Metamodel model;
  std::size_t line_number = 0;
  const std::string first = measure::first_line(in, source, line_number);
  if (first != magic)
    throw Error(source + ":" + std::to_string(line_number) + ": not a fit file (expected '" + magic + "')");

  const std::vector<std::string> keys = {"response", "samples",       "train",     "held_out",
                                         "rmse_mhz", "sigma_mhz",     "bias_mhz",  "max_error_mhz",
                                         "worst_sample", "train_rmse_mhz", "terms"};
  std::map<std::string, std::string> values;
  std::array<bool, input_count> have_range{};
  std::size_t term_count = 0;
  bool ended = false;
  std::string line;
  while (std::getline(in, line)) {
    ++line_number;
    const std::string place = source + ":" + std::to_string(line_number) + ": ";
    if (measure::blank_line(line) || line[0] == '#')
      continue;
    if (ended)
      throw Error(place + "text after 'end'");
    const std::vector<std::string> fields = measure::split_fields(line);
    const std::string& key = fields[0];

    if (key == "end") {
      if (fields.size() != 1)
        throw Error(place + "'end' stands alone");
      ended = true;
    } else if (key == "range") {
      read_range_line(fields, place, model.ranges_, have_range);
    } else if (key == "term") {
      if (values.count("terms") == 0)
        throw Error(place + "term before the 'terms' count");
      if (fields.size() != 2 + input_count)
        throw Error(place + "expected 'term' with " + std::to_string(input_count) + " powers and a coefficient");
      Term term;
      for (std::size_t k = 0; k < input_count; ++k) {
        const std::size_t power = count_field(fields[1 + k], place);
        if (power > 9)
          throw Error(place + "power " + fields[1 + k] + " is too high");
        term.power[k] = static_cast<int>(power);
      }
      if (std::find(model.terms_.begin(), model.terms_.end(), term) != model.terms_.end())
        throw Error(place + "term " + term_name(term) + " given twice");
      model.terms_.push_back(term);
      model.coefficients_.push_back(number_field(fields[1 + input_count], place));
    } else if (std::find(keys.begin(), keys.end(), key) != keys.end()) {
      if (fields.size() != 2)
        throw Error(place + "expected '" + key + " VALUE'");
      if (!values.emplace(key, fields[1]).second)
        throw Error(place + key + " given twice");
      if (key == "terms")
        term_count = count_field(fields[1], place);
    } else {
      throw Error(place + "unknown key '" + key + "'");
    }
  }

  if (!ended)
    throw Error(source + ": no 'end' line, the file is cut short");
  for (const std::string& key : keys)
    if (values.count(key) == 0)
      throw Error(source + ": no '" + key + "' line");
  require_ranges(have_range, source);
  if (model.terms_.size() != term_count || term_count == 0)
    throw Error(source + ": " + std::to_string(model.terms_.size()) + " term lines against a count of " +
                std::to_string(term_count));

  const std::string where = source + ": ";
  model.response_ = parse_response(values["response"]);
  model.figures_.samples = count_field(values["samples"], where);
  model.figures_.train = count_field(values["train"], where);
  model.figures_.held_out.count = count_field(values["held_out"], where);
  model.figures_.held_out.rmse = number_field(values["rmse_mhz"], where);
  model.figures_.held_out.sigma = number_field(values["sigma_mhz"], where);
  model.figures_.held_out.bias = number_field(values["bias_mhz"], where);
  model.figures_.held_out.max_error = number_field(values["max_error_mhz"], where);
  model.figures_.held_out.worst_index = static_cast<int>(count_field(values["worst_sample"], where));
  model.figures_.train_rmse = number_field(values["train_rmse_mhz"], where);
  if (model.figures_.train + model.figures_.held_out.count != model.figures_.samples)
    throw Error(where + "train and held-out counts do not add up to the samples");
  return model;
}

}  // namespace whelk::meta
