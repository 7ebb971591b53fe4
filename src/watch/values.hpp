// ----------------------------------------------------------------------
// values.hpp    Watched values of one condition
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "catalogue/left_out.hpp"
#include "fit/params.hpp"
#include "watch/watch_list.hpp"

namespace kw {

// names of the watched values, in report order; sense and form compare exactly
inline const std::vector<std::string> &value_names() {
    static const std::vector<std::string> names{"tau", "p_inv", "g", "p", "k", "Cin", "delay", "slew", "sense", "form"};
    return names;
}

struct EdgeValues {
    WatchedEdge edge;
    std::string input_edge;     // rise or fall
    std::string sense;          // positive_unate or negative_unate, as the arc is derived
    std::string form;           // one-stage or two-stage
    double g = 0;
    double p = 0;
    double k = 0;               // ps per ps, model secant between the fixed slews at the fixed load
    double cin_ff = 0;          // related pin, input edge
    double delay_ps = 0;        // model at the fixed point
    double slew_ps = 0;
};

struct WatchValues {
    std::string condition;
    double tau_ps = 0;
    double p_inv = 0;
    std::vector<EdgeValues> edges;   // in watch-list order
};

// the model's delay secant between the two fixed slews at the fixed load, ps per ps
double model_secant(const EdgeModel &model, const FixedPoint &fixed);

// Values of every watched state-edge from the fitted parameters in params_folder (CELL.json a
// cell) and the catalogue's arcs. Throws naming the file and the state-edge on a watched
// state-edge that cells/left_out.toml leaves out of the tt library unless listed names it
// (WatchedEdge::name(), a listed miss of signoff/pending), that the catalogue does not hold, or
// that the parameters lack.
WatchValues watch_values(const WatchList &watch, const std::string &params_folder, const std::string &condition,
                         const std::vector<CellSpec> &catalogue, const std::vector<LeftOut> &left_out,
                         const std::string &left_out_path, const std::vector<std::string> &listed = {});

}  // namespace kw
