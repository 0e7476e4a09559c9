// ---------------------------------------------------------------------------
// lock.cpp               phase lock judged from edge times
// ---------------------------------------------------------------------------
#include "lock.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace ikadro {

namespace {

double nearest_offset(const std::vector<double>& edges, double t) {
    auto after = std::lower_bound(edges.begin(), edges.end(), t);
    double best = INFINITY;
    if (after != edges.end()) best = *after - t;
    if (after != edges.begin()) {
        const double before = *(after - 1) - t;
        if (std::fabs(before) < std::fabs(best)) best = before;
    }
    return best;
}

int count_between(const std::vector<double>& edges, double from, double to) {
    return static_cast<int>(std::lower_bound(edges.begin(), edges.end(), to) -
                            std::lower_bound(edges.begin(), edges.end(), from));
}

}  // namespace

LockResult judge_lock(const std::vector<double>& ref, const std::vector<double>& target,
                      const std::vector<double>& dco, const LockSettings& settings) {
    if (settings.n < 1 || settings.hold_cycles < 1) throw std::runtime_error("bad lock settings");
    if (!std::is_sorted(ref.begin(), ref.end()) || !std::is_sorted(target.begin(), target.end()) ||
        !std::is_sorted(dco.begin(), dco.end()))
        throw std::runtime_error("edge times are not in order");

    LockResult result;
    for (double t : ref)
        if (t >= settings.start) result.edge_time.push_back(t);

    const int edges = static_cast<int>(result.edge_time.size());
    if (edges < settings.hold_cycles + 2)
        throw std::runtime_error("too few reference edges after the start to judge lock");
    if (target.size() < 2 || dco.size() < 2) throw std::runtime_error("the DCO shows no edges");

    // DCO period over the hold window
    const double window_start = result.edge_time[edges - 1 - settings.hold_cycles];
    const double window_end = result.edge_time[edges - 1];
    const int window_cycles = count_between(dco, window_start, window_end);
    if (window_cycles < 2) throw std::runtime_error("the DCO stopped before the end of the run");
    result.dco_period = (window_end - window_start) / window_cycles;
    result.step = result.dco_period / 8.0;

    result.error = phase_errors(result.edge_time, target, result.dco_period);
    for (int i = 0; i + 1 < edges; ++i)
        result.dco_cycles.push_back(count_between(dco, result.edge_time[i], result.edge_time[i + 1]));

    result.initial_error = result.error.front();

    double sum = 0;
    for (int i = edges - settings.hold_cycles; i < edges; ++i) sum += result.error[i];
    result.final_mean = sum / settings.hold_cycles;

    // Settling into one step, and into the band about the final mean
    for (int i = edges - 1; i >= 0 && std::fabs(result.error[i]) <= result.step; --i)
        result.settle_index = i;
    int band_index = -1;
    for (int i = edges - 1;
         i >= 0 && std::fabs(result.error[i] - result.final_mean) <= settings.settle_band; --i)
        band_index = i;
    if (band_index >= 0) result.settling_time = result.edge_time[band_index] - result.edge_time[0];

    // Overshoot beyond the final mean, against the initial offset
    const double excursion = result.initial_error - result.final_mean;
    double peak = 0;
    for (double e : result.error) {
        const double past = -(e - result.final_mean) * (excursion >= 0 ? 1 : -1);
        peak = std::max(peak, past);
    }
    if (std::fabs(excursion) > 0) result.overshoot_pct = 100.0 * peak / std::fabs(excursion);

    bool counts_hold = true;
    for (int i = edges - 1 - settings.hold_cycles; i < edges - 1; ++i)
        if (result.dco_cycles[i] != settings.n) counts_hold = false;
    result.locked = result.settle_index >= 0 &&
                    result.settle_index <= edges - settings.hold_cycles && counts_hold;
    return result;
}

std::vector<double> phase_errors(const std::vector<double>& ref, const std::vector<double>& target,
                                 double dco_period) {
    if (!(dco_period > 0)) throw std::runtime_error("the DCO period must be positive");
    if (!std::is_sorted(target.begin(), target.end()))
        throw std::runtime_error("edge times are not in order");
    std::vector<double> error;
    for (double edge : ref) {
        const double offset = nearest_offset(target, edge);
        if (!std::isfinite(offset) || std::fabs(offset) > dco_period)
            throw std::runtime_error("no target crossing near a reference edge");
        error.push_back(-offset);
    }
    return error;
}

int lock_cycle(const std::vector<double>& error, double step, int cycles) {
    if (cycles < 1 || !(step > 0)) throw std::runtime_error("bad lock cycle settings");
    int run = 0;
    for (int i = 0; i < static_cast<int>(error.size()); ++i) {
        run = std::fabs(error[i]) <= step ? run + 1 : 0;
        if (run == cycles) return i - cycles + 1;
    }
    return -1;
}

}  // namespace ikadro
