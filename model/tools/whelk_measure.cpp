// Command-line front end of the measurement library

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include "measure/coarse_fit.hpp"
#include "measure/correction.hpp"
#include "measure/count.hpp"
#include "measure/edges.hpp"
#include "measure/error.hpp"
#include "measure/netlist.hpp"
#include "measure/noise.hpp"
#include "measure/overlap.hpp"
#include "measure/phase.hpp"
#include "measure/power.hpp"
#include "measure/settle.hpp"
#include "measure/spur.hpp"
#include "measure/tdc.hpp"
#include "measure/waveform.hpp"
#include "tools/options.hpp"

using namespace whelk::measure;
using namespace whelk::tools;

namespace {

const char* const usage_text = R"(usage: whelk_measure COMMAND FILE [options]

Waveform files are ngspice wrdata output written with 'set wr_singlescale' and
'set wr_vecnames'. Columns are found by name (case-insensitive). Times are in
seconds and voltages in volts. Figures are printed as 'name = number' lines on
stdout. Any missing or garbled input prints a message on stderr, no figure, and
exits with status 2.

  overlap TABLE [--bands all|seams]
      TABLE holds lines 'coarse fine freq_hz' ('#' starts a comment), with every
      coarse code 0..31 at fine 0 and 255. A pair of adjacent bands is counted
      when its seam lies between 0.5 and 1.0 GHz. Overlap is
      (f(c,255) - f(c+1,0)) / (f(c,255) - f(c,0)), negative for a gap.
      Prints f_min_mhz, f_max_mhz, band_overlap_min, worst_band,
      coarse_step_mhz_max, fine_range_mhz_min.
      With --bands seams the table may hold only the bands around the counted
      seams: the known seams (top of c and bottom of c + 1) must run without a
      hole from one below 0.5 GHz, or band 0, to one above 1.0 GHz, or band 31,
      and every counted band needs its fine 0. Bands outside the table are
      taken to rise with the code. Prints band_overlap_min, worst_band,
      fine_range_mhz_min, counted_seams.

  settle WAVE --vdd V (--step-at T | --start-at T) [--from T0] [--column NAME]
              [--band-pct P] [--average K] [--dump FILE]
      Takes the rising V/2 crossings of the column (default v(out)) at or after
      T0 (default: record start), found on a cubic, and the mean frequency of
      every K (default 1) consecutive periods, dated at the span's last edge.
      The initial value is the mean of the spans that end by the step at T (at
      least 4), the final value the mean of the last quarter of the spans that
      start after it (at least 32 such spans). Settling is the time from T to
      the end of the last span further than P (default 1) percent of the step
      from the final value. A record whose last quarter drifts by more than a
      quarter of the band between its halves, or leaves the band, fails.
      Prints periods_before, periods_after, initial_mhz, final_mhz, step_mhz,
      settle_ns. With --start-at in place of --step-at the oscillator starts
      at T: the band is P percent of the final value, spans that start before
      T are left out, and it prints periods_after, final_mhz, settle_ns.
      --dump writes 'time freq_hz' per span.

