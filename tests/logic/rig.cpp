// ---------------------------------------------------------------------------
// rig.cpp                loop model with per-cycle checks of the logic
// ---------------------------------------------------------------------------
#include "rig.hpp"

#include <cmath>
#include <stdexcept>

#include "logic.hpp"

namespace ikadro::bench {

namespace reg = model::reg;
namespace ctrl = model::ctrl;

std::array<model::BandCurve, model::bands> scale_gain(const std::array<model::BandCurve, model::bands>& table,
                                                      double scale) {
    auto scaled = table;
    for (auto& curve : scaled) {
        curve.at0 = curve.at128 - scale * (curve.at128 - curve.at0);
        curve.at255 = curve.at128 + scale * (curve.at255 - curve.at128);
    }
    return scaled;
}

std::array<model::BandCurve, model::bands> scale_frequency(const std::array<model::BandCurve, model::bands>& table,
                                                           double scale) {
    auto scaled = table;
    for (auto& curve : scaled) {
        curve.at0 *= scale;
        curve.at128 *= scale;
        curve.at255 *= scale;
    }
    return scaled;
}

// Bisection over a range wide enough for any code a test asks about
double fine_for(const model::BandCurve& curve, double f) {
    double low = -512, high = 768;
    for (int i = 0; i < 60; ++i) {
        const double middle = 0.5 * (low + high);
        if (curve.frequency(middle) < f) low = middle;
        else high = middle;
    }
    return 0.5 * (low + high);
}

// ---------------------------------------------------------------------------
// Rig
// ---------------------------------------------------------------------------

Rig::Rig(const Params& params, std::uint64_t seed) : chip_(params, seed), bus_(chip_) {
    chip_.set_noise(false);
    chip_.on_edge = [this](const EdgeSample& sample) { observe(sample); };
}

void Rig::start(int n, std::uint16_t band_register) {
    bus_.reset(5);
    if (band_register != 0x7f00) write(reg::band, band_register);
    write(reg::n, static_cast<std::uint16_t>(n));
    write(reg::ctrl, ctrl::enable);
}

long Rig::wait_lock(int n, long limit, int hold) {
    long first = -1;
    int held = 0;
    for (long i = 0; i < limit + hold; ++i) {
        idle();
        if (now_.locked && now_.edge.counts(n)) {
            if (held == 0) first = i + 1;
            if (++held >= hold) return first;
        } else {
            held = 0;
            if (i >= limit) return -1;
        }
    }
    return -1;
}

long Rig::wait_handover(long limit) {
    for (long i = 0; i < limit; ++i) {
        idle();
        if (now_.phase_loop && !before_.phase_loop && now_.state == state::track) return i + 1;
    }
    return -1;
}

// Registers are read between the falling edge and the next rising edge,
// where bus_rdata is settled.
void Rig::observe(const EdgeSample& sample) {
    auto& logic = chip_.logic();
    Tick tick;
    tick.edge = sample;
    tick.status = logic.read(reg::status);
    tick.error = logic.read(reg::error);
    tick.automatic = (logic.read(reg::ctrl) & ctrl::enable) != 0;
    tick.locked = (tick.status & model::status::locked) != 0;
    tick.phase_loop = (tick.status & model::status::phase_loop) != 0;
    tick.state = (tick.status >> 8) & 0x3f;
    const auto out = logic.out();
    tick.band = out.band;
    tick.fine = out.fine;
    tick.bin = out.bin;
    tick.err = out.err >= 8 ? out.err - 16 : out.err;

    // Band changes and the lock rule. The detector takes the error of one
    // cycle on the next rising edge, so a rise seen now closes the run of
    // errors counted up to the cycle before.
    if (seen_ && tick.automatic) {
        if (tick.band != now_.band) {
            ++band_changes;
            if (tick.phase_loop && now_.phase_loop) ++band_changes_in_phase_loop;
        }
        if (tick.locked && !now_.locked) {
            ++lock_rises;
            if (run_ != 32) ++lock_rises_off_rule;
        }
    }
    run_ = tick.automatic && tick.phase_loop ? (std::abs(tick.err) == 1 ? run_ + 1 : 0) : 0;

    // Calibration records. The search sets its first band one cycle after
    // the state changes.
    if (tick.state == state::start && now_.state != state::start) calibrations.clear();
    if (tick.state == state::search) {
        if (now_.state != state::search) search_ticks_ = 0;
        if (++search_ticks_ == 2) first_band_ = tick.band;
    }
    if (tick.state == state::trim) {
        trim_band_ = tick.band;
        trim_fine_ = tick.fine;
    }
    if (stored_) calibrations.back().error = tick.error;
    stored_ = false;
    if (tick.state == state::store && now_.state != state::store) {
        Calibration entry;
        entry.n = 8 + static_cast<int>(calibrations.size());
        entry.band = tick.band;
        entry.first_band = first_band_;
        entry.trim_band = trim_band_;
        entry.trim_high = trim_fine_;
        entry.runout = (tick.error & error::runout) != 0;
        calibrations.push_back(entry);
        first_band_ = -1;
        stored_ = true;
    }

    before_ = now_;
    now_ = tick;
    seen_ = true;
    if (watch) watch(now_);
}

}  // namespace ikadro::bench
