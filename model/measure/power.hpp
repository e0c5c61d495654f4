#pragma once

#include <vector>

namespace whelk::measure {

// Mean of current over [from, to] by the trapezoid rule, with interpolated ends
double mean_over(const std::vector<double>& time, const std::vector<double>& value, double from,
                 double to);

// Mean power in mW drawn from a supply of vdd volts, given ngspice's source current (negative when delivering)
double supply_power_mw(const std::vector<double>& time, const std::vector<double>& current,
                       double vdd, double from, double to);

}  // namespace whelk::measure
