// ----------------------------------------------------------------------
// test_catalogue.cpp    Unit tests of functions, catalogue and arcs
// ----------------------------------------------------------------------
#include "catalogue/catalogue.hpp"
#include "common/error.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <functional>
#include <map>
#include <string>
#include <vector>
#include "support.hpp"

using kw::Arc;
using kw::CellSpec;
using kw::Function;

namespace {

std::string catalogue_path() { return std::string(KW_SOURCE_DIR) + "/cells/catalogue.toml"; }

std::string catalogue_case(const std::string &name) { return std::string(KW_SOURCE_DIR) + "/tests/cases/catalogue/" + name; }

using kw_test::error_of;
using kw_test::expect_mentions;

using Reference = std::function<bool(const std::map<std::string, bool> &)>;

// compares a parsed function with a reference on every assignment of its pins
void expect_truth_table(const std::string &text, const std::vector<std::string> &pins, const Reference &reference)
{
    Function function = Function::parse(text);
    for (unsigned state = 0; state < (1u << pins.size()); ++state) {
        std::map<std::string, bool> levels;
        for (std::size_t k = 0; k < pins.size(); ++k)
            levels[pins[k]] = (state >> k) & 1u;
        EXPECT_EQ(function.eval(levels), reference(levels)) << text << " at state " << state;
    }
}

bool eval(const std::string &text, const std::map<std::string, bool> &levels)
{
    return Function::parse(text).eval(levels);
}

std::vector<Arc> arcs_of(const std::string &cell)
{
    static const std::vector<CellSpec> cells = kw::read_catalogue(catalogue_path());
    return kw::enumerate_arcs(kw::find_cell(cells, cell));
}

const Arc &arc_by_id(const std::vector<Arc> &arcs, const std::string &id)
{
    auto found = std::find_if(arcs.begin(), arcs.end(), [&](const Arc &arc) { return arc.id() == id; });
    if (found == arcs.end())
        throw kw::Error("no arc " + id);
    return *found;
}

bool side_level(const Arc &arc, const std::string &pin)
{
    for (const auto &[name, level] : arc.side)
        if (name == pin)
            return level;
    throw kw::Error("arc " + arc.id() + " has no side pin " + pin);
}

std::vector<std::string> ids_of(const std::vector<Arc> &arcs)
{
    std::vector<std::string> ids;
    for (const Arc &arc : arcs)
        ids.push_back(arc.id());
    return ids;
}

}  // namespace

// ======================================================================
// Function parser
// ======================================================================

TEST(Function, AndBindsTighterThanXor)
{
    // and first gives 1 here, xor first gives 0
    EXPECT_TRUE(eval("A^B&C", {{"A", true}, {"B", false}, {"C", false}}));
    EXPECT_TRUE(eval("C&B^A", {{"A", true}, {"B", false}, {"C", false}}));
    // and first gives 1 here, xor first gives 0
    EXPECT_TRUE(eval("A&B^C", {{"A", false}, {"B", false}, {"C", true}}));

    expect_truth_table("A^B&C", {"A", "B", "C"}, [](auto &l) { return l.at("A") != (l.at("B") && l.at("C")); });
    expect_truth_table("A&B^C", {"A", "B", "C"}, [](auto &l) { return (l.at("A") && l.at("B")) != l.at("C"); });
}

TEST(Function, XorBindsTighterThanOr)
{
    // xor first gives 1 here, or first gives 0
    EXPECT_TRUE(eval("A|B^C", {{"A", true}, {"B", false}, {"C", true}}));
    EXPECT_TRUE(eval("A^B|C", {{"A", true}, {"B", false}, {"C", true}}));

    expect_truth_table("A|B^C", {"A", "B", "C"}, [](auto &l) { return l.at("A") || (l.at("B") != l.at("C")); });
    expect_truth_table("A^B|C", {"A", "B", "C"}, [](auto &l) { return (l.at("A") != l.at("B")) || l.at("C"); });
}

TEST(Function, AndBindsTighterThanOr)
{
    EXPECT_TRUE(eval("A|B&C", {{"A", true}, {"B", false}, {"C", false}}));
    EXPECT_TRUE(eval("A&B|C", {{"A", false}, {"B", false}, {"C", true}}));
    expect_truth_table("A+B*C", {"A", "B", "C"}, [](auto &l) { return l.at("A") || (l.at("B") && l.at("C")); });
}

