// ----------------------------------------------------------------------
// training.hpp    Measured points grouped by state-edge
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "common/project.hpp"
#include "fit/model.hpp"
#include "kit/kitlib.hpp"

namespace kw {

// points of one state-edge, filed under the edge the output was seen to take
struct EdgePoints {
    Arc arc;
    bool output_rise = false;
    bool input_rise = false;
    std::vector<Point> points;
};

// Points of the given kinds (training, midpoint, drawn, review) by state-edge, the state-edges in
// the order met and the points of each sorted by kind (in the order of kinds), slew and load, so
// that a fit never depends on the order in which the decks returned them. Throws naming the
// source on a row that lacks a field or a state-edge reached by both input edges.
std::vector<EdgePoints> point_groups(const Json &measured, const std::string &source,
                                const std::vector<std::string> &kinds);

// training points only, which are all that a fit is given
std::vector<EdgePoints> training_groups(const Json &measured, const std::string &source);

// a cell whose transistors are all gated by its own ports has no internal stage
bool internal_stage(const Kit &kit, const CellSpec &cell, const std::string &root);

}  // namespace kw
