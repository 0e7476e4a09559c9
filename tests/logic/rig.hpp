// ---------------------------------------------------------------------------
// rig.hpp                loop model with per-cycle checks of the logic
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <string>
#include <vector>

#include "chip.hpp"
#include "corner.hpp"
#include "params.hpp"

namespace ikadro::bench {

using model::Bus;
using model::Chip;
using model::EdgeSample;
using model::Params;

namespace state = model::state;
namespace error = model::error;

// What the bench sees after one reference cycle
struct Tick {
    EdgeSample edge;
    std::uint16_t status = 0;
    std::uint16_t error = 0;
    bool automatic = false;
    bool locked = false;
    bool phase_loop = false;
    int state = 0;
    int band = 0;
    int fine = 0;
    int bin = 0;
    int err = 0;                      // half-steps, signed
};

// One calibrated N as the sequencer stored it
struct Calibration {
    int n = 0;
    int band = 0;                     // band stored
    int first_band = -1;              // first band the search measured
    int trim_band = 0;
    int trim_high = 0;                // fine code of the upper trim window
    bool runout = false;
    std::uint16_t error = 0;          // ERROR the cycle after the store
};

class Rig {
public:
    explicit Rig(const Params& params, std::uint64_t seed = 1);

    Chip& chip() { return chip_; }
    Bus& bus() { return bus_; }
    const Params& params() const { return chip_.params(); }
    const Tick& now() const { return now_; }
    const Tick& before() const { return before_; }
    long cycle() const { return chip_.cycles(); }

    void idle(long cycles = 1) { bus_.idle(cycles); }
    void write(int address, std::uint16_t data) { bus_.write(address, data); }
    std::uint16_t read(int address) { return bus_.read(address); }

    // Reset, optional BAND write, N, then automatic operation
    void start(int n, std::uint16_t band_register = 0x7f00);

    // Cycles until the locked flag holds with n DCO cycles a cycle for
    // hold cycles, counted to the first of them; -1 if not by limit
    long wait_lock(int n, long limit, int hold = 64);

    // Cycles until the phase loop takes over in TRACK; -1 if not by limit
    long wait_handover(long limit);

    double target(int n) const { return n * chip_.params().f_ref; }

    std::function<void(const Tick&)> watch;
    std::vector<Calibration> calibrations;

    // Logic rules checked on every cycle
    long band_changes = 0;
    long band_changes_in_phase_loop = 0;
    long lock_rises = 0;
    long lock_rises_off_rule = 0;

private:
    void observe(const EdgeSample& sample);

    Chip chip_;
    Bus bus_;
    Tick now_;
    Tick before_;
    bool seen_ = false;
    int run_ = 0;
    int trim_band_ = 0;
    int trim_fine_ = 0;
    int search_ticks_ = 0;
    int first_band_ = -1;
    bool stored_ = false;
};

using model::load_corner;

// Copy of a DCO table with the fine-code gain scaled about fine 128
std::array<model::BandCurve, model::bands> scale_gain(const std::array<model::BandCurve, model::bands>& table,
                                                      double scale);

// Copy with every frequency scaled
std::array<model::BandCurve, model::bands> scale_frequency(const std::array<model::BandCurve, model::bands>& table,
                                                           double scale);

// Fine code at which a band gives frequency f, unclamped
double fine_for(const model::BandCurve& curve, double f);

}  // namespace ikadro::bench
