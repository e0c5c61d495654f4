// Unit tests of the z-domain loop design
#include "loop_design.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

using namespace whelk::loop;

namespace {

int passed = 0, failed = 0;

void check(bool ok, const char* what)
{
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL: %s\n", what);
    }
}

bool near(double value, double expected, double tolerance)
{
    return std::fabs(value - expected) <= tolerance;
}

}  // namespace

int main()
{
    Targets targets;
    const Coefficients k = design(targets);

    // figures of the design review, recomputed there in the z-domain
    const Response nominal = closed_loop_response(k, 1.0, 100e6);
    const Response low = closed_loop_response(k, 0.8, 100e6);
    const Response high = closed_loop_response(k, 1.2, 100e6);
    check(near(nominal.bandwidth_hz, 2.0e6, 2e3), "nominal bandwidth 2 MHz");
    check(near(nominal.peaking_db, 0.89, 0.01), "nominal peaking 0.89 dB");
    check(near(low.peaking_db, 1.05, 0.01), "peaking 1.05 dB at -20% gain");
    check(near(low.bandwidth_hz, 1.59e6, 0.01e6), "bandwidth 1.59 MHz at -20% gain");
    check(near(high.bandwidth_hz, 2.45e6, 0.01e6), "bandwidth 2.45 MHz at +20% gain");
    check(low.peaking_db > nominal.peaking_db && nominal.peaking_db > high.peaking_db,
          "peaking falls as gain rises");

    Targets critical = targets;
    critical.damping = 1.0;
    const Response one = closed_loop_response(design(critical), 0.8, 100e6);
    check(near(closed_loop_response(design(critical), 1.0, 100e6).peaking_db, 1.37, 0.01),
          "damping 1 peaks 1.37 dB");
    check(near(one.peaking_db, 1.60, 0.01), "damping 1 peaks 1.6 dB at -20% gain");

    // type II loop passes DC and rejects Nyquist
    check(near(closed_loop_magnitude(k, 1.0, 1.0, 100e6), 1.0, 1e-6), "unity at DC");
    check(closed_loop_magnitude(k, 1.0, 50e6, 100e6) < 0.1, "small at Nyquist");

    // a coarser bandwidth target gives larger coefficients
    Targets wide = targets;
    wide.bandwidth_hz = 4e6;
    const Coefficients k4 = design(wide);
    check(k4.alpha > 1.5 * k.alpha && k4.beta > 2.5 * k.beta, "4 MHz design has larger gains");
    check(near(closed_loop_response(k4, 1.0, 100e6).bandwidth_hz, 4e6, 4e3), "4 MHz design meets its bandwidth");

    // loop gain per code: 10c/(512 N r) from the design point
    const double g5 = loop_gain_per_code(0.003, 0.28672, 5);
    check(near(g5, 0.373333, 1e-5), "G at N = 5");
    check(near(loop_gain_per_code(0.003, 0.28672, 10), g5 / 2.0, 1e-9), "G halves at N = 10");
    bool threw = false;
    try {
        loop_gain_per_code(0.0, 0.28672, 5);
    } catch (const std::invalid_argument&) {
        threw = true;
    }
    check(threw, "zero r rejected");

    // codes of the design point
    DesignPoint point;
    const std::uint32_t r0 = r_code(design_r(targets, point));
    const std::uint32_t c0 = c_code(design_c(targets, point));
    check(r0 == 3146, "r0 code");
    check(c0 == 9395, "c0 code");

    // normalization: ratio, r and c scale the gains the right way
    const Gains base = normalized_gains(k, r0, c0, 5, r0, c0);
    const Gains n10 = normalized_gains(k, r0, c0, 10, r0, c0);
    const Gains r_up = normalized_gains(k, 2 * r0, c0, 5, r0, c0);
    const Gains c_up = normalized_gains(k, r0, 2 * c0, 5, r0, c0);
    const double g0 = loop_gain_per_code(r_value(r0), c_value(c0), 5);
    check(!base.cal_fail && near(base.kp_code, k.alpha / g0 * 65536.0, 0.5), "Kp0 code");
    check(near(base.ki_code, k.beta / g0 * 1048576.0, 0.5), "Ki0 code");
    check(near(n10.kp_code, 2.0 * base.kp_code, 1.0) && near(n10.ki_code, 2.0 * base.ki_code, 1.0),
          "gains double at N = 10");
    check(near(r_up.kp_code, 2.0 * base.kp_code, 1.0), "Kp doubles with r");
    check(near(c_up.kp_code, 0.5 * base.kp_code, 1.0), "Kp halves with c");

    // r window 0.5 to 2 times, both edges and both sides
    check(!normalized_gains(k, (r0 + 1) / 2, c0, 5, r0, c0).cal_fail, "r at half passes");
    check(normalized_gains(k, (r0 + 1) / 2 - 1, c0, 5, r0, c0).cal_fail, "r below half fails");
    check(!normalized_gains(k, 2 * r0, c0, 5, r0, c0).cal_fail, "r at twice passes");
    check(normalized_gains(k, 2 * r0 + 1, c0, 5, r0, c0).cal_fail, "r above twice fails");

    // c window 0.08 to 1.9 MHz a code, both edges and both sides
    const GainWindow window = gain_window(targets);
    check(window.c_min == 2684 && window.c_max == 63753, "gain window codes");
    check(!normalized_gains(k, r0, window.c_min, 5, r0, c0).cal_fail, "c at the low edge passes");
    check(normalized_gains(k, r0, window.c_min - 1, 5, r0, c0).cal_fail, "c below the window fails");
    check(!normalized_gains(k, r0, window.c_max, 5, r0, c0).cal_fail, "c at the high edge passes");
    check(normalized_gains(k, r0, window.c_max + 1, 5, r0, c0).cal_fail, "c above the window fails");
    check(normalized_gains(k, r0, 0xffff, 5, r0, c0).cal_fail, "saturated c fails");
    check(!normalized_gains(k, r0, c_code(design_c(targets, {30e-12, 0.72e6})), 5, r0, c0).cal_fail &&
              !normalized_gains(k, r0, c_code(design_c(targets, {30e-12, 0.19e6})), 10, r0, c0).cal_fail,
          "the DCO's measured spread passes");

    // widest gains of the window fit their codes without saturating
    const Gains widest = normalized_gains(k, 2 * r0, window.c_min, 10, r0, c0);
    const Gains narrowest = normalized_gains(k, (r0 + 1) / 2, window.c_max, 5, r0, c0);
    check(!widest.cal_fail && widest.kp_code < 0xfffff && widest.ki_code < 0xfffff &&
              near(widest.kp_code, base.kp_code * 4.0 * c0 / window.c_min, 0.002 * widest.kp_code),
          "largest Kp and Ki fit 20 bits");
    check(!narrowest.cal_fail && narrowest.ki_code > 250 &&
              near(narrowest.kp_code, base.kp_code * 0.5 * c0 / window.c_max, 2.0),
          "smallest Ki keeps over 250 LSBs");
    const Gains fallback = normalized_gains(k, r0, 0, 10, r0, c0);
    check(fallback.cal_fail && fallback.kp_code == n10.kp_code && fallback.ki_code == n10.ki_code,
          "failed calibration falls back to design gains");

    // step response overshoot of the nominal design
    const double overshoot = step_overshoot_pct(k, 1.0, 2000);
    check(overshoot > 5.0 && overshoot < 40.0, "overshoot in a sane range");
    check(step_overshoot_pct(k, 0.8, 2000) > overshoot, "overshoot grows at low gain");

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