TEST(Function, PrefixNotBindsTighterThanAnd)
{
    // (!A)&B is 0 here, !(A&B) would be 1
    EXPECT_FALSE(eval("!A&B", {{"A", false}, {"B", false}}));
    expect_truth_table("!A&B", {"A", "B"}, [](auto &l) { return !l.at("A") && l.at("B"); });
    expect_truth_table("!!A", {"A"}, [](auto &l) { return l.at("A"); });
    expect_truth_table("!(A|B)", {"A", "B"}, [](auto &l) { return !(l.at("A") || l.at("B")); });
}

TEST(Function, PostfixNot)
{
    expect_truth_table("A'", {"A"}, [](auto &l) { return !l.at("A"); });
    expect_truth_table("A''", {"A"}, [](auto &l) { return l.at("A"); });
    expect_truth_table("(A|B)'", {"A", "B"}, [](auto &l) { return !(l.at("A") || l.at("B")); });
    expect_truth_table("A'&B", {"A", "B"}, [](auto &l) { return !l.at("A") && l.at("B"); });
    expect_truth_table("A' | B", {"A", "B"}, [](auto &l) { return !l.at("A") || l.at("B"); });
}

TEST(Function, Juxtaposition)
{
    expect_truth_table("A B", {"A", "B"}, [](auto &l) { return l.at("A") && l.at("B"); });
    expect_truth_table("A !B", {"A", "B"}, [](auto &l) { return l.at("A") && !l.at("B"); });
    expect_truth_table("A'B", {"A", "B"}, [](auto &l) { return !l.at("A") && l.at("B"); });
    expect_truth_table("(A)(B)", {"A", "B"}, [](auto &l) { return l.at("A") && l.at("B"); });
    expect_truth_table("A B|C", {"A", "B", "C"}, [](auto &l) { return (l.at("A") && l.at("B")) || l.at("C"); });

    // juxtaposed and binds tighter than xor
    EXPECT_TRUE(eval("A B^C", {{"A", false}, {"B", false}, {"C", true}}));
    EXPECT_TRUE(eval("C^A B", {{"A", false}, {"B", false}, {"C", true}}));
}

TEST(Function, ConstantsAndSpacing)
{
    EXPECT_TRUE(eval("1", {}));
    EXPECT_FALSE(eval("0", {}));
    EXPECT_TRUE(eval("!0", {}));
    expect_truth_table("A&1", {"A"}, [](auto &l) { return l.at("A"); });
    expect_truth_table("A|0", {"A"}, [](auto &l) { return l.at("A"); });
    expect_truth_table("1^A", {"A"}, [](auto &l) { return !l.at("A"); });
    expect_truth_table("  !( A1 &\tb_2 )  ", {"A1", "b_2"}, [](auto &l) { return !(l.at("A1") && l.at("b_2")); });
    expect_truth_table("A^B^C", {"A", "B", "C"}, [](auto &l) { return (l.at("A") != l.at("B")) != l.at("C"); });
}

TEST(Function, PinsAndText)
{
    Function function = Function::parse("C&A|!A^B");
    EXPECT_EQ(function.pins(), (std::vector<std::string>{"A", "B", "C"}));
    EXPECT_EQ(function.text(), "C&A|!A^B");
    EXPECT_TRUE(Function::parse("1|0").pins().empty());
}

TEST(Function, GarbledTextThrowsNamingIt)
{
    const std::vector<std::string> garbled = {
        "",    "   ", "(A&B", "A&B)", "A&",  "&A", "A|", "A||B", "A$B", "'A",
        "()",  "2",   "10",   "1A",   "A^",  "!(", "A!", "A-B",  "A&(B|)", "((A)",
    };
    for (const std::string &text : garbled) {
        std::string message = error_of([&] { Function::parse(text); });
        expect_mentions(message, {"\"" + text + "\""});
    }
    expect_mentions(error_of([] { Function::parse("(A&B"); }), {"unmatched '('", "column 1"});
    expect_mentions(error_of([] { Function::parse("A&B)"); }), {"unmatched ')'", "column 4"});
    expect_mentions(error_of([] { Function::parse("A$B"); }), {"'$'"});
}

TEST(Function, UnboundPinThrows)
{
    Function function = Function::parse("A&B");
    expect_mentions(error_of([&] { function.eval({{"A", true}}); }), {"A&B", "pin B"});
    // the left side alone would settle the result
    expect_mentions(error_of([&] { function.eval({{"A", false}}); }), {"pin B"});
    expect_mentions(error_of([] { Function::parse("A|B").eval({{"A", true}}); }), {"pin B"});
    expect_mentions(error_of([] { Function().eval({}); }), {"not parsed"});
}

