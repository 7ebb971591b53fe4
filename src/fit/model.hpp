// ----------------------------------------------------------------------
// model.hpp    Alpha-power ramp delay model and its fit
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace kw {

enum class Form { OneStage, TwoStage };
std::string form_name(Form form);             // "one-stage", "two-stage"
Form parse_form(const std::string &name);     // throws on anything else

// one measured point of one state-edge, in ps and fF; slews are the table's (20 to 80 percent, derated)
struct Point {
    double slew_ps = 0;
    double load_ff = 0;
    double delay_ps = 0;
    double out_slew_ps = 0;
};

// accuracy bound of a point: max(5 % of the value, 2 ps)
double bound_ps(double value_ps);

// time (ps) at which the switching device has moved the charge q (ps, as R times charge over swing)
// under an input ramp of ramp_ps from 0 to 100 percent
double charge_time(double charge_ps, double ramp_ps, double vt, double alpha);

// straight line that d(T = 0, C) approaches at large loads
struct Asymptote {
    double slope_ps_per_ff = 0;    // S
    double intercept_ps = 0;       // D0
};

struct EdgeModel {
    Form form = Form::OneStage;
    double ramp_per_slew = 0;              // full 0 to 100 percent ramp time over the table slew
    std::vector<double> delay_params;      // physical values, order given by delay_param_names
    std::vector<double> slew_params;       // physical values, order given by slew_param_names

    double delay(double slew_ps, double load_ff) const;
    double slew(double slew_ps, double load_ff) const;
    Asymptote asymptote() const;

    std::vector<std::string> delay_param_names() const;
    std::vector<std::string> slew_param_names() const;
};

struct FitResult {
    EdgeModel model;
    double worst_delay_ratio = 0;   // largest |model - point| / bound over the training points
    double worst_slew_ratio = 0;
};

// weighted Levenberg-Marquardt from a fixed list of starting points; deterministic.
// Throws on fewer points than parameters, a non-finite value, or a non-positive slew, load or output slew.
// The two-stage form also starts from the one-stage answer, which is fitted here unless the
// caller has it already (one_stage, fitted to the same points); any other model throws.
FitResult fit_edge(const std::vector<Point> &points, Form form, double ramp_per_slew,
                   const EdgeModel *one_stage = nullptr);

}  // namespace kw
