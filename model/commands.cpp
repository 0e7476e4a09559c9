// ---------------------------------------------------------------------------
// commands.cpp           runs of the model executable
// ---------------------------------------------------------------------------
#include "commands.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <vector>

#include "../measure/jitter.hpp"
#include "../measure/lock.hpp"
#include "chip.hpp"
#include "firmware.hpp"

namespace ikadro::model {

namespace {

// ---------------------------------------------------------------------------
// Options
// ---------------------------------------------------------------------------

double option(const Options& options, const std::string& key) {
    const auto found = options.find(key);
    if (found == options.end()) throw std::runtime_error("missing --" + key);
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(found->second, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != found->second.size()) throw std::runtime_error("bad value for --" + key);
    return value;
}

double option(const Options& options, const std::string& key, double fallback) {
    return options.count(key) ? option(options, key) : fallback;
}

long whole_option(const Options& options, const std::string& key, long fallback) {
    const double value = option(options, key, static_cast<double>(fallback));
    if (value != std::floor(value)) throw std::runtime_error("--" + key + " takes a whole number");
    return static_cast<long>(value);
}

std::string text_option(const Options& options, const std::string& key) {
    const auto found = options.find(key);
    return found == options.end() ? std::string() : found->second;
}

void allow(const Options& options, std::initializer_list<const char*> keys) {
    for (const auto& [key, value] : options)
        if (std::find_if(keys.begin(), keys.end(), [&](const char* k) { return key == k; }) == keys.end())
            throw std::runtime_error("unknown option --" + key);
}

bool manual_mode(const Options& options) {
    const std::string mode = text_option(options, "mode");
    if (mode.empty() || mode == "auto") return false;
    if (mode == "manual") return true;
    throw std::runtime_error("--mode takes auto or manual");
}

void note_mode(bool manual) {
    if (manual)
        std::printf("note: manual phase loop, preset and gains from the DCO table, not the automatic mode's calibration\n");
}

// Phase of one edge against a locked point, wrapped to half a cycle
double wrapped(double phase, double centre) {
    const double offset = phase - centre;
    return offset - std::floor(offset + 0.5);
}

double circular_mean(const std::vector<EdgeSample>& samples, size_t from) {
    double c = 0, s = 0;
    for (size_t i = from; i < samples.size(); ++i) {
        c += std::cos(2 * M_PI * samples[i].phase);
        s += std::sin(2 * M_PI * samples[i].phase);
    }
    const double mean = std::atan2(s, c) / (2 * M_PI);
    return mean - std::floor(mean);
}

}  // namespace

// ---------------------------------------------------------------------------
// relock
// ---------------------------------------------------------------------------
// Every ordered pair of N from 8 to 16 in one Euler circuit, so that each
// move starts from the lock of the one before.

void run_relock(const Params& params, const Options& options) {
    allow(options, {"csv", "window", "seed", "noise", "trace"});
    const long window = whole_option(options, "window", 1024);
    const bool noise = whole_option(options, "noise", 0) != 0;
    if (window < 200 + 64 + 64) throw std::runtime_error("--window must hold 328 cycles or more");

    std::vector<std::pair<int, int>> moves;
    {
        // Hierholzer on the complete directed graph of N = 8..16
        std::vector<std::vector<int>> left(17);
        for (int a = 8; a <= 16; ++a)
            for (int b = 16; b >= 8; --b)
                if (a != b) left[a].push_back(b);
        std::vector<int> stack{16}, circuit;
        while (!stack.empty()) {
            const int v = stack.back();
            if (left[v].empty()) {
                circuit.push_back(v);
                stack.pop_back();
            } else {
                stack.push_back(left[v].back());
                left[v].pop_back();
            }
        }
        std::reverse(circuit.begin(), circuit.end());
        for (size_t i = 0; i + 1 < circuit.size(); ++i) moves.push_back({circuit[i], circuit[i + 1]});
    }
    if (moves.size() != 72) throw std::runtime_error("move list is not complete");

    Chip chip(params, static_cast<std::uint64_t>(whole_option(options, "seed", 1)));
    chip.set_noise(noise);
    Bus bus(chip);
    start_automatic(bus, 16);
    std::printf("startup_cycles = %ld\n", chip.cycles());

    std::vector<EdgeSample> samples;
    chip.on_edge = [&](const EdgeSample& sample) { samples.push_back(sample); };

    const std::string csv_path = text_option(options, "csv");
    std::ofstream csv;
    if (!csv_path.empty()) {
        csv.open(csv_path);
        if (!csv) throw std::runtime_error("cannot write " + csv_path);
        csv << "from,to,relock_cycles,relock_ns\n";
    }

    const std::string trace_path = text_option(options, "trace");
    std::ofstream trace;
    if (!trace_path.empty()) {
        trace.open(trace_path);
        if (!trace) throw std::runtime_error("cannot write " + trace_path);
        trace << "from,to,cycle,dco_cycles,phase,band,fine,status\n";
    }

    int worst = -1;
    std::pair<int, int> worst_move{0, 0};
    for (const auto& [from, to] : moves) {
        samples.clear();
        bus.write(reg::n, static_cast<std::uint16_t>(to));
        for (long i = 1; i < window; ++i) {
            bus.idle();
            if (trace) {
                const auto& s = chip.last();
                trace << from << ',' << to << ',' << i << ',' << s.dco_cycles << ',' << s.phase << ','
                      << s.band << ',' << s.fine << ',' << bus.read(reg::status) << '\n';
            }
        }

        const size_t hold = 64;
        const double centre = circular_mean(samples, samples.size() - hold);
        // A cycle with the wrong count is out of lock whatever its phase,
        // because a wrong harmonic holds the phase as well
        std::vector<double> error;
        for (const auto& sample : samples)
            error.push_back(sample.dco_cycles == to ? wrapped(sample.phase, centre) : 1.0);
        const int lock = lock_cycle(error, 1.0 / 8.0, static_cast<int>(hold));
        if (lock < 0)
            throw std::runtime_error("move " + std::to_string(from) + " to " + std::to_string(to) +
                                     " did not lock within " + std::to_string(window) + " cycles");
        for (size_t i = lock; i < samples.size(); ++i)
            if (samples[i].dco_cycles != to)
                throw std::runtime_error("move " + std::to_string(from) + " to " + std::to_string(to) +
                                         " lost its count after lock");
        if (!(bus.read(reg::status) & status::locked))
            throw std::runtime_error("move " + std::to_string(from) + " to " + std::to_string(to) +
                                     " ended without the locked flag");
        if (csv) csv << from << ',' << to << ',' << lock << ',' << lock / params.f_ref * 1e9 << '\n';
        if (lock > worst) {
            worst = lock;
            worst_move = {from, to};
        }
    }

    std::printf("moves = %zu\n", moves.size());
    std::printf("relock_from = %d\n", worst_move.first);
    std::printf("relock_to = %d\n", worst_move.second);
    std::printf("relock_cycles = %d\n", worst);
}

// ---------------------------------------------------------------------------
// bandwidth
// ---------------------------------------------------------------------------
// The jitter transfer from a reference phase modulation of two TDC steps
// peak, on a locked loop with no noise. Each frequency starts its
// modulation from zero and waits for the loop's slow pole before the fit.

namespace {

struct TransferPoint {
    double fm;
    double gain;
};

class TransferProbe {
public:
    TransferProbe(Chip& chip, int n) : chip_(chip), n_(n) {}

