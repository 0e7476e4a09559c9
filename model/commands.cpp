// ---------------------------------------------------------------------------
// commands.cpp           runs of the model executable
// ---------------------------------------------------------------------------
#include "commands.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <functional>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "../measure/jitter.hpp"
#include "chip.hpp"
#include "firmware.hpp"
#include "relock.hpp"
#include "supply.hpp"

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
// locked loop with no noise, at each N, peak amplitude and sub-code offset
// of the lock point. Every frequency builds its chip afresh and starts from
// its own lock, so no figure depends on the order of the runs or on a trip
// before it. Each frequency starts its modulation from zero and waits for
// the loop's slow pole before the fit.

namespace {

// Peak amplitudes in TDC steps, each with the top of its frequency grid.
// Below one step the limit cycle sets the detector's gain and the loop's
// latency sets the bandwidth, near 20 MHz, so those two are printed but kept
// out of the rows. From a clean lock two steps trip the selector from about
// 26 MHz up, so that grid stops at 20 MHz, twice the row's upper limit, and
// the lowest trip above it is searched for and printed.
struct Stimulus {
    double steps;
    const char* tag;
    bool row;
    double top;
    int grid;
    bool trip_search;
};

constexpr Stimulus stimuli[] = {
    {0.25, "0p25step", false, 60e6, 17, false},
    {0.5,  "0p5step",  false, 60e6, 17, false},
    {1.0,  "1step",    true,  30e6, 15, false},
    {1.5,  "1p5step",  true,  30e6, 15, false},
    {2.0,  "2step",    true,  20e6, 14, true},
};

constexpr int transfer_ns[] = {8, 12, 16};
constexpr int offset_eighths = 8;

// Trip search above the grid
constexpr double trip_ceiling = 60e6;
constexpr double trip_ratio = 1.02;
constexpr int trip_starts = 8;

struct TransferPoint {
    double fm;
    double gain;
};

struct CodePoint {
    int band = 0;
    double fine = 0;
};

// Mean fine code over the next cycles, and the band at their end
CodePoint mean_code(Bus& bus, long cycles) {
    double sum = 0;
    for (long i = 0; i < cycles; ++i) {
        bus.idle();
        sum += bus.chip().last().fine;
    }
    return {bus.chip().last().band, sum / cycles};
}

// The DCO's frequency offset by eighths of a code at the locked code, with
// the DCO gain unchanged, as a supply change of a fraction of a millivolt
// gives. The loop then locks again a fraction of a code away.
void offset_lock(Bus& bus, int n, int eighths) {
    const CodePoint locked = mean_code(bus, 512);
    const auto& curve = bus.chip().params().curve(locked.band);
    bus.chip().dco().set_offset(eighths / 8.0 * curve.slope(locked.fine));
    bus.idle(512);
    wait_locked(bus, n, 8192);
}

// A case's setup runs on the locked chip before the settling cycles
using Setup = std::function<void(Bus&)>;

class TransferProbe {
public:
    TransferProbe(const Params& params, int n, double steps, bool manual, std::uint64_t seed, Setup setup)
        : params_(params), n_(n), steps_(steps), manual_(manual), seed_(seed), setup_(std::move(setup)) {}

    double gain(double fm) {
        const auto chip = locked_chip(0);
        const double period = 1.0 / params_.f_ref;
        const long settle = 512;
        std::vector<double> reference, output;
        long left = 0;

        chip->set_modulation(amplitude(), fm);
        for (long i = 0; i < settle + length(fm); ++i) {
            if (i == settle) {
                chip->record_reference(&reference);
                chip->dco().record_edges(&output);
            }
            chip->cycle();
            if (!in_phase_loop(*chip)) ++left;
        }
        chip->record_reference(nullptr);
        chip->dco().record_edges(nullptr);
        if (left > 0) trips.push_back(fm);
        frequency_loop_cycles += left;

        const Transfer transfer =
            sinusoidal_transfer(reference, period, output, period / n_, fm, reference.front());
        points.push_back({fm, transfer.gain});
        return transfer.gain;
    }

    // The same run without the fit, the modulation started on each of
    // trip_starts consecutive cycles, which covers the limit cycle's phases
    bool trips_at(double fm) {
        for (int start = 0; start < trip_starts; ++start) {
            const auto chip = locked_chip(start);
            chip->set_modulation(amplitude(), fm);
            for (long i = 0; i < 512 + length(fm); ++i) {
                chip->cycle();
                if (!in_phase_loop(*chip)) return true;
            }
        }
        return false;
    }

    std::vector<TransferPoint> points;
    long frequency_loop_cycles = 0;
    std::vector<double> trips;       // modulation frequencies that left the phase loop

private:
    std::unique_ptr<Chip> locked_chip(long delay) {
        auto chip = std::make_unique<Chip>(params_, seed_);
        chip->set_noise(false);
        Bus bus(*chip);
        start_locked(bus, params_, n_, manual_);
        if (setup_) setup_(bus);
        bus.idle(512 + delay);
        return chip;
    }

    double amplitude() const { return steps_ / 8.0 / (params_.f_ref * n_); }

    long length(double fm) const {
        const double period = 1.0 / params_.f_ref;
        const long periods = std::max(4L, static_cast<long>(std::ceil(1024 * period * fm)));
        return static_cast<long>(std::ceil(periods / (fm * period))) + 8;
    }

    static bool in_phase_loop(Chip& chip) { return chip.logic().read(reg::status) & status::phase_loop; }

