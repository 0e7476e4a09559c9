// ---------------------------------------------------------------------------
// spur.hpp               reference spur from output edge times
// ---------------------------------------------------------------------------
#pragma once

#include <vector>

namespace ikadro {

struct Spur {
    double tie_amplitude = 0;   // s, peak time interval error at f_ref
    double beta = 0;            // rad, peak phase deviation at f_ref
    double dbc = 0;             // one sideband against the carrier
    int periods = 0;            // reference periods in the record
};

// Consecutive output edges of nominal period, 1 / (f_ref * period) of them
// a reference period, over a whole number of at least four reference periods
Spur reference_spur(const std::vector<double>& edges, double period, double f_ref);

}  // namespace ikadro