  coarse-tau STROBED --open OPEN --step-at T --strobe-ns S
      STROBED and OPEN are settle dumps ('time freq_hz' per span) of the same
      band step at T, the first with the bypass strobe high for S ns from T,
      the second without it. The settled frequency is the mean of the strobed
      record's last quarter after T. The fast time constant is the first-order
      one that leaves the share of the step that the strobed spans of the
      strobe's last 20 ns leave (read no lower than the settled spans' scatter
      or 0.1 %), the slow one the slope of ln |settled - f| over the open spans
      after T. Prints tau_fast_ns, tau_slow_ns, settled_mhz, step_mhz,
      end_share, fast_rms_mhz.

  start-table DUMP --start-at T --step-ns S
      DUMP is a settle dump ('time freq_hz' per span) of an oscillator that
      starts at T. Each span that starts at or after T is dated at its middle,
      and the frequency between middles is linear, the first span's before
      its middle. The final value is the mean of the last quarter of those
      spans (at least 32). Prints dco_restart_step_ns, dco_restart_points and
      dco_restart_ratio_000 onward, the frequency over the final value every
      S ns from T up to the last middle, then start_final_mhz.

  tdc WAVE --vdd V [--from T] [--ref NAME] [--sign NAME] [--lock NAME]
           [--q PATTERN] [--dump FILE]
      Samples sign, q0..q15 and lock at each falling crossing of ref through
      V/2 at or after T. Columns default to v(ref), v(sign), v(lock) and the
      PATTERN v(q%d). e = (sign ? +1 : -1) * (2k + 1) half steps, k the number
      of ones. A word with a one after a zero (from q0) is a bubble. locked is 1
      when lock is high in the last word and each of the last 64 words has
      k <= 2. At least 64 words are needed.
      Prints cycles, bubbles, locked, k_max_last64, e_mean_last64.
      --dump writes 'time sign k e lock' per word.

  tdc-table TABLE [--span-ps S] [--edge-gap-ps G] [--sign-gap-ps H] [--params FILE]
      TABLE is the tdc deck's continuous table: a '#' comment line, then
      'offset_ps count sign' lines (count 0..16, sign 0 or 1) with the offset
      increasing, at least three. It must run from -S to +S ps (S defaults to
      350), and where the count changes between two neighbours they may lie at
      most G ps apart (default 2), where the sign alone changes at most H ps
      (default G). The widest run of k = 0 is the window, whose
      edges lie half way to the next point on each side, and the sign flip is
      the change of sign nearest the window's centre. --params writes the table
      as loop model parameters (tdc_table_points, then tdc_table_offset_ps_NNN,
      tdc_table_count_NNN and tdc_table_sign_NNN from 000).
      Prints table_points, edge_plus_ps, edge_minus_ps, sign_flip_ps,
      sign_changes.

  tdc-words TRACE --phase PHASE --dither-ps D [--period P] [--dump FILE]
            [--table FILE]
      TRACE is a controller trace with the columns time, e (the filter's error
      in half steps, odd) and dth, written at every falling reference edge with
      the values from before that edge. PHASE is a dump of phase --dump. The
      word of a compared edge is the e of the second trace line after it, and
      its dither the dth of the first, which must lie within 0.75 P of the edge
      (P defaults to 10e-9). The offset is the error less dth times D ps.
      Prints words, k0_min_ps and k0_max_ps (offsets of k = 0), late_k1_min_ps
      and early_k1_max_ps (offsets of k >= 1 above and below the k = 0 window's
      middle), sign0_max_ps and sign1_min_ps.
      --dump writes 'time error_ps offset_ps k sign dth' a word, and --table
      the words as a tdc-table file, sorted by offset.

  phase WAVE --vdd V --step-at T --step-ps P [--band-ps B] [--from T]
             [--ref NAME] [--div NAME] [--dump FILE]
      Error is t_div - t_ref at each rising ref edge (V/2, at or after --from)
      against the nearest div edge within half a reference period. Cycle 0 is
      the first ref edge at or after the step time. The final value is the mean
      over the last quarter of the cycles after the step (at least 16 cycles).
      Settling is the time from the step until the error stays within B of the
      final value (B defaults to 10% of |P|). Overshoot is the largest excursion
      past the final value on the side opposite the initial error, in percent
      of |initial - final|. Columns default to v(ref) and v(div).
      Prints cycles, initial_error_ps, final_error_ps, settling_ns, overshoot_pct.
      --dump writes 'time error_ps' per reference edge, also when the record is
      too short for the figures (the command still fails then).

  correction PHASE --trace TRACE [--period P]
      PHASE is a dump of phase --dump, whose first point gives t0 and e0 (ps).
      TRACE starts with '#' and its column names, at least time (s) and fine (an
      integer 0..255) in any order, then one line of numbers per reference
      cycle. fine_before is the fine code of the last trace line with time < t0
      and fine_after that of the last line with time <= t0 + 2P (P defaults to
      10e-9), which must lie after t0. correction_codes is their difference.
      correction_right is 1 when it is nonzero and has the sign of e0, because a
      late divided clock (e0 > 0) must raise the code, and 0 otherwise.
      Prints start_error_ps, fine_before, fine_after, correction_codes,
      correction_right.

  wander PHASE [--last N]
      PHASE is a dump of phase --dump. Over its last N points (default 64)
      prints the mean, the rms about that mean and the peak-to-peak spread of
      the error. Fewer than N points fail.
      Prints cycles, wander_mean_ps, wander_rms_ps, wander_p2p_ps.

  spur WAVE --vdd V --fref F [--from T] [--harmonics H] [--column NAME]
      Fits a line to the rising V/2 crossings of the output at or after T and
      takes the DFT of the residual over the largest whole number of reference
      periods (at least 8). The sideband at each offset m * F (m = 1..H, default
      4, below half the output frequency) is 20 log10(pi f_out A) dBc, with A
      the single-sided amplitude of the residual. An exactly zero residual reads
      -300. Column defaults to v(out).
      Prints f_out_mhz, spur_dbc, spur_offset_mhz, ref_periods, edges.

  power WAVE --vdd V --from T0 --to T1 [--column NAME]
      power_mw = -V * mean(i) * 1e3 over [T0, T1] by the trapezoid rule, with
      the window inside the record. The column defaults to i(vdd), ngspice's
      source current, which is negative when the source delivers.
      Prints power_mw.

  count WAVE --vdd V [--clock NAME] [--divided NAME] [--from T]
      Takes the rising V/2 crossings of the clock and the divided clock at or
      after T (default: record start). For each pair of consecutive divided
      edges d(i), d(i+1) it counts the clock edges t with d(i) <= t < d(i+1).
      At least one complete divided period is needed. clock_edges and
      divided_edges count every edge at or after T. Columns default to
      v(dco_out) and v(div).
      Prints periods, count_min, count_max, clock_edges, divided_edges.
  isf KICKED --reference REF --kicks FILE --vdd V --node NAME --edges LIST
      --cnode C [--settle S] [--linearity-max PCT] [--min-kicks N] [--dump FILE]
      [--dc-wave DC --dc-current I [--dc-max-pct P]]
      [--gain-wave GAIN --gain-current I]
      KICKED and REF are the same transient with and without kicks. FILE holds
      lines 'time_s charge_c', the centre and charge of each kick into NAME.
      Kicks of more than 1.5 times the median charge are linearity checks, the
      rest (N, default 20, to 50) sample the ISF. Edges are the V/2 crossings, both ways, of
      each column in LIST (comma-separated), found on a cubic; each kick's shift
      is the change of the mean kicked-minus-reference edge time from before it
      to the window from S (default 0.6 periods) after it up to the next kick.
      gamma = -2 pi dt / T * q_max / q with q_max = C times the swing of NAME, so
      a charge that brings the edges earlier reads positive. The phase is taken
      from the kicked run's last rising crossing of NAME. Linearity is the
      largest difference between a check kick's gamma and the curve at its
      phase, in percent of the peak; over PCT (default 10) fails.
      DC is the start of the same run with a constant current I into NAME; the
      shift of its frequency from REF's, both after four periods, gives the dc
      of gamma a second way, 2 pi q_max df / I. A difference of more than P
      (default 10) percent of the rms fails.
      GAIN is the same run with a constant current I drawn from the DCO's
      summing node; its frequency shift over I gives
      shared_gain_measured_mhz_ua.
      Prints isf_kicks, dco_freq_mhz, node_swing_v, qmax_fc, isf_gamma_rms,
      isf_gamma_dc, isf_gamma_peak, isf_linearity_pct, and with DC
      isf_dc_from_current and isf_dc_check_pct.
      --dump writes '# qmax_c Q carrier_hz F', then 'phase gamma charge' lines.

  probes DECK --netlist NETLIST --stages LIST --driver NAME [--dco NAME]
         [--bias NAME] --spice OUT --devices OUT
      Flattens DECK's top level with the subcircuits of both files and gives
      every noisy device of the DCO and bias cells (--dco, default xdco, and
      --bias, default xbias) a unit current source across its drain and
      source, collector and emitter, or resistor ends. Devices on the same
      two nodes share one source. LIST names the ring's dco_stage instances
      and NAME the one that drives the kicked node; the other stages are left
      out. --spice writes 'iprobe_pK from to dc 0 ac 0' lines, --devices
      'path probe sign' lines (probe '-' when both ends are one node).
      Prints noise_probes and probe_devices.

  pnoise ISF --points FILE --devices FILE --transfers FILE --stages LIST
         --driver NAME [--held NODE=ISF,...] [--common NODE=ISF,...]
         [--lines FILE --line-caps FILE]
         [--dco NAME] [--bias NAME] [--nodes N]
         [--fit-limit F] [--measured-gain G [--gain-max-pct P]]
         [--profile OUT] [--dump OUT]
      ISF is the dump of isf for the ring node, and --held names the driving
      stage's inner nodes that the bias points also hold, each with its own
      ISF dump; --common names held nodes shared by every stage (fast gate
      lines), whose ISF already holds all stages. FILE holds lines 'phase
      raw_file [NODE]', one for each bias
      point of the cycle and held node (none for the ring node); each raw
      file is an ascii noise1 plot of the current noise into that node
      (through a 1 V/A meter) with every device's total. The devices file is
      that of probes. The transfers file holds 'phase probe [NODE] re im
      re_carrier im_carrier' meter readings of each probe's .ac run at every
      bias point, with probes 'node' (a unit current into the ring node), one
      named after each held node, and 'bus' (one into the summing node).
      --lines holds 'phase probe line volts', the low-frequency voltage that a
      unit probe gives each starving gate line, and --line-caps 'phase line
      NODE re im frequency', the meter of a held node with a unit ac voltage
      on the line and every line held, for the inner nodes only. Their product
      is the charge that a source leaves on the node, which adds carrier
      dQ/dphase to its transfer. Every device is fitted to S = W + K/f below F (default
      10 MHz) and read at the carrier, and weighted by the sign of its
      low-frequency transfer into each held node and that node's ISF. Ring
      devices reach their own nodes and count N (default 3) times; all others
      reach the N stages coherently. Powers add. The shared gain predicted
      from the bus transfers and charges, [N mean(sum_stage gamma i) +
      mean(sum_common gamma i)] / (2 pi q_max) with i = h + f0 dQ/dphase for
      a current drawn from the bus, must be within P
      (default 10) percent of G (MHz/uA).
      Prints dco_carrier_mhz, dco_l1m_dbc, dco_period_jitter_fs (white part, a
      1 ns period), dco_flicker_corner_hz, dco_l1m_GROUP_dbc and
      dco_l1m_GROUP_flicker_pct for the groups ring, shared, dac and bias,
      noise_devices, noise_left_out_pct (the largest share of the node's noise
      below F from devices left out), shared_gain_predicted_mhz_ua and with G
      shared_gain_measured_mhz_ua and shared_gain_error_pct, and
      dco_free_jitter_ps and dco_hp2m_jitter_ps (10 kHz to 50 MHz,
      free-running and through a first-order 2 MHz high-pass).
      --profile writes 'offset_hz total ring shared dac bias' in dBc/Hz from
      1 kHz to 100 MHz, and --dump each device's terms and L at 1 MHz.

  jitter PROFILE --carrier F [--from F1] [--to F2] [--column K]
      PROFILE holds 'offset_hz L_dbc ...' lines ('#' starts a comment). The
      rms jitter is sqrt(2 integral L df) / (2 pi F) over F1 (default 10 kHz)
      to F2 (default 50 MHz), with L a power law between points. Column K
      (default 2) holds L. Prints jitter_ps.

  edgenoise TABLE --vdd V --name NAME
      TABLE holds lines 'node current_a capacitance_f density_a2_per_hz' for
      each switching node, with the node held at V/2 and its driver on. The
      edge reaches V/2 after t = C V / (2 I), and its jitter is
      sqrt(S t / (2 I^2)); the nodes add in power.
      Prints NAME_noise_fs, NAME_nodes, NAME_worst_node, NAME_worst_fs.
)";

std::string format(double value)
{
  return format_number(value, 8);
}

// Rising crossings of a column through vdd / 2 at or after from
std::vector<double> rising_edges(const Waveform& wave, const std::string& column, double vdd, double from)
{
  return crossings(wave.time(), wave.column(column), vdd / 2.0, Edge::rising, from);
}

