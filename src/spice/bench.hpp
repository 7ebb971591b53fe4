// ----------------------------------------------------------------------
// bench.hpp    Point plans and SPICE decks of one cell
// ----------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "catalogue/grids.hpp"
#include "catalogue/review_points.hpp"
#include "common/project.hpp"
#include "kit/kitlib.hpp"

namespace kw {

// reference: tt, the condition every variant changes one thing of; variant: one of the watched
// conditions; convergence: the reference with a tighter reltol or a smaller step, for make tolerances
enum class ConditionKind { Reference, Variant, Convergence };
std::string condition_kind_name(ConditionKind kind);

struct Condition {
    std::string name;
    std::string section;
    double vdd = 0;
    double temp = 0;
    double reltol = 0;
    std::string method;
    ConditionKind kind = ConditionKind::Reference;
    int steps = 1000;                  // stop time over the largest time step
    std::string netlist;               // empty: the catalogue's; kit, or a path with {cell} from the root
};

// Throws naming the file on a missing or garbled file, a condition that lacks a key, an
// unknown kind, a step count below 100, a repeated name, or a file without exactly one reference.
// A variant must differ from the reference in exactly one of section, vdd, temp, reltol, method
// and netlist, and a convergence run in exactly one of reltol and steps; the reference and the
// convergence runs take the catalogue's netlists.
std::vector<Condition> read_conditions(const std::string &path);
const Condition &find_condition(const std::vector<Condition> &conditions, const std::string &name);

// names of the conditions of one kind, in file order
std::vector<std::string> conditions_of(const std::vector<Condition> &conditions, ConditionKind kind);

// Counts of the base grid, from which make refine starts; a state-edge trains on its committed
// grid (cells/grids/CONDITION.toml), which may hold more lines. drawn_count holds for every grid.
constexpr int training_slews = base_slews;
constexpr int training_loads = base_loads;
constexpr int drawn_count    = 6;
constexpr int training_count = training_slews * training_loads;
constexpr int midpoint_count = (training_slews - 1) * (training_loads - 1);
constexpr int edge_points    = training_count + midpoint_count + drawn_count;   // base grid, step and review points aside

enum class PointKind { Training, Midpoint, Drawn, Step, Review, Fixed };
std::string kind_name(PointKind kind);

struct BenchPoint {
    int id = 0;
    Arc arc;
    bool input_rise = true;
    double slew_ps = 0;
    double load_ff = 0;
    PointKind kind = PointKind::Training;
};

// the next point of a plan, numbered by its place in it
void add_point(std::vector<BenchPoint> &plan, const Arc &arc, bool input_rise, double slew_ps, double load_ff,
               PointKind kind);

// fixed-seed draw of count points, log-uniform over the kit range; the same
// name always gives the same points
std::vector<std::pair<double, double>> drawn_points(const std::string &name, const Grid &range_ps_ff, int count);

// The training points of every state and input edge on the committed grid of its state-edge
// (grids), the geometric midpoints of that grid and 6 drawn points; states of an arc without when
// share the drawn points of their pin and edge, which do not depend on the grid. A cell with
// reference benches adds, for every state and input edge, a near-step input (step_ramp_ps) at the
// step loads of the heaviest training load; the header gives the slew of that ramp. Throws naming
// the grid file when it lacks a state-edge of the cell.
std::vector<BenchPoint> plan_points(const CellSpec &cell, const std::vector<Arc> &arcs, const Grid &range_ps_ff,
                                    const LibHeader &header, const GridFile &grids);

// the same on the base grid of the given slew count for every state-edge (a study's grid)
std::vector<BenchPoint> plan_points(const CellSpec &cell, const std::vector<Arc> &arcs, const Grid &range_ps_ff,
                                    const LibHeader &header, int slews = training_slews);

// output edge of a state and input edge
inline bool output_rise_of(const Arc &arc, bool input_rise) { return arc.positive == input_rise; }

// Loads of the step bench, the heaviest training load times step_load_factors. The delay of
// xnor2_1 still bends between the two heaviest training loads, so the line is read at and past
// the heaviest. Throws unless the heaviest load is finite and positive.
std::vector<double> step_loads(double heaviest_ff);

// Bench points of a cell's review points, numbered on from first_id. The input edge follows
// from the arc's sense. A point of a cell without when is run in every state of its related
// pin, output and input edge, as the drawn points are, because the written table holds the
// slowest state; a point that two rows give that way is run once. Throws on a row of another
// cell or an arc the cell does not have.
std::vector<BenchPoint> plan_review_points(const CellSpec &cell, const std::vector<Arc> &arcs,
                                           const std::vector<ReviewPoint> &review, int first_id);

// full 0 to 100 percent ramp time of a table slew
double ramp_ps(double slew_ps, const LibHeader &header, bool rise);

// stop time of a point from the cell's drive prior; the largest step is it over the condition's steps
double stop_time_ps(double prior_kohm, double ramp, double load_ff);

// subcircuit text of a cell, cut from a SPICE netlist; throws on a missing file or cell
std::string cell_subckt(const std::string &netlist_path, const std::string &full_name);

// Magic's extractions, one file a cell under its full name, from the repository's root; every
// build folder of the project reads the same files
constexpr const char *extracted_folder = "build/extracted";
std::string extracted_netlist(const CellSpec &cell);

// netlist file of a catalogue cell: the kit's for the key kit, the cell's extraction for
// extracted, else the key's path taken from the repository's root
std::string cell_netlist(const CellSpec &cell, const Kit &kit, const std::string &root);

// throws naming the cell unless the subcircuit's ports are the cell's pins and the four supplies,
// in any order, each once
void check_ports(const CellSpec &cell, const std::string &subckt, const std::string &netlist);

// Subcircuit of a catalogue cell from its netlist. Its ports must be the cell's pins and the four
// supplies, in any order, because every deck wires the cell by port name (Magic lists the ports
// of an extracted cell in layout order). Throws naming the cell on a missing file, a missing
// subcircuit and any other set of ports.
std::string catalogue_subckt(const CellSpec &cell, const Kit &kit, const std::string &root);

// Subcircuit of a cell at a condition: the catalogue's unless the condition names a netlist, kit
// for the kit's, else a path from the root in which {cell} stands for the cell's full name. Throws
// naming the condition when its key names no file, and as catalogue_subckt on the ports.
std::string condition_subckt(const CellSpec &cell, const Condition &condition, const Kit &kit,
                             const std::string &root);

struct DeckInputs {
    const CellSpec *cell = nullptr;
    std::string subckt;
    std::string fanout_subckt;          // the catalogue's inv_1, written as the charge bench's load
    Condition condition;
    LibHeader header;
    std::string models;                 // path of sky130.lib.spice, whose FET part of the section the deck loads
    std::string template_dir;           // decks/
    double side_load_ff = 0;            // load of outputs not measured at a point
};

std::string delay_deck(const DeckInputs &inputs, const std::vector<BenchPoint> &points);

// Charge over swing of each point's input, integrated from the start of its ramp until the
// output has settled. With series_kohm > 0 every input is driven through a resistor of that
// value, which is the series-resistor bench.
std::string charge_deck(const DeckInputs &inputs, const std::vector<BenchPoint> &points, double series_kohm = 0);

// Points of several conditions of one model section in one deck, the points of each condition
// together. The header takes the first condition, and ngspice moves to each other condition's
// temperature, reltol, method and supply before its points. Throws unless every part holds the
// same cell, model section and subcircuits and every point id is its own.
struct ConditionPoints {
    DeckInputs inputs;
    std::vector<BenchPoint> points;
};
std::string shared_delay_deck(const std::vector<ConditionPoints> &parts);
std::string shared_charge_deck(const std::vector<ConditionPoints> &parts);

// points of a charge bench: every state of every input pin, both edges, at one slew
std::vector<BenchPoint> charge_points(const std::vector<Arc> &arcs, double slew_ps);

// ======================================================================
// timed chain
// ======================================================================

// one cell instance of a chain deck: the node on every signal pin of its cell
struct ChainInstance {
    std::string name;
    std::string cell;                              // full name
    std::map<std::string, std::string> nodes;      // pin: node, vpwr or vgnd for a tied input
};

// the on-path instance of one stage and the nodes of its input and output
struct ChainNodes {
    std::string instance, from, to;
};

struct ChainDeckInputs {
    std::string top;
    std::map<std::string, std::string> subckts;    // full cell name: subcircuit text
    std::vector<ChainInstance> instances;
    std::string input;                             // node of the ramp
    std::vector<ChainNodes> stages;                // in path order
    Condition condition;
    LibHeader header;
    std::string models;
    std::string template_dir;
    double slew_ps = 0;
    double stop_ps = 0;
};

// One deck with a run for a rising input (chain_rise_run) and one for a falling input, each under
// the settle rule on the last stage's output. Ports are matched to pins by name, the supply ports
// to the rails, and nodes are written in lower case. Throws naming the instance on a cell without a subcircuit, a signal port without a
// node or a node on a pin the subcircuit lacks, and on delay and slew thresholds that differ.
std::string chain_deck(const ChainDeckInputs &inputs);
constexpr int chain_rise_run = 1;
constexpr int chain_fall_run = 2;

// stop time of a chain run: the input ramp, then each stage's prior at its fanout of chain_pin_ff pins
constexpr double chain_pin_ff = 7;          // above any input pin of the library, for the stop time only
double chain_stop_ps(double ramp, const std::vector<std::pair<double, int>> &prior_kohm_fanouts);

constexpr int    settle_attempts  = 3;      // first run and at most two reruns
constexpr double start_ps         = 20;     // input ramp starts here
constexpr double step_ramp_ps     = 1;      // near-step input of the reference benches
inline constexpr double step_load_factors[] = {1, 2, 4};
constexpr double series_kohm      = 10;     // driver resistance of the series-resistor bench
constexpr double charge_load_ff   = 10;     // four inv_1 inputs, rounded up, for the stop time only
constexpr double series_pin_ff    = 20;     // above any pin of the library, for the stop time only

}  // namespace kw
