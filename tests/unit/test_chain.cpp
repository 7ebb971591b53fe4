// ----------------------------------------------------------------------
// test_chain.cpp    Chain stages against OpenSTA's tables and ngspice
// ----------------------------------------------------------------------
#include <algorithm>

#include "proofs/chain.hpp"
#include "support.hpp"

using kw_test::case_file;
using kw_test::error_of;
using kw_test::expect_mentions;

namespace {

// ======================================================================
// small chain: inv_1, then xnor2_1 A with B low, on the test library
// ======================================================================

struct SmallChain {
    std::shared_ptr<kw::LibGroup> library = kw::read_liberty(case_file("fo4", "small.lib"));
    std::vector<kw::ChainStage> stages = kw::chain_stages(
        kw::read_netlist(kw::read_file(case_file("fo4", "small.v")), "small.v"), kw_test::project_catalogue());
    kw::PathReport rise = report("small.rise.path");
    kw::PathReport fall = report("small.fall.path");

    static kw::PathReport report(const std::string &name) {
        return kw::read_path_report(kw::read_file(case_file("fo4", name)), name);
    }

    // ngspice's side for an input edge, the edges as the senses give them
    static kw::ChainMeasure spice(bool input_rise) {
        kw::ChainMeasure measure;
        measure.path_ps = 180;
        measure.stages = {{70, 90, !input_rise}, {110, 150, input_rise}};
        return measure;
    }

    kw::PathCheck check(const kw::PathReport &sta, const kw::PathReport &other, const kw::ChainMeasure &measure,
                        const std::vector<kw::LeftOut> &left_out = {}) const {
        return kw::check_chain(sta, other, measure, stages, *library, left_out, 1000, 1000, "small.rise.path");
    }
};

kw::PathStep *step(kw::PathReport &report, const std::string &pin) {
    for (auto &each : report.steps)
        if (each.pin == pin) return &each;
    ADD_FAILURE() << pin << " is not in the report";
    return &report.steps.front();
}

}  // namespace

// ======================================================================
// comparison
// ======================================================================

TEST(ChainCheck, SmallChainPassesWithItsGroups) {
    SmallChain chain;
    auto path = chain.check(chain.rise, chain.fall, SmallChain::spice(true));
    ASSERT_EQ(path.stages.size(), 2u);
    EXPECT_TRUE(path.input_rise);
    EXPECT_NEAR(path.sta, 175.553, 1e-6);
    EXPECT_DOUBLE_EQ(path.spice, 180);

    const auto &inverter = path.stages[0];
    EXPECT_EQ(inverter.group, "");
    EXPECT_EQ(inverter.states, 1);
    EXPECT_EQ(inverter.slew_source, "");
    EXPECT_TRUE(inverter.input_rise);
    EXPECT_FALSE(inverter.output_rise);

    const auto &xnor = path.stages[1];
    EXPECT_EQ(xnor.group, "!B");
    EXPECT_EQ(xnor.states, 1);
    EXPECT_FALSE(xnor.input_rise);
    EXPECT_TRUE(xnor.output_rise);
    EXPECT_NEAR(xnor.sta_slew_in, 91.421, 1e-6);
    EXPECT_NEAR(xnor.sta_load, 8.0, 1e-9);
}

// xnor2_1 A fall to Y rise under B low: cell_rise of the group when !B between slews 0.01 and 0.1 ns
// and loads 0.0005 and 0.01 pF, whose corners are 0.030, 0.080 (slew 0.01) and 0.070, 0.120 (slew 0.1)
TEST(ChainCheck, StageDelayMatchesTheTableByHand) {
    SmallChain chain;
    auto path = chain.check(chain.rise, chain.fall, SmallChain::spice(true));
    double t = (0.091421 - 0.01) / (0.1 - 0.01);
    double u = (0.008 - 0.0005) / (0.01 - 0.0005);
    double by_hand = (1 - t) * (1 - u) * 0.030 + (1 - t) * u * 0.080 + t * (1 - u) * 0.070 + t * u * 0.120;
    EXPECT_NEAR(by_hand * 1000, 105.661, 0.01);
    EXPECT_NEAR(path.stages[1].table_delay, by_hand * 1000, 1e-6);
    EXPECT_NEAR(path.stages[1].sta_delay, by_hand * 1000, 0.001);
}

