// ----------------------------------------------------------------------
// compare.cpp    Table values of two written libraries
// ----------------------------------------------------------------------
#include "liberty/compare.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

#include "common/error.hpp"
#include "common/table.hpp"
#include "kit/kitlib.hpp"

namespace kw {

namespace {

const char *const compared_kinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

std::string attribute(const LibGroup &group, const std::string &name) {
    const std::string *value = group.attr(name);
    return value ? *value : "";
}

// every compared table of a library by its name
std::map<std::string, Table> tables_of(const LibGroup &library) {
    std::map<std::string, Table> tables;
    for (const LibGroup *cell : library.children("cell")) {
        std::string cell_name = cell->args.empty() ? "" : cell->args.front();
        for (const LibGroup *pin : cell->children("pin")) {
            std::string pin_name = pin->args.empty() ? "" : pin->args.front();
            for (const LibGroup *timing : pin->children("timing"))
                for (const char *kind : compared_kinds)
                    for (const LibGroup *table : timing->children(kind)) {
                        std::string name = cell_name + " " + pin_name + " from " + attribute(*timing, "related_pin") +
                                           " when \"" + attribute(*timing, "when") + "\" " +
                                           attribute(*timing, "timing_sense") + " " + kind;
                        Table values = table_of(library, *table, cell_name, name);
                        if (!tables.emplace(name, values).second)
                            throw Error(library.file + ": table " + name + " is given twice");
                    }
        }
    }
    return tables;
}

double change_of(double a, double b) {
    double scale = std::max(std::fabs(a), std::fabs(b));
    return scale == 0 ? 0 : std::fabs(a - b) / scale;
}

}  // namespace

LibraryComparison compare_libraries(const std::string &path, const std::string &against) {
    auto first = tables_of(*read_liberty(path));
    auto second = tables_of(*read_liberty(against));
    for (const auto &[name, table] : second)
        if (!first.count(name)) throw Error(path + ": no table " + name + ", which " + against + " holds");

    LibraryComparison out;
    for (const auto &[name, a] : first) {
        auto found = second.find(name);
        if (found == second.end()) throw Error(against + ": no table " + name + ", which " + path + " holds");
        const Table &b = found->second;
        ++out.tables;
        if (a.index_1 != b.index_1 || a.index_2 != b.index_2) out.other_indices.push_back(name);

        for (std::size_t i = 0; i < a.index_1.size(); ++i) {
            auto row = std::find(b.index_1.begin(), b.index_1.end(), a.index_1[i]);
            if (row == b.index_1.end()) continue;
            for (std::size_t j = 0; j < a.index_2.size(); ++j) {
                auto column = std::find(b.index_2.begin(), b.index_2.end(), a.index_2[j]);
                if (column == b.index_2.end()) continue;
                double other = b.values[row - b.index_1.begin()][column - b.index_2.begin()];
                double change = change_of(a.values[i][j], other);
                ++out.values;
                if (change > out.largest_change || out.largest_at.empty()) {
                    char point[96];
                    std::snprintf(point, sizeof point, " at %g, %g: %.7g against %.7g", a.index_1[i], a.index_2[j],
                                  a.values[i][j], other);
                    out.largest_change = change;
                    out.largest_at = name + point;
                }
            }
        }
    }
    return out;
}

}  // namespace kw