// ======================================================================
// Catalogue file
// ======================================================================

TEST(Catalogue, ReadsSevenCellsInOrder)
{
    std::vector<CellSpec> cells = kw::read_catalogue(catalogue_path());
    std::vector<std::string> names;
    for (const CellSpec &cell : cells)
        names.push_back(cell.name);
    EXPECT_EQ(names, (std::vector<std::string>{"inv_1", "nand3_2", "a221oi_1", "mux2i_1", "xnor2_1", "fa_1", "buf_8"}));

    const std::map<std::string, std::vector<std::string>> inputs = {
        {"inv_1", {"A"}},
        {"nand3_2", {"A", "B", "C"}},
        {"a221oi_1", {"A1", "A2", "B1", "B2", "C1"}},
        {"mux2i_1", {"A0", "A1", "S"}},
        {"xnor2_1", {"A", "B"}},
        {"fa_1", {"A", "B", "CIN"}},
        {"buf_8", {"A"}},
    };
    const std::map<std::string, std::vector<std::string>> outputs = {
        {"inv_1", {"Y"}}, {"nand3_2", {"Y"}}, {"a221oi_1", {"Y"}}, {"mux2i_1", {"Y"}},
        {"xnor2_1", {"Y"}}, {"fa_1", {"COUT", "SUM"}}, {"buf_8", {"X"}},
    };
    const std::map<std::string, double> drive = {
        {"inv_1", 6}, {"nand3_2", 6}, {"a221oi_1", 10}, {"mux2i_1", 10}, {"xnor2_1", 10}, {"fa_1", 10}, {"buf_8", 1},
    };
    const std::map<std::string, bool> conditional = {
        {"inv_1", false}, {"nand3_2", false}, {"a221oi_1", false}, {"mux2i_1", true},
        {"xnor2_1", true}, {"fa_1", true},   {"buf_8", false},
    };

    for (const CellSpec &cell : cells) {
        EXPECT_EQ(cell.inputs, inputs.at(cell.name)) << cell.name;
        std::vector<std::string> pins;
        for (const auto &output : cell.outputs)
            pins.push_back(output.first);
        EXPECT_EQ(pins, outputs.at(cell.name)) << cell.name;
        EXPECT_DOUBLE_EQ(cell.prior_kohm, drive.at(cell.name)) << cell.name;
        EXPECT_EQ(cell.conditional, conditional.at(cell.name)) << cell.name;
        EXPECT_EQ(cell.netlist, "extracted") << cell.name;
        EXPECT_EQ(cell.reference_benches, cell.name == "inv_1" || cell.name == "buf_8" || cell.name == "xnor2_1") << cell.name;
    }
    EXPECT_EQ(kw::find_cell(cells, "a221oi_1").full_name(), "sky130_fd_sc_hd__a221oi_1");
}

TEST(Catalogue, FunctionsMatchTheKitLiberty)
{
    // function strings as written in the kit's Liberty (tt_025C_1v80)
    const std::map<std::string, std::string> kit = {
        {"inv_1/Y", "(!A)"},
        {"nand3_2/Y", "(!A) | (!B) | (!C)"},
        {"a221oi_1/Y", "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"},
        {"mux2i_1/Y", "(!A0&!S) | (!A1&S)"},
        {"xnor2_1/Y", "(!A&!B) | (A&B)"},
        {"fa_1/COUT", "(A&B) | (A&CIN) | (B&CIN)"},
        {"fa_1/SUM", "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"},
        {"buf_8/X", "(A)"},
    };

    std::size_t compared = 0;
    for (const CellSpec &cell : kw::read_catalogue(catalogue_path())) {
        for (const auto &[pin, function] : cell.outputs) {
            Function reference = Function::parse(kit.at(cell.name + "/" + pin));
            expect_truth_table(function.text(), cell.inputs, [&](auto &l) { return reference.eval(l); });
            ++compared;
        }
    }
    EXPECT_EQ(compared, kit.size());
}

