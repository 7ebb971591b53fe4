// ----------------------------------------------------------------------
// test_left_out.cpp    State-edges left out of the written library
// ----------------------------------------------------------------------
#include "catalogue/left_out.hpp"

#include "common/error.hpp"
#include "common/project.hpp"
#include "kit/kitlib.hpp"
#include "liberty/view.hpp"
#include "liberty/writer.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "support.hpp"

namespace {


using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::project_catalogue;
using kw_test::small_grid;

std::string left_out_case(const std::string &name) { return kw_test::case_file("left_out", name); }

std::string left_out_error(const std::string &name) {
    return error_of([&] { kw::read_left_out(left_out_case(name), project_catalogue()); });
}

// ======================================================================
// Reader
// ======================================================================

TEST(ReadLeftOut, RowsInFileOrder) {
    auto rows = kw::read_left_out(left_out_case("good.toml"), project_catalogue());
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].name(), "fa_1 B-COUT-A=0,CIN=1 output fall");
    EXPECT_EQ(rows[0].figure, "slew");
    EXPECT_DOUBLE_EQ(rows[0].worst, 3.11);
    EXPECT_EQ(rows[0].found, "unseen");
    EXPECT_EQ(rows[1].name(), "xnor2_1 B-Y-A=1 output fall");
    EXPECT_EQ(rows[1].found, "signoff");

    EXPECT_EQ(kw::find_left_out(rows, "fa_1", "B-COUT-A=0,CIN=1", false), &rows[0]);
    EXPECT_EQ(kw::find_left_out(rows, "xnor2_1", "B-Y-A=1", false), &rows[1]);
    EXPECT_EQ(kw::find_left_out(rows, "fa_1", "B-COUT-A=0,CIN=1", true), nullptr);
    EXPECT_EQ(kw::find_left_out(rows, "fa_1", "B-COUT-A=1,CIN=0", false), nullptr);
    EXPECT_EQ(kw::find_left_out(rows, "xnor2_1", "B-COUT-A=0,CIN=1", false), nullptr);
    EXPECT_EQ(rows[0].pending_item(), "fa_1/B-COUT-A=0,CIN=1/fall");
}

TEST(ReadPendingLeftOut, ListsMustAgree) {
    std::string pending = std::string(KW_SOURCE_DIR) + "/tests/cases/pending/good";
    EXPECT_EQ(kw::read_pending_left_out(left_out_case("good.toml"), project_catalogue(), pending).size(), 2u);

    // the pending list's two left-out rows against a file that lists none
    std::string message = error_of([&] { kw::read_pending_left_out(left_out_case("empty.toml"), project_catalogue(), pending); });
    kw_test::expect_mentions(message, {"tests/cases/pending/good", "fa_1/B-COUT-A=0,CIN=1/fall"});
}

TEST(ReadLeftOut, FileWithoutRowsLeavesNothingOut) {
    EXPECT_TRUE(kw::read_left_out(left_out_case("empty.toml"), project_catalogue()).empty());
}

TEST(ReadLeftOut, WorstMustBePastTheBound) {
    expect_mentions(left_out_error("worst_at_bound.toml"), {"worst_at_bound.toml", "within the bound"});
    EXPECT_EQ(kw::read_left_out(left_out_case("worst_past_bound.toml"), project_catalogue()).size(), 1u);
}

TEST(ReadLeftOut, BadRowsNameTheFileAndRow) {
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"no_when.toml", "only the whole cell can be left out"},
        {"unknown_arc.toml", "fa_1 has no arc B-COUT-A=1,CIN=1"},
        {"unknown_cell.toml", "the catalogue has no cell nokit_1"},
        {"bad_edge.toml", "output edge must be rise or fall"},
        {"bad_figure.toml", "figure must be delay or slew"},
        {"bad_finder.toml", "found must be unseen or signoff"},
        {"repeated.toml", "listed twice"},
        {"unknown_key.toml", "unknown key error"},
        {"missing_figure.toml", "lacks one of"},
        {"stray_table.toml", "unknown key note"}};
    for (const auto &[name, fragment] : cases) {
        SCOPED_TRACE(name);
        expect_mentions(left_out_error(name), {name, fragment});
    }
}

