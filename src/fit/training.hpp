// ----------------------------------------------------------------------
// training.hpp    Training points of each state-edge
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "common/project.hpp"
#include "fit/model.hpp"

namespace kw {

// training points of one state-edge, filed under the edge the output was seen to take
struct TrainingGroup {
    Arc arc;
    bool output_rise = false;
    bool input_rise = false;
    std::vector<Point> points;
};

// The points of kind training of a measured cell, by state-edge in order of first sight;
// every other kind (midpoint, drawn, step, review) is passed over. Throws naming the source
// on a garbled row or a state-edge reached by both input edges.
std::vector<TrainingGroup> training_groups(const Json &measured, const std::string &source);

}  // namespace kw
