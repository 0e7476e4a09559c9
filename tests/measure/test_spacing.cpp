// ---------------------------------------------------------------------------
// test_spacing.cpp       short tests of the phase spacing measurement
// ---------------------------------------------------------------------------
#include <array>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "../../measure/spacing.hpp"
#include "check.hpp"

using namespace harness;
using namespace ikadro;

namespace {

constexpr double period = 250e-12;
constexpr double step = period / 8;
constexpr double fs = 1e-15;

// Whole cycles and their closing edge, starting at phase first, with
// spacing k of every cycle at step + deviation[k]
std::vector<PhaseEdge> make_edges(int cycles, const std::array<double, 8>& deviation = {},
                                  int first = 0) {
    std::vector<PhaseEdge> edges;
    double time = 1e-9;
    for (int i = 0; i <= cycles * 8; ++i) {
        edges.push_back({(first + i) % 8, time});
        time += step + deviation[i % 8];
    }
    return edges;
}

PhaseEdge& edge_of(std::vector<PhaseEdge>& edges, int cycle, int phase) {
    for (auto& edge : edges)
        if (edge.phase == phase && cycle-- == 0) return edge;
    throw std::runtime_error("no such edge");
}

std::string edge_text(const std::vector<PhaseEdge>& edges) {
    std::ostringstream text;
    text.precision(12);
    for (const auto& edge : edges) text << edge.phase << ' ' << edge.time << '\n';
    return text.str();
}

int spacingmeas(const std::string& arguments, std::string* output = nullptr) {
    return harness::tool_status("build/bin/spacingmeas " + arguments, output);
}

}  // namespace