TEST(Catalogue, FindCell)
{
    std::vector<CellSpec> cells = kw::read_catalogue(catalogue_path());
    EXPECT_EQ(kw::find_cell(cells, "xnor2_1").inputs, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(error_of([&] { kw::find_cell(cells, "nand9_1"); }), "unknown cell nand9_1");
    EXPECT_EQ(error_of([] { kw::find_cell({}, "inv_1"); }), "unknown cell inv_1");
}

TEST(Catalogue, InputLimit)
{
    std::vector<CellSpec> cells = kw::read_catalogue(catalogue_case("inputs_8.toml"));
    ASSERT_EQ(cells.size(), 1u);
    EXPECT_EQ(cells[0].netlist, "cells/and8_1.spice");
    EXPECT_DOUBLE_EQ(cells[0].prior_kohm, 0.5);

    std::vector<Arc> arcs = kw::enumerate_arcs(cells[0]);
    ASSERT_EQ(arcs.size(), 8u);
    for (const Arc &arc : arcs) {
        EXPECT_TRUE(arc.positive) << arc.id();
        EXPECT_EQ(arc.side.size(), 7u);
        for (const auto &side : arc.side)
            EXPECT_TRUE(side.second) << arc.id();
    }

    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("inputs_9.toml")); }),
                    {"inputs_9.toml", "line 7", "cell and9_1", "9 inputs"});
}

TEST(Catalogue, MissingFile)
{
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("does_not_exist.toml")); }),
                    {"does_not_exist.toml", "cannot open"});
}

TEST(Catalogue, GarbledToml)
{
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("garbled.toml")); }), {"garbled.toml", "line 7"});
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("no_cells.toml")); }), {"no_cells.toml", "no [[cell]]"});
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("wrong_type.toml")); }),
                    {"wrong_type.toml", "cell inv_1", "'inputs' must be an array"});
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("unknown_key.toml")); }),
                    {"unknown_key.toml", "line 9", "cell mux2i_1", "conditonal"});
}

TEST(Catalogue, CellWithoutInputsOrOutputs)
{
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("no_inputs.toml")); }),
                    {"no_inputs.toml", "cell inv_1", "no inputs"});
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("no_outputs.toml")); }),
                    {"no_outputs.toml", "cell inv_1", "missing 'outputs'"});
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("empty_outputs.toml")); }),
                    {"empty_outputs.toml", "cell inv_1", "no outputs"});
}

TEST(Catalogue, BadFunctions)
{
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("unknown_pin.toml")); }),
                    {"unknown_pin.toml", "line 8", "cell nand3_2", "names D", "not an input"});
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("bad_function.toml")); }),
                    {"bad_function.toml", "cell nand3_2", "\"!(A&B&C\"", "unmatched '('"});
}

TEST(Catalogue, DuplicatesAndBadValues)
{
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("duplicate_cell.toml")); }),
                    {"duplicate_cell.toml", "line 19", "cell inv_1", "duplicate cell"});
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("duplicate_input.toml")); }),
                    {"duplicate_input.toml", "cell nand3_2", "input A listed twice"});
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("output_is_input.toml")); }),
                    {"output_is_input.toml", "cell inv_1", "also an input"});
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("zero_drive.toml")); }),
                    {"zero_drive.toml", "cell inv_1", "'prior_kohm' must be positive"});
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("absolute_netlist.toml")); }),
                    {"absolute_netlist.toml", "cell inv_1", "relative to the project root"});
    expect_mentions(error_of([] { kw::read_catalogue(catalogue_case("reference_not_bool.toml")); }),
                    {"reference_not_bool.toml", "cell inv_1", "'reference_benches' must be true or false"});
}

// ======================================================================
// Arc enumeration
// ======================================================================

TEST(Arcs, StateCounts)
{
    const std::map<std::string, std::size_t> expected = {
        {"inv_1", 1}, {"nand3_2", 3}, {"a221oi_1", 21}, {"mux2i_1", 6}, {"xnor2_1", 4}, {"fa_1", 18}, {"buf_8", 1},
    };
    std::size_t total = 0;
    for (const CellSpec &cell : kw::read_catalogue(catalogue_path())) {
        std::size_t count = kw::enumerate_arcs(cell).size();
        EXPECT_EQ(count, expected.at(cell.name)) << cell.name;
        total += count;
    }
    EXPECT_EQ(total, 54u);
}

TEST(Arcs, SingleInputCells)
{
    std::vector<Arc> inverter = arcs_of("inv_1");
    ASSERT_EQ(inverter.size(), 1u);
    EXPECT_FALSE(inverter[0].positive);
    EXPECT_EQ(inverter[0].cell, "inv_1");
    EXPECT_EQ(inverter[0].id(), "A-Y");
    EXPECT_EQ(inverter[0].when(), "");

    std::vector<Arc> buffer = arcs_of("buf_8");
    ASSERT_EQ(buffer.size(), 1u);
    EXPECT_TRUE(buffer[0].positive);
    EXPECT_EQ(buffer[0].id(), "A-X");
}