Figures run_overlap(const Options& options)
{
  const std::string bands = options.text("bands", "all");
  if (bands == "seams") {
    const SeamOverlapResult result = measure_seam_overlap(read_frequency_table(options.file()));
    return {{"band_overlap_min", format(result.band_overlap_min)},
            {"worst_band", std::to_string(result.worst_band)},
            {"fine_range_mhz_min", format(result.fine_range_mhz_min)},
            {"counted_seams", std::to_string(result.counted_seams)}};
  }
  if (bands != "all")
    throw Error("option --bands must be all or seams");
  const OverlapResult result = measure_overlap(read_frequency_table(options.file()));
  return {{"f_min_mhz", format(result.f_min_mhz)},
          {"f_max_mhz", format(result.f_max_mhz)},
          {"band_overlap_min", format(result.band_overlap_min)},
          {"worst_band", std::to_string(result.worst_band)},
          {"coarse_step_mhz_max", format(result.coarse_step_mhz_max)},
          {"fine_range_mhz_min", format(result.fine_range_mhz_min)}};
}

Figures run_settle(const Options& options)
{
  const double vdd = options.positive("vdd");
  if (options.has("step-at") == options.has("start-at"))
    throw Error("settle needs exactly one of --step-at and --start-at");
  const double band_pct = options.has("band-pct") ? options.positive("band-pct") : 1.0;
  const double average = options.number("average", 1.0);
  if (average < 1.0 || average != std::floor(average) || average > 1000.0)
    throw Error("option --average must be a whole number from 1 to 1000");

  const Waveform wave = read_waveform(options.file());
  const double from = options.number("from", wave.time().front());
  const std::vector<double> edges =
      cubic_crossings(wave.time(), wave.column(options.text("column", "v(out)")), vdd / 2.0, Edge::rising, from);
  const std::vector<FrequencyPoint> points = period_frequencies(edges, static_cast<int>(average));

  if (options.has("dump")) {
    const std::string path = options.text("dump", "");
    write_file(path, [&](std::ostream& out) {
      out << "# time freq_hz\n";
      for (const FrequencyPoint& point : points)
        out << format(point.time) << ' ' << format(point.frequency) << '\n';
    });
  }

  if (options.has("start-at")) {
    const SettleResult result = measure_start_settling(points, options.number("start-at"), band_pct / 100.0);
    return {{"periods_after", std::to_string(result.periods_after)},
            {"final_mhz", format(result.final_hz / 1e6)},
            {"settle_ns", format(result.settle_ns)}};
  }
  const SettleResult result = measure_frequency_settling(points, options.number("step-at"), band_pct / 100.0);
  return {{"periods_before", std::to_string(result.periods_before)},
          {"periods_after", std::to_string(result.periods_after)},
          {"initial_mhz", format(result.initial_hz / 1e6)},
          {"final_mhz", format(result.final_hz / 1e6)},
          {"step_mhz", format((result.final_hz - result.initial_hz) / 1e6)},
          {"settle_ns", format(result.settle_ns)}};
}

Figures run_coarse_tau(const Options& options)
{
  const CoarseFit fit = fit_coarse_settling(read_frequency_dump(options.file()),
                                            read_frequency_dump(options.text("open")), options.number("step-at"),
                                            1e-9 * options.positive("strobe-ns"));
  return {{"tau_fast_ns", format(fit.tau_fast_s * 1e9)},
          {"tau_slow_ns", format(fit.tau_slow_s * 1e9)},
          {"settled_mhz", format(fit.settled_hz / 1e6)},
          {"step_mhz", format(fit.step_hz / 1e6)},
          {"end_share", format(fit.end_share)},
          {"fast_rms_mhz", format(fit.fast_rms_hz / 1e6)}};
}

Figures run_start_table(const Options& options)
{
  const double step_ns = options.positive("step-ns");
  const StartTable table =
      start_table(read_frequency_dump(options.file()), options.number("start-at"), 1e-9 * step_ns);
  Figures figures = {{"dco_restart_step_ns", format(step_ns)},
                     {"dco_restart_points", std::to_string(table.ratios.size())}};
  for (std::size_t k = 0; k < table.ratios.size(); ++k) {
    char name[40];
    std::snprintf(name, sizeof name, "dco_restart_ratio_%03zu", k);
    figures.emplace_back(name, format(table.ratios[k]));
  }
  figures.emplace_back("start_final_mhz", format(table.final_hz / 1e6));
  return figures;
}

Figures run_tdc(const Options& options)
{
  TdcColumns columns;
  columns.ref = options.text("ref", columns.ref);
  columns.sign = options.text("sign", columns.sign);
  columns.lock = options.text("lock", columns.lock);
  columns.q_pattern = options.text("q", columns.q_pattern);

  const Waveform wave = read_waveform(options.file());
  const std::vector<TdcWord> words =
      sample_tdc_words(wave, columns, options.positive("vdd"), options.number("from", wave.time().front()));
  const TdcResult result = summarize_tdc(words);

  if (options.has("dump")) {
    const std::string path = options.text("dump", "");
    write_file(path, [&](std::ostream& out) {
      out << "# time sign k e lock\n";
      for (const TdcWord& word : words)
        out << format(word.time) << ' ' << word.sign << ' ' << word.count() << ' '
            << word.error_half_steps() << ' ' << word.lock << '\n';
    });
  }

  return {{"cycles", std::to_string(result.cycles)},
          {"bubbles", std::to_string(result.bubbles)},
          {"locked", result.locked ? "1" : "0"},
          {"k_max_last64", std::to_string(result.k_max_last64)},
          {"e_mean_last64", format(result.e_mean_last64)}};
}

Figures run_phase(const Options& options)
{
  const double vdd = options.positive("vdd");
  const double step_at = options.number("step-at");
  const double step_ps = options.number("step-ps");
  if (step_ps == 0.0)
    throw Error("option --step-ps must not be zero");
  const double band_ps = options.has("band-ps") ? options.positive("band-ps") : 0.1 * std::fabs(step_ps);

  const Waveform wave = read_waveform(options.file());
  const double from = options.number("from", wave.time().front());
  const std::vector<double> ref_edges = rising_edges(wave, options.text("ref", "v(ref)"), vdd, from);
  const std::vector<double> div_edges = rising_edges(wave, options.text("div", "v(div)"), vdd, from);
  const std::vector<PhasePoint> points = phase_errors(ref_edges, div_edges, step_at, wave.time().back());

  // The dump is written before the step is judged, so a record too short for
  // the settling figures still gives its errors edge by edge.
  if (options.has("dump")) {
    const std::string path = options.text("dump", "");
    write_file(path, [&](std::ostream& out) {
      out << "# time error_ps\n";
      for (const PhasePoint& point : points)
        out << format(point.time) << ' ' << format(point.error * 1e12) << '\n';
    });
  }

  const PhaseStepResult result = measure_phase_step(points, step_at, band_ps);

  return {{"cycles", std::to_string(result.cycles)},
          {"initial_error_ps", format(result.initial_error_ps)},
          {"final_error_ps", format(result.final_error_ps)},
          {"settling_ns", format(result.settling_ns)},
          {"overshoot_pct", format(result.overshoot_pct)}};
}

Figures run_spur(const Options& options)
{
  const double vdd = options.positive("vdd");
  const double f_ref = options.positive("fref");
  const double harmonics = options.number("harmonics", 4.0);
  if (harmonics < 1.0 || harmonics != std::floor(harmonics) || harmonics > 1000.0)
    throw Error("option --harmonics must be a whole number from 1 to 1000");

  const Waveform wave = read_waveform(options.file());
  const std::vector<double> edges =
      rising_edges(wave, options.text("column", "v(out)"), vdd, options.number("from", wave.time().front()));
  const SpurResult result = measure_spur(edges, f_ref, static_cast<int>(harmonics));

  return {{"f_out_mhz", format(result.f_out_mhz)},
          {"spur_dbc", format(result.spur_dbc)},
          {"spur_offset_mhz", format(result.spur_offset_mhz)},
          {"ref_periods", std::to_string(result.ref_periods)},
          {"edges", std::to_string(result.edges)}};
}

Figures run_power(const Options& options)
{
  const double vdd = options.positive("vdd");
  const double from = options.number("from");
  const double to = options.number("to");
  const Waveform wave = read_waveform(options.file());
  const double power =
      supply_power_mw(wave.time(), wave.column(options.text("column", "i(vdd)")), vdd, from, to);
  return {{"power_mw", format(power)}};
}

