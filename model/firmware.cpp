// ---------------------------------------------------------------------------
// firmware.cpp           register sequences of the manual and automatic modes
// ---------------------------------------------------------------------------
#include "firmware.hpp"

#include <cmath>
#include <stdexcept>

namespace ikadro::model {

// ---------------------------------------------------------------------------
// Manual mode
// ---------------------------------------------------------------------------

constexpr std::uint16_t manual_enables = ctrl::bias_en | ctrl::rx_en | ctrl::out_en;
constexpr long dco_settle_cycles = 3;

long start_manual(Bus& bus, const ManualCase& manual) {
    bus.reset(reset_cycles);
    bus.write(reg::band, static_cast<std::uint16_t>(0x8000 | (127 << 8) | manual.band));
    bus.write(reg::preset_fine, static_cast<std::uint16_t>(manual.fine_q88));
    bus.write(reg::ctrl, manual_enables | ctrl::dco_en);
    bus.write(reg::kp, static_cast<std::uint16_t>(manual.kp_q12));
    bus.write(reg::ki, static_cast<std::uint16_t>(manual.ki_q12));
    bus.write(reg::preset_target, static_cast<std::uint16_t>(manual.target));
    const long enable = reset_cycles + 2;
    bus.idle(enable + dco_settle_cycles + 1 - (reset_cycles + 6));
    bus.write(reg::ctrl, manual_enables | ctrl::dco_en | ctrl::run);
    return enable + dco_settle_cycles + 2;
}

int preset_code(int fine_q88) {
    const int code = (fine_q88 + 128) >> 8;
    return code < 0 ? 0 : (code > 255 ? 255 : code);
}

ManualCase manual_case(const Params& params, double frequency, int target) {
    int best = -1;
    double best_fine = 0;
    for (int b = 0; b < bands; ++b) {
        if (!params.has_band[b]) continue;
        const auto& curve = params.band[b];
        if (frequency < curve.at0 || frequency > curve.at255) continue;
        double fine = 128;
        for (int i = 0; i < 40; ++i) fine -= (curve.frequency(fine) - frequency) / curve.slope(fine);
        if (best < 0 || std::fabs(fine - 128) < std::fabs(best_fine - 128)) {
            best = b;
            best_fine = fine;
        }
    }
    if (best < 0) throw std::runtime_error("no band reaches the requested frequency");

    const double kdco = params.band[best].slope(best_fine);
    const double kp = kp_cycles / 16.0 * params.f_ref / kdco;
    ManualCase manual;
    manual.band = best;
    manual.fine_q88 = static_cast<int>(std::lround(best_fine * 256));
    manual.target = target;
    manual.kp_q12 = static_cast<int>(std::lround(kp * 4096));
    manual.ki_q12 = static_cast<int>(std::lround(kp / ki_share * 4096));
    if (manual.kp_q12 > 0xffff) throw std::runtime_error("proportional gain beyond Q4.12");
    return manual;
}

// ---------------------------------------------------------------------------
// Automatic mode
// ---------------------------------------------------------------------------
// The locked flag alone is not trusted: the DCO must also run n cycles in
// every reference cycle, which the flag of an older logic cannot fake.

void wait_locked(Bus& bus, int n, long timeout) {
    auto& chip = bus.chip();
    long held = 0;
    for (long i = 0; i < timeout; ++i) {
        bus.idle();
        const bool locked = (bus.read(reg::status) & status::locked) != 0;
        held = locked && chip.last().counts(n) ? held + 1 : 0;
        if (held >= 64) return;
    }
    throw std::runtime_error("no lock at N = " + std::to_string(n) + " within " +
                             std::to_string(timeout) + " reference cycles");
}

void start_automatic(Bus& bus, int n, long timeout) {
    bus.reset(reset_cycles);
    bus.write(reg::n, static_cast<std::uint16_t>(n));
    bus.write(reg::ctrl, ctrl::enable | ctrl::start);
    wait_locked(bus, n, timeout);
}

void start_locked(Bus& bus, const Params& params, int n, bool manual) {
    if (!manual) {
        start_automatic(bus, n);
        return;
    }
    start_manual(bus, manual_case(params, n * params.f_ref));
    auto& chip = bus.chip();
    long held = 0;
    for (long i = 0; i < 20000 && held < 256; ++i) {
        bus.idle();
        held = chip.last().counts(n) ? held + 1 : 0;
    }
    if (held < 256) throw std::runtime_error("the manual phase loop did not lock at N = " + std::to_string(n));
}

}  // namespace ikadro::model
