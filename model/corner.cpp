// ---------------------------------------------------------------------------
// corner.cpp             corner parameters from the DCO tables
// ---------------------------------------------------------------------------
#include "corner.hpp"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace ikadro::model {

// ---------------------------------------------------------------------------
// Corner parameters
// ---------------------------------------------------------------------------
// The logic bench and the bring-up run without noise, so the noise keys are
// zero. The DAC settling is the dco bench's 2 % time over ln 50.

namespace {

struct Defaults {
    const char* corner;
    double vdd;
    double dac_settle;
};

constexpr Defaults defaults[] = {
    {"tt", 0.70, 0.020e-9},
    {"ss", 0.665, 0.046e-9},
    {"ff", 0.735, 0.066e-9},
};

}  // namespace

Params load_corner(const std::string& table_dir, const std::string& corner, const std::string& scratch_dir) {
    const Defaults* values = nullptr;
    for (const auto& entry : defaults)
        if (corner == entry.corner) values = &entry;
    if (!values) throw std::runtime_error("no corner " + corner);

    const std::string table = table_dir + "/dco_table_" + corner + ".txt";
    std::ifstream file(table);
    if (!file) throw std::runtime_error("cannot read DCO table " + table);

    std::vector<std::string> lines;
    std::set<std::string> keys;
    for (std::string text; std::getline(file, text);) {
        lines.push_back(text);
        const auto hash = text.find('#');
        std::istringstream words(hash == std::string::npos ? text : text.substr(0, hash));
        std::string key;
        if (words >> key) keys.insert(key);
    }
    if (!keys.count("band")) throw std::runtime_error(table + " holds no band line");

    std::ostringstream head;
    const auto put = [&](const std::string& key, const std::string& value) {
        if (!keys.count(key)) head << key << ' ' << value << '\n';
    };
    head << "# generated from " << table << " with the logic bench's defaults\n";
    put("corner", corner);
    put("vdd", std::to_string(values->vdd));
    put("f_ref", "250e6");
    put("dac_tau", std::to_string(values->dac_settle / std::log(50.0)));
    put("band_tau", "20e-12");
    put("dco_start", "0.5e-9");
    put("dco_phase0", "0.75");
    put("refrx_delay", "30e-12");
    if (!keys.count("sampler"))
        for (int k = 0; k < samplers; ++k) head << "sampler " << k << " 15e-12\n";
    put("counter_retime", "20e-12");
    put("counter_load", "60e-12");
    put("noise_white", "0 4e9");
    put("noise_flicker", "0 4e9");
    if (!keys.count("noise_source")) head << "noise_source ring 1 1\n";
    put("noise_ref", "0");

    const std::string path = scratch_dir + "/params_" + corner + ".txt";
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << head.str();
    for (const auto& line : lines) out << line << '\n';
    out.close();
    return Params::read(path);
}

int highest_band_below(const Params& params, double frequency) {
    int top = -1;
    for (int b = 0; b < bands; ++b)
        if (params.has_band[b] && params.band[b].at255 < frequency) top = b;
    return top;
}

}  // namespace ikadro::model
