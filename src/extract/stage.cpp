// ----------------------------------------------------------------------
// stage.cpp    Extraction and comparison stages
// ----------------------------------------------------------------------
#include <cstdio>
#include <filesystem>
#include <functional>

#include "common/error.hpp"
#include "common/project.hpp"
#include "common/settings.hpp"
#include "extract/comparison.hpp"
#include "extract/netlist.hpp"
#include "spice/bench.hpp"

namespace kw {

namespace {

// every cell is tried before the stage fails, so that one refusal does not hide another
int each_cell(const Settings &settings, const std::function<void(const CellSpec &)> &step) {
    auto catalogue = read_catalogue(settings.catalogue);
    int failures = 0;
    for (const auto &name : settings.cells) {
        try {
            step(find_cell(catalogue, name));
        } catch (const Error &error) {
            std::fprintf(stderr, "kornerwatch: %s\n", error.what());
            ++failures;
        }
    }
    return failures == 0 ? 0 : 1;
}

}  // namespace

int run_extract(const Settings &settings, const std::string &magic_folder, const std::string &out_folder) {
    return each_cell(settings, [&](const CellSpec &cell) {
        std::string source = magic_folder + "/" + cell.full_name() + ".spice";
        if (!std::filesystem::exists(source)) throw Error(cell.name + ": Magic wrote no netlist " + source);
        std::string out = out_folder + "/" + cell.full_name() + ".spice";
        write_file(out, tidy_extraction(read_file(source), cell, source));
        std::printf("extract %-9s %s\n", cell.name.c_str(), out.c_str());
    });
}

int run_compare(const Settings &settings, const std::string &report_folder) {
    return each_cell(settings, [&](const CellSpec &cell) {
        std::string source = report_folder + "/" + cell.full_name() + ".txt";
        if (!std::filesystem::exists(source)) throw Error(cell.name + ": no netgen report " + source);
        judge_comparison(read_file(source), cell, source);
        std::printf("compare %-9s unique match, no property error (%s)\n", cell.name.c_str(), source.c_str());
    });
}

}  // namespace kw
