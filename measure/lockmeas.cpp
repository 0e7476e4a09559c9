// ---------------------------------------------------------------------------
// lockmeas.cpp           lock figures of a loop run's waveforms
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "edges.hpp"
#include "lock.hpp"
#include "spur.hpp"

using namespace ikadro;

namespace {

const char* usage =
    "usage: lockmeas WAVES --ref NET --target-pos NET --target-neg NET --dco-pos NET\n"
    "                --dco-neg NET --vth V [--n 16] [--hold 32] [--start S] [--csv FILE]\n"
    "                [--out-pos NET [--out-neg NET]]\n";

double number(const std::string& text, const std::string& option) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0') throw std::runtime_error("bad value for " + option);
    return value;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc < 2) throw std::runtime_error(usage);
        const std::string path = argv[1];
        std::map<std::string, std::string> options;
        for (int i = 2; i < argc; i += 2) {
            const std::string key = argv[i];
            if (key.rfind("--", 0) != 0 || i + 1 >= argc) throw std::runtime_error(usage);
            options[key.substr(2)] = argv[i + 1];
        }
        for (const char* key : {"ref", "target-pos", "target-neg", "dco-pos", "dco-neg", "vth"})
            if (!options.count(key)) throw std::runtime_error(std::string("missing --") + key);

        LockSettings settings;
        if (options.count("n")) settings.n = static_cast<int>(number(options["n"], "--n"));
        if (options.count("hold"))
            settings.hold_cycles = static_cast<int>(number(options["hold"], "--hold"));
        if (options.count("start")) settings.start = number(options["start"], "--start");
        const double vth = number(options["vth"], "--vth");

        const Waveforms waves = read_wrdata(path);
        const auto ref = crossings(waves.time, waves.column(options["ref"]), vth, Edge::rising);
        const auto target = differential_crossings(waves.time, waves.column(options["target-pos"]),
                                                   waves.column(options["target-neg"]), Edge::rising);
        const auto dco = differential_crossings(waves.time, waves.column(options["dco-pos"]),
                                                waves.column(options["dco-neg"]), Edge::rising);
        const LockResult lock = judge_lock(ref, target, dco, settings);

        if (options.count("out-neg") && !options.count("out-pos"))
            throw std::runtime_error("--out-neg needs --out-pos");
        std::vector<double> output;
        if (options.count("out-neg"))
            output = differential_crossings(waves.time, waves.column(options["out-pos"]),
                                            waves.column(options["out-neg"]), Edge::rising);
        else if (options.count("out-pos"))
            output = crossings(waves.time, waves.column(options["out-pos"]), vth, Edge::rising);

        if (options.count("csv")) {
            std::ofstream csv(options["csv"]);
            if (!csv) throw std::runtime_error("cannot write " + options["csv"]);
            csv << "time_ns,error_ps,dco_cycles\n";
            for (size_t i = 0; i < lock.error.size(); ++i)
                csv << lock.edge_time[i] * 1e9 << ',' << lock.error[i] * 1e12 << ','
                    << (i < lock.dco_cycles.size() ? lock.dco_cycles[i] : 0) << '\n';
        }

        const auto window_begin = lock.dco_cycles.end() - settings.hold_cycles;
        std::printf("locked = %d\n", lock.locked ? 1 : 0);
        std::printf("initial_error_ps = %.3f\n", lock.initial_error * 1e12);
        std::printf("final_error_ps = %.3f\n", lock.final_mean * 1e12);
        std::printf("tdc_step_ps = %.3f\n", lock.step * 1e12);
        std::printf("dco_period_ps = %.4f\n", lock.dco_period * 1e12);
        std::printf("dco_cycles_min = %d\n", *std::min_element(window_begin, lock.dco_cycles.end()));
        std::printf("dco_cycles_max = %d\n", *std::max_element(window_begin, lock.dco_cycles.end()));
        std::printf("overshoot_pct = %.2f\n", lock.overshoot_pct);
        if (lock.settling_time >= 0) std::printf("settling_ns = %.3f\n", lock.settling_time * 1e9);
        else std::printf("note: the error never settled within the band about its final mean\n");

        // reference spur over the hold window, from its first output edge on
        if (options.count("out-pos")) {
            if (!lock.locked) {
                std::printf("note: no reference spur, the loop is not locked over the hold window\n");
                return 0;
            }
            const double window_start = *(lock.edge_time.end() - 1 - settings.hold_cycles);
            const size_t count = static_cast<size_t>(settings.hold_cycles) * settings.n;
            const auto first = std::lower_bound(output.begin(), output.end(), window_start);
            if (static_cast<size_t>(output.end() - first) < count)
                throw std::runtime_error("the output edges end before the hold window does");
            const std::vector<double> record(first, first + count);
            const Spur spur = reference_spur(record, lock.dco_period, 1 / (settings.n * lock.dco_period));
            std::printf("spur_dbc = %.2f\n", spur.dbc);
            std::printf("spur_tie_fs = %.2f\n", spur.tie_amplitude * 1e15);
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lockmeas: " << error.what() << '\n';
        return 1;
    }
}
