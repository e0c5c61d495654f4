// Loop runs of whelk_model, each giving 'name = value' figures
#pragma once

#include <cstdint>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "sim/blocks.hpp"
#include "sim/params.hpp"

namespace whelk::sim {

struct Blocks {
  Parameters parameters;
  std::unique_ptr<const Dco> dco_model;
  const Dco& dco;
  Tdc tdc;
  DividerModel divider;
  double vdd = 0.0;
  double temp_c = 0.0;

  // The DCO is the parameter file's table unless a model is given
  explicit Blocks(const Parameters& values, std::unique_ptr<const Dco> dco = nullptr);
};

using Figures = std::vector<std::pair<std::string, std::string>>;

Figures run_settle(const Blocks& blocks, std::uint64_t seed, const std::string& dump, const std::string& compare,
                   const std::vector<long>& restored);
// fine_quantized false drives the DCO from the filter's unrounded code, to
// tell the fine-DAC quantization apart from the rest of the loop
Figures run_bandwidth(const Blocks& blocks, std::uint64_t seed, bool sigma_delta, bool fine_quantized);
Figures run_jitter(const Blocks& blocks, std::uint64_t seed, bool sigma_delta);
Figures run_relock(const Blocks& blocks, std::uint64_t seed);
Figures run_coldstart(const Blocks& blocks, std::uint64_t seed);
Figures run_calibration(const Blocks& blocks, std::uint64_t seed);
Figures run_coldstart_die(const Blocks& blocks, std::uint64_t seed);
Figures run_die_sweep(const Blocks& blocks, std::uint64_t seed);
Figures run_fill(const Blocks& blocks, std::uint64_t seed);

}  // namespace whelk::sim
