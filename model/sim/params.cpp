#include "sim/params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "measure/error.hpp"

namespace whelk::sim {

using measure::Error;

Parameters Parameters::parse(const std::string& text, const std::string& source)
{
  Parameters parameters;
  parameters.source_ = source;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    const std::string where = source + ":" + std::to_string(number);
    std::istringstream words(line);
    std::string name, value, extra;
    if (!(words >> name) || name[0] == '#')
      continue;
    if (!(words >> value))
      throw Error(where + ": no value for " + name);
    if (words >> extra)
      throw Error(where + ": more than a name and a value");

    errno = 0;
    char* end = nullptr;
    const double parsed = std::strtod(value.c_str(), &end);
    if (end == value.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(parsed))
      throw Error(where + ": '" + value + "' is not a number");
    if (!parameters.values_.emplace(name, parsed).second)
      throw Error(where + ": " + name + " given twice");
  }
  if (parameters.values_.empty())
    throw Error(source + ": no parameters");
  return parameters;
}

Parameters Parameters::read(const std::string& path)
{
  std::ifstream in(path);
  if (!in)
    throw Error("can't open parameter file " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return parse(text.str(), path);
}

bool Parameters::has(const std::string& name) const { return values_.count(name) != 0; }

double Parameters::number(const std::string& name) const
{
  const auto found = values_.find(name);
  if (found == values_.end())
    throw Error(source_ + ": missing parameter " + name);
  return found->second;
}

double Parameters::positive(const std::string& name) const
{
  const double value = number(name);
  if (!(value > 0.0))
    throw Error(source_ + ": " + name + " must be positive");
  return value;
}

int Parameters::integer(const std::string& name) const
{
  const double value = number(name);
  if (value != std::floor(value) || std::fabs(value) > 1e9)
    throw Error(source_ + ": " + name + " must be a whole number");
  return static_cast<int>(value);
}

void Parameters::set(const std::string& name, double value) { values_[name] = value; }

void Parameters::remove_prefix(const std::string& prefix)
{
  for (auto it = values_.lower_bound(prefix); it != values_.end() && it->first.compare(0, prefix.size(), prefix) == 0;)
    it = values_.erase(it);
}

}  // namespace whelk::sim
