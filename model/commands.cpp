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
#include "chip.hpp"
#include "firmware.hpp"
#include "relock.hpp"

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

}  // namespace

// ---------------------------------------------------------------------------
// relock
// ---------------------------------------------------------------------------
// All 72 moves from the lock of the one before. Each move's relock, lock
// flag and phase settling come from measure_relock, as in the logic bench.

void run_relock(const Params& params, const Options& options) {
    allow(options, {"csv", "window", "seed", "noise", "trace"});
    const long window = whole_option(options, "window", 1024);
    const bool noise = whole_option(options, "noise", 0) != 0;
    const int hold = 64;
    if (window < 200 + 2 * hold) throw std::runtime_error("--window must hold 328 cycles or more");
    const auto moves = relock_moves();

    Chip chip(params, static_cast<std::uint64_t>(whole_option(options, "seed", 1)));
    chip.set_noise(noise);
    Bus bus(chip);
    start_automatic(bus, 16);
    std::printf("startup_cycles = %ld\n", chip.cycles());

    const std::string csv_path = text_option(options, "csv");
    std::ofstream csv;
    if (!csv_path.empty()) {
        csv.open(csv_path);
        if (!csv) throw std::runtime_error("cannot write " + csv_path);
        csv << "from,to,relock_cycles,relock_ns,flag_return_cycles,phase_settling_cycles,handover_cycles\n";
    }

    const std::string trace_path = text_option(options, "trace");
    std::ofstream trace;
    if (!trace_path.empty()) {
        trace.open(trace_path);
        if (!trace) throw std::runtime_error("cannot write " + trace_path);
        trace << "from,to,cycle,dco_cycles,phase,band,fine,status\n";
    }

    struct Worst {
        int cycles = -1;
        int from = 0;
        int to = 0;
        void take(int value, int a, int b) {
            if (value > cycles) *this = {value, a, b};
        }
    };
    Worst relock, flag, settle;
    for (const auto& [from, to] : moves) {
        const std::string name = "move " + std::to_string(from) + " to " + std::to_string(to);
        const auto each = [&, from = from, to = to](long i) {
            if (!trace) return;
            const auto& s = chip.last();
            trace << from << ',' << to << ',' << i << ',' << s.dco_cycles << ',' << s.phase << ',' << s.band << ','
                  << s.fine << ',' << bus.read(reg::status) << '\n';
        };
        const auto record = record_move(bus, to, window, each);
        const Relock figures = measure_relock(record, to, hold);
        if (figures.cycles < 0)
            throw std::runtime_error(name + " did not relock within " + std::to_string(window) + " cycles");
        if (figures.flag < 0 || figures.flag > figures.cycles)
            throw std::runtime_error(name + " lost the lock flag after its relock");
        for (size_t i = figures.cycles; i < record.size(); ++i)
            if (std::fabs(record[i].advance - to) >= 0.5)
                throw std::runtime_error(name + " lost its count after relock");

        if (csv)
            csv << from << ',' << to << ',' << figures.cycles << ',' << figures.cycles / params.f_ref * 1e9 << ','
                << figures.flag << ',' << figures.settle << ',' << figures.handover << '\n';
        relock.take(figures.cycles, from, to);
        flag.take(figures.flag, from, to);
        settle.take(figures.settle, from, to);
    }

    std::printf("moves = %zu\n", moves.size());
    std::printf("note: relock is the first cycle from the N write from which the lock flag holds and the phase, "
                "with the phase loop running, stays within one TDC step for %d cycles\n", hold);
    std::printf("flag_return_cycles = %d\n", flag.cycles);
    std::printf("flag_return_from = %d\n", flag.from);
    std::printf("flag_return_to = %d\n", flag.to);
    std::printf("phase_settling_cycles = %d\n", settle.cycles);
    std::printf("phase_settling_from = %d\n", settle.from);
    std::printf("phase_settling_to = %d\n", settle.to);
    std::printf("relock_from = %d\n", relock.from);
    std::printf("relock_to = %d\n", relock.to);
    std::printf("relock_cycles = %d\n", relock.cycles);
}

// ---------------------------------------------------------------------------
// bandwidth
// ---------------------------------------------------------------------------
// The jitter transfer from a sinusoidal reference phase modulation, on a
// locked loop with no noise, at each N and peak amplitude. Every pair
// starts from its own lock, so its figures do not depend on the order of
// the runs. Each frequency starts its modulation from zero and waits for
// the loop's slow pole before the fit.

