// ---------------------------------------------------------------------------
// test_spur.cpp          short tests of the reference spur measurement
// ---------------------------------------------------------------------------
#include <cmath>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "../../measure/spur.hpp"
#include "check.hpp"

using namespace harness;
using namespace ikadro;

namespace {

constexpr double f_out = 4.0e9;
constexpr double f_ref = 250e6;
constexpr double t_out = 1 / f_out;
constexpr int n = 16;

// Peak time interval error of a narrow-band phase modulation whose one
// sideband lies dbc below the carrier
double tie_for(double dbc) { return 2 * std::pow(10.0, dbc / 20) / (2 * M_PI * f_out); }

struct Tone {
    double frequency;   // Hz
    double amplitude;   // s, peak
    double phase;       // rad
};

// Edge k of a clock of period t_out * (1 + offset), late by the sum of the tones
std::vector<double> make_edges(int count, const std::vector<Tone>& tones, double offset = 0,
                               double start = 3.1e-9) {
    std::vector<double> edges;
    for (int k = 0; k < count; ++k) {
        const double nominal = start + k * t_out * (1 + offset);
        double late = 0;
        for (const Tone& tone : tones)
            late += tone.amplitude * std::cos(2 * M_PI * tone.frequency * nominal + tone.phase);
        edges.push_back(nominal + late);
    }
    return edges;
}

// Locked loop at N = 16 as ngspice would write it: the reference, and a ring
// pair p0, p4 whose rising crossings of p0 - p4 sit on the reference edges
std::string loop_waves(int cycles, double tie, double ratio = n) {
    constexpr double step = 5e-12;
    constexpr double ref_delay = 1.3e-12;
    std::ostringstream text;
    text.precision(12);
    text << " time v(ref) v(p0) v(p4)\n";
    const double stop = cycles / f_ref + 1e-9;
    for (int i = 0; i * step <= stop; ++i) {
        const double t = i * step;
        const double late = tie * std::cos(2 * M_PI * f_ref * t + 0.7);
        const double theta = 2 * M_PI * ratio * f_ref * (t - late);
        text << t << ' ' << 0.35 + 0.35 * std::sin(2 * M_PI * f_ref * (t - ref_delay)) << ' '
             << 0.35 + 0.35 * std::sin(theta) << ' ' << 0.35 - 0.35 * std::sin(theta) << '\n';
    }
    return text.str();
}

int lockmeas(const std::string& arguments, std::string* output = nullptr) {
    return tool_status("build/bin/lockmeas " + arguments, output);
}

double printed(const std::string& output, const std::string& name) {
    const auto at = output.find(name + " = ");
    if (at == std::string::npos) return std::numeric_limits<double>::quiet_NaN();
    return std::stod(output.substr(at + name.size() + 3));
}

}  // namespace

