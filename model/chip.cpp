// ---------------------------------------------------------------------------
// chip.cpp               event-driven model of the whole clock generator
// ---------------------------------------------------------------------------
#include "chip.hpp"

#include <algorithm>
#include <array>
#include <cmath>

namespace ikadro::model {

double EdgeSample::error_cycles(int target) const {
    const double offset = phase - (target & 7) / 8.0;
    return offset - std::floor(offset + 0.5);
}

Chip::Chip(const Params& params, std::uint64_t seed)
    : params_(params),
      dco_(params, seed),
      period_(1.0 / params.f_ref),
      reference_random_(derive_seed(seed, 7)) {}

double Chip::reference_time(long k) const {
    double t = start_ + k * period_;
    if (modulation_amplitude_ != 0 && k >= modulation_start_)
        t += modulation_amplitude_ *
             std::sin(2.0 * M_PI * modulation_frequency_ * (k - modulation_start_) * period_);
    return t;
}

void Chip::set_modulation(double amplitude, double frequency) {
    modulation_amplitude_ = amplitude;
    modulation_frequency_ = frequency;
    modulation_start_ = cycle_;
}

void Chip::set_noise(bool on) {
    dco_.set_all_noise(on);
    reference_noise_ = on;
}

// ---------------------------------------------------------------------------
// Counter
// ---------------------------------------------------------------------------
// The counter counts rising p0 crossings while cnt_en is high. The retimer
// and the half flag run on the ungated clock, so a gated counter still loads
// its frozen count after every reference edge while the ring runs.

long Chip::counted() const {
    return counter_on_ ? counter_base_ + static_cast<long>(dco_.whole() - counter_from_) : counter_base_;
}

void Chip::gate_counter(bool on) {
    if (on == counter_on_) return;
    if (on) counter_from_ = dco_.whole();
    else counter_base_ = counted();
    counter_on_ = on;
}

// At counter_retime before the reference edge, the next rising crossing is
// the first retimer edge k0 that sees it. Half is set when the edge also
// precedes the falling crossing ahead of k0 plus the same delay.
void Chip::sample_counter() {
    if (!dco_.running()) return;
    const double ahead = 1.0 - dco_.fraction();
    const bool half = dco_.fraction() < 0.5;
    const long count = counted() + (counter_on_ ? 1 : 0);
    const double load = dco_.time() + dco_.time_to_advance(ahead + 1.0) + params_.counter_load;
    loads_.push_back({load, static_cast<int>(count & 63), half});
}

// ---------------------------------------------------------------------------
// One reference cycle
// ---------------------------------------------------------------------------

void Chip::cycle() {
    const double edge = reference_time(cycle_) + params_.refrx_delay;
    const double jitter = reference_noise_ ? params_.noise_ref * normal_(reference_random_) : 0.0;

    enum Kind { counter, probe, rise, sampler, fall };
    struct Event {
        double time;
        Kind kind;
        int index;
    };
    std::array<Event, samplers + 4> events;
    events[0] = {edge - params_.counter_retime, counter, 0};
    events[1] = {edge, probe, 0};
    events[2] = {edge, rise, 0};
    for (int k = 0; k < samplers; ++k) events[3 + k] = {edge + jitter + params_.sampler[k], sampler, k};
    events[3 + samplers] = {edge + 0.5 * period_, fall, 0};
    std::stable_sort(events.begin(), events.end(),
                     [](const Event& a, const Event& b) { return a.time < b.time; });

    std::uint8_t word = 0;
    EdgeSample sample;
    for (const auto& event : events) {
        dco_.advance(std::max(event.time, dco_.time()));
        switch (event.kind) {
        case counter:
            sample_counter();
            break;

        case probe: {
            const std::int64_t whole = dco_.whole();
            sample.cycle = cycle_;
            sample.time = edge;
            sample.phase = dco_.fraction();
            sample.period = 1.0 / dco_.frequency();
            sample.dco_cycles = static_cast<long>(whole - previous_whole_);
            sample.advance = static_cast<double>(whole - previous_whole_) + sample.phase - previous_fraction_;
            sample.running = dco_.running();
            previous_whole_ = whole;
            previous_fraction_ = sample.phase;
            break;
        }

        case rise: {
            // count and half as loaded by this edge
            auto loaded = std::remove_if(loads_.begin(), loads_.end(), [&](const Load& load) {
                if (load.time > edge) return false;
                logic_.in.count = static_cast<std::uint8_t>(load.count);
                logic_.in.half = load.half;
                return true;
            });
            loads_.erase(loaded, loads_.end());

            logic_.rise();
            const LogicOutputs out = logic_.out();
            dco_.set_codes(out.band, out.fine);
            dco_.set_enable(out.dco_en);
            gate_counter(out.cnt_en);
            sample.band = out.band;
            sample.fine = out.fine;
            break;
        }

        case sampler: {
            const double offset = dco_.fraction() - event.index / 8.0;
            if (offset - std::floor(offset) < 0.5) word |= static_cast<std::uint8_t>(1u << event.index);
            break;
        }

        case fall:
            logic_.in.q = word;
            logic_.fall();
            break;
        }
    }

    sample.word = word;
    last_ = sample;
    if (reference_edges_) reference_edges_->push_back(edge);
    if (on_edge) on_edge(sample);
    ++cycle_;
}

// ---------------------------------------------------------------------------
// Bus
// ---------------------------------------------------------------------------

void Bus::write(int address, std::uint16_t data) {
    auto& in = chip_.logic().in;
    in.bus_en = true;
    in.bus_we = true;
    in.bus_addr = static_cast<std::uint8_t>(address);
    in.bus_wdata = data;
    chip_.cycle();
    in.bus_en = false;
    in.bus_we = false;
    in.bus_wdata = 0;
}

void Bus::idle(long cycles) {
    for (long i = 0; i < cycles; ++i) chip_.cycle();
}

void Bus::reset(long cycles) {
    chip_.logic().in.rst = true;
    idle(cycles);
    chip_.logic().in.rst = false;
}

}  // namespace ikadro::model
