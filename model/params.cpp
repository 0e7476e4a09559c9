// ---------------------------------------------------------------------------
// params.cpp             parameter file reader
// ---------------------------------------------------------------------------
#include "params.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace ikadro::model {

// ---------------------------------------------------------------------------
// Band curve
// ---------------------------------------------------------------------------
// Newton form through x = 0, 128 and 255, expanded to c0 + c1 x + c2 x^2.

double BandCurve::c2() const {
    const double first = (at128 - at0) / 128.0;
    const double second = (at255 - at128) / 127.0;
    return (second - first) / 255.0;
}

double BandCurve::c1() const { return (at128 - at0) / 128.0 - c2() * 128.0; }

double BandCurve::c0() const { return at0; }

double BandCurve::frequency(double fine) const { return c0() + fine * (c1() + fine * c2()); }

double BandCurve::slope(double fine) const { return c1() + 2.0 * c2() * fine; }

const BandCurve& Params::curve(int b) const {
    if (b < 0 || b >= bands || !has_band[b])
        throw std::runtime_error("band " + std::to_string(b) + " has no line in the parameter file");
    return band[b];
}

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

namespace {

struct Line {
    int number;
    std::vector<std::string> fields;
};

double number(const Line& line, size_t index) {
    if (index >= line.fields.size())
        throw std::runtime_error("line " + std::to_string(line.number) + ": missing value");
    const std::string& text = line.fields[index];
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error("line " + std::to_string(line.number) + ": bad number '" + text + "'");
    return value;
}

int integer(const Line& line, size_t index, int low, int high) {
    const double value = number(line, index);
    if (value != std::floor(value) || value < low || value > high)
        throw std::runtime_error("line " + std::to_string(line.number) + ": index out of range");
    return static_cast<int>(value);
}

void arity(const Line& line, size_t fields) {
    if (line.fields.size() != fields)
        throw std::runtime_error("line " + std::to_string(line.number) + ": '" + line.fields[0] +
                                 "' takes " + std::to_string(fields - 1) + " values");
}

double positive(const Line& line, size_t index) {
    const double value = number(line, index);
    if (value <= 0)
        throw std::runtime_error("line " + std::to_string(line.number) + ": value must be positive");
    return value;
}

double not_negative(const Line& line, size_t index) {
    const double value = number(line, index);
    if (value < 0)
        throw std::runtime_error("line " + std::to_string(line.number) + ": value must not be negative");
    return value;
}

}  // namespace

