// ---------------------------------------------------------------------------
// dco.cpp                ring DCO as a phase accumulator
// ---------------------------------------------------------------------------
#include "dco.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace ikadro::model {

// ---------------------------------------------------------------------------
// Set-up
// ---------------------------------------------------------------------------
// Every noise group starts switched off. White FM is taken with a constant
// c, so its L(f) scales with the carrier squared away from the f0 at which
// it was measured. The flicker level d is held likewise.

Dco::Dco(const Params& params, std::uint64_t seed)
    : table_(params.band),
      has_band_(params.has_band),
      dac_tau_(params.dac_tau),
      band_tau_(params.band_tau),
      start_delay_(params.dco_start),
      phase0_(params.dco_phase0),
      has_supply_(params.has_supply),
      supply_dc_(params.supply_dc / 100),
      supply_fast_(params.supply_fast / 100),
      supply_tau_(params.supply_tau),
      fraction_(params.dco_phase0),
      seed_(seed) {
    set_curves();
    for (const auto& source : params.sources)
        noise_.push_back({source.name, params.white_c * source.white_share,
                          params.flicker_d * source.flicker_share, false});
    rebuild_noise();
}

void Dco::set_curves() {
    for (int b = 0; b < bands; ++b) curves_[b] = {table_[b].c0(), table_[b].c1(), table_[b].c2()};
}

// Every set of groups draws from its own seed
void Dco::rebuild_noise() {
    double c = 0, d = 0;
    std::uint64_t set = 0;
    for (size_t k = 0; k < noise_.size(); ++k)
        if (noise_[k].on) {
            c += noise_[k].c;
            d += noise_[k].d;
            set |= 1ull << k;
        }
    noise_sum_.reset();
    if (c > 0 || d > 0) noise_sum_ = std::make_unique<NoiseSum>(c, d, derive_seed(seed_, 100 + set));
}

std::vector<std::string> Dco::noise_groups() const {
    std::vector<std::string> names;
    for (const auto& group : noise_) names.push_back(group.name);
    return names;
}

void Dco::set_noise(const std::string& group, bool on) {
    for (auto& source : noise_)
        if (source.name == group) {
            source.on = on;
            rebuild_noise();
            return;
        }
    throw std::runtime_error("no DCO noise group '" + group + "'");
}

void Dco::set_all_noise(bool on) {
    for (auto& source : noise_) source.on = on;
    rebuild_noise();
}

// ---------------------------------------------------------------------------
// Frequency and its integral
// ---------------------------------------------------------------------------
// f(s) = F_band(x(s)) + B e^(-s/band_tau) + offset + A sin(w (t + s - t_a))
//        + S + T e^(-s/supply_tau),
// with the effective fine code x(s) = x_t + U e^(-s/dac_tau). With F
// quadratic the integral has a closed form.

void Dco::set_tone(double hz, double frequency) {
    tone_hz_ = frequency > 0 ? hz : 0.0;
    tone_omega_ = 2.0 * M_PI * frequency;
    tone_start_ = time_;
}

double Dco::tone(double s) const {
    return tone_hz_ != 0 ? tone_hz_ * std::sin(tone_omega_ * (time_ + s - tone_start_)) : 0.0;
}

// ---------------------------------------------------------------------------
// Supply
// ---------------------------------------------------------------------------
// A step of the supply moves the ring at once by the fast pushing, which
// decays to the DC pushing with supply_tau. Both parts are held in hertz,
// scaled by the ring's frequency at the step, which is exact for the small
// moves of a locked ring.

void Dco::set_supply(double mv) {
    if (!has_supply_) throw std::runtime_error("the parameter file holds no supply response");
    if (mv == supply_mv_) return;
    const double scale = curves_[band_].at(fine_target_ + dac_residual_);
    supply_transient_ += (supply_fast_ - supply_dc_) * (mv - supply_mv_) * scale;
    supply_hz_ = supply_dc_ * mv * scale;
    supply_mv_ = mv;
}

double Dco::supply_part(double s) const {
    return supply_hz_ + (supply_transient_ != 0 ? supply_transient_ * std::exp(-s / supply_tau_) : 0.0);
}

double Dco::rate(double s) const {
    const double residual = dac_residual_ != 0 ? dac_residual_ * std::exp(-s / dac_tau_) : 0.0;
    const double band_part = band_residual_ != 0 ? band_residual_ * std::exp(-s / band_tau_) : 0.0;
    return curves_[band_].at(fine_target_ + residual) + band_part + offset_ + tone(s) + supply_part(s);
}

double Dco::frequency() const { return rate(0); }

double Dco::integral(double h) const {
    const auto& curve = curves_[band_];
    const double c1 = curve.c1, c2 = curve.c2;
    const double x = fine_target_;
    double cycles = (curve.at(x) + offset_ + supply_hz_) * h;
    if (dac_residual_ != 0) {
        const double u = dac_residual_;
        cycles += (c1 + 2.0 * c2 * x) * u * dac_tau_ * -std::expm1(-h / dac_tau_);
        cycles += c2 * u * u * 0.5 * dac_tau_ * -std::expm1(-2.0 * h / dac_tau_);
    }
    if (band_residual_ != 0)
        cycles += band_residual_ * band_tau_ * -std::expm1(-h / band_tau_);
    if (supply_transient_ != 0)
        cycles += supply_transient_ * supply_tau_ * -std::expm1(-h / supply_tau_);
    // cos a - cos b written as a product, which keeps short steps exact
    if (tone_hz_ != 0) {
        const double half = 0.5 * tone_omega_ * h;
        const double middle = tone_omega_ * (time_ - tone_start_) + half;
        cycles += 2.0 * tone_hz_ / tone_omega_ * std::sin(middle) * std::sin(half);
    }
    return cycles;
}

