// ----------------------------------------------------------------------
// kitlib.hpp    Reader of the kit's shipped Liberty and LEF
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "common/table.hpp"

namespace kw {

// one Liberty group: name ( args ) { attributes and groups }
struct LibGroup {
    std::string type;                                 // library, cell, pin, timing, cell_rise, ...
    std::vector<std::string> args;                    // unquoted
    std::vector<std::pair<std::string, std::string>> simple;   // name : value (unquoted)
    std::vector<std::pair<std::string, std::vector<std::string>>> complex;  // name ( values ) (unquoted)
    std::vector<std::shared_ptr<LibGroup>> groups;
    int line = 0;
    std::string file;                                 // set on the top group only

    const std::string *attr(const std::string &name) const;    // simple attribute or nullptr
    std::vector<const LibGroup *> children(const std::string &type) const;
};

// throws kw::Error naming the file and line on anything it cannot read
std::shared_ptr<LibGroup> read_liberty(const std::string &path);

struct LibHeader {
    std::string time_unit, voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit;
    double capacitive_load_unit = 0;                  // in the named unit below
    std::string capacitive_load_name;                 // "pf"
    double input_threshold_rise = 0, input_threshold_fall = 0;
    double output_threshold_rise = 0, output_threshold_fall = 0;
    double slew_lower_rise = 0, slew_lower_fall = 0, slew_upper_rise = 0, slew_upper_fall = 0;
    double slew_derate = 0;
    double default_max_transition = 0;
};

// throws naming the attribute when any of the above is missing or unreadable
LibHeader read_header(const LibGroup &library);

// index_1 and index_2 of the cell's first delay table (cell_rise or cell_fall), in library units
struct Grid {
    std::vector<double> slew;
    std::vector<double> load;
};
Grid cell_grid(const LibGroup &library, const std::string &full_cell_name);   // throws on an unknown cell

// the cell group of that full name, or none
const LibGroup *library_cell(const LibGroup &library, const std::string &full_cell_name);

// index_1, index_2 and values of one table group of a cell; throws naming the file, the context
// and the line when the values do not match the index lengths or are not numbers
Table table_of(const LibGroup &library, const LibGroup &table, const std::string &full_cell_name,
               const std::string &context);

// one shipped table: cell, output pin, related pin, when ("" if none), and kind
// (cell_rise, cell_fall, rise_transition, fall_transition); throws when absent. A sense
// (positive_unate, negative_unate) picks between timing groups that differ only in timing_sense,
// and then exactly one group must match.
Table kit_table(const LibGroup &library, const std::string &full_cell_name, const std::string &output,
                const std::string &related, const std::string &when, const std::string &kind,
                const std::string &sense = "");

// width times height of the macro's SIZE in a LEF file, in square microns; throws when absent
double lef_area(const std::string &lef_path, const std::string &full_cell_name);

}  // namespace kw
