// Self-checking bench of whelk_ctrl around the loop model
#pragma once

#include <cstdint>
#include <functional>
#include <string>
#include <vector>

#include "sim/params.hpp"

namespace whelk::logic {

struct Result {
  std::string name;
  bool pass = false;
  std::string reason;  // first failed condition, for a miss
  std::string notes;  // measured figures
};

struct Options {
  std::vector<std::string> only;  // scenario names, all when empty
  bool plant = false;  // expect the cold start one ratio too high
  std::uint64_t seed = 0;  // added to the seed of every scenario
};

std::vector<std::string> scenario_names();

// Runs the scenarios and hands every result to report as soon as it is known
void run_bench(const sim::Parameters& parameters, const Options& options,
               const std::function<void(const Result&)>& report);

}  // namespace whelk::logic
