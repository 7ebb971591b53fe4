// ----------------------------------------------------------------------
// test_kitlib.cpp    Kit Liberty reader and LEF area
// ----------------------------------------------------------------------
#include "kit/kitlib.hpp"

#include "common/error.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <string>
#include "support.hpp"

namespace {

using kw::Error;

std::string liberty_case(const std::string &name) { return std::string(KW_SOURCE_DIR) + "/tests/cases/liberty/" + name; }

std::string kit_root() {
    const char *root = std::getenv("PDK_ROOT");
    return std::string(root && *root ? root : "/opt/pdk") + "/sky130A/libs.ref/sky130_fd_sc_hd";
}

std::string kit_liberty() { return kit_root() + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"; }
std::string kit_lef() { return kit_root() + "/lef/sky130_fd_sc_hd.lef"; }

bool exists(const std::string &path) { return std::ifstream(path).good(); }

// message of the kw::Error thrown by a call, or "" when none is thrown
using kw_test::error_of;
using kw_test::expect_mentions;

#define EXPECT_CONTAINS(text, part) EXPECT_NE(std::string(text).find(part), std::string::npos) << (text)

// ======================================================================
// Reader
// ======================================================================

TEST(ReadLiberty, GroupsAndAttributes) {
    auto library = kw::read_liberty(liberty_case("full.lib"));
    EXPECT_EQ(library->type, "library");
    ASSERT_EQ(library->args.size(), 1u);
    EXPECT_EQ(library->args[0], "kwcase");
    EXPECT_EQ(library->line, 4);
    EXPECT_EQ(library->file, liberty_case("full.lib"));

    ASSERT_NE(library->attr("delay_model"), nullptr);
    EXPECT_EQ(*library->attr("delay_model"), "table_lookup");
    ASSERT_NE(library->attr("default_wire_load_mode"), nullptr);
    EXPECT_EQ(*library->attr("default_wire_load_mode"), "top");
    EXPECT_EQ(library->attr("absent_attribute"), nullptr);

    std::vector<std::string> define, voltage;
    for (const auto &[name, values] : library->complex) {
        if (name == "define") define = values;
        if (name == "voltage_map") voltage = values;
    }
    EXPECT_EQ(define, (std::vector<std::string>{"def_sim_opt", "library", "string"}));
    EXPECT_EQ(voltage, (std::vector<std::string>{"VPWR", "1.8000000000"}));

    auto templates = library->children("lu_table_template");
    ASSERT_EQ(templates.size(), 1u);
    EXPECT_EQ(templates[0]->args, (std::vector<std::string>{"del_3_3"}));
    ASSERT_EQ(templates[0]->complex.size(), 2u);
    EXPECT_EQ(templates[0]->complex[0].first, "index_1");
    EXPECT_EQ(templates[0]->complex[0].second, (std::vector<std::string>{"1, 2, 3"}));

    EXPECT_EQ(library->children("cell").size(), 7u);
}

TEST(ReadLiberty, ContinuedRowsAndGroupArguments) {
    auto library = kw::read_liberty(liberty_case("full.lib"));
    const kw::LibGroup *nand = nullptr;
    for (const auto *cell : library->children("cell"))
        if (cell->args[0] == "kw_nand") nand = cell;
    ASSERT_NE(nand, nullptr);

    auto states = nand->children("statetable");
    ASSERT_EQ(states.size(), 1u);
    EXPECT_EQ(states[0]->args, (std::vector<std::string>{"A B", "Y"}));

    const kw::LibGroup *table = nand->children("pin")[2]->children("timing")[0]->children("cell_rise")[0];
    ASSERT_EQ(table->complex.size(), 3u);
    EXPECT_EQ(table->complex[2].first, "values");
    EXPECT_EQ(table->complex[2].second,
              (std::vector<std::string>{"0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33"}));
}

TEST(ReadLiberty, MissingFile) {
    std::string path = liberty_case("absent.lib");
    std::string message = error_of([&] { kw::read_liberty(path); });
    EXPECT_CONTAINS(message, path);
}

TEST(ReadLiberty, GarbledLineNamesFileAndLine) {
    std::string message = error_of([] { kw::read_liberty(liberty_case("garbled.lib")); });
    EXPECT_CONTAINS(message, "garbled.lib:6:");
    EXPECT_CONTAINS(message, "voltage_unit");
}

TEST(ReadLiberty, UnclosedGroup) {
    std::string message = error_of([] { kw::read_liberty(liberty_case("unclosed.lib")); });
    EXPECT_CONTAINS(message, "unclosed.lib:");
    EXPECT_CONTAINS(message, "group library opened at line 4 is not closed");
}

TEST(ReadLiberty, MissingSemicolon) {
    std::string message = error_of([] { kw::read_liberty(liberty_case("no_semicolon.lib")); });
    EXPECT_CONTAINS(message, "no_semicolon.lib:6:");
    EXPECT_CONTAINS(message, "missing ';' after attribute area");
}

TEST(ReadLiberty, UnclosedString) {
    std::string message = error_of([] { kw::read_liberty(liberty_case("open_string.lib")); });
    EXPECT_CONTAINS(message, "open_string.lib:5:");
    EXPECT_CONTAINS(message, "string is not closed");
}

// ======================================================================
// Header
// ======================================================================

TEST(ReadHeader, EveryAttribute) {
    auto header = kw::read_header(*kw::read_liberty(liberty_case("full.lib")));
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_EQ(header.voltage_unit, "1V");
    EXPECT_EQ(header.current_unit, "1mA");
    EXPECT_EQ(header.leakage_power_unit, "1nW");
    EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
    EXPECT_DOUBLE_EQ(header.capacitive_load_unit, 1.0);
    EXPECT_EQ(header.capacitive_load_name, "pf");
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 50.0);
    EXPECT_DOUBLE_EQ(header.input_threshold_fall, 45.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_rise, 55.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 48.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 20.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 10.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 80.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 90.0);
    EXPECT_DOUBLE_EQ(header.slew_derate, 0.5);
    EXPECT_DOUBLE_EQ(header.default_max_transition, 1.5);
}

TEST(ReadHeader, MissingThreshold) {
    auto library = kw::read_liberty(liberty_case("no_slew_lower.lib"));
    std::string message = error_of([&] { kw::read_header(*library); });
    EXPECT_CONTAINS(message, "slew_lower_threshold_pct_rise");
    EXPECT_CONTAINS(message, "no_slew_lower.lib");
}

TEST(ReadHeader, ThresholdNotANumber) {
    auto library = kw::read_liberty(liberty_case("bad_number.lib"));
    std::string message = error_of([&] { kw::read_header(*library); });
    EXPECT_CONTAINS(message, "input_threshold_pct_fall");
    EXPECT_CONTAINS(message, "fifty");
}

TEST(ReadHeader, MissingLoadUnitWithoutFileNamesLibrary) {
    auto library = kw::read_liberty(liberty_case("full.lib"));
    library->file.clear();
    library->complex.clear();
    std::string message = error_of([&] { kw::read_header(*library); });
    EXPECT_CONTAINS(message, "library kwcase");
    EXPECT_CONTAINS(message, "capacitive_load_unit");
}

// ======================================================================
// Cells and tables
// ======================================================================

TEST(CellGrid, FirstDelayTableInEitherOrder) {
    auto library = kw::read_liberty(liberty_case("full.lib"));

    auto fall_first = kw::cell_grid(*library, "kw_fall_first");
    EXPECT_EQ(fall_first.slew, (std::vector<double>{0.01, 0.1, 1.0}));
    EXPECT_EQ(fall_first.load, (std::vector<double>{0.001, 0.01, 0.1}));

    auto rise_first = kw::cell_grid(*library, "kw_rise_first");
    EXPECT_EQ(rise_first.slew, (std::vector<double>{0.02, 0.2, 2.0}));
    EXPECT_EQ(rise_first.load, (std::vector<double>{0.002, 0.02, 0.2}));
}

TEST(CellGrid, UnknownCellAndCellWithoutTables) {
    auto library = kw::read_liberty(liberty_case("full.lib"));
    std::string message = error_of([&] { kw::cell_grid(*library, "kw_absent"); });
    EXPECT_CONTAINS(message, "unknown cell kw_absent in ");
    EXPECT_CONTAINS(message, "full.lib");

    message = error_of([&] { kw::cell_grid(*library, "kw_no_tables"); });
    EXPECT_CONTAINS(message, "kw_no_tables has no cell_rise or cell_fall table");

    library->file.clear();
    message = error_of([&] { kw::cell_grid(*library, "kw_absent"); });
    EXPECT_CONTAINS(message, "unknown cell kw_absent in library kwcase");
}

TEST(KitTable, WhenMatchingIgnoresSpacesAndOuterParentheses) {
    auto library = kw::read_liberty(liberty_case("full.lib"));

    auto with_when = kw::kit_table(*library, "kw_nand", "Y", "A", "B&!C", "cell_rise");
    EXPECT_EQ(with_when.index_1, (std::vector<double>{0.01, 0.1, 1.0}));
    EXPECT_EQ(with_when.index_2, (std::vector<double>{0.001, 0.01, 0.1}));
    ASSERT_EQ(with_when.values.size(), 3u);
    EXPECT_EQ(with_when.values[0], (std::vector<double>{0.11, 0.12, 0.13}));
    EXPECT_EQ(with_when.values[2], (std::vector<double>{0.31, 0.32, 0.33}));

    auto spaced = kw::kit_table(*library, "kw_nand", "Y", "A", " ( B & !C ) ", "cell_rise");
    EXPECT_EQ(spaced.values, with_when.values);

    auto without_when = kw::kit_table(*library, "kw_nand", "Y", "A", "", "cell_rise");
    EXPECT_DOUBLE_EQ(without_when.values[1][2], 1.23);
    EXPECT_DOUBLE_EQ(without_when.values[2][0], 1.31);

    auto other_pin = kw::kit_table(*library, "kw_nand", "Y", "B", "", "cell_fall");
    EXPECT_DOUBLE_EQ(other_pin.values[0][1], 2.12);
}

TEST(KitTable, AbsentArcs) {
    auto library = kw::read_liberty(liberty_case("full.lib"));
    std::string message = error_of([&] { kw::kit_table(*library, "kw_nand", "Y", "A", "!B", "cell_rise"); });
    EXPECT_CONTAINS(message, "no table for cell kw_nand, pin Y, related_pin A, when \"!B\", cell_rise");

    message = error_of([&] { kw::kit_table(*library, "kw_nand", "Y", "B", "", "cell_rise"); });
    EXPECT_CONTAINS(message, "no table for cell kw_nand");

    message = error_of([&] { kw::kit_table(*library, "kw_nand", "Z", "A", "", "cell_rise"); });
    EXPECT_CONTAINS(message, "cell kw_nand has no pin Z");

    message = error_of([&] { kw::kit_table(*library, "kw_absent", "Y", "A", "", "cell_rise"); });
    EXPECT_CONTAINS(message, "unknown cell kw_absent");
}

TEST(KitTable, SensePicksBetweenGroupsWithoutWhen) {
    auto library = kw::read_liberty(liberty_case("senses.lib"));

    // either sense, whichever group comes first in the file
    EXPECT_DOUBLE_EQ(kw::kit_table(*library, "kw_xnor", "Y", "A", "", "cell_rise", "negative_unate").values[0][0], 0.11);
    EXPECT_DOUBLE_EQ(kw::kit_table(*library, "kw_xnor", "Y", "A", "", "cell_rise", "positive_unate").values[1][1], 0.24);

    // no sense given: the first group, as before
    EXPECT_DOUBLE_EQ(kw::kit_table(*library, "kw_xnor", "Y", "A", "", "cell_rise").values[0][0], 0.11);

    std::string message =
        error_of([&] { kw::kit_table(*library, "kw_xnor", "Y", "B", "", "cell_rise", "negative_unate"); });
    expect_mentions(message, {"senses.lib", "no table for cell kw_xnor", "related_pin B", "negative_unate"});

    message = error_of([&] { kw::kit_table(*library, "kw_xnor", "Y", "B", "", "cell_rise", "positive_unate"); });
    expect_mentions(message, {"senses.lib", "2 timing groups hold the table", "kw_xnor", "related_pin B"});
}

TEST(KitTable, ShapeDisagreesWithIndices) {
    auto library = kw::read_liberty(liberty_case("full.lib"));
    std::string message = error_of([&] { kw::kit_table(*library, "kw_bad_rows", "Y", "A", "", "cell_rise"); });
    EXPECT_CONTAINS(message, "2 rows of values for 3 points of index_1");

    message = error_of([&] { kw::kit_table(*library, "kw_bad_columns", "Y", "A", "", "cell_rise"); });
    EXPECT_CONTAINS(message, "row 2: 2 values for 3 points of index_2");

    message = error_of([&] { kw::kit_table(*library, "kw_bad_value", "Y", "A", "", "cell_rise"); });
    EXPECT_CONTAINS(message, "'5x' is not a number");
}

// ======================================================================
// LEF
// ======================================================================

TEST(LefArea, Macros) {
    EXPECT_NEAR(kw::lef_area(liberty_case("small.lef"), "kw_inv_1"), 1.38 * 2.72, 1e-12);
    EXPECT_NEAR(kw::lef_area(liberty_case("small.lef"), "kw_inv"), 0.46 * 2.72, 1e-12);
}

TEST(LefArea, MissingAndGarbled) {
    std::string message = error_of([] { kw::lef_area(liberty_case("absent.lef"), "kw_inv_1"); });
    EXPECT_CONTAINS(message, "absent.lef");

    message = error_of([] { kw::lef_area(liberty_case("small.lef"), "kw_absent"); });
    EXPECT_CONTAINS(message, "macro kw_absent not found");

    message = error_of([] { kw::lef_area(liberty_case("small.lef"), "kw_no_size"); });
    EXPECT_CONTAINS(message, "kw_no_size has no SIZE");

    message = error_of([] { kw::lef_area(liberty_case("small.lef"), "kw_bad_size"); });
    EXPECT_CONTAINS(message, "small.lef:21:");
}

// ======================================================================
// Kit files
// ======================================================================

TEST(Kit, HeaderGridTableAndArea) {
    if (!exists(kit_liberty())) FAIL() << "kit Liberty absent: " << kit_liberty();

    auto library = kw::read_liberty(kit_liberty());

    auto header = kw::read_header(*library);
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_EQ(header.capacitive_load_name, "pf");
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 50.0);
    EXPECT_DOUBLE_EQ(header.input_threshold_fall, 50.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_rise, 50.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 50.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 20.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 20.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 80.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 80.0);
    EXPECT_DOUBLE_EQ(header.slew_derate, 1.0);
    EXPECT_DOUBLE_EQ(header.default_max_transition, 1.5);

