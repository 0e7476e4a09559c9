// ---------------------------------------------------------------------------
// test_model.cpp         short tests of the loop model
// ---------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include "../../model/chip.hpp"
#include "../../model/firmware.hpp"
#include "../../model/relock.hpp"
#include "../../model/supply.hpp"
#include "../measure/check.hpp"

using namespace harness;
using namespace ikadro::model;

namespace {

// ---------------------------------------------------------------------------
// Parameter text
// ---------------------------------------------------------------------------
// Bands 5 % apart from 1 GHz with a 9 % fine range, bowed slightly upwards.

bool key_is_band(const std::string& skip, int b) { return skip == "band " + std::to_string(b); }

std::string parameter_text(const std::string& skip = "", const std::string& extra = "") {
    std::ostringstream text;
    auto line = [&](const std::string& key, const std::string& body) {
        if (key != skip) text << key << ' ' << body << '\n';
    };
    line("corner", "tt");
    line("vdd", "0.7");
    line("f_ref", "250e6");
    for (int b = 0; b < bands; ++b) {
        const double base = 1e9 * std::pow(1.05, b * 0.5);
        std::ostringstream row;
        row << b << ' ' << base << ' ' << base * 1.044 << ' ' << base * 1.09;
        if (key_is_band(skip, b)) continue;
        line("band", row.str());
    }
    line("dac_tau", "5e-12");
    line("band_tau", "20e-12");
    line("dco_start", "0.5e-9");
    line("dco_phase0", "0.75");
    line("refrx_delay", "30e-12");
    for (int k = 0; k < samplers; ++k) line("sampler", std::to_string(k) + " 15e-12");
    line("counter_retime", "20e-12");
    line("counter_load", "60e-12");
    line("noise_white", "2.56e-17 4e9");
    line("noise_flicker", "5.68e-12 4e9");
    line("noise_source", "stage 0.7 0.6");
    line("noise_source", "bias 0.3 0.4");
    line("noise_ref", "0.3e-12");
    text << extra;
    return text.str();
}

std::string supply_text() { return "supply_dc 0.02\nsupply_fast 0.12\nsupply_tau 0.5e-9\n"; }

Params parameters(const std::string& text, const std::string& name = "model_good.params") {
    return Params::read(write_file(name, text));
}

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

void reader() {
    check(!throws([] { parameters(parameter_text()); }), "a whole parameter file reads");
    for (const char* key : {"corner", "f_ref", "dac_tau", "sampler", "counter_load", "noise_flicker",
                            "noise_source", "noise_ref"})
        check(throws([&] { parameters(parameter_text(key), "model_missing.params"); }),
              std::string("a missing ") + key + " fails");
    const Params gap = parameters(parameter_text("band 77"), "model_band.params");
    check(!gap.has_band[77] && gap.has_band[76], "a missing band reads as missing");
    check(throws([&] { gap.curve(77); }), "a missing band fails when it is used");
    check(throws([&] {
              Dco dco(gap, 1);
              dco.set_codes(77, 128);
              dco.set_enable(true);
          }),
          "a DCO started in a missing band fails");
    std::string quiet = parameter_text();
    quiet = quiet.substr(0, quiet.find("noise_white"));
    const Params noiseless = parameters(quiet, "model_quiet.params");
    check(!noiseless.has_noise, "a file with no noise keys reads as noiseless");
    check(throws([] { parameters(parameter_text("", "vdd 0.7\n"), "model_twice.params"); }), "a repeated key fails");
    check(throws([] { parameters(parameter_text("", "colour blue\n"), "model_unknown.params"); }),
          "an unknown key fails");
    check(throws([] { parameters(parameter_text("dac_tau", "dac_tau 5ps\n"), "model_garbled.params"); }),
          "a garbled number fails");
    check(throws([] { parameters(parameter_text("dco_start", "dco_start\n"), "model_empty.params"); }),
          "a key without its value fails");
    const Params plain = parameters(parameter_text());
    check(!plain.has_supply, "a file with no supply keys has no supply response");
    check(throws([&] {
              Dco dco(plain, 1);
              dco.set_supply(1);
          }),
          "a supply step without a supply response fails");
    const Params supplied = parameters(parameter_text("", supply_text()), "model_supply.params");
    check(supplied.has_supply && supplied.supply_dc == 0.02 && supplied.supply_fast == 0.12 &&
              supplied.supply_tau == 0.5e-9,
          "the supply response reads");
    check(throws([] { parameters(parameter_text("", "supply_dc 0.02\nsupply_tau 1e-9\n"), "model_part.params"); }),
          "part of the supply response fails");
    check(throws([] {
              parameters(parameter_text("", "supply_dc 0.02\nsupply_fast 0.1\nsupply_tau 0\n"), "model_tau.params");
          }),
          "a supply response without a time constant fails");
    check(throws([] { parameters(parameter_text("noise_ref", "noise_source extra 0.1 0\nnoise_ref 1e-12\n"),
                                 "model_shares.params"); }),
          "noise shares that do not sum to 1 fail");
}

// The DCO's closed-form phase against a fine numerical integral, across a
// fine-code step and a band step
void dco_integral() {
    const Params params = parameters(parameter_text());
    Dco dco(params, 1), reference(params, 1);
    for (Dco* ring : {&dco, &reference}) {
        ring->set_codes(60, 100);
        ring->set_enable(true);
        ring->advance(2e-9);
        ring->set_codes(61, 180);
    }
    const double begin = dco.whole() + dco.fraction();

    double expected = 0;
    const double step = 1e-15;
    for (int i = 0; i < 200000; ++i) {
        const double before = reference.frequency();
        reference.advance(reference.time() + step);
        expected += 0.5 * (before + reference.frequency()) * step;
    }
    dco.advance(reference.time());
    const double advanced = dco.whole() + dco.fraction() - begin;
    check(near(advanced, expected, 1e-6), "the DCO phase over a code step matches its integral");

    dco.advance(dco.time() + 1e-9);
    check(near(dco.frequency(), params.band[61].frequency(180), 1.0), "the DCO settles to its table");
}

// A supply tone's closed-form phase against the same numerical integral
void dco_tone() {
    const Params params = parameters(parameter_text());
    Dco dco(params, 1), reference(params, 1);
    for (Dco* ring : {&dco, &reference}) {
        ring->set_codes(60, 100);
        ring->set_enable(true);
        ring->advance(2e-9);
        ring->set_tone(20e6, 50e6);
        ring->advance(3.3e-9);
    }
    const double begin = dco.whole() + dco.fraction();

    double expected = 0;
    const double step = 1e-15;
    for (int i = 0; i < 200000; ++i) {
        const double before = reference.frequency();
        reference.advance(reference.time() + step);
        expected += 0.5 * (before + reference.frequency()) * step;
    }
    dco.advance(reference.time());
    const double advanced = dco.whole() + dco.fraction() - begin;
    check(near(advanced, expected, 1e-6), "the DCO phase under a supply tone matches its integral");

    const double swing = 20e6 * std::sin(2 * M_PI * 50e6 * (dco.time() - 2e-9));
    check(near(dco.frequency(), params.band[60].frequency(100) + swing, 1.0), "the tone adds to the table's frequency");
}

// A supply step's closed-form phase against the numerical integral, its
// fast part at once and its DC part once settled
void dco_supply() {
    const Params params = parameters(parameter_text("", supply_text()), "model_supply.params");
    Dco dco(params, 1), reference(params, 1);
    for (Dco* ring : {&dco, &reference}) {
        ring->set_codes(60, 100);
        ring->set_enable(true);
        ring->advance(2e-9);
        ring->set_supply(-10);
        ring->advance(22e-9);
        ring->set_supply(10);
    }
    const double table = params.band[60].frequency(100);
    check(near(dco.frequency(), table * (1 + 0.0002 * 10 + 0.0010 * 20), 1.0),
          "a supply step moves the ring at once by the fast pushing");
    const double begin = dco.whole() + dco.fraction();

    double expected = 0;
    const double step = 1e-15;
    for (int i = 0; i < 200000; ++i) {
        const double before = reference.frequency();
        reference.advance(reference.time() + step);
        expected += 0.5 * (before + reference.frequency()) * step;
    }
    dco.advance(reference.time());
    const double advanced = dco.whole() + dco.fraction() - begin;
    check(near(advanced, expected, 1e-6), "the DCO phase after a supply step matches its integral");

    dco.advance(dco.time() + 20e-9);
    check(near(dco.frequency(), table * (1 + 0.0002 * 10), 1.0) && dco.supply() == 10,
          "the supply step settles to the DC pushing");
    dco.set_supply(10);
    check(near(dco.frequency(), table * (1 + 0.0002 * 10), 1.0), "a repeated level is no step");
    dco.set_supply(0);
    dco.advance(dco.time() + 20e-9);
    check(near(dco.frequency(), table, 1.0), "the ring returns to its table at the nominal supply");
}

// A small supply step through the response holds lock, a large one drops it
void supply_response() {
    const Params params = parameters(parameter_text("", supply_text()), "model_supply.params");
    const auto run = [&](double mv) {
        Chip chip(params, 1);
        chip.set_noise(false);
        Bus bus(chip);
        start_automatic(bus, 16);
        bus.write(reg::error, 0x3f);
        bus.idle(512);
        chip.dco().set_supply(mv);
        return flag_held(record_cycles(bus, 2048));
    };
    check(run(0.5), "a 0.5 mV step through the supply response holds lock");
    check(!run(40), "a 40 mV step through the supply response drops lock");
}

// The first rising crossing comes dco_start after the enable
void dco_start() {
    const Params params = parameters(parameter_text());
    Dco dco(params, 1);
    dco.set_codes(60, 128);
    dco.advance(1e-9);
    dco.set_enable(true);
    std::vector<double> edges;
    dco.record_edges(&edges);
    dco.advance(3e-9);
    check(!edges.empty() && near(edges.front() - 1e-9, params.dco_start, 1e-15),
          "the first p0 crossing comes dco_start after the enable");
}

// The logic's total phase against the model's own phase at the samplers,
// with the counter running at several frequency errors
void total_phase() {
    const Params params = parameters(parameter_text());
    int compared = 0, wrong = 0;
    for (double offset : {0.0, 3e6, -7e6, 40e6}) {
        Chip chip(params);
        Bus bus(chip);
        chip.dco().set_offset(offset);
        start_manual(bus, manual_case(params, 4e9));
        bus.write(reg::ctrl, ctrl::bias_en | ctrl::rx_en | ctrl::out_en | ctrl::dco_en | ctrl::cnt_en);

        long whole = 0, previous = -1, base = -1;
        for (int i = 0; i < 300; ++i) {
            bus.idle();
            const EdgeSample& sample = chip.last();
            whole += sample.dco_cycles;
            const long total = bus.read(reg::phase) & 511;
            if (previous >= 0 && i > 8) {
                if (base < 0) base = ((total - previous) % 512 + 512) % 512;
                ++compared;
                if ((total - previous - base) % 512 != 0) ++wrong;
            }
            previous = static_cast<long>(std::floor(8.0 * (whole + sample.phase + params.sampler[0] / sample.period)));
        }
    }
    check(compared > 1000 && wrong == 0, "the total phase follows the DCO phase at the samplers");
}

// The transistor deck's case: the start error is set exactly, and the loop
// settles about the samplers' own threshold
void manual_loop() {
    const Params params = parameters(parameter_text());
    const ManualCase manual = manual_case(params, 4e9, 2);
    std::vector<EdgeSample> samples;

    for (double shift : {0.0, 0.1}) {
        Chip chip(params);
        chip.dco().set_start_shift(shift);
        chip.on_edge = [&](const EdgeSample& sample) { samples.push_back(sample); };
        Bus bus(chip);
        samples.clear();
        const long first = start_manual(bus, manual);
        bus.idle(200);
        if (shift == 0.0) continue;

        double tail = 0;
        for (int i = 0; i < 32; ++i) tail += samples[samples.size() - 1 - i].error(manual.target);
        tail /= 32;
        check(near(tail, -params.sampler[0], 31.25e-12 / 2), "the manual loop locks about the samplers' threshold");
        int counts = 0;
        for (size_t i = first + 100; i < samples.size(); ++i) counts += samples[i].counts(16);
        check(counts == static_cast<int>(samples.size() - first - 100), "16 DCO cycles in every locked cycle");
    }

    Chip chip(params);
    Bus bus(chip);
    bus.reset(reset_cycles);
    bus.write(reg::kp, 0x1234);
    check(bus.read(reg::kp) == 0x1234, "a bus write reads back");
}

// A move recorded by hand: the phase is within a step from cycle 4, the
// phase loop runs from cycle 41 and the flag returns at cycle 73
void relock_measure() {
    std::vector<RelockCycle> record(400);
    for (int i = 0; i < 400; ++i) {
        auto& cycle = record[i];
        cycle.advance = 12;
        cycle.phase = i < 4 ? 0.6 : (i < 60 ? 0.35 - 0.002 * (i % 7) : 0.35);
        cycle.phase_loop = i == 0 || i >= 41;
        cycle.locked = i == 0 || i >= 73;
    }
    const Relock relock = measure_relock(record, 12);
    check(relock.phase_only == 4, "the phase alone settles at cycle 4");
    check(relock.handover == 41 && relock.settle == 41, "the phase loop takes over and settles at cycle 41");
    check(relock.flag == 73 && relock.cycles == 73, "relock waits for the lock flag at cycle 73");

    record[100].advance = 13;
    check(measure_relock(record, 12).cycles == 101, "a wrong count restarts the hold");
    record[100].advance = 12;
    for (int i = 100; i < 164; ++i) record[i].phase = 0.35 + 0.13;
    check(measure_relock(record, 12).cycles == 164, "a phase beyond one step restarts the hold");
}

// The bracket of a known boundary, a second crossing near it, and searches
// that cannot bracket
void step_bracket() {
    for (const double edge : {1.6, 3.1}) {
        const StepBracket bracket = bracket_step([&](double mv) { return mv < edge; });
        check(near(bracket.hold, std::floor(edge * 4) / 4, 1e-9) && near(bracket.drop, bracket.hold + 0.25, 1e-9),
              "the bracket of a boundary at " + std::to_string(edge) + " mV is the grid step below it and above");
        check(bracket.crossings == 1 && bracket.trials.front().step == 0, "a single boundary crosses once");
    }

    const StepBracket twice = bracket_step([](double mv) { return mv < 1.6 || (mv >= 2.0 && mv < 2.3); });
    check(twice.hold == 2.25 && twice.drop == 2.5 && twice.crossings == 3,
          "a step held above a smaller step that drops shows as three crossings");

    check(throws([] { bracket_step([](double) { return false; }); }), "a flag that falls without a step fails");
    check(throws([] { bracket_step([](double mv) { return mv < 100; }); }), "no drop up to the ceiling fails");
}

// The model's bracket either way, on the synthetic table
void supply_bracket() {
    const Params params = parameters(parameter_text());
    const double hz_per_mv = 0.264e-2 * 16 * params.f_ref;
    for (const double sign : {1.0, -1.0}) {
        const auto run = [&](double mv) { return supply_step(params, sign * hz_per_mv * mv, 2048); };
        const StepBracket bracket = bracket_step([&](double mv) { return flag_held(run(mv)); });
        const std::string way = sign > 0 ? "up" : "down";
        check(bracket.hold < bracket.drop && bracket.drop - bracket.hold <= 0.25 + 1e-9,
              "the supply step " + way + " is bracketed to 0.25 mV");
        check(flag_held(run(bracket.hold)) && !flag_held(run(bracket.drop)),
              "the step " + way + " at the hold figure holds and at the drop figure drops");
    }
}

// White FM alone: the phase-time variance grows as c t
void white_noise() {
    WhiteFm white(2e-17, 5);
    const int trials = 20000, steps = 16;
    const double h = 250e-12;
    double sum = 0, square = 0;
    for (int i = 0; i < trials; ++i) {
        double x = 0;
        for (int k = 0; k < steps; ++k) x += white.step(h);
        sum += x;
        square += x * x;
    }
    const double variance = square / trials - (sum / trials) * (sum / trials);
    check(near(variance / (2e-17 * h * steps), 1.0, 0.05), "white FM spreads as c t");
}

}  // namespace

int main() {
    reader();
    dco_integral();
    dco_tone();
    dco_supply();
    supply_response();
    dco_start();
    total_phase();
    manual_loop();
    relock_measure();
    step_bracket();
    supply_bracket();
    white_noise();
    return summary();
}
