// ---------------------------------------------------------------------------
// firmware.hpp           register sequences of the manual and automatic modes
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <string>

#include "chip.hpp"

namespace ikadro::model {

// The transistor loop's register writes of the manual mode
struct ManualCase {
    int band = 0;
    int fine_q88 = 0x8000;
    int target = 0;
    int kp_q12 = 0x1000;
    int ki_q12 = 0x0040;
};

constexpr int reset_cycles = 5;

// Gains of the automatic mode's trim, which the manual mode's case copies:
// Kp in DCO cycles of correction a cycle of error, and Ki = Kp / ki_share
constexpr double kp_cycles = 0.13;
constexpr int ki_share = 64;

// Reset, codes, enables, gains, target and run, one write a cycle as the
// transistor deck has them. Returns the first cycle whose error the loop acts on.
long start_manual(Bus& bus, const ManualCase& manual);

// Fine code as the filter's preset load rounds it
int preset_code(int fine_q88);

// Band, preset and gains for a frequency from the DCO table: the band whose
// fine code lies nearest mid-scale, Kp for kp_cycles and Ki = Kp / ki_share
ManualCase manual_case(const Params& params, double frequency, int target = 0);

// Reset, then start-up calibration of the automatic mode at N. Waits for the
// locked flag with n DCO cycles in every reference cycle for 64 cycles in a
// row, and throws when that does not come within timeout cycles.
void start_automatic(Bus& bus, int n, long timeout = 200000);

// Waits for the same condition after a move
void wait_locked(Bus& bus, int n, long timeout);

// Whichever mode was asked for, ends locked at N
void start_locked(Bus& bus, const Params& params, int n, bool manual);

}  // namespace ikadro::model
