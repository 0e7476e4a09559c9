// ---------------------------------------------------------------------------
// spur.cpp               reference spur from output edge times
// ---------------------------------------------------------------------------
#include "spur.hpp"

#include <cmath>
#include <complex>
#include <stdexcept>
#include <string>

#include "jitter.hpp"

namespace ikadro {

namespace {

constexpr int fewest_periods = 4;

}  // namespace

Spur reference_spur(const std::vector<double>& edges, double period, double f_ref) {
    if (!(period > 0) || !std::isfinite(period)) throw std::runtime_error("the period must be positive");
    if (!(f_ref > 0) || !std::isfinite(f_ref))
        throw std::runtime_error("the reference frequency must be positive");

    // edges a reference period
    const double ratio = 1 / (f_ref * period);
    const long n = std::lround(ratio);
    if (n < 2 || std::fabs(ratio - n) > 1e-6 * n)
        throw std::runtime_error("the output period is no whole fraction of the reference period");
    if (edges.size() % n != 0)
        throw std::runtime_error(std::to_string(edges.size()) + " edges are not a whole number of " +
                                 "reference periods of " + std::to_string(n));
    Spur spur;
    spur.periods = static_cast<int>(edges.size() / n);
    if (spur.periods < fewest_periods)
        throw std::runtime_error("the record is shorter than " + std::to_string(fewest_periods) +
                                 " reference periods");

    // The tone is fitted on the nominal edge times k * period, so the record
    // holds exactly `periods` cycles of it. The fit is Hann weighted because
    // the loop's limit cycle need not fit whole periods into the record.
    // Unweighted, a tone at f_ref / 6 over 32 periods leaked in only 36 dB
    // below its own level.
    const std::vector<double> error = edge_error(edges, period);
    std::vector<double> time(edges.size());
    for (size_t k = 0; k < edges.size(); ++k) time[k] = k * period;
    const double record = static_cast<double>(edges.size()) * period;
    const std::complex<double> tone = fit_tone(time, error, spur.periods / record, 0.0, record, true);

    // Narrow-band phase modulation puts beta / 2 of the carrier in each sideband
    spur.tie_amplitude = std::abs(tone);
    spur.beta = 2 * M_PI * spur.tie_amplitude / period;
    spur.dbc = 20 * std::log10(spur.beta / 2);
    return spur;
}

}  // namespace ikadro