int main() {
    // ---------------------------------------------------------------------
    // Known spurs
    // ---------------------------------------------------------------------
    for (const double dbc : {-40.0, -30.0}) {
        for (const double phase : {0.0, 2.0}) {
            const double amplitude = tie_for(dbc);
            const auto edges = make_edges(32 * n, {{f_ref, amplitude, phase}}, 3e-5);
            const Spur spur = reference_spur(edges, t_out, f_ref);
            const std::string name = std::to_string(static_cast<int>(dbc)) + " dBc at phase " +
                                     std::to_string(phase).substr(0, 3);
            check(near(spur.dbc, dbc, 0.1), name + " reads within 0.1 dB (" + std::to_string(spur.dbc) + ")");
            check(near(spur.tie_amplitude, amplitude, 0.005 * amplitude), name + " reads its peak error");
            check(near(spur.beta, 2 * M_PI * f_out * amplitude, 0.005 * spur.beta), name + " reads its beta");
            check(spur.periods == 32, name + " spans 32 reference periods");
        }
    }
    check(near(tie_for(-40) * 1e15, 795.8, 0.1), "-40 dBc at 4 GHz is 795.8 fs peak");
    {
        const auto edges = make_edges(32 * n, {}, -4e-5, 0.77e-9);
        check(reference_spur(edges, t_out, f_ref).dbc < -150,
              "start phase and frequency offset give no spur");
    }

    // ---------------------------------------------------------------------
    // Tones at other offsets
    // ---------------------------------------------------------------------
    const double loud = tie_for(-30);
    for (const double other : {f_ref / 2, f_ref / 6, 2 * f_ref}) {
        const std::string name = std::to_string(other / 1e6).substr(0, 5) + " MHz";
        const auto alone = make_edges(32 * n, {{other, loud, 0.4}});
        const double leak = reference_spur(alone, t_out, f_ref).dbc;
        check(leak < -100, "a -30 dBc tone at " + name + " alone reads under -100 dBc (" +
                              std::to_string(leak) + ")");
        const auto both = make_edges(32 * n, {{other, loud, 0.4}, {f_ref, tie_for(-40), 1.0}});
        check(near(reference_spur(both, t_out, f_ref).dbc, -40, 0.1),
              "-40 dBc beside a -30 dBc tone at " + name + " reads -40 dBc");
    }

    // ---------------------------------------------------------------------
    // Records that must fail
    // ---------------------------------------------------------------------
    {
        const auto edges = make_edges(32 * n, {{f_ref, loud, 0.0}});
        const auto longer = make_edges(32 * n + 5, {{f_ref, loud, 0.0}});
        check(throws([&] { reference_spur(longer, t_out, f_ref); }), "32 periods and 5 edges fail");
        const auto short_record = make_edges(3 * n, {{f_ref, loud, 0.0}});
        check(throws([&] { reference_spur(short_record, t_out, f_ref); }), "3 reference periods fail");
        check(reference_spur(make_edges(4 * n, {}), t_out, f_ref).periods == 4, "4 reference periods pass");
        check(throws([&] { reference_spur(edges, t_out, 300e6); }), "300 MHz against 4 GHz fails");
        check(throws([&] { reference_spur(edges, t_out, 0.0); }), "a zero reference frequency fails");
        check(throws([&] { reference_spur(edges, 0.0, f_ref); }), "a zero period fails");
        check(throws([&] { reference_spur({}, t_out, f_ref); }), "no edges fail");

        auto garbled = edges;
        garbled[100] = std::nan("");
        check(throws([&] { reference_spur(garbled, t_out, f_ref); }), "a NaN edge fails");
        auto swapped = edges;
        std::swap(swapped[200], swapped[201]);
        check(throws([&] { reference_spur(swapped, t_out, f_ref); }), "a swapped edge fails");
        auto missing = edges;
        missing.erase(missing.begin() + 300);
        missing.push_back(edges.back() + t_out);
        check(throws([&] { reference_spur(missing, t_out, f_ref); }), "a missing edge fails");
        check(throws([&] { reference_spur(edges, t_out / 2, 2 * f_ref); }),
              "the wrong nominal period fails");
    }

    // ---------------------------------------------------------------------
    // lockmeas on sampled waveforms
    // ---------------------------------------------------------------------
    {
        const std::string waves = write_file("spur_loop.txt", loop_waves(44, tie_for(-40)));
        const std::string lock_options = " --ref 'v(ref)' --target-pos 'v(p0)' --target-neg 'v(p4)'"
                                         " --dco-pos 'v(p0)' --dco-neg 'v(p4)' --vth 0.35 --start 5e-9";
        std::string output;
        check(lockmeas(waves + lock_options + " --out-pos 'v(p4)' --out-neg 'v(p0)'", &output) == 0,
              "lockmeas with the output pair exits 0");
        check(near(printed(output, "spur_dbc"), -40, 0.1),
              "lockmeas reads -40 dBc from the p4 - p0 edges (" + std::to_string(printed(output, "spur_dbc")) + ")");
        check(near(printed(output, "spur_tie_fs"), 795.8, 4), "lockmeas prints the peak error in fs");
        check(lockmeas(waves + lock_options + " --out-pos 'v(p4)'", &output) == 0 &&
                  near(printed(output, "spur_dbc"), -40, 0.1),
              "the single-ended output reads -40 dBc too");
        check(lockmeas(waves + lock_options, &output) == 0 && output.find("spur_dbc") == std::string::npos,
              "no output net, no spur");
        check(lockmeas(waves + lock_options + " --out-pos 'v(clk_out)'") != 0, "an unknown output net fails");
        check(lockmeas(waves + lock_options + " --out-neg 'v(p0)'") != 0, "--out-neg alone fails");

        const std::string slow = write_file("spur_slow.txt", loop_waves(44, tie_for(-40), 15.5));
        check(lockmeas(slow + lock_options + " --out-pos 'v(p4)' --out-neg 'v(p0)'", &output) == 0 &&
                  output.find("spur_dbc") == std::string::npos &&
                  output.find("not locked") != std::string::npos,
              "an unlocked run prints a note and no spur");
        const std::string cut = write_file("spur_cut.txt", loop_waves(44, 0).substr(0, 200000));
        check(lockmeas(cut + lock_options + " --out-pos 'v(p4)' --out-neg 'v(p0)'") != 0,
              "a waveform file cut mid-line fails");
    }

    return summary();
}
