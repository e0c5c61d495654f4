#include <cmath>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "meta/samples.hpp"

using namespace whelk::meta;

namespace {

const Ranges corner_ranges = {Range{0, 31}, Range{0, 255}, Range{1.14, 1.26}, Range{7, 47}};

// Continuous inputs: exactly one sample in each of the count strata
void check_strata(const SampleSet& plan, std::size_t k, const std::string& what)
{
  const std::size_t count = plan.rows.size();
  const Range& range = plan.ranges[k];
  std::vector<int> hits(count, 0);
  for (const SampleRow& row : plan.rows) {
    const double u = (row.point[k] - range.low) / (range.high - range.low);
    check::that(u >= 0.0 && u < 1.0, what + ": inside the range");
    const std::size_t stratum = std::min(count - 1, static_cast<std::size_t>(u * count));
    ++hits[stratum];
  }
  for (std::size_t s = 0; s < count; ++s)
    check::that(hits[s] == 1, what + ": stratum " + std::to_string(s) + " holds " + std::to_string(hits[s]));
}

std::map<int, int> code_counts(const SampleSet& plan, std::size_t k)
{
  std::map<int, int> counts;
  for (const SampleRow& row : plan.rows) {
    check::that(row.point[k] == std::floor(row.point[k]), "codes are integers");
    ++counts[static_cast<int>(row.point[k])];
  }
  return counts;
}

}  // namespace

int main()
{
  // strata of the continuous inputs
  const SampleSet plan = latin_hypercube(66, corner_ranges, 1);
  check::that(plan.rows.size() == 66, "66 samples");
  check_strata(plan, 2, "vdd");
  check_strata(plan, 3, "temp_c");

  // the same check on a doubled span must fail
  int outside = 0;
  for (const SampleRow& row : plan.rows)
    if (1.14 + 2.0 * (row.point[2] - 1.14) >= 1.26)
      ++outside;
  check::that(outside > 20, "a doubled span puts samples outside the range");

  // codes: with 32 or 64 samples on 32 codes, each code equally often
  for (std::size_t count : {32u, 64u}) {
    const SampleSet codes = latin_hypercube(count, corner_ranges, 7);
    const std::map<int, int> coarse = code_counts(codes, 0);
    check::that(coarse.size() == 32, "every coarse code drawn for " + std::to_string(count));
    for (const auto& [code, n] : coarse)
      check::that(n == static_cast<int>(count / 32),
                  "coarse " + std::to_string(code) + " drawn " + std::to_string(n) + " times");

    // fine: one sample in each group of 256 / count codes
    const int group = 256 / static_cast<int>(count);
    std::map<int, int> groups;
    for (const auto& [code, n] : code_counts(codes, 1))
      groups[code / group] += n;
    check::that(groups.size() == count, "every fine group drawn");
    for (const auto& [g, n] : groups)
      check::that(n == 1, "fine group " + std::to_string(g) + " drawn once");
  }

  // 66 samples on 32 codes: one to three each, never outside 0..31
  for (const auto& [code, n] : code_counts(plan, 0)) {
    check::that(code >= 0 && code <= 31, "coarse code inside 0..31");
    check::that(n >= 1 && n <= 3, "coarse code " + std::to_string(code) + " drawn " + std::to_string(n) + " times");
  }
  check::that(code_counts(plan, 1).rbegin()->first <= 255, "fine code at most 255");

  // mean of each continuous input near the middle of its range
  double vdd_sum = 0.0;
  double temp_sum = 0.0;
  for (const SampleRow& row : plan.rows) {
    vdd_sum += row.point[2];
    temp_sum += row.point[3];
  }
  check::near(vdd_sum / 66, 1.20, 0.12 / 66, "mean vdd");
  check::near(temp_sum / 66, 27.0, 40.0 / 66, "mean temperature");

  // fixed seed
  const SampleSet again = latin_hypercube(66, corner_ranges, 1);
  const SampleSet other = latin_hypercube(66, corner_ranges, 2);
  bool same = true;
  bool differs = false;
  for (std::size_t i = 0; i < 66; ++i) {
    same = same && again.rows[i].point == plan.rows[i].point;
    differs = differs || other.rows[i].point != plan.rows[i].point;
  }
  check::that(same, "one seed gives one plan");
  check::that(differs, "another seed gives another plan");

  // the written plan reads back
  std::stringstream text;
  write_samples(text, plan);
  const SampleSet read = read_samples(text, "plan");
  check::that(read.rows.size() == 66 && !read.measured && read.seed == 1, "plan reads back");
  check::near(read.rows[5].point[2], plan.rows[5].point[2], 1e-6, "vdd reads back");

  // bad requests
  check::fails([] { latin_hypercube(1, corner_ranges, 1); }, "one sample");
  check::fails([] { latin_hypercube(10, Ranges{Range{0, 31}, Range{0, 255}, Range{1.26, 1.14}, Range{7, 47}}, 1); },
               "reversed range");
  check::fails([] { latin_hypercube(10, Ranges{Range{0, 31.5}, Range{0, 255}, Range{1.14, 1.26}, Range{7, 47}}, 1); },
               "fractional code range");
  return check::result();
}