double Dco::time_to_advance(double cycles) const {
    if (cycles <= 0) return 0;
    double h = cycles / rate(0);
    if (dac_residual_ == 0 && band_residual_ == 0 && tone_hz_ == 0 && supply_transient_ == 0) return h;
    for (int i = 0; i < 50; ++i) {
        const double step = (integral(h) - cycles) / rate(h);
        h -= step;
        if (h < 0) h = 0.5 * cycles / rate(0);
        if (std::fabs(step) < 1e-16 + 1e-13 * h) return h;
    }
    throw std::runtime_error("DCO phase solve did not converge");
}

// ---------------------------------------------------------------------------
// Stepping
// ---------------------------------------------------------------------------

void Dco::evolve(double h) {
    if (h <= 0) return;
    if (running_) {
        fraction_ += integral(h);
        if (noise_sum_) fraction_ += frequency() * noise_sum_->step(h);
    }
    // Residuals far below a code or a hertz are dropped, so that the
    // settled ring takes the constant-rate path
    if (dac_residual_ != 0) {
        dac_residual_ *= std::exp(-h / dac_tau_);
        if (std::fabs(dac_residual_) < 1e-9) dac_residual_ = 0;
    }
    if (band_residual_ != 0) {
        band_residual_ *= std::exp(-h / band_tau_);
        if (std::fabs(band_residual_) < 1e-3) band_residual_ = 0;
    }
    if (supply_transient_ != 0) {
        supply_transient_ *= std::exp(-h / supply_tau_);
        if (std::fabs(supply_transient_) < 1e-3) supply_transient_ = 0;
    }
    time_ += h;
}

void Dco::normalise() {
    const double carry = std::floor(fraction_);
    whole_ += static_cast<std::int64_t>(carry);
    fraction_ -= carry;
}

std::int64_t Dco::whole() const { return whole_ + static_cast<std::int64_t>(std::floor(fraction_)); }

double Dco::fraction() const { return fraction_ - std::floor(fraction_); }

void Dco::advance(double t) {
    if (t < time_ - 1e-18) throw std::runtime_error("DCO advanced backwards in time");
    while (time_ < t) {
        if (!running_) {
            if (enabled_ && start_time_ <= t) {
                evolve(start_time_ - time_);
                time_ = start_time_;
                running_ = true;
                fraction_ += start_shift_;
                normalise();
                continue;
            }
            evolve(t - time_);
            return;
        }
        if (!edges_) {
            evolve(t - time_);
            normalise();
            return;
        }

        // Edge by edge. The deterministic crossing is stepped to, and the
        // noise drawn over the step shifts the recorded edge by its phase
        // over the frequency, so a fraction left just below 1 or above 0 is
        // an edge already recorded.
        const double to_edge = time_to_advance(1.0 - fraction_);
        if (time_ + to_edge > t) {
            evolve(t - time_);
            return;
        }
        evolve(to_edge);
        edges_->push_back(time_ - (fraction_ - 1.0) / frequency());
        whole_ += 1;
        fraction_ -= 1.0;
    }
}

// ---------------------------------------------------------------------------
// Codes and enable
// ---------------------------------------------------------------------------
// Both residuals keep the effective code and the frequency continuous
// across a change.

void Dco::require_band(int band) const {
    if (!has_band_[band])
        throw std::runtime_error("the DCO runs in band " + std::to_string(band) + ", which has no table line");
}

void Dco::set_codes(int band, int fine) {
    if (band < 0 || band >= bands || fine < 0 || fine > 255) throw std::runtime_error("DCO code out of range");
    if (fine != fine_) {
        const double effective = fine_target_ + dac_residual_;
        fine_ = fine;
        fine_target_ = fine;
        dac_residual_ = dac_tau_ > 0 ? effective - fine_target_ : 0.0;
    }
    if (band != band_ && enabled_) require_band(band);
    if (band != band_) {
        const double effective = fine_target_ + dac_residual_;
        const double before = curves_[band_].at(effective) + band_residual_;
        band_ = band;
        band_residual_ = band_tau_ > 0 ? before - curves_[band_].at(effective) : 0.0;
    }
}

void Dco::set_enable(bool on) {
    if (on == enabled_) return;
    enabled_ = on;
    if (on) {
        require_band(band_);
        // The first rising crossing comes dco_start after the enable
        const double lead = (1.0 - phase0_) / rate(0);
        start_time_ = time_ + std::max(0.0, start_delay_ - lead);
    } else {
        // The ring is held with p0 low and p4 high, which makes no rising
        // crossing of p0
        running_ = false;
        normalise();
        fraction_ = phase0_;
    }
}

}  // namespace ikadro::model
