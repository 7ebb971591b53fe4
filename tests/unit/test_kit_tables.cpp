// ----------------------------------------------------------------------
// test_kit_tables.cpp    Models against ngspice and the kit's tables
// ----------------------------------------------------------------------
#include "common/report.hpp"
#include "proofs/kit_tables.hpp"

#include "common/error.hpp"
#include "common/project.hpp"
#include "liberty/writer.hpp"
#include "spice/bench.hpp"
#include "spice/points.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <limits>
#include <string>
#include <vector>

#include "support.hpp"

namespace {

using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::plane;

// ======================================================================
// Fixtures
// ======================================================================

kw::CellSpec xnor_spec() {
    kw::CellSpec spec;
    spec.name = "kwcase_xnor";
    spec.inputs = {"A", "B"};
    spec.outputs = {{"Y", kw::Function::parse("!(A^B)")}};
    spec.conditional = true;
    return spec;
}

kw::CellSpec inverter_spec() {
    kw::CellSpec spec;
    spec.name = "inv_1";
    spec.inputs = {"A"};
    spec.outputs = {{"Y", kw::Function::parse("!A")}};
    return spec;
}

kw::Arc arc_of(const kw::CellSpec &spec, const std::string &id) {
    for (const auto &arc : kw::enumerate_arcs(spec))
        if (arc.id() == id) return arc;
    ADD_FAILURE() << "no arc " << id;
    return {};
}

kw::FittedEdge edge_of(const kw::Arc &arc, bool output_rise, const kw::EdgeModel &model) {
    kw::FittedEdge edge;
    edge.arc = arc;
    edge.output_rise = output_rise;
    edge.input_rise = arc.positive == output_rise;
    edge.model = model;
    return edge;
}

// one measured row as run_measure writes it
kw::Json point_row(int id, const kw::Arc &arc, bool output_rise, double slew, double load, double delay,
                   double out_slew, kw::PointKind kind = kw::PointKind::Midpoint) {
    kw::BenchPoint point;
    point.id = id;
    point.arc = arc;
    point.input_rise = arc.positive == output_rise;
    point.slew_ps = slew;
    point.load_ff = load;
    point.kind = kind;
    kw::Json json = kw::point_json(point);
    json["output_edge"] = output_rise ? "rise" : "fall";
    json["delay_ps"] = delay;
    json["out_slew_ps"] = out_slew;
    return json;
}

kw::Json measured_of(const std::string &cell, const kw::Json &rows) {
    return {{"cell", cell}, {"condition", "tt"}, {"points", rows}, {"charges", kw::Json::array()}};
}

// a kit-like library of one cell, written by the project's own writer
class KitLibrary {
public:
    KitLibrary(const std::string &name, const kw::CellView &view)
        : scratch_(name), path_(scratch_.path("kit.lib")), library_(kw_test::written_library(path_, {view})) {}

