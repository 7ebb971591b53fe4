// ----------------------------------------------------------------------
// test_forms.cpp    Unit tests of the committed form file
// ----------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <string>

#include "catalogue/catalogue.hpp"
#include "common/error.hpp"
#include "fit/forms.hpp"
#include "support.hpp"

namespace fs = std::filesystem;

namespace {

using kw_test::error_of;
using kw_test::expect_mentions;

const std::string kRow = R"([[edge]]
cell      = "buf_8"
arc       = "A-X"
output    = "rise"
form      = "two-stage"
one_stage = 6.668
two_stage = 0.322
)";

}  // namespace

class FormFileTest : public ::testing::Test {
protected:
    fs::path folder;
    std::vector<kw::CellSpec> catalogue;

    void SetUp() override {
        std::string pattern = (fs::temp_directory_path() / "kw-forms-XXXXXX").string();
        ASSERT_NE(mkdtemp(pattern.data()), nullptr);
        folder = pattern;
        catalogue = kw::read_catalogue(std::string(KW_SOURCE_DIR) + "/cells/catalogue.toml");
    }
    void TearDown() override { fs::remove_all(folder); }

    std::string write(const std::string &text) {
        std::string path = (folder / "forms.toml").string();
        std::ofstream(path) << text;
        return path;
    }
};

// ----------------------------------------------------------------------
// Choice
// ----------------------------------------------------------------------
TEST(ChooseForm, CutOfAThirdEachSide) {
    EXPECT_EQ(kw::choose_form(0.9, 0.6), kw::Form::TwoStage);
    EXPECT_EQ(kw::choose_form(0.9, 0.6 * (1 + 1e-9)), kw::Form::OneStage);
    EXPECT_EQ(kw::choose_form(0.9, 0.3), kw::Form::TwoStage);
    EXPECT_EQ(kw::choose_form(0.3, 0.9), kw::Form::OneStage);
    EXPECT_EQ(kw::choose_form(3.0, 1.0), kw::Form::TwoStage);
    EXPECT_EQ(kw::choose_form(1.0, 3.0), kw::Form::OneStage);
    EXPECT_EQ(kw::choose_form(0.0, 0.0), kw::Form::OneStage);
}

// fa_1's B to COUT (A low, CIN high, output fall) gave 1.794 against 1.241 at the first
// library's grid, a cut of 31 percent, and kept the one-stage form that misses
TEST(ChooseForm, OneStageMissTakesAnySmallerTwoStage) {
    EXPECT_EQ(kw::choose_form(1.794, 1.241), kw::Form::TwoStage);
    EXPECT_EQ(kw::choose_form(1.241, 1.794), kw::Form::OneStage);
    EXPECT_EQ(kw::choose_form(1.0 + 1e-9, 0.9), kw::Form::TwoStage);
    EXPECT_EQ(kw::choose_form(1.0, 0.9), kw::Form::OneStage);
    EXPECT_EQ(kw::choose_form(1.5, 1.5 * (1 - 1e-9)), kw::Form::TwoStage);
    EXPECT_EQ(kw::choose_form(1.5, 1.5), kw::Form::OneStage);
}

TEST(ChooseForm, CutOfAThirdAloneEachSide) {
    EXPECT_TRUE(kw::cuts_a_third(1.794, 1.196));
    EXPECT_FALSE(kw::cuts_a_third(1.794, 1.241));
    EXPECT_FALSE(kw::cuts_a_third(1.241, 1.794));
    EXPECT_FALSE(kw::cuts_a_third(0.0, 0.0));
}

TEST(ChooseForm, BadResidualsThrow) {
    EXPECT_THROW(kw::choose_form(std::numeric_limits<double>::quiet_NaN(), 1.0), kw::Error);
    EXPECT_THROW(kw::choose_form(1.0, std::numeric_limits<double>::infinity()), kw::Error);
    EXPECT_THROW(kw::choose_form(-1.0, 0.5), kw::Error);
}

