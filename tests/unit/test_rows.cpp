// ----------------------------------------------------------------------
// test_rows.cpp    Committed row files and their pending rows
// ----------------------------------------------------------------------
#include "common/pending.hpp"
#include "common/rows.hpp"

#include "common/error.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "support.hpp"

namespace {

using kw_test::error_of;
using kw_test::case_file;
using kw_test::expect_mentions;

const std::vector<std::string> edge_keys = {"cell", "worst"};

// ======================================================================
// Row files
// ======================================================================

TEST(ReadRows, RowsInFileOrder) {
    auto rows = kw::read_rows(case_file("rows", "good.toml"), "edge", edge_keys);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0]["cell"].value<std::string>(), "fa_1");
    EXPECT_EQ(rows[1]["cell"].value<std::string>(), "xnor2_1");
    EXPECT_DOUBLE_EQ(*rows[1]["worst"].value<double>(), 1.5);
    EXPECT_TRUE(kw::read_rows(case_file("rows", "empty.toml"), "edge", edge_keys).empty());
}

TEST(ReadRows, BadFilesNameThemselves) {
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"absent.toml", "no such file"},
        {"garbled.toml", "garbled.toml"},
        {"stray_key.toml", "unknown key note"},
        {"not_tables.toml", "[[edge]] is not a table"},
        {"not_array.toml", "edge is not an array of tables"},
        {"unknown_row_key.toml", "unknown key error in a [[edge]] row"}};
    for (const auto &[name, fragment] : cases) {
        SCOPED_TRACE(name);
        expect_mentions(error_of([&] { kw::read_rows(case_file("rows", name), "edge", edge_keys); }),
                        {name, fragment});
    }
}

// ======================================================================
// Pending rows
// ======================================================================

TEST(PendingKeys, KeysUnderThePrefixInFileOrder) {
    auto keys = kw::pending_keys(case_file("pending", "good"), "miss:left-out:");
    ASSERT_EQ(keys.size(), 2u);
    EXPECT_EQ(keys[0], "miss:left-out:fa_1/B-COUT-A=0,CIN=1/fall");
    EXPECT_EQ(keys[1], "miss:left-out:xnor2_1/B-Y-A=1/fall");
    EXPECT_EQ(kw::pending_keys(case_file("pending", "good"), "miss:effort:").size(), 1u);
    EXPECT_TRUE(kw::pending_keys(case_file("pending", "good"), "miss:unseen:").empty());
}

TEST(PendingKeys, MissingFileOrRowWithoutReasonThrows) {
    expect_mentions(error_of([] { kw::pending_keys(case_file("pending", "absent"), "miss:"); }),
                    {"absent", "no such file"});
    expect_mentions(error_of([] { kw::pending_keys(case_file("pending", "no_reason"), "miss:left-out:"); }),
                    {"no_reason", "gives no reason"});
}

TEST(CheckPending, ListAndRowsAgreeInEitherOrder) {
    std::string path = case_file("pending", "good");
    EXPECT_NO_THROW(kw::check_pending(path, "miss:left-out:", {"fa_1/B-COUT-A=0,CIN=1/fall", "xnor2_1/B-Y-A=1/fall"}));
    EXPECT_NO_THROW(kw::check_pending(path, "miss:left-out:", {"xnor2_1/B-Y-A=1/fall", "fa_1/B-COUT-A=0,CIN=1/fall"}));
    EXPECT_NO_THROW(kw::check_pending(path, "miss:effort:", {"xnor2_1/B-Y-A=0/fall"}));
}

TEST(CheckPending, ListedItemWithoutRowThrows) {
    std::string message = error_of([] {
        kw::check_pending(case_file("pending", "good"), "miss:left-out:",
                          {"fa_1/B-COUT-A=0,CIN=1/fall", "xnor2_1/B-Y-A=1/fall", "fa_1/CIN-SUM-A=0,B=0/fall"});
    });
    expect_mentions(message, {"good", "no row miss:left-out:fa_1/CIN-SUM-A=0,B=0/fall"});
}

TEST(CheckPending, RowWithoutListedItemThrows) {
    std::string message = error_of(
        [] { kw::check_pending(case_file("pending", "good"), "miss:left-out:", {"fa_1/B-COUT-A=0,CIN=1/fall"}); });
    expect_mentions(message, {"miss:left-out:xnor2_1/B-Y-A=1/fall", "stands behind no listed item"});
    EXPECT_NE(error_of([] { kw::check_pending(case_file("pending", "good"), "miss:effort:", {}); }).find("B-Y-A=0"),
              std::string::npos);
}

}  // namespace