// The group when B is ruled out by B low, but OpenSTA still takes its rise_transition at A's rising
// slew (0.13591 ns, from the other report). That table is 1.3 times the one when !B, whose corners
// between slews 0.1 and 1.5 ns and loads 0.0005 and 0.01 pF are 0.060, 0.130 and 0.620, 0.680.
TEST(ChainCheck, MergedSlewNamesTheRuledOutGroupByHand) {
    SmallChain chain;
    auto path = chain.check(chain.rise, chain.fall, SmallChain::spice(true));
    const auto &xnor = path.stages[1];
    EXPECT_EQ(xnor.slew_source, "when B, input rise");

    double t = (0.13591 - 0.1) / (1.5 - 0.1);
    double u = (0.008 - 0.0005) / (0.01 - 0.0005);
    double merged = 1.3 * ((1 - t) * (1 - u) * 0.060 + (1 - t) * u * 0.130 + t * (1 - u) * 0.620 + t * u * 0.680);
    EXPECT_NEAR(xnor.sta_slew, merged * 1000, 0.01);

    double own = (0.091421 - 0.01) / 0.09;
    double own_slew = (1 - own) * (1 - u) * 0.020 + (1 - own) * u * 0.100 + own * (1 - u) * 0.060 + own * u * 0.130;
    EXPECT_NEAR(xnor.table_slew, own_slew * 1000, 1e-6);
    EXPECT_LT(xnor.table_slew, xnor.sta_slew);
}

TEST(ChainCheck, FallingInputTakesItsOwnSlews) {
    SmallChain chain;
    auto path = chain.check(chain.fall, chain.rise, SmallChain::spice(false));
    EXPECT_FALSE(path.input_rise);
    EXPECT_EQ(path.stages[1].group, "!B");
    EXPECT_TRUE(path.stages[1].input_rise);
    EXPECT_FALSE(path.stages[1].output_rise);
    EXPECT_NEAR(path.sta, 184.934, 1e-6);
}

TEST(ChainCheck, StageMissingFromTheReportFails) {
    SmallChain chain;
    auto report = chain.rise;
    report.steps.erase(std::remove_if(report.steps.begin(), report.steps.end(),
                                      [](const kw::PathStep &each) { return each.pin == "s2_0/A"; }),
                       report.steps.end());
    expect_mentions(error_of([&] { chain.check(report, chain.fall, SmallChain::spice(true)); }),
                    {"small.rise.path", "stage 2 (s2_0, xnor2_1)", "missing from OpenSTA's report"});
}

TEST(ChainCheck, OtherReportWithoutThePinFails) {
    SmallChain chain;
    auto other = chain.fall;
    step(other, "s2_0/A")->pin = "s2_1/A";
    expect_mentions(error_of([&] { chain.check(chain.rise, other, SmallChain::spice(true)); }),
                    {"stage 2 (s2_0, xnor2_1)", "other input edge", "s2_0/A"});
}

TEST(ChainCheck, CellMissingFromTheLibraryFails) {
    SmallChain chain;
    auto &groups = chain.library->groups;
    groups.erase(std::remove_if(groups.begin(), groups.end(),
                                [](const auto &group) {
                                    return group->type == "cell" && group->args.front() == "sky130_fd_sc_hd__xnor2_1";
                                }),
                 groups.end());
    expect_mentions(error_of([&] { chain.check(chain.rise, chain.fall, SmallChain::spice(true)); }),
                    {"stage 2 (s2_0, xnor2_1)", "sky130_fd_sc_hd__xnor2_1 is missing"});
}

TEST(ChainCheck, StageOnALeftOutEdgeFails) {
    SmallChain chain;
    kw::LeftOut row;
    row.cell = "xnor2_1";
    row.arc = "A-Y-B=0";
    row.output_edge = "fall";
    row.figure = "slew";
    row.worst = 1.2;
    row.found = "unseen";
    expect_mentions(error_of([&] { chain.check(chain.rise, chain.fall, SmallChain::spice(true), {row}); }),
                    {"stage 2 (s2_0, xnor2_1)", "A-Y-B=0 output fall", "left out"});
}

TEST(ChainCheck, NgspiceEdgeOtherThanOpenStaFails) {
    SmallChain chain;
    auto measure = SmallChain::spice(true);
    measure.stages[1].output_rise = false;
    expect_mentions(error_of([&] { chain.check(chain.rise, chain.fall, measure); }),
                    {"stage 2 (s2_0, xnor2_1)", "ngspice's output moves fall", "OpenSTA's rise"});
}

TEST(ChainCheck, NgspiceStageCountOtherThanTheChainFails) {
    SmallChain chain;
    auto measure = SmallChain::spice(true);
    measure.stages.pop_back();
    expect_mentions(error_of([&] { chain.check(chain.rise, chain.fall, measure); }), {"1 stages", "the chain has 2"});
}

TEST(ChainCheck, DelayJustPastTheToleranceFails) {
    SmallChain chain;
    auto inside = chain.rise;
    step(inside, "s2_0/Y")->delay += 0.04e-3;
    EXPECT_NO_THROW(chain.check(inside, chain.fall, SmallChain::spice(true)));

    for (double shift : {0.06e-3, -0.06e-3}) {
        auto past = chain.rise;
        step(past, "s2_0/Y")->delay += shift;
        expect_mentions(error_of([&] { chain.check(past, chain.fall, SmallChain::spice(true)); }),
                        {"stage 2 (s2_0, xnor2_1)", "is not the table of the state its ties select"});
    }
}