TEST(Arcs, Nand3AllNegativeWithSidesHigh)
{
    std::vector<Arc> arcs = arcs_of("nand3_2");
    EXPECT_EQ(ids_of(arcs), (std::vector<std::string>{"A-Y-B=1,C=1", "B-Y-A=1,C=1", "C-Y-A=1,B=1"}));
    for (const Arc &arc : arcs)
        EXPECT_FALSE(arc.positive) << arc.id();
    EXPECT_EQ(arcs[1].when(), "A&C");
}

TEST(Arcs, A221oiStatesAndOrder)
{
    std::vector<Arc> arcs = arcs_of("a221oi_1");
    std::map<std::string, int> per_input;
    for (const Arc &arc : arcs) {
        EXPECT_FALSE(arc.positive) << arc.id();
        ++per_input[arc.related];
    }
    EXPECT_EQ(per_input, (std::map<std::string, int>{{"A1", 3}, {"A2", 3}, {"B1", 3}, {"B2", 3}, {"C1", 9}}));

    ASSERT_GE(arcs.size(), 3u);
    EXPECT_EQ(arcs[0].id(), "A1-Y-A2=1,B1=0,B2=0,C1=0");
    EXPECT_EQ(arcs[1].id(), "A1-Y-A2=1,B1=0,B2=1,C1=0");
    EXPECT_EQ(arcs[2].id(), "A1-Y-A2=1,B1=1,B2=0,C1=0");
    EXPECT_EQ(arcs[0].when(), "A2&!B1&!B2&!C1");
    EXPECT_EQ(arcs[1].when(), "A2&!B1&B2&!C1");
    EXPECT_EQ(arcs.back().id(), "C1-Y-A1=1,A2=0,B1=1,B2=0");
}

TEST(Arcs, Mux2iSense)
{
    std::vector<Arc> arcs = arcs_of("mux2i_1");
    EXPECT_EQ(ids_of(arcs), (std::vector<std::string>{"A0-Y-A1=0,S=0", "A0-Y-A1=1,S=0", "A1-Y-A0=0,S=1",
                                                       "A1-Y-A0=1,S=1", "S-Y-A0=0,A1=1", "S-Y-A0=1,A1=0"}));
    for (const Arc &arc : arcs) {
        if (arc.related != "S") {
            EXPECT_FALSE(arc.positive) << arc.id();
        }
    }

    const Arc &rising_select = arc_by_id(arcs, "S-Y-A0=1,A1=0");
    EXPECT_TRUE(rising_select.positive);
    EXPECT_EQ(rising_select.when(), "A0&!A1");

    const Arc &falling_select = arc_by_id(arcs, "S-Y-A0=0,A1=1");
    EXPECT_FALSE(falling_select.positive);
    EXPECT_EQ(falling_select.when(), "!A0&A1");
}

TEST(Arcs, Xnor2Sense)
{
    std::vector<Arc> arcs = arcs_of("xnor2_1");
    ASSERT_EQ(arcs.size(), 4u);
    EXPECT_TRUE(arc_by_id(arcs, "A-Y-B=1").positive);
    EXPECT_FALSE(arc_by_id(arcs, "A-Y-B=0").positive);
    EXPECT_TRUE(arc_by_id(arcs, "B-Y-A=1").positive);
    EXPECT_FALSE(arc_by_id(arcs, "B-Y-A=0").positive);
    EXPECT_EQ(arc_by_id(arcs, "A-Y-B=0").when(), "!B");
}

TEST(Arcs, FullAdderSense)
{
    std::vector<Arc> arcs = arcs_of("fa_1");
    ASSERT_EQ(arcs.size(), 18u);

    // carry states come first, then sum states
    for (std::size_t i = 0; i < arcs.size(); ++i)
        EXPECT_EQ(arcs[i].output, i < 6 ? "COUT" : "SUM") << arcs[i].id();

    int carry = 0;
    int sum = 0;
    for (const Arc &arc : arcs) {
        ASSERT_EQ(arc.side.size(), 2u);
        bool others_equal = arc.side[0].second == arc.side[1].second;
        if (arc.output == "COUT") {
            ++carry;
            EXPECT_TRUE(arc.positive) << arc.id();
            EXPECT_FALSE(others_equal) << arc.id();
        } else {
            ++sum;
            EXPECT_EQ(arc.positive, others_equal) << arc.id();
        }
    }
    EXPECT_EQ(carry, 6);
    EXPECT_EQ(sum, 12);

    EXPECT_EQ(arcs[0].id(), "A-COUT-B=0,CIN=1");
    EXPECT_EQ(arcs[0].when(), "!B&CIN");
    EXPECT_EQ(side_level(arc_by_id(arcs, "CIN-SUM-A=1,B=1"), "B"), true);
    EXPECT_TRUE(arc_by_id(arcs, "CIN-SUM-A=1,B=1").positive);
    EXPECT_FALSE(arc_by_id(arcs, "CIN-SUM-A=0,B=1").positive);
}