    auto grid = kw::cell_grid(*library, "sky130_fd_sc_hd__inv_1");
    ASSERT_EQ(grid.slew.size(), 7u);
    ASSERT_EQ(grid.load.size(), 7u);
    EXPECT_DOUBLE_EQ(grid.slew.front(), 0.01);
    EXPECT_DOUBLE_EQ(grid.slew.back(), 1.5);
    EXPECT_DOUBLE_EQ(grid.load.front(), 0.0005);
    EXPECT_DOUBLE_EQ(grid.load.back(), 0.181284);

    auto rise = kw::kit_table(*library, "sky130_fd_sc_hd__inv_1", "Y", "A", "", "cell_rise");
    EXPECT_DOUBLE_EQ(rise.values[0][0], 0.0203433);
    EXPECT_DOUBLE_EQ(rise.at(0.01, 0.0005), 0.0203433);

    std::string message = error_of([&] { kw::cell_grid(*library, "sky130_fd_sc_hd__nokit_1"); });
    EXPECT_CONTAINS(message, "unknown cell sky130_fd_sc_hd__nokit_1");
}

TEST(Kit, LefArea) {
    if (!exists(kit_lef())) FAIL() << "kit LEF absent: " << kit_lef();
    EXPECT_NEAR(kw::lef_area(kit_lef(), "sky130_fd_sc_hd__inv_1"), 3.7536, 1e-9);
}

}  // namespace
