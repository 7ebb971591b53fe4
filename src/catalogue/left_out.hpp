// ----------------------------------------------------------------------
// left_out.hpp    State-edges left out of the written library
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"

namespace kw {

// one state-edge of a conditional cell, or of a single-state arc, whose model misses at unseen points
struct LeftOut {
    std::string cell;
    std::string arc;            // Arc::id()
    std::string output_edge;    // rise or fall
    std::string figure;         // delay or slew
    double worst = 0;           // measured worst error, in bounds
    std::string found;          // unseen (make unseen) or signoff (its arcs check)

    std::string name() const { return cell + " " + arc + " output " + output_edge; }
    std::string pending_item() const { return cell + "/" + arc + "/" + output_edge; }   // after miss:left-out:
};

// sensitising states of the arc's related pin and output; throws naming the cell on an unknown arc
int state_count(const CellSpec &cell, const std::string &arc_id);

// Throws naming the file when it is missing or garbled, or on a row whose cell is not in the
// catalogue or has no when while the arc shares its table with other states, whose arc is not one of the cell's, whose edge, figure or
// finder is unknown, whose worst is not above 1, or that repeats another.
std::vector<LeftOut> read_left_out(const std::string &path, const std::vector<CellSpec> &catalogue);

// read_left_out, after checking that the pending list's miss:left-out: rows name exactly the
// same state-edges; throws naming both files when they differ
std::vector<LeftOut> read_pending_left_out(const std::string &path, const std::vector<CellSpec> &catalogue,
                                           const std::string &pending);

// the row of one state-edge, or none
const LeftOut *find_left_out(const std::vector<LeftOut> &rows, const std::string &cell, const std::string &arc,
                             bool output_rise);

}  // namespace kw
