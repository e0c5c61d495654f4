#include <sstream>

#include "check.hpp"
#include "measure/overlap.hpp"

using namespace whelk::measure;

namespace {

// Bands 33 MHz apart from 380 MHz with a 70 MHz fine range
FrequencyTable design_table()
{
  FrequencyTable table;
  for (int coarse = 0; coarse < coarse_codes; ++coarse) {
    const double bottom = 380e6 + 33e6 * coarse;
    table[{coarse, 0}] = bottom;
    table[{coarse, 128}] = bottom + 35e6;
    table[{coarse, 255}] = bottom + 70e6;
  }
  return table;
}

FrequencyTable parse(const std::string& text)
{
  std::istringstream in(text);
  return parse_frequency_table(in, "inline");
}

// Only the codes the seam overlap needs from a full table: the top of band low,
// bands low + 1 to high - 1 and the bottom of band high
FrequencyTable seam_table(const FrequencyTable& full, int low, int high)
{
  FrequencyTable table;
  table[{low, 255}] = full.at({low, 255});
  for (int coarse = low + 1; coarse < high; ++coarse)
    for (int fine : {0, 255})
      table[{coarse, fine}] = full.at({coarse, fine});
  table[{high, 0}] = full.at({high, 0});
  return table;
}

std::string table_text(const FrequencyTable& table)
{
  std::ostringstream out;
  out << "# coarse fine freq_hz\n\n";
  for (const auto& [code, frequency] : table)
    out << code.first << ' ' << code.second << ' ' << frequency << "  # row\n";
  return out.str();
}

}  // namespace

