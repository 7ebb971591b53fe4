// ----------------------------------------------------------------------
// unseen.hpp    Model and written tables against unseen points
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "catalogue/left_out.hpp"
#include "common/project.hpp"
#include "common/settings.hpp"
#include "fit/params.hpp"
#include "kit/kitlib.hpp"
#include "spice/bench.hpp"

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

// one run at a point that the fit never saw (a midpoint, a drawn point or a review point)
struct UnseenPoint {
    Arc arc;
    bool output_rise = false;
    double slew_ps = 0, load_ff = 0, delay_ps = 0, out_slew_ps = 0;
    bool review = false;            // committed review point
};

// every unseen point of a measured cell; throws naming the source when it holds none
std::vector<UnseenPoint> unseen_points(const Json &measured, const std::string &source);

// Throws naming the source and the review file unless the review runs of a measured cell are
// exactly the planned ones (arc, input edge, slew and load), so that a committed review point
// is never left unjudged and a stale run is never judged.
void check_review_runs(const Json &measured, const std::string &source, const std::vector<BenchPoint> &planned,
                       const std::string &review_path);

struct UnseenRow {
    std::string cell;
    std::string what;        // model or table
    std::string arc;
    bool output_rise = false;
    bool left_out = false;          // model of a state-edge that is not written
    bool found_by_signoff = false;  // left out for a miss at signoff's points, not these
    Worst delay, slew;
};

// Review points are judged with the others and marked "(review)" where a worst is named. A
// left-out state-edge keeps its model row and has no table row.
std::vector<UnseenRow> unseen_rows(const std::string &cell_name, const CellSpec &spec, const Json &measured,
                                   const FittedCell &fitted, const LibGroup &written, const LibHeader &header,
                                   const std::string &source, const std::vector<LeftOut> &left_out = {});

// A written row passes within the bound. A row left out for a miss at these points must still
// miss, so that an edge whose model has come within the bound goes back into the library.
bool row_passes(const UnseenRow &row);

}  // namespace kw
