// ----------------------------------------------------------------------
// kit_tables.hpp    Models against ngspice and the kit's tables
// ----------------------------------------------------------------------
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "catalogue/left_out.hpp"
#include "common/project.hpp"
#include "fit/model.hpp"
#include "fit/params.hpp"
#include "kit/kitlib.hpp"

namespace kw {

// how an arc of the project's library is written
enum class Written { SingleState, WorstOfStates, Conditional };
std::string written_name(Written written);    // "single state", "worst of states", "conditional"

// conditional for a cell written per state, else by the count of the arc's sensitising states
Written written_class(const CellSpec &spec, const Arc &arc);

// one compared figure at one point
struct Comparison {
    std::string cell;
    std::string arc;                // Arc::id(), or RELATED-OUTPUT SENSE for a kit arc
    bool output_rise = false;
    bool slew = false;              // output slew, else delay
    Form form = Form::OneStage;     // of the state whose model is compared
    Written written = Written::SingleState;
    int states = 1;                 // states whose largest model value is compared
    double slew_ps = 0, load_ff = 0;
    double model_ps = 0, reference_ps = 0;

    double error_pct() const;       // 100 (model - reference) / reference
    std::string where() const;
};

// The model of every written state-edge at each of its own unseen points (midpoints and drawn
// points), against those runs. Review points and left-out state-edges are passed over.
std::vector<Comparison> against_ngspice(const std::string &cell_name, const CellSpec &spec, const Json &measured,
                                        const FittedCell &fitted, const std::string &source,
                                        const std::vector<LeftOut> &left_out = {});

// The model against the kit's table, bilinear, at the midpoints and drawn points of every
// written state-edge.
// The kit's timing groups carry no when and differ by timing_sense, so the states of one
// related pin, output, sense and output edge are compared together, each point by the largest
// of their models. Throws naming the kit file and cell on a missing cell, a missing or garbled
// table, a point outside a table, or a kit arc that no state of the catalogue gives.
std::vector<Comparison> against_kit(const std::string &cell_name, const CellSpec &spec, const Json &measured,
                                    const FittedCell &fitted, const LibGroup &kit, const LibHeader &header,
                                    const std::string &source, const std::vector<LeftOut> &left_out = {});

// signed error bins in percent: below -50, -50 to -25, ..., 25 to 50, above 50
constexpr std::array<double, 11> bin_edges_pct = {-50, -25, -10, -5, -2, 0, 2, 5, 10, 25, 50};

struct Summary {
    int count = 0;
    double median_pct = 0;          // of the absolute errors
    double worst_pct = 0;           // signed error of the largest absolute error
    std::string worst_at;
    std::array<int, bin_edges_pct.size() + 1> bins{};
};

// a value on a bin edge goes to the bin above it; throws on a non-finite error
Summary summarise(const std::vector<const Comparison *> &figures);

// signoff's figure of one name from its report.json; throws naming the file when the file,
// the figure or its number is missing
double signoff_figure(const Json &report, const std::string &name, const std::string &source);

// Medians of a kit-tables report made on the kit's plain netlists, shown beside the extracted
// figures. Keys are SECTION/QUANTITY/CLASS for the class tables of sections 2 and 3 (quantity delay
// or slew), and cell/CELL/QUANTITY for the cell table.
struct PlainFigures {
    std::string source;
    std::string commit;             // of the run that made the report
    double signoff_median_pct = 0;
    std::map<std::string, double> medians;
};

// extracted where every cell's netlist key is extracted, plain where every key is kit; throws on
// a mix or a path, because signoff's median is of one class
std::string netlist_class(const std::vector<CellSpec> &catalogue, const std::vector<std::string> &cells);

// Throws naming the file and line on a missing file, a report without its commit or signoff's
// median, a row it cannot read, and a report without the all row of each of its four class tables.
PlainFigures read_plain_figures(const std::string &path);

// throws naming the source unless signoff's report lists the library among its inputs with
// this SHA-256, so that a figure of another build is never quoted
void check_signoff_library(const Json &report, const std::string &library, const std::string &sha256,
                           const std::string &source);

}  // namespace kw
