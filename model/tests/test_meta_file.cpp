#include <cmath>
#include <sstream>
#include <string>

#include "check.hpp"
#include "meta/metamodel.hpp"
#include "meta/samples.hpp"

using namespace whelk::meta;

namespace {

const std::string cases = std::string(WHELK_CASES) + "/metamodel/";

void sample_text_fails(const std::string& text, const std::string& what)
{
  check::fails(
      [&] {
        std::istringstream in(text);
        read_samples(in, what);
      },
      what);
}

void fit_text_fails(const std::string& text, const std::string& what)
{
  check::fails(
      [&] {
        std::istringstream in(text);
        Metamodel::read(in);
      },
      what);
}

}  // namespace

int main()
{
  // hand-written fit: 800 + 400c + 30f - 10cf + 4vt in scaled inputs
  const Metamodel known = Metamodel::read_file(cases + "known_fit.txt");
  check::that(known.terms().size() == 5, "five terms");
  check::that(known.response() == Response::frequency, "direct response");
  check::near(known.frequency_mhz(31, 0, 1.26, 47), 1184.0, 1e-9, "top coarse, bottom fine");
  check::near(known.frequency_mhz(0, 255, 1.14, 47), 436.0, 1e-9, "bottom coarse, top fine");
  check::near(known.frequency_mhz(15.5, 127.5, 1.2, 27), 800.0, 1e-9, "middle");
  check::near(known.figures().held_out.rmse, 1.5, 0, "RMSE read");
  check::near(known.figures().held_out.sigma, 1.25, 0, "sigma read");
  check::that(known.figures().held_out.worst_index == 5, "worst sample read");

  const Metamodel log_known = Metamodel::read_file(cases + "known_log_fit.txt");
  check::near(log_known.frequency_mhz(31, 0, 1.14, -30), std::exp(6.9 + 0.5 + 0.03), 1e-9, "log model");
  check::fails([&] { log_known.frequency_mhz(31, 0, 1.14, 27); }, "log model outside its temperatures");

  // broken fit files
  for (const char* name : {"fit_without_end.txt", "fit_term_count.txt", "fit_bad_number.txt", "fit_without_range.txt",
                           "no_such_fit.txt"})
    check::fails([&] { Metamodel::read_file(cases + name); }, name);
  fit_text_fails("", "empty fit");
  fit_text_fails("whelk_samples 1\n", "sample file as a fit");
  {
    std::ostringstream text;
    known.write(text);
    const std::string good = text.str();
    fit_text_fails(good + "term 2 0 0 0 1\n", "text after end");
    std::string unknown = good;
    unknown.insert(unknown.find("terms"), "offset 3\n");
    fit_text_fails(unknown, "unknown key");
    std::string twice = good;
    twice.insert(twice.find("term 0 0 0 0"), "term 0 0 0 0 1\n");
    fit_text_fails(twice, "repeated term");
    std::string response = good;
    response.replace(response.find("frequency_mhz"), 13, "period_ps");
    fit_text_fails(response, "unknown response");
    std::istringstream again(good);
    check::near(Metamodel::read(again).frequency_mhz(31, 0, 1.26, 47), 1184.0, 1e-9, "written fit reads back");
  }

  // sample files
  const SampleSet known_samples = read_samples(cases + "samples_known.txt");
  check::that(known_samples.measured && known_samples.rows.size() == 3, "three measured samples");
  check::near(known_samples.rows[1].freq_mhz, 1390.25, 0, "frequency read");
  check::near(known_samples.rows[1].steps_per_cycle, 58.5, 0, "steps read");
  check::near(known_samples.ranges[3].high, 47, 0, "temperature range read");
  check::that(known_samples.seed == 5, "seed read");
  for (const char* name : {"samples_fractional_code.txt", "samples_short_row.txt", "samples_outside_range.txt",
                           "samples_index_gap.txt", "samples_without_seed.txt", "no_such_samples.txt"})
    check::fails([&] { read_samples(cases + name); }, name);
  sample_text_fails("", "empty sample file");
  sample_text_fails("whelk_samples 1\nrange coarse 0 31\n", "header only");
  sample_text_fails("whelk_metamodel 1\n", "fit file as samples");
  sample_text_fails("whelk_samples 1\nrange coarse 0 31\nrange fine 0 255\nrange vdd 1.14 1.26\nrange temp_c 7 47\n"
                    "seed 1\ncolumns index coarse fine vdd temp_c freq_mhz steps_per_cycle\n0 1 2 1.2 20 -5 60\n",
                    "negative frequency");
  sample_text_fails("whelk_samples 1\nrange coarse 0 31\nrange fine 0 255\nrange vdd 1.14 1.26\nrange temp 7 47\n",
                    "unknown input");
  return check::result();
}