Figures run_count(const Options& options)
{
  const double vdd = options.positive("vdd");
  const Waveform wave = read_waveform(options.file());
  const double from = options.number("from", wave.time().front());
  const std::vector<double> clock_edges = rising_edges(wave, options.text("clock", "v(dco_out)"), vdd, from);
  const std::vector<double> divided_edges = rising_edges(wave, options.text("divided", "v(div)"), vdd, from);
  const CountResult result = count_clock_edges(clock_edges, divided_edges);

  return {{"periods", std::to_string(result.periods)},
          {"count_min", std::to_string(result.count_min)},
          {"count_max", std::to_string(result.count_max)},
          {"clock_edges", std::to_string(result.clock_edges)},
          {"divided_edges", std::to_string(result.divided_edges)}};
}

Figures run_tdc_table(const Options& options)
{
  const std::vector<TdcTablePoint> table = read_tdc_table(options.file());
  const double span = options.number("span-ps", 350.0);
  const double gap = options.number("edge-gap-ps", 2.0);
  const double sign_gap = options.number("sign-gap-ps", gap);
  if (!(span >= 0.0) || !(gap > 0.0) || !(sign_gap > 0.0))
    throw Error("--span-ps can't be negative and --edge-gap-ps and --sign-gap-ps must be positive");
  check_tdc_table_coverage(table, span, gap, sign_gap);
  const TdcTableEdges edges = tdc_table_edges(table);

  if (options.has("params")) {
    write_file(options.text("params"), [&](std::ostream& out) {
      out << "tdc_table_points " << table.size() << '\n';
      for (std::size_t i = 0; i < table.size(); ++i) {
        char index[24];
        std::snprintf(index, sizeof index, "%03zu", i);
        out << "tdc_table_offset_ps_" << index << ' ' << format(table[i].offset_ps) << '\n'
            << "tdc_table_count_" << index << ' ' << table[i].count << '\n'
            << "tdc_table_sign_" << index << ' ' << (table[i].sign ? 1 : 0) << '\n';
      }
    });
  }
  return {{"table_points", std::to_string(table.size())},
          {"edge_plus_ps", format(edges.edge_plus_ps)},
          {"edge_minus_ps", format(edges.edge_minus_ps)},
          {"sign_flip_ps", format(edges.sign_flip_ps)},
          {"sign_changes", std::to_string(edges.sign_changes)}};
}

Figures run_tdc_words(const Options& options)
{
  if (!options.has("phase"))
    throw Error("option --phase is required");
  const double period = options.has("period") ? options.positive("period") : default_ref_period;
  const double dither_ps = options.number("dither-ps");
  const std::vector<PhasePoint> phase = read_phase_dump(options.text("phase"));
  const std::vector<WordTraceLine> trace = read_word_trace(options.file());
  std::vector<double> times, errors;
  for (const PhasePoint& point : phase) {
    times.push_back(point.time);
    errors.push_back(point.error * 1e12);
  }
  const std::vector<TdcWordPoint> words = pair_tdc_words(times, errors, trace, period, dither_ps);

  const double huge = 1e9;
  double k0_min = huge, k0_max = -huge, sign0_max = -huge, sign1_min = huge;
  for (const TdcWordPoint& word : words) {
    if (word.count == 0) {
      k0_min = std::min(k0_min, word.offset_ps);
      k0_max = std::max(k0_max, word.offset_ps);
    }
    if (word.sign)
      sign1_min = std::min(sign1_min, word.offset_ps);
    else
      sign0_max = std::max(sign0_max, word.offset_ps);
  }
  if (k0_min == huge || sign0_max == -huge || sign1_min == huge)
    throw Error("the words hold no k = 0, or only one sign");
  const double middle = 0.5 * (k0_min + k0_max);
  double late_k1 = huge, early_k1 = -huge;
  for (const TdcWordPoint& word : words) {
    if (word.count == 0)
      continue;
    if (word.offset_ps > middle)
      late_k1 = std::min(late_k1, word.offset_ps);
    else
      early_k1 = std::max(early_k1, word.offset_ps);
  }
  if (late_k1 == huge || early_k1 == -huge)
    throw Error("the words hold no k >= 1 on one side of the k = 0 window");

  if (options.has("dump")) {
    write_file(options.text("dump"), [&](std::ostream& out) {
      out << "# time error_ps offset_ps k sign dth\n";
      for (const TdcWordPoint& word : words)
        out << format(word.time) << ' ' << format(word.error_ps) << ' ' << format(word.offset_ps) << ' '
            << word.count << ' ' << (word.sign ? 1 : 0) << ' ' << word.dither << '\n';
    });
  }
  if (options.has("table")) {
    const std::vector<TdcTablePoint> table = table_from_words(words);
    write_file(options.text("table"), [&](std::ostream& out) {
      out << "# offset_ps count sign, from the words of a settling run against its phase errors\n";
      for (const TdcTablePoint& point : table)
        out << format(point.offset_ps) << ' ' << point.count << ' ' << (point.sign ? 1 : 0) << '\n';
    });
  }
  return {{"words", std::to_string(words.size())},
          {"k0_min_ps", format(k0_min)},
          {"k0_max_ps", format(k0_max)},
          {"late_k1_min_ps", format(late_k1)},
          {"early_k1_max_ps", format(early_k1)},
          {"sign0_max_ps", format(sign0_max)},
          {"sign1_min_ps", format(sign1_min)}};
}

Figures run_correction(const Options& options)
{
  if (!options.has("trace"))
    throw Error("option --trace is required");
  const double period = options.has("period") ? options.positive("period") : default_ref_period;
  const std::vector<PhasePoint> phase = read_phase_dump(options.file());
  const std::vector<TraceLine> trace = read_trace(options.text("trace", ""));
  const CorrectionResult result = measure_correction(phase, trace, period);

  return {{"start_error_ps", format(result.start_error_ps)},
          {"fine_before", std::to_string(result.fine_before)},
          {"fine_after", std::to_string(result.fine_after)},
          {"correction_codes", std::to_string(result.correction_codes)},
          {"correction_right", result.correction_right ? "1" : "0"}};
}

Figures run_wander(const Options& options)
{
  const double last = options.number("last", 64.0);
  if (last < 2.0 || last != std::floor(last) || last > 1e6)
    throw Error("option --last must be a whole number from 2 to 1000000");
  const std::vector<PhasePoint> phase = read_phase_dump(options.file());
  const WanderResult result = measure_wander(phase, static_cast<int>(last));

  return {{"cycles", std::to_string(result.cycles)},
          {"wander_mean_ps", format(result.mean_ps)},
          {"wander_rms_ps", format(result.rms_ps)},
          {"wander_p2p_ps", format(result.peak_to_peak_ps)}};
}

// Rows of a plain table, '#' lines skipped; every row needs at least the given fields
std::vector<std::vector<std::string>> read_rows(const std::string& path, std::size_t fields)
{
  std::ifstream in = open_input(path);
  std::vector<std::vector<std::string>> rows;
  std::string line;
  std::size_t number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (blank_line(line) || line.find_first_not_of(" \t") == line.find('#'))
      continue;
    std::vector<std::string> row = split_fields(line);
    if (row.size() < fields)
      throw Error(path + ":" + std::to_string(number) + ": expected " + std::to_string(fields) + " fields");
    rows.push_back(std::move(row));
  }
  if (rows.empty())
    throw Error(path + ": no rows");
  return rows;
}

double field_number(const std::vector<std::string>& row, std::size_t index, const std::string& where)
{
  double value = 0.0;
  if (!parse_number(row.at(index), value) || !std::isfinite(value))
    throw Error(where + ": '" + row.at(index) + "' is not a number");
  return value;
}

std::vector<std::string> split_list(const std::string& text)
{
  std::vector<std::string> items;
  std::string item;
  for (char c : text + ",") {
    if (c != ',') {
      item += c;
    } else if (!item.empty()) {
      items.push_back(item);
      item.clear();
    }
  }
  if (items.empty())
    throw Error("empty list '" + text + "'");
  return items;
}

