// ---------------------------------------------------------------------------
// jitter.cpp             jitter and jitter transfer from edge times
// ---------------------------------------------------------------------------
#include "jitter.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <fstream>
#include <stdexcept>

namespace ikadro {

namespace {

void remove_line(std::vector<double>& values) {
    const double n = static_cast<double>(values.size());
    const double mid = (n - 1) / 2;
    double mean = 0, slope = 0, spread = 0;
    for (double v : values) mean += v;
    mean /= n;
    for (size_t i = 0; i < values.size(); ++i) {
        slope += (i - mid) * (values[i] - mean);
        spread += (i - mid) * (i - mid);
    }
    slope = spread > 0 ? slope / spread : 0;
    for (size_t i = 0; i < values.size(); ++i) values[i] -= mean + slope * (i - mid);
}

void fft(std::vector<std::complex<double>>& data) {
    const size_t n = data.size();
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }
    for (size_t length = 2; length <= n; length <<= 1) {
        const double angle = -2 * M_PI / length;
        const std::complex<double> turn(std::cos(angle), std::sin(angle));
        for (size_t first = 0; first < n; first += length) {
            std::complex<double> w(1, 0);
            for (size_t k = 0; k < length / 2; ++k) {
                const auto a = data[first + k];
                const auto b = data[first + k + length / 2] * w;
                data[first + k] = a + b;
                data[first + k + length / 2] = a - b;
                w *= turn;
            }
        }
    }
}

bool power_of_two(int n) { return n > 0 && (n & (n - 1)) == 0; }

}  // namespace

std::vector<double> edge_error(const std::vector<double>& edges, double period) {
    if (!(period > 0) || !std::isfinite(period)) throw std::runtime_error("the period must be positive");
    if (edges.size() < 2) throw std::runtime_error("fewer than two edges");
    for (size_t k = 0; k < edges.size(); ++k) {
        if (!std::isfinite(edges[k])) throw std::runtime_error("an edge time is not finite");
        if (k == 0) continue;
        const double interval = edges[k] - edges[k - 1];
        if (interval <= 0) throw std::runtime_error("edge times are not in order");
        if (interval < 0.5 * period || interval > 1.5 * period)
            throw std::runtime_error("edge " + std::to_string(k) +
                                     " is more than half a period off, an edge is missing or doubled");
    }
    std::vector<double> error(edges.size());
    for (size_t k = 0; k < edges.size(); ++k) error[k] = edges[k] - edges[0] - k * period;
    return error;
}

std::complex<double> fit_tone(const std::vector<double>& time, const std::vector<double>& value,
                              double fm, double from, double to, bool hann) {
    if (value.size() != time.size()) throw std::runtime_error("times and values differ in number");
    if (!(fm > 0) || !(to > from)) throw std::runtime_error("bad tone fit settings");
    std::array<std::array<double, 5>, 4> system{};
    int used = 0;
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] < from || time[i] >= to) continue;
        const double t = time[i] - from;
        const double w = 2 * M_PI * fm * t;
        const std::array<double, 4> basis{1.0, t / (to - from), std::cos(w), std::sin(w)};
        const double edge = std::sin(M_PI * t / (to - from));
        const double weight = hann ? edge * edge : 1.0;
        for (int r = 0; r < 4; ++r) {
            for (int c = 0; c < 4; ++c) system[r][c] += weight * basis[r] * basis[c];
            system[r][4] += weight * basis[r] * value[i];
        }
        ++used;
    }
    if (used < 8) throw std::runtime_error("too few edges in the modulation periods");

    // Gaussian elimination with partial pivoting
    for (int col = 0; col < 4; ++col) {
        int pivot = col;
        for (int r = col + 1; r < 4; ++r)
            if (std::fabs(system[r][col]) > std::fabs(system[pivot][col])) pivot = r;
        std::swap(system[col], system[pivot]);
        if (std::fabs(system[col][col]) < 1e-12 * used)
            throw std::runtime_error("the tone fit is singular, too few edges a modulation period");
        for (int r = 0; r < 4; ++r) {
            if (r == col) continue;
            const double factor = system[r][col] / system[col][col];
            for (int c = col; c < 5; ++c) system[r][c] -= factor * system[col][c];
        }
    }
    const double a = system[2][4] / system[2][2];
    const double b = system[3][4] / system[3][3];
    return {a, -b};
}

std::vector<double> time_interval_error(const std::vector<double>& edges, double period) {
    std::vector<double> error = edge_error(edges, period);
    remove_line(error);
    return error;
}

