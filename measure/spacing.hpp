// ---------------------------------------------------------------------------
// spacing.hpp            spacing error of the eight DCO phases
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <string>
#include <vector>

namespace ikadro {

constexpr int phase_count = 8;

struct PhaseEdge {
    int phase = 0;      // 0 to 7 for p0 to p7
    double time = 0;    // s, rising crossing of vdd/2
};

// The rising edges of all eight phases are merged in time order. Starting
// at the first edge, the window holds the largest whole number of cycles C
// for which edge 8C exists, and the period T is (t[8C] - t[0]) / C. Spacing
// k is the time from the k-th edge of a cycle to the next edge, averaged
// over the C cycles. The spacing error is the largest |spacing - T/8|.
// Every cycle must show the phases in the order of the first eight edges.
struct SpacingResult {
    int cycles = 0;
    double period = 0;                           // s
    std::array<int, phase_count> order{};        // phases in the order their edges occur
    std::array<double, phase_count> spacing{};   // s, from order[k] to order[k + 1]
    double error = 0;                            // s
    int worst = 0;                               // k of the largest error, the first on a tie
};

SpacingResult measure_spacing(std::vector<PhaseEdge> edges, int min_cycles = 2);

// Edge files hold one edge a line, the phase number and the time in
// seconds (for example "3 1.23456e-09"), in any order. Blank lines and
// lines starting with # are skipped.
std::vector<PhaseEdge> read_phase_edges(const std::string& path);

// Index of the largest error, the first on a tie
size_t worst_result(const std::vector<SpacingResult>& results);

}  // namespace ikadro
