// ----------------------------------------------------------------------
// netlist.hpp    Magic's extracted netlist in a fixed order
// ----------------------------------------------------------------------
#pragma once

#include <string>

#include "catalogue/catalogue.hpp"

namespace kw {

// Magic's netlist of one cell, rewritten with its devices sorted by their text and its capacitors
// sorted by node pair (the two nodes of each in name order), both numbered afresh, so that two
// extractions of one layout give the same bytes. Ports keep Magic's order. Throws naming the cell
// on a missing subcircuit, a second subcircuit, an instance that is not a device of the kit (the
// netlist must be flat), a resistor, a subcircuit with no device, ports that are not the cell's
// pins and supplies, and any line it cannot read.
std::string tidy_extraction(const std::string &text, const CellSpec &cell, const std::string &source);

}  // namespace kw
