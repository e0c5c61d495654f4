#pragma once

#include <cstddef>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "measure/error.hpp"

namespace whelk::tools {

using whelk::measure::Error;

// Options of one command, given as '--name value' or '--name=value', each
// from the allowed set and at most once, with at most one input file
class Options {
public:
  Options(const std::vector<std::string>& arguments, const std::set<std::string>& allowed, bool wants_file = true);

  const std::string& file() const { return file_; }
  bool has(const std::string& name) const;

  // The forms without a fallback throw when the option is missing
  std::string text(const std::string& name) const;
  std::string text(const std::string& name, const std::string& fallback) const;
  double number(const std::string& name) const;
  double number(const std::string& name, double fallback) const;
  double positive(const std::string& name) const;
  std::size_t count(const std::string& name, std::size_t fallback) const;

private:
  std::string file_;
  std::map<std::string, std::string> values_;
};

// Figures of a command, printed as 'name = value' lines
using Figures = std::vector<std::pair<std::string, std::string>>;

// Prints the figures on stdout and gives the exit status, 2 when stdout failed
int print_figures(const Figures& figures);

// Number with the given significant digits
std::string format_number(double value, int digits);

// Prints the usage on stdout when the only argument is --help or -h
inline bool print_help_if_asked(int argc, char** argv, void (*usage)(std::FILE*))
{
  if (argc != 2 || (std::string(argv[1]) != "--help" && std::string(argv[1]) != "-h"))
    return false;
  usage(stdout);
  return true;
}

// Writes a file through the writer, which is given the open stream
template <class Writer>
void write_file(const std::string& path, Writer&& writer)
{
  std::ofstream out(path);
  if (!out)
    throw Error(path + ": cannot write");
  writer(out);
  out.close();
  if (!out)
    throw Error(path + ": write failed");
}

}  // namespace whelk::tools
