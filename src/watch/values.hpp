// ----------------------------------------------------------------------
// values.hpp    Watched values of one condition
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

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

}  // namespace kw
