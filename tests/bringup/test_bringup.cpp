// ---------------------------------------------------------------------------
// test_bringup.cpp       short tests of the bring-up firmware
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cstdio>
#include <string>
#include <vector>

#include "../../bringup/bringup.hpp"
#include "../../model/corner.hpp"
#include "../../model/logic.hpp"
#include "../measure/check.hpp"

using namespace harness;
using namespace ikadro;
using model::EdgeSample;

namespace {

constexpr long relock_limit = 200;    // reference cycles, from the write of N
constexpr long window = 64;           // cycles checked from the lock flag's rise

// What the harness sees after each reference cycle, with the STATUS and N
// the firmware would read then
struct Seen {
    EdgeSample edge;
    bool locked = false;
    int n = 0;
};

// First cycle from first on, over cycles, that is not locked at the DCO's
// n cycles a reference cycle, -1 if none
long first_off(const std::vector<Seen>& log, long first, long cycles, int n) {
    for (long i = first; i < first + cycles; ++i)
        if (i < 0 || i >= static_cast<long>(log.size()) || !log[i].locked || !log[i].edge.counts(n)) return i;
    return -1;
}

// Cycles where STATUS reads lock while the DCO does not run the N register's
// value. The flag falls with the write that changes N, so there is no grace.
std::vector<long> false_locks(const std::vector<Seen>& log) {
    std::vector<long> found;
    for (long i = 0; i < static_cast<long>(log.size()); ++i)
        if (log[i].locked && !log[i].edge.counts(log[i].n)) found.push_back(i);
    return found;
}

// A firmware time stamps the read made after that many cycles, which sees
// cycle time - 1.
long cycle_of(long time) { return time - 1; }

// ---------------------------------------------------------------------------
// Checks of the checks
// ---------------------------------------------------------------------------
// Logs locked at N = 16 with one bad cycle placed in and just outside the
// window, and a lock flag at the wrong count just after and well after a
// change of N.

std::vector<Seen> locked_log(long cycles, int n) {
    std::vector<Seen> log(cycles);
    for (auto& seen : log) {
        seen.edge.advance = n;
        seen.locked = true;
        seen.n = n;
    }
    return log;
}

void checker() {
    check(first_off(locked_log(100, 16), 10, window, 16) == -1, "a whole locked window passes");
    check(first_off(locked_log(100, 16), 10, window, 15) == 10, "a window at the wrong N fails");
    check(first_off(locked_log(50, 16), 10, window, 16) == 50, "a window beyond the log fails");

    auto log = locked_log(100, 16);
    log[73].edge.advance = 15.4;
    check(first_off(log, 10, window, 16) == 73, "a short cycle at the window's end fails");
    check(first_off(log, 9, window, 16) == -1, "a short cycle past the window passes");
    log[73].edge.advance = 16.4;
    check(first_off(log, 10, window, 16) == -1, "an advance within half a cycle passes");
    log = locked_log(100, 16);
    log[20].locked = false;
    check(first_off(log, 10, window, 16) == 20, "a clear flag in the window fails");

    log = locked_log(100, 16);
    for (long i = 30; i < 100; ++i) {
        log[i].n = 8;
        log[i].locked = i >= 40;
        if (i >= 33) log[i].edge.advance = 8;
    }
    check(false_locks(log).empty(), "a flag clear from the write to the new lock passes");
    log[30].locked = true;
    check(false_locks(log) == std::vector<long>{30}, "lock at the old N fails in the cycle of the write");
    log[30].locked = false;
    log[33].edge.advance = 16;
    log[33].locked = true;
    check(false_locks(log) == std::vector<long>{33}, "lock at the old N fails after the write");
    log[33].locked = false;
    check(false_locks(log).empty(), "a clear flag at the old N passes");
    log[60].edge.advance = 7.4;
    check(false_locks(log) == std::vector<long>{60}, "lock a cycle short of N fails");
}

void tables(const std::string& table_dir) {
    std::system("mkdir -p build/tests/bringup build/tests/bringup_garbled");
    check(throws([] { model::load_corner("build/tests/bringup_missing", "tt", "build/tests/bringup"); }),
          "a missing DCO table fails");
    write_file("bringup_garbled/dco_table_tt.txt", "# no band lines\nvdd 0.7\n");
    check(throws([] { model::load_corner("build/tests/bringup_garbled", "tt", "build/tests/bringup"); }),
          "a DCO table without bands fails");
    check(throws([&] { model::load_corner(table_dir, "sf", "build/tests/bringup"); }), "an unknown corner fails");
    check(throws([&] { model::load_corner(table_dir, "tt", "build/tests/bringup_missing/params"); }),
          "an unwritable parameter file fails");
}

// ---------------------------------------------------------------------------
// Bring-up at one corner
// ---------------------------------------------------------------------------

void move_locks(const std::vector<Seen>& log, const bringup::Move& move, const std::string& label,
                long limit) {
    check(move.cycles >= 1 && move.cycles <= limit,
          label + ": lock flag " + std::to_string(move.cycles) + " cycles after the write, limit " +
              std::to_string(limit));
    check(move.held, label + ": lock flag dropped within " + std::to_string(window) + " reads");
    if (move.cycles < 0) return;
    const long off = first_off(log, cycle_of(move.flag), window, move.to);
    check(off < 0, label + ": DCO not at N = " + std::to_string(move.to) + " with the lock flag set, cycle " +
                       std::to_string(off - cycle_of(move.flag)) + " after its rise");
}

void corner(const std::string& name, const std::string& table_dir, const bringup::Plan& plan) {
    model::Params params;
    try {
        params = model::load_corner(table_dir, name, "build/tests/bringup");
    } catch (const std::exception& error) {
        check(false, name + ": " + error.what());
        return;
    }

    model::Chip chip(params);
    chip.set_noise(false);
    model::Bus bus(chip);
    std::vector<Seen> log;
    chip.on_edge = [&](const EdgeSample& edge) {
        Seen seen;
        seen.edge = edge;
        seen.locked = (chip.logic().read(model::reg::status) & model::status::locked) != 0;
        seen.n = chip.logic().read(model::reg::n);
        log.push_back(seen);
    };

    bringup::Firmware firmware(bus);
    const auto report = firmware.run(plan);
    check(firmware.now() == chip.cycles(), name + ": firmware time apart from the model's cycles");

    // Power-up
    const auto& up = report.power_up;
    check(up.cycles > 0 && up.held, name + ": no lock at power-up");
    if (up.cycles > 0) {
        const long off = first_off(log, cycle_of(up.flag), window, up.n);
        check(off < 0, name + ": DCO not at N = " + std::to_string(up.n) + " with the lock flag set after power-up");
    }
    check(up.stored_bands.size() == 9, name + ": " + std::to_string(up.stored_bands.size()) + " N calibrated");

    // Moves
    long slowest = 0;
    std::vector<std::string> required{"8->16", "16->8", "12->13", "13->12"};
    for (const auto& move : report.moves) {
        const std::string pair = std::to_string(move.from) + "->" + std::to_string(move.to);
        move_locks(log, move, name + " move " + pair, relock_limit);
        check(!(move.error & model::error::loss_of_lock), name + " move " + pair + ": loss of lock flagged");
        slowest = std::max(slowest, move.cycles);
        required.erase(std::remove(required.begin(), required.end(), pair), required.end());
    }
    for (const auto& pair : required) check(false, name + ": no move " + pair);

    // Refused writes
    check(report.refusals.size() == 3, name + ": " + std::to_string(report.refusals.size()) + " refused writes");
    for (const auto& refusal : report.refusals) {
        const std::string label = name + " " + refusal.what;
        check(refusal.error & model::error::request, label + ": request not flagged");
        check(!(refusal.error & model::error::loss_of_lock), label + ": loss of lock flagged");
        check(refusal.after == refusal.before && refusal.n_after == refusal.n_before, label + ": register changed");
        check(refusal.held, label + ": lock flag dropped");
        const long off = first_off(log, refusal.write, refusal.watch + 1, refusal.n_before);
        check(off < 0, label + ": DCO left N = " + std::to_string(refusal.n_before) + " or the flag fell");
    }

    // Run-out, flagged at ss and out of the way elsewhere
    const auto& run = report.runout;
    move_locks(log, run.lowered, name + " band lowered", plan.move_timeout);
    if (name == "ss") {
        check(run.request.error & model::error::runout, name + ": run-out not flagged in ERROR");
        check(run.runout >= 0, name + ": run-out never read while waiting");
        check(run.request.cycles < 0, name + ": lock flag at N = 16 beyond the top enabled band");
    } else {
        move_locks(log, run.request, name + " N = 16 with the band lowered", relock_limit);
        check(!(run.request.error & model::error::runout), name + ": run-out flagged with the band in reach");
    }
    move_locks(log, run.restored, name + " band restored", relock_limit);
    check(run.restored.to == plan.runout_n, name + ": restored at N = " + std::to_string(run.restored.to));

    const auto found = false_locks(log);
    check(found.empty(), name + ": " + std::to_string(found.size()) + " cycles read lock with the DCO off N" +
                             (found.empty() ? "" : ", first at cycle " + std::to_string(found.front())));

    std::printf("%s: power-up %ld cycles, %zu moves, slowest %ld cycles, run-out %s\n", name.c_str(), up.cycles,
                report.moves.size(), slowest, (run.request.error & model::error::runout) ? "flagged" : "not flagged");
}

}  // namespace

int main(int argc, char** argv) {
    std::string table_dir = "tests/cases";
    if (argc == 3 && std::string(argv[1]) == "--tables") table_dir = argv[2];
    else if (argc != 1) {
        std::fprintf(stderr, "usage: test_bringup [--tables DIR]\n");
        return 2;
    }

    checker();
    tables(table_dir);

    bringup::Plan plan;
    try {
        plan.runout_top = model::highest_band_below(model::load_corner(table_dir, "ss", "build/tests/bringup"), 3.8e9);
    } catch (const std::exception& error) {
        check(false, std::string("run-out band: ") + error.what());
        return summary();
    }
    check(plan.runout_top >= 0, "no band of the ss table tops out below 3.8 GHz");
    if (plan.runout_top < 0) return summary();

    for (const char* name : {"tt", "ss", "ff"}) corner(name, table_dir, plan);
    return summary();
}