Figures run_isf(const Options& options)
{
  const double vdd = options.positive("vdd");
  const double c_node = options.positive("cnode");
  const double linearity_max = options.number("linearity-max", 10.0);
  const std::string node = options.text("node", "");
  if (node.empty() || !options.has("reference") || !options.has("kicks") || !options.has("edges"))
    throw Error("options --reference, --kicks, --node and --edges are required");

  const Waveform kicked = read_waveform(options.file());
  const Waveform reference = read_waveform(options.text("reference", ""));

  std::vector<Kick> kicks;
  const std::string kick_path = options.text("kicks", "");
  for (const auto& row : read_rows(kick_path, 2))
    kicks.push_back({field_number(row, 0, kick_path), field_number(row, 1, kick_path)});
  std::sort(kicks.begin(), kicks.end(), [](const Kick& a, const Kick& b) { return a.time < b.time; });

  std::vector<double> magnitudes;
  for (const Kick& kick : kicks)
    magnitudes.push_back(std::fabs(kick.charge));
  std::nth_element(magnitudes.begin(), magnitudes.begin() + magnitudes.size() / 2, magnitudes.end());
  const double median = magnitudes[magnitudes.size() / 2];

  // period and swing of the node over the cycles before the first kick
  const double level = vdd / 2.0;
  const std::vector<double> rising_reference =
      cubic_crossings(reference.time(), reference.column(node), level, Edge::rising, reference.time().front());
  std::vector<double> before;
  for (double t : rising_reference)
    if (t < kicks.front().time)
      before.push_back(t);
  if (before.size() < 4)
    throw Error("fewer than four node cycles before the first kick");
  const std::size_t from = before.size() - 4;
  const double period = (before.back() - before[from]) / 3.0;
  double low = vdd, high = 0.0;
  const std::vector<double>& time = reference.time();
  const std::vector<double>& node_value = reference.column(node);
  for (std::size_t i = 0; i < time.size(); ++i)
    if (time[i] >= before[from] && time[i] < before.back()) {
      low = std::min(low, node_value[i]);
      high = std::max(high, node_value[i]);
    }
  const double swing = high - low;
  if (!(swing > 0.25 * vdd))
    throw Error("node " + node + " swings only " + format(swing) + " V");
  const double q_max = c_node * swing;

  std::vector<std::vector<double>> reference_edges, kicked_edges;
  for (const std::string& column : split_list(options.text("edges", ""))) {
    for (Edge edge : {Edge::rising, Edge::falling}) {
      reference_edges.push_back(cubic_crossings(time, reference.column(column), level, edge, time.front()));
      kicked_edges.push_back(
          cubic_crossings(kicked.time(), kicked.column(column), level, edge, kicked.time().front()));
    }
  }
  const std::vector<double> node_rising =
      cubic_crossings(kicked.time(), kicked.column(node), level, Edge::rising, kicked.time().front());
  const std::vector<IsfPoint> points =
      kick_response(reference_edges, kicked_edges, node_rising, kicks, period, q_max,
                    options.number("settle", 0.6) * period);

  std::vector<IsfPoint> singles, checks;
  for (const IsfPoint& point : points)
    (std::fabs(point.charge) > 1.5 * median ? checks : singles).push_back(point);
  const double fewest = options.number("min-kicks", 20.0);
  if (fewest < 8.0 || fewest > 50.0 || fewest != std::floor(fewest))
    throw Error("option --min-kicks must be a whole number from 8 to 50");
  if (singles.size() < fewest || singles.size() > 50)
    throw Error("the ISF needs " + format(fewest) + " to 50 kicks, got " + std::to_string(singles.size()));
  if (checks.empty())
    throw Error("no doubled kick to check linearity");
  const IsfSummary summary = summarize_isf(singles);
  std::sort(singles.begin(), singles.end(),
            [](const IsfPoint& a, const IsfPoint& b) { return a.phase < b.phase; });
  double linearity = 0.0;
  for (const IsfPoint& check : checks)
    linearity = std::max(linearity, std::fabs(check.gamma - isf_at(singles, check.phase)) / summary.gamma_peak * 100.0);

  if (options.has("dump")) {
    const std::string path = options.text("dump", "");
    write_file(path, [&](std::ostream& out) {
      out << "# qmax_c " << format(q_max) << " carrier_hz " << format(1.0 / period) << '\n';
      for (const IsfPoint& point : singles)
        out << format(point.phase) << ' ' << format(point.gamma) << ' ' << format(point.charge) << '\n';
    });
  }
  if (linearity > linearity_max)
    throw Error("a doubled kick is off the curve by " + format(linearity) + "% of the peak, so the kicks are too large");

  // rising node edges of a run with a constant current, and the end of its window
  const auto current_run = [&](const std::string& option, std::vector<double>& rising) {
    const Waveform wave = read_waveform(options.text(option, ""));
    rising = cubic_crossings(wave.time(), wave.column(node), level, Edge::rising, wave.time().front());
    return wave.time().back() - 0.5 * period;
  };

  Figures dc_figures;
  if (options.has("dc-wave") || options.has("dc-current")) {
    const double current = options.number("dc-current");
    std::vector<double> dc_rising;
    const double dc_end = current_run("dc-wave", dc_rising);
    const double dc = gamma_dc_from_current(rising_reference, dc_rising, 4.0 * period, dc_end, current, q_max);
    const double error = std::fabs(summary.gamma_dc - dc) / summary.gamma_rms * 100.0;
    if (error > options.number("dc-max-pct", 10.0))
      throw Error("the kicks' ISF dc " + format(summary.gamma_dc) + " and that of a dc current " + format(dc) +
                  " differ by " + format(error) + "% of the rms");
    dc_figures = {{"isf_dc_from_current", format(dc)}, {"isf_dc_check_pct", format(error)}};
  }

  if (options.has("gain-wave") || options.has("gain-current")) {
    const double current = options.number("gain-current");
    std::vector<double> gain_rising;
    const double gain_end = current_run("gain-wave", gain_rising);
    const double gain = current_gain(rising_reference, gain_rising, 4.0 * period, gain_end, current);
    dc_figures.push_back({"shared_gain_measured_mhz_ua", format(gain * 1e-12)});
  }

  Figures figures = {{"isf_kicks", std::to_string(singles.size())},
          {"dco_freq_mhz", format(1e-6 / period)},
          {"node_swing_v", format(swing)},
          {"qmax_fc", format(q_max * 1e15)},
          {"isf_gamma_rms", format(summary.gamma_rms)},
          {"isf_gamma_dc", format(summary.gamma_dc)},
          {"isf_gamma_peak", format(summary.gamma_peak)},
          {"isf_linearity_pct", format(linearity)}};
  figures.insert(figures.end(), dc_figures.begin(), dc_figures.end());
  return figures;
}

SourceRules source_rules(const Options& options)
{
  SourceRules rules;
  rules.dco = options.text("dco", "xdco");
  rules.bias = options.text("bias", "xbias");
  if (!options.has("stages") || !options.has("driver"))
    throw Error("options --stages and --driver are required");
  rules.stages = split_list(options.text("stages", ""));
  rules.driver = options.text("driver", "");
  if (std::find(rules.stages.begin(), rules.stages.end(), rules.driver) == rules.stages.end())
    throw Error("driver stage " + rules.driver + " is not one of the ring stages");
  return rules;
}