    const kw::LibGroup &library() const { return *library_; }
    const kw::LibHeader &header() const { return header_; }
    const std::string &path() const { return path_; }

private:
    kw_test::Scratch scratch_;
    kw::LibHeader header_ = kw_test::tt_like_header();
    std::string path_;
    std::shared_ptr<kw::LibGroup> library_;
};

kw::TimingGroup timing(const std::string &related, const std::string &sense, double base) {
    kw::TimingGroup group;
    group.related = related;
    group.sense = sense;
    group.cell_rise = plane(base, 0.2, 6);
    group.cell_fall = plane(base + 0.004, 0.25, 5);
    group.rise_transition = plane(base + 0.01, 0.3, 9);
    group.fall_transition = plane(base + 0.012, 0.35, 8);
    return group;
}

kw::CellView view_of(const kw::CellSpec &spec, const std::vector<kw::TimingGroup> &groups) {
    kw::CellView view;
    view.name = spec.full_name();
    view.area = 5;
    for (const auto &input : spec.inputs) view.inputs.push_back({input, 0.002, 0.002});
    kw::OutputPin output;
    output.name = spec.outputs.front().first;
    output.function = spec.outputs.front().second.text();
    output.max_capacitance = 0.2;
    output.timing = groups;
    view.outputs = {output};
    return view;
}

const kw::Comparison *find_figure(const std::vector<kw::Comparison> &figures, const std::string &arc, bool rise,
                                  bool slew, double slew_ps) {
    for (const auto &figure : figures)
        if (figure.arc == arc && figure.output_rise == rise && figure.slew == slew && figure.slew_ps == slew_ps)
            return &figure;
    ADD_FAILURE() << "no figure of " << arc << " at " << slew_ps << " ps";
    return nullptr;
}

// ======================================================================
// Classes
// ======================================================================

TEST(WrittenClass, SingleWorstAndConditional) {
    EXPECT_EQ(kw::written_class(inverter_spec(), arc_of(inverter_spec(), "A-Y")), kw::Written::SingleState);

    auto two_states = kw_test::made_up_spec();
    EXPECT_EQ(kw::written_class(two_states, arc_of(two_states, "A-Y-S=0")), kw::Written::WorstOfStates);

    // one state a pin, yet written per state with when
    EXPECT_EQ(kw::written_class(xnor_spec(), arc_of(xnor_spec(), "A-Y-B=1")), kw::Written::Conditional);
    EXPECT_EQ(kw::written_name(kw::Written::WorstOfStates), "worst of states");
}

// ======================================================================
// Model against ngspice
// ======================================================================

TEST(AgainstNgspice, SignedErrorOfEachStateAtItsOwnPoints) {
    auto spec = xnor_spec();
    kw::FittedCell fitted;
    fitted.cell = spec.name;
    auto model = kw_test::one_stage_model(5.0, 4.0);
    fitted.edges = {edge_of(arc_of(spec, "A-Y-B=0"), true, model), edge_of(arc_of(spec, "A-Y-B=1"), true, model)};

    // the runs lie 10 percent under the model at B=0 and 20 percent over it at B=1
    double d = model.delay(100, 10), s = model.slew(100, 10);
    kw::Json rows = {point_row(0, arc_of(spec, "A-Y-B=0"), true, 100, 10, d / 1.1, s / 1.1),
                     point_row(1, arc_of(spec, "A-Y-B=1"), true, 100, 10, d / 0.8, s / 0.8),
                     point_row(2, arc_of(spec, "A-Y-B=1"), true, 100, 10, 1, 1, kw::PointKind::Training),
                     point_row(3, arc_of(spec, "A-Y-B=1"), true, 300, 20, 1, 1, kw::PointKind::Review)};
    auto figures = kw::against_ngspice(spec.name, spec, measured_of(spec.name, rows), fitted, "points.json");
    ASSERT_EQ(figures.size(), 4u);
    EXPECT_NEAR(find_figure(figures, "A-Y-B=0", true, false, 100)->error_pct(), 10, 1e-9);
    EXPECT_NEAR(find_figure(figures, "A-Y-B=0", true, true, 100)->error_pct(), 10, 1e-9);
    EXPECT_NEAR(find_figure(figures, "A-Y-B=1", true, false, 100)->error_pct(), -20, 1e-9);
    EXPECT_EQ(figures.front().written, kw::Written::Conditional);
    EXPECT_EQ(figures.front().form, kw::Form::OneStage);

    // the review run is passed over, so no figure stands at 300 ps
    for (const auto &figure : figures) EXPECT_NE(figure.slew_ps, 300) << figure.where();

    // a left-out state-edge is passed over
    std::vector<kw::LeftOut> left_out = {{spec.name, "A-Y-B=1", "rise", "slew", 1.2, "unseen"}};
    figures = kw::against_ngspice(spec.name, spec, measured_of(spec.name, rows), fitted, "points.json", left_out);
    ASSERT_EQ(figures.size(), 2u);
    EXPECT_EQ(figures.front().arc, "A-Y-B=0");

    // a written state-edge without an unseen point
    kw::Json only_one = {rows[0]};
    std::string message =
        error_of([&] { kw::against_ngspice(spec.name, spec, measured_of(spec.name, only_one), fitted, "points.json"); });
    expect_mentions(message, {"points.json", "no unseen point of A-Y-B=1 output rise"});
}

// ======================================================================
// Model against the kit's tables
// ======================================================================

// Figure computed by hand from the shipped tt table of inv_1, A to Y, output fall, around
// 200 ps and 15 fF, which lie between the kit's grid points 122.474 and 282.311 ps and
// 9.52062 and 25.4232 fF.
TEST(AgainstKit, HandFigureFromTheShippedInverterTable) {
    std::string liberty = kw::find_kit("sky130A").liberty();
    auto kit = kw::read_liberty(liberty);
    auto header = kw::read_header(*kit);

    auto spec = inverter_spec();
    kw::FittedCell fitted;
    fitted.cell = "inv_1";
    auto model = kw_test::one_stage_model(6.0, 5.0);
    fitted.edges = {edge_of(arc_of(spec, "A-Y"), false, model)};
    kw::Json rows = {point_row(0, arc_of(spec, "A-Y"), false, 200, 15, 1, 1)};
    auto figures = kw::against_kit("inv_1", spec, measured_of("inv_1", rows), fitted, *kit, header, "points.json");
    ASSERT_EQ(figures.size(), 2u);

    double t = (0.2 - 0.1224740) / (0.2823110 - 0.1224740);
    double u = (0.015 - 0.0095206200) / (0.0254232000 - 0.0095206200);
    auto hand = [&](double low_low, double low_high, double high_low, double high_high) {
        return 1000 * ((1 - t) * (1 - u) * low_low + (1 - t) * u * low_high + t * (1 - u) * high_low +
                       t * u * high_high);
    };
    double cell_fall = hand(0.0872580, 0.1417882, 0.1251743, 0.2024078);        // about 121.2 ps
    double fall_transition = hand(0.0598601, 0.1207760, 0.0963828, 0.1477217);  // about 97.5 ps

    const kw::Comparison *delay = find_figure(figures, "A-Y negative_unate", false, false, 200);
    const kw::Comparison *slew = find_figure(figures, "A-Y negative_unate", false, true, 200);
    ASSERT_TRUE(delay && slew);
    EXPECT_FALSE(delay->output_rise);
    EXPECT_NEAR(delay->reference_ps, cell_fall, 1e-9);
    EXPECT_NEAR(slew->reference_ps, fall_transition, 1e-9);
    EXPECT_NEAR(delay->model_ps, model.delay(200, 15), 1e-12);
    EXPECT_NEAR(delay->error_pct(), 100 * (model.delay(200, 15) - cell_fall) / cell_fall, 1e-9);
    EXPECT_NEAR(slew->error_pct(), 100 * (model.slew(200, 15) - fall_transition) / fall_transition, 1e-9);
    EXPECT_EQ(delay->states, 1);
}

// Two states of one kit arc whose models cross: S=0 is slower at light load, S=1 at heavy load.
TEST(AgainstKit, LargestStateGivenFirstOrLast) {
    auto spec = kw_test::made_up_spec();
    KitLibrary kit("kit_largest", view_of(spec, {timing("A", "positive_unate", 0.02)}));
    auto early = kw_test::one_stage_model(2.0, 120.0);
    auto late = kw_test::one_stage_model(12.0, 1.0);
    ASSERT_GT(early.delay(50, 1), late.delay(50, 1));
    ASSERT_LT(early.delay(50, 150), late.delay(50, 150));

    for (bool early_first : {true, false}) {
        SCOPED_TRACE(early_first ? "S=0 first" : "S=0 last");
        kw::FittedCell fitted;
        fitted.cell = spec.name;
        auto first = edge_of(arc_of(spec, "A-Y-S=0"), true, early);
        auto second = edge_of(arc_of(spec, "A-Y-S=1"), true, late);
        fitted.edges = early_first ? std::vector<kw::FittedEdge>{first, second}
                                   : std::vector<kw::FittedEdge>{second, first};
        kw::Json rows = {point_row(0, first.arc, true, 50, 1, 1, 1), point_row(1, second.arc, true, 60, 150, 1, 1)};
        auto figures = kw::against_kit(spec.name, spec, measured_of(spec.name, rows), fitted, kit.library(),
                                       kit.header(), "points.json");
        ASSERT_EQ(figures.size(), 4u);

        const kw::Comparison *light = find_figure(figures, "A-Y positive_unate", true, false, 50);
        const kw::Comparison *heavy = find_figure(figures, "A-Y positive_unate", true, false, 60);
        ASSERT_TRUE(light && heavy);
        EXPECT_DOUBLE_EQ(light->model_ps, early.delay(50, 1));
        EXPECT_DOUBLE_EQ(heavy->model_ps, late.delay(60, 150));
        EXPECT_NEAR(light->reference_ps, 1000 * (0.02 + 0.2 * 0.05 + 6 * 0.001), 1e-9);
        EXPECT_EQ(light->states, 2);
        EXPECT_EQ(light->written, kw::Written::WorstOfStates);

        const kw::Comparison *light_slew = find_figure(figures, "A-Y positive_unate", true, true, 50);
        ASSERT_TRUE(light_slew);
        EXPECT_DOUBLE_EQ(light_slew->model_ps, std::max(early.slew(50, 1), late.slew(50, 1)));
        EXPECT_NEAR(light_slew->reference_ps, 1000 * (0.03 + 0.3 * 0.05 + 9 * 0.001), 1e-9);
    }
}

class XnorKit : public ::testing::Test {
protected:
    kw::CellSpec spec_ = xnor_spec();
    KitLibrary kit_{"kit_xnor", view_of(spec_, {timing("A", "negative_unate", 0.03), timing("A", "positive_unate", 0.05),
                                                 timing("B", "negative_unate", 0.07), timing("B", "positive_unate", 0.09)})};
    kw::EdgeModel model_ = kw_test::one_stage_model(4.0, 3.0);

