// ----------------------------------------------------------------------
// catalogue.hpp    Cells of the catalogue and their timing arcs
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

namespace kw {

// Boolean function in Liberty syntax
class Function {
public:
    static Function parse(const std::string &text);   // throws kw::Error naming the text

    bool eval(const std::map<std::string, bool> &levels) const;   // throws on an unbound pin
    std::vector<std::string> pins() const;                       // sorted, unique
    const std::string &text() const { return text_; }

    struct Node;
private:
    std::string text_;
    std::shared_ptr<const Node> root_;
};

struct CellSpec {
    std::string name;                                     // short name, e.g. inv_1
    std::vector<std::string> inputs;                      // in port order
    std::vector<std::pair<std::string, Function>> outputs;
    bool conditional = false;                             // arcs carry when and sdf_cond
    std::string netlist = "extracted";                    // kit, extracted, or a path from the project root
    double prior_kohm = 0;                                // rough drive for the stop time
    double point_s = 0.3;                                 // measured seconds a point, for deck sizing
    bool reference_benches = false;                       // step and series-resistor benches as well

    std::string full_name() const { return "sky130_fd_sc_hd__" + name; }
};

// one sensitising state of one input-to-output pair
struct Arc {
    std::string cell;
    std::string related;                                  // input pin
    std::string output;
    std::vector<std::pair<std::string, bool>> side;       // other inputs, in port order
    bool positive = false;                                // output moves with the input

    std::string when() const;                             // e.g. "A1&!B1", "" for no side input
    std::string sdf_cond() const;                         // e.g. "A1 == 1'b1 && B1 == 1'b0"
    std::string id() const;                               // e.g. "A1-Y-A2=1,B1=0"
};

std::vector<CellSpec> read_catalogue(const std::string &path);        // throws on a missing or garbled file
const CellSpec &find_cell(const std::vector<CellSpec> &cells, const std::string &name);   // throws on an unknown cell

// cell of a state-edge named in a committed file; throws on an unknown cell or arc (Arc::id())
// and on an output edge other than rise or fall
const CellSpec &find_state_edge(const std::vector<CellSpec> &cells, const std::string &cell, const std::string &arc,
                                const std::string &output_edge);
std::vector<Arc> enumerate_arcs(const CellSpec &cell);                 // output order, then input order, then state

}  // namespace kw