Params Params::read(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read parameter file " + path);

    Params p;
    std::set<std::string> seen;
    std::set<int> bands_seen;
    std::set<int> samplers_seen;
    std::set<std::string> sources_seen;
    std::string text;
    int number_of_line = 0;

    while (std::getline(file, text)) {
        ++number_of_line;
        const auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream words(text);
        Line line{number_of_line, {}};
        for (std::string word; words >> word;) line.fields.push_back(word);
        if (line.fields.empty()) continue;

        const std::string& key = line.fields[0];
        const bool repeatable = key == "band" || key == "sampler" || key == "noise_source";
        if (!repeatable && !seen.insert(key).second)
            throw std::runtime_error("line " + std::to_string(line.number) + ": '" + key + "' repeated");
        seen.insert(key);

        if (key == "corner") {
            arity(line, 2);
            p.corner = line.fields[1];
        } else if (key == "vdd") {
            arity(line, 2);
            p.vdd = positive(line, 1);
        } else if (key == "f_ref") {
            arity(line, 2);
            p.f_ref = positive(line, 1);
        } else if (key == "band") {
            arity(line, 5);
            const int b = integer(line, 1, 0, bands - 1);
            if (!bands_seen.insert(b).second)
                throw std::runtime_error("line " + std::to_string(line.number) + ": band repeated");
            p.band[b] = {positive(line, 2), positive(line, 3), positive(line, 4)};
            p.has_band[b] = true;
        } else if (key == "dac_tau") {
            arity(line, 2);
            p.dac_tau = not_negative(line, 1);
        } else if (key == "band_tau") {
            arity(line, 2);
            p.band_tau = not_negative(line, 1);
        } else if (key == "dco_start") {
            arity(line, 2);
            p.dco_start = not_negative(line, 1);
        } else if (key == "dco_phase0") {
            arity(line, 2);
            p.dco_phase0 = number(line, 1);
            if (p.dco_phase0 < 0 || p.dco_phase0 >= 1)
                throw std::runtime_error("line " + std::to_string(line.number) + ": dco_phase0 outside [0, 1)");
        } else if (key == "refrx_delay") {
            arity(line, 2);
            p.refrx_delay = not_negative(line, 1);
        } else if (key == "sampler") {
            arity(line, 3);
            const int k = integer(line, 1, 0, samplers - 1);
            if (!samplers_seen.insert(k).second)
                throw std::runtime_error("line " + std::to_string(line.number) + ": sampler repeated");
            p.sampler[k] = number(line, 2);
        } else if (key == "counter_retime") {
            arity(line, 2);
            p.counter_retime = number(line, 1);
        } else if (key == "counter_load") {
            arity(line, 2);
            p.counter_load = not_negative(line, 1);
        } else if (key == "noise_white") {
            arity(line, 3);
            p.white_c = not_negative(line, 1);
            p.white_f0 = positive(line, 2);
        } else if (key == "noise_flicker") {
            arity(line, 3);
            p.flicker_d = not_negative(line, 1);
            p.flicker_f0 = positive(line, 2);
        } else if (key == "noise_source") {
            arity(line, 4);
            NoiseSource source{line.fields[1], not_negative(line, 2), not_negative(line, 3)};
            if (!sources_seen.insert(source.name).second || source.name == "reference")
                throw std::runtime_error("line " + std::to_string(line.number) + ": source name repeated or reserved");
            p.sources.push_back(source);
        } else if (key == "noise_ref") {
            arity(line, 2);
            p.noise_ref = not_negative(line, 1);
        } else if (key == "supply_dc") {
            arity(line, 2);
            p.supply_dc = number(line, 1);
        } else if (key == "supply_fast") {
            arity(line, 2);
            p.supply_fast = number(line, 1);
        } else if (key == "supply_tau") {
            arity(line, 2);
            p.supply_tau = positive(line, 1);
        } else {
            throw std::runtime_error("line " + std::to_string(line.number) + ": unknown key '" + key + "'");
        }
    }

    for (const char* key : {"corner", "vdd", "f_ref", "band", "dac_tau", "band_tau", "dco_start",
                            "dco_phase0", "refrx_delay", "sampler", "counter_retime", "counter_load"})
        if (!seen.count(key)) throw std::runtime_error(path + ": missing key '" + key + "'");
    if (samplers_seen.size() != samplers) throw std::runtime_error(path + ": every sampler 0 to 7 needs a line");

    // A file made for a noiseless run may leave out the noise, but never part of it
    int noise_keys = 0;
    for (const char* key : {"noise_white", "noise_flicker", "noise_source", "noise_ref"})
        noise_keys += static_cast<int>(seen.count(key));
    if (noise_keys != 0 && noise_keys != 4)
        throw std::runtime_error(path + ": noise_white, noise_flicker, noise_source and noise_ref come together");
    p.has_noise = noise_keys == 4;

    if (p.has_noise) {
        double white = 0, flicker = 0;
        for (const auto& source : p.sources) {
            white += source.white_share;
            flicker += source.flicker_share;
        }
        if (std::fabs(white - 1) > 1e-3 || std::fabs(flicker - 1) > 1e-3)
            throw std::runtime_error(path + ": noise source shares must each sum to 1");
    }

    int supply_keys = 0;
    for (const char* key : {"supply_dc", "supply_fast", "supply_tau"}) supply_keys += static_cast<int>(seen.count(key));
    if (supply_keys != 0 && supply_keys != 3)
        throw std::runtime_error(path + ": supply_dc, supply_fast and supply_tau come together");
    p.has_supply = supply_keys == 3;

    // The DCO must tune upwards with the fine code in every band
    for (int b = 0; b < bands; ++b) {
        if (!p.has_band[b]) continue;
        const auto& curve = p.band[b];
        if (curve.slope(0) <= 0 || curve.slope(255) <= 0)
            throw std::runtime_error(path + ": band " + std::to_string(b) + " does not rise with the fine code");
    }
    return p;
}

}  // namespace ikadro::model
