// ---------------------------------------------------------------------------
// corner.hpp             corner parameters from the DCO tables
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "params.hpp"

namespace ikadro::model {

// Parameter set of one corner: the DCO table file dco_table_CORNER.txt in
// table_dir with the logic bench's values for every key that file leaves
// out. The parameter file is written to scratch_dir, which must exist.
// Throws when the table is missing or holds no band line.
Params load_corner(const std::string& table_dir, const std::string& corner, const std::string& scratch_dir);

// Highest band whose frequency at fine 255 lies below frequency, -1 if none
int highest_band_below(const Params& params, double frequency);

}  // namespace ikadro::model