Figures run_probes(const Options& options)
{
  const SourceRules rules = source_rules(options);
  if (!options.has("netlist") || !options.has("spice") || !options.has("devices"))
    throw Error("options --netlist, --spice and --devices are required");
  const std::vector<LeafDevice> leaves = read_leaf_devices(options.file(), options.text("netlist", ""));

  std::map<std::pair<std::string, std::string>, std::string> probes;
  std::vector<std::pair<std::string, std::string>> probe_nodes;
  std::vector<std::string> device_lines;
  std::set<Source> seen;
  for (const LeafDevice& leaf : leaves) {
    const Source source = classify_source(leaf.path, rules);
    if (!leaf.noisy || source == Source::outside || source == Source::other_stage)
      continue;
    if (leaf.from.empty() || leaf.to.empty())
      throw Error("no terminal rule for " + leaf.path + " (" + leaf.kind + ")");
    seen.insert(source);
    if (leaf.from == leaf.to) {
      device_lines.push_back(leaf.path + " - 0");
      continue;
    }
    const bool forward = leaf.from < leaf.to;
    const std::pair<std::string, std::string> key = forward ? std::make_pair(leaf.from, leaf.to)
                                                            : std::make_pair(leaf.to, leaf.from);
    auto found = probes.find(key);
    if (found == probes.end()) {
      found = probes.emplace(key, "p" + std::to_string(probes.size() + 1)).first;
      probe_nodes.push_back(key);
    }
    device_lines.push_back(leaf.path + ' ' + found->second + (forward ? " 1" : " -1"));
  }
  for (Source source : {Source::ring, Source::shared, Source::dac, Source::bias})
    if (!seen.count(source))
      throw Error(std::string("no noisy device of the ") + source_name(source) + " group in the deck");

  write_file(options.text("spice", ""), [&](std::ostream& out) {
    for (std::size_t k = 0; k < probe_nodes.size(); ++k)
      out << "iprobe_p" << k + 1 << ' ' << probe_nodes[k].first << ' ' << probe_nodes[k].second << " dc 0 ac 0\n";
  });
  write_file(options.text("devices", ""), [&](std::ostream& out) {
    for (const std::string& line : device_lines)
      out << line << '\n';
  });
  return {{"noise_probes", std::to_string(probe_nodes.size())}, {"probe_devices", std::to_string(device_lines.size())}};
}

