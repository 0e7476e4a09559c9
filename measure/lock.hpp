// ---------------------------------------------------------------------------
// lock.hpp               phase lock judged from edge times
// ---------------------------------------------------------------------------
#pragma once

#include <vector>

namespace ikadro {

struct LockSettings {
    int n = 16;                // DCO cycles a reference cycle
    int hold_cycles = 32;      // reference cycles that must hold at the end
    double start = 0.0;        // s, first reference edge that counts
    double settle_band = 10e-12;  // s, band about the final mean for settling time
};

struct LockResult {
    std::vector<double> edge_time;   // s, reference edges from start
    std::vector<double> error;       // s, DCO phase error at each edge, positive when the DCO leads
    std::vector<int> dco_cycles;     // DCO cycles in each reference cycle
    double dco_period = 0;           // s, mean over the hold window
    double step = 0;                 // s, TDC step, an eighth of the DCO period
    double final_mean = 0;           // s, mean error over the hold window
    double initial_error = 0;        // s
    double settling_time = -1;       // s from start, -1 if it never settles
    double overshoot_pct = 0;        // peak excursion past the final mean, share of the initial offset
    int settle_index = -1;           // first edge from which the error stays within one step
    bool locked = false;
};

// ref: rising reference edges at the samplers. target: crossings of the target
// threshold, where the target sampler flips from 0 to 1. dco: one rising edge
// a DCO cycle.
LockResult judge_lock(const std::vector<double>& ref, const std::vector<double>& target,
                      const std::vector<double>& dco, const LockSettings& settings);

// Error at each reference edge as judge_lock takes it, from the target
// crossing nearest the edge, so it wraps at half a DCO cycle
std::vector<double> phase_errors(const std::vector<double>& ref, const std::vector<double>& target,
                                 double dco_period);

// First index from which |error| <= step for cycles entries in a row, -1 if none
int lock_cycle(const std::vector<double>& error, double step, int cycles = 64);

}  // namespace ikadro