TEST(ChainCheck, SlewFromNoGroupFails) {
    SmallChain chain;
    auto report = chain.rise;
    step(report, "s2_0/Y")->slew = 0.2;
    expect_mentions(error_of([&] { chain.check(report, chain.fall, SmallChain::spice(true)); }),
                    {"stage 2 (s2_0, xnor2_1)", "comes from no timing group of A to Y"});
}

TEST(ChainCheck, OpenStaEdgeAgainstTheSenseFails) {
    SmallChain chain;
    auto report = chain.rise;
    step(report, "s1_0/Y")->rise = true;
    expect_mentions(error_of([&] { chain.check(report, chain.fall, SmallChain::spice(true)); }),
                    {"stage 1 (s1_0, inv_1)", "negative unate"});
}

// ======================================================================
// whole path
// ======================================================================

TEST(ChainPath, JustInsideTheBoundPassesInBothOrders) {
    EXPECT_TRUE(kw::path_agrees(109.99, 100));
    EXPECT_TRUE(kw::path_agrees(90.01, 100));
    EXPECT_TRUE(kw::path_agrees(100, 100));
}

TEST(ChainPath, JustPastTheBoundFailsInBothOrders) {
    EXPECT_FALSE(kw::path_agrees(110.01, 100));
    EXPECT_FALSE(kw::path_agrees(89.99, 100));
}

TEST(ChainPath, ErrorIsTakenOnNgspice) {
    EXPECT_NEAR(kw::path_error(1153.7, 1136.7), 0.014956, 1e-6);
    EXPECT_NEAR(kw::path_error(1136.7, 1153.7), -0.014735, 1e-6);
}

TEST(ChainPath, UnusableDelaysFail) {
    EXPECT_FALSE(error_of([] { kw::path_error(100, 0); }).empty());
    EXPECT_FALSE(error_of([] { kw::path_error(100, -5); }).empty());
    EXPECT_FALSE(error_of([] { kw::path_error(std::nan(""), 100); }).empty());
    EXPECT_FALSE(error_of([] { kw::path_error(100, std::nan("")); }).empty());
}

// ======================================================================
// slowest state of a table without when
// ======================================================================

namespace {

// a221oi_1 C1 to Y output rise in two states and one output fall; the first state is tied
struct TwoStates {
    kw::StageCheck check;
    kw::FittedCell fitted;

    TwoStates(double tied_kohm, double other_kohm, bool tied_first) {
        const auto &spec = kw::find_cell(kw_test::project_catalogue(), "a221oi_1");
        std::vector<kw::Arc> arcs;
        for (const auto &arc : kw::enumerate_arcs(spec))
            if (arc.related == "C1") arcs.push_back(arc);
        check.number = 4;
        check.stage.instance = "s4_0";
        check.stage.cell = "a221oi_1";
        check.stage.arc = arcs[0];
        check.stage.states = int(arcs.size());
        check.output_rise = true;
        check.sta_slew_in = 20;
        check.sta_load = 16;
        fitted.cell = "a221oi_1";
        kw::FittedEdge tied{arcs[0], true, false, kw_test::one_stage_model(tied_kohm, 5)};
        kw::FittedEdge other{arcs[1], true, false, kw_test::one_stage_model(other_kohm, 5)};
        kw::FittedEdge faster_fall{arcs[2], false, true, kw_test::one_stage_model(50, 5)};
        if (tied_first) fitted.edges = {tied, other, faster_fall};
        else fitted.edges = {faster_fall, other, tied};
    }
};

}  // namespace

TEST(ChainSlowest, TiedStateSlowestPassesInBothOrders) {
    for (bool tied_first : {true, false}) {
        TwoStates states(9, 6, tied_first);
        EXPECT_NO_THROW(kw::check_slowest_state(states.check, states.fitted)) << tied_first;
    }
}

TEST(ChainSlowest, FasterTiedStateFailsInBothOrders) {
    for (bool tied_first : {true, false}) {
        TwoStates states(6, 9, tied_first);
        expect_mentions(error_of([&] { kw::check_slowest_state(states.check, states.fitted); }),
                        {"stage 4 (s4_0, a221oi_1)", states.check.stage.arc.id(),
                         states.fitted.edges[1].arc.id(), "slowest state"});
    }
}

TEST(ChainSlowest, TiedStateWithoutModelFails) {
    TwoStates states(9, 6, true);
    states.fitted.edges.erase(states.fitted.edges.begin());
    expect_mentions(error_of([&] { kw::check_slowest_state(states.check, states.fitted); }),
                    {"stage 4 (s4_0, a221oi_1)", "no fitted model"});
}

TEST(ChainSlowest, ConditionalGroupIsNotJudged) {
    TwoStates states(6, 9, true);
    states.check.group = "A1&!A2&B1&!B2";
    EXPECT_NO_THROW(kw::check_slowest_state(states.check, states.fitted));
}
