// ---------------------------------------------------------------------------
// edges.cpp              crossing times from sampled waveforms
// ---------------------------------------------------------------------------
#include "edges.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace ikadro {

const std::vector<double>& Waveforms::column(const std::string& name) const {
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return values[i];
    throw std::runtime_error("waveform file has no column " + name);
}

Waveforms read_wrdata(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);

    Waveforms waves;
    std::string line;
    if (!std::getline(in, line)) throw std::runtime_error(path + " is empty");
    std::istringstream header(line);
    std::string name;
    header >> name;
    if (name != "time") throw std::runtime_error(path + " has no time column in its header");
    while (header >> name) waves.names.push_back(name);
    if (waves.names.empty()) throw std::runtime_error(path + " has no signal columns");
    waves.values.resize(waves.names.size());

    size_t row = 1;
    while (std::getline(in, line)) {
        ++row;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        double t;
        if (!(fields >> t)) throw std::runtime_error(path + ": unreadable line " + std::to_string(row));
        waves.time.push_back(t);
        for (auto& column : waves.values) {
            double v;
            if (!(fields >> v))
                throw std::runtime_error(path + ": short line " + std::to_string(row));
            column.push_back(v);
        }
        std::string extra;
        if (fields >> extra) throw std::runtime_error(path + ": long line " + std::to_string(row));
    }
    if (waves.time.size() < 2) throw std::runtime_error(path + " holds fewer than two samples");
    for (size_t i = 1; i < waves.time.size(); ++i)
        if (!(waves.time[i] >= waves.time[i - 1]))
            throw std::runtime_error(path + ": time runs backwards at line " + std::to_string(i + 2));
    return waves;
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge) {
    if (time.size() != value.size()) throw std::runtime_error("time and value differ in length");
    std::vector<double> result;
    for (size_t i = 1; i < time.size(); ++i) {
        const double a = value[i - 1] - level;
        const double b = value[i] - level;
        const bool up = a < 0 && b >= 0;
        const bool down = a > 0 && b <= 0;
        if ((edge == Edge::rising && up) || (edge == Edge::falling && down)) {
            const double fraction = a / (a - b);
            result.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
        }
    }
    return result;
}

std::vector<double> differential_crossings(const std::vector<double>& time,
                                           const std::vector<double>& a,
                                           const std::vector<double>& b, Edge edge) {
    if (a.size() != b.size()) throw std::runtime_error("differential pair differs in length");
    std::vector<double> difference(a.size());
    for (size_t i = 0; i < a.size(); ++i) difference[i] = a[i] - b[i];
    return crossings(time, difference, 0.0, edge);
}

}  // namespace ikadro