    kw::FittedCell fitted(const std::vector<std::string> &ids) const {
        kw::FittedCell cell;
        cell.cell = spec_.name;
        for (const auto &id : ids)
            for (bool rise : {true, false}) cell.edges.push_back(edge_of(arc_of(spec_, id), rise, model_));
        return cell;
    }

    kw::Json rows(const std::vector<std::string> &ids, double slew = 100, double load = 10) const {
        kw::Json list = kw::Json::array();
        int id = 0;
        for (const auto &name : ids)
            for (bool rise : {true, false}) list.push_back(point_row(id++, arc_of(spec_, name), rise, slew, load, 1, 1));
        return measured_of(spec_.name, list);
    }

    std::vector<std::string> all_ = {"A-Y-B=0", "A-Y-B=1", "B-Y-A=0", "B-Y-A=1"};
};

TEST_F(XnorKit, EachStateMeetsTheTableOfItsSense) {
    auto figures = kw::against_kit(spec_.name, spec_, rows(all_), fitted(all_), kit_.library(), kit_.header(), "points.json");
    ASSERT_EQ(figures.size(), 16u);

    // with B low, Y falls as A rises: the negative_unate table
    double kit_rise = [](double base) { return 1000 * (base + 0.2 * 0.1 + 6 * 0.01); }(0.03);
    const kw::Comparison *negative = find_figure(figures, "A-Y negative_unate", true, false, 100);
    ASSERT_TRUE(negative);
    EXPECT_TRUE(negative->output_rise);
    EXPECT_NEAR(negative->reference_ps, kit_rise, 1e-9);
    EXPECT_EQ(negative->written, kw::Written::Conditional);
    EXPECT_EQ(negative->states, 1);

    for (const auto &figure : figures) {
        if (figure.arc == "B-Y positive_unate" && !figure.slew && !figure.output_rise) {
            EXPECT_NEAR(figure.reference_ps, 1000 * (0.09 + 0.004 + 0.25 * 0.1 + 5 * 0.01), 1e-9);
        }
    }
}

// the histograms hold the planned unseen points alone
TEST_F(XnorKit, ReviewRunsPassedOver) {
    for (bool review_first : {true, false}) {
        SCOPED_TRACE(review_first ? "review run first" : "review run last");
        kw::Json measured = rows(all_);
        kw::Json review = point_row(50, arc_of(spec_, "B-Y-A=1"), false, 300, 20, 1, 1, kw::PointKind::Review);
        kw::Json &points = measured["points"];
        points.insert(review_first ? points.begin() : points.end(), review);
        auto figures = kw::against_kit(spec_.name, spec_, measured, fitted(all_), kit_.library(), kit_.header(),
                                       "points.json");
        EXPECT_EQ(figures.size(), 16u);
        for (const auto &figure : figures) EXPECT_EQ(figure.slew_ps, 100) << figure.where();
    }
}

TEST_F(XnorKit, LeftOutEdgePassedOver) {
    std::vector<kw::LeftOut> left_out = {{spec_.name, "B-Y-A=1", "fall", "slew", 1.3, "unseen"}};
    auto figures = kw::against_kit(spec_.name, spec_, rows(all_), fitted(all_), kit_.library(), kit_.header(),
                                   "points.json", left_out);
    EXPECT_EQ(figures.size(), 14u);
    for (const auto &figure : figures)
        EXPECT_FALSE(figure.arc == "B-Y positive_unate" && !figure.output_rise) << figure.where();
}

// The same kit cell under a catalogue function in which Y follows both inputs: the kit's
// negative_unate groups are arcs of no state, whichever states were fitted.
TEST_F(XnorKit, KitArcThatNoStateGives) {
    auto follows = spec_;
    follows.outputs = {{"Y", kw::Function::parse("A&B")}};
    std::string message = error_of([&] {
        kw::against_kit(follows.name, follows, rows(all_), fitted(all_), kit_.library(), kit_.header(), "points.json");
    });
    expect_mentions(message, {kit_.path(), spec_.full_name(), "no state of the catalogue gives A to Y negative_unate"});

    // a catalogue state left unfitted is no fault of the kit's
    std::vector<std::string> a_only = {"A-Y-B=0", "A-Y-B=1"};
    auto figures = kw::against_kit(spec_.name, spec_, rows(a_only), fitted(a_only), kit_.library(), kit_.header(),
                                   "points.json");
    EXPECT_EQ(figures.size(), 8u);
}

TEST_F(XnorKit, PointOutsideTheKitTable) {
    // the kit's grid ends at 1.5 ns
    std::string message = error_of([&] {
        kw::against_kit(spec_.name, spec_, rows(all_, 1600), fitted(all_), kit_.library(), kit_.header(), "points.json");
    });
    expect_mentions(message, {kit_.path(), spec_.full_name(), "outside"});
}

TEST_F(XnorKit, CellMissingFromTheKit) {
    auto other = spec_;
    other.name = "kwcase_absent";
    std::string message = error_of([&] {
        kw::against_kit(other.name, other, rows(all_), fitted(all_), kit_.library(), kit_.header(), "points.json");
    });
    expect_mentions(message, {kit_.path(), "sky130_fd_sc_hd__kwcase_absent is missing from the kit's Liberty"});
}

TEST(AgainstKit, TableWhoseValuesDoNotMatchItsIndices) {
    kw_test::Scratch scratch("kit_garbled");
    std::string path = scratch.path("kit.lib");
    kw::write_file(path, R"(library ("kwkit") {
    cell ("sky130_fd_sc_hd__kwcase_pass") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("del") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.1, 0.2, 0.3", "0.2, 0.3, 0.4");
                }
            }
        }
    }
}
)");
    auto kit = kw::read_liberty(path);
    auto spec = kw_test::made_up_spec();
    kw::FittedCell fitted;
    fitted.cell = spec.name;
    fitted.edges = {edge_of(arc_of(spec, "A-Y-S=0"), true, kw_test::one_stage_model(4.0, 3.0))};
    kw::Json rows = {point_row(0, arc_of(spec, "A-Y-S=0"), true, 100, 10, 1, 1)};
    std::string message = error_of([&] {
        kw::against_kit(spec.name, spec, measured_of(spec.name, rows), fitted, *kit, kw_test::tt_like_header(),
                        "points.json");
    });
    expect_mentions(message, {path, "sky130_fd_sc_hd__kwcase_pass", "2 rows of values for 3 points of index_1"});
}

