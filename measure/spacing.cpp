// ---------------------------------------------------------------------------
// spacing.cpp            spacing error of the eight DCO phases
// ---------------------------------------------------------------------------
#include "spacing.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace ikadro {

SpacingResult measure_spacing(std::vector<PhaseEdge> edges, int min_cycles) {
    for (const auto& edge : edges) {
        if (edge.phase < 0 || edge.phase >= phase_count)
            throw std::runtime_error("phase " + std::to_string(edge.phase) + " is not 0 to 7");
        if (!std::isfinite(edge.time)) throw std::runtime_error("an edge time is not finite");
    }
    std::stable_sort(edges.begin(), edges.end(),
                     [](const PhaseEdge& a, const PhaseEdge& b) { return a.time < b.time; });

    SpacingResult result;
    const int count = static_cast<int>(edges.size());
    if (count < phase_count) throw std::runtime_error("fewer than eight edges");

    // order of the first cycle
    std::array<bool, phase_count> seen{};
    for (int k = 0; k < phase_count; ++k) {
        const int phase = edges[k].phase;
        if (seen[phase])
            throw std::runtime_error("phase " + std::to_string(phase) +
                                     " edges twice before every phase has an edge");
        seen[phase] = true;
        result.order[k] = phase;
    }
    for (int i = phase_count; i < count; ++i)
        if (edges[i].phase != result.order[i % phase_count]) {
            std::ostringstream where;
            where << "phase " << edges[i].phase << " out of order at " << edges[i].time << " s";
            throw std::runtime_error(where.str());
        }

    result.cycles = (count - 1) / phase_count;
    if (result.cycles < min_cycles)
        throw std::runtime_error("too few whole cycles (" + std::to_string(result.cycles) + " of " +
                                 std::to_string(min_cycles) + ")");
    const int last = result.cycles * phase_count;
    result.period = (edges[last].time - edges[0].time) / result.cycles;
    if (!(result.period > 0)) throw std::runtime_error("edges share one time");

    // mean spacing and its worst error
    for (int i = 0; i < last; ++i)
        result.spacing[i % phase_count] += edges[i + 1].time - edges[i].time;
    for (int k = 0; k < phase_count; ++k) {
        result.spacing[k] /= result.cycles;
        const double error = std::fabs(result.spacing[k] - result.period / phase_count);
        if (error > result.error) {
            result.error = error;
            result.worst = k;
        }
    }
    return result;
}

std::vector<PhaseEdge> read_phase_edges(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);

    std::vector<PhaseEdge> edges;
    std::string line;
    int row = 0;
    while (std::getline(in, line)) {
        ++row;
        const size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#') continue;
        std::istringstream fields(line);
        std::string phase_text, time_text, extra;
        fields >> phase_text >> time_text;
        if (fields >> extra || time_text.empty())
            throw std::runtime_error(path + ": line " + std::to_string(row) + " needs two fields");
        char* end = nullptr;
        const long phase = std::strtol(phase_text.c_str(), &end, 10);
        if (*end != '\0') throw std::runtime_error(path + ": bad phase on line " + std::to_string(row));
        const double time = std::strtod(time_text.c_str(), &end);
        if (*end != '\0' || !std::isfinite(time))
            throw std::runtime_error(path + ": bad time on line " + std::to_string(row));
        if (phase < 0 || phase >= phase_count)
            throw std::runtime_error(path + ": phase out of range on line " + std::to_string(row));
        edges.push_back({static_cast<int>(phase), time});
    }
    if (edges.empty()) throw std::runtime_error(path + " holds no edges");
    return edges;
}

size_t worst_result(const std::vector<SpacingResult>& results) {
    if (results.empty()) throw std::runtime_error("no results to compare");
    size_t worst = 0;
    for (size_t i = 1; i < results.size(); ++i)
        if (results[i].error > results[worst].error) worst = i;
    return worst;
}

}  // namespace ikadro
