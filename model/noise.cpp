// ---------------------------------------------------------------------------
// noise.cpp              seeded white and flicker FM of the DCO
// ---------------------------------------------------------------------------
#include "noise.hpp"

#include <cmath>

namespace ikadro::model {

std::uint64_t derive_seed(std::uint64_t seed, std::uint64_t stream) {
    std::seed_seq sequence{static_cast<std::uint32_t>(seed), static_cast<std::uint32_t>(seed >> 32),
                           static_cast<std::uint32_t>(stream), 0x1cad0u};
    std::uint32_t words[2];
    sequence.generate(words, words + 2);
    return (static_cast<std::uint64_t>(words[0]) << 32) | words[1];
}

// ---------------------------------------------------------------------------
// White FM
// ---------------------------------------------------------------------------

WhiteFm::WhiteFm(double c, std::uint64_t seed) : c_(c), random_(seed) {}

double WhiteFm::step(double h) {
    if (c_ <= 0 || h <= 0) return 0;
    return std::sqrt(c_ * h) * normal_(random_);
}

// ---------------------------------------------------------------------------
// Flicker FM
// ---------------------------------------------------------------------------
// A pole at f_k with variance h ln r, r the pole ratio, contributes
// (2 ln r / pi) h / f_k / (1 + (f / f_k)^2), and the sum of these is h / f
// between the end poles with h = 2 d.

FlickerFm::FlickerFm(double d, std::uint64_t seed, double f_low, double f_high, int per_decade)
    : random_(seed) {
    const double ratio = std::pow(10.0, 1.0 / per_decade);
    const int count = static_cast<int>(std::lround(std::log10(f_high / f_low) * per_decade)) + 1;
    const double sigma = std::sqrt(2.0 * d * std::log(ratio));
    for (int k = 0; k < count; ++k) {
        const double pole = f_low * std::pow(ratio, k);
        tau_.push_back(1.0 / (2.0 * M_PI * pole));
        sigma_.push_back(sigma);
        state_.push_back(0.0);
    }

    // start from the stationary distribution
    if (d > 0)
        for (size_t k = 0; k < state_.size(); ++k) state_[k] = sigma_[k] * normal_(random_);
}

double FlickerFm::step(double h) {
    if (h <= 0) return 0;
    double integral = 0;
    for (size_t k = 0; k < tau_.size(); ++k) {
        const double s2 = sigma_[k] * sigma_[k];
        if (s2 <= 0) continue;
        const double tau = tau_[k];
        const double u = h / tau;
        const double a = std::exp(-u);
        const double one_minus_a = -std::expm1(-u);

        // Joint variances of the state and its integral. The integral's
        // variance cancels to third order in u, so small steps take its series.
        const double var_state = -s2 * std::expm1(-2.0 * u);
        const double covariance = s2 * tau * one_minus_a * one_minus_a;
        const double shape = u < 1e-2
            ? u * u * u * (2.0 / 3.0 - u * (0.5 - u * 7.0 / 30.0))
            : 2.0 * u - 3.0 + 4.0 * a - a * a;
        const double var_integral = s2 * tau * tau * shape;

        const double z1 = normal_(random_);
        const double z2 = normal_(random_);
        const double e1 = std::sqrt(var_state) * z1;
        const double conditional = var_integral - covariance * covariance / var_state;
        const double e2 = covariance / std::sqrt(var_state) * z1 +
                          std::sqrt(conditional > 0 ? conditional : 0.0) * z2;

        integral += tau * one_minus_a * state_[k] + e2;
        state_[k] = a * state_[k] + e1;
    }
    return integral;
}

NoiseSum::NoiseSum(double c, double d, std::uint64_t seed)
    : white(c, derive_seed(seed, 1)), flicker(d, derive_seed(seed, 2)) {}

}  // namespace ikadro::model
