// ----------------------------------------------------------------------
// params.hpp    Fitted parameters of a cell as JSON
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "common/project.hpp"
#include "fit/model.hpp"

namespace kw {

Json model_json(const EdgeModel &model);
EdgeModel model_from_json(const Json &json, const std::string &source);

// one fitted state-edge, keyed by its Liberty (output) edge
struct FittedEdge {
    Arc arc;
    bool output_rise = false;
    bool input_rise = false;
    EdgeModel model;
};

struct FittedCell {
    std::string cell;
    std::vector<FittedEdge> edges;
    std::map<std::string, std::pair<double, double>> pins;   // pin: rise and fall capacitance, fF
};

FittedCell read_params(const std::string &path);

// the fitted state-edge of a cell by arc (Arc::id()) and output edge, or none
const FittedEdge *find_edge(const FittedCell &cell, const std::string &arc, bool output_rise);

// one state-edge of a fit, with the form chosen for it
struct EdgeRequest {
    Arc arc;
    bool output_rise = false;
    Form form = Form::OneStage;
};

// Model of each requested state-edge in the reference fit FOLDER/CELL.json, in request order, for
// its fit to start from. Throws naming the cell, arc, output edge and file on a missing or garbled
// file, a fit of another cell, or a state-edge that is missing, given twice, of another form or
// without the committed knee.
std::vector<EdgeModel> reference_starts(const std::string &folder, const std::string &cell,
                                        const std::vector<EdgeRequest> &requests);

// logical-effort numbers of the reference inverter
struct Reference {
    double tau_ps = 0;
    double p_inv = 0;
};

// tau is the mean of Cin S over inv_1's two edges and p_inv the mean of D0 / tau, where
// Cin is the capacitance of the input edge that drives each output edge
Reference reference_numbers(const FittedCell &inverter);

// the same from two lines, each with the Cin of its driving edge; throws naming the cell
Reference reference_from_lines(const std::vector<std::pair<double, Asymptote>> &driven_lines, const std::string &cell);

// g = Cin S / tau and p = D0 / tau of one edge
std::pair<double, double> effort_numbers(const FittedEdge &edge, const FittedCell &cell, const Reference &reference);

// capacitance of one pin and input edge, fF; throws naming the cell and pin
double pin_capacitance(const FittedCell &cell, const std::string &pin, bool input_rise);

// capacitance of the input edge that drives an edge, fF
double driving_capacitance(const FittedEdge &edge, const FittedCell &cell);

// one charge-bench result
struct ChargeRow {
    Arc arc;
    bool input_rise = false;
    double capacitance_ff = 0;
};

// every row of a charge list; throws naming the source on a garbled row, an input edge other
// than rise or fall, a value that is not a finite positive number, or a state and edge given twice
std::vector<ChargeRow> read_charges(const Json &charges, const std::string &source);

// pin: rise and fall capacitance in fF, each the largest over the pin's sensitising states;
// throws naming the source on a garbled row or an input without a positive value for an edge
std::map<std::string, std::pair<double, double>> pin_capacitances(const Json &charges, const CellSpec &cell,
                                                                  const std::string &source);

}  // namespace kw
