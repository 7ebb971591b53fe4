// ----------------------------------------------------------------------
// view.hpp    Timing groups of a cell from its fitted models
// ----------------------------------------------------------------------
#pragma once

#include <vector>

#include "catalogue/catalogue.hpp"
#include "catalogue/left_out.hpp"
#include "fit/params.hpp"
#include "kit/kitlib.hpp"
#include "liberty/writer.hpp"

namespace kw {

// Pins in library units and one timing group per related pin; a conditional cell gets one group per
// state with when and sdf_cond, any other takes the worst of its states. A left-out state-edge gets
// no tables, and a state with both edges left out no group. Throws naming the cell.
CellView cell_view(const CellSpec &spec, const FittedCell &fitted, const Grid &grid, const LibHeader &header,
                   double area_um2, const std::vector<LeftOut> &left_out = {});

}  // namespace kw
