// ----------------------------------------------------------------------
// test_writer.cpp    Liberty writer read back through the kit reader
// ----------------------------------------------------------------------
#include "liberty/writer.hpp"

#include "common/error.hpp"
#include "common/project.hpp"
#include "fit/model.hpp"
#include "kit/kitlib.hpp"
#include "common/table.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "support.hpp"

namespace {

using kw::Error;

using kw_test::error_of;

#define EXPECT_CONTAINS(text, part) EXPECT_NE(std::string(text).find(part), std::string::npos) << (text)

using kw_test::Scratch;
using kw_test::child_named;
using kw_test::expect_printed;
using kw_test::table_kinds;

// ======================================================================
// Made-up cell
// ======================================================================

const char *const cell_name = "sky130_fd_sc_hd__kwcase_nand2";

// tt units with unequal rise and fall thresholds and a derate of one half
kw::LibHeader made_up_header() {
    kw::LibHeader header = kw_test::tt_like_header();
    header.input_threshold_fall    = 45;
    header.output_threshold_rise   = 55;
    header.output_threshold_fall   = 48;
    header.slew_lower_fall         = 10;
    header.slew_upper_fall         = 90;
    header.slew_derate             = 0.5;
    return header;
}

kw::Grid liberty_grid() {
    kw::Grid grid;
    grid.slew = {0.01, 0.05, 0.2, 1.5};
    grid.load = {0.0005, 0.005, 0.05, 0.2};
    return grid;
}

// Bilinear surfaces hold exactly under bilinear interpolation, so none of them inserts a point.
// Each has its own four corners, and no two surfaces are alike.
double plain_cell_rise(double s, double c) { return 0.021 + 0.35 * s + 4.2 * c + 1.9 * s * c; }
double plain_cell_fall(double s, double c) { return 0.017 + 0.22 * s + 3.1 * c + 1.2 * s * c; }
double plain_rise_transition(double s, double c) { return 0.030 + 0.45 * s + 7.5 * c + 0.6 * s * c; }
double plain_fall_transition(double s, double c) { return 0.024 + 0.31 * s + 5.8 * c + 0.4 * s * c; }

// softplus hinge: flat below the bend, slope 1 above it, turning over a width of about w
double hinge(double x, double bend, double w) { return w * std::log1p(std::exp((x - bend) / w)); }

constexpr double slew_bend = 0.1;    // between slew points 0.05 and 0.2
constexpr double load_bend = 0.02;   // between load points 0.005 and 0.05

double bent_cell_fall(double s, double c) { return plain_cell_fall(s, c) + 0.8 * hinge(s, slew_bend, 0.004); }
double bent_rise_transition(double s, double c) {
    return plain_rise_transition(s, c) + 6.0 * hinge(c, load_bend, 0.001);
}

kw::TimingGroup plain_group(const std::string &related, const std::string &when, const std::string &sdf_cond) {
    kw::TimingGroup group;
    group.related = related;
    group.sense = "negative_unate";
    group.when = when;
    group.sdf_cond = sdf_cond;
    group.cell_rise = plain_cell_rise;
    group.cell_fall = plain_cell_fall;
    group.rise_transition = plain_rise_transition;
    group.fall_transition = plain_fall_transition;
    return group;
}

// A drives with rise above fall, B with fall above rise
kw::CellView made_up_cell() {
    kw::CellView cell;
    cell.name = cell_name;
    cell.area = 3.7536;
    cell.inputs = {{"A", 0.0023, 0.0021}, {"B", 0.0017, 0.0024}};

    kw::OutputPin output;
    output.name = "Y";
    output.function = "!(A&B)";
    output.max_capacitance = 0.2;
    output.timing = {plain_group("A", "", ""), plain_group("B", "A", "A == 1'b1")};
    cell.outputs = {output};
    return cell;
}

std::shared_ptr<kw::LibGroup> write_and_read(const Scratch &scratch, const std::string &head,
                                             const std::string &cell_text) {
    std::string path = scratch.path("written.lib");
    kw::write_file(path, head + cell_text + "}\n");
    return kw::read_liberty(path);
}

double number_of(const kw::LibGroup &group, const std::string &name) {
    const std::string *text = group.attr(name);
    if (!text) {
        ADD_FAILURE() << group.type << " lacks " << name;
        return std::numeric_limits<double>::quiet_NaN();
    }
    return std::stod(*text);
}

std::vector<std::string> complex_of(const kw::LibGroup &group, const std::string &name, const std::string &first) {
    for (const auto &[key, values] : group.complex)
        if (key == name && !values.empty() && values.front() == first) return values;
    return {};
}

void expect_holds_grid(const std::vector<double> &index, const std::vector<double> &grid) {
    for (double point : grid)
        EXPECT_NE(std::find(index.begin(), index.end(), point), index.end()) << "grid point " << point << " missing";
    EXPECT_TRUE(std::is_sorted(index.begin(), index.end()));
}

kw::Surface plain_surface(const std::string &kind) {
    if (kind == "cell_rise") return plain_cell_rise;
    if (kind == "cell_fall") return plain_cell_fall;
    if (kind == "rise_transition") return plain_rise_transition;
    return plain_fall_transition;
}

// ======================================================================
// Cell group
// ======================================================================

TEST(CellLiberty, PinsAndTimingGroupsReadBack) {
    Scratch scratch("writer_pins");
    kw::LibHeader header = made_up_header();
    kw::WriteReport report;
    std::string text = kw::cell_liberty(made_up_cell(), liberty_grid(), header, report);
    auto library = write_and_read(scratch, kw::library_head("kwcase", header, {"typical", 1, 1.8, 25}), text);

    const kw::LibGroup *cell = child_named(*library, "cell", cell_name);
    ASSERT_NE(cell, nullptr);
    EXPECT_DOUBLE_EQ(number_of(*cell, "area"), 3.7536);

    // capacitance is the larger edge, whichever that is
    const kw::LibGroup *a = child_named(*cell, "pin", "A");
    const kw::LibGroup *b = child_named(*cell, "pin", "B");
    ASSERT_NE(a, nullptr);
    ASSERT_NE(b, nullptr);
    EXPECT_EQ(*a->attr("direction"), "input");
    EXPECT_DOUBLE_EQ(number_of(*a, "capacitance"), 0.0023);
    EXPECT_DOUBLE_EQ(number_of(*a, "rise_capacitance"), 0.0023);
    EXPECT_DOUBLE_EQ(number_of(*a, "fall_capacitance"), 0.0021);
    EXPECT_DOUBLE_EQ(number_of(*b, "capacitance"), 0.0024);
    EXPECT_DOUBLE_EQ(number_of(*b, "rise_capacitance"), 0.0017);
    EXPECT_DOUBLE_EQ(number_of(*b, "fall_capacitance"), 0.0024);
    EXPECT_DOUBLE_EQ(number_of(*a, "max_transition"), 1.5);

    const kw::LibGroup *y = child_named(*cell, "pin", "Y");
    ASSERT_NE(y, nullptr);
    EXPECT_EQ(*y->attr("direction"), "output");
    EXPECT_EQ(*y->attr("function"), "!(A&B)");
    EXPECT_DOUBLE_EQ(number_of(*y, "max_capacitance"), 0.2);

    // unconditional group first, then the one under when
    auto timing = y->children("timing");
    ASSERT_EQ(timing.size(), 2u);
    EXPECT_EQ(*timing[0]->attr("related_pin"), "A");
    EXPECT_EQ(*timing[0]->attr("timing_sense"), "negative_unate");
    EXPECT_EQ(*timing[0]->attr("timing_type"), "combinational");
    EXPECT_EQ(timing[0]->attr("when"), nullptr);
    EXPECT_EQ(timing[0]->attr("sdf_cond"), nullptr);

    EXPECT_EQ(*timing[1]->attr("related_pin"), "B");
    EXPECT_EQ(*timing[1]->attr("timing_type"), "combinational");
    ASSERT_NE(timing[1]->attr("when"), nullptr);
    ASSERT_NE(timing[1]->attr("sdf_cond"), nullptr);
    EXPECT_EQ(*timing[1]->attr("when"), "A");
    EXPECT_EQ(*timing[1]->attr("sdf_cond"), "A == 1'b1");

    EXPECT_EQ(report.tables, 8);
    EXPECT_EQ(report.inserted_slew, 0);
    EXPECT_EQ(report.inserted_load, 0);
}

TEST(CellLiberty, GridValuesEqualSurfaces) {
    Scratch scratch("writer_values");
    kw::LibHeader header = made_up_header();
    kw::Grid grid = liberty_grid();
    kw::WriteReport report;
    std::string text = kw::cell_liberty(made_up_cell(), grid, header, report);
    auto library = write_and_read(scratch, kw::library_head("kwcase", header, {"typical", 1, 1.8, 25}), text);

    for (const char *related : {"A", "B"}) {
        std::string when = std::string(related) == "B" ? "A" : "";
        for (const char *kind : table_kinds) {
            SCOPED_TRACE(std::string(related) + " " + kind);
            kw::Table table = kw::kit_table(*library, cell_name, "Y", related, when, kind);
            EXPECT_EQ(table.index_1, grid.slew);
            EXPECT_EQ(table.index_2, grid.load);
            kw::Surface surface = plain_surface(kind);
            for (size_t i = 0; i < grid.slew.size(); ++i)
                for (size_t j = 0; j < grid.load.size(); ++j)
                    expect_printed(table.values[i][j], surface(grid.slew[i], grid.load[j]));
        }
    }

    // the four corners of one table all differ
    kw::Table rise = kw::kit_table(*library, cell_name, "Y", "A", "", "cell_rise");
    std::vector<double> corners = {rise.values.front().front(), rise.values.front().back(),
                                   rise.values.back().front(), rise.values.back().back()};
    std::sort(corners.begin(), corners.end());
    EXPECT_EQ(std::adjacent_find(corners.begin(), corners.end()), corners.end());
}

TEST(CellLiberty, SharpBendInsertsPointsAndInterpolationHolds) {
    Scratch scratch("writer_bend");
    kw::LibHeader header = made_up_header();
    kw::Grid grid = liberty_grid();
    kw::CellView cell = made_up_cell();
    cell.outputs[0].timing.resize(1);
    cell.outputs[0].timing[0].cell_fall = bent_cell_fall;
    cell.outputs[0].timing[0].rise_transition = bent_rise_transition;

    // on the given grid alone the bends miss the limit
    auto misses_on_grid = [&](const kw::Surface &surface, double slew, double load) {
        kw::Table table;
        table.index_1 = grid.slew;
        table.index_2 = grid.load;
        for (double s : grid.slew) {
            table.values.emplace_back();
            for (double c : grid.load) table.values.back().push_back(surface(s, c));
        }
        double exact = surface(slew, load);
        return std::fabs(table.at(slew, load) - exact) > std::max(kw::insert_rel * std::fabs(exact), kw::insert_abs_ns);
    };
    EXPECT_TRUE(misses_on_grid(bent_cell_fall, slew_bend, 0.01));
    EXPECT_TRUE(misses_on_grid(bent_rise_transition, 0.1, load_bend));

    kw::WriteReport report;
    std::string text = kw::cell_liberty(cell, grid, header, report);
    auto library = write_and_read(scratch, kw::library_head("kwcase", header, {"typical", 1, 1.8, 25}), text);
    EXPECT_GT(report.inserted_slew, 0);
    EXPECT_GT(report.inserted_load, 0);

    struct Case {
        const char *kind;
        kw::Surface surface;
    };
    const Case cases[] = {{"cell_rise", plain_cell_rise},
                          {"cell_fall", bent_cell_fall},
                          {"rise_transition", bent_rise_transition},
                          {"fall_transition", plain_fall_transition}};
    for (const auto &test : cases) {
        SCOPED_TRACE(test.kind);
        kw::Table table = kw::kit_table(*library, cell_name, "Y", "A", "", test.kind);
        expect_holds_grid(table.index_1, grid.slew);
        expect_holds_grid(table.index_2, grid.load);

        // inserted points lie in the interval of the bend only
        EXPECT_EQ(table.index_1.size(), grid.slew.size() + size_t(report.inserted_slew));
        EXPECT_EQ(table.index_2.size(), grid.load.size() + size_t(report.inserted_load));
        for (double point : table.index_1) {
            if (std::find(grid.slew.begin(), grid.slew.end(), point) == grid.slew.end()) {
                EXPECT_TRUE(point > 0.05 && point < 0.2) << "slew point " << point;
            }
        }
        for (double point : table.index_2) {
            if (std::find(grid.load.begin(), grid.load.end(), point) == grid.load.end()) {
                EXPECT_TRUE(point > 0.005 && point < 0.05) << "load point " << point;
            }
        }

        // off the grid in both indices, through every written interval including the last
        for (size_t i = 0; i + 1 < table.index_1.size(); ++i) {
            for (size_t j = 0; j + 1 < table.index_2.size(); ++j) {
                for (double t : {0.13, 0.5, 0.87}) {
                    for (double u : {0.13, 0.5, 0.87}) {
                        double slew = table.index_1[i] + t * (table.index_1[i + 1] - table.index_1[i]);
                        double load = table.index_2[j] + u * (table.index_2[j + 1] - table.index_2[j]);
                        double exact = test.surface(slew, load);
                        double limit = std::max(kw::insert_rel * std::fabs(exact), kw::insert_abs_ns);
                        EXPECT_LE(std::fabs(table.at(slew, load) - exact), limit)
                            << "slew " << slew << " ns, load " << load << " pF";
                    }
                }
            }
        }
    }
}

// abc's reader asserts that a table has as many index points as its template, so a bent
// group (points inserted) and a plain one (none) need two templates, each before the cell.
TEST(CellLiberty, TemplateOfEveryTableShape) {
    Scratch scratch("writer_templates");
    kw::LibHeader header = made_up_header();
    kw::Grid grid = liberty_grid();
    kw::CellView cell = made_up_cell();
    cell.outputs[0].timing[1].cell_fall = bent_cell_fall;

    kw::WriteReport report;
    std::string text = kw::cell_liberty(cell, grid, header, report);
    ASSERT_GT(report.inserted_slew, 0);
    EXPECT_LT(text.rfind("lu_table_template"), text.find("  cell ("));
    auto library = write_and_read(scratch, kw::library_head("kwcase", header, {"typical", 1, 1.8, 25}), text);

    auto templates = library->children("lu_table_template");
    ASSERT_EQ(templates.size(), 2u);
    const kw::LibGroup *cell_group = child_named(*library, "cell", cell_name);
    ASSERT_NE(cell_group, nullptr);
    int tables = 0;
    for (const auto *pin : cell_group->children("pin")) {
        for (const auto *timing : pin->children("timing")) {
            for (const auto &table : timing->groups) {
                ASSERT_EQ(table->args.size(), 1u);
                const kw::LibGroup *shape = child_named(*library, "lu_table_template", table->args.front());
                ASSERT_NE(shape, nullptr) << table->args.front();
                EXPECT_EQ(*shape->attr("variable_1"), "input_net_transition");
                EXPECT_EQ(*shape->attr("variable_2"), "total_output_net_capacitance");
                for (const char *index : {"index_1", "index_2"}) {
                    auto count = [&](const kw::LibGroup &group) {
                        for (const auto &[key, values] : group.complex)
                            if (key == index && values.size() == 1)
                                return std::count(values.front().begin(), values.front().end(), ',') + 1;
                        return std::ptrdiff_t(0);
                    };
                    EXPECT_GT(count(*table), 0);
                    EXPECT_EQ(count(*shape), count(*table)) << table->type << " " << index;
                }
                ++tables;
            }
        }
    }
    EXPECT_EQ(tables, 8);
}

TEST(CellLiberty, NonFiniteOrMissingSurfaceNamesCellAndTable) {
    kw::LibHeader header = made_up_header();
    kw::WriteReport report;

    kw::CellView everywhere = made_up_cell();
    everywhere.outputs[0].timing[0].cell_fall = [](double, double) { return std::nan(""); };
    std::string message = error_of([&] { kw::cell_liberty(everywhere, liberty_grid(), header, report); });
    EXPECT_CONTAINS(message, cell_name);
    EXPECT_CONTAINS(message, "cell_fall");

    // only at the largest load of the conditional group
    kw::CellView one_corner = made_up_cell();
    one_corner.outputs[0].timing[1].fall_transition = [](double slew, double load) {
        return load >= 0.2 ? std::numeric_limits<double>::quiet_NaN() : plain_fall_transition(slew, load);
    };
    message = error_of([&] { kw::cell_liberty(one_corner, liberty_grid(), header, report); });
    EXPECT_CONTAINS(message, cell_name);
    EXPECT_CONTAINS(message, "fall_transition");
    EXPECT_CONTAINS(message, "when A");

    kw::CellView missing = made_up_cell();
    missing.outputs[0].timing[0].rise_transition = nullptr;
    message = error_of([&] { kw::cell_liberty(missing, liberty_grid(), header, report); });
    EXPECT_CONTAINS(message, cell_name);
    EXPECT_CONTAINS(message, "rise_transition");
}

TEST(CellLiberty, WhenWithoutSdfCondOrTheReverseThrows) {
    kw::LibHeader header = made_up_header();
    kw::WriteReport report;

    kw::CellView no_sdf_cond = made_up_cell();
    no_sdf_cond.outputs[0].timing[1].sdf_cond.clear();
    std::string message = error_of([&] { kw::cell_liberty(no_sdf_cond, liberty_grid(), header, report); });
    EXPECT_CONTAINS(message, cell_name);
    EXPECT_CONTAINS(message, "B to Y when A");
    EXPECT_CONTAINS(message, "without sdf_cond");

    kw::CellView no_when = made_up_cell();
    no_when.outputs[0].timing[0].sdf_cond = "B == 1'b1";
    message = error_of([&] { kw::cell_liberty(no_when, liberty_grid(), header, report); });
    EXPECT_CONTAINS(message, cell_name);
    EXPECT_CONTAINS(message, "A to Y");
    EXPECT_CONTAINS(message, "sdf_cond \"B == 1'b1\" without when");
}

// ======================================================================
// Library head at another condition
// ======================================================================

// Surfaces of an inverter in library units, from a one-stage model with a curved slow-input region.
kw::Surface model_surface(bool delay, double r_kohm) {
    kw::EdgeModel model;
    model.form = kw::Form::OneStage;
    model.ramp_per_slew = 1.0 / 0.6;
    model.delay_params = {r_kohm, 2.0, 0.45, 1.1, 5.0, 0.08, 0.0, 1.0};
    model.slew_params = {r_kohm * 1.2, 3.0, 0.5, 0.9, 0.02, 400.0};
    model.knee = kw::SlewKnee::Fade;
    return [model, delay](double slew, double load) {
        double value = delay ? model.delay(slew * 1000, load * 1000) : model.slew(slew * 1000, load * 1000);
        return value / 1000;
    };
}

TEST(LibraryHead, HotLowVoltageKeepsKitHeaderAndGrid) {
    kw::Kit kit;
    try {
        kit = kw::find_kit("sky130A");
    } catch (const Error &error) {
        FAIL() << "the kit header cannot be read: " << error.what();
    }
    auto kit_library = kw::read_liberty(kit.liberty());
    kw::LibHeader header = kw::read_header(*kit_library);
    kw::Grid grid = kw::cell_grid(*kit_library, "sky130_fd_sc_hd__inv_1");

    kw::CellView cell;
    cell.name = "sky130_fd_sc_hd__inv_1";
    cell.area = 3.7536;
    cell.inputs = {{"A", 0.0024, 0.0022}};
    kw::OutputPin output;
    output.name = "Y";
    output.function = "!A";
    output.max_capacitance = grid.load.back();
    kw::TimingGroup group;
    group.related = "A";
    group.sense = "negative_unate";
    group.cell_rise = model_surface(true, 8.0);
    group.cell_fall = model_surface(true, 5.0);
    group.rise_transition = model_surface(false, 8.0);
    group.fall_transition = model_surface(false, 5.0);
    output.timing = {group};
    cell.outputs = {output};

    Scratch scratch("writer_head");
    kw::WriteReport report;
    std::string text = kw::cell_liberty(cell, grid, header, report);
    auto library = write_and_read(scratch, kw::library_head("kornerwatch_hot", header, {"hot", 1, 1.62, 125}), text);

    // condition
    EXPECT_DOUBLE_EQ(number_of(*library, "nom_voltage"), 1.62);
    EXPECT_DOUBLE_EQ(number_of(*library, "nom_temperature"), 125);
    EXPECT_DOUBLE_EQ(number_of(*library, "nom_process"), 1);
    ASSERT_NE(library->attr("default_operating_conditions"), nullptr);
    EXPECT_EQ(*library->attr("default_operating_conditions"), "hot");
    const kw::LibGroup *operating = child_named(*library, "operating_conditions", "hot");
    ASSERT_NE(operating, nullptr);
    EXPECT_DOUBLE_EQ(number_of(*operating, "voltage"), 1.62);
    EXPECT_DOUBLE_EQ(number_of(*operating, "temperature"), 125);
    EXPECT_EQ(complex_of(*library, "voltage_map", "VPWR"), (std::vector<std::string>{"VPWR", "1.62"}));
    EXPECT_EQ(complex_of(*library, "voltage_map", "VPB"), (std::vector<std::string>{"VPB", "1.62"}));
    EXPECT_EQ(complex_of(*library, "voltage_map", "VGND"), (std::vector<std::string>{"VGND", "0"}));

    // units and thresholds are the kit's own
    kw::LibHeader written = kw::read_header(*library);
    EXPECT_EQ(written.time_unit, header.time_unit);
    EXPECT_EQ(written.voltage_unit, header.voltage_unit);
    EXPECT_EQ(written.current_unit, header.current_unit);
    EXPECT_EQ(written.capacitive_load_name, header.capacitive_load_name);
    EXPECT_DOUBLE_EQ(written.capacitive_load_unit, header.capacitive_load_unit);
    EXPECT_DOUBLE_EQ(written.input_threshold_rise, header.input_threshold_rise);
    EXPECT_DOUBLE_EQ(written.input_threshold_fall, header.input_threshold_fall);
    EXPECT_DOUBLE_EQ(written.output_threshold_rise, header.output_threshold_rise);
    EXPECT_DOUBLE_EQ(written.output_threshold_fall, header.output_threshold_fall);
    EXPECT_DOUBLE_EQ(written.slew_lower_rise, header.slew_lower_rise);
    EXPECT_DOUBLE_EQ(written.slew_lower_fall, header.slew_lower_fall);
    EXPECT_DOUBLE_EQ(written.slew_upper_rise, header.slew_upper_rise);
    EXPECT_DOUBLE_EQ(written.slew_upper_fall, header.slew_upper_fall);
    EXPECT_DOUBLE_EQ(written.slew_derate, header.slew_derate);
    EXPECT_DOUBLE_EQ(written.default_max_transition, header.default_max_transition);

    const kw::LibGroup *pin = child_named(*child_named(*library, "cell", cell.name), "pin", "A");
    ASSERT_NE(pin, nullptr);
    EXPECT_DOUBLE_EQ(number_of(*pin, "max_transition"), header.default_max_transition);

    // the kit grid, plus inserted points only; the slow-input curve of the model inserts some
    EXPECT_GT(report.inserted_slew + report.inserted_load, 0);
    for (const char *kind : table_kinds) {
        SCOPED_TRACE(kind);
        kw::Table table = kw::kit_table(*library, cell.name, "Y", "A", "", kind);
        expect_holds_grid(table.index_1, grid.slew);
        expect_holds_grid(table.index_2, grid.load);
        EXPECT_EQ(table.index_1.size(), grid.slew.size() + size_t(report.inserted_slew));
        EXPECT_EQ(table.index_2.size(), grid.load.size() + size_t(report.inserted_load));
        EXPECT_EQ(table.index_1.front(), grid.slew.front());
        EXPECT_EQ(table.index_1.back(), grid.slew.back());
        EXPECT_EQ(table.index_2.front(), grid.load.front());
        EXPECT_EQ(table.index_2.back(), grid.load.back());
    }
}

}  // namespace
