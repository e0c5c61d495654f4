#include <algorithm>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/count.hpp"

using namespace whelk::measure;

namespace {

constexpr double clock_period = 1e-9;
constexpr int ratio = 10;
constexpr int periods = 6;
constexpr double divided_start = 0.5e-9;

struct Edges {
  std::vector<double> clock;
  std::vector<double> divided;
};

double divided_edge(int k)
{
  return divided_start + k * ratio * clock_period;
}

// Every divided period holds exactly ratio clock edges, with one more clock edge before
// the first divided edge and two after the last
Edges divider_edges()
{
  Edges edges;
  for (int j = 0; j < ratio * periods + 3; ++j)
    edges.clock.push_back(0.2e-9 + j * clock_period);
  for (int k = 0; k <= periods; ++k)
    edges.divided.push_back(divided_edge(k));
  return edges;
}

void insert_sorted(std::vector<double>& edges, double t)
{
  edges.insert(std::upper_bound(edges.begin(), edges.end(), t), t);
}

// Clock edge number n counted from the start of divided period k
void drop_edge(std::vector<double>& edges, int k, int n)
{
  const auto first = std::lower_bound(edges.begin(), edges.end(), divided_edge(k));
  edges.erase(first + n);
}

}  // namespace

int main()
{
  // Clean divide by 10
  {
    const Edges edges = divider_edges();
    const CountResult result = count_clock_edges(edges.clock, edges.divided);
    check::that(result.periods == periods, "periods");
    check::that(result.count_min == ratio, "count_min of a clean divider");
    check::that(result.count_max == ratio, "count_max of a clean divider");
    check::that(result.clock_edges == ratio * periods + 3, "clock_edges include those outside the periods");
    check::that(result.divided_edges == periods + 1, "divided_edges");
  }

  // A dropped clock edge in the first and in the last period
  for (int k : {0, periods - 1}) {
    Edges edges = divider_edges();
    drop_edge(edges.clock, k, 4);
    const CountResult result = count_clock_edges(edges.clock, edges.divided);
    const std::string where = " with an edge dropped in period " + std::to_string(k);
    check::that(result.count_min == ratio - 1, "count_min" + where);
    check::that(result.count_max == ratio, "count_max" + where);
    check::that(result.clock_edges == ratio * periods + 2, "clock_edges" + where);
  }

  // An extra clock edge in the first and in the last period
  for (int k : {0, periods - 1}) {
    Edges edges = divider_edges();
    insert_sorted(edges.clock, divided_edge(k) + 0.05e-9);
    const CountResult result = count_clock_edges(edges.clock, edges.divided);
    const std::string where = " with an extra edge in period " + std::to_string(k);
    check::that(result.count_min == ratio, "count_min" + where);
    check::that(result.count_max == ratio + 1, "count_max" + where);
  }

  // Both a short and a long period, in both orders
  for (bool short_first : {true, false}) {
    Edges edges = divider_edges();
    const int short_period = short_first ? 1 : periods - 2;
    const int long_period = short_first ? periods - 2 : 1;
    drop_edge(edges.clock, short_period, 0);
    insert_sorted(edges.clock, divided_edge(long_period) + 0.05e-9);
    const CountResult result = count_clock_edges(edges.clock, edges.divided);
    check::that(result.count_min == ratio - 1 && result.count_max == ratio + 1,
                short_first ? "short period before the long one" : "long period before the short one");
  }

  // An edge on d(i) belongs to period i, one on d(i+1) to the next
  {
    std::vector<double> clock;
    for (int j = 0; j < ratio; ++j)
      clock.push_back(j * clock_period);
    const CountResult starting = count_clock_edges(clock, {0.0, ratio * clock_period});
    check::that(starting.count_min == ratio, "edge on the opening divided edge counts");
    clock.erase(clock.begin());
    clock.push_back(ratio * clock_period);
    const CountResult ending = count_clock_edges(clock, {0.0, ratio * clock_period});
    check::that(ending.count_max == ratio - 1, "edge on the closing divided edge does not count");
  }

  // Swapped clocks
  {
    const Edges edges = divider_edges();
    const CountResult result = count_clock_edges(edges.divided, edges.clock);
    check::that(result.count_min == 0 && result.count_max == 1, "clocks swapped");
    check::that(result.periods == ratio * periods + 2, "periods with clocks swapped");
  }

  // No clock edges at all still gives a figure
  {
    const CountResult result = count_clock_edges({}, divider_edges().divided);
    check::that(result.count_min == 0 && result.count_max == 0, "dead clock");
  }

  // Failures
  {
    const Edges edges = divider_edges();
    check::fails([&] { count_clock_edges(edges.clock, {divided_start}); }, "one divided edge");
    check::fails([&] { count_clock_edges(edges.clock, {}); }, "no divided edge");
    const std::vector<double> backwards(edges.clock.rbegin(), edges.clock.rend());
    check::fails([&] { count_clock_edges(backwards, edges.divided); }, "clock edges out of order");
    check::fails([&] { count_clock_edges(edges.clock, {2e-9, 1e-9}); }, "divided edges out of order");
  }

  return check::result();
}
