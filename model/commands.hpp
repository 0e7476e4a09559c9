// ---------------------------------------------------------------------------
// commands.hpp           runs of the model executable
// ---------------------------------------------------------------------------
#pragma once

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
void run_drift(const Params& params, const Options& options);
void run_tone(const Params& params, const Options& options);

}  // namespace ikadro::model