TEST(Arcs, InsensitiveInputsGiveNoState)
{
    CellSpec cell;
    cell.name = "partial";
    cell.inputs = {"A", "B"};
    cell.outputs.emplace_back("Y", Function::parse("A"));
    cell.outputs.emplace_back("Z", Function::parse("1"));

    std::vector<Arc> arcs = kw::enumerate_arcs(cell);
    EXPECT_EQ(ids_of(arcs), (std::vector<std::string>{"A-Y-B=0", "A-Y-B=1"}));
}

TEST(Arcs, HandBuiltCellChecks)
{
    CellSpec wide;
    wide.name = "wide";
    std::string text;
    for (char pin = 'A'; pin < 'A' + 9; ++pin) {
        wide.inputs.emplace_back(1, pin);
        text += (text.empty() ? "" : "|") + std::string(1, pin);
    }
    wide.outputs.emplace_back("Y", Function::parse(text));
    expect_mentions(error_of([&] { kw::enumerate_arcs(wide); }), {"cell wide", "9 inputs"});

    wide.inputs.pop_back();
    wide.outputs[0].second = Function::parse(text.substr(0, text.size() - 2));
    EXPECT_EQ(kw::enumerate_arcs(wide).size(), 8u);

    CellSpec stray;
    stray.name = "stray";
    stray.inputs = {"A"};
    stray.outputs.emplace_back("Y", Function::parse("A&B"));
    expect_mentions(error_of([&] { kw::enumerate_arcs(stray); }), {"cell stray", "names B"});
}

TEST(Arcs, WhenAndIdOfHandBuiltArc)
{
    Arc arc;
    arc.related = "A1";
    arc.output = "Y";
    arc.side = {{"A2", true}, {"B1", false}, {"B2", true}};
    EXPECT_EQ(arc.when(), "A2&!B1&B2");
    EXPECT_EQ(arc.id(), "A1-Y-A2=1,B1=0,B2=1");
}

TEST(Arcs, SdfCondInPortOrder)
{
    Arc one;
    one.related = "A";
    one.output = "Y";
    one.side = {{"B", false}};
    EXPECT_EQ(one.sdf_cond(), "B == 1'b0");

    Arc two;
    two.related = "A";
    two.output = "SUM";
    two.side = {{"B", true}, {"CIN", false}};
    EXPECT_EQ(two.sdf_cond(), "B == 1'b1 && CIN == 1'b0");

    two.side = {{"B", false}, {"CIN", true}};
    EXPECT_EQ(two.sdf_cond(), "B == 1'b0 && CIN == 1'b1");

    Arc none;
    none.related = "A";
    none.output = "Y";
    EXPECT_EQ(none.sdf_cond(), "");
}

TEST(FindStateEdge, KnownStateEdgeGivesItsCell) {
    auto cells = kw::read_catalogue(catalogue_path());
    EXPECT_EQ(kw::find_state_edge(cells, "fa_1", "B-COUT-A=0,CIN=1", "fall").name, "fa_1");
    EXPECT_EQ(kw::find_state_edge(cells, "inv_1", "A-Y", "rise").name, "inv_1");
}

TEST(FindStateEdge, UnknownCellArcOrEdgeThrows) {
    auto cells = kw::read_catalogue(catalogue_path());
    kw_test::expect_mentions(error_of([&] { kw::find_state_edge(cells, "nokit_1", "A-Y", "rise"); }),
                             {"the catalogue has no cell nokit_1"});
    // COUT is high whatever B does while A and CIN are both high
    kw_test::expect_mentions(error_of([&] { kw::find_state_edge(cells, "fa_1", "B-COUT-A=1,CIN=1", "rise"); }),
                             {"fa_1 has no arc B-COUT-A=1,CIN=1"});
    kw_test::expect_mentions(error_of([&] { kw::find_state_edge(cells, "inv_1", "A-Y", "up"); }),
                             {"output edge must be rise or fall"});
}
