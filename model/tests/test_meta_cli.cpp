#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>

#include "check.hpp"
#include "cli.hpp"
#include "meta/samples.hpp"

using namespace cli;
using namespace whelk::meta;

int main(int argc, char** argv)
{
  if (!start(argc, argv, "test_meta_cli WHELK_FIT", "meta_cli"))
    return 2;

  // plan
  Run lhs = run("lhs --samples 60 --seed 4 --vdd 1.14,1.26 --temp 105,125 --out meta_cli_plan.txt");
  check::that(lhs.status == 0, "lhs runs: " + lhs.err);
  check::near(figure(lhs, "lhs_samples"), 60, 0, "lhs_samples");
  const SampleSet plan = read_samples("meta_cli_plan.txt");
  check::that(plan.rows.size() == 60 && plan.ranges[3].low == 105, "plan file");

  // samples from a known surface, f = 700 + 300 c' + 20 f' - 25 c'^2 + 15 v' (scaled inputs)
  SampleSet samples = plan;
  samples.measured = true;
  for (SampleRow& row : samples.rows) {
    const double c = scale(row.point[0], plan.ranges[0]);
    const double f = scale(row.point[1], plan.ranges[1]);
    const double v = scale(row.point[2], plan.ranges[2]);
    row.freq_mhz = 700 + 300 * c + 20 * f - 25 * c * c + 15 * v + 0.1 * std::sin(7.0 * row.index);
    row.steps_per_cycle = 55;
  }
  {
    std::ofstream out("meta_cli_samples.txt");
    write_samples(out, samples);
  }
  Run fit = run("fit meta_cli_samples.txt --out meta_cli_fit.txt --p-enter 0.0015");
  check::that(fit.status == 0, "fit runs: " + fit.err);
  check::near(figure(fit, "fit_held_out"), 20, 0, "a third held out");
  check::near(figure(fit, "fit_train"), 40, 0, "two thirds trained");
  check::near(figure(fit, "fit_terms"), 5, 0, "five terms");
  check::that(figure(fit, "fit_rmse_mhz") < 0.2, "RMSE small");
  check::that(figure(fit, "fit_sigma_mhz") <= figure(fit, "fit_rmse_mhz") * 1.05, "sigma near RMSE");
  Run eval = run("eval meta_cli_fit.txt --coarse 31 --fine 255 --vdd 1.26 --temp 110");
  check::that(eval.status == 0, "eval runs: " + eval.err);
  check::near(figure(eval, "freq_mhz"), 700 + 300 + 20 - 25 + 15, 0.5, "eval at a corner");

  // the log response only has to run here
  Run log_fit = run("fit meta_cli_samples.txt --out meta_cli_log_fit.txt --response log --p-enter 0.01");
  check::that(log_fit.status == 0, "log fit runs: " + log_fit.err);
  check::that(figure(log_fit, "fit_rmse_mhz") < 20, "log fit RMSE");

  // failures
  expect_failure("", "no command");
  expect_failure("lhs --samples 60 --seed 4 --vdd 1.14,1.26 --out meta_cli_x.txt", "no temperature range");
  expect_failure("lhs --samples 60 --seed 4 --vdd 1.14 --temp 7,47 --out meta_cli_x.txt", "garbled range");
  expect_failure("fit meta_cli_missing.txt --out meta_cli_x.txt", "missing samples");
  expect_failure("fit meta_cli_plan.txt --out meta_cli_x.txt", "plan without frequencies");
  expect_failure("fit meta_cli_samples.txt --out meta_cli_x.txt --response period", "unknown response");
  expect_failure("measure meta_cli_plan.txt --waves meta_cli_none_%d.dat --out meta_cli_x.txt", "missing waves");
  expect_failure("eval meta_cli_missing.txt --coarse 1 --fine 1 --vdd 1.2 --temp 110", "missing fit");
  expect_failure("eval meta_cli_fit.txt --coarse 1 --fine 1 --vdd 1.2 --temp 27", "outside the fit");
  expect_failure("eval meta_cli_fit.txt --coarse 1 --fine 1 --vdd 1.2", "no temperature");
  check::write_file("meta_cli_garbled.txt", "whelk_metamodel 1\nresponse log\nterms x\n");
  expect_failure("eval meta_cli_garbled.txt --coarse 1 --fine 1 --vdd 1.2 --temp 110", "garbled fit");
  expect_failure("fit meta_cli_samples.txt --out meta_cli_x.txt --p-enter 0.7", "entry level too high");
  expect_failure("frobnicate x", "unknown command");
  return check::result();
}
