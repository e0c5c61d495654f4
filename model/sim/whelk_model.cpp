// Event-driven loop model of whelk around the Verilated controller
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <memory>
#include <stdexcept>
#include <sstream>
#include <string>
#include <vector>

#include "sim/runs.hpp"
#include "tools/options.hpp"

#ifdef WHELK_HAVE_METAMODEL
#include "meta/metamodel.hpp"
#endif

namespace {

void usage(std::FILE* out)
{
  std::fputs(
      "usage: whelk_model RUN PARAMETERS [options]\n"
      "  RUN is one of:\n"
      "    settle       300 ps start error from the loop bench's restored entry, N = 10,\n"
      "                 then a reference modulation below half a TDC step\n"
      "    bandwidth    -3 dB bandwidth and peaking over N = 5..10, calibrated and design gains\n"
      "    jitter       integrated jitter 10 kHz to 50 MHz at 1.0 GHz, by source\n"
      "    relock       wakes and moves from stored codes with the die 10 C away\n"
      "    coldstart    reset release to the lock flag at N = 5..10\n"
      "    calibration  TDC step and DCO gain calibration errors over start phases\n"
      "    coldstart_die  cold starts at N = 5 with the die up to 10 C from the corner\n"
      "    die_sweep    cold starts at N = 5..10 with the die -10 to +10 C from the corner\n"
      "                 in 0.1 C steps: r error and lock of each\n"
      "    fill         cold start at N = 10, the table fill, and the lock back at home\n"
      "  Every run drives whelk_ctrl.\n"
      "  PARAMETERS is a file of 'name value' lines from the corner's block benches.\n"
      "  --seed S    seed of the noise sources (1)\n"
      "  --dump F    settle only: phase error, fine code and lock flag a cycle\n"
      "  --compare F settle only: the settling run's phase error dump, whose\n"
      "              modulation transfer is compared with the model's\n"
      "  --entry \"R C SPACING COARSE ACC KP KI\"  settle only: the entry that the\n"
      "              loop bench restores, in register encodings\n"
      "  --sigma-delta on|off  bandwidth and jitter: the controller's fine-code\n"
      "              sigma-delta (on, its reset value)\n"
      "  --fine-quantization on|off  bandwidth: off drives the DCO from the\n"
      "              filter's unrounded code (on)\n"
      "  --metamodel F  DCO from a fitted metamodel file instead of the band table\n"
      "Figures are printed as 'name = value' lines.\n",
      out);
}

}  // namespace

int main(int argc, char** argv)
{
  try {
    if (whelk::tools::print_help_if_asked(argc, argv, usage))
      return 0;
    if (argc < 3)
      throw std::invalid_argument("a run and a parameter file are needed");
    const std::string run = argv[1];
    const std::string path = argv[2];
    std::uint64_t seed = 1;
    std::string dump;
    std::string compare;
    std::vector<long> entry;
    bool sigma_delta = true;
    bool fine_quantized = true;
    std::string metamodel;
    for (int i = 3; i < argc; ++i) {
      const std::string arg = argv[i];
      if (i + 1 >= argc)
        throw std::invalid_argument("missing value after " + arg);
      const std::string value = argv[++i];
      if (arg == "--seed") {
        char* end = nullptr;
        seed = std::strtoull(value.c_str(), &end, 10);
        if (value.empty() || *end != '\0' || value[0] == '-')
          throw std::invalid_argument("not a seed: " + value);
      } else if (arg == "--dump" && run == "settle") {
        dump = value;
      } else if (arg == "--compare" && run == "settle") {
        compare = value;
      } else if (arg == "--entry" && run == "settle") {
        std::istringstream fields(value);
        std::string field;
        while (fields >> field) {
          char* end = nullptr;
          const long number = std::strtol(field.c_str(), &end, 10);
          if (*end != '\0')
            throw std::invalid_argument("not a whole number in --entry: " + field);
          entry.push_back(number);
        }
      } else if (arg == "--sigma-delta" && (run == "bandwidth" || run == "jitter") && (value == "on" || value == "off")) {
        sigma_delta = value == "on";
      } else if (arg == "--metamodel") {
        metamodel = value;
      } else if (arg == "--fine-quantization" && run == "bandwidth" && (value == "on" || value == "off")) {
        fine_quantized = value == "on";
      } else {
        throw std::invalid_argument("unknown option " + arg + " for " + run);
      }
    }

    std::unique_ptr<const whelk::sim::Dco> dco;
    if (!metamodel.empty()) {
#ifdef WHELK_HAVE_METAMODEL
      dco = std::make_unique<const whelk::sim::MetamodelDco<whelk::meta::Metamodel>>(
          whelk::meta::Metamodel::read_file(metamodel));
#else
      throw std::runtime_error("this build has no DCO metamodel library");
#endif
    }
    const whelk::sim::Blocks blocks(whelk::sim::Parameters::read(path), std::move(dco));
    whelk::sim::Figures figures;
    if (run == "settle")
      figures = whelk::sim::run_settle(blocks, seed, dump, compare, entry);
    else if (run == "bandwidth")
      figures = whelk::sim::run_bandwidth(blocks, seed, sigma_delta, fine_quantized);
    else if (run == "jitter")
      figures = whelk::sim::run_jitter(blocks, seed, sigma_delta);
    else if (run == "relock")
      figures = whelk::sim::run_relock(blocks, seed);
    else if (run == "coldstart")
      figures = whelk::sim::run_coldstart(blocks, seed);
    else if (run == "calibration")
      figures = whelk::sim::run_calibration(blocks, seed);
    else if (run == "coldstart_die")
      figures = whelk::sim::run_coldstart_die(blocks, seed);
    else if (run == "die_sweep")
      figures = whelk::sim::run_die_sweep(blocks, seed);
    else if (run == "fill")
      figures = whelk::sim::run_fill(blocks, seed);
    else
      throw std::invalid_argument("unknown run " + run);

    for (const auto& [name, value] : figures)
      std::printf("%s = %s\n", name.c_str(), value.c_str());
    return 0;
  } catch (const std::invalid_argument& error) {
    std::fprintf(stderr, "whelk_model: %s\n", error.what());
    usage(stderr);
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "whelk_model: %s\n", error.what());
    return 1;
  }
}
