// ---------------------------------------------------------------------------
// dco.hpp                ring DCO as a phase accumulator
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstdint>
#include <memory>
#include <string>
#include <vector>

#include "noise.hpp"
#include "params.hpp"

namespace ikadro::model {

// The phase is kept in cycles as a whole part and a fraction, and is
// advanced analytically between events. A rising p0 crossing is an integer
// phase.
class Dco {
public:
    Dco(const Params& params, std::uint64_t seed);

    // Codes and enable take effect at the present time
    void set_codes(int band, int fine);
    void require_band(int band) const;
    void set_enable(bool on);
    void advance(double t);

    double time() const { return time_; }
    bool running() const { return running_; }
    bool enabled() const { return enabled_; }
    std::int64_t whole() const;              // rising p0 crossings so far
    double fraction() const;                 // phase in [0, 1)
    double frequency() const;                // Hz, now
    double fine_effective() const { return fine_target_ + dac_residual_; }
    int band() const { return band_; }
    int fine() const { return fine_; }

    // Time from now until the phase has advanced by cycles, noise left out
    double time_to_advance(double cycles) const;

    // Noise switches, one a device group
    std::vector<std::string> noise_groups() const;
    void set_noise(const std::string& group, bool on);
    void set_all_noise(bool on);

    // DCO rising edges (p0 crossings) are appended while a sink is set
    void record_edges(std::vector<double>* sink) { edges_ = sink; }

    // Testbench hooks
    void set_table(const std::array<BandCurve, bands>& table) {
        table_ = table;
        has_band_.fill(true);
        set_curves();
    }
    const std::array<BandCurve, bands>& table() const { return table_; }
    void set_offset(double hz) { offset_ = hz; }
    double offset() const { return offset_; }
    void set_tone(double hz, double frequency);   // sinusoidal FM, hz peak, from zero now

    // Supply offset from nominal in mV, from now, through the parameter
    // file's supply response. Throws when the file holds none.
    void set_supply(double mv);
    double supply() const { return supply_mv_; }
    double supply_offset() const { return supply_hz_ + supply_transient_; }   // Hz, now
    void step_phase(double cycles) { fraction_ += cycles; }
    void set_start_shift(double cycles) { start_shift_ = cycles; }

private:
    double rate(double s) const;             // Hz, s after now, noise left out
    double integral(double h) const;         // cycles over the next h
    double tone(double s) const;             // Hz, s after now
    double supply_part(double s) const;      // Hz, s after now
    void evolve(double h);                   // codes' lag and phase over h
    void normalise();

    struct Quadratic {
        double c0, c1, c2;
        double at(double x) const { return c0 + x * (c1 + x * c2); }
    };
    void set_curves();

    std::array<BandCurve, bands> table_;
    std::array<bool, bands> has_band_{};
    std::array<Quadratic, bands> curves_;
    double dac_tau_;
    double band_tau_;
    double start_delay_;
    double phase0_;
    double offset_ = 0;
    double start_shift_ = 0;
    double tone_hz_ = 0;
    double tone_omega_ = 0;                  // rad/s
    double tone_start_ = 0;

    bool has_supply_;
    double supply_dc_;                       // share of the frequency a mV
    double supply_fast_;
    double supply_tau_;
    double supply_mv_ = 0;
    double supply_hz_ = 0;                   // settled part
    double supply_transient_ = 0;            // Hz, decays with supply_tau

    double time_ = 0;
    std::int64_t whole_ = 0;
    double fraction_;
    bool enabled_ = false;
    bool running_ = false;
    double start_time_ = 0;

    int band_ = 0;
    int fine_ = 128;
    double fine_target_ = 128;
    double dac_residual_ = 0;                // effective fine less its target, decays with dac_tau
    double band_residual_ = 0;               // Hz, decays with band_tau

    void rebuild_noise();

    std::uint64_t seed_;
    std::vector<NoiseShare> noise_;
    std::unique_ptr<NoiseSum> noise_sum_;
    std::vector<double>* edges_ = nullptr;
};

}  // namespace ikadro::model