// ======================================================================
// Summaries
// ======================================================================

kw::Comparison figure(double model, double reference, const std::string &cell = "c") {
    kw::Comparison comparison;
    comparison.cell = cell;
    comparison.arc = "A-Y";
    comparison.model_ps = model;
    comparison.reference_ps = reference;
    return comparison;
}

std::vector<const kw::Comparison *> pointers(const std::vector<kw::Comparison> &figures) {
    std::vector<const kw::Comparison *> out;
    for (const auto &figure : figures) out.push_back(&figure);
    return out;
}

TEST(Summarise, MedianOfOddAndEvenCounts) {
    std::vector<kw::Comparison> odd = {figure(110, 100), figure(70, 100), figure(103, 100)};
    EXPECT_NEAR(kw::summarise(pointers(odd)).median_pct, 10, 1e-9);

    std::vector<kw::Comparison> even = {figure(110, 100), figure(70, 100), figure(103, 100), figure(99, 100)};
    EXPECT_NEAR(kw::summarise(pointers(even)).median_pct, 6.5, 1e-9);

    kw::Summary none = kw::summarise({});
    EXPECT_EQ(none.count, 0);
    EXPECT_EQ(none.median_pct, 0);
}

TEST(Summarise, WorstBySizeGivenFirstOrLast) {
    std::vector<kw::Comparison> under_first = {figure(60, 100, "under"), figure(130, 100, "over")};
    std::vector<kw::Comparison> under_last = {figure(130, 100, "over"), figure(60, 100, "under")};
    for (const auto *list : {&under_first, &under_last}) {
        kw::Summary summary = kw::summarise(pointers(*list));
        EXPECT_NEAR(summary.worst_pct, -40, 1e-9);
        EXPECT_EQ(summary.worst_at.rfind("under", 0), 0u) << summary.worst_at;
        EXPECT_EQ(summary.count, 2);
    }
}

