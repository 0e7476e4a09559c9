// ---------------------------------------------------------------------------
// supply.hpp             supply step that the lock flag holds
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <functional>
#include <vector>

#include "params.hpp"
#include "relock.hpp"

namespace ikadro::model {

// Search grid in mV, every step a multiple of the resolution
struct StepSearch {
    double resolution = 0.25;
    double first = 1;               // first step of the doubling
    double ceiling = 64;            // largest step tried
    double check = 2;               // grid checked from zero to this times the drop
};

struct StepTrial {
    double step = 0;                // mV
    bool held = false;
};

struct StepBracket {
    double hold = 0;                // mV, largest step held at the bisected crossing
    double drop = 0;                // mV, smallest step dropped there
    int crossings = 0;              // hold-drop changes over the steps tried
    std::vector<StepTrial> trials;  // every step tried, smallest first
};

// Zero must hold. The step doubles from first until one drops and is then
// bisected to the resolution. Every grid step from zero to check times the
// drop is then tried as well, so that a second crossing there shows in
// crossings. Throws when zero drops or no step up to the ceiling drops.
StepBracket bracket_step(const std::function<bool(double)>& holds, const StepSearch& search = {});

// Start-up and lock at N = 16 in the automatic mode without noise, the
// sticky errors cleared and 512 cycles run, then the DCO offset stepped to
// offset (Hz) and cycles cycles recorded from the step, as the supply case
// of the model runs it
std::vector<RelockCycle> supply_step(const Params& params, double offset, long cycles, std::uint64_t seed = 1);

// Lock flag set in every cycle of the record
bool flag_held(const std::vector<RelockCycle>& record);

}  // namespace ikadro::model