PhaseSpectrum phase_spectrum(const std::vector<double>& tie, double period, int segment) {
    if (!(period > 0)) throw std::runtime_error("the period must be positive");
    const int count = static_cast<int>(tie.size());
    if (segment == 0) {
        if (count < 32) throw std::runtime_error("fewer than 32 samples for a spectrum");
        segment = 1;
        while (2 * segment <= count / 2) segment *= 2;
    }
    if (!power_of_two(segment) || segment < 16)
        throw std::runtime_error("the segment must be a power of two of at least 16");
    if (segment > count) throw std::runtime_error("the record is shorter than one segment");
    for (double v : tie)
        if (!std::isfinite(v)) throw std::runtime_error("a time interval error is not finite");

    PhaseSpectrum spectrum;
    spectrum.period = period;
    spectrum.segment = segment;
    const int hop = segment / 2;
    spectrum.segments = (count - segment) / hop + 1;

    std::vector<double> window(segment);
    double window_power = 0;
    for (int i = 0; i < segment; ++i) {
        window[i] = 0.5 - 0.5 * std::cos(2 * M_PI * i / segment);
        window_power += window[i] * window[i];
    }

    // averaged periodograms
    const int bins = segment / 2;
    std::vector<double> power(bins + 1, 0.0);
    std::vector<double> piece(segment);
    std::vector<std::complex<double>> data(segment);
    for (int s = 0; s < spectrum.segments; ++s) {
        std::copy(tie.begin() + s * hop, tie.begin() + s * hop + segment, piece.begin());
        remove_line(piece);
        for (int i = 0; i < segment; ++i) data[i] = piece[i] * window[i];
        fft(data);
        for (int k = 1; k <= bins; ++k) power[k] += std::norm(data[k]);
    }

    // one-sided density, the Nyquist bin unfolded once
    const double two_pi_f0 = 2 * M_PI / period;
    for (int k = 1; k <= bins; ++k) {
        const double fold = k == bins ? 1.0 : 2.0;
        const double density = fold * power[k] * period / (window_power * spectrum.segments);
        spectrum.frequency.push_back(k / (segment * period));
        spectrum.tie_psd.push_back(density);
        spectrum.phase_psd.push_back(density * two_pi_f0 * two_pi_f0);
    }
    return spectrum;
}

double band_rms(const PhaseSpectrum& spectrum, double f_low, double f_high) {
    if (!(f_low >= 0) || !(f_high > f_low)) throw std::runtime_error("bad frequency band");
    if (spectrum.frequency.empty()) throw std::runtime_error("empty spectrum");
    const double df = 1.0 / (spectrum.segment * spectrum.period);
    const size_t last = spectrum.frequency.size() - 1;
    double sum = 0;
    int bins = 0;
    for (size_t k = 0; k <= last; ++k) {
        const double low = spectrum.frequency[k] - df / 2;
        const double high = k == last ? spectrum.frequency[k] : spectrum.frequency[k] + df / 2;
        const double inside = std::min(high, f_high) - std::max(low, f_low);
        if (inside <= 0) continue;
        sum += spectrum.tie_psd[k] * inside;
        ++bins;
    }
    if (bins == 0) throw std::runtime_error("no spectrum bin in the band");
    return std::sqrt(sum);
}

JitterResult integrated_jitter(const std::vector<double>& edges, double period,
                               const JitterSettings& settings) {
    JitterResult result;
    result.spectrum = phase_spectrum(time_interval_error(edges, period), period, settings.segment);

    const PhaseSpectrum& spectrum = result.spectrum;
    const double df = 1.0 / (spectrum.segment * period);
    const double lowest = spectrum.frequency.front() - df / 2;
    const double highest = spectrum.frequency.back();
    if (settings.f_low < lowest)
        throw std::runtime_error("the record is too short to reach down to " +
                                 std::to_string(settings.f_low) + " Hz");
    if (settings.f_high > highest)
        throw std::runtime_error("the edges are too far apart to reach up to " +
                                 std::to_string(settings.f_high) + " Hz");

    result.rms = band_rms(spectrum, settings.f_low, settings.f_high);
    result.f_low = settings.f_low;
    result.f_high = settings.f_high;
    for (double f : spectrum.frequency)
        if (f + df / 2 > settings.f_low && f - df / 2 < settings.f_high) ++result.bins;
    return result;
}

void write_spectrum(const std::string& path, const PhaseSpectrum& spectrum) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "frequency_hz,tie_psd_s2_hz,phase_psd_rad2_hz,l_dbc_hz\n";
    out.precision(8);
    for (size_t k = 0; k < spectrum.frequency.size(); ++k)
        out << spectrum.frequency[k] << ',' << spectrum.tie_psd[k] << ',' << spectrum.phase_psd[k]
            << ',' << 10 * std::log10(spectrum.phase_psd[k] / 2) << '\n';
    if (!out) throw std::runtime_error("cannot write " + path);
}

Transfer sinusoidal_transfer(const std::vector<double>& input_edges, double input_period,
                             const std::vector<double>& output_edges, double output_period,
                             double fm, double start) {
    if (!(fm > 0)) throw std::runtime_error("the modulation frequency must be positive");
    const std::vector<double> input = edge_error(input_edges, input_period);
    const std::vector<double> output = edge_error(output_edges, output_period);

    // whole modulation periods that both records cover
    const double from = std::max({start, input_edges.front(), output_edges.front()});
    const double end = std::min(input_edges.back(), output_edges.back());
    Transfer transfer;
    transfer.periods = static_cast<int>(std::floor((end - from) * fm));
    if (transfer.periods < 1) throw std::runtime_error("the edges cover no whole modulation period");
    const double to = from + transfer.periods / fm;

    const std::complex<double> in = fit_tone(input_edges, input, fm, from, to);
    const std::complex<double> out = fit_tone(output_edges, output, fm, from, to);
    transfer.input_amplitude = std::abs(in);
    transfer.output_amplitude = std::abs(out);
    if (!(transfer.input_amplitude > 1e-6 * input_period))
        throw std::runtime_error("the input shows no modulation at fm");
    const std::complex<double> ratio = out / in;
    transfer.gain = std::abs(ratio);
    transfer.phase_deg = std::arg(ratio) * 180 / M_PI;
    return transfer;
}

}  // namespace ikadro
