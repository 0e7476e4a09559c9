// ---------------------------------------------------------------------------
// logic_bench.cpp        self-checking logic bench on the loop model
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <exception>
#include <functional>
#include <map>
#include <random>
#include <stdexcept>
#include <string>
#include <sys/stat.h>
#include <vector>

#include "commands.hpp"
#include "firmware.hpp"
#include "logic.hpp"
#include "relock.hpp"
#include "rig.hpp"

using namespace ikadro::bench;
namespace reg = ikadro::model::reg;
namespace ctrl = ikadro::model::ctrl;

namespace {

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

long total_checks = 0;
long total_failures = 0;

struct RuleCount {
    long band_changes = 0;
    long band_in_phase = 0;
    long lock_rises = 0;
    long lock_off_rule = 0;
};
std::map<std::string, RuleCount> rules_by_case;

std::string cycles_text(long cycles) { return cycles < 0 ? "none" : std::to_string(cycles); }

std::string hex(unsigned value) {
    char text[16];
    std::snprintf(text, sizeof text, "0x%02x", value);
    return text;
}

std::string fixed(double value, int digits = 2) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

class Case {
public:
    explicit Case(std::string name) : name_(std::move(name)) {}

    bool check(bool ok, const std::string& what) {
        ++checks_;
        if (!ok) misses_.push_back(what);
        return ok;
    }
    void note(const std::string& text) { notes_.push_back(text); }

    // The per-cycle rules of every rig are totalled in their own cases
    void rules(const Rig& rig) {
        auto& count = rules_by_case[name_];
        count.band_changes += rig.band_changes;
        count.band_in_phase += rig.band_changes_in_phase_loop;
        count.lock_rises += rig.lock_rises;
        count.lock_off_rule += rig.lock_rises_off_rule;
    }

