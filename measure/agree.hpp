// ---------------------------------------------------------------------------
// agree.hpp              settling of the model against the transistors
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace ikadro {

struct SettleRow {
    double time = 0;      // s, reference edge
    double error = 0;     // s, positive when the DCO leads
    int dco_cycles = 0;   // DCO cycles up to the next edge, 0 on the last row
};

// Reads the per-edge csv that lockmeas writes (time_ns,error_ps,dco_cycles,
// the first column may also be named t_ns), one row a reference edge from
// the step. Fails on a missing, empty or garbled file and on a skipped edge.
std::vector<SettleRow> read_settle_csv(const std::string& path);

struct AgreeSettings {
    double band = 10e-12;   // s, settling band about the final mean
    int hold = 32;          // rows at the end that give the final mean and the period
};

// Limit-cycle period in rows, from the autocorrelation of the error over the
// last hold rows with its mean removed. Past the first lag where the
// autocorrelation turns negative, the period is the first local maximum that
// reaches half the largest value there. A flat hold window gives 1. Fails
// when the autocorrelation shows no such peak up to half the hold window.
int limit_cycle_period(const std::vector<double>& error, int hold);

// Largest less smallest error over the last hold rows
double hold_peak_to_peak(const std::vector<double>& error, int hold);

// Peak of the rows past the final mean, against the first row's offset
// from it, in percent of that offset
double raw_overshoot_pct(const std::vector<double>& error, double final_mean);

// A hold window that shows no limit cycle but stays within the settling
// band, as when the phase is held on one side of the threshold while the
// integral path creeps, is judged without averaging. A wider one fails.
//
// Each average spans one period of rows and is placed at the mean time of
// its rows. The final mean is the raw mean over the whole periods that fit
// in the hold window. Settling runs from the first row to the point, found
// by linear interpolation, after which every average stays within the band.
// Overshoot is the peak of the averages past the final mean, against the
// first row's offset from it. The raw overshoot takes the rows themselves,
// limit cycle included.
struct Settling {
    int period = 0;                 // rows
    bool limit_cycle = true;        // false when the hold window shows none
    std::vector<double> time;       // s, centre of each average
    std::vector<double> average;    // s
    double final_mean = 0;          // s
    double initial_offset = 0;      // s, first row less the final mean
    double settling_time = 0;       // s
    double overshoot_pct = 0;
    double raw_overshoot_pct = 0;
    double peak_to_peak = 0;        // s, raw error over the hold window
};

Settling judge_settling(const std::vector<SettleRow>& rows, const AgreeSettings& settings = {});

// |model - transistor| as a share of the transistor figure, in percent
double agreement_error_pct(double model, double transistor);

}  // namespace ikadro
