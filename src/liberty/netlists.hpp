// ----------------------------------------------------------------------
// netlists.hpp    Catalogue netlists against signoff's netlist line
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "common/project.hpp"

namespace kw {

// Throws naming the cell and both files unless every cell's netlist key gives the file that
// signoff's configuration simulates: [library] netlist with {cell} replaced by the full cell name,
// or the kit's netlist where that line is absent. signoff would otherwise judge the Liberty against
// a netlist other than the one that was characterised. Throws naming the file on a configuration
// that is missing or cannot be read.
void check_signoff_netlists(const std::vector<CellSpec> &cells, const Kit &kit, const std::string &root,
                            const std::string &configuration);

}  // namespace kw
