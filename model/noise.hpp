// ---------------------------------------------------------------------------
// noise.hpp              seeded white and flicker FM of the DCO
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <random>
#include <string>
#include <vector>

namespace ikadro::model {

// White FM as a Wiener time displacement, variance c * h over a step h, so
// that L(f) = c f0^2 / f^2
class WhiteFm {
public:
    WhiteFm(double c, std::uint64_t seed);
    double step(double h);           // s of time displacement
    void set_c(double c) { c_ = c; }

private:
    double c_;
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_{0.0, 1.0};
};

// Flicker FM, S_y(f) = 2 d / f, from Ornstein-Uhlenbeck frequency processes
// spaced evenly in log frequency. Each step draws the process and its
// integral jointly, so any step length is exact.
class FlickerFm {
public:
    FlickerFm(double d, std::uint64_t seed, double f_low = 1e3, double f_high = 1e9, int per_decade = 4);
    double step(double h);           // s, integral of the fractional frequency
    int poles() const { return static_cast<int>(tau_.size()); }

private:
    std::vector<double> tau_;
    std::vector<double> sigma_;      // rms fractional frequency of each pole
    std::vector<double> state_;
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_{0.0, 1.0};
};

// One device group of the ring, with its shares of both noise kinds
struct NoiseShare {
    std::string name;
    double c = 0;
    double d = 0;
    bool on = false;
};

// The groups switched on, drawn as one source. Independent groups with the
// same poles add in variance, so this is exact and costs one group's draws.
struct NoiseSum {
    WhiteFm white;
    FlickerFm flicker;

    NoiseSum(double c, double d, std::uint64_t seed);
    double step(double h) { return white.step(h) + flicker.step(h); }
};

std::uint64_t derive_seed(std::uint64_t seed, std::uint64_t stream);

}  // namespace ikadro::model
