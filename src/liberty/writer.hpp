// ----------------------------------------------------------------------
// writer.hpp    Liberty evaluated from the fitted models
// ----------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "kit/kitlib.hpp"

namespace kw {

// a surface in library units: time in ns of slew in ns and load in pF
using Surface = std::function<double(double, double)>;

struct TimingGroup {
    std::string related;
    std::string sense;              // positive_unate, negative_unate, non_unate
    std::string when;               // "" for an arc without when
    std::string sdf_cond;           // the same state in SDF syntax, "" with when
    Surface cell_rise, cell_fall, rise_transition, fall_transition;   // an edge left out has neither of its two
};

struct OutputPin {
    std::string name;
    std::string function;
    double max_capacitance = 0;     // pF
    std::vector<TimingGroup> timing;
};

struct InputPin {
    std::string name;
    double rise_capacitance = 0;    // pF
    double fall_capacitance = 0;
};

struct CellView {
    std::string name;               // full name
    double area = 0;
    std::vector<InputPin> inputs;
    std::vector<OutputPin> outputs;
};

struct LibraryCondition {
    std::string name;
    double process = 1;
    double voltage = 0;
    double temperature = 0;
};

struct WriteReport {
    int tables = 0;
    int inserted_slew = 0;          // largest count inserted in the slew index of any group
    int inserted_load = 0;
};

constexpr double insert_rel = 0.01;       // 1 percent
constexpr double insert_abs_ns = 0.0005;  // 0.5 ps
constexpr int insert_max = 24;

// one cell group; tables on the grid refined until bilinear interpolation of every surface holds.
// The cell's lu_table_templates, one for each table shape, come before it.
std::string cell_liberty(const CellView &cell, const Grid &grid, const LibHeader &header, WriteReport &report);

// library group opening, with the kit's header and the simulated condition; closed by "}\n"
std::string library_head(const std::string &library_name, const LibHeader &header, const LibraryCondition &condition);

}  // namespace kw
