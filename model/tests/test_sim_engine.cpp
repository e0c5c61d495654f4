#include <algorithm>
#include <cmath>
#include <vector>
#include <cstdio>
#include <string>

#include "check.hpp"
#include "sim/analysis.hpp"
#include "sim/blocks.hpp"
#include "sim/engine.hpp"
#include "sim/params.hpp"

using namespace whelk::sim;

namespace {

// Fixed codes, DCO on from the first edge, divider released at cycle 3
class FixedController : public Controller {
public:
  ControllerOutputs evaluate(const ControllerInputs& inputs) override
  {
    if (inputs.clk && !last_clk_)
      ++rises_;
    last_clk_ = inputs.clk;
    ControllerOutputs out;
    out.dco_en = rises_ >= 1;
    out.div_run = rises_ >= 4;
    out.coarse = 3;
    out.fine = 200;
    out.ratio = 10;
    return out;
  }

private:
  int rises_ = 0;
  bool last_clk_ = false;
};

std::string parameters(double delay_ps)
{
  std::string text = "dco_table_vdd_v 1.2\ndco_table_temp_c 27\ndco_tempco_per_k 0.001\ndco_supply_per_v 0\n";
  // band 3 gives exactly 1/0.998 GHz at fine 200
  for (int c = 0; c < 32; ++c) {
    char line[96];
    const double low = c == 3 ? 1e3 / 0.998 - 200.0 * 0.2 : 300.0 + 30.0 * c;
    std::snprintf(line, sizeof line, "dco_fine0_mhz_%02d %.17g\ndco_fine255_mhz_%02d %.17g\n", c, low, c,
                  low + 255.0 * 0.2);
    text += line;
  }
  text += "tdc_step_ps 25\ntdc_first_edge_late_ps 25\ntdc_first_edge_early_ps 25\ntdc_sign_offset_ps 0\n";
  text += "tdc_dither_ps_per_code 3\ndivider_high_cycles 3\n";
  text += "divider_delay_ps " + std::to_string(delay_ps) + "\n";
  text += "dco_jitter_fs 1000\ndco_flicker_corner_hz 1e5\ntdc_noise_fs 1000\n";
  text += "dco_coarse_tau_fast_ns 0\ndco_coarse_tau_slow_ns 0\ndco_restart_points 0\n";
  return text;
}

// Parameters with the TDC given as a table from -100 to +100 ps every 2 ps:
// late edges from 29 ps and early ones from -41 ps, 30 ps apart, sign flip at
// +5 ps. The ideal form's lines are dropped.
std::string table_parameters(const std::string& extra)
{
  std::string text = parameters(300.0);
  text.replace(text.find("tdc_first_edge_late_ps"), std::string("tdc_first_edge_late_ps 25\ntdc_first_edge_early_ps 25\ntdc_sign_offset_ps 0\n").size(), "");
  std::string table;
  int points = 0;
  for (int offset = -100; offset <= 100; offset += 2, ++points) {
    const int k = offset >= 29 ? 1 + (offset - 29) / 30 : offset <= -41 ? 1 + (-41 - offset) / 30 : 0;
    char lines[160];
    std::snprintf(lines, sizeof lines, "tdc_table_offset_ps_%03d %d\ntdc_table_count_%03d %d\ntdc_table_sign_%03d %d\n",
                  points, offset, points, k, points, offset > 5 ? 1 : 0);
    table += lines;
  }
  return text + "tdc_table_points " + std::to_string(points) + "\n" + table + extra;
}

int expected_count(int difference_ps)
{
  const int size = std::abs(difference_ps);
  return size < 25 ? 0 : std::min(16, 1 + (size - 25) / 25);
}

}  // namespace

