// ----------------------------------------------------------------------
// support.hpp    Helpers shared by the unit tests
// ----------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include <cmath>

#include <unistd.h>

#include "catalogue/catalogue.hpp"
#include "common/error.hpp"
#include "fit/model.hpp"
#include "common/project.hpp"
#include "kit/kitlib.hpp"
#include "kit/units.hpp"
#include "liberty/writer.hpp"

namespace kw_test {

// full ramp per 20 to 80 percent slew
inline constexpr double kRampPerSlew = 1.0 / 0.6;

// a rising state-edge of nand3_2
inline const std::string nand_rise = "nand3_2/A-Y-B=1,C=1/rise";

// message of the kw::Error that an action throws; the test fails when none is thrown
template <typename Action>
std::string error_of(Action action) {
    try {
        action();
    } catch (const kw::Error &error) {
        return error.what();
    }
    ADD_FAILURE() << "no kw::Error was thrown";
    return "";
}

// points of a model on a slews by 5 geometric grid over 10 to 1500 ps and 0.5 to 180 fF
inline std::vector<kw::Point> grid_points(const kw::EdgeModel &model, int slews = 5) {
    std::vector<kw::Point> points;
    for (int i = 0; i < slews; ++i)
        for (int j = 0; j < 5; ++j) {
            kw::Point point;
            point.slew_ps = 10.0 * std::pow(150.0, double(i) / (slews - 1));
            point.load_ff = 0.5 * std::pow(360.0, j / 4.0);
            point.delay_ps = model.delay(point.slew_ps, point.load_ff);
            point.out_slew_ps = model.slew(point.slew_ps, point.load_ff);
            points.push_back(point);
        }
    return points;
}

// the committed catalogue, read once
inline const std::vector<kw::CellSpec> &project_catalogue() {
    static const std::vector<kw::CellSpec> cells =
        kw::read_catalogue(std::string(KW_SOURCE_DIR) + "/cells/catalogue.toml");
    return cells;
}

// index range of each cell in the kit's tt Liberty, in ps and fF, as the benches read it; the
// Liberty is read once
inline kw::Grid kit_range(const kw::CellSpec &cell) {
    static const std::shared_ptr<kw::LibGroup> library = kw::read_liberty(kw::find_kit("sky130A").liberty());
    static const kw::LibHeader header = kw::read_header(*library);
    return kw::grid_ps_ff(kw::cell_grid(*library, cell.full_name()), header);
}

// the ends of the kit's tt grid of fa_1, for every cell
inline kw::Grid kit_like_range(const kw::CellSpec &) {
    kw::Grid grid;
    grid.slew = {10, 122.474, 1500};
    grid.load = {0.5, 8.85, 156.565};
    return grid;
}

// a file of the source tree
inline std::string source_path(const std::string &relative) { return std::string(KW_SOURCE_DIR) + "/" + relative; }

// a file of tests/cases/FOLDER
inline std::string case_file(const std::string &folder, const std::string &name) {
    return std::string(KW_SOURCE_DIR) + "/tests/cases/" + folder + "/" + name;
}

// one-stage model with a fitted look, for states whose values must differ by drive and intrinsic delay
inline kw::EdgeModel one_stage_model(double r_kohm, double d0_ps) {
    kw::EdgeModel model;
    model.form = kw::Form::OneStage;
    model.ramp_per_slew = 1.0 / 0.6;
    model.delay_params = {r_kohm, 2.0, 0.45, 1.1, d0_ps, 0.08, 0.0, 1.0};
    model.slew_params = {r_kohm * 1.2, 3.0, 0.5, 0.9, 0.02, 400.0};
    model.knee = kw::SlewKnee::Fade;
    return model;
}

// made-up cell with one arc A to Y, sensitised by both levels of S and written without when
inline kw::CellSpec made_up_spec() {
    kw::CellSpec spec;
    spec.name = "kwcase_pass";
    spec.inputs = {"A", "S"};
    spec.outputs = {{"Y", kw::Function::parse("(A&S)|(A&!S)")}};
    spec.conditional = false;
    return spec;
}

// folder of one test's files, removed at the end
class Scratch {
public:
    explicit Scratch(const std::string &name)
        : folder_(std::filesystem::temp_directory_path() / ("kw_" + name + "_" + std::to_string(getpid()))) {
        std::filesystem::remove_all(folder_);
        std::filesystem::create_directories(folder_);
    }
    ~Scratch() {
        std::error_code ignored;
        std::filesystem::remove_all(folder_, ignored);
    }
    Scratch(const Scratch &) = delete;
    Scratch &operator=(const Scratch &) = delete;
    std::string path(const std::string &file) const { return (folder_ / file).string(); }

private:
    std::filesystem::path folder_;
};

// every fragment must stand in the message
inline void expect_mentions(const std::string &message, const std::vector<std::string> &fragments) {
    for (const std::string &fragment : fragments)
        EXPECT_NE(message.find(fragment), std::string::npos) << "\"" << fragment << "\" missing from: " << message;
}

// part stands in text
inline bool has(const std::string &text, const std::string &part) { return text.find(part) != std::string::npos; }

// count of part in text, overlaps included
inline std::size_t occurrences(const std::string &text, const std::string &part) {
    std::size_t count = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
    return count;
}

// words of a line, split at white space
inline std::vector<std::string> words_of(const std::string &line) {
    std::istringstream stream(line);
    std::vector<std::string> out;
    for (std::string word; stream >> word;) out.push_back(word);
    return out;
}

// text with one exact piece replaced; the test fails when the piece is absent
inline std::string replaced(std::string text, const std::string &from, const std::string &to) {
    auto at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) text.replace(at, from.size(), to);
    return text;
}