    const Params& params_;
    int n_;
    double steps_;
    bool manual_;
    std::uint64_t seed_;
    Setup setup_;
};

struct LoopFigures {
    double bandwidth = 0;
    double peaking_db = 0;
    double peak_mhz = 0;
    long frequency_loop_cycles = 0;
    std::vector<TransferPoint> points;
    std::vector<double> trips;
};

// A coarse grid from 0.5 MHz with a ratio near 1.33, the peak refined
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
    figures.trips = probe.trips;
    std::sort(figures.points.begin(), figures.points.end(),
              [](const TransferPoint& x, const TransferPoint& y) { return x.fm < y.fm; });
    return figures;
}

// Lowest frequency of the grid top times 1.02^k, k from 1, below the limit
// that trips the selector; 0 when none does
double lowest_trip(TransferProbe& probe, double top, double below) {
    for (int k = 1;; ++k) {
        const double fm = top * std::pow(trip_ratio, k);
        if (fm >= below) return 0;
        if (probe.trips_at(fm)) return fm;
    }
}

// One N and amplitude, from its own start-up and lock
LoopFigures transfer(const Params& params, int n, const Stimulus& stimulus, bool manual, std::uint64_t seed,
                     const Setup& setup = nullptr) {
    TransferProbe probe(params, n, stimulus.steps, manual, seed, setup);
    return sweep(probe, stimulus.top, stimulus.grid);
}

const Stimulus& two_steps() {
    for (const auto& stimulus : stimuli)
        if (stimulus.steps == 2.0) return stimulus;
    throw std::logic_error("no two-step stimulus");
}

double band_margin(double bandwidth) { return std::min(bandwidth - 4e6, 10e6 - bandwidth); }

Setup offset_setup(int n, int eighths) {
    if (eighths == 0) return nullptr;
    return [n, eighths](Bus& bus) { offset_lock(bus, n, eighths); };
}

std::string trip_list(const std::vector<double>& trips) {
    std::string at;
    for (const double fm : trips) {
        char text[24];
        std::snprintf(text, sizeof text, "%s%.2f", at.empty() ? "" : " and ", fm * 1e-6);
        at += text;
    }
    return at + " MHz";
}

}  // namespace

