// ----------------------------------------------------------------------
// unseen.hpp    Model and written tables against unseen points
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "common/project.hpp"
#include "common/settings.hpp"
#include "fit/params.hpp"
#include "kit/kitlib.hpp"

namespace kw {

// largest error ratio seen, and where
struct Worst {
    double value = 0;
    std::string at;
    int count = 0;

    void take(double ratio, const std::string &where);   // throws on a non-finite ratio
};

// |predicted - simulated| over max(5 % of the simulated value, 2 ps)
double error_ratio(double predicted_ps, double simulated_ps);

struct UnseenRow {
    std::string cell;
    std::string what;        // model or table
    std::string arc;
    bool output_rise = false;
    Worst delay, slew;
};

std::vector<UnseenRow> unseen_rows(const std::string &cell_name, const CellSpec &spec, const Json &measured,
                                   const FittedCell &fitted, const LibGroup &written, const LibHeader &header,
                                   const std::string &source);

}  // namespace kw
