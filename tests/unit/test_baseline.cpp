// ----------------------------------------------------------------------
// test_baseline.cpp    Unit tests of the baseline files
// ----------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>

#include "common/error.hpp"
#include "common/project.hpp"
#include "watch/baseline.hpp"
#include "support.hpp"

namespace {

using kw::Json;
using kw_test::error_of;
using kw_test::expect_mentions;
using kw_test::nand_rise;

const std::string nand_fall = "nand3_2/A-Y-B=1,C=1/fall";

kw::WatchList case_watch() {
    kw::WatchList watch;
    watch.path = "cells/watch.toml";
    watch.cells = {{"nand3_2", {40, 400, 8}}, {"inv_1", {40, 400, 8}}};
    watch.arcs = {{"nand3_2", "A-Y-B=1,C=1"}, {"inv_1", "A-Y"}};
    return watch;
}

std::string baseline_case() { return kw_test::case_file("watch", "baseline_tt.json"); }

// index of a state-edge in the case file's list
std::size_t entry_of(const Json &document, const std::string &name) {
    const Json &list = document.at("state_edges");
    for (std::size_t i = 0; i < list.size(); ++i) {
        const Json &entry = list[i];
        if (entry.at("cell").get<std::string>() + "/" + entry.at("arc").get<std::string>() + "/" +
                entry.at("output_edge").get<std::string>() ==
            name)
            return i;
    }
    ADD_FAILURE() << name << " is not in the case file";
    return 0;
}

}  // namespace

// ----------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------
TEST(Baseline, CaseFileReadsInWatchOrder) {
    kw::WatchValues values = kw::read_baseline(baseline_case(), case_watch(), "tt");
    EXPECT_EQ(values.condition, "tt");
    EXPECT_EQ(values.tau_ps, 10.877);
    EXPECT_EQ(values.p_inv, 0.824);
    ASSERT_EQ(values.edges.size(), 4u);
    EXPECT_EQ(values.edges[0].edge.name(), nand_rise);
    EXPECT_EQ(values.edges[1].edge.name(), nand_fall);
    EXPECT_EQ(values.edges[2].edge.name(), "inv_1/A-Y/rise");
    EXPECT_EQ(values.edges[3].edge.name(), "inv_1/A-Y/fall");
    EXPECT_EQ(values.edges[0].delay_ps, 41.2);
    EXPECT_EQ(values.edges[0].input_edge, "fall");
    EXPECT_EQ(values.edges[1].k, 0.131);
    EXPECT_EQ(values.edges[3].sense, "negative_unate");
}

TEST(Baseline, WrittenValuesReadBackExactly) {
    kw::WatchValues values = kw::read_baseline(baseline_case(), case_watch(), "tt");
    values.tau_ps = 0.1 + 0.2;
    values.p_inv = 1.0 / 3.0;
    values.edges[0].g = std::nextafter(1.34, 2.0);
    values.edges[1].k = -1e-17;
    values.edges[2].delay_ps = 31.5 * (1 + 1e-15);
    values.edges[3].form = "two-stage";
    values.edges[3].cin_ff = 2.0560000000000005;

    kw_test::Scratch scratch("baseline_round_trip");
    Json document = kw::values_json(values, "make baseline (kornerwatch baseline --condition tt)");
    EXPECT_EQ(document.at("generated_by").get<std::string>(), "make baseline (kornerwatch baseline --condition tt)");
    EXPECT_TRUE(document.at("commit").is_string());
    kw::write_json(scratch.path("tt.json"), document);

    kw::WatchValues back = kw::read_baseline(scratch.path("tt.json"), case_watch(), "tt");
    EXPECT_EQ(back.tau_ps, values.tau_ps);
    EXPECT_EQ(back.p_inv, values.p_inv);
    ASSERT_EQ(back.edges.size(), values.edges.size());
    for (std::size_t i = 0; i < values.edges.size(); ++i) {
        const kw::EdgeValues &a = values.edges[i];
        const kw::EdgeValues &b = back.edges[i];
        EXPECT_EQ(b.edge.name(), a.edge.name());
        EXPECT_EQ(b.input_edge, a.input_edge);
        EXPECT_EQ(b.sense, a.sense);
        EXPECT_EQ(b.form, a.form);
        EXPECT_EQ(b.g, a.g);
        EXPECT_EQ(b.p, a.p);
        EXPECT_EQ(b.k, a.k);
        EXPECT_EQ(b.cin_ff, a.cin_ff);
        EXPECT_EQ(b.delay_ps, a.delay_ps);
        EXPECT_EQ(b.slew_ps, a.slew_ps);
    }
}

TEST(Baseline, NonFiniteValueIsNotWritten) {
    kw::WatchValues values = kw::read_baseline(baseline_case(), case_watch(), "tt");
    values.edges[1].slew_ps = std::numeric_limits<double>::quiet_NaN();
    expect_mentions(error_of([&] { kw::values_json(values, "test"); }), {"tt", nand_fall, "slew_ps"});
}

