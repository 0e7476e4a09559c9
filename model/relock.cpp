// ---------------------------------------------------------------------------
// relock.cpp             relock after a move of N
// ---------------------------------------------------------------------------
#include "relock.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "logic.hpp"

namespace ikadro::model {

namespace {

double circular_mean(const std::vector<RelockCycle>& record, size_t from) {
    double c = 0, s = 0;
    for (size_t i = from; i < record.size(); ++i) {
        c += std::cos(2 * M_PI * record[i].phase);
        s += std::sin(2 * M_PI * record[i].phase);
    }
    const double mean = std::atan2(s, c) / (2 * M_PI);
    return mean - std::floor(mean);
}

// Phase against the locked point, wrapped to half a cycle
double wrapped(double phase, double centre) {
    const double offset = phase - centre;
    return offset - std::floor(offset + 0.5);
}

// First index from which good holds for hold entries in a row
int first_run(const std::vector<bool>& good, int hold) {
    int run = 0;
    for (int i = 0; i < static_cast<int>(good.size()); ++i) {
        run = good[i] ? run + 1 : 0;
        if (run == hold) return i - hold + 1;
    }
    return -1;
}

}  // namespace

Relock measure_relock(const std::vector<RelockCycle>& record, int n, int hold) {
    if (hold < 1 || static_cast<int>(record.size()) < hold)
        throw std::runtime_error("a relock record must hold at least " + std::to_string(hold) + " cycles");

    Relock relock;
    relock.centre = circular_mean(record, record.size() - hold);
    const size_t size = record.size();
    std::vector<bool> phase(size), settled(size), both(size);
    for (size_t i = 0; i < size; ++i) {
        const auto& cycle = record[i];
        phase[i] = std::fabs(cycle.advance - n) < 0.5 && std::fabs(wrapped(cycle.phase, relock.centre)) <= 1.0 / 8.0;
        settled[i] = phase[i] && cycle.phase_loop;
        both[i] = settled[i] && cycle.locked;
    }
    relock.phase_only = first_run(phase, hold);
    relock.settle = first_run(settled, hold);
    relock.cycles = first_run(both, hold);

    for (size_t i = size; i > 0 && record[i - 1].locked; --i) relock.flag = static_cast<int>(i - 1);

    // The write's own cycle may still show the loop from before the move
    bool left = false;
    for (size_t i = 0; i < size && relock.handover < 0; ++i) {
        if (!record[i].phase_loop) left = true;
        else if (left) relock.handover = static_cast<int>(i);
    }
    return relock;
}

namespace {

void keep_cycle(Bus& bus, std::vector<RelockCycle>& record, const std::function<void(long)>& each) {
    const auto& edge = bus.chip().last();
    const std::uint16_t word = bus.read(reg::status);
    record.push_back({edge.phase, edge.advance, (word & status::locked) != 0, (word & status::phase_loop) != 0});
    if (each) each(static_cast<long>(record.size()) - 1);
}

}  // namespace

std::vector<RelockCycle> record_move(Bus& bus, int n, long window, const std::function<void(long)>& each) {
    if (window < 1) throw std::runtime_error("a move must be recorded for at least one cycle");
    std::vector<RelockCycle> record;
    record.reserve(window);
    bus.write(reg::n, static_cast<std::uint16_t>(n));
    keep_cycle(bus, record, each);
    for (long i = 1; i < window; ++i) {
        bus.idle();
        keep_cycle(bus, record, each);
    }
    return record;
}

std::vector<RelockCycle> record_cycles(Bus& bus, long window, const std::function<void(long)>& each) {
    if (window < 1) throw std::runtime_error("a record must hold at least one cycle");
    std::vector<RelockCycle> record;
    record.reserve(window);
    for (long i = 0; i < window; ++i) {
        bus.idle();
        keep_cycle(bus, record, each);
    }
    return record;
}

std::vector<std::pair<int, int>> relock_moves() {
    // Hierholzer on the complete directed graph of N = 8..16
    std::vector<std::vector<int>> left(17);
    for (int a = 8; a <= 16; ++a)
        for (int b = 16; b >= 8; --b)
            if (a != b) left[a].push_back(b);
    std::vector<int> stack{16}, circuit;
    while (!stack.empty()) {
        const int v = stack.back();
        if (left[v].empty()) {
            circuit.push_back(v);
            stack.pop_back();
        } else {
            stack.push_back(left[v].back());
            left[v].pop_back();
        }
    }
    std::reverse(circuit.begin(), circuit.end());
    std::vector<std::pair<int, int>> moves;
    for (size_t i = 0; i + 1 < circuit.size(); ++i) moves.push_back({circuit[i], circuit[i + 1]});
    if (moves.size() != 72) throw std::logic_error("the move list is not complete");
    return moves;
}

}  // namespace ikadro::model
