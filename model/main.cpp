// ---------------------------------------------------------------------------
// main.cpp               ikadro_model command line
// ---------------------------------------------------------------------------
#include <cstdio>
#include <ctime>
#include <exception>
#include <stdexcept>
#include <string>

#include "commands.hpp"
#include "params.hpp"

using namespace ikadro::model;

namespace {

const char* usage =
    "usage: ikadro_model PARAMS COMMAND [options]\n"
    "  relock    [--csv FILE] [--window CYCLES] [--noise 0|1] [--seed S]\n"
    "  bandwidth [--csv FILE] [--mode auto|manual]\n"
    "  jitter    [--seed S] [--psd FILE] [--edges COUNT] [--mode auto|manual]\n"
    "  agree     --band B --fine-q88 F --target T --kp-q12 P --ki-q12 I --offset-hz X\n"
    "            --start-ps E --edges K --csv FILE [--n 16]\n"
    "  supply    --pushing-pct-per-mv P [--step-mv 10] [--window CYCLES] [--csv FILE]\n"
    "  supply-hold [--step-mv 10] [--hold-us 80] [--csv FILE]\n"
    "  drift     [--codes 32] [--ramp-us 100] [--hold CYCLES] [--csv FILE]\n"
    "  tone      --pushing-pct-per-mv P [--tone-mhz 1,5,20,50] [--limit-ps 5] [--csv FILE]\n";

}  // namespace

int main(int argc, char** argv) {
    const std::clock_t begin = std::clock();
    try {
        if (argc < 3) throw std::runtime_error(usage);
        const Params params = Params::read(argv[1]);
        const std::string command = argv[2];
        Options options;
        for (int i = 3; i < argc; i += 2) {
            const std::string key = argv[i];
            if (key.rfind("--", 0) != 0 || i + 1 >= argc) throw std::runtime_error(usage);
            if (!options.emplace(key.substr(2), argv[i + 1]).second)
                throw std::runtime_error("option " + key + " given twice");
        }

        std::printf("corner = %s\n", params.corner.c_str());
        if (command == "relock") run_relock(params, options);
        else if (command == "bandwidth") run_bandwidth(params, options);
        else if (command == "jitter") run_jitter(params, options);
        else if (command == "agree") run_agree(params, options);
        else if (command == "supply") run_supply(params, options);
        else if (command == "supply-hold") run_supply_hold(params, options);
        else if (command == "drift") run_drift(params, options);
        else if (command == "tone") run_tone(params, options);
        else throw std::runtime_error("unknown command " + command + "\n" + usage);
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::fprintf(stderr, "ikadro_model: %s\n", error.what());
        return 1;
    }
    std::printf("cpu_s = %.2f\n", double(std::clock() - begin) / CLOCKS_PER_SEC);
    return 0;
}
