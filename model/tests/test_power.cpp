#include <vector>

#include "check.hpp"
#include "measure/power.hpp"

using namespace whelk::measure;

int main()
{
  std::vector<double> time;
  for (int i = 0; i <= 100; ++i)
    time.push_back(i * 1e-9 + (i % 3) * 0.1e-9);

  // Constant draw, and the source sign convention
  {
    const std::vector<double> delivering(time.size(), -2e-3);
    const std::vector<double> absorbing(time.size(), 2e-3);
    check::near(supply_power_mw(time, delivering, 1.2, 10.55e-9, 90.25e-9), 2.4, 1e-9, "constant draw");
    check::near(supply_power_mw(time, absorbing, 1.2, 10.55e-9, 90.25e-9), -2.4, 1e-9, "current into the source");
    check::near(supply_power_mw(time, delivering, 1.1, time.front(), time.back()), 2.2, 1e-9, "whole record at 1.1 V");
  }

  // Linear ramp, window ends between samples
  {
    std::vector<double> current;
    for (double t : time)
      current.push_back(-1e-3 - 2e-3 * t / 100e-9);
    const double from = 12.34e-9;
    const double to = 77.7e-9;
    const double mean = -1e-3 - 2e-3 * (from + to) / 2 / 100e-9;
    check::near(mean_over(time, current, from, to), mean, 1e-15, "ramp mean");
    check::near(supply_power_mw(time, current, 1.2, from, to), -1.2 * mean * 1e3, 1e-9, "ramp power");
  }

  // Triangular pulse of 10 mA peak and 2 ns base inside the window
  {
    std::vector<double> pulse_time = {0.0, 40e-9, 41e-9, 42e-9, 100e-9};
    std::vector<double> current = {0.0, 0.0, -10e-3, 0.0, 0.0};
    check::near(supply_power_mw(pulse_time, current, 1.2, 20e-9, 60e-9), 1.2 * 10e-3 * 1e-9 / 40e-9 * 1e3, 1e-9,
                "pulse charge");
    check::near(supply_power_mw(pulse_time, current, 1.2, 41e-9, 42e-9), 1.2 * 5e-3 * 1e3, 1e-9, "half pulse");
  }

  // Windows outside the record
  const std::vector<double> flat(time.size(), -1e-3);
  check::fails([&] { supply_power_mw(time, flat, 1.2, -1e-9, 50e-9); }, "window starts before the record");
  check::fails([&] { supply_power_mw(time, flat, 1.2, 10e-9, 200e-9); }, "window ends after the record");
  check::fails([&] { supply_power_mw(time, flat, 1.2, 50e-9, 50e-9); }, "empty window");
  check::fails([&] { supply_power_mw(time, flat, 1.2, 60e-9, 50e-9); }, "reversed window");

  return check::result();
}
