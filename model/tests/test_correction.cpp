#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/correction.hpp"

using namespace whelk::measure;

namespace {

constexpr double period = 10e-9;
constexpr double start = 200e-9;

std::vector<PhasePoint> phase_of(double error_ps)
{
  return {{start, error_ps * 1e-12}, {start + period, 0.5 * error_ps * 1e-12}};
}

// Trace lines at t0 - 2P .. t0 + 3P
std::vector<TraceLine> trace_of(const std::vector<int>& fine)
{
  std::vector<TraceLine> trace;
  for (std::size_t i = 0; i < fine.size(); ++i)
    trace.push_back({start + (static_cast<double>(i) - 2.0) * period, fine[i]});
  return trace;
}

CorrectionResult correction(double error_ps, const std::vector<int>& fine)
{
  return measure_correction(phase_of(error_ps), trace_of(fine), period);
}

std::vector<PhasePoint> dump(const std::string& text)
{
  std::istringstream in(text);
  return parse_phase_dump(in, "dump");
}

std::vector<TraceLine> trace(const std::string& text)
{
  std::istringstream in(text);
  return parse_trace(in, "trace");
}

}  // namespace

int main()
{
  // Late divided clock, fine code rising: the line at t0 + 2P is the one read, not t0 - 2P or t0 + 3P
  {
    const CorrectionResult result = correction(150.0, {90, 100, 100, 104, 106, 120});
    check::near(result.start_error_ps, 150.0, 1e-9, "start error");
    check::that(result.fine_before == 100, "fine_before is the last line before t0");
    check::that(result.fine_after == 106, "fine_after is the line at t0 + 2P");
    check::that(result.correction_codes == 6, "correction_codes");
    check::that(result.correction_right, "late clock with fine rising");
  }

  // Wrong direction or no change
  {
    const CorrectionResult falling = correction(150.0, {100, 100, 100, 97, 94, 90});
    check::that(falling.correction_codes == -6, "correction_codes falling");
    check::that(!falling.correction_right, "late clock with fine falling");

    const CorrectionResult early = correction(-150.0, {100, 100, 100, 97, 94, 90});
    check::near(early.start_error_ps, -150.0, 1e-9, "early start error");
    check::that(early.correction_right, "early clock with fine falling");

    const CorrectionResult early_rising = correction(-150.0, {100, 100, 100, 104, 106, 120});
    check::that(!early_rising.correction_right, "early clock with fine rising");

    const CorrectionResult still = correction(150.0, {100, 100, 100, 100, 100, 120});
    check::that(still.correction_codes == 0 && !still.correction_right, "no change");

    const CorrectionResult zero = correction(0.0, {100, 100, 100, 104, 106, 120});
    check::that(zero.correction_codes == 6 && !zero.correction_right, "zero start error");
  }

  // A line just past t0 + 2P is not read, one on t0 is not before t0
  {
    std::vector<TraceLine> lines = trace_of({90, 100, 120, 104});
    lines.push_back({std::nextafter(start + 2.0 * period, 1.0), 106});
    const CorrectionResult result = measure_correction(phase_of(150.0), lines, period);
    check::that(result.fine_before == 100, "line on t0 is not before t0");
    check::that(result.fine_after == 104, "line just past t0 + 2P");

    const CorrectionResult longer = measure_correction(phase_of(150.0), lines, 1.5 * period);
    check::that(longer.fine_after == 106, "longer reference period");
  }

  // Only the first phase point counts
  {
    std::vector<PhasePoint> points = phase_of(-150.0);
    points[1].error = 300e-12;
    check::that(measure_correction(points, trace_of({100, 100, 100, 97, 94}), period).correction_right,
                "later phase points ignored");
  }

  // Parsing
  {
    const std::vector<PhasePoint> points = dump("# time error_ps\n2e-07 150\n\n2.1e-07 -20.5\n");
    check::that(points.size() == 2, "dump points");
    check::near(points[0].time, 200e-9, 1e-21, "dump time");
    check::near(points[1].error, -20.5e-12, 1e-24, "dump error in seconds");
    check::that(dump("# time error_ps\n").empty(), "dump with no point");

    const std::vector<TraceLine> lines = trace("# e fine acc time lock boost\n3 100 7 1.9e-07 0 1\n-1 104 6 2e-07 0 1\n");
    check::that(lines.size() == 2 && lines[0].fine == 100 && lines[1].fine == 104, "trace fine by name");
    check::near(lines[1].time, 200e-9, 1e-21, "trace time by name");
    check::that(trace("#time fine\n1e-9 0\n2e-9 255\n").back().fine == 255, "trace with fine 255");
  }

  // Failures
  {
    check::fails([] { measure_correction({}, trace_of({100, 100, 100, 104}), period); }, "empty phase");
    check::fails([] { measure_correction(phase_of(150.0), {}, period); }, "empty trace");
    check::fails([] { measure_correction(phase_of(150.0), {{start, 100}, {start + period, 104}}, period); },
                 "no trace line before t0");
    check::fails([] { measure_correction(phase_of(150.0), {{start - period, 100}, {start, 104}}, period); },
                 "no trace line after t0");
    check::fails([] {
      measure_correction(phase_of(150.0), {{start - period, 100}, {start + 2.5 * period, 104}}, period);
    }, "no trace line by t0 + 2P");
    check::fails([] { measure_correction(phase_of(150.0), trace_of({100, 100, 100, 104}), 0.0); }, "zero period");
    check::fails([] {
      measure_correction(phase_of(150.0), {{start - period, 100}, {start - 2 * period, 100}, {start + period, 104}},
                         period);
    }, "trace out of order");

    check::fails([] { dump(""); }, "empty dump");
    check::fails([] { dump("time error_ps\n2e-07 150\n"); }, "dump header without '#'");
    check::fails([] { dump("# time error\n2e-07 150\n"); }, "dump without error_ps");
    check::fails([] { dump("# time error_ps\n2e-07 15O\n"); }, "non-numeric dump field");
    check::fails([] { dump("# time error_ps\n2e-07 150 3\n"); }, "dump row too long");
    check::fails([] { dump("# time error_ps\n2e-07 150\n1e-07 150\n"); }, "dump time going back");
    check::fails([] { trace("# time e acc\n1e-9 1 2\n"); }, "trace without fine");
    check::fails([] { trace("# fine e acc\n100 1 2\n"); }, "trace without time");
    check::fails([] { trace("# time fine time\n1e-9 100 1e-9\n"); }, "trace naming time twice");
    check::fails([] { trace("# time fine\n1e-9 100\n2e-9\n"); }, "trace row too short");
    check::fails([] { trace("# time fine\n1e-9 100\n1e-9 104\n"); }, "trace time repeated");
    check::fails([] { trace("# time fine\n1e-9 256\n"); }, "fine above 255");
    check::fails([] { trace("# time fine\n1e-9 -1\n"); }, "fine below 0");
    check::fails([] { trace("# time fine\n1e-9 100.5\n"); }, "fine not an integer");
  }

  return check::result();
}