int main() {
    // ---------------------------------------------------------------------
    // Ideal phases
    // ---------------------------------------------------------------------
    {
        const SpacingResult result = measure_spacing(make_edges(10));
        check(result.cycles == 10, "ten whole cycles from 81 edges");
        check(near(result.period, period, fs), "period of 250 ps");
        check(result.error < fs, "ideal phases have no spacing error");
        bool ordered = true;
        for (int k = 0; k < 8; ++k) ordered = ordered && result.order[k] == k;
        check(ordered, "ideal phases occur as p0 to p7");
    }
    {
        auto edges = make_edges(10);
        edges.pop_back();
        check(measure_spacing(edges).cycles == 9, "without its closing edge the tenth cycle is dropped");
    }
    {
        const SpacingResult result = measure_spacing(make_edges(10, {}, 5));
        check(result.order[0] == 5 && result.order[3] == 0 && result.error < fs,
              "a window starting at p5 reads the same ring");
    }

    // ---------------------------------------------------------------------
    // Known errors
    // ---------------------------------------------------------------------
    {
        auto edges = make_edges(10);
        for (auto& edge : edges)
            if (edge.phase == 3) edge.time += 2e-12;
        const SpacingResult result = measure_spacing(edges);
        check(near(result.error, 2e-12, fs), "p3 late by 2 ps in every cycle reads 2 ps");
        check(near(result.spacing[2], step + 2e-12, fs) && near(result.spacing[3], step - 2e-12, fs),
              "p2 to p3 grows and p3 to p4 shrinks by 2 ps");
        check(result.worst == 2, "the tie goes to the first spacing, p2 to p3");
        check(near(result.period, period, fs), "a moved edge leaves the period");
    }
    {
        auto edges = make_edges(10);
        edge_of(edges, 4, 3).time += 2e-12;
        const SpacingResult result = measure_spacing(edges);
        check(near(result.error, 0.2e-12, fs), "p3 late by 2 ps in one of ten cycles reads 0.2 ps");
    }
    {
        auto edges = make_edges(10);
        for (auto& edge : edges)
            if (edge.phase == 2) edge.phase = 3;
            else if (edge.phase == 3) edge.phase = 2;
        const SpacingResult result = measure_spacing(edges);
        check(result.order[2] == 3 && result.order[3] == 2, "swapped p2 and p3 are read in time order");
        check(result.error < fs, "swapped but even phases have no spacing error");
    }
    {
        auto edges = make_edges(10);
        std::swap(edge_of(edges, 4, 2).time, edge_of(edges, 4, 3).time);
        check(throws([&] { measure_spacing(edges); }), "p3 before p2 in one cycle fails");
    }

    // ---------------------------------------------------------------------
    // Worst spacing and worst run
    // ---------------------------------------------------------------------
    {
        const SpacingResult first = measure_spacing(make_edges(10, {3e-12, -1e-12, -1e-12, -1e-12}));
        check(first.worst == 0 && near(first.error, 3e-12, fs), "worst spacing first, 3 ps");
        const SpacingResult last =
            measure_spacing(make_edges(10, {0, 0, 0, 0, 1e-12, 1e-12, 1e-12, -3e-12}));
        check(last.worst == 7 && near(last.error, 3e-12, fs), "worst spacing last, 3 ps");
    }
    {
        std::vector<SpacingResult> runs(3);
        runs[0].error = 3e-12;
        runs[1].error = 1e-12;
        runs[2].error = 2e-12;
        check(worst_result(runs) == 0, "worst run first");
        runs[0].error = 1e-12;
        runs[2].error = 3e-12;
        check(worst_result(runs) == 2, "worst run last");
        runs[1].error = 3e-12;
        check(worst_result(runs) == 1, "the tie goes to the first worst run");
        check(throws([] { worst_result({}); }), "no runs fails");
    }

    // ---------------------------------------------------------------------
    // Edges that can't be measured
    // ---------------------------------------------------------------------
    {
        auto edges = make_edges(10);
        std::vector<PhaseEdge> without;
        for (const auto& edge : edges)
            if (edge.phase != 6) without.push_back(edge);
        check(throws([&] { measure_spacing(without); }), "a missing phase fails");
        auto gap = edges;
        gap.erase(gap.begin() + 43);
        check(throws([&] { measure_spacing(gap); }), "one missing edge fails");
        check(throws([] { measure_spacing(make_edges(1)); }), "one cycle fails");
        check(throws([] { measure_spacing({}); }), "no edges fail");
        auto stray = edges;
        stray[5].phase = 8;
        check(throws([&] { measure_spacing(stray); }), "phase 8 fails");
    }

    // ---------------------------------------------------------------------
    // Edge files and the tool
    // ---------------------------------------------------------------------
    {
        auto edges = make_edges(10);
        std::swap(edges[3], edges[40]);
        const auto path = write_file("spacing_good.txt", "# phase time_s\n\n" + edge_text(edges));
        const SpacingResult result = measure_spacing(read_phase_edges(path));
        check(result.cycles == 10 && result.error < fs,
              "reads an edge file out of time order");
    }
    check(throws([] { read_phase_edges("build/tests/spacing_missing.txt"); }), "missing file fails");
    check(throws([] { read_phase_edges(write_file("spacing_empty.txt", "")); }), "empty file fails");
    check(throws([] { read_phase_edges(write_file("spacing_comment.txt", "# phase time_s\n")); }),
          "a file of comments fails");
    check(throws([] { read_phase_edges(write_file("spacing_text.txt", "0 1e-9\n1 x\n")); }),
          "a non-numeric time fails");
    check(throws([] { read_phase_edges(write_file("spacing_name.txt", "p1 1e-9\n")); }),
          "a phase name in place of its number fails");
    check(throws([] { read_phase_edges(write_file("spacing_long.txt", "1 1e-9 2\n")); }),
          "a line of three fields fails");
    check(throws([] { read_phase_edges(write_file("spacing_short.txt", "1\n")); }),
          "a line of one field fails");

    {
        const auto small = write_file("spacing_small.txt",
                                      edge_text(make_edges(10, {1e-12, -1e-12})));
        const auto large = write_file("spacing_large.txt",
                                      edge_text(make_edges(10, {0, 0, 0, 0, 0, 0, 2e-12, -2e-12})));
        std::string output;
        check(spacingmeas(small + " " + large, &output) == 0, "tool reads two good files");
        check(output.find("spacing_error_ps = 2.0000\n") != std::string::npos &&
                  output.find("worst_run = spacing_large\n") != std::string::npos,
              "tool names the worst run last");
        check(spacingmeas(large + " " + small, &output) == 0 &&
                  output.find("worst_run = spacing_large\n") != std::string::npos,
              "tool names the worst run first");
        check(output.find("spacing_small.spacing_error_ps = 1.0000\n") != std::string::npos,
              "tool prints each run");
        const auto few = write_file("spacing_few.txt", edge_text(make_edges(1)));
        check(spacingmeas(few) != 0, "tool fails on too few cycles");
        check(spacingmeas("build/tests/spacing_empty.txt") != 0, "tool fails on an empty file");
        check(spacingmeas("build/tests/spacing_text.txt") != 0, "tool fails on a garbled file");
        check(spacingmeas(small + " build/tests/spacing_empty.txt") != 0,
              "tool fails when one of its files fails");
        check(spacingmeas("") != 0, "tool fails with no file");
    }

    return summary();
}
