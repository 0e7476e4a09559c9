// ---------------------------------------------------------------------------
// main.cpp               bring-up firmware run on each corner's model
// ---------------------------------------------------------------------------
#include <cstdio>
#include <ctime>
#include <exception>
#include <stdexcept>
#include <string>
#include <sys/stat.h>
#include <vector>

#include "bringup.hpp"
#include "corner.hpp"
#include "logic.hpp"

using namespace ikadro;
using bringup::error_names;

namespace {

// The run-out band is taken from the ss table, where 4.0 GHz is hardest to
// reach, and the same band is written at every corner.
constexpr double runout_ceiling = 3.8e9;

std::string hex(std::uint16_t word) {
    char text[8];
    std::snprintf(text, sizeof text, "%04x", word);
    return text;
}

bool summary(const std::string& corner, const model::Params& params, const bringup::Plan& plan,
             const bringup::Report& report) {
    bool passed = true;
    const auto fail = [&](bool bad) {
        if (bad) passed = false;
        return bad ? "  FAILED" : "";
    };

    std::printf("\nsummary at %s\n", corner.c_str());
    const auto& up = report.power_up;
    std::printf("  power-up at N = %d     lock flag after %ld cycles, ERROR %s%s\n", up.n, up.cycles,
                error_names(up.error).c_str(), fail(up.cycles < 0 || !up.held));
    if (up.cycles < 0) return false;

    std::printf("  %-8s %8s  %s\n", "move", "cycles", "ERROR after the move");
    for (const auto& move : report.moves)
        std::printf("  %2d -> %-2d %8ld  %s%s\n", move.from, move.to, move.cycles, error_names(move.error).c_str(),
                    fail(move.cycles < 0 || !move.held));

    std::printf("  %-46s %-16s %-5s %s\n", "refused write", "ERROR", "lock", "read back");
    for (const auto& refusal : report.refusals) {
        const bool flagged = (refusal.error & model::error::request) != 0;
        const bool kept = refusal.after == refusal.before && refusal.n_after == refusal.n_before;
        const std::string read_back =
            refusal.address == model::reg::n
                ? "N " + std::to_string(refusal.after)
                : "BAND 0x" + hex(refusal.after) + ", N " + std::to_string(refusal.n_after);
        std::printf("  %-46s %-16s %-5s %s%s\n", refusal.what.c_str(), error_names(refusal.error).c_str(),
                    refusal.held ? "held" : "lost", read_back.c_str(), fail(!flagged || !kept || !refusal.held));
    }

    const auto& run = report.runout;
    const std::string lowered = "band lowered at N = " + std::to_string(run.lowered.to);
    const std::string requested = "N = " + std::to_string(run.request.to) + " requested";
    std::printf("  run-out, top enabled band %d (%.3f GHz at fine 255 here)\n", run.top,
                params.band[run.top].at255 * 1e-9);
    std::printf("    %-22s lock flag after %ld cycles, ERROR %s\n", lowered.c_str(), run.lowered.cycles,
                error_names(run.lowered.error).c_str());
    std::printf("    %-22s ", requested.c_str());
    if (run.request.cycles >= 0) std::printf("lock flag after %ld cycles", run.request.cycles);
    else std::printf("no lock in %ld cycles", plan.runout_timeout);
    if (run.runout >= 0) std::printf(", run-out read %ld cycles after the write", run.runout);
    std::printf(", ERROR %s\n", error_names(run.request.error).c_str());
    std::printf("    %-22s lock flag after %ld cycles at N = %d, ERROR %s%s\n", "BAND restored", run.restored.cycles,
                run.restored.to, error_names(run.restored.error).c_str(),
                fail(run.restored.cycles < 0 || !run.restored.held));
    return passed;
}

}  // namespace

int main(int argc, char** argv) {
    std::string tables = "tests/cases";
    std::string scratch = "build/bringup";
    std::vector<std::string> corners;
    for (int i = 1; i < argc; ++i) {
        const std::string option = argv[i];
        if (option == "--tables" && i + 1 < argc) tables = argv[++i];
        else if (option == "--scratch" && i + 1 < argc) scratch = argv[++i];
        else if (option[0] != '-') corners.push_back(option);
        else {
            std::fprintf(stderr, "usage: ikadro_bringup [--tables DIR] [--scratch DIR] [CORNER ...]\n");
            return 2;
        }
    }
    if (corners.empty()) corners = {"tt", "ss", "ff"};

    bool passed = true;
    try {
        ::mkdir(scratch.c_str(), 0755);
        const model::Params slow = model::load_corner(tables, "ss", scratch);
        bringup::Plan plan;
        plan.runout_top = model::highest_band_below(slow, runout_ceiling);
        if (plan.runout_top < 0) throw std::runtime_error("no band of the ss table tops out below 3.8 GHz");
        std::printf("run-out band %d, %.3f GHz at fine 255 in the ss table\n", plan.runout_top,
                    slow.band[plan.runout_top].at255 * 1e-9);

        for (const auto& corner : corners) {
            const std::clock_t begin = std::clock();
            const model::Params params = model::load_corner(tables, corner, scratch);
            model::Chip chip(params);
            chip.set_noise(false);
            model::Bus bus(chip);

            std::printf("\nbring-up at %s\n", corner.c_str());
            bringup::Firmware firmware(bus, stdout);
            const auto report = firmware.run(plan);
            if (!summary(corner, params, plan, report)) passed = false;
            std::printf("  cpu_s = %.2f\n", double(std::clock() - begin) / CLOCKS_PER_SEC);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ikadro_bringup: %s\n", error.what());
        return 1;
    }
    return passed ? 0 : 1;
}
