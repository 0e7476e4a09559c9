// ---------------------------------------------------------------------------
// supply.cpp             supply step that the lock flag holds
// ---------------------------------------------------------------------------
#include "supply.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>
#include <string>

#include "firmware.hpp"

namespace ikadro::model {

StepBracket bracket_step(const std::function<bool(double)>& holds, const StepSearch& search) {
    const double unit = search.resolution;
    if (!(unit > 0)) throw std::invalid_argument("the step search needs a positive resolution");
    const auto whole = [&](double mv) { return static_cast<long>(std::lround(mv / unit)); };
    const long first = std::max(1L, whole(search.first));
    const long ceiling = whole(search.ceiling);
    if (ceiling < first) throw std::invalid_argument("the step search's ceiling lies below its first step");

    // Grid steps in units of the resolution, each run once
    std::map<long, bool> tried;
    const auto held = [&](long k) {
        const auto found = tried.find(k);
        if (found != tried.end()) return found->second;
        return tried[k] = holds(k * unit);
    };

    if (!held(0)) throw std::runtime_error("the lock flag falls without a supply step");
    long low = 0, high = first;
    while (held(high)) {
        low = high;
        high *= 2;
        if (high > ceiling) {
            if (low == ceiling || held(ceiling))
                throw std::runtime_error("no supply step up to " + std::to_string(search.ceiling) +
                                         " mV drops the lock flag");
            high = ceiling;
            break;
        }
    }

    // Bisection
    while (high - low > 1) {
        const long middle = (low + high) / 2;
        if (held(middle)) low = middle;
        else high = middle;
    }

    // Check of the grid below and above the bracket
    const long top = static_cast<long>(std::floor(search.check * high));
    for (long k = 1; k <= top; ++k) held(k);

    StepBracket bracket;
    bracket.hold = low * unit;
    bracket.drop = high * unit;
    for (const auto& [k, kept] : tried) {
        if (!bracket.trials.empty() && bracket.trials.back().held != kept) ++bracket.crossings;
        bracket.trials.push_back({k * unit, kept});
    }
    return bracket;
}

std::vector<RelockCycle> supply_step(const Params& params, double offset, long cycles, std::uint64_t seed) {
    Chip chip(params, seed);
    chip.set_noise(false);
    Bus bus(chip);
    start_automatic(bus, 16);
    bus.write(reg::error, 0x3f);
    bus.idle(512);
    chip.dco().set_offset(offset);
    return record_cycles(bus, cycles);
}

bool flag_held(const std::vector<RelockCycle>& record) {
    return std::all_of(record.begin(), record.end(), [](const RelockCycle& cycle) { return cycle.locked; });
}

}  // namespace ikadro::model
