// ---------------------------------------------------------------------------
// jitter.hpp             jitter and jitter transfer from edge times
// ---------------------------------------------------------------------------
#pragma once

#include <complex>
#include <string>
#include <vector>

namespace ikadro {

// Edge k against edge 0 plus k * period, positive when late. Fails on an
// edge that is missing, doubled or out of order.
std::vector<double> edge_error(const std::vector<double>& edges, double period);

// Complex amplitude c of value ~ offset + slope * t + Re(c exp(j 2 pi fm t)),
// t from from, over the samples with time in [from, to). A Hann weight over
// [from, to) keeps tones that do not fit whole periods out of c.
std::complex<double> fit_tone(const std::vector<double>& time, const std::vector<double>& value,
                              double fm, double from, double to, bool hann = false);

// Edge k against k * period, positive when late, with the least-squares
// line removed, so a start phase or a frequency offset is not jitter.
// Every interval must lie within half a period of the nominal one.
std::vector<double> time_interval_error(const std::vector<double>& edges, double period);

// Welch estimate: segments of a power-of-two length at 50 % overlap, each
// with its least-squares line removed and a periodic Hann window, averaged.
struct PhaseSpectrum {
    double period = 0;               // s, sample interval
    int segment = 0;                 // samples a segment
    int segments = 0;                // segments averaged
    std::vector<double> frequency;   // Hz, bins 1 to segment / 2
    std::vector<double> tie_psd;     // s^2/Hz, one-sided
    std::vector<double> phase_psd;   // rad^2/Hz, one-sided, L(f) is half of it
};

// Segment 0 takes the largest power of two up to half the record
PhaseSpectrum phase_spectrum(const std::vector<double>& tie, double period, int segment = 0);

// Bin k stands for k * df +- df / 2. Bins cut by a band edge count by the
// share inside the band.
double band_rms(const PhaseSpectrum& spectrum, double f_low, double f_high);

struct JitterSettings {
    double f_low = 10e3;     // Hz
    double f_high = 100e6;   // Hz
    int segment = 0;         // samples a segment, 0 as in phase_spectrum
};

struct JitterResult {
    double rms = 0;          // s
    double f_low = 0;        // Hz, band integrated
    double f_high = 0;       // Hz
    int bins = 0;            // bins wholly or partly in the band
    PhaseSpectrum spectrum;
};

// Fails when the spectrum does not reach down to f_low or up to f_high
JitterResult integrated_jitter(const std::vector<double>& edges, double period,
                               const JitterSettings& settings = {});

// frequency_hz,tie_psd_s2_hz,phase_psd_rad2_hz,l_dbc_hz
void write_spectrum(const std::string& path, const PhaseSpectrum& spectrum);

// Both time interval errors are fitted with an offset, a slope, a cosine and
// a sine of fm over the same whole number of modulation periods from start.
struct Transfer {
    double gain = 0;               // output amplitude over input amplitude
    double phase_deg = 0;          // negative when the output lags
    double input_amplitude = 0;    // s, peak
    double output_amplitude = 0;   // s, peak
    int periods = 0;               // whole modulation periods fitted
};

Transfer sinusoidal_transfer(const std::vector<double>& input_edges, double input_period,
                             const std::vector<double>& output_edges, double output_period,
                             double fm, double start = 0);

}  // namespace ikadro
