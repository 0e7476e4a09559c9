// ---------------------------------------------------------------------------
// test_jitter.cpp        short tests of the jitter measurement
// ---------------------------------------------------------------------------
#include <cmath>
#include <fstream>
#include <functional>
#include <random>
#include <string>
#include <vector>

#include "../../measure/jitter.hpp"
#include "check.hpp"

using namespace harness;
using namespace ikadro;

namespace {

constexpr double t_dco = 250e-12;
constexpr double t_ref = 4e-9;

// Edge k at start + k * period + offset(k)
std::vector<double> make_edges(int count, double period, const std::function<double(int)>& offset,
                               double start = 1e-9) {
    std::vector<double> edges;
    for (int k = 0; k < count; ++k) edges.push_back(start + k * period + offset(k));
    return edges;
}

// Free-running ring with white FM: every period gets an independent
// Gaussian error of sigma seconds
std::vector<double> white_fm_edges(int count, double sigma, unsigned seed) {
    std::mt19937_64 generator(seed);
    std::normal_distribution<double> normal(0.0, sigma);
    std::vector<double> edges{0.0};
    for (int k = 1; k < count; ++k) edges.push_back(edges.back() + t_dco + normal(generator));
    return edges;
}

// Integral of the random walk's density 2 s^2 T / (4 sin^2(pi f T)) over the band
double white_fm_rms(double sigma, double f_low, double f_high) {
    const double cot_low = 1 / std::tan(M_PI * f_low * t_dco);
    const double cot_high = 1 / std::tan(M_PI * f_high * t_dco);
    return std::sqrt(sigma * sigma / (2 * M_PI) * (cot_low - cot_high));
}

}  // namespace