    void print() const {
        std::string line = "case " + name_ + (misses_.empty() ? " pass" : " MISS");
        std::string detail;
        for (const auto& miss : misses_) detail += (detail.empty() ? "" : "; ") + miss;
        for (const auto& text : notes_) detail += (detail.empty() ? "" : "; ") + text;
        std::printf("%s %s\n", line.c_str(), detail.c_str());
        std::fflush(stdout);
        total_checks += checks_;
        total_failures += static_cast<long>(misses_.size());
    }

private:
    std::string name_;
    long checks_ = 0;
    std::vector<std::string> misses_;
    std::vector<std::string> notes_;
};

// A case that throws is a miss with the reason, never a stop of the bench
void run(const std::string& name, const std::function<void(Case&)>& body) {
    Case result(name);
    try {
        body(result);
    } catch (const std::exception& error) {
        result.check(false, std::string("stopped: ") + error.what());
    }
    result.print();
}

// ---------------------------------------------------------------------------
// Shared steps
// ---------------------------------------------------------------------------

constexpr long calibration_limit = 40000;
constexpr long relock_limit = 200;

double step_seconds(const Rig& rig, int n) { return 1.0 / (8.0 * n * rig.params().f_ref); }

// Locked from start-up at N, or the reason it is not
bool lock_from_start(Case& c, Rig& rig, int n) {
    rig.start(n);
    const long cycles = rig.wait_lock(n, calibration_limit);
    return c.check(cycles >= 0, "no lock at N = " + std::to_string(n) + " after start-up");
}

void clear_errors(Rig& rig) { rig.write(reg::error, 0x3f); }

// Cycles run with the selector leaving the phase loop counted, and the
// largest error seen in the phase loop (half-steps)
int run_counting_trips(Rig& rig, long cycles, int* largest = nullptr) {
    int trips = 0;
    for (long i = 0; i < cycles; ++i) {
        rig.idle();
        if (rig.before().phase_loop && !rig.now().phase_loop) ++trips;
        if (largest && rig.now().phase_loop) *largest = std::max(*largest, std::abs(rig.now().err));
    }
    return trips;
}

// True lock: the flag with N DCO cycles and errors of one half-step in
// every cycle of the hold
bool holds_lock(Rig& rig, int n, long cycles) {
    for (long i = 0; i < cycles; ++i) {
        rig.idle();
        const auto& now = rig.now();
        if (!now.locked || !now.edge.counts(n) || std::abs(now.err) > 1) return false;
    }
    return true;
}

// ---------------------------------------------------------------------------
// Gain trim (DR-3)
// ---------------------------------------------------------------------------
// Checks: at N = 8 with the DCO's fine gain scaled by 0.6 or 1.4, the
// trimmed D in KDCO is within 15 % of the D that the scaled table gives over
// the trim's own window, and no trim failure is flagged for N = 8. The
// ERROR bit is sticky, so a failure at a later N is only noted.

void gain_trim(Case& c, const Params& params, double scale) {
    Rig rig(params);
    rig.chip().dco().set_table(scale_gain(params.band, scale));
    if (!lock_from_start(c, rig, 8)) return;
    if (!c.check(!rig.calibrations.empty(), "no calibration of N = 8 seen")) return;

    const auto& entry = rig.calibrations.front();
    const auto& curve = rig.chip().dco().table()[entry.trim_band];
    const double truth = 8.0 * 32.0 / params.f_ref *
                         (curve.frequency(entry.trim_high) - curve.frequency(entry.trim_high - 64));
    const int trimmed = rig.read(reg::kdco);
    const double deviation = trimmed / truth - 1.0;
    c.check(std::fabs(deviation) <= 0.15, "trimmed gain " + fixed(100 * deviation, 1) + " % off");
    c.check(!(entry.error & error::trim), "trim failure flagged at N = 8");
    for (const auto& later : rig.calibrations)
        if (later.error & error::trim) {
            c.note("trim failure flagged from N = " + std::to_string(later.n));
            break;
        }
    c.note("D " + std::to_string(trimmed) + " against " + fixed(truth, 1) + " (" + fixed(100 * deviation, 1) +
           " %), band " + std::to_string(entry.trim_band) + " fine " + std::to_string(entry.trim_high - 64) + " to " +
           std::to_string(entry.trim_high));
    c.rules(rig);
}

// ---------------------------------------------------------------------------
// Gain trim beyond its bounds (RV-26)
// ---------------------------------------------------------------------------
// Checks: with the DCO's fine gain scaled far enough that the trim of some N
// falls below half or above twice the nominal D (5.75 N, rounded), KDCO of
// every N from 8 to 16 lies within those bounds and within 15 % of the D of
// the scaled table over that N's trim window, clamped to the bounds. Where
// that D lies more than 15 % beyond a bound, KDCO is the bound itself, and
// the trim failure is flagged exactly when such an N exists. The bandwidth
// that the stored gains give is then taken from the model's jitter transfer
// at N = 16 under one TDC step peak, and printed.
//
// With the nominal D stored on a failure, every N beyond a bound read its
// nominal D (92 at N = 16 at tt, where the table gives 26.5 at 0.4 and 240.7
// at 2.5), and 85 checks missed. The one-step bandwidth at N = 16 at tt was
// then 1.55 MHz at 0.4, and at 2.5 it had no -3 dB crossing below 30 MHz.

void gain_trim_clamp(Case& c, const Params& params, double scale, const std::string& name) {
    Rig rig(params);
    rig.chip().dco().set_table(scale_gain(params.band, scale));
    if (!lock_from_start(c, rig, 16)) return;
    if (!c.check(rig.calibrations.size() == 9, std::to_string(rig.calibrations.size()) + " of 9 N calibrated"))
        return;
    const bool flagged = rig.read(reg::error) & error::trim;

    int beyond = 0;
    std::string detail;
    for (const auto& entry : rig.calibrations) {
        const int nominal = (23 * entry.n + 2) >> 2;
        const int low = nominal >> 1, high = nominal << 1;
        const auto& curve = rig.chip().dco().table()[entry.trim_band];
        const double truth = 8.0 * 32.0 / params.f_ref *
                             (curve.frequency(entry.trim_high) - curve.frequency(entry.trim_high - 64));
        const double expected = std::clamp(truth, double(low), double(high));
        rig.write(reg::n, static_cast<std::uint16_t>(entry.n));
        const int trimmed = rig.read(reg::kdco);

        const std::string label = "N " + std::to_string(entry.n) + ": D " + std::to_string(trimmed);
        c.check(trimmed >= low && trimmed <= high, label + " outside " + std::to_string(low) + " to " +
                                                      std::to_string(high));
        c.check(std::fabs(trimmed / expected - 1.0) <= 0.15, label + " against " + fixed(expected, 1));
        if (truth < 0.85 * low || truth > 1.15 * high) {
            ++beyond;
            const int bound = truth < low ? low : high;
            c.check(trimmed == bound, label + " where the bound is " + std::to_string(bound));
        }
        detail += (detail.empty() ? "" : ", ") + std::to_string(entry.n) + ": " + std::to_string(trimmed) + " against " +
                  fixed(truth, 1);
    }
    c.check(beyond > 0, "set-up: no N beyond its bounds");
    c.check(flagged == (beyond > 0), flagged ? "trim failure flagged" : "no trim failure flagged");
    c.note("KDCO against the table's D by N " + detail);

    Params scaled = params;
    scaled.band = scale_gain(params.band, scale);
    const auto transfer = ikadro::model::measure_transfer(scaled, 16, 1.0);
    c.note("bandwidth " + fixed(transfer.bandwidth * 1e-6) + " MHz, peaking " + fixed(transfer.peaking_db) +
           " dB at N = 16 and one step, " + std::to_string(transfer.frequency_loop_cycles) +
           " cycles in the frequency loop");
    std::printf("%s_bandwidth_mhz_n16_1step = %.3f\n", name.c_str(), transfer.bandwidth * 1e-6);
    c.rules(rig);
}

// ---------------------------------------------------------------------------
// Hand-over (DR-4)
// ---------------------------------------------------------------------------
// Checks: a move, then right after the hand-over the DCO phase is set to
// -4 to +3.75 steps from the new target threshold in quarter steps (a whole
// cycle), with no frequency error. Over the next 300 cycles the selector
// never leaves the phase loop, no round-trip error is flagged and the loop
// ends locked at N.
//
// At exactly four steps the DCO sits half a cycle from the target, where
// the detector cannot tell lead from lag and the errors alternate between
// +7/2 and -7/2 steps. That point may trip once, so its rule is a lock at N
// within the 300 cycles with no round-trip error.
//
// The hand-over targets the bin of the word before it, so the threshold is
// that bin's lower edge as the samplers see it.
//
// The selector takes its first error from the word sampled before the phase
// is moved, and follows at most four steps a cycle from there. The phase may
// already lie a bin past the target at the hand-over, so the move is made in
// two halves one cycle apart; one move of more than four steps would read
// as a slip of a whole cycle.

double sampler_lead(const Params& params) {
    double lead = 0;
    for (double offset : params.sampler) lead += offset / ikadro::model::samplers;
    return lead;
}

void handover_sweep(Case& c, const Params& params, int n) {
    Rig rig(params);
    if (!lock_from_start(c, rig, n)) return;
    const double lead = sampler_lead(params);
    int missed = 0;
    std::string which;
    for (int quarter = -16; quarter < 16; ++quarter) {
        const double steps = quarter / 4.0;
        clear_errors(rig);
        rig.write(reg::n, static_cast<std::uint16_t>(n));
        if (rig.wait_handover(2000) < 0) {
            ++missed;
            which += ", no hand-over at " + fixed(steps, 2);
            continue;
        }
        const int target = rig.before().bin;
        const auto present = [&]() {
            const auto& edge = rig.now().edge;
            const double offset = edge.phase + lead / edge.period - target / 8.0;
            return offset - std::floor(offset + 0.5);
        };
        rig.chip().dco().step_phase(0.5 * (steps / 8.0 - present()));
        int trips = run_counting_trips(rig, 1);
        rig.chip().dco().step_phase(steps / 8.0 - present());
        trips += run_counting_trips(rig, 299);
        const bool round = rig.read(reg::error) & error::round_trips;
        const bool locked = rig.now().locked && rig.now().edge.counts(n);
        const int allowed = quarter == -16 ? 1 : 0;
        if (!c.check(trips <= allowed && !round && locked, "start " + fixed(steps, 2) + " steps: trips " +
                                                         std::to_string(trips) + (locked ? "" : ", no lock"))) {
            ++missed;
        }
    }
    c.note("32 start phases, " + std::to_string(missed) + " missed" + which);
    c.rules(rig);
}

// Checks: a 20 MHz error applied at the hand-over trips the selector within
// 100 cycles, and the loop then locks at N within 3000 cycles.
void handover_error(Case& c, const Params& params, int n) {
    Rig rig(params);
    if (!lock_from_start(c, rig, n)) return;
    for (double offset : {20e6, -20e6}) {
        const std::string label = fixed(offset * 1e-6, 0) + " MHz: ";
        rig.write(reg::n, static_cast<std::uint16_t>(n));
        if (!c.check(rig.wait_handover(2000) >= 0, label + "no hand-over")) continue;
        rig.chip().dco().set_offset(offset);
        const int trips = run_counting_trips(rig, 100);
        c.check(trips >= 1, label + "no trip");
        const long lock = rig.wait_lock(n, 3000);
        c.check(lock >= 0, label + "no relock");
        c.note(label + "trips " + std::to_string(trips) + ", relock " + cycles_text(lock < 0 ? lock : lock + 100));
        rig.chip().dco().set_offset(0);
        rig.wait_lock(n, 3000);
    }
    c.rules(rig);
}

// ---------------------------------------------------------------------------
// Band search end and band steps (DR-5)
// ---------------------------------------------------------------------------
// Checks: with every frequency scaled so that N f_ref sits 6, 7 or 8 % below
// the mid-scale frequency of a band (at or beyond that band's bottom rail),
// the band stored for N reaches the target, no run-out is flagged, and the
// loop locks at N with the fine code off both rails.

void target_below_centre(Case& c, const Params& params, int n) {
    const double target = n * params.f_ref;
    std::string detail;
    for (double below : {0.06, 0.07, 0.08}) {
        const std::string label = fixed(100 * below, 0) + " %: ";
        const double centre = target / (1.0 - below);
        int band = 0;
        for (int b = 1; b < ikadro::model::bands; ++b)
            if (std::fabs(params.band[b].at128 - centre) < std::fabs(params.band[band].at128 - centre)) band = b;
        Rig rig(params);
        rig.chip().dco().set_table(scale_frequency(params.band, centre / params.band[band].at128));
        const auto& table = rig.chip().dco().table();
        const double rail = fine_for(table[band], target);

        if (!lock_from_start(c, rig, n)) continue;
        if (!c.check(static_cast<int>(rig.calibrations.size()) > n - 8, label + "calibration of N not seen")) continue;
        const auto& entry = rig.calibrations[n - 8];
        const double needed = fine_for(table[entry.band], target);
        c.check(needed >= 0 && needed <= 255,
                label + "stored band " + std::to_string(entry.band) + " needs fine " + fixed(needed, 1));
        c.check(!(rig.read(reg::error) & error::runout), label + "run-out flagged");
        c.check(rig.now().fine > 0 && rig.now().fine < 255, label + "locked on a fine rail");
        detail += (detail.empty() ? "" : ", ") + label + "band " + std::to_string(band) + " would need fine " +
                  fixed(rail, 1) + ", stored " + std::to_string(entry.band) + " at fine " + fixed(needed, 1);
        c.rules(rig);
    }
    c.note(detail);
}

// Checks: a slow drift of the DCO (0.02 MHz a cycle, to 30 MHz beyond the
// rail) pushes the locked fine code to a rail; the selector trips, the
// frequency loop steps the band in the drift's direction, no run-out is
// flagged and the loop locks at N again off the rails. Where the bands lie
// close (ff) the 30 MHz can take two band steps. Band changes inside the
// phase loop are counted in their own case.
void band_step_at_rail(Case& c, const Params& params, int direction) {
    const int n = 16;
    Rig rig(params);
    if (!lock_from_start(c, rig, n)) return;
    clear_errors(rig);
    const int band = rig.now().band;
    const auto& curve = rig.chip().dco().table()[band];
    const double distance = direction > 0 ? curve.frequency(255) - curve.frequency(rig.now().fine)
                                          : curve.frequency(rig.now().fine) - curve.frequency(0);
    const double end = -direction * (distance + 30e6);
    const double rate = 0.02e6;
    int trips = 0;
    for (double offset = 0; std::fabs(offset) < std::fabs(end);) {
        offset += -direction * rate;
        rig.chip().dco().set_offset(offset);
        rig.idle();
        if (rig.before().phase_loop && !rig.now().phase_loop) ++trips;
    }
    const long lock = rig.wait_lock(n, 3000);
    c.check(trips >= 1, "no trip at the rail");
    c.check(lock >= 0, "no relock");
    c.check((rig.now().band - band) * direction >= 1, "band " + std::to_string(rig.now().band) + " after the drift");
    c.check(rig.now().fine > 0 && rig.now().fine < 255, "locked on a fine rail");
    c.check(!(rig.read(reg::error) & error::runout), "run-out flagged");
    c.note("band " + std::to_string(band) + " to " + std::to_string(rig.now().band) + ", drift " +
           fixed(std::fabs(end) * 1e-6, 0) + " MHz, trips " + std::to_string(trips));
    c.rules(rig);
}

// Checks: BAND written in lock with the neighbouring band as override acts
// through a move: the loop locks at N on that band within 1500 cycles with
// no loss of lock flagged; the override cleared again brings back the
// stored band. Band changes inside the phase loop are counted in their own
// case.
void band_write(Case& c, const Params& params) {
    const int n = 16;
    Rig rig(params);
    if (!lock_from_start(c, rig, n)) return;
    const int band = rig.now().band;
    const double target = rig.target(n);
    const auto& table = rig.chip().dco().table();
    int other = -1;
    for (int b : {band - 1, band + 1}) {
        const double needed = fine_for(table[b], target);
        if (needed < 8 || needed > 247) continue;
        if (other < 0 || std::fabs(needed - 128) < std::fabs(fine_for(table[other], target) - 128)) other = b;
    }
    if (!c.check(other >= 0, "set-up: no neighbouring band reaches the target")) return;

    clear_errors(rig);
    rig.write(reg::band, static_cast<std::uint16_t>(0x8000 | (127 << 8) | other));
    const long first = rig.wait_lock(n, 1500);
    c.check(first >= 0, "no lock on band " + std::to_string(other));
    c.check(rig.now().band == other, "locked on band " + std::to_string(rig.now().band));
    c.check(!(rig.read(reg::error) & error::loss_of_lock), "loss of lock flagged on the write");

    // The table kept the code learned on the override band until the
    // override matched its stored band, so the move back loaded a mismatched
    // pair and took 194, 210 and 206 cycles at tt, ss and ff.
    rig.write(reg::band, 0x7f00);
    const long back = rig.wait_lock(n, 1500);
    c.check(back >= 0 && rig.now().band == band, "no lock back on band " + std::to_string(band));
    c.check(back >= 0 && back + 1 <= 200, "lock back on band " + std::to_string(band) + " after " +
                                              cycles_text(back < 0 ? back : back + 1) + " cycles");
    c.note("band " + std::to_string(band) + " to " + std::to_string(other) + " in " +
           cycles_text(first < 0 ? first : first + 1) + " cycles, back in " + cycles_text(back < 0 ? back : back + 1));
    c.rules(rig);
}

// Checks: a frequency error applied at the hand-over, of either sign, at
// N = 8, 12 and 16; the loop locks at N within 4000 cycles, then holds 600
// cycles with the flag set, N DCO cycles in every cycle and every error
// one half-step (no false lock).
void start_error(Case& c, const Params& params, double magnitude) {
    std::string detail;
    for (int n : {8, 12, 16}) {
        Rig rig(params);
        if (!lock_from_start(c, rig, n)) continue;
        for (double offset : {magnitude, -magnitude}) {
            const std::string label = "N " + std::to_string(n) + " " + fixed(offset * 1e-6, 0) + " MHz";
            rig.write(reg::n, static_cast<std::uint16_t>(n));
            if (!c.check(rig.wait_handover(2000) >= 0, label + ": no hand-over")) continue;
            rig.chip().dco().set_offset(offset);
            const long lock = rig.wait_lock(n, 4000);
            if (c.check(lock >= 0, label + ": no lock (band " + std::to_string(rig.now().band) + ", fine " +
                                       std::to_string(rig.now().fine) + ", ERROR " + hex(rig.now().error) + ")"))
                c.check(holds_lock(rig, n, 600), label + ": lock not held at N");
            detail += (detail.empty() ? "" : ", ") + label + " " + cycles_text(lock);
            rig.chip().dco().set_offset(0);
            rig.wait_lock(n, 4000);
        }
        c.rules(rig);
    }
    c.note("lock cycles " + detail);
}

// ---------------------------------------------------------------------------
// Second review (R2-1 to R2-3)
// ---------------------------------------------------------------------------
// Checks: a 60 MHz step in lock (either sign) clears the locked flag within
// 16 cycles, at most two DCO cycles slip while STATUS still reads lock, loss
// of lock is flagged, and the loop locks at N again. Two cycles is what the
// trip rule itself allows at 60 MHz: about four cycles to pass four steps,
// then four samples beyond them.

void slip_in_lock(Case& c, const Params& params) {
    const int n = 16;
    Rig rig(params);
    if (!lock_from_start(c, rig, n)) return;
    for (double offset : {60e6, -60e6}) {
        const std::string label = fixed(offset * 1e-6, 0) + " MHz: ";
        clear_errors(rig);
        rig.chip().dco().set_offset(offset);
        long slip = 0, worst = 0, cleared = -1;
        for (long i = 0; i < 64; ++i) {
            rig.idle();
            slip += rig.now().edge.dco_cycles - n;
            if (cleared >= 0) continue;
            if (rig.now().locked) worst = std::max(worst, std::labs(slip));
            else cleared = i + 1;
        }
        c.check(cleared >= 0 && cleared <= 16, label + "lock flag held " + std::to_string(cleared) + " cycles");
        c.check(worst <= 2, label + std::to_string(worst) + " cycles slipped under the lock flag");
        c.check(rig.read(reg::error) & error::loss_of_lock, label + "no loss of lock flagged");
        const long lock = rig.wait_lock(n, 4000);
        c.check(lock >= 0, label + "no relock");
        c.note(label + "flag cleared after " + cycles_text(cleared) + ", slipped " + std::to_string(worst) +
               " under it");
        rig.chip().dco().set_offset(0);
        rig.wait_lock(n, 4000);
    }
    c.rules(rig);
}

// Checks: in lock at N = 16, BAND written with the top enabled band three
// below the band in use; run-out is flagged within 3000 cycles, the band
// never passes the top enabled band and STATUS never reports lock.
void band_write_runout(Case& c, const Params& params) {
    const int n = 16;
    Rig rig(params);
    if (!lock_from_start(c, rig, n)) return;
    const int top = rig.now().band - 3;
    c.check(rig.chip().dco().table()[top].at255 < rig.target(n), "set-up: band " + std::to_string(top) + " reaches the target");
    clear_errors(rig);
    rig.write(reg::band, static_cast<std::uint16_t>(top << 8));
    int highest = 0;
    long locked = 0, runout = -1;
    for (long i = 0; i < 3000; ++i) {
        rig.idle();
        if (i >= 4) {
            highest = std::max(highest, rig.now().band);
            if (rig.now().locked) ++locked;
        }
        if (runout < 0 && (rig.now().error & error::runout)) runout = i + 1;
    }
    c.check(runout >= 0, "no run-out flagged");
    c.check(highest <= top, "band " + std::to_string(highest) + " above the top enabled band " + std::to_string(top));
    c.check(locked == 0, "lock reported in " + std::to_string(locked) + " cycles");
    c.note("top band " + std::to_string(top) + ", run-out after " + cycles_text(runout) + " cycles");
    c.rules(rig);
}

// Checks: manual mode with the loop stopped and the DCO 1.3 MHz off N f_ref,
// so the reference edge walks through every point of the DCO cycle; every
// cycle-to-cycle step of PHASE matches the DCO's own advance in eighths
// within one eighth, including the edges that fall within 0.05 cycle of a
// p0 crossing, where the count changes.
void total_phase(Case& c, const Params& params, int n) {
    Rig rig(params);
    const double target = rig.target(n);
    const auto preset = ikadro::model::manual_case(params, target);
    rig.bus().reset(5);
    rig.write(reg::band, static_cast<std::uint16_t>(0x8000 | (127 << 8) | preset.band));
    rig.write(reg::preset_fine, static_cast<std::uint16_t>(preset.fine_q88));
    const auto& curve = params.band[preset.band];
    rig.chip().dco().set_offset(target + 1.3e6 - curve.frequency(ikadro::model::preset_code(preset.fine_q88)));
    rig.write(reg::ctrl, ctrl::bias_en | ctrl::rx_en | ctrl::dco_en | ctrl::cnt_en);
    rig.idle(16);

    const double lead = sampler_lead(params);
    std::vector<long> truth;
    std::vector<int> seen;
    long whole = 0, near_edge = 0;
    for (long i = 0; i < 2500; ++i) {
        rig.idle();
        const auto& edge = rig.now().edge;
        whole += edge.dco_cycles;
        const double at_sampler = edge.phase + lead / edge.period;
        if (std::fabs(at_sampler - std::round(at_sampler)) < 0.05) ++near_edge;
        truth.push_back(static_cast<long>(std::floor(8.0 * (whole + at_sampler))));
        seen.push_back(rig.read(reg::phase));
    }

    // PHASE read after edge i holds the total of edge i - 1
    long compared = 0, wrong = 0;
    for (size_t i = 2; i + 1 < truth.size(); ++i) {
        const long step = ((seen[i + 1] - seen[i]) % 512 + 512) % 512;
        if (std::labs(step - (truth[i] - truth[i - 1])) > 1) ++wrong;
        ++compared;
    }
    c.check(compared > 2000, "only " + std::to_string(compared) + " steps compared");
    c.check(wrong == 0, std::to_string(wrong) + " steps off by more than one eighth");
    c.note(std::to_string(compared) + " steps, " + std::to_string(near_edge) + " edges near a count change");
    c.rules(rig);
}

// ---------------------------------------------------------------------------
// Selector against its stimuli (RV-7)
// ---------------------------------------------------------------------------
// Checks: in lock at N = 8, 12 and 16, a sinusoidal reference phase
// modulation of two TDC steps peak at 4, 5.5 and 7 MHz, 1024 cycles each,
// never trips the selector and the locked flag stays set.

void bandwidth_stimulus(Case& c, const Params& params) {
    int runs = 0, largest = 0;
    for (int n : {8, 12, 16}) {
        Rig rig(params);
        if (!lock_from_start(c, rig, n)) continue;
        for (double fm : {4e6, 5.5e6, 7e6}) {
            const std::string label = "N " + std::to_string(n) + " " + fixed(fm * 1e-6, 1) + " MHz";
            rig.chip().set_modulation(2.0 * step_seconds(rig, n), fm);
            const int trips = run_counting_trips(rig, 1024, &largest);
            c.check(trips == 0, label + ": " + std::to_string(trips) + " trips");
            c.check(rig.now().locked, label + ": locked flag lost");
            ++runs;
            rig.chip().set_modulation(0, 0);
            rig.wait_lock(n, 2000);
        }
        c.rules(rig);
    }
    c.note(std::to_string(runs) + " runs of 1024 cycles, largest error " + std::to_string(largest) + "/2 steps");
}

// Checks: a DCO phase step of a quarter cycle (62.5 ps at N = 16), either
// sign, in lock never trips the selector, and the loop is locked 300 cycles
// later.
void quarter_step(Case& c, const Params& params) {
    const int n = 16;
    Rig rig(params);
    if (!lock_from_start(c, rig, n)) return;
    int largest = 0;
    for (double step : {0.25, -0.25}) {
        const std::string label = fixed(step * 250, 1) + " ps: ";
        rig.chip().dco().step_phase(step);
        const int trips = run_counting_trips(rig, 300, &largest);
        c.check(trips == 0, label + std::to_string(trips) + " trips");
        c.check(rig.now().locked && rig.now().edge.counts(n), label + "not locked after 300 cycles");
    }
    c.note("largest error " + std::to_string(largest) + "/2 steps");
    c.rules(rig);
}

// Checks: a DCO frequency step of the given size, either sign, in lock at
// N = 16 trips the selector within 64 cycles, and the loop locks at N again
// within 4000 cycles.
void frequency_step(Case& c, const Params& params, double size) {
    const int n = 16;
    Rig rig(params);
    if (!lock_from_start(c, rig, n)) return;
    std::string detail;
    for (double offset : {size, -size}) {
        const std::string label = fixed(offset * 1e-6, 0) + " MHz: ";
        rig.chip().dco().set_offset(offset);
        long trip = -1;
        for (long i = 0; i < 64 && trip < 0; ++i) {
            rig.idle();
            if (rig.before().phase_loop && !rig.now().phase_loop) trip = i + 1;
        }
        c.check(trip >= 0, label + "no trip within 64 cycles");
        c.check(rig.wait_lock(n, 4000) >= 0, label + "no relock");
        detail += (detail.empty() ? "" : ", ") + label + "trip after " + cycles_text(trip);
        rig.chip().dco().set_offset(0);
        rig.wait_lock(n, 4000);
    }
    c.note(detail);
    c.rules(rig);
}

// ---------------------------------------------------------------------------
// Band search and run-out (RV-10, RV-11)
// ---------------------------------------------------------------------------
// Band that reaches f nearest mid-scale, in hertz off mid-scale
double best_offset(const std::array<ikadro::model::BandCurve, ikadro::model::bands>& table, double f) {
    double best = INFINITY;
    for (const auto& curve : table) {
        const double needed = fine_for(curve, f);
        if (needed >= 0 && needed <= 255) best = std::min(best, std::fabs(curve.at128 - f));
    }
    return best;
}

// Checks for each N given: the search measured band 64 first, the band
// stored reaches N f_ref with its mid-scale frequency no further from it
// than the best band's plus one eighth of a count (31.25 MHz, the
// search's resolution), and no run-out was flagged.
void search(Case& c, const Params& params, const std::vector<int>& list) {
    Rig rig(params);
    if (!lock_from_start(c, rig, list.front())) return;
    if (!c.check(rig.calibrations.size() == 9, std::to_string(rig.calibrations.size()) + " of 9 N calibrated")) return;
    const auto& table = rig.chip().dco().table();
    std::string detail;
    for (int n : list) {
        const auto& entry = rig.calibrations[n - 8];
        const double target = rig.target(n);
        const double needed = fine_for(table[entry.band], target);
        const double offset = std::fabs(table[entry.band].at128 - target);
        const double best = best_offset(table, target);
        const std::string label = "N " + std::to_string(n) + ": ";
        c.check(entry.first_band == 64, label + "first band " + std::to_string(entry.first_band));
        c.check(needed >= 0 && needed <= 255, label + "band " + std::to_string(entry.band) + " needs fine " + fixed(needed, 1));
        c.check(offset <= best + params.f_ref / 8, label + "band " + std::to_string(entry.band) + " is " +
                                                       fixed((offset - best) * 1e-6, 1) + " MHz worse than the best");
        c.check(!entry.runout, label + "run-out flagged");
        detail += (detail.empty() ? "" : ", ") + label + "band " + std::to_string(entry.band) + " fine " + fixed(needed, 0);
    }
    c.note(detail);
    c.rules(rig);
}

// Checks: N = 16 at ss with the top enabled band lowered to the highest
// band that tops out below 3.8 GHz flags band run-out, never reports lock
// and never drives a band above the top enabled band.
void runout_ss(Case& c, const Params& params) {
    const int top = ikadro::model::highest_band_below(params, 3.8e9);
    if (!c.check(top >= 0, "set-up: no band tops out below 3.8 GHz")) return;
    Rig rig(params);
    rig.start(16, static_cast<std::uint16_t>(top << 8));
    int highest = 0;
    long locked = 0, runout = -1, tracked = -1;
    for (long i = 0; i < calibration_limit; ++i) {
        rig.idle();
        highest = std::max(highest, rig.now().band);
        if (rig.now().locked) ++locked;
        if (runout < 0 && (rig.now().error & error::runout)) runout = i + 1;
        if (tracked < 0 && rig.now().state == state::track) tracked = i;
        if (tracked >= 0 && i > tracked + 2000) break;
    }
    c.check(runout >= 0, "no run-out flagged");
    c.check(locked == 0, "lock reported in " + std::to_string(locked) + " cycles");
    c.check(highest <= top, "band " + std::to_string(highest) + " above the top enabled band");
    c.note("top band " + std::to_string(top) + " (" + fixed(params.band[top].at255 * 1e-9, 3) +
           " GHz at fine 255), run-out after " + cycles_text(runout) + " cycles");
    c.rules(rig);
}

// ---------------------------------------------------------------------------
// Restart during a trim (RV-29)
// ---------------------------------------------------------------------------
// Checks: a start write at every cycle of the first gain trim (N = 8), and
// a write four cycles into that trim followed by a second one eight cycles
// before the end of the restarted trim. Each run must store for N = 8 a D
// within 2 eighths of the clean calibration's D where the restarted trim
// ran on the clean run's band, and within 2 eighths of the DCO's own step
// over the trim's window in every run, with no trim failure flagged. A D
// is the difference of two sums that are each exact to one eighth at either
// end, so 2 eighths is the trim's resolution, and the clean run is held to
// it too. The search may keep the neighbouring band after a restart,
// because its one-cycle advance depends on the DCO phase, and the step over
// the window then stands in for the clean D.
//
// Before the trim took a start outside IDLE, 1 of 101 single writes missed
// at tt (D 46 with a trim failure against 56.0), 3 at ss (D 91 against
// 49.0) and 10 at ff (D 46 with a trim failure against 53.1). With that
// alone, the write at cycle 3 at ss still missed, because the old trim's
// done came with the restarted trim's start.

struct TrimResult {
    int d = -1;
    int writes = 0;
    long cycles = 0;                  // cycles in TRIM of the last trim
    int band = 0;
    bool failed = false;
    double step = 0;                  // DCO's own D over the trim's window
};

// Calibration at N = 8 with start writes at the given cycles of successive
// trims, up to the store of N = 8 that follows the last write
TrimResult trim_with_restarts(const Params& params, const std::vector<long>& writes) {
    Rig rig(params);
    TrimResult result;
    const int planned = static_cast<int>(writes.size());
    long in_trim = 0;
    bool restarted = planned == 0;
    rig.watch = [&](const Tick& tick) {
        in_trim = tick.state == state::trim ? in_trim + 1 : 0;
        if (tick.state == state::trim) result.cycles = in_trim;
        if (tick.state == state::start && result.writes == planned) restarted = true;
    };
    rig.start(8);
    for (long i = 0; i < calibration_limit; ++i) {
        rig.idle();
        const int now = rig.now().state;
        if (now == state::store && (restarted || result.writes < planned)) break;
        if (now == state::trim && result.writes < planned && in_trim == writes[result.writes]) {
            ++result.writes;
            rig.write(reg::ctrl, ctrl::enable | ctrl::start);
        }
    }
    rig.watch = nullptr;
    if (rig.now().state != state::store || rig.calibrations.empty()) return result;

    // the table takes D on the edge after STORE
    rig.idle();
    const auto& entry = rig.calibrations.front();
    const auto& curve = rig.chip().dco().table()[entry.trim_band];
    result.d = rig.read(reg::kdco);
    result.band = entry.trim_band;
    result.failed = (entry.error & error::trim) != 0;
    result.step = 8.0 * 32.0 / params.f_ref * (curve.frequency(entry.trim_high) - curve.frequency(entry.trim_high - 64));
    return result;
}

void restart_in_trim(Case& c, const Params& params) {
    const auto clean = trim_with_restarts(params, {});
    int other_band = 0;
    const auto judge = [&](const TrimResult& run, const std::string& label) {
        const bool same_band = run.band == clean.band;
        bool ok = run.d >= 0 && std::fabs(run.d - run.step) <= 2.0 && !run.failed;
        if (same_band) ok = ok && std::abs(run.d - clean.d) <= 2;
        else ++other_band;
        return c.check(ok, label + ": D " + std::to_string(run.d) + " against " + fixed(run.step, 1) + " on band " +
                               std::to_string(run.band) + (run.failed ? ", trim failure" : ""));
    };
    if (!judge(clean, "clean calibration") || !c.check(clean.cycles > 16, "clean trim too short")) return;

    int missed = 0;
    for (long at = 1; at <= clean.cycles; ++at)
        if (!judge(trim_with_restarts(params, {at}), "write at trim cycle " + std::to_string(at))) ++missed;

    const long late = clean.cycles - 8;
    const auto twice = trim_with_restarts(params, {4, late});
    c.check(twice.writes == 2, "second write not made, restarted trim of " + std::to_string(twice.cycles) + " cycles");
    judge(twice, "writes at trim cycles 4 and " + std::to_string(late));

    c.note("clean D " + std::to_string(clean.d) + " against " + fixed(clean.step, 1) + " on band " +
           std::to_string(clean.band) + " over " + std::to_string(clean.cycles) + " cycles of TRIM");
    c.note(std::to_string(missed) + " of " + std::to_string(clean.cycles) + " single writes missed, " +
           std::to_string(other_band) + " runs trimmed on another band, two writes D " + std::to_string(twice.d) +
           " against " + fixed(twice.step, 1));
}

// ---------------------------------------------------------------------------
// Restart during a band search
// ---------------------------------------------------------------------------
// Checks: a start write at every cycle of the first calibration's searches
// of N = 8, 12 and 16, each run up to the move that ends the calibration
// the write starts. Every N must be stored on the clean calibration's band
// and code, or on a band and code that meet the bounds below, to which the
// clean run is held too. The search's one-cycle advance and the centring's
// windows depend on the DCO phase, so a restart can legitimately keep a
// neighbouring band or end a code or two away. The band's mid-scale
// frequency must then lie no further from N f_ref than the best band's plus
// 31.25 MHz (the search's resolution), and the frequency at the stored code
// within 1.95 MHz (one step over 16 cycles, the centring's resolution) plus
// half the table's own step of one code.
//
// While SEARCH took a done in the cycle of its start, the write at cycle 30
// of the searches of N = 12 and 16 missed at every corner. N = 8 was stored
// on band 77 fine 33 at tt (clean 74 fine 110), 105 fine 67 at ss (clean 104
// fine 120) and 15 fine 26 or 30 fine 0 at ff (clean 7 fine 128).

struct StoredEntry {
    int band = -1;
    int fine = -1;
};

struct SearchRun {
    std::vector<StoredEntry> entries;  // stored by the calibration after the write
    bool written = false;
    long cycles = 0;                   // cycles in SEARCH of the N searched
};

// Whole calibration with a start write at the given cycle of the first
// search of N, up to the move that ends the calibration after the write
SearchRun search_with_restart(const Params& params, int n, long at) {
    Rig rig(params);
    SearchRun result;
    int last_state = -1;
    long in_search = 0;
    rig.watch = [&](const Tick& tick) {
        if (tick.state == state::start && last_state != state::start) result.entries.clear();
        if (tick.state == state::store && last_state != state::store) result.entries.push_back({tick.band, tick.fine});
        in_search = tick.state == state::search ? in_search + 1 : 0;
        if (in_search > 0 && !result.written && 8 + static_cast<int>(result.entries.size()) == n)
            result.cycles = in_search;
        last_state = tick.state;
    };
    rig.start(8);
    for (long i = 0; i < calibration_limit; ++i) {
        rig.idle();
        const int now = rig.now().state;
        if (now == state::move && (result.written || at <= 0)) break;
        if (at > 0 && !result.written && now == state::search && in_search == at &&
            8 + static_cast<int>(result.entries.size()) == n) {
            result.written = true;
            rig.write(reg::ctrl, ctrl::enable | ctrl::start);
        }
    }
    rig.watch = nullptr;
    if (rig.now().state != state::move) result.entries.clear();
    return result;
}

void restart_in_search(Case& c, const Params& params) {
    const auto& table = params.band;
    double worst = 0;
    const auto reaches = [&](int n, const StoredEntry& entry) {
        const double target = n * params.f_ref;
        const auto& curve = table[entry.band];
        const double ratio = std::fabs(curve.frequency(entry.fine) - target) /
                             (params.f_ref / 128 + 0.5 * curve.slope(entry.fine));
        if (std::fabs(curve.at128 - target) > best_offset(table, target) + params.f_ref / 8 || ratio > 1.0) return false;
        worst = std::max(worst, ratio);
        return true;
    };

    const auto clean = search_with_restart(params, 8, 0);
    if (!c.check(clean.entries.size() == 9, std::to_string(clean.entries.size()) + " of 9 N stored by the clean calibration"))
        return;
    for (int k = 0; k < 9; ++k)
        c.check(reaches(8 + k, clean.entries[k]), "clean calibration: N " + std::to_string(8 + k) + " on band " +
                                                      std::to_string(clean.entries[k].band) + " fine " +
                                                      std::to_string(clean.entries[k].fine));

    int equal = 0, other_band = 0, other_code = 0, missed = 0, runs = 0;
    std::string lengths;
    for (int n : {8, 12, 16}) {
        const long length = search_with_restart(params, n, 0).cycles;
        lengths += (lengths.empty() ? "" : ", ") + std::to_string(length);
        for (long at = 1; at <= length; ++at, ++runs) {
            const auto run = search_with_restart(params, n, at);
            std::string detail = run.written ? "" : ", write not made";
            if (run.entries.size() != 9) detail += ", " + std::to_string(run.entries.size()) + " of 9 N stored";
            for (int k = 0; k < static_cast<int>(run.entries.size()) && k < 9; ++k) {
                const auto& entry = run.entries[k];
                const auto& reference = clean.entries[k];
                if (entry.band == reference.band && entry.fine == reference.fine) {
                    ++equal;
                    continue;
                }
                ++(entry.band == reference.band ? other_code : other_band);
                if (!reaches(8 + k, entry))
                    detail += ", N " + std::to_string(8 + k) + " on band " + std::to_string(entry.band) + " fine " +
                              std::to_string(entry.fine) + " against band " + std::to_string(reference.band) +
                              " fine " + std::to_string(reference.fine);
            }
            if (!c.check(detail.empty(), "write at cycle " + std::to_string(at) + " of the search of N = " +
                                             std::to_string(n) + detail))
                ++missed;
        }
    }
    c.note("searches of N = 8, 12 and 16 in " + lengths + " cycles, " + std::to_string(missed) + " of " +
           std::to_string(runs) + " writes missed");
    c.note(std::to_string(equal) + " entries as clean, " + std::to_string(other_band) + " on another band, " +
           std::to_string(other_code) + " with another code, worst code error " + fixed(worst, 2) + " of its bound");
}

// ---------------------------------------------------------------------------
// Random register writes
// ---------------------------------------------------------------------------
// Checks: from lock at N = 16, 400 writes of any data to any address, with
// 0 to 15 idle cycles between, must not wedge the sequencer: CTRL cleared,
// BAND, GAIN and ERROR restored, N written and the enable set must calibrate
// and lock, and a following N write must relock within 200 cycles.

void random_writes(Case& c, const Params& params, std::uint32_t seed) {
    Rig rig(params);
    if (!lock_from_start(c, rig, 16)) return;
    std::mt19937 random(seed);
    int resets = 0, disables = 0;
    for (int i = 0; i < 400; ++i) {
        const std::uint32_t draw = random();
        const int address = static_cast<int>(draw & 0xf);
        const auto data = static_cast<std::uint16_t>(draw >> 16);
        if (address == reg::ctrl) {
            if (data & ctrl::soft_reset) ++resets;
            else if (!(data & ctrl::enable)) ++disables;
        }
        rig.write(address, data);
        rig.idle(static_cast<long>((draw >> 4) & 0xf));
    }
    const int first = 8 + static_cast<int>(random() % 9);
    int second = 8 + static_cast<int>(random() % 8);
    if (second >= first) ++second;

    rig.write(reg::ctrl, 0);
    rig.idle(4);
    rig.write(reg::band, 0x7f00);
    rig.write(reg::gain, 0x2000);
    clear_errors(rig);
    rig.write(reg::n, static_cast<std::uint16_t>(first));
    rig.write(reg::ctrl, ctrl::enable);
    const long calibrated = rig.wait_lock(first, calibration_limit);
    if (!c.check(calibrated >= 0, "no lock at N = " + std::to_string(first) + " after the clean enable")) return;
    rig.write(reg::n, static_cast<std::uint16_t>(second));
    const long relock = rig.wait_lock(second, relock_limit - 1);
    c.check(relock >= 0, "no relock to N = " + std::to_string(second) + " within 200 cycles");
    c.note(std::to_string(resets) + " soft resets and " + std::to_string(disables) + " disables in the burst");
    c.note("clean enable locked at N = " + std::to_string(first) + " after " + std::to_string(calibrated) +
           " cycles, N = " + std::to_string(second) + " relocked in " + cycles_text(relock < 0 ? relock : relock + 1));
    c.rules(rig);
}

// ---------------------------------------------------------------------------
// Lock and loss of lock
// ---------------------------------------------------------------------------
// Checks: in lock, writes of N (to 8, 12, 9, 15 and 16), GAIN and BAND
// each relock within 200 cycles and none of them flags loss of lock.

void requested_moves(Case& c, const Params& params) {
    Rig rig(params);
    int n = 16;
    if (!lock_from_start(c, rig, n)) return;
    clear_errors(rig);
    std::string detail;
    const std::vector<std::pair<int, int>> writes = {
        {reg::n, 8}, {reg::n, 12}, {reg::gain, 0x2000}, {reg::n, 9}, {reg::band, 0x7f00}, {reg::n, 15}, {reg::n, 16}};
    for (const auto& [address, data] : writes) {
        if (address == reg::n) n = data;
        rig.write(address, static_cast<std::uint16_t>(data));
        const long relock = rig.wait_lock(n, relock_limit - 1);
        const std::string label = (address == reg::n ? "N " + std::to_string(data) : address == reg::gain ? "GAIN" : "BAND");
        c.check(relock >= 0, label + ": no relock within 200 cycles");
        c.check(!(rig.read(reg::error) & error::loss_of_lock), label + ": loss of lock flagged");
        detail += (detail.empty() ? "" : ", ") + label + " " + cycles_text(relock < 0 ? relock : relock + 1);
    }
    c.note("relock cycles " + detail);
    c.rules(rig);
}

// ---------------------------------------------------------------------------
// Relock (RV-16)
// ---------------------------------------------------------------------------
// Checks: from lock at N = 16, all 72 moves, each measured by the model's own
// relock measurement over 1024 cycles. Every move relocks within 200
// cycles, never before the phase loop's first cycle after the move, and
// with the lock flag back. The figure of the phase alone, which ignores the
// loop and the flag, is only noted.

void relock_after_moves(Case& c, const Params& params) {
    Rig rig(params);
    if (!lock_from_start(c, rig, 16)) return;
    int worst = -1, early = 0, earliest = -1;
    for (const auto& [from, to] : ikadro::model::relock_moves()) {
        const std::string label = std::to_string(from) + " to " + std::to_string(to) + ": ";
        const auto record = ikadro::model::record_move(rig.bus(), to, 1024);
        const auto relock = ikadro::model::measure_relock(record, to);
        if (!c.check(relock.cycles >= 0 && relock.handover >= 0, label + "no relock or no hand-over")) continue;
        c.check(relock.cycles <= relock_limit, label + "relock after " + std::to_string(relock.cycles) + " cycles");
        c.check(relock.cycles >= relock.handover, label + "relocked at cycle " + std::to_string(relock.cycles) +
                                                      ", before the phase loop ran at " +
                                                      std::to_string(relock.handover));
        c.check(relock.flag >= 0 && relock.flag <= relock.cycles, label + "lock flag not back at the relock");
        worst = std::max(worst, relock.cycles);
        if (relock.phase_only >= 0 && relock.phase_only < relock.handover) {
            ++early;
            earliest = earliest < 0 ? relock.phase_only : std::min(earliest, relock.phase_only);
        }
    }
    c.note("worst relock " + std::to_string(worst) + " cycles");
    c.note("phase alone within a step before the hand-over in " + std::to_string(early) + " of 72 moves" +
           (early ? ", earliest at cycle " + std::to_string(earliest) : ""));
    c.rules(rig);
}

// ---------------------------------------------------------------------------
// Table band after a band step (RV-25)
// ---------------------------------------------------------------------------
// Checks: locked at N = 16, the DCO drifts down by 0.02 MHz a cycle until
// the frequency loop steps the band up at the top rail, and the drift then
// returns to zero at the same rate with the loop locked on the new band. The
// moves to N = 12 and back to 16 each relock within 200 cycles, and the move
// back loads the band last in use at N = 16. The drift is taken back because
// an offset of about 100 MHz would put the stored codes of every other N out
// of reach as well.
//
// Before the table took the band in lock, the move back loaded the old band
// with the code learned on the new one (band 111 at fine 59 at tt), and it
// relocked in 194, 210 and 226 cycles at tt, ss and ff.

void table_band_after_step(Case& c, const Params& params) {
    const int n = 16;
    Rig rig(params);
    if (!lock_from_start(c, rig, n)) return;
    clear_errors(rig);
    const int band = rig.now().band;

    // drift to the band step and back
    const double rate = 0.02e6;
    double offset = 0;
    for (long i = 0; i < 20000 && rig.now().band == band; ++i) {
        offset -= rate;
        rig.chip().dco().set_offset(offset);
        rig.idle();
    }
    const double peak = offset;
    const long stepped = rig.wait_lock(n, 3000);
    while (offset < 0) {
        offset = std::min(0.0, offset + rate);
        rig.chip().dco().set_offset(offset);
        rig.idle();
    }
    const long settled = rig.wait_lock(n, 3000);
    const int in_use = rig.now().band;
    if (!c.check(stepped >= 0 && settled >= 0 && in_use > band,
                 "no lock above band " + std::to_string(band) + " after the drift"))
        return;
    std::string detail = "band " + std::to_string(band) + " to " + std::to_string(in_use) + " at " +
                         fixed(-peak * 1e-6, 0) + " MHz, fine " + std::to_string(rig.now().fine) + " after the drift";

    // band loaded by each move, one cycle into TRACK
    int loaded = -1, ticks = -1;
    rig.watch = [&](const Tick& tick) {
        if (tick.state == state::move) ticks = 0;
        else if (ticks >= 0 && ++ticks == 2) {
            loaded = tick.band;
            ticks = -1;
        }
    };
    for (int to : {12, 16}) {
        const std::string label = "N " + std::to_string(to) + ": ";
        loaded = -1;
        rig.write(reg::n, static_cast<std::uint16_t>(to));
        const long relock = rig.wait_lock(to, 3000);
        const long cycles = relock < 0 ? relock : relock + 1;
        c.check(relock >= 0 && relock < relock_limit, label + "relock after " + cycles_text(cycles) + " cycles");
        if (to == n)
            c.check(loaded == in_use, label + "band " + std::to_string(loaded) + " loaded");
        detail += ", " + label + "band " + std::to_string(loaded) + " loaded, relock " + cycles_text(cycles);
    }
    rig.watch = nullptr;
    c.note(detail);
}

// ---------------------------------------------------------------------------
// Output clock during recalibration (RV-27)
// ---------------------------------------------------------------------------
// Checks: locked at N = 16, a write of the start bit. From the write to 512
// cycles after the output returns, no reference cycle runs with the output
// enabled and the DCO more than 0.5 % above N f_ref (20 MHz at N = 16). The
// output returns after the calibration, with the lock flag set and N DCO
// cycles in that cycle, and stays locked at N with the output on for the
// 512 cycles. A cycle counts as enabled when out_en was high in it or in
// the cycle before, because the output buffer still passes one or two DCO
// edges after out_en falls. The DCO's frequency in a cycle is its advance
// over that cycle times f_ref. In lock it stays within 0.08 % of N f_ref.
//
// On the logic before the fix out_en stayed high through the calibration,
// with 91, 75 and 108 enabled cycles above the limit at tt, ss and ff, up to
// 4.128, 4.152 and 5.124 GHz, and it was on and off lock for 70 of the 512
// cycles after the calibration.

void output_in_calibration(Case& c, const Params& params) {
    const int n = 16;
    Rig rig(params);
    if (!lock_from_start(c, rig, n)) return;
    const double limit = 1.005 * rig.target(n);
    auto& logic = rig.chip().logic();

    bool before = logic.out().out_en, enabled = before;
    bool calibrating = false, calibrated = false, returned = false;
    long cycle = 0, fell = -1, back = -1, over = 0, unlocked = 0, fastest_cycle = -1;
    double fastest = 0, fastest_enabled = 0;
    const auto step = [&]() {
        ++cycle;
        const auto& now = rig.now();
        const double frequency = now.edge.advance * params.f_ref;
        const bool output = enabled || before;
        before = enabled;
        enabled = logic.out().out_en;
        if (fell < 0 && !enabled) fell = cycle;
        if (frequency > fastest) fastest = frequency;
        if (output && frequency > limit) {
            ++over;
            if (frequency > fastest_enabled) {
                fastest_enabled = frequency;
                fastest_cycle = cycle;
            }
        }
        if (now.state != state::track) calibrating = true;
        else if (calibrating) calibrated = true;
        if (calibrated && !returned && enabled) {
            returned = true;
            back = cycle;
            c.check(now.locked && now.edge.counts(n), "output back at cycle " + std::to_string(cycle) +
                                                          " without lock at N");
        }
        if (returned && (!enabled || !now.locked || !now.edge.counts(n))) ++unlocked;
    };

    rig.write(reg::ctrl, ctrl::enable | ctrl::start);
    step();
    for (long i = 0; i < calibration_limit && (!returned || cycle < back + 512); ++i) {
        rig.idle();
        step();
    }

    c.check(fastest > limit, "set-up: the DCO never ran above " + fixed(limit * 1e-9, 3) + " GHz");
    c.check(over == 0, std::to_string(over) + " enabled cycles above " + fixed(limit * 1e-9, 3) + " GHz, up to " +
                           fixed(fastest_enabled * 1e-9, 3) + " GHz at cycle " + std::to_string(fastest_cycle));
    c.check(returned, "output not back within " + std::to_string(calibration_limit) + " cycles");
    c.check(unlocked == 0, std::to_string(unlocked) + " of 512 cycles after the return off lock at N or with the output off");
    c.note("out_en low from cycle " + cycles_text(fell) + ", back at cycle " + cycles_text(back) + ", DCO up to " +
           fixed(fastest * 1e-9, 3) + " GHz");
}

// ---------------------------------------------------------------------------
// Requests the logic cannot serve
// ---------------------------------------------------------------------------
// One request written in lock at N: the request flag is set, the register
// reads back as before, and over the next 256 cycles the loop stays locked
// at N on the same band with its mean fine code within one code of the 128
// cycles before.

void refused(Case& c, Rig& rig, int n, int address, std::uint16_t data, const std::string& label) {
    const std::uint16_t before = rig.read(address);
    const int band = rig.now().band;
    double fine_before = 0;
    for (int i = 0; i < 128; ++i) {
        rig.idle();
        fine_before += rig.now().fine / 128.0;
    }

    rig.write(reg::error, 0x3f);
    rig.write(address, data);
    bool held = true;
    int other_band = band;
    double fine_after = 0;
    for (int i = 0; i < 256; ++i) {
        rig.idle();
        const auto& now = rig.now();
        if (!now.locked || !now.edge.counts(n) || std::abs(now.err) > 1) held = false;
        if (now.band != band) other_band = now.band;
        fine_after += now.fine / 256.0;
    }

    const std::uint16_t flags = rig.read(reg::error);
    const std::uint16_t after = rig.read(address);
    c.check(flags & error::request, label + ": no request flagged");
    c.check(after == before, label + ": reads " + hex(after) + " against " + hex(before));
    c.check(held, label + ": lock at N = " + std::to_string(n) + " not held");
    c.check(other_band == band, label + ": band " + std::to_string(other_band) + " after band " + std::to_string(band));
    c.check(std::fabs(fine_after - fine_before) <= 1.0,
            label + ": mean fine " + fixed(fine_before, 1) + " to " + fixed(fine_after, 1));
    c.note(label + " ERROR " + hex(flags) + " reads " + hex(after) + " band " + std::to_string(rig.now().band) +
           " fine " + fixed(fine_after, 1) + (held ? "" : " lock lost"));
}

// Checks: locked at N = 16, writes of N = 17 and N = 7 and a band override
// of 120 with the top enabled band at 100 are refused as above. A legal
// override of the band in use locks on it and reads back, and the top
// enabled band written one below that override is refused in turn. The
// override cleared then brings back lock on the stored band, and N = 12
// relocks within 200 cycles, neither flagging a request.
//
// The logic that clamped N and drove any override missed 18 checks at each
// corner. At tt N = 17 raised no flag and dropped the lock for a move to 16,
// N = 7 moved to 8 on band 74, and the override read back 0xe478 and drove
// band 120 to fine 10 with run-out.

void unserved_requests(Case& c, const Params& params) {
    const int n = 16;
    Rig rig(params);
    if (!lock_from_start(c, rig, n)) return;
    const int band = rig.now().band;
    refused(c, rig, n, reg::n, 17, "N 17");
    refused(c, rig, n, reg::n, 7, "N 7");
    refused(c, rig, n, reg::band, 0x8000 | (100 << 8) | 120, "override 120 over top 100");

    // Top enabled band lowered below an override in force
    const auto fixed_band = static_cast<std::uint16_t>(0x8000 | (127 << 8) | band);
    rig.write(reg::band, fixed_band);
    const long fixed_lock = rig.wait_lock(n, 1500);
    c.check(fixed_lock >= 0 && rig.now().band == band, "no lock on the override of band " + std::to_string(band));
    c.check(rig.read(reg::band) == fixed_band, "override of band " + std::to_string(band) + " reads " +
                                                   hex(rig.read(reg::band)));
    refused(c, rig, n, reg::band, static_cast<std::uint16_t>(0x8000 | ((band - 1) << 8) | band),
            "top " + std::to_string(band - 1) + " below the override");

    // Legal writes afterwards
    rig.write(reg::error, 0x3f);
    rig.write(reg::band, 0x7f00);
    const long back = rig.wait_lock(n, 1500);
    c.check(back >= 0 && rig.now().band == band, "no lock back on band " + std::to_string(band));
    rig.write(reg::n, 12);
    const long relock = rig.wait_lock(12, relock_limit - 1);
    c.check(relock >= 0, "N 12: no relock within 200 cycles");
    c.check(rig.read(reg::n) == 12, "N 12 reads " + std::to_string(rig.read(reg::n)));
    c.check(!(rig.read(reg::error) & error::request), "legal writes flagged as a request");
    c.note("override " + cycles_text(fixed_lock < 0 ? fixed_lock : fixed_lock + 1) + " cycles, cleared " +
           cycles_text(back < 0 ? back : back + 1) + ", N 12 " + cycles_text(relock < 0 ? relock : relock + 1));
    c.rules(rig);
}

// Checks: BAND written in manual mode with an override of 120 over a top
// enabled band of 100 is kept, since manual mode drives the band as
// written. The enable then flags the request within four cycles and no
// band above 100 is driven in automatic mode. BAND cleared and a start
// write then calibrate and lock at N = 16 with no request flagged.
//
// The logic that drove any override missed both checks at every corner. It
// raised no flag and drove band 120 (at tt to fine 0 with run-out).

void override_beyond_top_at_start(Case& c, const Params& params) {
    const int n = 16;
    const auto written = static_cast<std::uint16_t>(0x8000 | (100 << 8) | 120);
    Rig rig(params);
    rig.start(n, written);
    c.check(rig.read(reg::band) == written, "BAND of manual mode reads " + hex(rig.read(reg::band)));

    int highest = 0;
    long flagged = -1, locked = 0, tracked = -1;
    for (long i = 0; i < calibration_limit; ++i) {
        rig.idle();
        highest = std::max(highest, rig.now().band);
        if (flagged < 0 && (rig.now().error & error::request)) flagged = i + 1;
        if (rig.now().locked) ++locked;
        if (tracked < 0 && rig.now().state == state::track) tracked = i;
        if (tracked >= 0 && i > tracked + 2000) break;
    }
    c.check(flagged >= 0 && flagged <= 4, "request flagged after " + cycles_text(flagged) + " cycles");
    c.check(highest <= 100, "band " + std::to_string(highest) + " above the top enabled band");
    c.note("band " + std::to_string(rig.now().band) + " fine " + std::to_string(rig.now().fine) + ", locked in " +
           std::to_string(locked) + " cycles, ERROR " + hex(rig.read(reg::error)));

    rig.write(reg::band, 0x7f00);
    rig.write(reg::error, 0x3f);
    rig.write(reg::ctrl, ctrl::enable | ctrl::start);
    const long lock = rig.wait_lock(n, calibration_limit);
    c.check(lock >= 0, "no lock after the start with BAND cleared");
    c.check(!(rig.read(reg::error) & error::request), "legal start flagged as a request");
    c.rules(rig);
}

// Checks, over every cycle of every case above: the locked flag rises
// exactly after 32 errors of one half-step in a row in the phase loop.
void lock_rule(Case& c) {
    long rises = 0;
    for (const auto& [name, count] : rules_by_case) {
        rises += count.lock_rises;
        c.check(count.lock_off_rule == 0, name + ": " + std::to_string(count.lock_off_rule) + " of " +
                                              std::to_string(count.lock_rises) + " rises off the rule");
    }
    c.check(rises > 0, "no lock rise seen");
    c.note(std::to_string(rises) + " rises in " + std::to_string(rules_by_case.size()) + " cases");
}

// Checks, over every cycle of every case above: the band never changes in a
// cycle that follows a cycle in the phase loop and is itself in it.
void band_rule(Case& c) {
    long changes = 0;
    for (const auto& [name, count] : rules_by_case) {
        changes += count.band_changes;
        c.check(count.band_in_phase == 0, name + ": " + std::to_string(count.band_in_phase) + " band changes in the phase loop");
    }
    c.check(changes > 0, "no band change seen");
    c.note(std::to_string(changes) + " band changes in " + std::to_string(rules_by_case.size()) + " cases");
}

}  // namespace