Figures run_pnoise(const Options& options)
{
  if (!options.has("points") || !options.has("devices") || !options.has("transfers"))
    throw Error("options --points, --devices and --transfers are required");
  const SourceRules rules = source_rules(options);
  const double nodes = options.number("nodes", 3.0);
  if (nodes < 1.0 || nodes != std::floor(nodes) || nodes > 99.0)
    throw Error("option --nodes must be a whole number from 1 to 99");
  const int node_count = static_cast<int>(nodes);
  const double fit_limit = options.has("fit-limit") ? options.positive("fit-limit") : 10e6;

  // ISF dumps with their headers, the ring node's first and then every held inner node's
  PhaseNoise noise;
  auto read_isf = [&](const std::string& isf_path, PhaseNoise& header_noise) {
    std::ifstream isf_in(isf_path);
    std::string header;
    if (!isf_in || !std::getline(isf_in, header))
      throw Error(isf_path + ": cannot read");
    const std::vector<std::string> header_fields = split_fields(header);
    if (header_fields.size() != 5 || header_fields[0] != "#" || header_fields[1] != "qmax_c" ||
        header_fields[3] != "carrier_hz" || !parse_number(header_fields[2], header_noise.q_max) ||
        !parse_number(header_fields[4], header_noise.carrier) || !(header_noise.q_max > 0.0) ||
        !(header_noise.carrier > 0.0))
      throw Error(isf_path + ": first line must be '# qmax_c Q carrier_hz F'");
    std::vector<IsfPoint> isf;
    for (const auto& row : read_rows(isf_path, 2)) {
      IsfPoint point;
      point.phase = field_number(row, 0, isf_path);
      point.gamma = field_number(row, 1, isf_path);
      isf.push_back(point);
    }
    return isf_grid(isf, 480 * node_count);
  };
  std::vector<std::string> meters = {"node"};
  std::vector<std::vector<double>> gammas = {read_isf(options.file(), noise)};
  if (options.has("held")) {
    for (const std::string& item : split_list(options.text("held", ""))) {
      const std::size_t equals = item.find('=');
      if (equals == std::string::npos || equals == 0 ||
          std::find(meters.begin(), meters.end(), item.substr(0, equals)) != meters.end())
        throw Error("option --held takes NODE=ISF items of new nodes, got '" + item + "'");
      PhaseNoise inner;
      gammas.push_back(read_isf(item.substr(equals + 1), inner));
      if (std::fabs(inner.q_max / noise.q_max - 1.0) > 1e-6 || std::fabs(inner.carrier / noise.carrier - 1.0) > 1e-6)
        throw Error(item.substr(equals + 1) + ": q_max or carrier differ from the ring node's ISF");
      meters.push_back(item.substr(0, equals));
    }
  }
  const std::size_t local = meters.size();
  if (options.has("common")) {
    for (const std::string& item : split_list(options.text("common", ""))) {
      const std::size_t equals = item.find('=');
      const std::string name = equals == std::string::npos ? "" : item.substr(0, equals);
      if (name.empty() || std::find(meters.begin(), meters.end(), name) != meters.end())
        throw Error("option --common takes NODE=ISF items of new nodes, got '" + item + "'");
      PhaseNoise line;
      gammas.push_back(read_isf(item.substr(equals + 1), line));
      if (std::fabs(line.q_max / noise.q_max - 1.0) > 1e-6 || std::fabs(line.carrier / noise.carrier - 1.0) > 1e-6)
        throw Error(item.substr(equals + 1) + ": q_max or carrier differ from the ring node's ISF");
      meters.push_back(name);
    }
  }
  auto meter_index = [&](const std::string& name, const std::string& where) {
    const auto found = std::find(meters.begin(), meters.end(), name);
    if (found == meters.end())
      throw Error(where + ": no held node " + name);
    return static_cast<std::size_t>(found - meters.begin());
  };

  // bias points, each with one noise summary a held node
  const std::string points_path = options.text("points", "");
  std::vector<double> phases;
  std::map<std::pair<std::size_t, std::size_t>, std::string> raw_of;
  for (const auto& row : read_rows(points_path, 2)) {
    const double phase = field_number(row, 0, points_path);
    std::size_t index = phases.size();
    for (std::size_t i = 0; i < phases.size(); ++i)
      if (std::fabs(phases[i] - phase) < 1e-6)
        index = i;
    if (index == phases.size())
      phases.push_back(phase);
    const std::size_t meter = meter_index(row.size() > 2 ? row[2] : "node", points_path);
    if (!raw_of.emplace(std::make_pair(index, meter), row[1]).second)
      throw Error(points_path + ": two summaries for " + meters[meter] + " at phase " + row[0]);
  }
  for (std::size_t index = 0; index < phases.size(); ++index)
    for (std::size_t meter = 0; meter < meters.size(); ++meter)
      if (!raw_of.count({index, meter}))
        throw Error(points_path + ": no summary for " + meters[meter] + " at phase " + format(phases[index]));
  auto point_index = [&](const std::string& text, const std::string& where) {
    double phase = 0.0;
    if (!parse_number(text, phase))
      throw Error(where + ": '" + text + "' is not a number");
    for (std::size_t i = 0; i < phases.size(); ++i)
      if (std::fabs(phases[i] - phase) < 1e-6)
        return i;
    throw Error(where + ": phase " + text + " is not a bias point");
  };

  const std::string devices_path = options.text("devices", "");
  std::map<std::string, std::pair<std::string, double>> probe_of;
  for (const auto& row : read_rows(devices_path, 3)) {
    const double sign = field_number(row, 2, devices_path);
    if (!(sign == 1.0 || sign == -1.0 || (sign == 0.0 && row[1] == "-")))
      throw Error(devices_path + ": sign of " + row[0] + " must be 1 or -1");
    probe_of[row[0]] = {row[1], sign};
  }

  // Meter readings, low-frequency real part, keyed by bias point, probe and held node. A
  // row names its held node after the probe, or reads the ring node's meter without one.
  const std::string transfers_path = options.text("transfers", "");
  std::map<std::tuple<std::size_t, std::string, std::size_t>, double> reading;
  for (const auto& row : read_rows(transfers_path, 6)) {
    const bool named = row.size() >= 7;
    const std::size_t index = point_index(row[0], transfers_path);
    const std::size_t meter = named ? meter_index(row[2], transfers_path) : 0;
    for (std::size_t k = named ? 3 : 2; k < (named ? 7u : 6u); ++k)
      field_number(row, k, transfers_path);
    reading[{index, row[1], meter}] = field_number(row, named ? 3 : 2, transfers_path);
  }
  auto own = [&](std::size_t index, std::size_t meter) {
    const auto found = reading.find({index, meters[meter], meter});
    if (found == reading.end())
      throw Error(transfers_path + ": no " + meters[meter] + " transfer at phase " + format(phases[index]));
    if (!(std::fabs(std::fabs(found->second) - 1.0) < 1e-3))
      throw Error(transfers_path + ": the " + meters[meter] + " meter's own transfer reads " + format(found->second) +
                  ", not 1");
    return found->second;
  };
  auto transfer = [&](std::size_t index, const std::string& probe, std::size_t meter) {
    const double unit = own(index, meter);
    const auto found = reading.find({index, probe, meter});
    if (found == reading.end())
      throw Error(transfers_path + ": no " + probe + " transfer into " + meters[meter] + " at phase " +
                  format(phases[index]));
    return found->second / unit;
  };

  // Charge on each held node per ampere of a probe: the voltage that the probe gives each
  // starving gate line, times the line's capacitance into the node, which is the
  // imaginary part of the node's meter over 2 pi f with the lines held.
  std::map<std::tuple<std::size_t, std::string, std::size_t>, double> charge_of;
  if (options.has("lines") != options.has("line-caps"))
    throw Error("options --lines and --line-caps go together");
  if (options.has("lines")) {
    const std::string caps_path = options.text("line-caps", "");
    std::map<std::tuple<std::size_t, std::string, std::size_t>, double> capacitance;
    std::set<std::string> lines;
    for (const auto& row : read_rows(caps_path, 6)) {
      const std::size_t index = point_index(row[0], caps_path);
      const std::size_t meter = meter_index(row[2], caps_path);
      if (meter == 0 || meter >= local)
        throw Error(caps_path + ": a line charges the stage's inner nodes only, not " + row[2]);
      field_number(row, 3, caps_path);
      const double imaginary = field_number(row, 4, caps_path);
      const double frequency = field_number(row, 5, caps_path);
      if (!(frequency > 0.0))
        throw Error(caps_path + ": frequency " + row[5] + " is not positive");
      capacitance[{index, row[1], meter}] = imaginary / (2.0 * std::acos(-1.0) * frequency) / own(index, meter);
      lines.insert(row[1]);
    }
    const std::string lines_path = options.text("lines", "");
    std::map<std::tuple<std::size_t, std::string, std::string>, double> volts;
    for (const auto& row : read_rows(lines_path, 4)) {
      const std::size_t index = point_index(row[0], lines_path);
      if (!lines.count(row[2]))
        throw Error(lines_path + ": line " + row[2] + " has no capacitance in " + caps_path);
      volts[{index, row[1], row[2]}] = field_number(row, 3, lines_path);
    }
    for (const auto& [key, value] : volts) {
      const auto& [index, probe, line] = key;
      for (std::size_t meter = 1; meter < local; ++meter) {
        const auto found = capacitance.find({index, line, meter});
        if (found == capacitance.end())
          throw Error(caps_path + ": no capacitance of " + line + " into " + meters[meter] + " at phase " +
                      format(phases[index]));
        charge_of[{index, probe, meter}] += found->second * value;
      }
    }
    for (const auto& [key, value] : reading) {
      const auto& [index, probe, meter] = key;
      for (const std::string& line : lines)
        if (!volts.count({index, probe, line}))
          throw Error(lines_path + ": no voltage of " + line + " for " + probe + " at phase " + format(phases[index]));
    }
  }
  auto charge = [&](std::size_t index, const std::string& probe, std::size_t meter) {
    const auto found = charge_of.find({index, probe, meter});
    return found == charge_of.end() ? 0.0 : found->second;
  };

  // every device's transfer, charge and signed amplitude at every bias point and held node
  struct Device {
    Source source = Source::outside;
    std::vector<HeldPoint> points;
  };
  std::map<std::string, Device> devices;
  double left_out = 0.0;
  for (std::size_t index = 0; index < phases.size(); ++index) {
    for (std::size_t meter = 0; meter < meters.size(); ++meter) {
      const DeviceNoise spectra = read_device_noise(raw_of.at({index, meter}));
      std::vector<double> total(spectra.frequency.size(), 0.0), outside(spectra.frequency.size(), 0.0);
      for (std::size_t d = 0; d < spectra.names.size(); ++d) {
        const std::string& name = spectra.names[d];
        const std::vector<double>& density = spectra.density[d];
        const Source source = classify_source(name, rules);
        for (std::size_t f = 0; f < density.size(); ++f) {
          total[f] += density[f];
          if (source == Source::outside || source == Source::other_stage)
            outside[f] += density[f];
        }
        if (source == Source::outside || source == Source::other_stage)
          continue;

        // the leaf is the longest listed path that the device name begins with
        std::string leaf;
        for (std::size_t at = name.size(); at != std::string::npos && at > 0; at = name.rfind('.', at - 1)) {
          if (probe_of.count(name.substr(0, at))) {
            leaf = name.substr(0, at);
            break;
          }
        }
        if (leaf.empty())
          throw Error(devices_path + ": no probe for device " + name);
        const auto& [probe, sign] = probe_of.at(leaf);
        const double h = probe == "-" ? 0.0 : sign * transfer(index, probe, meter);

        NoiseFit fit;
        double largest = 0.0;
        for (double value : density)
          largest = std::max(largest, value);
        if (largest > 0.0)
          fit = fit_noise(spectra.frequency, density, fit_limit, noise.carrier);
        Device& device = devices[name];
        device.source = source;
        device.points.resize(phases.size());
        HeldPoint& point = device.points[index];
        point.phase = phases[index];
        point.transfer.resize(meters.size(), std::nan(""));
        point.charge.resize(meters.size(), std::nan(""));
        point.amplitude.resize(meters.size());
        point.transfer[meter] = h;
        point.charge[meter] = probe == "-" ? 0.0 : sign * charge(index, probe, meter);
        point.amplitude[meter] = signed_noise(phases[index], fit, h);
      }
      for (std::size_t f = 0; f < total.size(); ++f)
        if (spectra.frequency[f] <= fit_limit && total[f] > 0.0)
          left_out = std::max(left_out, outside[f] / total[f] * 100.0);
    }
  }

  // powers add over the devices of each group
  const std::vector<Source> groups = {Source::ring, Source::shared, Source::dac, Source::bias};
  std::map<Source, NoiseTerms> terms;
  std::map<Source, int> counts;
  std::vector<std::pair<std::string, NoiseTerms>> by_device;
  for (const auto& [name, device] : devices) {
    for (const HeldPoint& point : device.points)
      if (point.transfer.size() != meters.size() ||
          std::any_of(point.transfer.begin(), point.transfer.end(), [](double h) { return std::isnan(h); }))
        throw Error("device " + name + " is missing from some of the noise summaries");
    const NoiseTerms part =
        held_noise_terms(gammas, local, device.points, noise.carrier, device.source != Source::ring, node_count);
    terms[device.source] += part;
    ++counts[device.source];
    by_device.push_back({name, part});
  }
  for (Source group : groups) {
    if (!counts[group])
      throw Error(std::string("no device of the ") + source_name(group) + " group in the noise summaries");
    noise.terms += terms[group];
  }

  // current gain of the shared path, for a current drawn from the summing node
  std::vector<HeldPoint> bus;
  for (std::size_t index = 0; index < phases.size(); ++index) {
    HeldPoint point;
    point.phase = phases[index];
    for (std::size_t meter = 0; meter < meters.size(); ++meter) {
      point.transfer.push_back(-transfer(index, "bus", meter));
      point.charge.push_back(-charge(index, "bus", meter));
    }
    bus.push_back(point);
  }
  const double predicted = held_current_gain(gammas, local, bus, noise.carrier, node_count, noise.q_max) * 1e-12;
  Figures gain_figures = {{"shared_gain_predicted_mhz_ua", format(predicted)}};
  if (options.has("measured-gain")) {
    const double measured = options.number("measured-gain");
    if (!(measured != 0.0))
      throw Error("option --measured-gain must not be zero");
    const double error = std::fabs(predicted - measured) / std::fabs(measured) * 100.0;
    if (error > options.number("gain-max-pct", 10.0))
      throw Error("the ISF predicts " + format(predicted) + " MHz/uA for the shared path against " + format(measured) +
                  " MHz/uA measured, " + format(error) + "% apart");
    gain_figures.push_back({"shared_gain_measured_mhz_ua", format(measured)});
    gain_figures.push_back({"shared_gain_error_pct", format(error)});
  }

  // profile and integrated jitter
  std::vector<double> offsets, levels, filtered;
  for (int i = 0; i <= 50; ++i) {
    const double offset = 1e3 * std::pow(10.0, i / 10.0);
    const double high_pass = offset * offset / (offset * offset + 2e6 * 2e6);
    offsets.push_back(offset);
    levels.push_back(noise.l_dbc(offset));
    filtered.push_back(noise.l_dbc(offset) + 10.0 * std::log10(high_pass));
  }
  if (options.has("profile")) {
    const std::string path = options.text("profile", "");
    write_file(path, [&](std::ostream& out) {
      out << "# offset_hz total ring shared dac bias (dBc/Hz)\n";
      for (std::size_t i = 0; i < offsets.size(); ++i) {
        out << format(offsets[i]) << ' ' << format(levels[i]);
        for (Source group : groups)
          out << ' ' << format(noise.l_dbc(terms[group], offsets[i]));
        out << '\n';
      }
    });
  }

  const double offset = 1e6;
  if (options.has("dump")) {
    std::sort(by_device.begin(), by_device.end(), [&](const auto& a, const auto& b) {
      return a.second.white + a.second.flicker / offset > b.second.white + b.second.flicker / offset;
    });
    write_file(options.text("dump", ""), [&](std::ostream& out) {
      out << "# device group white_a2_per_hz flicker_a2 l1m_dbc, loudest first\n";
      for (const auto& [name, part] : by_device) {
        const bool heard = part.white + part.flicker > 0.0;
        out << name << ' ' << source_name(devices.at(name).source) << ' ' << format(part.white) << ' '
            << format(part.flicker) << ' ' << (heard ? format(noise.l_dbc(part, offset)) : std::string("none")) << '\n';
      }
    });
  }
  int counted = 0;
  Figures figures = {{"dco_carrier_mhz", format(noise.carrier * 1e-6)},
                     {"dco_l1m_dbc", format(noise.l_dbc(offset))},
                     {"dco_period_jitter_fs", format(noise.period_jitter(1e-9) * 1e15)},
                     {"dco_flicker_corner_hz", format(noise.flicker_corner_hz())}};
  for (Source group : groups) {
    const NoiseTerms& part = terms[group];
    const std::string name = source_name(group);
    figures.push_back({"dco_l1m_" + name + "_dbc", format(noise.l_dbc(part, offset))});
    figures.push_back({"dco_l1m_" + name + "_flicker_pct",
                       format(part.flicker / offset / (part.white + part.flicker / offset) * 100.0)});
    counted += counts[group];
  }
  figures.push_back({"noise_devices", std::to_string(counted)});
  figures.push_back({"noise_left_out_pct", format(left_out)});
  figures.insert(figures.end(), gain_figures.begin(), gain_figures.end());
  figures.push_back({"dco_free_jitter_ps", format(integrated_jitter(offsets, levels, 10e3, 50e6, noise.carrier) * 1e12)});
  figures.push_back({"dco_hp2m_jitter_ps", format(integrated_jitter(offsets, filtered, 10e3, 50e6, noise.carrier) * 1e12)});
  return figures;
}

