// ----------------------------------------------------------------------
// test_device_models.cpp    Unit tests of the device models a deck loads
// ----------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "common/project.hpp"
#include "kit/models.hpp"
#include "support.hpp"

namespace {

using kw_test::error_of;
using kw_test::expect_mentions;

std::string made_up() { return kw_test::case_file("models", "library.spice"); }

}  // namespace

// the section's parameters and includes up to the FET models, not the section of a longer name
TEST(DeviceModels, SectionUpToItsFetModels) {
    std::string folder = std::filesystem::path(made_up()).parent_path().string();
    std::string text = kw::device_models(made_up(), "tt");
    EXPECT_EQ(text, "* models: section tt of " + made_up() + " up to its FET models\n"
                    ".param MC_MM_SWITCH=0\n"
                    ".param corner_factor=1\n"
                    "+ mismatch_factor=1\n"
                    ".include \"" + folder + "/continuous/parameters_fet_tt.spice\"\n"
                    ".include \"/elsewhere/models_global.spice\"\n"
                    ".include \"" + folder + "/continuous/models_fet.spice\"");
    EXPECT_EQ(text.find("models_bjt"), std::string::npos);
    EXPECT_EQ(text.find("MC_MM_SWITCH=1"), std::string::npos);
}

TEST(DeviceModels, MissingFileSectionOrFetIncludeThrows) {
    expect_mentions(error_of([] { kw::device_models(kw_test::case_file("models", "absent.spice"), "tt"); }),
                    {"absent.spice", "missing"});
    expect_mentions(error_of([] { kw::device_models(made_up(), "sf"); }), {made_up(), "no section sf"});
    expect_mentions(error_of([] { kw::device_models(made_up(), "nofet"); }),
                    {made_up() + ":35", "ends without including continuous/models_fet.spice"});
    expect_mentions(error_of([] { kw::device_models(made_up(), "open"); }),
                    {made_up(), "section open ends without including"});
    expect_mentions(error_of([] { kw::device_models(made_up(), "option"); }),
                    {made_up() + ":28", "'.option scale=1.0u' before its FET models"});
}

// the kit's own sections of the three model corners, each include a file on this machine
TEST(DeviceModels, KitSectionsNameFilesThatExist) {
    std::string library = kw::find_kit("sky130A").models();
    for (std::string section : {"tt", "ss", "ff"}) {
        std::string text = kw::device_models(library, section);
        expect_mentions(text, {"parameters_fet_" + section + ".spice", "models_global.spice", "models_fet.spice"});
        EXPECT_EQ(text.find("models_bjt"), std::string::npos) << section;
        EXPECT_EQ(text.rfind("models_fet.spice\""), text.size() - std::string("models_fet.spice\"").size()) << section;
        std::size_t includes = 0;
        for (std::size_t at = text.find(".include \""); at != std::string::npos; at = text.find(".include \"", at + 1)) {
            std::size_t start = at + 10, end = text.find('"', start);
            EXPECT_TRUE(std::filesystem::exists(text.substr(start, end - start))) << text.substr(start, end - start);
            ++includes;
        }
        EXPECT_EQ(includes, 5u) << section;
    }
}
