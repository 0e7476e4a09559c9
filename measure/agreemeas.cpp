// ---------------------------------------------------------------------------
// agreemeas.cpp          settling agreement of the model and transistors
// ---------------------------------------------------------------------------
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "agree.hpp"

using namespace ikadro;

namespace {

const char* usage = "usage: agreemeas MODEL_CSV TRANSISTOR_CSV [--band-ps 10] [--hold 32]\n";

double number(const std::string& text, const std::string& option) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0') throw std::runtime_error("bad value for " + option);
    return value;
}

Settling judge_file(const std::string& path, const AgreeSettings& settings) {
    try {
        return judge_settling(read_settle_csv(path), settings);
    } catch (const std::exception& error) {
        const std::string text = error.what();
        if (text.find(path) != std::string::npos) throw;
        throw std::runtime_error(path + ": " + text);
    }
}

}  // namespace

int main(int argc, char** argv) {
    try {
        AgreeSettings settings;
        std::vector<std::string> paths;
        for (int i = 1; i < argc; ++i) {
            const std::string argument = argv[i];
            if (argument == "--band-ps" && i + 1 < argc) {
                settings.band = number(argv[++i], argument) * 1e-12;
                if (!(settings.band > 0)) throw std::runtime_error("bad value for --band-ps");
            } else if (argument == "--hold" && i + 1 < argc) {
                const double hold = number(argv[++i], argument);
                if (hold < 4 || hold != static_cast<int>(hold)) throw std::runtime_error("bad value for --hold");
                settings.hold = static_cast<int>(hold);
            } else if (argument.rfind("--", 0) == 0) {
                throw std::runtime_error(usage);
            } else {
                paths.push_back(argument);
            }
        }
        if (paths.size() != 2) throw std::runtime_error(usage);

        const Settling model = judge_file(paths[0], settings);
        const Settling transistor = judge_file(paths[1], settings);
        const double settling_error = agreement_error_pct(model.settling_time, transistor.settling_time);
        const double overshoot_error = agreement_error_pct(model.overshoot_pct, transistor.overshoot_pct);

        std::printf("settling_ns_model = %.3f\n", model.settling_time * 1e9);
        std::printf("settling_ns_transistor = %.3f\n", transistor.settling_time * 1e9);
        std::printf("overshoot_pct_model = %.2f\n", model.overshoot_pct);
        std::printf("overshoot_pct_transistor = %.2f\n", transistor.overshoot_pct);
        std::printf("overshoot_raw_pct_model = %.2f\n", model.raw_overshoot_pct);
        std::printf("overshoot_raw_pct_transistor = %.2f\n", transistor.raw_overshoot_pct);
        std::printf("limit_cycle_cycles_model = %d\n", model.limit_cycle ? model.period : 0);
        std::printf("limit_cycle_cycles_transistor = %d\n", transistor.limit_cycle ? transistor.period : 0);
        std::printf("limit_cycle_pp_ps_model = %.3f\n", model.peak_to_peak * 1e12);
        std::printf("limit_cycle_pp_ps_transistor = %.3f\n", transistor.peak_to_peak * 1e12);
        std::printf("initial_error_ps_model = %.3f\n", (model.initial_offset + model.final_mean) * 1e12);
        std::printf("initial_error_ps_transistor = %.3f\n",
                    (transistor.initial_offset + transistor.final_mean) * 1e12);
        std::printf("final_error_ps_model = %.3f\n", model.final_mean * 1e12);
        std::printf("final_error_ps_transistor = %.3f\n", transistor.final_mean * 1e12);
        std::printf("settling_error_pct = %.2f\n", settling_error);
        std::printf("overshoot_error_pct = %.2f\n", overshoot_error);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "agreemeas: " << error.what() << '\n';
        return 1;
    }
}