    double gain(double fm) {
        const double period = 1.0 / chip_.params().f_ref;
        const double amplitude = 2.0 / 8.0 * period / n_;
        const long settle = 512;
        const long periods = std::max(4L, static_cast<long>(std::ceil(1024 * period * fm)));
        const long length = static_cast<long>(std::ceil(periods / (fm * period))) + 8;

        chip_.set_modulation(amplitude, fm);
        std::vector<double> reference, output;
        for (long i = 0; i < settle + length; ++i) {
            if (i == settle) {
                chip_.record_reference(&reference);
                chip_.dco().record_edges(&output);
            }
            chip_.cycle();
            if (!(chip_.logic().read(reg::status) & status::phase_loop)) ++frequency_loop_cycles;
        }
        chip_.record_reference(nullptr);
        chip_.dco().record_edges(nullptr);
        chip_.set_modulation(0, 0);

        const Transfer transfer =
            sinusoidal_transfer(reference, period, output, period / n_, fm, reference.front());
        points.push_back({fm, transfer.gain});
        return transfer.gain;
    }

    std::vector<TransferPoint> points;
    long frequency_loop_cycles = 0;

private:
    Chip& chip_;
    int n_;
};

struct LoopFigures {
    double bandwidth;
    double peaking_db;
    double peak_mhz;
};

LoopFigures sweep(TransferProbe& probe) {
    const double low = 0.5e6, high = 30e6;
    const int grid = 15;
    std::vector<TransferPoint> coarse;
    for (int i = 0; i < grid; ++i) {
        const double fm = low * std::pow(high / low, i / double(grid - 1));
        coarse.push_back({fm, probe.gain(fm)});
    }

    // peak, refined on a finer grid between its neighbours
    size_t top = 0;
    for (size_t i = 1; i < coarse.size(); ++i)
        if (coarse[i].gain > coarse[top].gain) top = i;
    double peak = coarse[top].gain, peak_fm = coarse[top].fm;
    if (top > 0 && top + 1 < coarse.size()) {
        const double a = std::log(coarse[top - 1].fm), b = std::log(coarse[top + 1].fm);
        for (int i = 1; i < 8; ++i) {
            const double fm = std::exp(a + (b - a) * i / 8.0);
            const double gain = probe.gain(fm);
            if (gain > peak) {
                peak = gain;
                peak_fm = fm;
            }
        }
    }

    // -3 dB crossing above the peak, by bisection in log frequency
    const double level = 1.0 / std::sqrt(2.0);
    size_t above = coarse.size();
    for (size_t i = top; i < coarse.size(); ++i)
        if (coarse[i].gain < level) {
            above = i;
            break;
        }
    if (above == coarse.size() || above == 0)
        throw std::runtime_error("the jitter transfer does not cross -3 dB between 0.5 and 30 MHz");
    double a = std::log(coarse[above - 1].fm), b = std::log(coarse[above].fm);
    for (int i = 0; i < 10; ++i) {
        const double middle = 0.5 * (a + b);
        if (probe.gain(std::exp(middle)) < level) b = middle;
        else a = middle;
    }
    return {std::exp(0.5 * (a + b)), 20 * std::log10(std::max(peak, 1e-12)), peak_fm * 1e-6};
}

}  // namespace

void run_bandwidth(const Params& params, const Options& options) {
    allow(options, {"mode", "csv", "seed"});
    const bool manual = manual_mode(options);
    note_mode(manual);
    const std::string csv_path = text_option(options, "csv");
    std::ofstream csv;
    if (!csv_path.empty()) {
        csv.open(csv_path);
        if (!csv) throw std::runtime_error("cannot write " + csv_path);
        csv << "n,fm_mhz,gain_db\n";
    }

    double worst_bandwidth = 0, worst_margin = INFINITY, worst_peaking = -INFINITY;
    int worst_bandwidth_n = 0, worst_peaking_n = 0;
    for (int n : {8, 12, 16}) {
        Chip chip(params, static_cast<std::uint64_t>(whole_option(options, "seed", 1)));
        chip.set_noise(false);
        Bus bus(chip);
        start_locked(bus, params, n, manual);
        bus.idle(512);

        TransferProbe probe(chip, n);
        const LoopFigures figures = sweep(probe);
        std::printf("bandwidth_mhz_n%d = %.3f\n", n, figures.bandwidth * 1e-6);
        std::printf("peaking_db_n%d = %.3f\n", n, figures.peaking_db);
        std::printf("peak_mhz_n%d = %.3f\n", n, figures.peak_mhz);
        std::printf("frequency_loop_cycles_n%d = %ld\n", n, probe.frequency_loop_cycles);
        if (csv) {
            auto points = probe.points;
            std::sort(points.begin(), points.end(),
                      [](const TransferPoint& x, const TransferPoint& y) { return x.fm < y.fm; });
            for (const auto& point : points)
                csv << n << ',' << point.fm * 1e-6 << ',' << 20 * std::log10(point.gain) << '\n';
        }

        const double margin = std::min(figures.bandwidth - 4e6, 10e6 - figures.bandwidth);
        if (margin < worst_margin) {
            worst_margin = margin;
            worst_bandwidth = figures.bandwidth;
            worst_bandwidth_n = n;
        }
        if (figures.peaking_db > worst_peaking) {
            worst_peaking = figures.peaking_db;
            worst_peaking_n = n;
        }
    }
    std::printf("bandwidth_n = %d\n", worst_bandwidth_n);
    std::printf("peaking_n = %d\n", worst_peaking_n);
    std::printf("bandwidth_mhz = %.3f\n", worst_bandwidth * 1e-6);
    std::printf("peaking_db = %.3f\n", worst_peaking);
}

// ---------------------------------------------------------------------------
// jitter
// ---------------------------------------------------------------------------
// Integrated jitter at N = 16 from DCO edges, with every source on, then
// each source alone, then none. The noiseless run's figure is the bang-bang
// limit cycle and fine-code quantization only, so it is printed as
// deterministic and never as random jitter.

namespace {

double record_us = 0;

double jitter_run(const Params& params, const Options& options, bool manual,
                  const std::vector<std::string>& on, bool reference, const std::string& psd) {
    const int n = 16;
    const long edges = whole_option(options, "edges", 1L << 20) + 2048;
    Chip chip(params, static_cast<std::uint64_t>(whole_option(options, "seed", 1)));
    chip.set_noise(false);
    for (const auto& group : on) chip.dco().set_noise(group, true);
    chip.set_reference_noise(reference);
    Bus bus(chip);
    start_locked(bus, params, n, manual);
    bus.idle(2048);

    std::vector<double> times;
    times.reserve(edges + 64);
    chip.dco().record_edges(&times);
    while (static_cast<long>(times.size()) < edges) chip.cycle();
    chip.dco().record_edges(nullptr);

    const JitterResult result = integrated_jitter(times, 1.0 / (n * params.f_ref));
    record_us = (times.back() - times.front()) * 1e6;
    if (!psd.empty()) write_spectrum(psd, result.spectrum);
    return result.rms;
}

// Linear loop matched to the measured bandwidth
// The bang-bang loop mixes its limit cycle with the noise, so a source's share
// cannot be read from runs with that source alone. Each share is instead the
// source's spectrum through the linear loop whose -3 dB point is the model's
// own measured bandwidth at N = 16: the DCO's noise through 1 - H, the
// reference's through H.

std::complex<double> linear_transfer(double f, double f_ref, double gain) {
    const std::complex<double> z_inverse = std::polar(1.0, -2 * M_PI * f / f_ref);
    const std::complex<double> accumulate = 1.0 / (1.0 - z_inverse);
    const std::complex<double> open = gain * (1.0 + accumulate / 64.0) * z_inverse * z_inverse * accumulate;
    return open / (1.0 + open);
}

double matched_gain(double bandwidth, double f_ref) {
    double low = 1e-4, high = 2.0;
    for (int i = 0; i < 60; ++i) {
        const double middle = std::sqrt(low * high);
        if (std::abs(linear_transfer(bandwidth, f_ref, middle)) < 1 / std::sqrt(2.0)) low = middle;
        else high = middle;
    }
    return std::sqrt(low * high);
}

// rms jitter of a one-sided TIE density through a weight, 10 kHz to 100 MHz
template <typename Density, typename Weight>
double band_jitter(Density density, Weight weight) {
    const double f_low = 10e3, f_high = 100e6;
    const int points = 4000;
    double sum = 0;
    for (int i = 0; i < points; ++i) {
        const double a = f_low * std::pow(f_high / f_low, double(i) / points);
        const double b = f_low * std::pow(f_high / f_low, double(i + 1) / points);
        const double f = std::sqrt(a * b);
        sum += density(f) * weight(f) * (b - a);
    }
    return std::sqrt(sum);
}

}  // namespace

void run_jitter(const Params& params, const Options& options) {
    allow(options, {"mode", "seed", "psd", "edges"});
    if (!params.has_noise) throw std::runtime_error("the parameter file holds no noise, so it gives no jitter");
    const bool manual = manual_mode(options);
    note_mode(manual);
    std::vector<std::string> groups;
    for (const auto& source : params.sources) groups.push_back(source.name);

    const double total = jitter_run(params, options, manual, groups, true, text_option(options, "psd"));
    const double deterministic = jitter_run(params, options, manual, {}, false, "");

    // bandwidth of the noiseless loop at N = 16
    const int n = 16;
    Chip chip(params, static_cast<std::uint64_t>(whole_option(options, "seed", 1)));
    chip.set_noise(false);
    Bus bus(chip);
    start_locked(bus, params, n, manual);
    bus.idle(512);
    TransferProbe probe(chip, n);
    const double bandwidth = sweep(probe).bandwidth;
    const double gain = matched_gain(bandwidth, params.f_ref);

    // L(f) = c f0^2/f^2 + d f0^2/f^3 gives a TIE density 2 L / (2 pi f0)^2
    const auto rejected = [&](double f) { return std::norm(1.0 - linear_transfer(f, params.f_ref, gain)); };
    const auto passed = [&](double f) { return std::norm(linear_transfer(f, params.f_ref, gain)); };
    std::vector<std::pair<std::string, double>> share;
    for (const auto& source : params.sources) {
        const auto density = [&](double f) {
            return (source.white_share * params.white_c / (f * f) +
                    source.flicker_share * params.flicker_d / (f * f * f)) / (2 * M_PI * M_PI);
        };
        share.push_back({source.name, band_jitter(density, rejected)});
    }
    const auto reference = [&](double) { return 2 * params.noise_ref * params.noise_ref / params.f_ref; };
    share.push_back({"reference", band_jitter(reference, passed)});
    double sum = 0;
    for (const auto& entry : share) sum += entry.second * entry.second;

    std::printf("note: random jitter is an estimate from the noise bench's sensitivities, integrated 10 kHz to 100 MHz\n");
    std::printf("record_us = %.1f\n", record_us);
    std::printf("jitter_ps = %.4f\n", total * 1e12);
    std::printf("note: each source's part is its spectrum through the linear loop of the measured bandwidth\n");
    std::printf("linear_bandwidth_mhz = %.3f\n", bandwidth * 1e-6);
    std::printf("random_estimate_ps = %.4f\n", std::sqrt(sum) * 1e12);
    for (const auto& [name, rms] : share) {
        std::printf("random_ps_%s = %.4f\n", name.c_str(), rms * 1e12);
        std::printf("share_pct_%s = %.2f\n", name.c_str(), sum > 0 ? 100 * rms * rms / sum : 0.0);
    }
    std::printf("note: the noiseless run has no random jitter, its figure is the deterministic limit cycle\n");
    std::printf("deterministic_ps = %.4f\n", deterministic * 1e12);
}

// ---------------------------------------------------------------------------
// agree
// ---------------------------------------------------------------------------
// The transistor deck's case. A first run finds the phase at the first
// judged edge with the ring started at dco_phase0, and the second starts
// the ring shifted so that this edge sees the requested error. Both runs
// are open loop up to that edge, so the shift is exact.

namespace {

struct AgreeRun {
    std::vector<EdgeSample> samples;
    long first = 0;
};

AgreeRun agree_run(const Params& params, const ManualCase& manual, int n, double offset_hz,
                   double shift, long edges) {
    Chip chip(params);
    chip.set_noise(false);
    const auto& curve = params.curve(manual.band);
    chip.dco().set_offset(n * params.f_ref + offset_hz - curve.frequency(preset_code(manual.fine_q88)));
    chip.dco().set_start_shift(shift);

    AgreeRun run;
    chip.on_edge = [&](const EdgeSample& sample) { run.samples.push_back(sample); };
    Bus bus(chip);
    run.first = start_manual(bus, manual);
    bus.idle(edges + 1);
    return run;
}

}  // namespace

void run_agree(const Params& params, const Options& options) {
    allow(options, {"band", "fine-q88", "target", "kp-q12", "ki-q12", "offset-hz", "start-ps", "edges",
                    "csv", "n", "kdco-hz"});
    ManualCase manual;
    manual.band = static_cast<int>(whole_option(options, "band", -1));
    manual.fine_q88 = static_cast<int>(whole_option(options, "fine-q88", -1));
    manual.target = static_cast<int>(whole_option(options, "target", -1));
    manual.kp_q12 = static_cast<int>(whole_option(options, "kp-q12", -1));
    manual.ki_q12 = static_cast<int>(whole_option(options, "ki-q12", -1));
    if (manual.band < 0 || manual.band >= bands || manual.fine_q88 < 0 || manual.fine_q88 > 0xffff ||
        manual.target < 0 || manual.target > 7 || manual.kp_q12 < 0 || manual.kp_q12 > 0xffff ||
        manual.ki_q12 < 0 || manual.ki_q12 > 0xffff)
        throw std::runtime_error("agree needs --band --fine-q88 --target --kp-q12 --ki-q12 in range");
    const int n = static_cast<int>(whole_option(options, "n", 16));
    const double offset = option(options, "offset-hz");
    const double start = option(options, "start-ps") * 1e-12;
    const long edges = whole_option(options, "edges", 0);
    const std::string csv_path = text_option(options, "csv");
    if (edges < 2) throw std::runtime_error("--edges must be 2 or more");
    if (csv_path.empty()) throw std::runtime_error("missing --csv");

    // The transistor deck's own gain about the preset, where it measured one
    // that the table's fit does not hold to a few percent
    Params local = params;
    if (options.count("kdco-hz")) {
        const double kdco = option(options, "kdco-hz");
        if (!(kdco > 0)) throw std::runtime_error("--kdco-hz must be positive");
        const double code = preset_code(manual.fine_q88);
        const double at_code = params.curve(manual.band).frequency(code);
        local.band[manual.band] = {at_code - kdco * code, at_code + kdco * (128 - code),
                                   at_code + kdco * (255 - code)};
        std::printf("kdco_mhz_per_lsb = %.4f\n", kdco * 1e-6);
    }

    const AgreeRun probe = agree_run(local, manual, n, offset, 0.0, 0);
    const EdgeSample& seen = probe.samples.at(probe.first);
    const double shift = start / seen.period - seen.error_cycles(manual.target);
    const AgreeRun run = agree_run(local, manual, n, offset, shift, edges);
    const double initial = run.samples.at(run.first).error(manual.target);
    if (std::fabs(initial - start) > 0.01e-12)
        throw std::runtime_error("the start error could not be set");

    std::ofstream csv(csv_path);
    if (!csv) throw std::runtime_error("cannot write " + csv_path);
    csv << "time_ns,error_ps,dco_cycles\n";
    double tail = 0;
    const long hold = std::min(32L, edges);
    for (long i = 0; i < edges; ++i) {
        const EdgeSample& sample = run.samples.at(run.first + i);
        const EdgeSample& next = run.samples.at(run.first + i + 1);
        const double error = sample.error(manual.target);
        if (i >= edges - hold) tail += error;
        char line[96];
        std::snprintf(line, sizeof line, "%.6f,%.4f,%ld\n", sample.time * 1e9, error * 1e12, next.dco_cycles);
        csv << line;
    }
    std::printf("preset_code = %d\n", preset_code(manual.fine_q88));
    std::printf("dco_offset_mhz = %.4f\n", offset * 1e-6);
    std::printf("initial_error_ps = %.3f\n", initial * 1e12);
    std::printf("final_error_ps = %.3f\n", tail / hold * 1e12);
    std::printf("edges = %ld\n", edges);
}

}  // namespace ikadro::model
