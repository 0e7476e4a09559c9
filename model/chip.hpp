// ---------------------------------------------------------------------------
// chip.hpp               event-driven model of the whole clock generator
// ---------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <cstdint>
#include <functional>
#include <random>
#include <vector>

#include "dco.hpp"
#include "logic.hpp"
#include "params.hpp"

namespace ikadro::model {

// What the model sees at one rising reference edge, at the samplers
struct EdgeSample {
    long cycle = 0;
    double time = 0;                 // s, reference edge at the samplers
    double phase = 0;                // DCO phase in [0, 1) at that edge
    double period = 0;               // s, DCO period there
    long dco_cycles = 0;             // rising p0 crossings since the previous edge
    double advance = 0;              // DCO cycles since the previous edge, with the fraction
    std::uint8_t word = 0;           // sampler word
    int band = 0;                    // codes after the edge
    int fine = 0;
    bool running = false;            // DCO oscillating

    // Error against the lower threshold of bin target, positive when the DCO leads
    double error_cycles(int target) const;
    double error(int target) const { return error_cycles(target) * period; }

    // n DCO cycles since the previous edge. The count alone alternates
    // between n - 1 and n + 1 when the phase at the edges sits on a p0
    // crossing, so the advance is taken to the nearest cycle.
    bool counts(long n) const { return std::fabs(advance - n) < 0.5; }
};

class Chip {
public:
    explicit Chip(const Params& params, std::uint64_t seed = 1);

    Logic& logic() { return logic_; }
    Dco& dco() { return dco_; }
    const Params& params() const { return params_; }

    // One reference cycle, from its rising edge to just before the next.
    // The bus pins set in logic().in are registered on this rising edge.
    void cycle();
    long cycles() const { return cycle_; }
    const EdgeSample& last() const { return last_; }

    // Reference: sinusoidal phase modulation, s peak, starting at zero on
    // the next cycle
    void set_modulation(double amplitude, double frequency);
    void set_reference_noise(bool on) { reference_noise_ = on; }
    void set_noise(bool on);           // every DCO group and the reference
    double reference_time(long k) const;   // ref_in edge k, noise left out
    double start_time() const { return start_; }
    void set_start_time(double t) { start_ = t; }

    // Reference edges at the samplers (noise left out) are appended while set
    void record_reference(std::vector<double>* sink) { reference_edges_ = sink; }
    std::function<void(const EdgeSample&)> on_edge;

private:
    struct Load {
        double time;
        int count;
        bool half;
    };

    void sample_counter();
    void gate_counter(bool on);
    long counted() const;

    Params params_;
    Logic logic_;
    Dco dco_;

    double period_;
    double start_ = 2e-9;
    long cycle_ = 0;
    double modulation_amplitude_ = 0;
    double modulation_frequency_ = 0;
    long modulation_start_ = 0;
    bool reference_noise_ = false;
    std::mt19937_64 reference_random_;
    std::normal_distribution<double> normal_{0.0, 1.0};

    bool counter_on_ = false;
    long counter_base_ = 0;
    std::int64_t counter_from_ = 0;
    std::vector<Load> loads_;

    std::int64_t previous_whole_ = 0;
    double previous_fraction_ = 0;
    EdgeSample last_;
    std::vector<double>* reference_edges_ = nullptr;
};

// Register access as SoC firmware has it: a write takes one reference cycle
class Bus {
public:
    explicit Bus(Chip& chip) : chip_(chip) {}

    void write(int address, std::uint16_t data);
    std::uint16_t read(int address) { return chip_.logic().read(address); }
    void idle(long cycles = 1);
    void reset(long cycles);
    Chip& chip() { return chip_; }

private:
    Chip& chip_;
};

}  // namespace ikadro::model