// ----------------------------------------------------------------------
// Bad files
// ----------------------------------------------------------------------
TEST(Baseline, MissingGarbledAndTruncatedFilesThrow) {
    kw_test::Scratch scratch("baseline_garbled");
    expect_mentions(error_of([&] { kw::read_baseline(scratch.path("none.json"), case_watch(), "tt"); }),
                    {"none.json", "no such file"});

    std::string text = kw::read_file(baseline_case());
    std::string garbled = text;
    garbled.replace(garbled.find("\"p_inv\":"), 8, "\"p_inv\" 0.824,");
    kw::write_file(scratch.path("garbled.json"), garbled);
    expect_mentions(error_of([&] { kw::read_baseline(scratch.path("garbled.json"), case_watch(), "tt"); }),
                    {"garbled.json", "parse error"});

    kw::write_file(scratch.path("half.json"), text.substr(0, text.size() / 2));
    expect_mentions(error_of([&] { kw::read_baseline(scratch.path("half.json"), case_watch(), "tt"); }),
                    {"half.json", "parse error"});

    kw::write_file(scratch.path("list.json"), "[1, 2]\n");
    expect_mentions(error_of([&] { kw::read_baseline(scratch.path("list.json"), case_watch(), "tt"); }),
                    {"list.json", "not a JSON object"});
}

TEST(Baseline, StateEdgeListMustMatchTheWatchList) {
    kw_test::Scratch scratch("baseline_edges");
    const Json good = kw::read_json(baseline_case());
    auto read = [&](const Json &document) {
        kw::write_json(scratch.path("tt.json"), document);
        return error_of([&] { kw::read_baseline(scratch.path("tt.json"), case_watch(), "tt"); });
    };

    Json lacking = good;
    lacking["state_edges"].erase(entry_of(good, nand_fall));
    expect_mentions(read(lacking), {"tt.json", nand_fall, "missing"});

    Json extra = good;
    Json other = good["state_edges"][entry_of(good, nand_fall)];
    other["arc"] = "B-Y-A=1,C=1";
    extra["state_edges"].push_back(other);
    expect_mentions(read(extra), {"tt.json", "nand3_2/B-Y-A=1,C=1/fall", "not on the watch list", "cells/watch.toml"});

    Json repeated = good;
    repeated["state_edges"].push_back(good["state_edges"][entry_of(good, nand_rise)]);
    expect_mentions(read(repeated), {"tt.json", nand_rise, "listed twice"});
}

TEST(Baseline, WrongConditionThrows) {
    expect_mentions(error_of([&] { kw::read_baseline(baseline_case(), case_watch(), "ss"); }),
                    {"baseline_tt.json", "condition tt, not ss"});
}

TEST(Baseline, BadKeysAndValuesNameTheStateEdge) {
    kw_test::Scratch scratch("baseline_values");
    const Json good = kw::read_json(baseline_case());
    const std::size_t fall = entry_of(good, nand_fall);
    auto read = [&](const Json &document) {
        kw::write_json(scratch.path("tt.json"), document);
        return error_of([&] { kw::read_baseline(scratch.path("tt.json"), case_watch(), "tt"); });
    };

    struct Case {
        std::string key;
        Json value;      // null erases the key
        std::string fragment;
    };
    const Case cases[] = {{"k", Json(), "lacks key k"},
                          {"g", "1.21", "g is not a number"},
                          {"delay_ps", Json(std::numeric_limits<double>::quiet_NaN()), "delay_ps is not a number"},
                          {"sense", "non_unate", "sense is non_unate"},
                          {"form", "three-stage", "form is three-stage"},
                          {"input_edge", "up", "input_edge is up"},
                          {"slack", 1.0, "unknown key slack"}};
    for (const auto &c : cases) {
        Json document = good;
        if (c.value.is_null())
            document["state_edges"][fall].erase(c.key);
        else
            document["state_edges"][fall][c.key] = c.value;
        std::string message = read(document);
        EXPECT_NE(message.find("tt.json"), std::string::npos) << c.key << ": " << message;
        EXPECT_NE(message.find(nand_fall), std::string::npos) << c.key << ": " << message;
        EXPECT_NE(message.find(c.fragment), std::string::npos) << c.key << ": " << message;
    }
}

TEST(Baseline, BadInverterValuesThrow) {
    kw_test::Scratch scratch("baseline_inverter");
    const Json good = kw::read_json(baseline_case());
    auto read = [&](const Json &document) {
        kw::write_json(scratch.path("tt.json"), document);
        return error_of([&] { kw::read_baseline(scratch.path("tt.json"), case_watch(), "tt"); });
    };

    Json zero = good;
    zero["tau_ps"] = 0.0;
    expect_mentions(read(zero), {"tt.json", "tau_ps is not positive"});

    Json null = good;
    null["p_inv"] = nullptr;
    expect_mentions(read(null), {"tt.json", "p_inv is not a number"});

    Json lacking = good;
    lacking.erase("commit");
    expect_mentions(read(lacking), {"tt.json", "lacks key commit"});

    std::string text = kw::read_file(baseline_case());
    text.replace(text.find("10.877"), 6, "1e999");
    kw::write_file(scratch.path("overflow.json"), text);
    expect_mentions(error_of([&] { kw::read_baseline(scratch.path("overflow.json"), case_watch(), "tt"); }),
                    {"overflow.json", "1e999"});
}
