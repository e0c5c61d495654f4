#include "measure/power.hpp"

#include <string>

#include "measure/edges.hpp"
#include "measure/error.hpp"

namespace whelk::measure {

double mean_over(const std::vector<double>& time, const std::vector<double>& value, double from,
                 double to)
{
  if (!(to > from))
    throw Error("window end must be after its start");
  if (time.empty() || from < time.front() || to > time.back())
    throw Error("window " + time_text(from) + " to " + time_text(to) + " lies outside the record " +
                (time.empty() ? std::string() : time_text(time.front()) + " to " + time_text(time.back())));

  double integral = 0.0;
  double t_last = from;
  double v_last = value_at(time, value, from);
  for (std::size_t i = 0; i < time.size(); ++i) {
    if (time[i] <= from)
      continue;
    if (time[i] >= to)
      break;
    integral += 0.5 * (v_last + value[i]) * (time[i] - t_last);
    t_last = time[i];
    v_last = value[i];
  }
  integral += 0.5 * (v_last + value_at(time, value, to)) * (to - t_last);
  return integral / (to - from);
}

double supply_power_mw(const std::vector<double>& time, const std::vector<double>& current,
                       double vdd, double from, double to)
{
  return -vdd * mean_over(time, current, from, to) * 1e3;
}

}  // namespace whelk::measure
