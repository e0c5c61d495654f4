#pragma once

#include <vector>

namespace whelk::measure {

struct CountResult {
  int periods = 0;
  int count_min = 0;
  int count_max = 0;
  int clock_edges = 0;
  int divided_edges = 0;
};

// Clock edges t with d_i <= t < d_i+1 for each pair of consecutive divided edges, both lists in time order
CountResult count_clock_edges(const std::vector<double>& clock_edges,
                              const std::vector<double>& divided_edges);

}  // namespace whelk::measure
