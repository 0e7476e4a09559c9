// ---------------------------------------------------------------------------
// spacingmeas.cpp        phase spacing figures of edge files
// ---------------------------------------------------------------------------
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "spacing.hpp"

using namespace ikadro;

namespace {

const char* usage = "usage: spacingmeas [--min-cycles 2] EDGES...\n";

// A run is named by its file, without folder and extension
std::string run_name(const std::string& path) {
    const size_t slash = path.find_last_of('/');
    std::string name = slash == std::string::npos ? path : path.substr(slash + 1);
    const size_t dot = name.find_last_of('.');
    if (dot != std::string::npos && dot > 0) name.erase(dot);
    return name;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        int min_cycles = 2;
        std::vector<std::string> paths;
        for (int i = 1; i < argc; ++i) {
            const std::string argument = argv[i];
            if (argument == "--min-cycles" && i + 1 < argc) {
                char* end = nullptr;
                min_cycles = static_cast<int>(std::strtol(argv[++i], &end, 10));
                if (*end != '\0' || min_cycles < 1) throw std::runtime_error("bad --min-cycles");
            } else if (argument.rfind("--", 0) == 0) {
                throw std::runtime_error(usage);
            } else {
                paths.push_back(argument);
            }
        }
        if (paths.empty()) throw std::runtime_error(usage);

        std::vector<SpacingResult> results;
        for (const auto& path : paths) {
            const auto edges = read_phase_edges(path);
            try {
                results.push_back(measure_spacing(edges, min_cycles));
            } catch (const std::exception& error) {
                throw std::runtime_error(path + ": " + error.what());
            }
        }

        // per run
        for (size_t i = 0; i < results.size(); ++i) {
            const SpacingResult& run = results[i];
            const std::string name = run_name(paths[i]);
            std::printf("%s.spacing_error_ps = %.4f\n", name.c_str(), run.error * 1e12);
            std::printf("%s.period_ps = %.4f\n", name.c_str(), run.period * 1e12);
            std::printf("%s.cycles = %d\n", name.c_str(), run.cycles);
            std::printf("%s.worst_from = %d\n", name.c_str(), run.order[run.worst]);
            std::printf("%s.worst_to = %d\n", name.c_str(), run.order[(run.worst + 1) % phase_count]);
            std::printf("%s.order =", name.c_str());
            for (int phase : run.order) std::printf(" %d", phase);
            std::printf("\n%s.spacing_ps =", name.c_str());
            for (double spacing : run.spacing) std::printf(" %.4f", spacing * 1e12);
            std::printf("\n");
        }

        // worst of all runs
        const size_t worst = worst_result(results);
        std::printf("spacing_error_ps = %.4f\n", results[worst].error * 1e12);
        std::printf("worst_run = %s\n", run_name(paths[worst]).c_str());
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "spacingmeas: " << error.what() << '\n';
        return 1;
    }
}