TransferFigures measure_transfer(const Params& params, int n, double steps, std::uint64_t seed) {
    for (const auto& stimulus : stimuli) {
        if (stimulus.steps != steps) continue;
        const LoopFigures figures = transfer(params, n, stimulus, false, seed);
        return {figures.bandwidth, figures.peaking_db, figures.frequency_loop_cycles};
    }
    throw std::invalid_argument("no stimulus of " + std::to_string(steps) + " steps");
}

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
        csv << "n,steps,offset_eighths,fm_mhz,gain_db\n";
    }

    struct Worst {
        double value;
        int n = 0;
        double steps = 0;
        int offset = 0;
    };
    Worst margin{INFINITY}, low{INFINITY}, high{-INFINITY}, peaking{-INFINITY};
    double bandwidth_at_margin = 0;
    std::vector<Worst> offset_low(offset_eighths, {INFINITY}), offset_high(offset_eighths, {-INFINITY}),
        offset_peaking(offset_eighths, {-INFINITY});
    std::string tripped;

    std::printf("note: bandwidth and peaking by N, peak amplitude in TDC steps and sub-code offset; the rows take "
                "1 to 2 steps at every offset\n");
    std::printf("note: an offset of k eighths is the DCO's frequency offset by k/8 of the DCO gain at the locked "
                "code, the gain unchanged, applied after lock; the loop locks again before the sweep\n");
    for (const auto& stimulus : stimuli)
        for (int offset = 0; offset < (stimulus.row ? offset_eighths : 1); ++offset)
            for (int n : transfer_ns) {
                const LoopFigures figures = transfer(params, n, stimulus, manual, seed, offset_setup(n, offset));
                std::string tag = "n" + std::to_string(n) + "_" + stimulus.tag;
                if (offset > 0) tag += "_offset" + std::to_string(offset);
                std::printf("bandwidth_mhz_%s = %.3f\n", tag.c_str(), figures.bandwidth * 1e-6);
                std::printf("peaking_db_%s = %.3f\n", tag.c_str(), figures.peaking_db);
                if (offset == 0) {
                    std::printf("peak_mhz_%s = %.3f\n", tag.c_str(), figures.peak_mhz);
                    std::printf("frequency_loop_cycles_%s = %ld\n", tag.c_str(), figures.frequency_loop_cycles);
                }
                if (csv)
                    for (const auto& point : figures.points)
                        csv << n << ',' << stimulus.steps << ',' << offset << ',' << point.fm * 1e-6 << ','
                            << 20 * std::log10(point.gain) << '\n';
                if (!stimulus.row) continue;

                if (figures.frequency_loop_cycles > 0)
                    tripped += (tripped.empty() ? "" : ", ") + tag + " at " + trip_list(figures.trips);
                const double bandwidth = figures.bandwidth;
                const Worst here_bandwidth{bandwidth, n, stimulus.steps, offset};
                const Worst here_peaking{figures.peaking_db, n, stimulus.steps, offset};
                if (band_margin(bandwidth) < margin.value) {
                    margin = {band_margin(bandwidth), n, stimulus.steps, offset};
                    bandwidth_at_margin = bandwidth;
                }
                if (bandwidth < low.value) low = here_bandwidth;
                if (bandwidth > high.value) high = here_bandwidth;
                if (figures.peaking_db > peaking.value) peaking = here_peaking;
                if (bandwidth < offset_low[offset].value) offset_low[offset] = here_bandwidth;
                if (bandwidth > offset_high[offset].value) offset_high[offset] = here_bandwidth;
                if (figures.peaking_db > offset_peaking[offset].value) offset_peaking[offset] = here_peaking;
            }

    for (int offset = 0; offset < offset_eighths; ++offset) {
        std::printf("bandwidth_low_mhz_offset%d = %.3f\n", offset, offset_low[offset].value * 1e-6);
        std::printf("bandwidth_high_mhz_offset%d = %.3f\n", offset, offset_high[offset].value * 1e-6);
        std::printf("peaking_db_offset%d = %.3f\n", offset, offset_peaking[offset].value);
    }
    const auto print_worst = [](const char* name, const Worst& worst) {
        std::printf("%s_n = %d\n", name, worst.n);
        std::printf("%s_steps = %g\n", name, worst.steps);
        std::printf("%s_offset_eighths = %d\n", name, worst.offset);
    };
    std::printf("bandwidth_low_mhz = %.3f\n", low.value * 1e-6);
    print_worst("bandwidth_low", low);
    std::printf("bandwidth_high_mhz = %.3f\n", high.value * 1e-6);
    print_worst("bandwidth_high", high);
    print_worst("bandwidth", margin);
    print_worst("peaking", peaking);
    std::printf("bandwidth_mhz = %.3f\n", bandwidth_at_margin * 1e-6);
    std::printf("peaking_db = %.3f\n", peaking.value);
    if (!tripped.empty())
        throw std::runtime_error("the selector left the phase loop under the row's stimulus (" + tripped + ")");

    // Lowest trip above a grid that stops short of it, least over N and
    // offsets. The walk of a later pair stops at the least found so far.
    const std::clock_t search_begin = std::clock();
    for (const auto& stimulus : stimuli) {
        if (!stimulus.trip_search) continue;
        Worst trip{trip_ceiling};
        for (int offset = 0; offset < offset_eighths; ++offset)
            for (int n : transfer_ns) {
                TransferProbe probe(params, n, stimulus.steps, manual, seed, offset_setup(n, offset));
                const double fm = lowest_trip(probe, stimulus.top, trip.value);
                if (fm > 0) trip = {fm, n, stimulus.steps, offset};
            }
        const std::string tag = stimulus.tag;
        if (trip.n == 0) {
            std::printf("note: no selector trip under %s from %g to %g MHz\n", tag.c_str(), stimulus.top * 1e-6,
                        trip_ceiling * 1e-6);
            continue;
        }
        std::printf("note: selector_trip_mhz_%s is the lowest of %g MHz times 1.02^k that leaves the phase loop "
                    "from a clean lock, the modulation started on each of %d cycles\n",
                    tag.c_str(), stimulus.top * 1e-6, trip_starts);
        std::printf("selector_trip_mhz_%s = %.3f\n", tag.c_str(), trip.value * 1e-6);
        std::printf("selector_trip_n_%s = %d\n", tag.c_str(), trip.n);
        std::printf("selector_trip_offset_eighths_%s = %d\n", tag.c_str(), trip.offset);
    }
    std::printf("selector_trip_cpu_s = %.2f\n", double(std::clock() - search_begin) / CLOCKS_PER_SEC);
}

// ---------------------------------------------------------------------------
// jitter
// ---------------------------------------------------------------------------
// Integrated jitter at N = 16 from DCO edges, once with every source on and
// once with none. The first is the row's figure, limit cycle included. The
// second has no random jitter at all, so it is printed as deterministic.