TEST(ReadLeftOut, MissingOrGarbledFileThrows) {
    expect_mentions(left_out_error("absent.toml"), {"absent.toml", "no such file"});
    expect_mentions(left_out_error("garbled.toml"), {"garbled.toml"});
}

// ======================================================================
// Written library
// ======================================================================

kw::FittedCell fit_of(const kw::CellSpec &spec) {
    kw::FittedCell fitted;
    fitted.cell = spec.name;
    for (const auto &arc : kw::enumerate_arcs(spec))
        for (bool output_rise : {true, false}) {
            kw::FittedEdge edge;
            edge.arc = arc;
            edge.output_rise = output_rise;
            edge.input_rise = arc.positive == output_rise;
            edge.model = kw_test::one_stage_model(output_rise ? 6.0 : 4.0, 3.0);
            fitted.edges.push_back(edge);
        }
    for (const auto &input : spec.inputs) fitted.pins[input] = {1.5, 1.7};
    return fitted;
}

const kw::TimingGroup *group_of(const kw::CellView &view, const std::string &output, const std::string &related,
                                const std::string &when) {
    for (const auto &pin : view.outputs)
        if (pin.name == output)
            for (const auto &group : pin.timing)
                if (group.related == related && group.when == when) return &group;
    return nullptr;
}

TEST(LeftOutView, LeftOutEdgeHasNoTablesAndTheOtherEdgeKeepsItsOwn) {
    const kw::CellSpec &spec = kw::find_cell(project_catalogue(), "fa_1");
    std::vector<kw::LeftOut> left_out = {{"fa_1", "B-COUT-A=0,CIN=1", "fall", "slew", 3.11, "unseen"}};
    kw::CellView view =
        kw::cell_view(spec, fit_of(spec), small_grid(), kw_test::tt_like_header(), 20.0, left_out);

    const kw::TimingGroup *group = group_of(view, "COUT", "B", "!A&CIN");
    ASSERT_NE(group, nullptr);
    EXPECT_TRUE(group->cell_rise);
    EXPECT_TRUE(group->rise_transition);
    EXPECT_FALSE(group->cell_fall);
    EXPECT_FALSE(group->fall_transition);

    // the other state of the same pin is whole
    const kw::TimingGroup *other = group_of(view, "COUT", "B", "A&!CIN");
    ASSERT_NE(other, nullptr);
    EXPECT_TRUE(other->cell_fall);
    EXPECT_TRUE(other->fall_transition);

    // written with two tables in that group, and read back without its fall tables
    kw_test::Scratch scratch("left_out_view");
    kw::WriteReport report;
    kw::LibHeader header = kw_test::tt_like_header();
    std::string path = scratch.path("written.lib");
    kw::write_file(path, kw::library_head("kwcase", header, {"typical", 1, 1.8, 25}) +
                             kw::cell_liberty(view, small_grid(), header, report) + "}\n");
    EXPECT_EQ(report.tables, 18 * 4 - 2);
    auto library = kw::read_liberty(path);
    EXPECT_NO_THROW(kw::kit_table(*library, spec.full_name(), "COUT", "B", "!A&CIN", "cell_rise"));
    EXPECT_THROW(kw::kit_table(*library, spec.full_name(), "COUT", "B", "!A&CIN", "cell_fall"), kw::Error);
    EXPECT_THROW(kw::kit_table(*library, spec.full_name(), "COUT", "B", "!A&CIN", "fall_transition"), kw::Error);
}