// ----------------------------------------------------------------------
// File
// ----------------------------------------------------------------------
TEST_F(FormFileTest, MissingFileReadsAsAbsent) {
    kw::FormFile file = kw::read_forms((folder / "none.toml").string(), catalogue);
    EXPECT_FALSE(file.present);
    expect_mentions(error_of([&] { kw::form_of(file, "buf_8", "A-X", "rise"); }),
                    {"buf_8 A-X output rise", "none.toml", "does not exist"});
}

TEST_F(FormFileTest, RowIsRead) {
    kw::FormFile file = kw::read_forms(write(kRow), catalogue);
    ASSERT_TRUE(file.present);
    ASSERT_EQ(file.rows.size(), 1u);
    EXPECT_EQ(kw::form_of(file, "buf_8", "A-X", "rise"), kw::Form::TwoStage);
    EXPECT_DOUBLE_EQ(file.rows[0].one_stage_worst, 6.668);
    expect_mentions(error_of([&] { kw::form_of(file, "buf_8", "A-X", "fall"); }),
                    {"buf_8 A-X output fall", "holds no form"});
}

TEST_F(FormFileTest, WrittenTextReadsBack) {
    kw::FormChoice rise{"buf_8", "A-X", "rise", kw::Form::TwoStage, 6.668, 0.322};
    kw::FormChoice fall{"buf_8", "A-X", "fall", kw::Form::OneStage, 0.9, 0.8};
    kw::FormFile file = kw::read_forms(write(kw::forms_text({rise, fall}, "kornerwatch forms")), catalogue);
    ASSERT_EQ(file.rows.size(), 2u);
    EXPECT_EQ(kw::form_of(file, "buf_8", "A-X", "rise"), kw::Form::TwoStage);
    EXPECT_EQ(kw::form_of(file, "buf_8", "A-X", "fall"), kw::Form::OneStage);
    EXPECT_DOUBLE_EQ(file.rows[1].two_stage_worst, 0.8);
}

TEST_F(FormFileTest, UnknownCellOrArcNamesIt) {
    std::string cell = kRow;
    cell.replace(cell.find("buf_8"), 5, "nokit_buf");
    expect_mentions(error_of([&] { kw::read_forms(write(cell), catalogue); }), {"forms.toml", "no cell nokit_buf"});

    std::string arc = kRow;
    arc.replace(arc.find("A-X"), 3, "B-X");
    expect_mentions(error_of([&] { kw::read_forms(write(arc), catalogue); }), {"buf_8 B-X", "no arc B-X"});
}

TEST_F(FormFileTest, GarbledRowsThrow) {
    struct Case {
        std::string from, to, fragment;
    };
    const Case cases[] = {{"\"rise\"", "\"up\"", "rise or fall"},
                          {"\"two-stage\"", "\"three-stage\"", "three-stage"},
                          {"one_stage = 6.668\n", "", "lacks"},
                          {"[[edge]]", "[edge]", "no [[edge]] table"},
                          {"one_stage = 6.668\n", "one_stage = 6.668\nworst = 1.0\n", "unknown key worst"}};
    for (const auto &c : cases) {
        std::string text = kRow;
        text.replace(text.find(c.from), c.from.size(), c.to);
        std::string message = error_of([&] { kw::read_forms(write(text), catalogue); });
        EXPECT_NE(message.find("forms.toml"), std::string::npos) << c.to << ": " << message;
        EXPECT_NE(message.find(c.fragment), std::string::npos) << c.to << ": " << message;
    }
    expect_mentions(error_of([&] { kw::read_forms(write(kRow + "\n" + kRow), catalogue); }), {"listed twice"});
    expect_mentions(error_of([&] { kw::read_forms(write("[[edge]\n"), catalogue); }), {"forms.toml"});
}

TEST_F(FormFileTest, OneStageCellMustNotBeListed) {
    std::string text = kRow;
    text.replace(text.find("buf_8"), 5, "inv_1");
    text.replace(text.find("A-X"), 3, "A-Y");
    kw::FormFile file = kw::read_forms(write(text), catalogue);
    expect_mentions(error_of([&] { kw::check_no_rows(file, "inv_1"); }), {"inv_1 A-Y output rise", "no internal stage"});
    EXPECT_NO_THROW(kw::check_no_rows(file, "nand3_2"));
}
