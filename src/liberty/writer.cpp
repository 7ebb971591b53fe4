// ----------------------------------------------------------------------
// writer.cpp    Liberty evaluated from the fitted models
// ----------------------------------------------------------------------
#include "liberty/writer.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <tuple>

#include "common/error.hpp"
#include "common/table.hpp"

namespace kw {

namespace {

std::string liberty_number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.7g", value);
    return text;
}

std::string list(const std::vector<double> &values) {
    std::string out;
    for (size_t i = 0; i < values.size(); ++i) out += (i ? ", " : "") + liberty_number(values[i]);
    return out;
}

std::string table_text(const std::string &kind, const std::string &template_name, const Surface &surface,
                       const std::vector<double> &index_1, const std::vector<double> &index_2,
                       const std::string &indent) {
    std::ostringstream out;
    out << indent << kind << " (" << template_name << ") {\n";
    out << indent << "  index_1 (\"" << list(index_1) << "\");\n";
    out << indent << "  index_2 (\"" << list(index_2) << "\");\n";
    out << indent << "  values ( \\\n";
    for (size_t i = 0; i < index_1.size(); ++i) {
        std::vector<double> row;
        for (double load : index_2) {
            row.push_back(surface(index_1[i], load));
        }
        out << indent << "    \"" << list(row) << "\"" << (i + 1 < index_1.size() ? ", \\\n" : " \\\n");
    }
    out << indent << "  );\n";
    out << indent << "}\n";
    return out.str();
}

// refine_grid knows a surface only by its place in the list, so each one is named before it goes in
Surface named(const Surface &surface, const std::string &kind, const std::string &where) {
    if (!surface) throw Error(where + " " + kind + ": no surface given");
    return [surface, kind, where](double slew, double load) {
        double value = surface(slew, load);
        if (!std::isfinite(value))
            throw Error(where + " " + kind + ": model gives no finite value at slew " + liberty_number(slew) + " ns, load " +
                        liberty_number(load) + " pF");
        return value;
    };
}

}  // namespace

std::string cell_liberty(const CellView &cell, const Grid &grid, const LibHeader &header, WriteReport &report) {
    // abc's Liberty reader takes a table's size from its template, so every shape gets one
    std::map<std::pair<std::size_t, std::size_t>, std::string> template_names;
    std::ostringstream templates;
    auto template_of = [&](const std::vector<double> &index_1, const std::vector<double> &index_2) {
        auto shape = std::make_pair(index_1.size(), index_2.size());
        auto found = template_names.find(shape);
        if (found != template_names.end()) return found->second;
        std::string name = "kw_" + cell.name + "_" + std::to_string(shape.first) + "_" + std::to_string(shape.second);
        templates << "  lu_table_template (\"" << name << "\") {\n";
        templates << "    variable_1 : \"input_net_transition\";\n";
        templates << "    variable_2 : \"total_output_net_capacitance\";\n";
        templates << "    index_1 (\"" << list(index_1) << "\");\n";
        templates << "    index_2 (\"" << list(index_2) << "\");\n";
        templates << "  }\n";
        template_names[shape] = name;
        return name;
    };

    std::ostringstream out;
    out << "  cell (\"" << cell.name << "\") {\n";
    out << "    area : " << liberty_number(cell.area) << ";\n";

    // supply pins
    const char *supplies[][3] = {{"VGND", "primary_ground", "VNB"},
                                 {"VNB", "pwell", ""},
                                 {"VPB", "nwell", ""},
                                 {"VPWR", "primary_power", "VPB"}};
    for (auto &supply : supplies) {
        out << "    pg_pin (\"" << supply[0] << "\") {\n";
        out << "      pg_type : \"" << supply[1] << "\";\n";
        out << "      voltage_name : \"" << supply[0] << "\";\n";
        if (*supply[2]) out << "      related_bias_pin : \"" << supply[2] << "\";\n";
        else out << "      physical_connection : \"device_layer\";\n";
        out << "    }\n";
    }

    for (const auto &pin : cell.inputs) {
        out << "    pin (\"" << pin.name << "\") {\n";
        out << "      direction : \"input\";\n";
        out << "      capacitance : " << liberty_number(std::max(pin.rise_capacitance, pin.fall_capacitance)) << ";\n";
        out << "      rise_capacitance : " << liberty_number(pin.rise_capacitance) << ";\n";
        out << "      fall_capacitance : " << liberty_number(pin.fall_capacitance) << ";\n";
        out << "      max_transition : " << liberty_number(header.default_max_transition) << ";\n";
        out << "      related_ground_pin : \"VGND\";\n";
        out << "      related_power_pin : \"VPWR\";\n";
        out << "    }\n";
    }

    for (const auto &pin : cell.outputs) {
        out << "    pin (\"" << pin.name << "\") {\n";
        out << "      direction : \"output\";\n";
        out << "      function : \"" << pin.function << "\";\n";
        out << "      max_capacitance : " << liberty_number(pin.max_capacitance) << ";\n";
        out << "      max_transition : " << liberty_number(header.default_max_transition) << ";\n";
        out << "      related_ground_pin : \"VGND\";\n";
        out << "      related_power_pin : \"VPWR\";\n";
        for (const auto &group : pin.timing) {
            const std::string where = cell.name + " " + group.related + " to " + pin.name +
                                      (group.when.empty() ? "" : " when " + group.when);
            if (group.when.empty() != group.sdf_cond.empty())
                throw Error(where + ": " + (group.when.empty() ? "sdf_cond \"" + group.sdf_cond + "\" without when"
                                                                : "when without sdf_cond"));
            // an output edge left out of the library has neither of its two tables
            for (const auto &[delay, transition, delay_name, transition_name] :
                 {std::tuple{&group.cell_rise, &group.rise_transition, "cell_rise", "rise_transition"},
                  std::tuple{&group.cell_fall, &group.fall_transition, "cell_fall", "fall_transition"}})
                if (bool(*delay) != bool(*transition))
                    throw Error(where + ": " + (*delay ? delay_name : transition_name) + " without " +
                                (*delay ? transition_name : delay_name) +
                                "; an output edge has its delay or its transition table alone");
            if (!group.cell_rise && !group.cell_fall) throw Error(where + ": no surface given");
            std::vector<std::pair<std::string, Surface>> tables;
            if (group.cell_rise) tables.emplace_back("cell_rise", named(group.cell_rise, "cell_rise", where));
            if (group.cell_fall) tables.emplace_back("cell_fall", named(group.cell_fall, "cell_fall", where));
            if (group.rise_transition)
                tables.emplace_back("rise_transition", named(group.rise_transition, "rise_transition", where));
            if (group.fall_transition)
                tables.emplace_back("fall_transition", named(group.fall_transition, "fall_transition", where));
            std::vector<Surface> surfaces;
            for (const auto &table : tables) surfaces.push_back(table.second);
            auto refined = refine_grid(surfaces, grid.slew, grid.load, insert_rel, insert_abs_ns, insert_max);
            report.inserted_slew = std::max(report.inserted_slew, refined.inserted_1);
            report.inserted_load = std::max(report.inserted_load, refined.inserted_2);

            out << "      timing () {\n";
            out << "        related_pin : \"" << group.related << "\";\n";
            out << "        timing_sense : \"" << group.sense << "\";\n";
            out << "        timing_type : \"combinational\";\n";
            if (!group.when.empty()) {
                out << "        when : \"" << group.when << "\";\n";
                out << "        sdf_cond : \"" << group.sdf_cond << "\";\n";
            }
            const std::string indent = "        ";
            std::string template_name = template_of(refined.index_1, refined.index_2);
            for (const auto &[kind, surface] : tables)
                out << table_text(kind, template_name, surface, refined.index_1, refined.index_2, indent);
            out << "      }\n";
            report.tables += int(tables.size());
        }
        out << "    }\n";
    }
    out << "  }\n";
    return templates.str() + out.str();
}