TEST(Summarise, EdgesFallInTheBinAbove) {
    // -50 exactly, just under -50, 0, just under 0, 50 exactly and 70
    std::vector<kw::Comparison> figures = {figure(50, 100), figure(49.999, 100), figure(100, 100),
                                           figure(99.999, 100), figure(150, 100), figure(170, 100)};
    kw::Summary summary = kw::summarise(pointers(figures));
    EXPECT_EQ(summary.bins[0], 1);    // below -50
    EXPECT_EQ(summary.bins[1], 1);    // -50 to -25
    EXPECT_EQ(summary.bins[5], 1);    // -2 to 0
    EXPECT_EQ(summary.bins[6], 1);    // 0 to 2
    EXPECT_EQ(summary.bins[11], 2);   // above 50
    int total = 0;
    for (int count : summary.bins) total += count;
    EXPECT_EQ(total, 6);
}

TEST(Summarise, NonFiniteErrorThrows) {
    std::vector<kw::Comparison> figures = {figure(10, 100), figure(10, 0, "zero")};
    std::string message = error_of([&] { kw::summarise(pointers(figures)); });
    expect_mentions(message, {"zero", "not finite"});
}

// ======================================================================
// signoff's figure
// ======================================================================

TEST(SignoffFigure, ReadAndRefused) {
    kw::Json report = {{"figures", {{"kit_median_error_tt_plain_pct", 9.6}, {"other", "text"}}}};
    EXPECT_DOUBLE_EQ(kw::signoff_figure(report, "kit_median_error_tt_plain_pct", "report.json"), 9.6);

    expect_mentions(error_of([&] { kw::signoff_figure(report, "kit_median_error_ss_plain_pct", "report.json"); }),
                    {"report.json", "no figure kit_median_error_ss_plain_pct"});
    expect_mentions(error_of([&] { kw::signoff_figure(report, "other", "report.json"); }),
                    {"report.json", "other is not a number"});
    expect_mentions(error_of([&] { kw::signoff_figure(kw::Json::object(), "other", "report.json"); }),
                    {"report.json", "figures"});
}