int main() {
    // ---------------------------------------------------------------------
    // Time interval error
    // ---------------------------------------------------------------------
    {
        const auto edges = make_edges(1000, t_dco * (1 + 1e-4), [](int) { return 0.0; }, 3.7e-9);
        double largest = 0;
        for (double e : time_interval_error(edges, t_dco)) largest = std::max(largest, std::fabs(e));
        check(largest < 1e-18, "start phase and frequency offset are not jitter");
    }
    {
        const auto edges = make_edges(1001, t_dco, [](int k) { return k == 500 ? 1e-12 : 0.0; });
        const auto tie = time_interval_error(edges, t_dco);
        check(near(tie[500], 1e-12 * 1000 / 1001, 1e-17), "an edge late by 1 ps reads +1 ps");
        check(near(tie[499], -1e-12 / 1001, 1e-17), "its neighbour keeps only the mean removed");
    }
    {
        // The line taken out of a sine is small in the middle of many periods
        const auto edges = make_edges(40000, t_dco, [](int k) { return 3e-12 * std::sin(2 * M_PI * k / 400.0); });
        const auto tie = time_interval_error(edges, t_dco);
        check(near(tie[20100], 3e-12, 0.01e-12) && near(tie[20300], -3e-12, 0.01e-12),
              "a 3 ps sine reads +3 ps and -3 ps at its peaks");
    }
    {
        auto edges = make_edges(100, t_dco, [](int) { return 0.0; });
        auto swapped = edges;
        std::swap(swapped[40], swapped[41]);
        check(throws([&] { time_interval_error(swapped, t_dco); }), "a swapped edge fails");
        auto missing = edges;
        missing.erase(missing.begin() + 40);
        check(throws([&] { time_interval_error(missing, t_dco); }), "a missing edge fails");
        auto doubled = edges;
        doubled.insert(doubled.begin() + 40, edges[40] + t_dco / 2);
        check(throws([&] { time_interval_error(doubled, t_dco); }), "a doubled edge fails");
        check(throws([&] { time_interval_error({1e-9}, t_dco); }), "one edge fails");
        check(throws([&] { time_interval_error(edges, 0.0); }), "a zero period fails");
        check(throws([&] { time_interval_error(edges, t_dco / 2); }), "the wrong nominal period fails");
    }

    // ---------------------------------------------------------------------
    // White FM against its exact density
    // ---------------------------------------------------------------------
    {
        constexpr double sigma = 20e-15;
        const auto edges = white_fm_edges(1 << 18, sigma, 7);
        JitterSettings band;
        band.f_low = 5e6;
        band.f_high = 500e6;
        const JitterResult result = integrated_jitter(edges, t_dco, band);
        const double expected = white_fm_rms(sigma, band.f_low, band.f_high);
        check(result.spectrum.segment == 1 << 17 && result.spectrum.segments == 3,
              "the default segment is half the record, three segments");
        check(near(result.rms, expected, 0.05 * expected),
              "white FM integrates to its exact rms within 5 % (" + std::to_string(result.rms * 1e15) +
                  " fs against " + std::to_string(expected * 1e15) + " fs)");
        check(result.f_low == 5e6 && result.f_high == 500e6, "the band is as asked");

        // density at 40 MHz, a band of bins against the exact value
        const PhaseSpectrum& spectrum = result.spectrum;
        double sum = 0;
        int bins = 0;
        for (size_t k = 0; k < spectrum.frequency.size(); ++k)
            if (spectrum.frequency[k] > 39e6 && spectrum.frequency[k] < 41e6) {
                sum += spectrum.phase_psd[k];
                ++bins;
            }
        const double s = std::sin(M_PI * 40e6 * t_dco);
        const double exact = std::pow(2 * M_PI / t_dco, 2) * 2 * sigma * sigma * t_dco / (4 * s * s);
        check(bins > 50 && near(sum / bins, exact, 0.15 * exact), "phase density at 40 MHz within 15 %");

        const double half = band_rms(spectrum, 5e6, 20e6);
        check(near(half, white_fm_rms(sigma, 5e6, 20e6), 0.05 * half), "a narrower band within 5 %");
        check(throws([&] { band_rms(spectrum, 20e6, 5e6); }), "a reversed band fails");
        check(throws([&] { integrated_jitter(edges, t_dco); }),
              "65 us of edges cannot reach down to 10 kHz");
        JitterSettings wide = band;
        wide.f_high = 3e9;
        check(throws([&] { integrated_jitter(edges, t_dco, wide); }), "a band above 2 GHz fails at 4 GHz");
        JitterSettings odd = band;
        odd.segment = 3000;
        check(throws([&] { integrated_jitter(edges, t_dco, odd); }), "a segment of 3000 fails");
    }
    {
        // a seed of its own and twice the sigma, four times the density
        const auto edges = white_fm_edges(1 << 16, 40e-15, 11);
        JitterSettings band;
        band.f_low = 10e6;
        band.f_high = 1e9;
        band.segment = 1 << 12;
        const JitterResult result = integrated_jitter(edges, t_dco, band);
        const double expected = white_fm_rms(40e-15, band.f_low, band.f_high);
        check(result.spectrum.segments == 31, "segments of 4096 at half overlap, 31 in 65536");
        check(near(result.rms, expected, 0.05 * expected), "40 fs white FM within 5 % on short segments");
    }

    // ---------------------------------------------------------------------
    // Sinusoidal time interval error
    // ---------------------------------------------------------------------
    {
        constexpr double amplitude = 2e-12;
        const auto edges = make_edges(1 << 16, t_dco, [](int k) {
            return amplitude * std::sin(2 * M_PI * 10e6 * k * t_dco + 0.3);
        });
        JitterSettings band;
        band.f_low = 1e6;
        const JitterResult result = integrated_jitter(edges, t_dco, band);
        check(near(result.rms, amplitude / std::sqrt(2), 0.01 * amplitude),
              "a 2 ps tone at 10 MHz reads 1.414 ps rms");
        check(band_rms(result.spectrum, 20e6, 100e6) < 0.01 * amplitude, "a band above the tone misses it");
        check(band_rms(result.spectrum, 1e6, 5e6) < 0.01 * amplitude, "a band below the tone misses it");

        const auto path = write_file("jitter_spectrum.csv", "");
        write_spectrum(path, result.spectrum);
        std::ifstream in(path);
        std::string header;
        std::getline(in, header);
        check(header == "frequency_hz,tie_psd_s2_hz,phase_psd_rad2_hz,l_dbc_hz", "spectrum csv header");
        check(throws([&] { write_spectrum("build/tests/missing/spectrum.csv", result.spectrum); }),
              "an unwritable spectrum file fails");
    }

    // ---------------------------------------------------------------------
    // Jitter transfer
    // ---------------------------------------------------------------------
    constexpr double fm = 5e6;
    constexpr double input_peak = 62.5e-12;
    const auto reference = make_edges(500, t_ref, [](int k) {
        return input_peak * std::sin(2 * M_PI * fm * k * t_ref);
    }, 0.0);
    for (const double lag_deg : {30.0, -45.0}) {
        const double lag = lag_deg * M_PI / 180;
        const auto dco = make_edges(8000, t_dco * (1 + 2e-5), [lag](int k) {
            return 0.8 * input_peak * std::sin(2 * M_PI * fm * k * t_dco - lag);
        }, 7e-12);
        const Transfer transfer = sinusoidal_transfer(reference, t_ref, dco, t_dco, fm);
        const std::string name = lag_deg > 0 ? "lagging" : "leading";
        check(near(transfer.gain, 0.8, 1e-3), name + " output of 0.8 reads a gain of 0.8");
        check(near(transfer.phase_deg, -lag_deg, 0.1), name + " output reads its phase");
        check(near(transfer.input_amplitude, input_peak, 0.01e-12), name + " input reads 62.5 ps peak");
        check(transfer.periods == 9, name + " fit spans nine whole periods of 5 MHz in 2 us");

        const Transfer back = sinusoidal_transfer(dco, t_dco, reference, t_ref, fm);
        check(near(back.gain, 1.25, 2e-3) && near(back.phase_deg, lag_deg, 0.1),
              name + " roles swapped read the inverse");
    }
    {
        const auto flat = make_edges(500, t_ref, [](int) { return 0.0; }, 0.0);
        const auto dco = make_edges(8000, t_dco, [](int) { return 0.0; });
        check(throws([&] { sinusoidal_transfer(flat, t_ref, dco, t_dco, fm); }), "no input modulation fails");
        check(throws([&] { sinusoidal_transfer(reference, t_ref, dco, t_dco, 0.0); }), "fm of zero fails");
        check(throws([&] { sinusoidal_transfer(reference, t_ref, dco, t_dco, fm, 1.9e-6); }),
              "a start that leaves no whole period fails");
    }

    return summary();
}
