#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "sim/params.hpp"
#include "sim/runs.hpp"

using whelk::sim::Blocks;
using whelk::sim::Parameters;

namespace {

std::vector<std::string> lines_of(const std::string& path)
{
  std::ifstream in(path);
  std::vector<std::string> lines;
  std::string line;
  while (std::getline(in, line))
    lines.push_back(line);
  return lines;
}

std::string joined(const std::vector<std::string>& lines, std::size_t skip)
{
  std::string text;
  for (std::size_t i = 0; i < lines.size(); ++i)
    if (i != skip)
      text += lines[i] + "\n";
  return text;
}

}  // namespace

int main()
{
  // well-formed file
  const Parameters good = Parameters::parse("# note\n\nalpha 1.5\nbeta -2e-3\n  gamma 7  \n", "good");
  check::near(good.number("alpha"), 1.5, 0.0, "alpha");
  check::near(good.number("beta"), -2e-3, 0.0, "beta");
  check::that(good.integer("gamma") == 7, "gamma as a whole number");
  check::fails([&] { good.number("delta"); }, "missing name");
  check::fails([&] { good.positive("beta"); }, "negative where positive is needed");
  check::fails([&] { good.integer("alpha"); }, "fraction where a whole number is needed");

  // garbled lines
  check::fails([] { Parameters::parse("alpha 1.5x\n", "t"); }, "number with a suffix");
  check::fails([] { Parameters::parse("alpha one\n", "t"); }, "word for a number");
  check::fails([] { Parameters::parse("alpha\n", "t"); }, "name without a value");
  check::fails([] { Parameters::parse("alpha 1 2\n", "t"); }, "two values");
  check::fails([] { Parameters::parse("alpha 1\nalpha 2\n", "t"); }, "name given twice");
  check::fails([] { Parameters::parse("alpha nan\n", "t"); }, "not a number");
  check::fails([] { Parameters::parse("alpha inf\n", "t"); }, "infinite");
  check::fails([] { Parameters::parse("alpha 1e999\n", "t"); }, "out of range");
  check::fails([] { Parameters::parse("# nothing\n\n", "t"); }, "empty file");
  check::fails([] { Parameters::read("no_such_parameters.txt"); }, "missing file");
  check::fails([] { Parameters::read(WHELK_CASES "/model_garbled.txt"); }, "garbled case file");

  // The provisional tt file builds the blocks, and every line it holds is needed
  const std::string path = WHELK_CASES "/model_tt.txt";
  Blocks blocks(Parameters::read(path));
  check::near(blocks.vdd, 1.2, 0.0, "tt supply");
  const std::vector<std::string> lines = lines_of(path);
  int required = 0;
  for (std::size_t i = 0; i < lines.size(); ++i) {
    std::istringstream words(lines[i]);
    std::string name;
    if (!(words >> name) || name[0] == '#')
      continue;
    ++required;
    check::fails([&] { Blocks(Parameters::parse(joined(lines, i), "tt without " + name)); },
                 "tt file without " + name);
  }
  check::that(required == 64 + 19, "tt file holds 83 parameters, has " + std::to_string(required));

  // values that parse but make no block
  std::vector<std::string> swapped = lines;
  for (std::string& line : swapped)
    if (line.rfind("dco_fine255_mhz_07 ", 0) == 0)
      line = "dco_fine255_mhz_07 100";
  check::fails([&] { Blocks(Parameters::parse(joined(swapped, lines.size()), "slow band")); },
               "band slower at fine 255");
  return check::result();
}