namespace {

double record_us = 0;

// held, when given, tells whether the lock flag and the count of N held
// in every cycle of the record
double jitter_run(const Params& params, const Options& options, bool manual,
                  const std::vector<std::string>& on, bool reference, const std::string& psd,
                  const std::function<void(Chip&)>& setup = nullptr, bool* held = nullptr) {
    const int n = 16;
    const long edges = whole_option(options, "edges", 1L << 20) + 2048;
    Chip chip(params, static_cast<std::uint64_t>(whole_option(options, "seed", 1)));
    chip.set_noise(false);
    for (const auto& group : on) chip.dco().set_noise(group, true);
    chip.set_reference_noise(reference);
    Bus bus(chip);
    start_locked(bus, params, n, manual);
    if (setup) setup(chip);
    bus.idle(2048);

    std::vector<double> times;
    times.reserve(edges + 64);
    chip.dco().record_edges(&times);
    if (held) *held = true;
    while (static_cast<long>(times.size()) < edges) {
        chip.cycle();
        if (held && (!(chip.logic().read(reg::status) & status::locked) || !chip.last().counts(n))) *held = false;
    }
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

// ---------------------------------------------------------------------------
// supply and drift
// ---------------------------------------------------------------------------
// Both cases start from calibration and lock at N = 16 in the automatic
// mode, with no noise, and move the ring through the DCO's frequency
// offset. A supply step is a step of the pushing times the step, applied
// half a reference cycle before cycle 0. A drift is a ramp of the frequency
// change that moves the locked code by the given codes on the band's
// measured curve, slow against the loop.

namespace {

constexpr int case_n = 16;
constexpr int case_hold = 64;
constexpr long case_settle = 512;

// Worst bandwidth and peaking of the row's stimuli at each N, the case's
// setup run from each pair's own lock
struct RowPoint {
    double bandwidth = 0;
    int bandwidth_n = 0;
    double bandwidth_steps = 0;
    double low = INFINITY;
    double high = -INFINITY;
    double peaking = -INFINITY;
    int peaking_n = 0;
    double peaking_steps = 0;
    std::string tripped;
};

RowPoint row_point(const Params& params, const std::vector<int>& ns, const std::function<void(Bus&, int)>& setup,
                   std::uint64_t seed) {
    RowPoint point;
    double margin = INFINITY;
    for (const auto& stimulus : stimuli) {
        if (!stimulus.row) continue;
        for (int n : ns) {
            const LoopFigures figures =
                transfer(params, n, stimulus, false, seed, [&, n](Bus& bus) { setup(bus, n); });
            const std::string tag = "n" + std::to_string(n) + "_" + stimulus.tag;
            if (figures.frequency_loop_cycles > 0)
                point.tripped += (point.tripped.empty() ? "" : ", ") + tag + " at " + trip_list(figures.trips);
            if (band_margin(figures.bandwidth) < margin) {
                margin = band_margin(figures.bandwidth);
                point.bandwidth = figures.bandwidth;
                point.bandwidth_n = n;
                point.bandwidth_steps = stimulus.steps;
            }
            point.low = std::min(point.low, figures.bandwidth);
            point.high = std::max(point.high, figures.bandwidth);
            if (figures.peaking_db > point.peaking) {
                point.peaking = figures.peaking_db;
                point.peaking_n = n;
                point.peaking_steps = stimulus.steps;
            }
        }
    }
    return point;
}

void print_row_point(const std::string& prefix, const RowPoint& point) {
    std::printf("%s_bandwidth_mhz = %.3f\n", prefix.c_str(), point.bandwidth * 1e-6);
    std::printf("%s_bandwidth_n = %d\n", prefix.c_str(), point.bandwidth_n);
    std::printf("%s_bandwidth_steps = %g\n", prefix.c_str(), point.bandwidth_steps);
    std::printf("%s_bandwidth_low_mhz = %.3f\n", prefix.c_str(), point.low * 1e-6);
    std::printf("%s_bandwidth_high_mhz = %.3f\n", prefix.c_str(), point.high * 1e-6);
    std::printf("%s_peaking_db = %.3f\n", prefix.c_str(), point.peaking);
    std::printf("%s_peaking_n = %d\n", prefix.c_str(), point.peaking_n);
    std::printf("%s_peaking_steps = %g\n", prefix.c_str(), point.peaking_steps);
    std::printf("%s_selector_trips = %d\n", prefix.c_str(), point.tripped.empty() ? 0 : 1);
    if (!point.tripped.empty())
        std::printf("note: %s: the selector left the phase loop under %s\n", prefix.c_str(), point.tripped.c_str());
}

// A case's cycles from cycle 0, with the codes after each edge
struct CaseTrace {
    std::vector<RelockCycle> record;
    std::vector<int> band;
    std::vector<int> fine;
    std::uint16_t errors = 0;

    void keep(const Chip& chip) {
        band.push_back(chip.last().band);
        fine.push_back(chip.last().fine);
    }
};

// Lock, drops and relock of a case. Relock is counted from from, the
// first cycle of the record that it judges.
struct CaseFigures {
    bool held = true;
    int drops = 0;
    long first_drop = -1;
    Relock relock;
    bool lost_after = false;
    int band_after = 0;
    double fine_after = 0;
};

CaseFigures judge(const CaseTrace& trace, long from, long tail) {
    CaseFigures figures;
    const auto& record = trace.record;
    bool previous = true;
    for (size_t i = 0; i < record.size(); ++i) {
        if (previous && !record[i].locked) {
            ++figures.drops;
            if (figures.first_drop < 0) figures.first_drop = static_cast<long>(i);
        }
        if (!record[i].locked || !record[i].phase_loop) figures.held = false;
        previous = record[i].locked;
    }
    const std::vector<RelockCycle> judged(record.begin() + from, record.end());
    figures.relock = measure_relock(judged, case_n, case_hold);
    if (figures.relock.cycles >= 0) {
        for (size_t i = figures.relock.cycles; i < judged.size(); ++i)
            if (!judged[i].locked || std::fabs(judged[i].advance - case_n) >= 0.5) figures.lost_after = true;
    }
    double sum = 0;
    for (size_t i = trace.fine.size() - tail; i < trace.fine.size(); ++i) sum += trace.fine[i];
    figures.fine_after = sum / tail;
    figures.band_after = trace.band.back();
    return figures;
}

void print_errors(const std::string& prefix, std::uint16_t errors) {
    std::printf("%s_error_flags = %d\n", prefix.c_str(), errors);
    std::string names;
    const std::pair<std::uint16_t, const char*> flags[] = {{error::runout, "band run-out"},
                                                           {error::trim, "trim failure"},
                                                           {error::round_trips, "round trips"},
                                                           {error::loss_of_lock, "loss of lock"},
                                                           {error::request, "refused request"}};
    for (const auto& [bit, name] : flags)
        if (errors & bit) names += (names.empty() ? "" : ", ") + std::string(name);
    if (!names.empty()) std::printf("note: %s sets %s\n", prefix.c_str(), names.c_str());
}

void print_case(const std::string& prefix, const CaseFigures& figures) {
    std::printf("%s_lock_held = %d\n", prefix.c_str(), figures.held ? 1 : 0);
    std::printf("%s_lock_drops = %d\n", prefix.c_str(), figures.drops);
    if (figures.first_drop >= 0) std::printf("%s_first_drop_cycle = %ld\n", prefix.c_str(), figures.first_drop);
    if (figures.drops > 0)
        std::printf("%s_relocked = %d\n", prefix.c_str(), figures.relock.cycles >= 0 && !figures.lost_after ? 1 : 0);
    if (figures.relock.cycles >= 0) {
        std::printf("%s_relock_cycles = %d\n", prefix.c_str(), figures.relock.cycles);
        std::printf("%s_flag_return_cycles = %d\n", prefix.c_str(), figures.relock.flag);
        std::printf("%s_phase_settling_cycles = %d\n", prefix.c_str(), figures.relock.settle);
    }
    std::printf("%s_band_after = %d\n", prefix.c_str(), figures.band_after);
    std::printf("%s_fine_after = %.2f\n", prefix.c_str(), figures.fine_after);
}

std::ofstream open_trace(const Options& options) {
    const std::string path = text_option(options, "csv");
    std::ofstream csv;
    if (path.empty()) return csv;
    csv.open(path);
    if (!csv) throw std::runtime_error("cannot write " + path);
    csv << "case,cycle,offset_mhz,phase,advance,band,fine,locked,phase_loop\n";
    return csv;
}

void write_trace(std::ofstream& csv, const std::string& name, const CaseTrace& trace,
                 const std::vector<double>& offsets) {
    if (!csv) return;
    for (size_t i = 0; i < trace.record.size(); ++i) {
        const auto& cycle = trace.record[i];
        csv << name << ',' << i << ',' << offsets[i] * 1e-6 << ',' << cycle.phase << ',' << cycle.advance << ','
            << trace.band[i] << ',' << trace.fine[i] << ',' << cycle.locked << ',' << cycle.phase_loop << '\n';
    }
}

}  // namespace

void run_supply(const Params& params, const Options& options) {
    allow(options, {"pushing-pct-per-mv", "step-mv", "window", "seed", "csv", "bracket-cycles"});
    const double pushing = option(options, "pushing-pct-per-mv") / 100;
    const double step_mv = option(options, "step-mv", 10);
    const long window = whole_option(options, "window", 8192);
    const long bracket_cycles = whole_option(options, "bracket-cycles", 2048);
    const auto seed = static_cast<std::uint64_t>(whole_option(options, "seed", 1));
    if (!(pushing > 0) || !(step_mv > 0)) throw std::runtime_error("supply needs a positive pushing and step");
    if (window < 4 * case_settle) throw std::runtime_error("--window must hold 2048 cycles or more");
    if (bracket_cycles < 4 * case_settle) throw std::runtime_error("--bracket-cycles must be 2048 or more");
    std::ofstream csv = open_trace(options);

    const double f_dco = case_n * params.f_ref;
    std::printf("note: supply steps from lock at N = %d, as a DCO frequency step of the pushing times the step; "
                "relock counted from the step\n", case_n);
    std::printf("supply_step_mv = %g\n", step_mv);
    std::printf("supply_step_offset_mhz = %.3f\n", pushing * step_mv * f_dco * 1e-6);
    for (const double sign : {1.0, -1.0}) {
        const std::string prefix = sign > 0 ? "supply_step_up" : "supply_step_down";
        const double offset = sign * pushing * step_mv * f_dco;

        Chip chip(params, seed);
        chip.set_noise(false);
        Bus bus(chip);
        start_automatic(bus, case_n);
        bus.write(reg::error, 0x3f);
        const CodePoint before = mean_code(bus, case_settle);

        CaseTrace trace;
        chip.dco().set_offset(offset);
        trace.record = record_cycles(bus, window, [&](long) { trace.keep(chip); });
        trace.errors = bus.read(reg::error);
        const CaseFigures figures = judge(trace, 0, case_settle);
        write_trace(csv, prefix, trace, std::vector<double>(trace.record.size(), offset));

        std::printf("%s_band_before = %d\n", prefix.c_str(), before.band);
        std::printf("%s_fine_before = %.2f\n", prefix.c_str(), before.fine);
        print_case(prefix, figures);
        print_errors(prefix, trace.errors);

        const RowPoint point = row_point(
            params, {case_n},
            [&](Bus& on, int n) {
                on.chip().dco().set_offset(sign * pushing * step_mv * n * on.chip().params().f_ref);
                on.idle(window);
                wait_locked(on, n, window);
            },
            seed);
        print_row_point(prefix, point);
    }

    // Largest step held and smallest dropped, each way
    const std::clock_t bracket_begin = std::clock();
    std::printf("note: supply_hold and supply_drop bracket the step that drops the lock flag, to 0.25 mV; a step "
                "holds when the flag stays set for %ld cycles after it\n", bracket_cycles);
    for (const double sign : {1.0, -1.0}) {
        const std::string way = sign > 0 ? "up" : "down";
        const auto run = [&](double mv) {
            return supply_step(params, sign * pushing * mv * f_dco, bracket_cycles, seed);
        };
        const StepBracket bracket = bracket_step([&](double mv) { return flag_held(run(mv)); });

        const auto record = run(bracket.drop);
        long first_drop = -1;
        for (size_t i = 0; i < record.size() && first_drop < 0; ++i)
            if (!record[i].locked) first_drop = static_cast<long>(i);
        const Relock relock = measure_relock(record, case_n, case_hold);

        std::printf("supply_hold_%s_mv = %.2f\n", way.c_str(), bracket.hold);
        std::printf("supply_drop_%s_mv = %.2f\n", way.c_str(), bracket.drop);
        std::printf("supply_drop_%s_first_drop_cycle = %ld\n", way.c_str(), first_drop);
        if (relock.cycles >= 0) std::printf("supply_drop_%s_relock_cycles = %d\n", way.c_str(), relock.cycles);
        else std::printf("note: the drop at %.2f mV %s did not relock within %ld cycles\n", bracket.drop, way.c_str(),
                         bracket_cycles);
        std::printf("supply_bracket_%s_trials = %zu\n", way.c_str(), bracket.trials.size());
        std::printf("supply_bracket_%s_crossings = %d\n", way.c_str(), bracket.crossings);
        if (bracket.crossings != 1) {
            double smallest = INFINITY;
            for (const auto& trial : bracket.trials)
                if (!trial.held) smallest = std::min(smallest, trial.step);
            std::string held;
            for (const auto& trial : bracket.trials)
                if (trial.held && trial.step > smallest) {
                    char text[24];
                    std::snprintf(text, sizeof text, "%s%.2f", held.empty() ? "" : ", ", trial.step);
                    held += text;
                }
            std::printf("note: the lock flag held a step %s of %s mV, above the %.2f mV that dropped it\n",
                        way.c_str(), held.c_str(), smallest);
        }
    }
    std::printf("supply_bracket_cpu_s = %.2f\n", double(std::clock() - bracket_begin) / CLOCKS_PER_SEC);
}

// ---------------------------------------------------------------------------
// supply step through the measured response
// ---------------------------------------------------------------------------
// The regulated ring's parameter file holds its supply response, the fast
// pushing just after a step decaying with supply_tau to the DC pushing. A
// step of each sign from lock at N = 16 is judged by the cycles that the
// lock flag and the phase loop hold after it, up to the hold time. The
// phase's peak excursion from its locked point before the step and the fine
// code's peak move are given beside it.

void run_supply_hold(const Params& params, const Options& options) {
    allow(options, {"step-mv", "hold-us", "seed", "csv"});
    if (!params.has_supply) throw std::runtime_error("supply-hold needs the supply response in the parameter file");
    const double step_mv = option(options, "step-mv", 10);
    const double hold_us = option(options, "hold-us", 80);
    const auto seed = static_cast<std::uint64_t>(whole_option(options, "seed", 1));
    const long hold = std::lround(hold_us * 1e-6 * params.f_ref);
    if (!(step_mv > 0) || hold < case_settle) throw std::runtime_error("supply-hold needs a positive step and 2 us or more");
    std::ofstream csv = open_trace(options);

    const double f_dco = case_n * params.f_ref;
    std::printf("note: supply steps from lock at N = %d through the measured response (fast %.5f, DC %.5f %% a mV, "
                "tau %.3g ns); held cycles count the lock flag and the phase loop from the step\n",
                case_n, params.supply_fast, params.supply_dc, params.supply_tau * 1e9);
    std::printf("supply_hold_step_mv = %g\n", step_mv);
    std::printf("supply_hold_fast_mhz = %.3f\n", params.supply_fast / 100 * step_mv * f_dco * 1e-6);
    std::printf("supply_hold_dc_mhz = %.3f\n", params.supply_dc / 100 * step_mv * f_dco * 1e-6);
    double fewest = INFINITY;
    for (const double sign : {1.0, -1.0}) {
        const std::string prefix = sign > 0 ? "supply_hold_up" : "supply_hold_down";

        Chip chip(params, seed);
        chip.set_noise(false);
        Bus bus(chip);
        start_automatic(bus, case_n);
        bus.write(reg::error, 0x3f);
        const CodePoint before = mean_code(bus, case_settle);

        // locked point as the circular mean of the phase before the step
        const auto settled = record_cycles(bus, case_settle);
        double c = 0, s = 0;
        for (const auto& cycle : settled) {
            c += std::cos(2 * M_PI * cycle.phase);
            s += std::sin(2 * M_PI * cycle.phase);
        }
        const double centre = std::atan2(s, c) / (2 * M_PI);

        CaseTrace trace;
        std::vector<double> offsets;
        chip.dco().set_supply(sign * step_mv);
        trace.record = record_cycles(bus, hold, [&](long) {
            trace.keep(chip);
            offsets.push_back(chip.dco().supply_offset());
        });
        trace.errors = bus.read(reg::error);
        write_trace(csv, prefix, trace, offsets);

        long held = 0;
        while (held < hold && trace.record[held].locked && trace.record[held].phase_loop) ++held;
        double excursion = 0, fine_move = 0;
        for (size_t i = 0; i < trace.record.size(); ++i) {
            double d = trace.record[i].phase - centre;
            d -= std::round(d);
            excursion = std::max(excursion, std::fabs(d));
            fine_move = std::max(fine_move, std::fabs(trace.fine[i] - before.fine));
        }
        const CaseFigures figures = judge(trace, 0, case_settle);
        fewest = std::min(fewest, held / params.f_ref);

        std::printf("%s_held_us = %.3f\n", prefix.c_str(), held / params.f_ref * 1e6);
        std::printf("%s_phase_peak_steps = %.3f\n", prefix.c_str(), 8 * excursion);
        std::printf("%s_fine_before = %.2f\n", prefix.c_str(), before.fine);
        std::printf("%s_fine_peak_move = %.2f\n", prefix.c_str(), fine_move);
        print_case(prefix, figures);
        print_errors(prefix, trace.errors);
    }
    std::printf("supply_hold_us = %.3f\n", fewest * 1e6);
}

void run_drift(const Params& params, const Options& options) {
    allow(options, {"codes", "ramp-us", "hold", "seed", "csv"});
    const double codes = option(options, "codes", 32);
    const double ramp_us = option(options, "ramp-us", 100);
    const long hold = whole_option(options, "hold", 8192);
    const auto seed = static_cast<std::uint64_t>(whole_option(options, "seed", 1));
    const long ramp = std::lround(ramp_us * 1e-6 * params.f_ref);
    if (!(codes > 0) || ramp < 1) throw std::runtime_error("drift needs positive codes and ramp");
    if (hold < 4 * case_settle) throw std::runtime_error("--hold must hold 2048 cycles or more");
    std::ofstream csv = open_trace(options);

    // Frequency change that moves the locked code by the codes, and its ramp
    const auto change = [&](const CodePoint& at, double sign) {
        const auto& curve = params.curve(at.band);
        return curve.frequency(at.fine) - curve.frequency(at.fine + sign * codes);
    };
    const auto ramped = [&](long cycle, double full) {
        return full * std::min(1.0, static_cast<double>(cycle + 1) / ramp);
    };

    std::printf("note: drift from lock at N = %d, a ramp of the DCO frequency over %ld cycles that moves the "
                "locked code on the band's curve, held for %ld more; relock counted from the first drop\n",
                case_n, ramp, hold);
    std::printf("drift_codes = %g\n", codes);
    std::printf("drift_ramp_us = %g\n", ramp / params.f_ref * 1e6);
    for (const double sign : {1.0, -1.0}) {
        const std::string prefix = sign > 0 ? "drift_up" : "drift_down";

        Chip chip(params, seed);
        chip.set_noise(false);
        Bus bus(chip);
        start_automatic(bus, case_n);
        bus.write(reg::error, 0x3f);
        const CodePoint before = mean_code(bus, case_settle);
        const double full = change(before, sign);
        const auto& curve = params.curve(before.band);

        CaseTrace trace;
        std::vector<double> offsets;
        chip.dco().set_offset(ramped(0, full));
        trace.record = record_cycles(bus, ramp + hold, [&](long i) {
            trace.keep(chip);
            offsets.push_back(chip.dco().offset());
            chip.dco().set_offset(ramped(i + 1, full));
        });
        trace.errors = bus.read(reg::error);
        CaseFigures figures = judge(trace, 0, case_settle);
        if (figures.first_drop >= 0) figures = judge(trace, figures.first_drop, case_settle);
        else figures.relock = Relock{};
        write_trace(csv, prefix, trace, offsets);

        std::printf("%s_band_before = %d\n", prefix.c_str(), before.band);
        std::printf("%s_fine_before = %.2f\n", prefix.c_str(), before.fine);
        std::printf("%s_offset_mhz = %.3f\n", prefix.c_str(), full * 1e-6);
        std::printf("%s_kdco_before_mhz_per_lsb = %.4f\n", prefix.c_str(), curve.slope(before.fine) * 1e-6);
        print_case(prefix, figures);
        std::printf("%s_kdco_after_mhz_per_lsb = %.4f\n", prefix.c_str(),
                    params.curve(figures.band_after).slope(figures.fine_after) * 1e-6);
        print_errors(prefix, trace.errors);

        const RowPoint point = row_point(
            params, {8, 12, 16},
            [&](Bus& on, int n) {
                Chip& at = on.chip();
                const CodePoint locked = mean_code(on, case_settle);
                const double target = change(locked, sign);
                for (long i = 0; i < ramp; ++i) {
                    at.dco().set_offset(ramped(i, target));
                    on.idle();
                }
                on.idle(case_settle);
                wait_locked(on, n, hold);
            },
            seed);
        print_row_point(prefix, point);
    }
}

// ---------------------------------------------------------------------------
// supply tone
// ---------------------------------------------------------------------------
// The jitter run of the row, every noise source on and the same seed, with
// a sinusoidal supply tone seen as the DCO's frequency modulation of the
// pushing times the tone. For each tone frequency the amplitude that takes
// the integrated jitter to the limit is found from a few runs, each next
// amplitude scaled as if the tone's part added in quadrature.

namespace {

std::vector<double> frequency_list(const std::string& text) {
    std::vector<double> list;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ',')) {
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(item, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || used != item.size() || !(value > 0)) throw std::runtime_error("bad --tone-mhz list");
        list.push_back(value * 1e6);
    }
    if (list.empty()) throw std::runtime_error("empty --tone-mhz list");
    return list;
}

std::string number_tag(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    std::string tag = text;
    std::replace(tag.begin(), tag.end(), '.', 'p');
    return tag;
}

}  // namespace

