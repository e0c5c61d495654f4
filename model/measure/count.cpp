#include "measure/count.hpp"

#include <algorithm>
#include <iterator>
#include <string>

#include "measure/error.hpp"

namespace whelk::measure {

CountResult count_clock_edges(const std::vector<double>& clock_edges,
                              const std::vector<double>& divided_edges)
{
  if (divided_edges.size() < 2)
    throw Error("only " + std::to_string(divided_edges.size()) +
                " divided-clock edges, so no complete divided period");
  if (!std::is_sorted(clock_edges.begin(), clock_edges.end()) ||
      !std::is_sorted(divided_edges.begin(), divided_edges.end()))
    throw Error("edges are not in time order");

  CountResult result;
  result.periods = static_cast<int>(divided_edges.size() - 1);
  result.clock_edges = static_cast<int>(clock_edges.size());
  result.divided_edges = static_cast<int>(divided_edges.size());

  // lower_bound keeps an edge landing exactly on d_i in period i
  auto start = std::lower_bound(clock_edges.begin(), clock_edges.end(), divided_edges.front());
  for (std::size_t i = 1; i < divided_edges.size(); ++i) {
    const auto end = std::lower_bound(start, clock_edges.end(), divided_edges[i]);
    const int count = static_cast<int>(std::distance(start, end));
    result.count_min = i == 1 ? count : std::min(result.count_min, count);
    result.count_max = i == 1 ? count : std::max(result.count_max, count);
    start = end;
  }
  return result;
}

}  // namespace whelk::measure
