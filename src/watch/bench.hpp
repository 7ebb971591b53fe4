// ----------------------------------------------------------------------
// bench.hpp    Point plan of the watched states
// ----------------------------------------------------------------------
#pragma once

#include <vector>

#include "catalogue/catalogue.hpp"
#include "kit/kitlib.hpp"
#include "spice/bench.hpp"

namespace kw {

// Points of the watched states of a cell at one condition, for every state and input edge: the
// training points of the state-edge's grid in grids (unless with_training is false, where the
// library's own are taken), the fixed point and its second slew, and the near-step input at the
// step loads of the grid's heaviest load. Throws naming the grid file when it lacks a state-edge.
std::vector<BenchPoint> plan_watch_points(const std::vector<Arc> &watched, const LibHeader &header,
                                          double fixed_slew_ps, double second_slew_ps, double fixed_load_ff,
                                          bool with_training, const GridFile &grids);

// the same on the base grid of the given slew count over the range
std::vector<BenchPoint> plan_watch_points(const std::vector<Arc> &watched, const Grid &range_ps_ff,
                                          const LibHeader &header, double fixed_slew_ps, double second_slew_ps,
                                          double fixed_load_ff, bool with_training = true,
                                          int slews = training_slews);

}  // namespace kw