Figures run_jitter(const Options& options)
{
  const double carrier = options.positive("carrier");
  const double f_low = options.has("from") ? options.positive("from") : 10e3;
  const double f_high = options.has("to") ? options.positive("to") : 50e6;
  const double column = options.number("column", 2.0);
  if (column < 2.0 || column != std::floor(column) || column > 99.0)
    throw Error("option --column must be a whole number from 2 to 99");
  const std::size_t index = static_cast<std::size_t>(column) - 1;
  std::vector<double> frequency, level;
  for (const auto& row : read_rows(options.file(), index + 1)) {
    frequency.push_back(field_number(row, 0, options.file()));
    level.push_back(field_number(row, index, options.file()));
  }
  return {{"jitter_ps", format(integrated_jitter(frequency, level, f_low, f_high, carrier) * 1e12)}};
}

Figures run_edgenoise(const Options& options)
{
  const double vdd = options.positive("vdd");
  const std::string name = options.text("name", "");
  if (name.empty() || name.find_first_of(" =\t") != std::string::npos)
    throw Error("option --name must be one word");
  std::vector<SwitchingNode> nodes;
  for (const auto& row : read_rows(options.file(), 4)) {
    SwitchingNode node;
    node.name = row[0];
    node.current = std::fabs(field_number(row, 1, options.file()));
    node.capacitance = field_number(row, 2, options.file());
    node.density = field_number(row, 3, options.file());
    nodes.push_back(node);
  }
  const SwitchingNode* worst = &nodes.front();
  for (const SwitchingNode& node : nodes)
    if (switching_jitter(node, vdd) > switching_jitter(*worst, vdd))
      worst = &node;
  return {{name + "_noise_fs", format(chain_jitter(nodes, vdd) * 1e15)},
          {name + "_nodes", std::to_string(nodes.size())},
          {name + "_worst_node", worst->name},
          {name + "_worst_fs", format(switching_jitter(*worst, vdd) * 1e15)}};
}

int run(const std::vector<std::string>& arguments)
{
  for (const std::string& argument : arguments) {
    if (argument == "--help" || argument == "-h") {
      std::cout << usage_text;
      return 0;
    }
  }
  if (arguments.empty())
    throw Error("no command given (try --help)");

  const std::string command = arguments.front();
  const std::vector<std::string> rest(arguments.begin() + 1, arguments.end());
  Figures figures;
  if (command == "overlap")
    figures = run_overlap(Options(rest, {"bands"}));
  else if (command == "settle")
    figures = run_settle(Options(rest, {"vdd", "step-at", "start-at", "from", "column", "band-pct", "average", "dump"}));
  else if (command == "coarse-tau")
    figures = run_coarse_tau(Options(rest, {"open", "step-at", "strobe-ns"}));
  else if (command == "start-table")
    figures = run_start_table(Options(rest, {"start-at", "step-ns"}));
  else if (command == "tdc")
    figures = run_tdc(Options(rest, {"vdd", "from", "ref", "sign", "lock", "q", "dump"}));
  else if (command == "tdc-table")
    figures = run_tdc_table(Options(rest, {"span-ps", "edge-gap-ps", "sign-gap-ps", "params"}));
  else if (command == "tdc-words")
    figures = run_tdc_words(Options(rest, {"phase", "dither-ps", "period", "dump", "table"}));
  else if (command == "phase")
    figures = run_phase(
        Options(rest, {"vdd", "step-at", "step-ps", "band-ps", "from", "ref", "div", "dump"}));
  else if (command == "correction")
    figures = run_correction(Options(rest, {"trace", "period"}));
  else if (command == "wander")
    figures = run_wander(Options(rest, {"last"}));
  else if (command == "spur")
    figures = run_spur(Options(rest, {"vdd", "fref", "from", "harmonics", "column"}));
  else if (command == "power")
    figures = run_power(Options(rest, {"vdd", "from", "to", "column"}));
  else if (command == "count")
    figures = run_count(Options(rest, {"vdd", "clock", "divided", "from"}));
  else if (command == "isf")
    figures = run_isf(Options(rest, {"reference", "kicks", "vdd", "node", "edges", "cnode", "settle",
                                     "linearity-max", "min-kicks", "dump", "dc-wave", "dc-current", "dc-max-pct", "gain-wave",
                                     "gain-current"}));
  else if (command == "probes")
    figures = run_probes(Options(rest, {"netlist", "stages", "driver", "dco", "bias", "spice", "devices"}));
  else if (command == "pnoise")
    figures = run_pnoise(Options(rest, {"points", "devices", "transfers", "held", "common", "lines", "line-caps", "stages",
                                        "driver", "dco", "bias", "nodes",
                                        "fit-limit", "measured-gain", "gain-max-pct", "profile", "dump"}));
  else if (command == "jitter")
    figures = run_jitter(Options(rest, {"carrier", "from", "to", "column"}));
  else if (command == "edgenoise")
    figures = run_edgenoise(Options(rest, {"vdd", "name"}));
  else
    throw Error("unknown command '" + command + "' (try --help)");

  // Figures are printed only once every step has succeeded
  return print_figures(figures);
}

}  // namespace

int main(int argc, char** argv)
{
  try {
    return run(std::vector<std::string>(argv + 1, argv + argc));
  } catch (const std::exception& error) {
    std::cerr << "whelk_measure: " << error.what() << '\n';
    return 2;
  }
}
