// ----------------------------------------------------------------------
// table.hpp    Two-index tables, bilinear lookup and point insertion
// ----------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace kw {

struct Table {
    std::vector<double> index_1;                  // input slew, ascending
    std::vector<double> index_2;                  // load, ascending
    std::vector<std::vector<double>> values;      // values[i1][i2]

    // bilinear between the four surrounding entries; throws outside the index range
    double at(double x1, double x2) const;
};

struct Refinement {
    std::vector<double> index_1;
    std::vector<double> index_2;
    int inserted_1 = 0;
    int inserted_2 = 0;
};

// Inserts points in either index until bilinear interpolation of f between grid points stays
// within max(rel * |f|, abs) of f, for every f given. Each interval is checked at eight points
// along the grid lines and midlines of the other index, and each cell at its 3 by 3 interior
// points (quarters, geometric where both ends are positive). A failing interval is split. A
// failing cell is split in the index whose split alone leaves at most half the error of the
// other, and in both otherwise. Throws naming the interval when an index would need more than
// max_inserted points.
Refinement refine_grid(const std::vector<std::function<double(double, double)>> &fs,
                       std::vector<double> index_1, std::vector<double> index_2,
                       double rel, double abs, int max_inserted);

}  // namespace kw