TEST(SignoffFigure, OnlyForTheLibraryBuiltNow) {
    kw::Json report = {{"inputs", {{"build/lib/kornerwatch_tt.lib", "abc123"}}}};
    EXPECT_NO_THROW(kw::check_signoff_library(report, "build/lib/kornerwatch_tt.lib", "abc123", "report.json"));

    expect_mentions(error_of([&] { kw::check_signoff_library(report, "build/lib/kornerwatch_tt.lib", "abc124", "report.json"); }),
                    {"report.json", "another build/lib/kornerwatch_tt.lib"});
    expect_mentions(error_of([&] { kw::check_signoff_library(report, "build/lib/kornerwatch_ss.lib", "abc123", "report.json"); }),
                    {"report.json", "did not read build/lib/kornerwatch_ss.lib"});
    expect_mentions(error_of([&] { kw::check_signoff_library(kw::Json::object(), "x.lib", "abc123", "report.json"); }),
                    {"report.json", "inputs"});
}

}  // namespace

// ======================================================================
// Plain figures beside the extracted ones
// ======================================================================

TEST(PlainFigures, CommittedPlainReportGivesItsMedians)
{
    kw::PlainFigures plain = kw::read_plain_figures(std::string(KW_SOURCE_DIR) + "/reports/kit_tables_plain_tt.md");
    EXPECT_EQ(plain.commit, "ac577a7");
    EXPECT_DOUBLE_EQ(plain.signoff_median_pct, 10.06);
    EXPECT_DOUBLE_EQ(plain.medians.at("2/delay/one-stage"), 0.3);
    EXPECT_DOUBLE_EQ(plain.medians.at("2/slew/all"), 0.5);
    EXPECT_DOUBLE_EQ(plain.medians.at("3/delay/two-stage"), 19.0);
    EXPECT_DOUBLE_EQ(plain.medians.at("3/slew/worst of states"), 10.8);
    EXPECT_DOUBLE_EQ(plain.medians.at("cell/fa_1/delay"), 20.7);
    EXPECT_DOUBLE_EQ(plain.medians.at("cell/inv_1/slew"), 8.5);
    EXPECT_EQ(plain.medians.size(), 34u);
}

