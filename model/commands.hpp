// ---------------------------------------------------------------------------
// commands.hpp           runs of the model executable
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <map>
#include <string>

#include "params.hpp"

namespace ikadro::model {

using Options = std::map<std::string, std::string>;

// Each prints name = value lines and throws when a figure cannot be made
void run_relock(const Params& params, const Options& options);
void run_bandwidth(const Params& params, const Options& options);
void run_jitter(const Params& params, const Options& options);
void run_agree(const Params& params, const Options& options);
void run_supply(const Params& params, const Options& options);
void run_supply_hold(const Params& params, const Options& options);
void run_drift(const Params& params, const Options& options);
void run_tone(const Params& params, const Options& options);

// Jitter transfer of the automatic mode at one N and peak amplitude in TDC
// steps, at offset 0, as the bandwidth command measures it
struct TransferFigures {
    double bandwidth = 0;              // Hz
    double peaking_db = 0;
    long frequency_loop_cycles = 0;    // under the stimulus, every point summed
};

TransferFigures measure_transfer(const Params& params, int n, double steps, std::uint64_t seed = 1);

}  // namespace ikadro::model