// header with the kit's tt units, 50 percent delay and 20 to 80 percent slew thresholds
inline kw::LibHeader tt_like_header() {
    kw::LibHeader header;
    header.time_unit               = "1ns";
    header.voltage_unit            = "1V";
    header.current_unit            = "1mA";
    header.leakage_power_unit      = "1nW";
    header.pulling_resistance_unit = "1kohm";
    header.capacitive_load_unit    = 1.0;
    header.capacitive_load_name    = "pf";
    header.input_threshold_rise    = 50;
    header.input_threshold_fall    = 50;
    header.output_threshold_rise   = 50;
    header.output_threshold_fall   = 50;
    header.slew_lower_rise         = 20;
    header.slew_lower_fall         = 20;
    header.slew_upper_rise         = 80;
    header.slew_upper_fall         = 80;
    header.slew_derate             = 1.0;
    header.default_max_transition  = 1.5;
    return header;
}

// cells written by the project's writer under that header, on a 4 by 4 grid over 10 to 1500 ps
// and 0.5 to 200 fF, into path and read back
inline std::shared_ptr<kw::LibGroup> written_library(const std::string &path, const std::vector<kw::CellView> &cells) {
    kw::Grid grid;
    grid.slew = {0.01, 0.05, 0.2, 1.5};
    grid.load = {0.0005, 0.005, 0.05, 0.2};
    kw::LibHeader header = tt_like_header();
    kw::WriteReport report;
    std::string text = kw::library_head("kwcase", header, {"typical", 1, 1.8, 25});
    for (const auto &cell : cells) text += kw::cell_liberty(cell, grid, header, report);
    kw::write_file(path, text + "}\n");
    return kw::read_liberty(path);
}

// tables of a timing group
inline const char *const table_kinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

// 3 by 3 grid in ns and pF
inline kw::Grid small_grid() {
    kw::Grid grid;
    grid.slew = {0.01, 0.1, 0.6};
    grid.load = {0.001, 0.01, 0.08};
    return grid;
}

// planar surfaces in ns of ns and pF, so that bilinear lookup returns them exactly
inline kw::Surface plane(double base, double per_slew, double per_load) {
    return [=](double s, double c) { return base + per_slew * s + per_load * c; };
}

// first child group of a type whose first argument is name
inline const kw::LibGroup *child_named(const kw::LibGroup &group, const std::string &type, const std::string &name) {
    for (const auto *child : group.children(type))
        if (!child->args.empty() && child->args.front() == name) return child;
    return nullptr;
}

// %.7g keeps seven significant digits
inline void expect_printed(double written, double exact) {
    EXPECT_NEAR(written, exact, 1e-6 * std::fabs(exact)) << "exact " << exact;
}

}  // namespace kw_test