int main()
{
  // TDC decode around zero and at saturation
  const Parameters values = Parameters::parse(parameters(300.0), "engine");
  const Tdc tdc(values);
  check::that(tdc.convert(3e-12).error_half_steps() == 1, "3 ps late reads +1");
  check::that(tdc.convert(-3e-12).error_half_steps() == -1, "3 ps early reads -1");
  check::that(tdc.convert(30e-12).error_half_steps() == 3, "30 ps late reads +3");
  check::that(tdc.convert(-30e-12).error_half_steps() == -3, "30 ps early reads -3");
  check::that(tdc.convert(1e-9).count == 16 && tdc.convert(-1e-9).count == 16, "saturates at 16");
  check::that(tdc.convert(-1e-9).thermometer() == 0xffff && tdc.convert(60e-12).thermometer() == 0x3,
              "thermometer words");
  check::near(tdc.dither_delay_s(5), 15e-12, 1e-18, "dither delays the reference by 5 codes");

  // TDC from a measured table, each side its own: nearest point inside the
  // table, then codes a mean step (25 ps) apart past the outermost edge
  {
    const Parameters measured = Parameters::parse(table_parameters(""), "table");
    const Tdc table(measured);
    check::that(table.measured(), "table form taken");
    check::that(table.convert(4e-12).error_half_steps() == -1, "4 ps reads -1, below the +5 ps flip");
    check::that(table.convert(7e-12).error_half_steps() == 1, "7 ps reads +1");
    check::that(table.convert(27e-12).error_half_steps() == 1, "27 ps late is still k = 0");
    check::that(table.convert(31e-12).error_half_steps() == 3, "31 ps late reads k = 1");
    check::that(table.convert(-39e-12).error_half_steps() == -1, "-39 ps early is still k = 0");
    check::that(table.convert(-43e-12).error_half_steps() == -3, "-43 ps early reads k = 1");
    check::that(table.convert(-72e-12).count == 2 && table.convert(61e-12).count == 2, "second codes each side");
    // late: outermost edge at 89 ps (k = 3 from 89), table ends at 100 ps, next code at 114 ps
    check::that(table.convert(113e-12).count == 3 && table.convert(115e-12).count == 4, "late side past the table");
    // early: outermost edge at -71 ps, table ends at -100 ps, next codes at -121 and -146 ps
    check::that(table.convert(-100.5e-12).count == 2 && table.convert(-97e-12).count == 2, "early end of the table");
    check::that(table.convert(-123e-12).count == 3 && table.convert(-147e-12).count == 4, "early side past the table");
    check::that(!table.convert(-123e-12).sign && table.convert(123e-12).sign, "signs past the table");
    check::that(table.convert(1e-9).count == 16 && table.convert(-1e-9).count == 16, "table saturates at 16");

    const auto refuses = [](const std::string& text, const std::string& what) {
      check::fails([&] { Tdc{Parameters::parse(text, "garbled")}; }, what);
    };
    refuses(table_parameters("tdc_sign_offset_ps 0\n"), "table and ideal edges together");
    std::string missing = table_parameters("");
    missing.replace(missing.find("tdc_table_points 101"), 20, "tdc_table_points 102");
    refuses(missing, "a point short of tdc_table_points");
    std::string extra = table_parameters("");
    extra.replace(extra.find("tdc_table_points 101"), 20, "tdc_table_points 100");
    refuses(extra, "more points than tdc_table_points");
    std::string count = table_parameters("");
    count.replace(count.find("tdc_table_count_050 0"), 21, "tdc_table_count_050 17");
    refuses(count, "count 17");
    std::string sign = table_parameters("");
    sign.replace(sign.find("tdc_table_sign_050 0"), 20, "tdc_table_sign_050 2");
    refuses(sign, "sign 2");
    std::string order = table_parameters("");
    order.replace(order.find("tdc_table_offset_ps_050 0"), 25, "tdc_table_offset_ps_050 -9");
    refuses(order, "offset not increasing");
    std::string none = parameters(300.0);
    none.replace(none.find("tdc_first_edge_late_ps"), std::string("tdc_first_edge_late_ps 25\ntdc_first_edge_early_ps 25\ntdc_sign_offset_ps 0\n").size(), "");
    refuses(none, "no table and no ideal edges");
  }

  // DCO through three fine points: band 3 at 900, 1000 and 1100 MHz at fine
  // 0, 100 and 255, every other band 30 MHz a code of coarse away
  {
    std::string text = "dco_table_vdd_v 1.2\ndco_table_temp_c 27\ndco_tempco_per_k 0\ndco_supply_per_v 0\n";
    text += "dco_fine_knee_code 100\n";
    for (int c = 0; c < 32; ++c) {
      char line[160];
      const double shift = 30.0 * (c - 3);
      std::snprintf(line, sizeof line, "dco_fine0_mhz_%02d %.9g\ndco_knee_mhz_%02d %.9g\ndco_fine255_mhz_%02d %.9g\n", c,
                    900.0 + shift, c, 1000.0 + shift, c, 1100.0 + shift);
      text += line;
    }
    const TableDco knee(Parameters::parse(text, "knee"));
    check::near(knee.frequency_hz(3, 50.0, 1.2, 27.0), 950e6, 1e-3, "half way to the knee");
    check::near(knee.frequency_hz(3, 100.0, 1.2, 27.0), 1000e6, 1e-3, "at the knee");
    check::near(knee.frequency_hz(3, 177.5, 1.2, 27.0), 1050e6, 1e-3, "half way above the knee");
    check::near(knee.frequency_hz(5, 255.0, 1.2, 27.0), 1160e6, 1e-3, "band 5 at fine 255");
    std::string lone = text;
    lone.replace(lone.find("dco_fine_knee_code 100\n"), 23, "");
    check::fails([&] { TableDco{Parameters::parse(lone, "knee")}; }, "knee points without their code");
    std::string bent = text;
    bent.replace(bent.find("dco_knee_mhz_03 1000"), 20, "dco_knee_mhz_03 1200");
    check::fails([&] { TableDco{Parameters::parse(bent, "knee")}; }, "knee above fine 255");
    std::string edge = text;
    edge.replace(edge.find("dco_fine_knee_code 100"), 22, "dco_fine_knee_code 255");
    check::fails([&] { TableDco{Parameters::parse(edge, "knee")}; }, "knee at fine 255");
  }

  // DCO through a fine table: every band follows f = a + b*sqrt(fine + 40) MHz,
  // a bow like the fine DAC's, at 17 codes
  {
    const std::vector<int> codes{0, 16, 32, 48, 64, 80, 96, 112, 128, 144, 160, 176, 192, 208, 224, 240, 255};
    auto law = [](int c, double fine) { return 300.0 + 40.0 * c + 12.0 * std::sqrt(fine + 40.0); };
    auto table = [&](int cubic) {
      std::string text = "dco_table_vdd_v 1.2\ndco_table_temp_c 27\ndco_tempco_per_k 0.001\ndco_supply_per_v 0\n";
      text += "dco_fine_points 17\ndco_fine_cubic " + std::to_string(cubic) + "\n";
      char line[96];
      for (std::size_t k = 0; k < codes.size(); ++k) {
        std::snprintf(line, sizeof line, "dco_fine_code_%02zu %d\n", k, codes[k]);
        text += line;
      }
      for (int c = 0; c < 32; ++c)
        for (std::size_t k = 0; k < codes.size(); ++k) {
          std::snprintf(line, sizeof line, "dco_band_mhz_%02d_%02zu %.9g\n", c, k, law(c, codes[k]));
          text += line;
        }
      return text;
    };
    const std::string text = table(1);
    const TableDco cubic(Parameters::parse(text, "fine table"));
    const TableDco linear(Parameters::parse(table(0), "fine table"));
    check::near(cubic.frequency_hz(2, 64.0, 1.2, 27.0), 1e6 * law(2, 64.0), 50.0, "cubic table at a point");
    check::near(cubic.frequency_hz(2, 255.0, 1.2, 27.0), 1e6 * law(2, 255.0), 50.0, "cubic table at fine 255");
    double worst = 0.0, worst_gain = 0.0, last = 0.0;
    bool rising = true;
    for (double fine = 0.0; fine <= 255.0; fine += 0.25) {
      const double f = cubic.frequency_hz(7, fine, 1.2, 27.0);
      worst = std::max(worst, std::fabs(f / 1e6 - law(7, fine)));
      rising = rising && (fine == 0.0 || f > last);
      last = f;
      if (fine >= 1.0 && fine <= 254.0) {
        const double gain = (cubic.frequency_hz(7, fine + 0.5, 1.2, 27.0) - cubic.frequency_hz(7, fine - 0.5, 1.2, 27.0)) / 1e6;
        worst_gain = std::max(worst_gain, std::fabs(gain / (6.0 / std::sqrt(fine + 40.0)) - 1.0));
      }
    }
    check::that(rising, "cubic table rises with the fine code");
    check::that(worst < 0.06, "cubic table within 60 kHz of the law between its points");
    check::that(worst_gain < 0.02, "cubic table's fine gain within 2 % of the law's");
    const double middle = 0.5 * (law(7, 16.0) + law(7, 32.0));
    check::near(linear.frequency_hz(7, 24.0, 1.2, 27.0), 1e6 * middle, 50.0, "straight table half way between points");
    check::that(std::fabs(cubic.frequency_hz(7, 24.0, 1.2, 27.0) / 1e6 - middle) > 0.01, "cubic table bends between points");
    check::near(cubic.frequency_hz(7, 96.0, 1.2, 37.0), 1.01e6 * law(7, 96.0), 50.0, "global drift");

    std::string banded = text;
    for (int c = 0; c < 32; ++c) {
      char line[64];
      std::snprintf(line, sizeof line, "dco_tempco_per_k_%02d %g\n", c, c == 7 ? -0.0005 : 0.002);
      banded += line;
    }
    const TableDco drift(Parameters::parse(banded, "fine table"));
    check::near(drift.frequency_hz(7, 96.0, 1.2, 37.0), 0.995e6 * law(7, 96.0), 50.0, "band 7's own drift");
    check::near(drift.frequency_hz(8, 96.0, 1.2, 17.0), 0.98e6 * law(8, 96.0), 50.0, "band 8's own drift");

    auto broken = [&](const std::string& from, const std::string& to, const std::string& what) {
      std::string bad = text;
      bad.replace(bad.find(from), from.size(), to);
      check::fails([&] { TableDco{Parameters::parse(bad, "fine table")}; }, what);
    };
    broken("dco_fine_code_05 80", "dco_fine_code_05 64", "fine table codes that repeat");
    broken("dco_fine_code_16 255", "dco_fine_code_16 250", "fine table that stops short of 255");
    broken("dco_fine_code_00 0", "dco_fine_code_00 1", "fine table that starts above 0");
    broken("dco_fine_cubic 1", "dco_fine_cubic 2", "interpolation flag of 2");
    broken("dco_fine_points 17", "dco_fine_points 16", "more points than dco_fine_points");
    broken("dco_fine_points 17", "dco_fine_points 18", "a point missing");
    char point[64];
    std::snprintf(point, sizeof point, "dco_band_mhz_04_09 %.9g", law(4, 144.0));
    broken(point, "dco_band_mhz_04_09 100", "a band that falls with the fine code");
    check::fails([&] { TableDco{Parameters::parse(text + "dco_fine0_mhz_00 500\n", "fine table")}; },
                 "a fine table and band lines both given");
  }

  // DCO table and temperature
  const TableDco dco(values);
  check::near(dco.frequency_hz(3, 200.0, 1.2, 27.0), 1e9 / 0.998, 1e-3, "band 3 at fine 200");
  check::near(dco.frequency_hz(3, 200.0, 1.2, 37.0), 1.01e9 / 0.998, 1e-3, "10 K at 0.1 %/K");
  const Codes codes = codes_for(dco, 1e9, 1.2, 27.0);
  check::that(codes.coarse == 3 && codes.fine == 190, "band 3 holds 1 GHz nearest mid-range");
  check::near(codes.gain_hz_per_code, 0.2e6, 1.0, "fine gain of band 3");

  // open loop: DCO period 0.998 ns from its start at the first reference edge
  // (10 ns), divider released at the edge at 40 ns, so it starts on the DCO
  // edge at 10 + 31 * 0.998 ns and gives an edge every 9.98 ns, 300 ps later
  FixedController controller;
  const DividerModel divider(values);
  Loop loop(dco, tdc, divider, values, controller, Reference{}, Settings{});
  loop.run_to_cycle(140);
  const auto& div = loop.div_edges();
  check::that(div.size() >= 130, "divided edges seen");
  check::near(div.front(), 10e-9 + 41 * 0.998e-9 + 0.3e-9, 1e-15, "first divided edge");
  bool periods_exact = true;
  for (std::size_t i = 1; i < div.size(); ++i)
    periods_exact = periods_exact && std::fabs(div[i] - div[i - 1] - 9.98e-9) < 1e-15;
  check::that(periods_exact, "every divided period is 9.98 ns");

  // word of reference edge 3 + m against divided edge m: 1238 - 20 m ps
  bool words_right = true;
  int seen_codes = 0;
  for (int m = 1; m <= 130; ++m) {
    const int difference_ps = 1238 - 20 * m;
    const TdcWord word = loop.cycles().at(3 + m).word;
    const bool right = word.count == expected_count(difference_ps) && word.sign == (difference_ps > 0);
    if (!right)
      std::fprintf(stderr, "m = %d: %d ps read k = %d sign %d\n", m, difference_ps, word.count, word.sign);
    words_right = words_right && right && loop.cycles().at(3 + m).word_fresh;
    seen_codes |= 1 << word.count;
  }
  check::that(words_right, "TDC word sequence of the open loop");
  check::that(seen_codes == 0x1ffff, "every code from 0 to 16 seen");

  // ratio of the record: edge count between reference edges
  check::near(loop.cycles().back().dco_phase - loop.cycles()[100].dco_phase,
              (loop.cycles().back().ref_time - loop.cycles()[100].ref_time) / 0.998e-9, 1e-6,
              "DCO phase integrates its frequency");

  // white period jitter: rms of the period at 1 GHz and at 0.5 GHz
  Parameters noisy = values;
  noisy.set("dco_flicker_corner_hz", 0.0);
  DcoNoise noise(noisy, NoiseSwitches{true, true, false}, 7);
  for (double period : {1e-9, 2e-9}) {
    double square = 0.0;
    const int count = 200000;
    for (int i = 0; i < count; ++i) {
      const double jitter = period * noise.next(period);
      square += jitter * jitter;
    }
    check::near(std::sqrt(square / count), 1e-12 * std::sqrt(period / 1e-9), 0.02e-12,
                "period jitter at " + std::to_string(period));
  }
  // flicker alone: equal power in every octave, h*fc*ln 4 over two octaves,
  // with h = 2e-15/Hz for 1 ps at 1 ns and the corner at 1 MHz
  Parameters flicker_only = values;
  flicker_only.set("dco_flicker_corner_hz", 1e6);
  DcoNoise flicker(flicker_only, NoiseSwitches{false, true, false}, 11);
  std::vector<double> y(1u << 21);
  for (double& value : y)
    value = flicker.next(1e-9);
  const Spectrum spectrum = power_spectrum(y, 1e9, 1u << 16);
  const double expected = 2e-15 * 1e6 * std::log(4.0);
  for (double low : {0.25e6, 2.5e6, 25e6}) {
    const double power = std::pow(integrated_rms(spectrum, low, 4.0 * low), 2.0);
    check::near(power / expected, 1.0, 0.2, "flicker power from " + std::to_string(low) + " Hz over two octaves");
  }

  DcoNoise silent(values, NoiseSwitches{false, false, false}, 7);
  check::that(silent.next(1e-9) == 0.0, "switched-off DCO noise is silent");

  // reference: a modulation from zero phase at its start edge, and a step
  Reference reference;
  reference.modulation_s = 10e-12;
  reference.modulation_hz = 1e6;
  reference.modulation_cycle = 50;
  reference.step_s = 300e-12;
  reference.step_cycle = 60;
  FixedController idle;
  Loop modulated(dco, tdc, divider, values, idle, reference, Settings{});
  check::near(modulated.reference_edge(49), 500e-9, 1e-18, "edge before the modulation");
  check::near(modulated.reference_edge(50), 510e-9, 1e-18, "modulation starts at zero phase");
  check::near(modulated.reference_edge(75), 760e-9 + 10e-12 + 300e-12, 1e-18, "quarter period and the step");
  check::near(modulated.reference_edge(59), 600e-9 + 10e-12 * std::sin(2.0 * std::acos(-1.0) * 0.09), 1e-18,
              "edge before the step");

  return check::result();
}