int main()
{
  // Regular bands: overlap (70 - 33) / 70 at every counted seam
  {
    const OverlapResult result = measure_overlap(design_table());
    check::near(result.f_min_mhz, 380.0, 1e-9, "f_min_mhz");
    check::near(result.f_max_mhz, 380.0 + 33.0 * 31 + 70.0, 1e-9, "f_max_mhz");
    check::near(result.band_overlap_min, 37.0 / 70.0, 1e-12, "regular overlap");
    check::near(result.coarse_step_mhz_max, 33.0, 1e-9, "regular coarse step");
    check::near(result.fine_range_mhz_min, 70.0, 1e-9, "regular fine range");
  }

  // Seam counting: pairs 2 to 17 have a seam between 0.5 and 1.0 GHz. Gaps placed
  // below band 2 (top 443 MHz) and above band 18 (seam at 1004 MHz) must not be picked.
  {
    FrequencyTable table = design_table();
    table[{1, 255}] = table[{1, 0}] + 30e6;
    table[{18, 255}] = table[{18, 0}] + 30e6;
    const OverlapResult result = measure_overlap(table);
    check::near(result.band_overlap_min, 37.0 / 70.0, 1e-12, "seams outside 0.5 to 1.0 GHz are not counted");
    check::near(result.fine_range_mhz_min, 70.0, 1e-9, "fine ranges outside the seams are not counted");
    check::that(result.worst_band >= 2 && result.worst_band <= 17, "worst band among the counted pairs");
  }

  // Lowest and highest counted pairs
  for (int edge : {2, 17}) {
    FrequencyTable table = design_table();
    table[{edge, 255}] = table[{edge, 0}] + 60e6;
    const OverlapResult result = measure_overlap(table);
    check::that(result.worst_band == edge, "counted pair " + std::to_string(edge));
    check::near(result.band_overlap_min, 27.0 / 60.0, 1e-12, "overlap of counted pair " + std::to_string(edge));
  }

  // Known worst pair near the bottom, then the same pair moved to the top of the range
  for (int worst : {5, 17}) {
    FrequencyTable table = design_table();
    table[{worst, 255}] = table[{worst, 0}] + 40e6;   // overlap (40 - 33) / 40
    table[{worst + 1, 0}] += 4e6;                    // and a wider step, (40 - 37) / 40
    table[{worst + 1, 128}] += 4e6;
    const OverlapResult result = measure_overlap(table);
    const std::string tag = " (worst pair " + std::to_string(worst) + ")";
    check::that(result.worst_band == worst, "worst_band" + tag);
    check::near(result.band_overlap_min, 3.0 / 40.0, 1e-12, "band_overlap_min" + tag);
    check::near(result.fine_range_mhz_min, 40.0, 1e-9, "fine_range_mhz_min" + tag);
    check::near(result.coarse_step_mhz_max, 37.0, 1e-9, "coarse_step_mhz_max" + tag);
  }

  // A second, milder pair on either side of the worst one
  for (int mild : {8, 15}) {
    FrequencyTable table = design_table();
    table[{12, 255}] = table[{12, 0}] + 35e6;   // overlap 2 / 35
    table[{mild, 255}] = table[{mild, 0}] + 36e6;  // overlap 3 / 36
    const OverlapResult result = measure_overlap(table);
    check::that(result.worst_band == 12, "worst of two with the milder at " + std::to_string(mild));
    check::near(result.band_overlap_min, 2.0 / 35.0, 1e-12, "least of two overlaps");
    check::near(result.fine_range_mhz_min, 35.0, 1e-9, "least of two fine ranges");
  }

  // A gap reads negative
  {
    FrequencyTable table = design_table();
    table[{10, 255}] = table[{10, 0}] + 30e6;   // 3 MHz gap below band 11
    const OverlapResult result = measure_overlap(table);
    check::that(result.worst_band == 10, "gap band");
    check::near(result.band_overlap_min, -3.0 / 30.0, 1e-12, "gap overlap is negative");
  }

  // Largest coarse step anywhere, early or late
  for (int band : {0, 30}) {
    FrequencyTable table = design_table();
    for (int coarse = band + 1; coarse < coarse_codes; ++coarse)
      for (int fine : {0, 128, 255})
        table[{coarse, fine}] += 10e6;
    const OverlapResult result = measure_overlap(table);
    check::near(result.coarse_step_mhz_max, 43.0, 1e-9, "largest coarse step at " + std::to_string(band));
  }

  // Round trip through the text format
  {
    const OverlapResult result = measure_overlap(parse(table_text(design_table())));
    check::near(result.band_overlap_min, 37.0 / 70.0, 1e-9, "table text round trip");
    check::write_file("overlap_good.txt", table_text(design_table()));
    check::near(measure_overlap(read_frequency_table("overlap_good.txt")).f_min_mhz, 380.0, 1e-6,
                "table read from disk");
  }

  // Faults
  {
    FrequencyTable table = design_table();
    table[{20, 255}] = table[{20, 0}];
    check::fails([&] { measure_overlap(table); }, "band with zero fine range");
    table[{20, 255}] = table[{20, 0}] - 1e6;
    check::fails([&] { measure_overlap(table); }, "band running backwards");
  }
  {
    FrequencyTable table = design_table();
    table.erase({31, 255});
    check::fails([&] { measure_overlap(table); }, "missing top code");
    table = design_table();
    table.erase({7, 0});
    check::fails([&] { measure_overlap(table); }, "missing band bottom");
  }
  {
    FrequencyTable table;
    for (int coarse = 0; coarse < coarse_codes; ++coarse) {
      table[{coarse, 0}] = 1.5e9 + 10e6 * coarse;
      table[{coarse, 255}] = 1.52e9 + 10e6 * coarse;
    }
    check::fails([&] { measure_overlap(table); }, "no seam between 0.5 and 1.0 GHz");
  }

  // Seam tables: the design table's counted seams 2 to 17 lie between the
  // uncounted seams at bands 1 and 18
  {
    const SeamOverlapResult result = measure_seam_overlap(seam_table(design_table(), 1, 19));
    check::near(result.band_overlap_min, 37.0 / 70.0, 1e-12, "seam table overlap");
    check::near(result.fine_range_mhz_min, 70.0, 1e-9, "seam table fine range");
    check::that(result.counted_seams == 16, "seam table counts seams 2 to 17");
    const SeamOverlapResult whole = measure_seam_overlap(design_table());
    check::near(whole.band_overlap_min, 37.0 / 70.0, 1e-12, "seam overlap of a whole table");
    check::that(whole.counted_seams == 16, "whole table counts seams 2 to 17");
    const SeamOverlapResult wider = measure_seam_overlap(seam_table(design_table(), 0, 23));
    check::that(wider.counted_seams == 16, "extra bands either side are not counted");
  }

  // Seam tables: the worst pair near either end of the counted range, the milder one near the other
  for (int worst : {3, 16}) {
    FrequencyTable full = design_table();
    const int mild = worst == 3 ? 16 : 3;
    full[{worst, 255}] = full[{worst, 0}] + 40e6;  // overlap 7 / 40
    full[{mild, 255}] = full[{mild, 0}] + 45e6;    // overlap 12 / 45
    const SeamOverlapResult result = measure_seam_overlap(seam_table(full, 1, 19));
    const std::string tag = " (worst pair " + std::to_string(worst) + ")";
    check::that(result.worst_band == worst, "seam table worst_band" + tag);
    check::near(result.band_overlap_min, 7.0 / 40.0, 1e-12, "seam table band_overlap_min" + tag);
    check::near(result.fine_range_mhz_min, 40.0, 1e-9, "seam table fine_range_mhz_min" + tag);
    const OverlapResult reference = measure_overlap(full);
    check::near(result.band_overlap_min, reference.band_overlap_min, 1e-12, "seam table agrees with the whole" + tag);
  }

  // Seam tables that do not cover the counted seams, or have holes
  {
    check::fails([] { measure_seam_overlap(seam_table(design_table(), 2, 19)); }, "lowest seam counted");
    check::fails([] { measure_seam_overlap(seam_table(design_table(), 1, 18)); }, "highest seam counted");
    FrequencyTable table = seam_table(design_table(), 1, 19);
    table.erase({9, 255});
    check::fails([&] { measure_seam_overlap(table); }, "seam table with a missing top");
    table = seam_table(design_table(), 1, 19);
    table.erase({9, 0});
    check::fails([&] { measure_seam_overlap(table); }, "seam table with a missing bottom");
    table = seam_table(design_table(), 1, 19);
    table[{12, 255}] = table[{12, 0}];
    check::fails([&] { measure_seam_overlap(table); }, "seam table band with zero fine range");
    table = design_table();
    table[{0, 255}] = 520e6;
    table.erase({0, 0});
    check::fails([&] { measure_seam_overlap(table); }, "counted band 0 without its bottom");
    check::fails([] { measure_seam_overlap(FrequencyTable{}); }, "empty seam table");
    check::fails([] { measure_seam_overlap(parse("3 0 380e6\n3 255 450e6\n")); }, "one band and no seam");
  }

  // Garbled tables
  check::fails([] { read_frequency_table("no_such_table.txt"); }, "missing table");
  check::fails([] { parse("0 0 380e6\n0 255\n"); }, "short line");
  check::fails([] { parse("0 0 380e6 1\n"); }, "long line");
  check::fails([] { parse("0 0 abc\n"); }, "non-numeric frequency");
  check::fails([] { parse("0 x 380e6\n"); }, "non-numeric fine code");
  check::fails([] { parse("0 0.5 380e6\n"); }, "fractional fine code");
  check::fails([] { parse("32 0 380e6\n"); }, "coarse code out of range");
  check::fails([] { parse("0 256 380e6\n"); }, "fine code out of range");
  check::fails([] { parse("0 0 -380e6\n"); }, "negative frequency");
  check::fails([] { parse("0 0 380e6\n0 0 381e6\n"); }, "repeated code");
  check::fails([] { measure_overlap(parse("0 0 380e6\n0 255 450e6\n")); }, "short table");
  check::fails([] { measure_overlap(parse("# nothing\n\n")); }, "empty table");

  return check::result();
}
