// ----------------------------------------------------------------------
// test_conditional.cpp    Timing groups of the conditional cells
// ----------------------------------------------------------------------
#include "liberty/view.hpp"

#include "catalogue/catalogue.hpp"
#include "common/error.hpp"
#include "common/project.hpp"
#include "common/table.hpp"
#include "fit/model.hpp"
#include "fit/params.hpp"
#include "kit/kitlib.hpp"
#include "liberty/writer.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <string>
#include <tuple>
#include <vector>

#include "support.hpp"

namespace {


using kw_test::error_of;
using kw_test::expect_mentions;

using kw_test::Scratch;
using kw_test::child_named;
using kw_test::expect_printed;
using kw_test::small_grid;
using kw_test::table_kinds;

const kw::CellSpec &catalogue_cell(const std::string &name) {
    static const std::vector<kw::CellSpec> cells =
        kw::read_catalogue(std::string(KW_SOURCE_DIR) + "/cells/catalogue.toml");
    return kw::find_cell(cells, name);
}

const char *const conditional_cells[] = {"mux2i_1", "xnor2_1", "fa_1"};

// one grid point, in ns and pF
constexpr double probe_slew = 0.1;
constexpr double probe_load = 0.01;

// ======================================================================
// Synthetic fits
// ======================================================================

// the output rise drives harder than the fall, and each state adds its own intrinsic delay
kw::EdgeModel state_model(std::size_t state, bool output_rise) {
    return kw_test::one_stage_model(output_rise ? 6.0 : 4.0, 3.0 + 2.5 * double(state) + (output_rise ? 1.0 : 0.0));
}

// two edges a state, output rise first; pin capacitances in fF, fall above rise
kw::FittedCell synthetic_fit(const kw::CellSpec &spec) {
    kw::FittedCell fitted;
    fitted.cell = spec.name;
    std::vector<kw::Arc> arcs = kw::enumerate_arcs(spec);
    for (std::size_t state = 0; state < arcs.size(); ++state) {
        for (bool output_rise : {true, false}) {
            kw::FittedEdge edge;
            edge.arc = arcs[state];
            edge.output_rise = output_rise;
            edge.input_rise = arcs[state].positive == output_rise;
            edge.model = state_model(state, output_rise);
            fitted.edges.push_back(edge);
        }
    }
    double cap_ff = 1.5;
    for (const auto &input : spec.inputs) {
        fitted.pins[input] = {cap_ff, cap_ff + 0.2};
        cap_ff += 0.4;
    }
    return fitted;
}

kw::CellView synthetic_view(const std::string &name) {
    const kw::CellSpec &spec = catalogue_cell(name);
    return kw::cell_view(spec, synthetic_fit(spec), small_grid(), kw_test::tt_like_header(), 10.0);
}

std::shared_ptr<kw::LibGroup> write_and_read(const Scratch &scratch, const std::vector<kw::CellView> &views) {
    kw::LibHeader header = kw_test::tt_like_header();
    std::string text = kw::library_head("kwcase", header, {"typical", 1, 1.8, 25});
    for (const auto &view : views) {
        kw::WriteReport report;
        text += kw::cell_liberty(view, small_grid(), header, report);
    }
    std::string path = scratch.path("written.lib");
    kw::write_file(path, text + "}\n");
    return kw::read_liberty(path);
}

std::shared_ptr<kw::LibGroup> written_conditional_cells(const Scratch &scratch) {
    std::vector<kw::CellView> views;
    for (const char *name : conditional_cells) views.push_back(synthetic_view(name));
    return write_and_read(scratch, views);
}

std::string attr_or_empty(const kw::LibGroup &group, const std::string &name) {
    const std::string *text = group.attr(name);
    return text ? *text : "";
}

// table value at a point of both indices, in ns
double value_at(const kw::Table &table, double slew, double load) {
    auto row = std::find(table.index_1.begin(), table.index_1.end(), slew);
    auto column = std::find(table.index_2.begin(), table.index_2.end(), load);
    if (row == table.index_1.end() || column == table.index_2.end()) {
        ADD_FAILURE() << "slew " << slew << " ns or load " << load << " pF is not a table point";
        return std::nan("");
    }
    return table.values[row - table.index_1.begin()][column - table.index_2.begin()];
}

double model_ns(const kw::EdgeModel &model, bool delay, double slew_ns, double load_pf) {
    double ps = delay ? model.delay(slew_ns * 1000, load_pf * 1000) : model.slew(slew_ns * 1000, load_pf * 1000);
    return ps / 1000;
}

// ======================================================================
// States of the written groups
// ======================================================================

// output, related, when, sdf_cond
using GroupKey = std::tuple<std::string, std::string, std::string, std::string>;

// Every sensitising state, found by walking the cell's inputs in port order with the related pin
// left out, and spelled in both syntaxes here rather than through the arc.
std::vector<GroupKey> expected_groups(const kw::CellSpec &spec) {
    std::vector<GroupKey> groups;
    for (const auto &[output, function] : spec.outputs) {
        for (const std::string &related : spec.inputs) {
            std::vector<std::string> side;
            for (const std::string &pin : spec.inputs)
                if (pin != related) side.push_back(pin);

            for (unsigned state = 0; state < (1u << side.size()); ++state) {
                std::map<std::string, bool> levels;
                std::string when, sdf_cond;
                for (std::size_t k = 0; k < side.size(); ++k) {
                    bool level = (state >> k) & 1u;
                    levels[side[k]] = level;
                    when += (k ? "&" : "") + std::string(level ? "" : "!") + side[k];
                    sdf_cond += (k ? " && " : "") + side[k] + (level ? " == 1'b1" : " == 1'b0");
                }
                levels[related] = false;
                bool low = function.eval(levels);
                levels[related] = true;
                if (function.eval(levels) != low) groups.emplace_back(output, related, when, sdf_cond);
            }
        }
    }
    std::sort(groups.begin(), groups.end());
    return groups;
}

std::vector<GroupKey> written_groups(const kw::LibGroup &cell, const kw::CellSpec &spec) {
    std::vector<GroupKey> groups;
    for (const auto &[output, function] : spec.outputs) {
        const kw::LibGroup *pin = child_named(cell, "pin", output);
        if (!pin) {
            ADD_FAILURE() << "no pin " << output;
            continue;
        }
        for (const auto *timing : pin->children("timing"))
            groups.emplace_back(output, attr_or_empty(*timing, "related_pin"), attr_or_empty(*timing, "when"),
                                attr_or_empty(*timing, "sdf_cond"));
    }
    std::sort(groups.begin(), groups.end());
    return groups;
}

TEST(ConditionalCells, GroupCountsPerOutput) {
    Scratch scratch("conditional_counts");
    auto library = written_conditional_cells(scratch);

    const std::map<std::string, std::map<std::string, std::size_t>> counts = {
        {"mux2i_1", {{"Y", 6}}}, {"xnor2_1", {{"Y", 4}}}, {"fa_1", {{"COUT", 6}, {"SUM", 12}}}};
    for (const auto &[name, outputs] : counts) {
        SCOPED_TRACE(name);
        const kw::CellSpec &spec = catalogue_cell(name);
        ASSERT_TRUE(spec.conditional);
        const kw::LibGroup *cell = child_named(*library, "cell", spec.full_name());
        ASSERT_NE(cell, nullptr);
        EXPECT_EQ(cell->children("pin").size(), spec.inputs.size() + spec.outputs.size());

        for (const auto &[output, count] : outputs) {
            const kw::LibGroup *pin = child_named(*cell, "pin", output);
            ASSERT_NE(pin, nullptr) << output;
            EXPECT_EQ(pin->children("timing").size(), count) << output;
            EXPECT_EQ(std::stod(attr_or_empty(*pin, "max_capacitance")), small_grid().load.back());
        }

        // first input: 1.5 fF rise and 1.7 fF fall, in pF
        const kw::LibGroup *first = child_named(*cell, "pin", spec.inputs.front());
        ASSERT_NE(first, nullptr);
        expect_printed(std::stod(attr_or_empty(*first, "rise_capacitance")), 0.0015);
        expect_printed(std::stod(attr_or_empty(*first, "fall_capacitance")), 0.0017);
        expect_printed(std::stod(attr_or_empty(*first, "capacitance")), 0.0017);
    }
}

TEST(ConditionalCells, WhenAndSdfCondSpellTheState) {
    Scratch scratch("conditional_states");
    auto library = written_conditional_cells(scratch);

    for (const char *name : conditional_cells) {
        SCOPED_TRACE(name);
        const kw::CellSpec &spec = catalogue_cell(name);
        const kw::LibGroup *cell = child_named(*library, "cell", spec.full_name());
        ASSERT_NE(cell, nullptr);
        EXPECT_EQ(written_groups(*cell, spec), expected_groups(spec));

        for (const auto &[output, function] : spec.outputs) {
            const kw::LibGroup *pin = child_named(*cell, "pin", output);
            ASSERT_NE(pin, nullptr);
            for (const auto *timing : pin->children("timing"))
                EXPECT_EQ(attr_or_empty(*timing, "timing_type"), "combinational");
        }
    }
}

TEST(ConditionalCells, WhenSensitisesTheWrittenSense) {
    Scratch scratch("conditional_sense");
    auto library = written_conditional_cells(scratch);

    for (const char *name : conditional_cells) {
        const kw::CellSpec &spec = catalogue_cell(name);
        const kw::LibGroup *cell = child_named(*library, "cell", spec.full_name());
        ASSERT_NE(cell, nullptr) << name;

        for (const auto *pin : cell->children("pin")) {
            if (attr_or_empty(*pin, "direction") != "output") continue;
            kw::Function function = kw::Function::parse(attr_or_empty(*pin, "function"));

            for (const auto *timing : pin->children("timing")) {
                std::string related = attr_or_empty(*timing, "related_pin");
                std::string when_text = attr_or_empty(*timing, "when");
                std::string sense = attr_or_empty(*timing, "timing_sense");
                SCOPED_TRACE(std::string(name) + " " + related + " to " + pin->args.front() + " when " + when_text);
                EXPECT_NE(sense, "non_unate");
                kw::Function when = kw::Function::parse(when_text);

                std::vector<std::string> side;
                for (const std::string &input : spec.inputs)
                    if (input != related) side.push_back(input);

                // exactly one assignment of the side pins meets when
                std::vector<std::map<std::string, bool>> met;
                for (unsigned state = 0; state < (1u << side.size()); ++state) {
                    std::map<std::string, bool> levels;
                    for (std::size_t k = 0; k < side.size(); ++k) levels[side[k]] = (state >> k) & 1u;
                    if (when.eval(levels)) met.push_back(levels);
                }
                ASSERT_EQ(met.size(), 1u);

                std::map<std::string, bool> levels = met.front();
                levels[related] = false;
                bool low = function.eval(levels);
                levels[related] = true;
                bool high = function.eval(levels);
                ASSERT_NE(low, high) << "when does not sensitise the output";
                EXPECT_EQ(sense, high ? "positive_unate" : "negative_unate");
            }
        }
    }
}

// ======================================================================
// One full-adder state by hand
// ======================================================================

// A to SUM with B = 1 and CIN = 0: SUM = A ^ 1 ^ 0 = !A, so a rising A gives a falling SUM
TEST(ConditionalCells, FullAdderSumFromAWithBHighAndCinLow) {
    const kw::CellSpec &spec = catalogue_cell("fa_1");
    kw::FittedCell fitted = synthetic_fit(spec);

    const kw::FittedEdge *falling = nullptr;
    const kw::FittedEdge *rising = nullptr;
    const std::vector<std::pair<std::string, bool>> state = {{"B", true}, {"CIN", false}};
    for (const auto &edge : fitted.edges) {
        if (edge.arc.output != "SUM" || edge.arc.related != "A" || edge.arc.side != state) continue;
        if (edge.input_rise && !edge.output_rise) falling = &edge;
        if (!edge.input_rise && edge.output_rise) rising = &edge;
    }
    ASSERT_NE(falling, nullptr);
    ASSERT_NE(rising, nullptr);

    Scratch scratch("conditional_adder");
    kw::CellView view = kw::cell_view(spec, fitted, small_grid(), kw_test::tt_like_header(), 10.0);
    auto library = write_and_read(scratch, {view});
    const kw::LibGroup *cell = child_named(*library, "cell", spec.full_name());
    ASSERT_NE(cell, nullptr);
    const kw::LibGroup *sum = child_named(*cell, "pin", "SUM");
    ASSERT_NE(sum, nullptr);

    kw::Function function = kw::Function::parse(attr_or_empty(*sum, "function"));
    EXPECT_TRUE(function.eval({{"A", false}, {"B", true}, {"CIN", false}}));
    EXPECT_FALSE(function.eval({{"A", true}, {"B", true}, {"CIN", false}}));

    const kw::LibGroup *group = nullptr;
    for (const auto *timing : sum->children("timing"))
        if (attr_or_empty(*timing, "related_pin") == "A" && attr_or_empty(*timing, "when") == "B&!CIN") group = timing;
    ASSERT_NE(group, nullptr);
    EXPECT_EQ(attr_or_empty(*group, "sdf_cond"), "B == 1'b1 && CIN == 1'b0");
    EXPECT_EQ(attr_or_empty(*group, "timing_sense"), "negative_unate");

    // the falling edge's own model, well clear of the rising edge's
    for (bool delay : {true, false}) {
        SCOPED_TRACE(delay ? "cell_fall" : "fall_transition");
        kw::Table table = kw::kit_table(*library, spec.full_name(), "SUM", "A", "B&!CIN",
                                        delay ? "cell_fall" : "fall_transition");
        double written = value_at(table, probe_slew, probe_load);
        expect_printed(written, model_ns(falling->model, delay, probe_slew, probe_load));
        EXPECT_GT(std::fabs(written - model_ns(rising->model, delay, probe_slew, probe_load)), 1e-3);
    }
}

// ======================================================================
// Incomplete fits
// ======================================================================

TEST(ConditionalCells, StateWithoutOutputFallThrows) {
    const kw::CellSpec &spec = catalogue_cell("fa_1");
    kw::FittedCell fitted = synthetic_fit(spec);
    const std::vector<std::pair<std::string, bool>> state = {{"B", true}, {"CIN", false}};
    auto missing = std::find_if(fitted.edges.begin(), fitted.edges.end(), [&](const kw::FittedEdge &edge) {
        return edge.arc.output == "SUM" && edge.arc.related == "A" && edge.arc.side == state && !edge.output_rise;
    });
    ASSERT_NE(missing, fitted.edges.end());
    fitted.edges.erase(missing);

    std::string message = error_of(
        [&] { kw::cell_view(spec, fitted, small_grid(), kw_test::tt_like_header(), 10.0); });
    expect_mentions(message, {"sky130_fd_sc_hd__fa_1", "A to SUM", "when B&!CIN", "output fall"});
}

TEST(ConditionalCells, PinWithoutCapacitanceThrows) {
    const kw::CellSpec &spec = catalogue_cell("fa_1");
    kw::FittedCell fitted = synthetic_fit(spec);
    fitted.pins.erase("CIN");

    std::string message = error_of(
        [&] { kw::cell_view(spec, fitted, small_grid(), kw_test::tt_like_header(), 10.0); });
    expect_mentions(message, {"sky130_fd_sc_hd__fa_1", "pin CIN"});
}

// the fitted edge of fa_1 A to SUM, B=1 and CIN=0, on one output edge
std::vector<kw::FittedEdge>::iterator adder_edge(kw::FittedCell &fitted, bool output_rise) {
    const std::vector<std::pair<std::string, bool>> state = {{"B", true}, {"CIN", false}};
    return std::find_if(fitted.edges.begin(), fitted.edges.end(), [&](const kw::FittedEdge &edge) {
        return edge.arc.output == "SUM" && edge.arc.related == "A" && edge.arc.side == state &&
               edge.output_rise == output_rise;
    });
}

std::string adder_view_error(const kw::FittedCell &fitted) {
    return error_of(
        [&] { kw::cell_view(catalogue_cell("fa_1"), fitted, small_grid(), kw_test::tt_like_header(), 10.0); });
}

TEST(ConditionalCells, StateWithoutEitherEdgeThrows) {
    kw::FittedCell fitted = synthetic_fit(catalogue_cell("fa_1"));
    fitted.edges.erase(adder_edge(fitted, false));
    fitted.edges.erase(adder_edge(fitted, true));
    expect_mentions(adder_view_error(fitted), {"A to SUM", "when B&!CIN", "no fitted model"});
}

TEST(ConditionalCells, EdgeFittedTwiceThrows) {
    kw::FittedCell fitted = synthetic_fit(catalogue_cell("fa_1"));
    fitted.edges.push_back(*adder_edge(fitted, true));
    expect_mentions(adder_view_error(fitted), {"A to SUM", "when B&!CIN", "output rise", "fitted twice"});
}

TEST(ConditionalCells, SenseAgainstTheFunctionThrows) {
    kw::FittedCell fitted = synthetic_fit(catalogue_cell("fa_1"));
    auto edge = adder_edge(fitted, false);
    edge->arc.positive = true;
    expect_mentions(adder_view_error(fitted), {"when B&!CIN", "fitted as positive unate", "makes it negative"});
}

TEST(ConditionalCells, InputEdgeThatCannotGiveTheOutputEdgeThrows) {
    kw::FittedCell fitted = synthetic_fit(catalogue_cell("fa_1"));
    auto edge = adder_edge(fitted, false);
    edge->input_rise = false;
    expect_mentions(adder_view_error(fitted), {"when B&!CIN", "output fall", "filed under input fall"});
}

// COUT is high whatever A does while B and CIN are both high
TEST(ConditionalCells, StateTheFunctionDoesNotSensitiseThrows) {
    kw::FittedCell fitted = synthetic_fit(catalogue_cell("fa_1"));
    auto edge = adder_edge(fitted, false);
    kw::FittedEdge stray = *edge;
    stray.arc.output = "COUT";
    stray.arc.side = {{"B", true}, {"CIN", true}};
    fitted.edges.push_back(stray);
    expect_mentions(adder_view_error(fitted), {"sky130_fd_sc_hd__fa_1", "A-COUT-B=1,CIN=1", "not a sensitising state"});
}

// ======================================================================
// Worst of states without when
// ======================================================================

using kw_test::made_up_spec;

// S=0 is the slower state on the output rise and S=1 on the fall
kw::EdgeModel pass_model(bool s, bool output_rise) {
    return s == output_rise ? kw_test::one_stage_model(4.0, 3.0) : kw_test::one_stage_model(7.0, 6.0);
}

kw::FittedCell pass_fit(bool s_high_first) {
    kw::FittedCell fitted;
    fitted.cell = "kwcase_pass";
    for (bool s : {s_high_first, !s_high_first}) {
        for (bool output_rise : {true, false}) {
            kw::FittedEdge edge;
            edge.arc.cell = "kwcase_pass";
            edge.arc.related = "A";
            edge.arc.output = "Y";
            edge.arc.side = {{"S", s}};
            edge.arc.positive = true;
            edge.output_rise = output_rise;
            edge.input_rise = output_rise;
            edge.model = pass_model(s, output_rise);
            fitted.edges.push_back(edge);
        }
    }
    fitted.pins["A"] = {2.0, 1.9};
    fitted.pins["S"] = {1.5, 1.6};
    return fitted;
}

TEST(UnconditionalCells, MissingStateThrows) {
    kw::FittedCell fitted = pass_fit(true);
    fitted.edges.erase(fitted.edges.begin(), fitted.edges.begin() + 2);
    std::string message = error_of(
        [&] { kw::cell_view(made_up_spec(), fitted, small_grid(), kw_test::tt_like_header(), 5.0); });
    expect_mentions(message, {"A to Y (A-Y-S=1)", "no fitted model"});
}

TEST(UnconditionalCells, WorstStateGivenFirstOrLast) {
    kw::CellSpec spec = made_up_spec();
    for (bool s_high_first : {true, false}) {
        SCOPED_TRACE(s_high_first ? "S=1 first" : "S=0 first");
        kw::CellView view = kw::cell_view(spec, pass_fit(s_high_first), small_grid(), kw_test::tt_like_header(), 5.0);
        ASSERT_EQ(view.outputs.size(), 1u);
        ASSERT_EQ(view.outputs[0].timing.size(), 1u);
        const kw::TimingGroup &group = view.outputs[0].timing[0];
        EXPECT_EQ(group.related, "A");
        EXPECT_EQ(group.when, "");
        EXPECT_EQ(group.sdf_cond, "");
        EXPECT_EQ(group.sense, "positive_unate");

        Scratch scratch("conditional_pass");
        auto library = write_and_read(scratch, {view});
        ASSERT_EQ(child_named(*child_named(*library, "cell", spec.full_name()), "pin", "Y")->children("timing").size(),
                  1u);

        for (const char *kind : table_kinds) {
            SCOPED_TRACE(kind);
            bool output_rise = kind == std::string("cell_rise") || kind == std::string("rise_transition");
            bool delay = kind == std::string("cell_rise") || kind == std::string("cell_fall");
            double slower = model_ns(pass_model(!output_rise, output_rise), delay, probe_slew, probe_load);
            double faster = model_ns(pass_model(output_rise, output_rise), delay, probe_slew, probe_load);
            ASSERT_GT(slower - faster, 1e-3);

            kw::Table table = kw::kit_table(*library, spec.full_name(), "Y", "A", "", kind);
            expect_printed(value_at(table, probe_slew, probe_load), slower);
        }
    }
}

}  // namespace