TEST(PlainFigures, MissingOrGarbledReportFails)
{
    kw_test::Scratch scratch("plain_figures");
    std::string committed = kw::read_file(std::string(KW_SOURCE_DIR) + "/reports/kit_tables_plain_tt.md");
    expect_mentions(error_of([&] { kw::read_plain_figures(scratch.path("absent.md")); }), {"absent.md"});

    kw::write_file(scratch.path("row.md"), kw_test::replaced(committed, "| one-stage | 700 | 9.7 % |", "| one-stage | 700 | 9.7 |"));
    expect_mentions(error_of([&] { kw::read_plain_figures(scratch.path("row.md")); }),
                    {"row.md:", "cannot read '9.7' as a percentage"});
    kw::write_file(scratch.path("class.md"), kw_test::replaced(committed, "| one-stage | 700 |", "| one stage | 700 |"));
    expect_mentions(error_of([&] { kw::read_plain_figures(scratch.path("class.md")); }),
                    {"class.md:", "cannot read the row of 'one stage'"});
    kw::write_file(scratch.path("commit.md"), kw_test::replaced(committed, " at commit ac577a7", ""));
    expect_mentions(error_of([&] { kw::read_plain_figures(scratch.path("commit.md")); }),
                    {"commit.md: no commit"});
    kw::write_file(scratch.path("median.md"), kw_test::replaced(committed, "found a median error of", "found"));
    expect_mentions(error_of([&] { kw::read_plain_figures(scratch.path("median.md")); }),
                    {"median.md: no median of signoff's"});
    std::string cut = committed.substr(0, committed.find("## 3"));
    kw::write_file(scratch.path("cut.md"), cut);
    expect_mentions(error_of([&] { kw::read_plain_figures(scratch.path("cut.md")); }),
                    {"cut.md: no row of all points in table 3/delay"});
}

TEST(PlainFigures, NetlistClassFollowsTheKeys)
{
    auto cells = kw_test::project_catalogue();
    EXPECT_EQ(kw::netlist_class(cells, {"inv_1", "fa_1"}), "extracted");
    cells[0].netlist = "kit";
    cells[1].netlist = "kit";
    EXPECT_EQ(kw::netlist_class(cells, {cells[0].name, cells[1].name}), "plain");
    expect_mentions(error_of([&] { kw::netlist_class(cells, {cells[0].name, cells[2].name}); }),
                    {"netlist keys are extracted, kit"});
    cells[2].netlist = "build/faults/copy.spice";
    expect_mentions(error_of([&] { kw::netlist_class(cells, {cells[2].name}); }), {"build/faults/copy.spice"});
}

TEST(PlainFigures, ReportHeadGivesItsCommit)
{
    EXPECT_EQ(kw::report_commit("Generated by `make kit-tables (kornerwatch kit-tables --condition tt)` at commit "
                                "ac577a7. Edit the generator, not this file."),
              "ac577a7");
    EXPECT_EQ(kw::report_commit("Generated by `make x` at commit 1a2b3c4+changes. Edit the generator, not this file."),
              "1a2b3c4+changes");
    EXPECT_EQ(kw::report_commit("Generated by `make x` at commit ac577a7."), "");
    EXPECT_EQ(kw::report_commit("The run at commit ac577a7. Edit the generator, not this file."), "");
    EXPECT_EQ(kw::table_cells("| one-stage | 700 | 9.7 % |"), (std::vector<std::string>{"one-stage", "700", "9.7 %"}));
    EXPECT_TRUE(kw::table_cells("one-stage | 700").empty());
}
