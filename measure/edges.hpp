// ---------------------------------------------------------------------------
// edges.hpp              crossing times from sampled waveforms
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace ikadro {

enum class Edge { rising, falling };

struct Waveforms {
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> values;

    const std::vector<double>& column(const std::string& name) const;
};

// Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
Waveforms read_wrdata(const std::string& path);

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge);

// Zero crossings of a - b, for a differential pair of ring phases.
std::vector<double> differential_crossings(const std::vector<double>& time,
                                           const std::vector<double>& a,
                                           const std::vector<double>& b, Edge edge);

}  // namespace ikadro
