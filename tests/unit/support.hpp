// ----------------------------------------------------------------------
// support.hpp    Helpers shared by the unit tests
// ----------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <memory>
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

}  // namespace kw_test
