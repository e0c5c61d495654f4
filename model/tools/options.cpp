#include "tools/options.hpp"

#include <cmath>
#include <cstdio>
#include <iostream>

#include "measure/waveform.hpp"

namespace whelk::tools {

Options::Options(const std::vector<std::string>& arguments, const std::set<std::string>& allowed, bool wants_file)
{
  for (std::size_t i = 0; i < arguments.size(); ++i) {
    const std::string& argument = arguments[i];
    if (argument.rfind("--", 0) != 0) {
      if (!wants_file || !file_.empty())
        throw Error("unexpected argument '" + argument + "'");
      file_ = argument;
      continue;
    }

    std::string name = argument.substr(2);
    std::string value;
    const std::size_t equals = name.find('=');
    if (equals != std::string::npos) {
      value = name.substr(equals + 1);
      name.erase(equals);
    }
    if (allowed.count(name) == 0)
      throw Error("unknown option --" + name);
    if (equals == std::string::npos) {
      if (i + 1 >= arguments.size())
        throw Error("option --" + name + " needs a value");
      value = arguments[++i];
    }
    if (!values_.emplace(name, value).second)
      throw Error("option --" + name + " given twice");
  }
  if (wants_file && file_.empty())
    throw Error("no input file given");
}

bool Options::has(const std::string& name) const
{
  return values_.count(name) != 0;
}

std::string Options::text(const std::string& name) const
{
  const auto found = values_.find(name);
  if (found == values_.end())
    throw Error("option --" + name + " is required");
  return found->second;
}

std::string Options::text(const std::string& name, const std::string& fallback) const
{
  return has(name) ? text(name) : fallback;
}

double Options::number(const std::string& name) const
{
  const std::string value = text(name);
  double result = 0.0;
  if (!whelk::measure::parse_number(value, result))
    throw Error("option --" + name + " value '" + value + "' is not a number");
  return result;
}

double Options::number(const std::string& name, double fallback) const
{
  return has(name) ? number(name) : fallback;
}

double Options::positive(const std::string& name) const
{
  const double value = number(name);
  if (value <= 0.0)
    throw Error("option --" + name + " must be positive");
  return value;
}

std::size_t Options::count(const std::string& name, std::size_t fallback) const
{
  if (!has(name))
    return fallback;
  const double value = number(name);
  if (value < 0 || value != std::floor(value) || value > 1e9)
    throw Error("option --" + name + " must be a whole number");
  return static_cast<std::size_t>(value);
}

int print_figures(const Figures& figures)
{
  for (const auto& [name, value] : figures)
    std::cout << name << " = " << value << '\n';
  std::cout.flush();
  return std::cout ? 0 : 2;
}

std::string format_number(double value, int digits)
{
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
  return buffer;
}

}  // namespace whelk::tools