TEST(LeftOutView, StateWithBothEdgesLeftOutHasNoGroup) {
    const kw::CellSpec &spec = kw::find_cell(project_catalogue(), "xnor2_1");
    std::vector<kw::LeftOut> left_out = {{"xnor2_1", "B-Y-A=1", "fall", "slew", 1.11, "unseen"},
                                         {"xnor2_1", "B-Y-A=1", "rise", "slew", 1.2, "unseen"}};
    kw::CellView view =
        kw::cell_view(spec, fit_of(spec), small_grid(), kw_test::tt_like_header(), 10.0, left_out);
    EXPECT_EQ(group_of(view, "Y", "B", "A"), nullptr);
    EXPECT_NE(group_of(view, "Y", "B", "!A"), nullptr);
    ASSERT_EQ(view.outputs.size(), 1u);
    EXPECT_EQ(view.outputs[0].timing.size(), 3u);
}

// a table without when holds the slowest state, which a dropped state would make fast
TEST(LeftOutView, StateOfACellWithoutWhenThrows) {
    const kw::CellSpec &spec = kw::find_cell(project_catalogue(), "a221oi_1");
    std::vector<kw::LeftOut> left_out = {{"a221oi_1", "A1-Y-A2=1,B1=0,B2=0,C1=0", "fall", "slew", 1.5, "unseen"}};
    std::string message = error_of([&] {
        kw::cell_view(spec, fit_of(spec), small_grid(), kw_test::tt_like_header(), 10.0, left_out);
    });
    expect_mentions(message, {"sky130_fd_sc_hd__a221oi_1", "A1-Y-A2=1,B1=0,B2=0,C1=0", "cannot be left out"});
}

// an arc with one state is its own table, so its edge is left out as a conditional one is
TEST(LeftOutView, SingleStateArcOfACellWithoutWhenLosesOneEdge) {
    const kw::CellSpec &spec = kw::find_cell(project_catalogue(), "buf_8");
    std::vector<kw::LeftOut> left_out = {{"buf_8", "A-X", "fall", "slew", 1.22, "unseen"}};
    kw::CellView view = kw::cell_view(spec, fit_of(spec), small_grid(), kw_test::tt_like_header(), 20.0, left_out);
    const kw::TimingGroup *group = group_of(view, "X", "A", "");
    ASSERT_NE(group, nullptr);
    EXPECT_TRUE(group->cell_rise);
    EXPECT_TRUE(group->rise_transition);
    EXPECT_FALSE(group->cell_fall);
    EXPECT_FALSE(group->fall_transition);
}

TEST(ReadLeftOut, SingleStateArcOfACellWithoutWhenIsRead) {
    auto rows = kw::read_left_out(kw_test::case_file("left_out", "single_state.toml"), project_catalogue());
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_EQ(rows[0].name(), "buf_8 A-X output fall");
    EXPECT_EQ(kw::state_count(kw::find_cell(project_catalogue(), "a221oi_1"), "A1-Y-A2=1,B1=0,B2=0,C1=0"), 3);
    EXPECT_EQ(kw::state_count(kw::find_cell(project_catalogue(), "nand3_2"), "A-Y-B=1,C=1"), 1);
    expect_mentions(error_of([] { kw::state_count(kw::find_cell(project_catalogue(), "nand3_2"), "A-Y-B=0,C=1"); }),
                    {"nand3_2: no state A-Y-B=0,C=1"});
}

TEST(LeftOutView, DelayTableWithoutItsTransitionThrows) {
    const kw::CellSpec &spec = kw::find_cell(project_catalogue(), "xnor2_1");
    kw::CellView view = kw::cell_view(spec, fit_of(spec), small_grid(), kw_test::tt_like_header(), 10.0);
    view.outputs[0].timing[0].fall_transition = nullptr;
    kw::WriteReport report;
    std::string message =
        error_of([&] { kw::cell_liberty(view, small_grid(), kw_test::tt_like_header(), report); });
    expect_mentions(message, {"sky130_fd_sc_hd__xnor2_1", "delay or its transition table alone"});
}

}  // namespace
