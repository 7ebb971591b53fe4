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

// Knee of the output slew's input-following floor. fade: m T^3 / (T^2 + k^2), the first
// library's; sharp: m T u^n / (1 + u^n) with u = T / k and a fitted sharpness n above 1;
// hinge: m w ln(1 + e^((T - k) / w)), a line from the knee k with a fitted width w.
enum class SlewKnee { Fade, Sharp, Hinge };
std::string knee_name(SlewKnee knee);         // "fade", "sharp", "hinge"
SlewKnee parse_knee(const std::string &name); // throws on anything else

// knee of every fitted output slew, chosen by the training study (datasheet section 4)
constexpr SlewKnee committed_knee = SlewKnee::Hinge;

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
    SlewKnee knee = committed_knee;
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

// the model with its worst |model - point| / bound over the points, delay and output slew apart;
// a point where the model gives no number makes that worst NaN, which within_bound refuses
FitResult judged(const EdgeModel &model, const std::vector<Point> &points);

// every training point within its bound, delay and output slew alike (worst ratios at most 1)
bool within_bound(const FitResult &result);

// weighted Levenberg-Marquardt from a fixed list of starting points; deterministic.
// Throws on fewer points than parameters, a non-finite value, or a non-positive slew, load or output slew.
// The two-stage form also starts from the one-stage answer, which is fitted here unless the
// caller has it already (one_stage, fitted to the same points); any other model throws.
FitResult fit_edge(const std::vector<Point> &points, Form form, double ramp_per_slew,
                   const EdgeModel *one_stage = nullptr, SlewKnee knee = committed_knee);

// the output slew of a fitted model fitted again with another knee, its delay kept; a two-stage
// model needs the one-stage answer of the same knee (one_stage) to start from, and throws without it
FitResult refit_slew(const std::vector<Point> &points, const FitResult &fitted, SlewKnee knee,
                     const EdgeModel *one_stage = nullptr);

// A model in the solver's unconstrained coordinates, delay and output slew apart, and back. CL
// is encoded as a share of lag_cap_ff, which a fit sets to a quarter of the heaviest training
// load. Cp, T20 and beta are held at 1e-3 or above, and vt, CL, vt1 and gamma within 1e-9 of
// their limits, so the encoded model keeps a gradient in each; throws on a parameter count that
// does not match the form and knee, or on a value that has no finite encoding (a log of zero or less).
struct SolverVectors {
    std::vector<double> delay;
    std::vector<double> slew;
};
SolverVectors solver_vectors(const EdgeModel &model, double lag_cap_ff);

// model of shape's form, knee and ramp per slew at those coordinates; throws on vectors of another length
EdgeModel model_of(const SolverVectors &vectors, const EdgeModel &shape, double lag_cap_ff);

// One Levenberg-Marquardt run for the delay and one for the output slew, each from the start
// model's parameters, with the form, knee and ramp per slew of the start. Where the result leaves
// a training point outside the bound the fixed list of fit_edge runs instead, and full_list says
// which was returned. Throws as fit_edge does on bad points, and on a start that solver_vectors refuses.
FitResult fit_edge_from(const std::vector<Point> &points, const EdgeModel &start, bool *full_list = nullptr);

// One Levenberg-Marquardt run for the delay and one for the output slew from the start, with no
// fallback to the fixed list whatever the result. Throws as fit_edge_from does, and when either
// run gives no finite answer.
FitResult fit_edge_once(const std::vector<Point> &points, const EdgeModel &start);

// share by which the convergence run of make tolerances moves every parameter of its start
constexpr double start_move_share = 0.01;

// The model with every parameter multiplied by 1 + share, as a start for fit_edge_once on these
// points. A parameter with an upper limit (vt, vt1 and gamma below 1, CL below a quarter of the
// heaviest load) that the move would carry to within 1e-9 of its limit is multiplied by 1 - share
// instead. A value below the hold of its lower limit (1e-9 for Cp, T20 and beta, and 1e-9 of the
// limit for the others) is held there by the start, as in fit_edge_from. Throws naming the
// parameter on a zero d0 or kT, which no share moves, on a value past its upper limit even when
// moved down, and as fit_edge does on bad points or a wrong parameter count.
EdgeModel moved_start(const EdgeModel &model, const std::vector<Point> &points, double share = start_move_share);

}  // namespace kw
