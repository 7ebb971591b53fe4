// ----------------------------------------------------------------------
// netlists.cpp    Catalogue netlists against signoff's netlist line
// ----------------------------------------------------------------------
#include "liberty/netlists.hpp"

#include <filesystem>

#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "spice/bench.hpp"

namespace kw {

void check_signoff_netlists(const std::vector<CellSpec> &cells, const Kit &kit, const std::string &root,
                            const std::string &configuration) {
    toml::table table;
    try {
        table = toml::parse_file(configuration);
    } catch (const toml::parse_error &error) {
        throw Error(configuration + ": " + std::string(error.description()));
    }
    const toml::node *line = table.at_path("library.netlist").node();
    if (line && !line->is_string()) throw Error(configuration + ": [library] netlist must be a string");
    std::string pattern = line ? line->as_string()->get() : "";

    auto normal = [](const std::string &path) { return std::filesystem::path(path).lexically_normal().string(); };
    for (const auto &cell : cells) {
        std::string simulated = kit.netlist();
        if (line) {
            std::string path = pattern;
            for (auto at = path.find("{cell}"); at != std::string::npos; at = path.find("{cell}", at))
                path.replace(at, 6, cell.full_name());
            simulated = root + "/" + path;
        }
        std::string characterised = cell_netlist(cell, kit, root);
        if (normal(simulated) != normal(characterised))
            throw Error(cell.name + ": the catalogue's netlist key " + cell.netlist + " gives " + characterised +
                        ", but " + configuration + " has signoff simulate " + simulated);
    }
}

}  // namespace kw
