// ----------------------------------------------------------------------
// path.hpp    OpenSTA path report against the written tables
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "common/settings.hpp"
#include "kit/kitlib.hpp"

namespace kw {

// one pin line of a report_checks path with -fields {capacitance slew input_pin}, in library units
struct PathStep {
    std::string pin;             // b[0], _6_/COUT
    std::string cell;            // sky130_fd_sc_hd__fa_1, or in / out for a port
    bool rise = false;
    bool has_cap = false;        // driving pins only
    double cap = 0, slew = 0, delay = 0, time = 0;
    int line = 0;
};

struct PathReport {
    std::string startpoint, endpoint;
    std::vector<PathStep> steps;
    double start = 0;            // time of the input external delay
    double arrival = 0;
};

// Throws naming the source and line on a pin line it cannot read, and when the startpoint,
// endpoint, a step or the data arrival time is missing.
PathReport read_path_report(const std::string &text, const std::string &source);

// one cell arc of the path: OpenSTA's delay against the largest of the library's timing groups
// of that related pin and edge pair, interpolated bilinearly at the input pin's slew and the
// output's load
struct ArcCheck {
    std::string from, to, cell;
    bool input_rise = false, output_rise = false;
    double slew = 0, load = 0;
    double sta_delay = 0, table_delay = 0;
    int groups = 0;              // timing groups that give the edge pair
};

// delays agree within this many library time units (0.05 ps in ns)
constexpr double path_delay_tolerance = 5e-5;

// Throws naming the source on a cell missing from the library, an arc that no timing group
// gives, or a step whose time is not the time before it plus its delay.
std::vector<ArcCheck> check_path(const PathReport &path, const LibGroup &library, const std::string &source);

bool arc_agrees(const ArcCheck &check);   // within path_delay_tolerance

// the same pins and edges in order, arriving within the report's rounding
bool same_path(const PathReport &first, const PathReport &second);

// instances of each sky130_fd_sc_hd cell in a mapped Verilog netlist; throws naming the file
// when it holds none
std::map<std::string, int> netlist_cells(const std::string &netlist);

// whether an arc of the path ends on a falling output pin of that name (COUT of _3_/COUT)
bool passes_falling(const std::vector<ArcCheck> &checks, const std::string &pin);

// OpenSTA's reports of the adder: its longest path and its longest path through a falling COUT,
// each before and after the SDF round trip
struct AdderPaths {
    std::string longest, longest_sdf, carry_fall, carry_fall_sdf;
};

// make adder's check and reports/adder_CONDITION.md; fails when an arc of either path differs
// from the tables, a path changes after read_sdf, or the carry path passes no falling COUT
int run_path(const Settings &settings, const AdderPaths &paths, const std::string &netlist);

}  // namespace kw
