// ---------------------------------------------------------------------------
// params.hpp             corner parameters of the loop model
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <string>
#include <vector>

namespace ikadro::model {

constexpr int bands = 128;
constexpr int samplers = 8;

// Frequencies at fine 0, 128 and 255, with the quadratic through them
struct BandCurve {
    double at0 = 0;
    double at128 = 0;
    double at255 = 0;

    double frequency(double fine) const;
    double slope(double fine) const;       // Hz a code
    double c0() const;
    double c1() const;
    double c2() const;
};

struct NoiseSource {
    std::string name;
    double white_share = 0;
    double flicker_share = 0;
};

struct Params {
    std::string corner;
    double vdd = 0;
    double f_ref = 0;
    std::array<BandCurve, bands> band{};
    std::array<bool, bands> has_band{};  // a band with no line fails when it is used
    double dac_tau = 0;
    double band_tau = 0;
    double dco_start = 0;
    double dco_phase0 = 0;
    double refrx_delay = 0;
    std::array<double, samplers> sampler{};
    double counter_retime = 0;
    double counter_load = 0;
    double white_c = 0;              // s
    double white_f0 = 0;             // Hz
    double flicker_d = 0;
    double flicker_f0 = 0;           // Hz
    std::vector<NoiseSource> sources;
    double noise_ref = 0;            // s rms
    bool has_noise = false;          // the noise keys come all together or not at all

    // Ring frequency against the supply, as a share of it a mV: dc once
    // settled, fast just after a step, the difference decaying with tau
    double supply_dc = 0;            // % a mV
    double supply_fast = 0;          // % a mV
    double supply_tau = 0;           // s
    bool has_supply = false;         // the supply keys come all together or not at all

    const BandCurve& curve(int b) const;

    // Throws on a missing, repeated or garbled key
    static Params read(const std::string& path);
};

}  // namespace ikadro::model
