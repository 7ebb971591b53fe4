// ----------------------------------------------------------------------
// chain.hpp    Timed chain, OpenSTA against ngspice
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "catalogue/left_out.hpp"
#include "fit/params.hpp"
#include "kit/kitlib.hpp"
#include "proofs/path.hpp"
#include "spice/measure.hpp"

namespace kw {

// ======================================================================
// netlist
// ======================================================================

// one cell instance of a structural Verilog netlist
struct NetlistInstance {
    std::string cell;                                          // full name
    std::string name;
    std::vector<std::pair<std::string, std::string>> pins;     // pin: net, or 1'b0 or 1'b1
    int line = 0;
};

struct Netlist {
    std::string module;
    std::vector<std::string> inputs, outputs;
    std::vector<NetlistInstance> instances;
};

// Reads one flat module of scalar ports, wires and cell instances with named connections.
// Throws naming the source and line on anything else, on a net that is never declared and on a
// net named after a supply rail of the deck (vpwr, vgnd).
Netlist read_netlist(const std::string &text, const std::string &source);

// one stage of the chain: its on-path instance and the state its ties select
struct ChainStage {
    std::string instance;
    std::string cell;                                          // short name
    std::string from, to;                                      // nets of its input and output
    Arc arc;
    int fanout = 0;                                            // input pins on its output net
    int states = 0;                                            // states of its pin and output in the catalogue
};

// The path from the module's one input to its one output, one instance a stage: the one whose
// output leads on. Every output net on the path drives the same pin of exactly four instances of
// one cell, every other output is left open, and every side input of a stage is tied. Throws
// naming the stage on a cell missing from the catalogue, a side input not tied, ties that do not
// let the stage's input switch its output, and a fanout other than the above.
std::vector<ChainStage> chain_stages(const Netlist &netlist, const std::vector<CellSpec> &catalogue);

// Throws naming the instance on a cell of the netlist that the library lacks, and naming the cell
// on a cell of the library that no stage holds and that unstaged (full names) does not name.
void check_chain_cells(const Netlist &netlist, const std::vector<ChainStage> &stages, const LibGroup &library,
                       const std::string &source, const std::vector<std::string> &unstaged = {});

// Catalogue cells, by short name, none of whose arcs is written on both edges, so that no chain
// stage can hold them (a stage runs both edges of its arc).
std::vector<std::string> cells_without_whole_arc(const std::vector<CellSpec> &catalogue,
                                                 const std::vector<LeftOut> &left_out);

// half the last digit of a report written with -digits 6
constexpr double report_rounding = 0.5e-6;

// The input transition of both reports, which must be a slew of the kit's grid within
// report_rounding; the grid's own value is returned. Throws naming the source otherwise.
double chain_input_slew(const PathReport &rise, const PathReport &fall, const Grid &kit_grid,
                        const std::string &source);

// ======================================================================
// comparison
// ======================================================================

// one stage of one input edge, OpenSTA and ngspice side by side, in ps and fF
struct StageCheck {
    int number = 0;
    ChainStage stage;
    bool input_rise = false, output_rise = false;
    double sta_slew_in = 0, sta_load = 0, sta_delay = 0, sta_slew = 0;
    double spice_delay = 0, spice_slew = 0;
    std::string group;                                         // when of the timing group, or "" for the slowest-state table
    int states = 1;                                            // states behind the group's table
    double table_delay = 0, table_slew = 0;                    // the group's tables at OpenSTA's slew and load
    std::string slew_source;                                   // "" for the group itself, else the group it was merged from
};

struct PathCheck {
    bool input_rise = false;
    double sta = 0, spice = 0;                                 // input 50 percent to the last output 50 percent, ps
    std::vector<StageCheck> stages;
};

// the whole path agrees within this share of ngspice's delay
constexpr double chain_path_bound = 0.10;

double path_error(double sta_ps, double spice_ps);             // (sta - spice) / spice
bool path_agrees(double sta_ps, double spice_ps);              // |path_error| at most chain_path_bound

// Stages of one input edge; other is OpenSTA's report of the other input edge, whose slews at
// the same pins OpenSTA keeps beside this report's. Throws naming the stage on a stage missing
// from either report, an edge that differs between the two tools, a cell missing from the
// library, a state-edge left out, no timing group or more than one that the ties select, a delay
// of OpenSTA's other than that group's table at its slew and load, and a slew that no timing group
// of the stage's pin gives. ps and ff convert library units.
PathCheck check_chain(const PathReport &sta, const PathReport &other, const ChainMeasure &spice,
                      const std::vector<ChainStage> &stages, const LibGroup &library,
                      const std::vector<LeftOut> &left_out, double ps, double ff, const std::string &source);

// A stage of a cell written as the slowest of its states must run that slowest state at OpenSTA's
// slew and load (design review DR9). Throws naming the stage, its state and the slowest.
void check_slowest_state(const StageCheck &check, const FittedCell &fitted);

}  // namespace kw