void run_tone(const Params& params, const Options& options) {
    allow(options, {"pushing-pct-per-mv", "tone-mhz", "limit-ps", "tolerance", "runs", "seed", "edges", "csv", "base-ps"});
    if (!params.has_noise) throw std::runtime_error("the parameter file holds no noise, so it gives no jitter");
    const double pushing = option(options, "pushing-pct-per-mv") / 100;
    const double limit = option(options, "limit-ps", 5) * 1e-12;
    const double tolerance = option(options, "tolerance", 0.02);
    const long runs = whole_option(options, "runs", 8);
    const std::string list = text_option(options, "tone-mhz");
    const auto tones = frequency_list(list.empty() ? "1,5,20,50" : list);
    if (!(pushing > 0) || !(limit > 0) || !(tolerance > 0) || runs < 1)
        throw std::runtime_error("tone needs a positive pushing, limit, tolerance and run count");
    const std::string path = text_option(options, "csv");
    std::ofstream csv;
    if (!path.empty()) {
        csv.open(path);
        if (!csv) throw std::runtime_error("cannot write " + path);
        csv << "tone_mhz,amplitude_mv,jitter_ps,lock_held\n";
    }

    std::vector<std::string> groups;
    for (const auto& source : params.sources) groups.push_back(source.name);
    const double f_dco = case_n * params.f_ref;

    // The jitter command's own figure may be passed in, as the same run
    double base = option(options, "base-ps", 0) * 1e-12;
    if (base <= 0) {
        bool base_held = false;
        base = jitter_run(params, options, false, groups, true, "", nullptr, &base_held);
        if (!base_held) throw std::runtime_error("the jitter run without a tone lost lock");
    }
    if (base >= limit) throw std::runtime_error("the jitter run without a tone is at the limit already");
    std::printf("note: supply tone at the DCO as pushing times the tone; jitter of the row's run with every "
                "noise source on, 10 kHz to 100 MHz\n");
    std::printf("supply_tone_base_jitter_ps = %.4f\n", base * 1e12);

    // First guesses through the linear loop of the jitter split. Inside the
    // loop's band the bang-bang loop rejects a tone far better than that, so
    // a tone there starts from the amplitude found at the next higher one.
    const auto seed = static_cast<std::uint64_t>(whole_option(options, "seed", 1));
    const double split = transfer(params, case_n, two_steps(), false, seed).bandwidth;
    const double split_gain = matched_gain(split, params.f_ref);
    std::vector<double> order = tones;
    std::sort(order.begin(), order.end(), std::greater<double>());

    const std::string limit_tag = number_tag(limit * 1e12);
    const auto tone_part = [&](double jitter) { return std::sqrt(std::max(jitter * jitter - base * base, 0.0)); };
    const double wanted = tone_part(limit);
    double above = INFINITY;
    for (const double fm : order) {
        const std::string tag = number_tag(fm * 1e-6) + "mhz";
        const double open = std::sqrt(2.0) * wanted * 2 * M_PI * fm / pushing;
        double amplitude = open / std::abs(1.0 - linear_transfer(fm, params.f_ref, split_gain));
        if (fm < split && std::isfinite(above)) amplitude = std::max(amplitude, above);

        // The tone's part is taken to add to the base in quadrature. Without
        // a bracket each step scales the amplitude by the part still
        // wanted; with one, log amplitude is interpolated against log part.
        // A run that loses lock counts as above the limit.
        struct Run {
            double amplitude;
            double jitter;
        };
        Run low{0, 0}, high{INFINITY, INFINITY};
        long used = 0;
        double found = -1, found_jitter = 0;
        while (found < 0) {
            if (used == runs)
                throw std::runtime_error("no tone amplitude at " + tag + " gave the limit within " +
                                         std::to_string(runs) + " runs");
            bool held = false;
            double jitter = INFINITY;
            const double hz = pushing * amplitude * f_dco;
            try {
                jitter = jitter_run(params, options, false, groups, true, "",
                                    [&](Chip& chip) { chip.dco().set_tone(hz, fm); }, &held);
            } catch (const std::runtime_error&) {
                held = false;
            }
            ++used;
            if (!held) jitter = INFINITY;
            if (csv) csv << fm * 1e-6 << ',' << amplitude << ',' << jitter * 1e12 << ',' << held << '\n';
            if (std::fabs(jitter - limit) <= tolerance * limit) {
                found = amplitude;
                found_jitter = jitter;
                break;
            }
            if (jitter < limit) low = {amplitude, jitter};
            else high = {amplitude, jitter};

            const bool bracket = low.amplitude > 0 && std::isfinite(high.amplitude);
            const double low_part = tone_part(low.jitter);
            if (bracket && std::isfinite(high.jitter) && low_part > 0.02 * wanted) {
                const double share = std::log(wanted / low_part) / std::log(tone_part(high.jitter) / low_part);
                amplitude = low.amplitude * std::pow(high.amplitude / low.amplitude, std::clamp(share, 0.15, 0.85));
                if (high.amplitude / low.amplitude < 1 + tolerance) {
                    found = low.amplitude * std::pow(high.amplitude / low.amplitude, std::clamp(share, 0.0, 1.0));
                    found_jitter = limit;
                }
            } else if (bracket) {
                amplitude = std::sqrt(low.amplitude * high.amplitude);
            } else if (!std::isfinite(jitter)) {
                amplitude /= 3;
            } else {
                const double part = tone_part(jitter);
                amplitude *= part > 0.02 * wanted ? std::clamp(wanted / part, 0.5, 1.25) : 3.0;
            }
        }
        above = found;
        std::printf("supply_tone_runs_%s = %ld\n", tag.c_str(), used);
        std::printf("supply_tone_jitter_ps_%s = %.4f\n", tag.c_str(), found_jitter * 1e12);
        std::printf("supply_tone_mv_at_%sps_%s = %.4f\n", limit_tag.c_str(), tag.c_str(), found);
    }
}

}  // namespace ikadro::model
