// ---------------------------------------------------------------------------
// relock.hpp             relock after a move of N
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <utility>
#include <vector>

#include "chip.hpp"

namespace ikadro::model {

// One reference cycle after the N write, as STATUS and the DCO show it
struct RelockCycle {
    double phase = 0;               // DCO phase at the reference edge, cycles
    double advance = 0;             // DCO cycles in the cycle, with the fraction
    bool locked = false;            // lock flag
    bool phase_loop = false;        // phase loop running
};

// Cycles counted from the N write, which is cycle 0; -1 where not found
struct Relock {
    int handover = -1;              // phase loop's first cycle after the move
    int flag = -1;                  // lock flag's return, held to the end
    int settle = -1;                // phase settling with the phase loop running
    int cycles = -1;                // relock: flag and settled phase together
    int phase_only = -1;            // phase within a step, loop and flag aside
    double centre = 0;              // locked point, cycles
};

// Relock is the first cycle from which, for hold cycles, the lock flag is
// set, the phase loop runs, the DCO advances n cycles and its phase lies within
// one TDC step of the locked point. The locked point is the circular mean of
// the phase over the last hold cycles of the record. The other figures take
// part of that condition: settle all but the flag, phase_only the count and
// the phase alone.
Relock measure_relock(const std::vector<RelockCycle>& record, int n, int hold = 64);

// Writes N and records the write's cycle and the window - 1 cycles after it.
// each, when set, is called after every cycle with its index.
std::vector<RelockCycle> record_move(Bus& bus, int n, long window,
                                     const std::function<void(long)>& each = nullptr);

// Records window cycles from the next one, which is cycle 0, with no write.
// A testbench changes the chip first, for example the DCO's offset.
std::vector<RelockCycle> record_cycles(Bus& bus, long window,
                                       const std::function<void(long)>& each = nullptr);

// Every ordered pair of N from 8 to 16 in one Euler circuit from 16, so that
// each move starts from the lock of the one before
std::vector<std::pair<int, int>> relock_moves();

}  // namespace ikadro::model
