#pragma once

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>

#include "check.hpp"

// Runs a command-line tool as its own process and reads back what it printed
namespace cli {

inline std::string tool;

// The command-line tests share one working folder and run side by side, so
// each sends the tool's output to files of its own name.
inline std::string scratch;

struct Run {
  int status = -1;
  std::string out;
  std::string err;
};

// Takes the tool's path from the only argument, or prints the usage
inline bool start(int argc, char** argv, const std::string& usage, const std::string& scratch_name)
{
  if (argc != 2) {
    std::fprintf(stderr, "usage: %s\n", usage.c_str());
    return false;
  }
  tool = argv[1];
  scratch = scratch_name;
  return true;
}

inline std::string slurp(const std::string& path)
{
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

inline Run run(const std::string& arguments)
{
  const std::string out_path = scratch + "_stdout.txt";
  const std::string err_path = scratch + "_stderr.txt";
  const std::string command = "'" + tool + "' " + arguments + " > " + out_path + " 2> " + err_path;
  const int raw = std::system(command.c_str());
  Run result;
  result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  result.out = slurp(out_path);
  result.err = slurp(err_path);
  return result;
}

// Value of 'name = number' in the output, NaN when absent
inline double figure(const Run& run, const std::string& name)
{
  std::istringstream lines(run.out);
  std::string line;
  const std::string prefix = name + " = ";
  while (std::getline(lines, line))
    if (line.rfind(prefix, 0) == 0)
      return std::stod(line.substr(prefix.size()));
  return std::nan("");
}

inline Run expect_success(const std::string& arguments, const std::string& what)
{
  const Run result = run(arguments);
  check::that(result.status == 0, what + ": exit status 0 (stderr: " + result.err + ")");
  return result;
}

inline void expect_failure(const std::string& arguments, const std::string& what)
{
  const Run result = run(arguments);
  check::that(result.status == 2, what + ": exit status 2, got " + std::to_string(result.status));
  check::that(result.out.empty(), what + ": nothing on stdout, got '" + result.out + "'");
  check::that(!result.err.empty(), what + ": message on stderr");
  if (!result.err.empty())
    std::printf("%s -> %s", what.c_str(), result.err.c_str());
}

}  // namespace cli
