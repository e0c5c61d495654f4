#pragma once

#include <vector>

namespace whelk::measure {

enum class Edge { rising, falling };

// The step from before to after crosses level in the given direction
inline bool crosses(double before, double after, double level, Edge edge)
{
  return edge == Edge::rising ? (before < level && after >= level) : (before > level && after <= level);
}

// Times where value crosses level in the given direction, linearly interpolated, at or after from
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, double from);

// Value at time t by linear interpolation; t must lie inside the record
double value_at(const std::vector<double>& time, const std::vector<double>& value, double t);

// Logic level at time t against a threshold
bool logic_at(const std::vector<double>& time, const std::vector<double>& value, double t,
              double threshold);

}  // namespace whelk::measure