namespace {

// Peak amplitudes in TDC steps, each with the top of its frequency grid.
// Below one step the limit cycle sets the detector's gain and the loop's
// latency sets the bandwidth, near 20 MHz, so those two are printed but kept
// out of the rows. Two steps trip the selector at 44 MHz though not at
// 33 MHz, so the row's amplitudes stop at 30 MHz, far above their -3 dB
// points.
struct Stimulus {
    double steps;
    const char* tag;
    bool row;
    double top;
    int grid;
};

constexpr Stimulus stimuli[] = {
    {0.25, "0p25step", false, 60e6, 17},
    {0.5,  "0p5step",  false, 60e6, 17},
    {1.0,  "1step",    true,  30e6, 15},
    {1.5,  "1p5step",  true,  30e6, 15},
    {2.0,  "2step",    true,  30e6, 15},
};

constexpr int transfer_ns[] = {8, 12, 16};

struct TransferPoint {
    double fm;
    double gain;
};

class TransferProbe {
public:
    TransferProbe(Chip& chip, int n, double steps) : chip_(chip), n_(n), steps_(steps) {}

    double gain(double fm) {
        const double period = 1.0 / chip_.params().f_ref;
        const double amplitude = steps_ / 8.0 * period / n_;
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
    double steps_;
};

struct LoopFigures {
    double bandwidth = 0;
    double peaking_db = 0;
    double peak_mhz = 0;
    long frequency_loop_cycles = 0;
    std::vector<TransferPoint> points;
};

// A coarse grid from 0.5 MHz with a ratio near 1.34, the peak refined
// between its neighbours and the -3 dB crossing bisected ten times, to
// about 0.03 %
LoopFigures sweep(TransferProbe& probe, double high, int grid) {
    const double low = 0.5e6;
    std::vector<TransferPoint> coarse;
    for (int i = 0; i < grid; ++i) {
        const double fm = low * std::pow(high / low, i / double(grid - 1));
        coarse.push_back({fm, probe.gain(fm)});
    }

    // peak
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

    // -3 dB crossing above the peak
    const double level = 1.0 / std::sqrt(2.0);
    size_t above = coarse.size();
    for (size_t i = top; i < coarse.size(); ++i)
        if (coarse[i].gain < level) {
            above = i;
            break;
        }
    if (above == coarse.size() || above == 0)
        throw std::runtime_error("the jitter transfer does not cross -3 dB between 0.5 and " +
                                 std::to_string(static_cast<int>(high * 1e-6)) + " MHz");
    double a = std::log(coarse[above - 1].fm), b = std::log(coarse[above].fm);
    for (int i = 0; i < 10; ++i) {
        const double middle = 0.5 * (a + b);
        if (probe.gain(std::exp(middle)) < level) b = middle;
        else a = middle;
    }

    LoopFigures figures;
    figures.bandwidth = std::exp(0.5 * (a + b));
    figures.peaking_db = 20 * std::log10(std::max(peak, 1e-12));
    figures.peak_mhz = peak_fm * 1e-6;
    figures.frequency_loop_cycles = probe.frequency_loop_cycles;
    figures.points = probe.points;
    std::sort(figures.points.begin(), figures.points.end(),
              [](const TransferPoint& x, const TransferPoint& y) { return x.fm < y.fm; });
    return figures;
}

// One N and amplitude, from its own start-up and lock
LoopFigures transfer(const Params& params, int n, const Stimulus& stimulus, bool manual, std::uint64_t seed) {
    Chip chip(params, seed);
    chip.set_noise(false);
    Bus bus(chip);
    start_locked(bus, params, n, manual);
    bus.idle(512);
    TransferProbe probe(chip, n, stimulus.steps);
    return sweep(probe, stimulus.top, stimulus.grid);
}

const Stimulus& two_steps() {
    for (const auto& stimulus : stimuli)
        if (stimulus.steps == 2.0) return stimulus;
    throw std::logic_error("no two-step stimulus");
}

double band_margin(double bandwidth) { return std::min(bandwidth - 4e6, 10e6 - bandwidth); }

}  // namespace

void run_bandwidth(const Params& params, const Options& options) {
    allow(options, {"mode", "csv", "seed"});
    const bool manual = manual_mode(options);
    note_mode(manual);
    const auto seed = static_cast<std::uint64_t>(whole_option(options, "seed", 1));
    const std::string csv_path = text_option(options, "csv");
    std::ofstream csv;
    if (!csv_path.empty()) {
        csv.open(csv_path);
        if (!csv) throw std::runtime_error("cannot write " + csv_path);
        csv << "n,steps,fm_mhz,gain_db\n";
    }

    struct Worst {
        double value;
        int n = 0;
        double steps = 0;
    };
    Worst margin{INFINITY}, low{INFINITY}, high{-INFINITY}, peaking{-INFINITY};
    double bandwidth_at_margin = 0;
    std::string tripped;

    std::printf("note: bandwidth and peaking by N and peak amplitude in TDC steps; the rows take 1 to 2 steps\n");
    for (const auto& stimulus : stimuli)
        for (int n : transfer_ns) {
            const LoopFigures figures = transfer(params, n, stimulus, manual, seed);
            const std::string tag = "n" + std::to_string(n) + "_" + stimulus.tag;
            std::printf("bandwidth_mhz_%s = %.3f\n", tag.c_str(), figures.bandwidth * 1e-6);
            std::printf("peaking_db_%s = %.3f\n", tag.c_str(), figures.peaking_db);
            std::printf("peak_mhz_%s = %.3f\n", tag.c_str(), figures.peak_mhz);
            std::printf("frequency_loop_cycles_%s = %ld\n", tag.c_str(), figures.frequency_loop_cycles);
            if (csv)
                for (const auto& point : figures.points)
                    csv << n << ',' << stimulus.steps << ',' << point.fm * 1e-6 << ','
                        << 20 * std::log10(point.gain) << '\n';
            if (!stimulus.row) continue;

            if (figures.frequency_loop_cycles > 0) tripped += (tripped.empty() ? "" : ", ") + tag;
            const double bandwidth = figures.bandwidth;
            if (band_margin(bandwidth) < margin.value) {
                margin = {band_margin(bandwidth), n, stimulus.steps};
                bandwidth_at_margin = bandwidth;
            }
            if (bandwidth < low.value) low = {bandwidth, n, stimulus.steps};
            if (bandwidth > high.value) high = {bandwidth, n, stimulus.steps};
            if (figures.peaking_db > peaking.value) peaking = {figures.peaking_db, n, stimulus.steps};
        }

    std::printf("bandwidth_low_mhz = %.3f\n", low.value * 1e-6);
    std::printf("bandwidth_low_n = %d\n", low.n);
    std::printf("bandwidth_low_steps = %g\n", low.steps);
    std::printf("bandwidth_high_mhz = %.3f\n", high.value * 1e-6);
    std::printf("bandwidth_high_n = %d\n", high.n);
    std::printf("bandwidth_high_steps = %g\n", high.steps);
    std::printf("bandwidth_n = %d\n", margin.n);
    std::printf("bandwidth_steps = %g\n", margin.steps);
    std::printf("peaking_n = %d\n", peaking.n);
    std::printf("peaking_steps = %g\n", peaking.steps);
    std::printf("bandwidth_mhz = %.3f\n", bandwidth_at_margin * 1e-6);
    std::printf("peaking_db = %.3f\n", peaking.value);
    if (!tripped.empty())
        throw std::runtime_error("the selector left the phase loop under the row's stimulus (" + tripped + ")");
}

// ---------------------------------------------------------------------------
// jitter
// ---------------------------------------------------------------------------
// Integrated jitter at N = 16 from DCO edges, once with every source on and
// once with none. The first is the row's figure, limit cycle included. The
// second has no random jitter at all, so it is printed as deterministic.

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

// Linear loop matched to the two-step bandwidth
// The bang-bang loop mixes its limit cycle with the noise, so a source's share
// cannot be read from runs with that source alone. Each share is instead the
// source's spectrum through the linear loop whose -3 dB point is the model's
// own bandwidth at N = 16 under the two-step stimulus: the DCO's noise
// through 1 - H, the reference's through H.

std::complex<double> linear_transfer(double f, double f_ref, double gain) {
    const std::complex<double> z_inverse = std::polar(1.0, -2 * M_PI * f / f_ref);
    const std::complex<double> accumulate = 1.0 / (1.0 - z_inverse);
    const std::complex<double> open = gain * (1.0 + accumulate / double(ki_share)) * z_inverse * z_inverse * accumulate;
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

    // The split's loop is matched to the two-step transfer at N = 16, the
    // same run that the bandwidth command makes
    const double bandwidth =
        transfer(params, 16, two_steps(), manual, static_cast<std::uint64_t>(whole_option(options, "seed", 1))).bandwidth;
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

    std::printf("note: jitter_ps is the run with device noise, limit cycle included, 10 kHz to 100 MHz\n");
    std::printf("record_us = %.1f\n", record_us);
    std::printf("jitter_ps = %.4f\n", total * 1e12);
    std::printf("note: deterministic_ps is the noiseless run, limit cycle and fine quantization only\n");
    std::printf("deterministic_ps = %.4f\n", deterministic * 1e12);
    std::printf("note: the random part is an estimate, each source's spectrum from the noise bench's sensitivities "
                "through the linear loop matched to split_bandwidth_mhz_n16_2step\n");
    std::printf("split_bandwidth_mhz_n16_2step = %.3f\n", bandwidth * 1e-6);
    std::printf("split_loop_gain = %.4f\n", gain);
    std::printf("random_estimate_ps = %.4f\n", std::sqrt(sum) * 1e12);
    for (const auto& [name, rms] : share) {
        std::printf("random_ps_%s = %.4f\n", name.c_str(), rms * 1e12);
        std::printf("share_pct_%s = %.2f\n", name.c_str(), sum > 0 ? 100 * rms * rms / sum : 0.0);
    }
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
