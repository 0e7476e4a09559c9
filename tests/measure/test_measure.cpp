// ---------------------------------------------------------------------------
// test_measure.cpp       short tests of the edge and lock measurements
// ---------------------------------------------------------------------------
#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include "../../measure/edges.hpp"
#include "../../measure/lock.hpp"
#include "check.hpp"

using namespace harness;
using namespace ikadro;

namespace {

constexpr double t_ref = 4e-9;
constexpr double t_dco = 250e-12;

// Loop of 16 DCO cycles a reference cycle whose error at edge i is error(i)
struct Loop {
    std::vector<double> ref, target, dco;
};

Loop make_loop(int edges, const std::function<double(int)>& error, int n = 16) {
    Loop loop;
    const double period = t_ref / n;
    for (int i = 0; i < edges; ++i) {
        const double edge = 10e-9 + i * t_ref;
        loop.ref.push_back(edge);
        const double crossing = edge - error(i);
        for (int k = 0; k < n; ++k) {
            loop.target.push_back(crossing + k * period);
            loop.dco.push_back(crossing + k * period + 0.3 * period);
        }
    }
    return loop;
}

}  // namespace

int main() {
    // ---------------------------------------------------------------------
    // Crossings
    // ---------------------------------------------------------------------
    std::vector<double> time, sine, cosine;
    for (int i = 0; i <= 3990; ++i) {
        time.push_back(100e-12 + i * 1e-12);
        sine.push_back(0.35 + 0.35 * std::sin(2 * M_PI * time.back() / t_dco));
        cosine.push_back(0.35 + 0.35 * std::cos(2 * M_PI * time.back() / t_dco));
    }
    const auto rising = crossings(time, sine, 0.35, Edge::rising);
    const auto falling = crossings(time, sine, 0.35, Edge::falling);
    check(rising.size() == 16, "sine has 16 rising crossings in 4 ns");
    check(!rising.empty() && near(rising[0], t_dco, 0.05e-12), "first rising crossing at one period");
    check(!falling.empty() && near(falling[0], t_dco / 2, 0.05e-12), "first falling crossing at half a period");
    const auto pair = differential_crossings(time, sine, cosine, Edge::rising);
    check(!pair.empty() && near(pair[0], t_dco * 9 / 8, 0.1e-12),
          "sin - cos rises through zero an eighth past the period");
    const auto swapped = differential_crossings(time, cosine, sine, Edge::rising);
    check(!swapped.empty() && near(swapped[0], t_dco * 5 / 8, 0.1e-12),
          "swapped pair rises at five eighths of a period");

    // ---------------------------------------------------------------------
    // Error sign and size
    // ---------------------------------------------------------------------
    LockSettings settings;
    settings.start = 10e-9;
    {
        const Loop lead = make_loop(40, [](int) { return 10e-12; });
        const LockResult result = judge_lock(lead.ref, lead.target, lead.dco, settings);
        check(near(result.initial_error, 10e-12, 0.01e-12), "DCO leading by 10 ps reads +10 ps");
        check(result.locked, "steady 10 ps lead at N = 16 is locked");
        check(near(result.step, t_dco / 8, 0.01e-12), "TDC step is an eighth of 250 ps");
    }
    {
        const Loop lag = make_loop(40, [](int) { return -20e-12; });
        const LockResult result = judge_lock(lag.ref, lag.target, lag.dco, settings);
        check(near(result.initial_error, -20e-12, 0.01e-12), "DCO lagging by 20 ps reads -20 ps");
    }

    // ---------------------------------------------------------------------
    // Settling from a quarter-cycle step
    // ---------------------------------------------------------------------
    {
        const Loop step = make_loop(80, [](int i) { return 62.5e-12 * std::exp(-i / 8.0); });
        const LockResult result = judge_lock(step.ref, step.target, step.dco, settings);
        check(near(result.initial_error, 62.5e-12, 0.01e-12), "initial error 62.5 ps");
        check(result.locked, "decaying error locks");
        check(near(result.settling_time, 15 * t_ref, 1e-15), "settles into 10 ps at the 15th edge");
        check(result.settle_index == 6, "within one step from the 6th edge");
        check(result.overshoot_pct < 0.1, "no overshoot for a plain decay");
    }
    for (double sign : {1.0, -1.0}) {
        const Loop ring = make_loop(60, [sign](int i) {
            if (i == 0) return sign * 62.5e-12;
            if (i == 1) return -sign * 20e-12;
            return 0.0;
        });
        const LockResult result = judge_lock(ring.ref, ring.target, ring.dco, settings);
        check(near(result.overshoot_pct, 32.0, 1e-6),
              std::string("overshoot of 20 ps on 62.5 ps is 32 %, sign ") + (sign > 0 ? "+" : "-"));
    }

    // ---------------------------------------------------------------------
    // Cases that must not count as lock
    // ---------------------------------------------------------------------
    {
        const Loop slow = make_loop(40, [](int) { return 0.0; }, 15);
        const LockResult result = judge_lock(slow.ref, slow.target, slow.dco, settings);
        check(!result.locked, "15 DCO cycles a reference cycle is no lock at N = 16");
    }
    {
        const Loop late = make_loop(60, [](int i) { return i > 50 ? 40e-12 : 0.0; });
        const LockResult result = judge_lock(late.ref, late.target, late.dco, settings);
        check(!result.locked, "40 ps error in the last cycles is no lock");
    }
    {
        const Loop early = make_loop(60, [](int i) { return i == 30 ? 40e-12 : 0.0; });
        const LockResult result = judge_lock(early.ref, early.target, early.dco, settings);
        check(!result.locked, "one 40 ps error inside the last 32 cycles is no lock");
    }
    {
        const Loop before = make_loop(60, [](int i) { return i == 20 ? 40e-12 : 0.0; });
        const LockResult result = judge_lock(before.ref, before.target, before.dco, settings);
        check(result.locked, "a 40 ps error before the last 32 cycles still locks");
    }
    {
        const Loop few = make_loop(20, [](int) { return 0.0; });
        check(throws([&] { judge_lock(few.ref, few.target, few.dco, settings); }),
              "too few reference edges fails");
        check(throws([&] { judge_lock(few.ref, {}, {}, settings); }), "a silent DCO fails");
    }

    // ---------------------------------------------------------------------
    // Lock cycle of the model, 64 cycles within one step
    // ---------------------------------------------------------------------
    {
        const Loop late = make_loop(100, [](int i) { return i < 10 ? 62.5e-12 : (i % 2 ? 15e-12 : -15e-12); });
        const auto error = phase_errors(late.ref, late.target, t_dco);
        check(error.size() == 100 && near(error[0], 62.5e-12, 0.01e-12) && near(error[11], 15e-12, 0.01e-12),
              "phase errors are positive where the DCO is ahead at each edge");
        check(lock_cycle(error, t_dco / 8) == 10, "within one step from edge 10 locks at 10");
        check(lock_cycle(error, t_dco / 8, 91) == -1, "a run of 90 is short of 91");
        check(lock_cycle(error, t_dco / 8, 90) == 10, "a run of 90 meets 90");
    }
    {
        std::vector<double> error(200, 0.0);
        error[30] = 31.26e-12;
        error[60] = -31.26e-12;
        check(lock_cycle(error, 31.25e-12) == 61, "a late excursion past minus one step restarts the count");
        error[60] = -31.25e-12;
        check(lock_cycle(error, 31.25e-12) == 31, "exactly one step still counts as within");
        error[100] = 40e-12;
        check(lock_cycle(error, 31.25e-12) == 31, "an excursion after 64 good cycles is too late to matter");
        error[94] = 40e-12;
        check(lock_cycle(error, 31.25e-12) == 101, "an excursion in the 64th cycle moves the lock past it");
        check(lock_cycle(std::vector<double>(63, 0.0), 31.25e-12) == -1, "63 cycles are no lock");
        check(throws([] { lock_cycle({0.0}, 0.0); }), "a zero step fails");
        check(throws([] { phase_errors({1e-9}, {}, t_dco); }), "no target crossings fail");
    }

    // ---------------------------------------------------------------------
    // Waveform files
    // ---------------------------------------------------------------------
    {
        const auto good = write_file("good.txt", " time v(a) v(b)\n0 0 1\n1e-12 0.7 0.5\n");
        const Waveforms waves = read_wrdata(good);
        check(waves.names.size() == 2 && waves.time.size() == 2, "reads a two-column file");
        check(near(waves.column("v(a)")[1], 0.7, 1e-12), "reads values by column name");
        check(throws([&] { waves.column("v(c)"); }), "unknown column fails");
    }
    check(throws([] { read_wrdata("build/tests/missing.txt"); }), "missing file fails");
    check(throws([] { read_wrdata(write_file("empty.txt", "")); }), "empty file fails");
    check(throws([] { read_wrdata(write_file("short.txt", " time v(a) v(b)\n0 0 1\n1e-12 0.7\n")); }),
          "short line fails");
    check(throws([] { read_wrdata(write_file("text.txt", " time v(a)\n0 0\nnan? x\n")); }),
          "garbled line fails");
    check(throws([] { read_wrdata(write_file("back.txt", " time v(a)\n1e-12 0\n0 1\n")); }),
          "time running backwards fails");

    return summary();
}