// ---------------------------------------------------------------------------
// Main
// ---------------------------------------------------------------------------

int main(int argc, char** argv) {
    const std::clock_t begin = std::clock();
    std::string tables = "tests/cases";
    const char* signoff_dir = std::getenv("SIGNOFF_DIR");
    std::string scratch = signoff_dir ? signoff_dir : "build/logic";
    for (int i = 1; i < argc; ++i) {
        const std::string option = argv[i];
        if (option == "--tables" && i + 1 < argc) tables = argv[++i];
        else if (option == "--scratch" && i + 1 < argc) scratch = argv[++i];
        else {
            std::fprintf(stderr, "usage: logic_bench [--tables DIR] [--scratch DIR]\n");
            return 2;
        }
    }

    std::map<std::string, Params> corner;
    try {
        if (scratch == "build/logic") ::mkdir("build", 0755);
        ::mkdir(scratch.c_str(), 0755);
        for (const char* name : {"tt", "ss", "ff"}) corner[name] = load_corner(tables, name, scratch);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
    const Params& tt = corner["tt"];

    for (const char* name : {"tt", "ss", "ff"})
        for (double scale : {0.6, 1.4})
            run(std::string("gain_trim_") + name + (scale < 1 ? "_low" : "_high"),
                [&](Case& c) { gain_trim(c, corner[name], scale); });
    for (const char* name : {"tt", "ss", "ff"})
        for (double scale : {0.4, 2.5}) {
            const std::string label = std::string("gain_trim_clamp_") + name + (scale < 1 ? "_low" : "_high");
            run(label, [&](Case& c) { gain_trim_clamp(c, corner[name], scale, label); });
        }

    for (const char* name : {"tt", "ss", "ff"}) {
        const Params& params = corner[name];
        const std::string tag = std::string("_") + name;
        run("handover_sweep_n16" + tag, [&](Case& c) { handover_sweep(c, params, 16); });
        run("handover_sweep_n8" + tag, [&](Case& c) { handover_sweep(c, params, 8); });
        run("handover_20mhz_n16" + tag, [&](Case& c) { handover_error(c, params, 16); });
        run("handover_20mhz_n8" + tag, [&](Case& c) { handover_error(c, params, 8); });
    }

    for (const char* name : {"tt", "ss", "ff"}) {
        const Params& params = corner[name];
        const std::string tag = std::string("_") + name;
        for (int n : {8, 12, 16})
            run("target_below_centre_n" + std::to_string(n) + tag, [&](Case& c) { target_below_centre(c, params, n); });
        run("band_step_at_top_rail" + tag, [&](Case& c) { band_step_at_rail(c, params, 1); });
        run("band_step_at_bottom_rail" + tag, [&](Case& c) { band_step_at_rail(c, params, -1); });
        run("band_write_in_lock" + tag, [&](Case& c) { band_write(c, params); });
        for (double error : {33e6, 56e6, 83e6, 125e6})
            run("start_error_" + fixed(error * 1e-6, 0) + "mhz" + tag, [&](Case& c) { start_error(c, params, error); });
    }

    for (const char* name : {"tt", "ss", "ff"}) {
        const Params& params = corner[name];
        const std::string tag = std::string("_") + name;
        run("slip_60mhz_in_lock" + tag, [&](Case& c) { slip_in_lock(c, params); });
        run("band_write_runout" + tag, [&](Case& c) { band_write_runout(c, params); });
        for (int n : {8, 16})
            run("total_phase_n" + std::to_string(n) + tag, [&](Case& c) { total_phase(c, params, n); });
    }

    for (const char* name : {"tt", "ss", "ff"}) {
        const Params& params = corner[name];
        const std::string tag = std::string("_") + name;
        run("bandwidth_stimulus_no_trip" + tag, [&](Case& c) { bandwidth_stimulus(c, params); });
        run("step_62ps_no_trip" + tag, [&](Case& c) { quarter_step(c, params); });
        run("step_20mhz_trips" + tag, [&](Case& c) { frequency_step(c, params, 20e6); });
        run("step_60mhz_trips" + tag, [&](Case& c) { frequency_step(c, params, 60e6); });
    }

    run("search_band64_ss", [&](Case& c) { search(c, corner["ss"], {8, 16}); });
    for (const char* name : {"tt", "ss", "ff"})
        run(std::string("search_every_n_") + name, [&](Case& c) {
            search(c, corner[name], {8, 9, 10, 11, 12, 13, 14, 15, 16});
        });
    run("runout_ss_n16", [&](Case& c) { runout_ss(c, corner["ss"]); });
    for (const char* name : {"tt", "ss", "ff"})
        run(std::string("restart_in_trim_") + name, [&](Case& c) { restart_in_trim(c, corner[name]); });
    for (const char* name : {"tt", "ss", "ff"})
        run(std::string("restart_in_search_") + name, [&](Case& c) { restart_in_search(c, corner[name]); });

    for (std::uint32_t seed : {11u, 23u, 37u, 41u, 59u, 67u, 73u, 89u, 97u, 101u})
        run("random_writes_seed" + std::to_string(seed), [&](Case& c) { random_writes(c, tt, seed); });
    for (const char* name : {"tt", "ss", "ff"})
        run(std::string("requested_moves_keep_lock_") + name, [&](Case& c) { requested_moves(c, corner[name]); });
    for (const char* name : {"tt", "ss", "ff"})
        run(std::string("relock_after_handover_") + name, [&](Case& c) { relock_after_moves(c, corner[name]); });
    for (const char* name : {"tt", "ss", "ff"})
        run(std::string("table_band_after_step_") + name, [&](Case& c) { table_band_after_step(c, corner[name]); });
    for (const char* name : {"tt", "ss", "ff"})
        run(std::string("output_off_in_calibration_") + name, [&](Case& c) { output_in_calibration(c, corner[name]); });
    for (const char* name : {"tt", "ss", "ff"}) {
        run(std::string("unserved_requests_") + name, [&](Case& c) { unserved_requests(c, corner[name]); });
        run(std::string("override_beyond_top_at_start_") + name,
            [&](Case& c) { override_beyond_top_at_start(c, corner[name]); });
    }
    run("lock_after_32", lock_rule);
    run("band_only_in_frequency_loop", band_rule);

    std::printf("checks = %ld\n", total_checks);
    std::printf("failures = %ld\n", total_failures);
    std::printf("cpu_s = %.2f\n", double(std::clock() - begin) / CLOCKS_PER_SEC);
    return 0;
}
