// z-domain design of the whelk PI loop filter
#include "loop_design.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>
#include <vector>

namespace whelk::loop {

namespace {

constexpr double pi = 3.14159265358979323846;

// Open loop L(z) = g * (alpha + beta*z/(z-1)) * z^-1 / (z-1). The filter
// adds the new error to the integrator before it forms the code, and the
// code acts one reference cycle after the sample that made it.
std::complex<double> open_loop(const Coefficients& k, double gain_factor, double theta)
{
    const std::complex<double> z = std::polar(1.0, theta);
    const std::complex<double> filter = k.alpha + k.beta * z / (z - 1.0);
    return gain_factor * filter / (z * (z - 1.0));
}

double magnitude_db(const Coefficients& k, double gain_factor, double theta)
{
    const auto l = open_loop(k, gain_factor, theta);
    return 20.0 * std::log10(std::abs(l / (1.0 + l)));
}

std::uint32_t saturate(double value, int width)
{
    const double top = std::ldexp(1.0, width) - 1.0;
    return static_cast<std::uint32_t>(std::clamp(std::round(value), 0.0, top));
}

}  // namespace

double closed_loop_magnitude(const Coefficients& coefficients, double gain_factor,
                             double frequency_hz, double reference_hz)
{
    const double theta = 2.0 * pi * frequency_hz / reference_hz;
    return std::pow(10.0, magnitude_db(coefficients, gain_factor, theta) / 20.0);
}

Response closed_loop_response(const Coefficients& coefficients, double gain_factor,
                              double reference_hz)
{
    if (!(coefficients.alpha > 0.0) || !(coefficients.beta > 0.0) || !(gain_factor > 0.0))
        throw std::invalid_argument("loop gains must be positive");

    // coarse log sweep up to half the reference
    const int points = 4000;
    const double low = 1e-5, high = pi;
    std::vector<double> theta(points), level(points);
    for (int i = 0; i < points; ++i) {
        theta[i] = low * std::pow(high / low, static_cast<double>(i) / (points - 1));
        level[i] = magnitude_db(coefficients, gain_factor, theta[i]);
    }

    // peak, refined by golden section around the best sample
    const auto best = static_cast<int>(std::max_element(level.begin(), level.end()) - level.begin());
    double a = theta[std::max(best - 1, 0)], b = theta[std::min(best + 1, points - 1)];
    const double ratio = (std::sqrt(5.0) - 1.0) / 2.0;
    for (int i = 0; i < 100; ++i) {
        const double c = b - ratio * (b - a), d = a + ratio * (b - a);
        if (magnitude_db(coefficients, gain_factor, c) > magnitude_db(coefficients, gain_factor, d))
            b = d;
        else
            a = c;
    }
    Response response;
    response.peaking_db = std::max(0.0, magnitude_db(coefficients, gain_factor, 0.5 * (a + b)));

    // first -3 dB crossing above the peak, refined by bisection
    const double corner = -10.0 * std::log10(2.0);
    int cross = -1;
    for (int i = best; i < points; ++i) {
        if (level[i] < corner) {
            cross = i;
            break;
        }
    }
    if (cross <= 0)
        throw std::runtime_error("closed loop never falls 3 dB below Nyquist");
    a = theta[cross - 1];
    b = theta[cross];
    for (int i = 0; i < 100; ++i) {
        const double m = 0.5 * (a + b);
        if (magnitude_db(coefficients, gain_factor, m) < corner)
            b = m;
        else
            a = m;
    }
    response.bandwidth_hz = 0.5 * (a + b) * reference_hz / (2.0 * pi);
    return response;
}

Coefficients design(const Targets& targets)
{
    if (!(targets.reference_hz > 0.0) || !(targets.bandwidth_hz > 0.0) || !(targets.damping > 0.0) ||
        targets.bandwidth_hz >= targets.reference_hz / 4.0)
        throw std::invalid_argument("design targets out of range");

    // alpha = 2*zeta*w and beta = w^2 as in the continuous loop, with w
    // (natural frequency times T) tuned so that the exact z-domain loop
    // meets the bandwidth
    auto pick = [&](double w) {
        return Coefficients{2.0 * targets.damping * w, w * w};
    };
    double low = 1e-5, high = 0.5;
    for (int i = 0; i < 200; ++i) {
        const double w = std::sqrt(low * high);
        if (closed_loop_response(pick(w), 1.0, targets.reference_hz).bandwidth_hz < targets.bandwidth_hz)
            low = w;
        else
            high = w;
    }
    return pick(std::sqrt(low * high));
}

double step_overshoot_pct(const Coefficients& k, double gain_factor, int cycles)
{
    // e is the phase error in units of the step, u the code deviation
    double error = 1.0, integrator = 0.0, applied = 0.0, lowest = 1.0;
    for (int n = 0; n < cycles; ++n) {
        integrator += k.beta * error;
        const double code = integrator + k.alpha * error;
        error -= gain_factor * applied;
        applied = code;
        lowest = std::min(lowest, error);
    }
    return -100.0 * std::min(lowest, 0.0);
}

double loop_gain_per_code(double r, double c, int ratio)
{
    if (!(r > 0.0) || !(c > 0.0) || ratio <= 0)
        throw std::invalid_argument("r, c and ratio must be positive");
    return 2.0 * design_ratio * c / (count_cycles * ratio * r);
}

std::uint32_t r_code(double r) { return saturate(std::ldexp(r, r_fraction_bits), cal_code_width); }
std::uint32_t c_code(double c) { return saturate(std::ldexp(c, c_fraction_bits), cal_code_width); }
double r_value(std::uint32_t code) { return std::ldexp(static_cast<double>(code), -r_fraction_bits); }
double c_value(std::uint32_t code) { return std::ldexp(static_cast<double>(code), -c_fraction_bits); }

double design_r(const Targets& targets, const DesignPoint& point)
{
    return point.tdc_step_s * targets.reference_hz;
}

double design_c(const Targets& targets, const DesignPoint& point)
{
    return point.fine_gain_hz / design_ratio * count_cycles / targets.reference_hz;
}

GainWindow gain_window(const Targets& targets)
{
    const DesignPoint low{DesignPoint{}.tdc_step_s, fine_gain_min_hz};
    const DesignPoint high{DesignPoint{}.tdc_step_s, fine_gain_max_hz};
    return {c_code(design_c(targets, low)), c_code(design_c(targets, high))};
}

Gains normalized_gains(const Coefficients& coefficients, std::uint32_t r_cal, std::uint32_t c_cal,
                       int ratio, std::uint32_t r0_code, std::uint32_t c0_code, const GainWindow& window)
{
    Gains gains;
    gains.cal_fail = 2 * r_cal < r0_code || r_cal > 2 * r0_code ||
                     c_cal < window.c_min || c_cal > window.c_max;
    if (gains.cal_fail) {
        r_cal = r0_code;
        c_cal = c0_code;
    }
    const double g = loop_gain_per_code(r_value(r_cal), c_value(c_cal), ratio);
    gains.kp_code = saturate(std::ldexp(coefficients.alpha / g, kp_fraction_bits), kp_width);
    gains.ki_code = saturate(std::ldexp(coefficients.beta / g, ki_fraction_bits), ki_width);
    return gains;
}

}  // namespace whelk::loop
