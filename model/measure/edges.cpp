#include "measure/edges.hpp"

#include <algorithm>
#include <iterator>

#include "measure/error.hpp"

namespace whelk::measure {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, double from)
{
  std::vector<double> result;
  for (std::size_t i = 1; i < time.size(); ++i) {
    const double before = value[i - 1];
    const double after = value[i];
    if (!crosses(before, after, level, edge))
      continue;
    const double t = time[i - 1] + (level - before) / (after - before) * (time[i] - time[i - 1]);
    if (t >= from)
      result.push_back(t);
  }
  return result;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
  if (time.empty() || t < time.front() || t > time.back())
    throw Error("time " + time_text(t) + " lies outside the record");

  const auto upper = std::upper_bound(time.begin(), time.end(), t);
  if (upper == time.end())
    return value.back();
  const std::size_t i = static_cast<std::size_t>(std::distance(time.begin(), upper));
  if (i == 0)
    return value.front();
  const double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
  return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

bool logic_at(const std::vector<double>& time, const std::vector<double>& value, double t,
              double threshold)
{
  return value_at(time, value, t) > threshold;
}

}  // namespace whelk::measure