std::string library_head(const std::string &library_name, const LibHeader &header, const LibraryCondition &condition) {
    std::ostringstream out;
    out << "library (\"" << library_name << "\") {\n";
    out << "  technology (\"cmos\");\n";
    out << "  delay_model : \"table_lookup\";\n";
    out << "  time_unit : \"" << header.time_unit << "\";\n";
    out << "  voltage_unit : \"" << header.voltage_unit << "\";\n";
    out << "  current_unit : \"" << header.current_unit << "\";\n";
    out << "  leakage_power_unit : \"" << header.leakage_power_unit << "\";\n";
    out << "  pulling_resistance_unit : \"" << header.pulling_resistance_unit << "\";\n";
    out << "  capacitive_load_unit (" << liberty_number(header.capacitive_load_unit) << ", \"" << header.capacitive_load_name
        << "\");\n";
    out << "  input_threshold_pct_rise : " << liberty_number(header.input_threshold_rise) << ";\n";
    out << "  input_threshold_pct_fall : " << liberty_number(header.input_threshold_fall) << ";\n";
    out << "  output_threshold_pct_rise : " << liberty_number(header.output_threshold_rise) << ";\n";
    out << "  output_threshold_pct_fall : " << liberty_number(header.output_threshold_fall) << ";\n";
    out << "  slew_lower_threshold_pct_rise : " << liberty_number(header.slew_lower_rise) << ";\n";
    out << "  slew_lower_threshold_pct_fall : " << liberty_number(header.slew_lower_fall) << ";\n";
    out << "  slew_upper_threshold_pct_rise : " << liberty_number(header.slew_upper_rise) << ";\n";
    out << "  slew_upper_threshold_pct_fall : " << liberty_number(header.slew_upper_fall) << ";\n";
    out << "  slew_derate_from_library : " << liberty_number(header.slew_derate) << ";\n";
    out << "  default_max_transition : " << liberty_number(header.default_max_transition) << ";\n";
    out << "  default_input_pin_cap : 0;\n";
    out << "  default_output_pin_cap : 0;\n";
    out << "  default_inout_pin_cap : 0;\n";
    out << "  default_fanout_load : 1;\n";
    out << "  default_cell_leakage_power : 0;\n";
    out << "  default_leakage_power_density : 0;\n";
    out << "  nom_process : " << liberty_number(condition.process) << ";\n";
    out << "  nom_voltage : " << liberty_number(condition.voltage) << ";\n";
    out << "  nom_temperature : " << liberty_number(condition.temperature) << ";\n";
    out << "  operating_conditions (\"" << condition.name << "\") {\n";
    out << "    process : " << liberty_number(condition.process) << ";\n";
    out << "    voltage : " << liberty_number(condition.voltage) << ";\n";
    out << "    temperature : " << liberty_number(condition.temperature) << ";\n";
    out << "  }\n";
    out << "  default_operating_conditions : \"" << condition.name << "\";\n";
    out << "  voltage_map (\"VPWR\", " << liberty_number(condition.voltage) << ");\n";
    out << "  voltage_map (\"VPB\", " << liberty_number(condition.voltage) << ");\n";
    out << "  voltage_map (\"VGND\", 0);\n";
    out << "  voltage_map (\"VNB\", 0);\n";
    return out.str();
}

}  // namespace kw
