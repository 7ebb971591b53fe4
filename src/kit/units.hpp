// ----------------------------------------------------------------------
// units.hpp    Library units against picoseconds and femtofarads
// ----------------------------------------------------------------------
#pragma once

#include <string>

#include "common/error.hpp"
#include "kit/kitlib.hpp"

namespace kw {

inline double ps_per_time_unit(const LibHeader &header) {
    if (header.time_unit == "1ns") return 1000;
    if (header.time_unit == "1ps") return 1;
    throw Error("time_unit " + header.time_unit + " is not supported");
}

inline double ff_per_cap_unit(const LibHeader &header) {
    double scale = 0;
    if (header.capacitive_load_name == "pf" || header.capacitive_load_name == "pF") scale = 1000;
    else if (header.capacitive_load_name == "ff" || header.capacitive_load_name == "fF") scale = 1;
    else throw Error("capacitive_load_unit " + header.capacitive_load_name + " is not supported");
    return scale * header.capacitive_load_unit;
}

// index grid of a cell in ps and fF
inline Grid grid_ps_ff(const Grid &grid, const LibHeader &header) {
    Grid out;
    for (double slew : grid.slew) out.slew.push_back(slew * ps_per_time_unit(header));
    for (double load : grid.load) out.load.push_back(load * ff_per_cap_unit(header));
    return out;
}

}  // namespace kw
