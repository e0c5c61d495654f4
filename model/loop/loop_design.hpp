// z-domain design of the whelk PI loop filter
#pragma once

#include <cstdint>

namespace whelk::loop {

// Fixed-point formats shared with rtl/gain_norm.sv and rtl/pi_filter.sv
constexpr int r_fraction_bits = 20;   // r = TDC step / reference period
constexpr int c_fraction_bits = 15;   // c = divided counts per fine code
constexpr int kp_fraction_bits = 16;
constexpr int ki_fraction_bits = 20;
constexpr int kp_width = 20;
constexpr int ki_width = 20;
constexpr int cal_code_width = 16;
constexpr int design_ratio = 5;
constexpr int count_cycles = 512;

struct Targets {
    double reference_hz = 100e6;
    double bandwidth_hz = 2e6;
    double damping = 1.3;
};

// Block values the constants are built around
struct DesignPoint {
    double tdc_step_s = 30e-12;
    double fine_gain_hz = 0.28e6;
};

// Fine gains that the normalization accepts, in Hz per code at the output.
// The gain is counted where the loop locks, and the fine DAC's gain falls
// about threefold over its range: from 1.43 MHz a code at the bottom of
// band 0 at ff to 0.13 at the top of the highest bands at ss (17 codes a band,
// dco bench points of the schematic). Mismatch moves a point's gain by 0.86
// to 1.14 times (ten samples at tt). The window leaves about 1.4 times below
// and 1.15 times above the two together.
constexpr double fine_gain_min_hz = 0.08e6;
constexpr double fine_gain_max_hz = 1.9e6;

struct Coefficients {
    double alpha = 0.0;   // proportional gain Kp*G
    double beta = 0.0;    // integral gain Ki*G
};

struct Response {
    double bandwidth_hz = 0.0;
    double peaking_db = 0.0;
};

struct Gains {
    std::uint32_t kp_code = 0;
    std::uint32_t ki_code = 0;
    bool cal_fail = false;
};

// Closed-loop phase transfer of the loop with one reference cycle of delay,
// gain_factor scaling the true loop gain against the designed one
double closed_loop_magnitude(const Coefficients& coefficients, double gain_factor,
                             double frequency_hz, double reference_hz);

Response closed_loop_response(const Coefficients& coefficients, double gain_factor,
                              double reference_hz);

Coefficients design(const Targets& targets);

// Overshoot of the output phase after a reference phase step, linear loop
double step_overshoot_pct(const Coefficients& coefficients, double gain_factor, int cycles);

// Half TDC steps of phase per fine code per reference cycle
double loop_gain_per_code(double r, double c, int ratio);

std::uint32_t r_code(double r);
std::uint32_t c_code(double c);
double r_value(std::uint32_t code);
double c_value(std::uint32_t code);

double design_r(const Targets& targets, const DesignPoint& point);
double design_c(const Targets& targets, const DesignPoint& point);

// c codes of the accepted fine gains, at the reference of the targets
struct GainWindow {
    std::uint32_t c_min = 0;
    std::uint32_t c_max = 0;
};
GainWindow gain_window(const Targets& targets);

// Normalized gains for calibration codes r, c and ratio N, exactly as the
// logic should produce them (cal_fail window, fallback, saturation). r must
// lie within 0.5 to 2 times r0 and c within the gain window.
Gains normalized_gains(const Coefficients& coefficients, std::uint32_t r_cal, std::uint32_t c_cal,
                       int ratio, std::uint32_t r0_code, std::uint32_t c0_code,
                       const GainWindow& window = gain_window(Targets{}));

}  // namespace whelk::loop
