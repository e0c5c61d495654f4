// Self-checking bench of whelk_ctrl closed around the loop model
#include <cstdio>
#include <exception>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "logic/bench.hpp"
#include "tools/options.hpp"

namespace {

void usage(std::FILE* out)
{
  std::fputs(
      "usage: whelk_logic PARAMETERS [--only SCENARIO[,SCENARIO...]] [--seed S] [--plant]\n"
      "  PARAMETERS is the loop model's parameter file (tests/cases/model_tt.txt).\n"
      "  Prints 'PASS name' or 'MISS name: reason' for every check, then\n"
      "  'failures = N' and 'checks = M'. Measured figures go to stderr.\n"
      "  --only     run the named scenarios alone\n"
      "  --seed S   added to every scenario's own noise seed (0)\n"
      "  --plant    expect each cold start at one ratio too high, so that every\n"
      "             cold-start check must miss\n",
      out);
  std::fputs("  scenarios:", out);
  for (const std::string& name : whelk::logic::scenario_names())
    std::fprintf(out, " %s", name.c_str());
  std::fputs("\n", out);
}

}  // namespace

int main(int argc, char** argv)
{
  try {
    if (whelk::tools::print_help_if_asked(argc, argv, usage))
      return 0;
    if (argc < 2) {
      usage(stderr);
      return 2;
    }
    whelk::logic::Options options;
    for (int i = 2; i < argc; ++i) {
      const std::string arg = argv[i];
      if (arg == "--plant") {
        options.plant = true;
      } else if (arg == "--seed" && i + 1 < argc) {
        const std::string text = argv[++i];
        if (text.empty() || text.size() > 18 || text.find_first_not_of("0123456789") != std::string::npos)
          throw std::invalid_argument("--seed takes a whole number, not '" + text + "'");
        options.seed = std::stoull(text);
      } else if (arg == "--only" && i + 1 < argc) {
        std::stringstream list(argv[++i]);
        std::string name;
        while (std::getline(list, name, ','))
          if (!name.empty())
            options.only.push_back(name);
      } else {
        std::fprintf(stderr, "whelk_logic: unknown option %s\n", arg.c_str());
        usage(stderr);
        return 2;
      }
    }

    const whelk::sim::Parameters parameters = whelk::sim::Parameters::read(argv[1]);
    long failures = 0, checks = 0;
    whelk::logic::run_bench(parameters, options, [&](const whelk::logic::Result& result) {
      ++checks;
      if (result.pass) {
        std::printf("PASS %s\n", result.name.c_str());
      } else {
        ++failures;
        std::printf("MISS %s: %s\n", result.name.c_str(), result.reason.c_str());
      }
      std::fflush(stdout);
      if (!result.notes.empty())
        std::fprintf(stderr, "  %s: %s\n", result.name.c_str(), result.notes.c_str());
    });
    if (checks == 0)
      throw std::runtime_error("no check ran");
    std::printf("failures = %ld\nchecks = %ld\n", failures, checks);
    return 0;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "whelk_logic: %s\n", error.what());
    return 1;
  }
}
