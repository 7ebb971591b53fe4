// ----------------------------------------------------------------------
// model.cpp    Ramp delay models and their weighted fit
// ----------------------------------------------------------------------
#include "fit/model.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <string>
#include <vector>

#include <Eigen/Dense>
#include <unsupported/Eigen/NonLinearOptimization>
#include <unsupported/Eigen/NumericalDiff>

#include "common/error.hpp"

namespace kw {

namespace {

// ----------------------------------------------------------------------
// Constants
// ----------------------------------------------------------------------
constexpr double kBoundShare      = 0.05;
constexpr double kBoundFloorPs    = 2.0;
constexpr double kLowCharge       = 0.4;     // 2 f x at 20 percent of the swing
constexpr double kHighCharge      = 1.6;     // 2 f x at 80 percent of the swing
constexpr int    kOneStageDelay   = 8;       // R, Cp, vt, alpha, d0, kT, L, CL
constexpr int    kOneStageSlew    = 6;       // R, Cp, vt, alpha, m, knee, and n or w but for fade
constexpr int    kFirstStage      = 5;       // added by the two-stage form
constexpr int    kMaxEvaluations  = 2000;
constexpr double kStepTolerance   = 1e-10;   // Levenberg-Marquardt xtol; Eigen's default is about 1.5e-8
constexpr double kBadResidual     = 1e6;
constexpr double kLeastFirstStage = 1e-3;    // ps for T20, plain for beta
constexpr double kStartHold       = 1e-9;    // least Cp, T20 and beta of a start from a fitted model
constexpr double kShareHold       = 1e-9;    // least distance of a start's logistic share from 0 and 1
constexpr double kLogTop          = 50.0;    // largest magnitude of a log-encoded parameter
constexpr double kLagLoadShare    = 0.25;    // CL at most this share of the heaviest load
constexpr double kSharpStart      = 4.0;     // knee sharpness n at every start
constexpr double kHingeWidthShare = 0.25;    // hinge width w over the knee at every start

std::string message_number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

// ----------------------------------------------------------------------
// One switching stage
// ----------------------------------------------------------------------
struct Stage {
    double r_kohm = 0;
    double cp_ff = 0;
    double vt = 0;
    double alpha = 0;

    double time_at(double charge_ps, double ramp_ps) const { return charge_time(charge_ps, ramp_ps, vt, alpha); }
    double load_charge(double load_ff) const { return r_kohm * (load_ff + cp_ff); }
};

Stage stage_of(const std::vector<double> &params) { return {params[0], params[1], params[2], params[3]}; }

// The slew floor follows the ramp once it is well past the knee and fades below it. A plain
// m T added at every ramp overshoots the fast-input slews that do not depend on T.
double slew_floor(double ramp_ps, double per_ramp, double knee_ps, double shape, SlewKnee knee) {
    if (ramp_ps <= 0) return 0;
    switch (knee) {
    case SlewKnee::Fade: return per_ramp * ramp_ps * ramp_ps * ramp_ps / (ramp_ps * ramp_ps + knee_ps * knee_ps);
    case SlewKnee::Sharp: {
        // u^n overflows far past the knee, so the share is taken from whichever side is small
        double u = ramp_ps / knee_ps;
        double share = u <= 1 ? std::pow(u, shape) / (1.0 + std::pow(u, shape)) : 1.0 / (1.0 + std::pow(u, -shape));
        return per_ramp * ramp_ps * share;
    }
    case SlewKnee::Hinge: {
        double z = (ramp_ps - knee_ps) / shape;
        double soft = z > 30 ? z : std::log1p(std::exp(z));
        return per_ramp * shape * soft;
    }
    }
    return 0;
}

// slew parameters of the one-stage part, and so the index of the two-stage form's first stage
int one_stage_slew_count(SlewKnee knee) { return kOneStageSlew + (knee == SlewKnee::Fade ? 0 : 1); }

void check_query(const char *what, double slew_ps, double load_ff) {
    if (!std::isfinite(slew_ps) || !std::isfinite(load_ff) || slew_ps < 0 || load_ff < 0)
        throw Error(std::string(what) + " asked at slew " + message_number(slew_ps) + " ps, load " + message_number(load_ff) +
                    " fF; both must be finite and not negative");
}

int param_count(Form form, bool delay, SlewKnee knee) {
    int one_stage = delay ? kOneStageDelay : one_stage_slew_count(knee);
    return form == Form::OneStage ? one_stage : one_stage + kFirstStage;
}

void check_count(const char *what, Form form, bool delay, SlewKnee knee, const std::vector<double> &params) {
    int expected = param_count(form, delay, knee);
    if (static_cast<int>(params.size()) != expected)
        throw Error(form_name(form) + " " + what + " model" + (delay ? "" : " with a " + knee_name(knee) + " knee") +
                    " holds " + std::to_string(params.size()) + " parameters, needs " + std::to_string(expected));
}

// ----------------------------------------------------------------------
// Parameter transforms
// ----------------------------------------------------------------------
double logistic(double value) { return 1.0 / (1.0 + std::exp(-value)); }
double logit(double share) { return std::log(share / (1.0 - share)); }

// A fit may drive a log-encoded parameter without limit where it stops mattering (x0 of a floor
// that never fades), and exp would overflow to inf. Past e^50 the value is held.
double bounded_exp(double value) { return std::exp(std::clamp(value, -kLogTop, kLogTop)); }

// unconstrained vector order: log R, sqrt Cp, logit vt, log alpha, then the one-stage tail
// (delay: d0, kT, log L, logit of CL over its cap; slew: log m, log knee, and log (n - 1) or
// log w but for fade), then the two-stage form's sqrt T20, sqrt beta and its own three (delay:
// log q1, logit vt1, log alpha1; slew: logit gamma, log x0, log s0)
Stage decode_stage(const Eigen::VectorXd &x) {
    return {bounded_exp(x[0]), x[1] * x[1], logistic(x[2]), bounded_exp(x[3])};
}

void encode_stage(Eigen::VectorXd &x, const Stage &stage) {
    x[0] = std::log(stage.r_kohm);
    x[1] = std::sqrt(stage.cp_ff);
    x[2] = logit(stage.vt);
    x[3] = std::log(stage.alpha);
}

std::vector<double> delay_physical(const Eigen::VectorXd &x, double lag_cap_ff) {
    Stage stage = decode_stage(x);
    std::vector<double> params{stage.r_kohm, stage.cp_ff, stage.vt, stage.alpha, x[4], x[5], bounded_exp(x[6]),
                               lag_cap_ff * logistic(x[7])};
    if (x.size() == kOneStageDelay + kFirstStage)
        params.insert(params.end(),
                      {x[8] * x[8], x[9] * x[9], bounded_exp(x[10]), logistic(x[11]), bounded_exp(x[12])});
    return params;
}

std::vector<double> slew_physical(const Eigen::VectorXd &x, SlewKnee knee) {
    Stage stage = decode_stage(x);
    std::vector<double> params{stage.r_kohm,     stage.cp_ff,       stage.vt,
                               stage.alpha,      bounded_exp(x[4]), bounded_exp(x[5])};
    if (knee == SlewKnee::Sharp) params.push_back(1.0 + bounded_exp(x[6]));
    if (knee == SlewKnee::Hinge) params.push_back(bounded_exp(x[6]));
    int at = one_stage_slew_count(knee);
    if (x.size() == at + kFirstStage)
        params.insert(params.end(), {x[at] * x[at], x[at + 1] * x[at + 1], logistic(x[at + 2]),
                                     bounded_exp(x[at + 3]), bounded_exp(x[at + 4])});
    return params;
}

// ----------------------------------------------------------------------
// Levenberg-Marquardt over a fixed list of starts
// ----------------------------------------------------------------------
using ResidualFunction = std::function<void(const Eigen::VectorXd &, Eigen::VectorXd &)>;

struct Residuals {
    using Scalar = double;
    enum { InputsAtCompileTime = Eigen::Dynamic, ValuesAtCompileTime = Eigen::Dynamic };
    using InputType = Eigen::VectorXd;
    using ValueType = Eigen::VectorXd;
    using JacobianType = Eigen::MatrixXd;

    int unknowns = 0;
    int count = 0;
    ResidualFunction function;

    int inputs() const { return unknowns; }
    int values() const { return count; }

    // Replace a non-finite residual by a large one, so that LM turns the step down instead of
    // carrying a NaN into its QR factorization.
    int operator()(const Eigen::VectorXd &x, Eigen::VectorXd &residual) const {
        function(x, residual);
        for (int i = 0; i < count; ++i)
            if (!std::isfinite(residual[i])) residual[i] = kBadResidual;
        return 0;
    }
};

// A run stops once its trust region is smaller than xtol times the scaled norm of the
// parameters. Saturated encodings (the logit of a share near its limit, the log of a vanishing
// knee) make that norm large, and with Eigen's default xtol a run whose first trial steps were
// all turned down stopped where it started: from the tt answer moved by 1 percent, fa_1's A to
// COUT delay (falling output) ended at 10 times the answer's cost, and buf_8's rising slew at 26 times.
Eigen::VectorXd least_cost(const Residuals &residuals, const std::vector<Eigen::VectorXd> &starts, const char *what) {
    double best_cost = std::numeric_limits<double>::infinity();
    Eigen::VectorXd best;

    for (const auto &start : starts) {
        Eigen::VectorXd x = start;
        Eigen::NumericalDiff<Residuals> differences(residuals);
        Eigen::LevenbergMarquardt<Eigen::NumericalDiff<Residuals>> solver(differences);
        solver.parameters.maxfev = kMaxEvaluations;
        solver.parameters.xtol = kStepTolerance;
        solver.minimize(x);

        Eigen::VectorXd residual(residuals.count);
        residuals(x, residual);
        double cost = residual.squaredNorm();
        if (x.allFinite() && cost < best_cost) {
            best_cost = cost;
            best = x;
        }
    }

    if (best.size() == 0) throw Error(std::string("fit: no starting point gave a finite ") + what + " fit");

    // The bound is a worst-point limit, so the least-squares answer is refined under r^2 + r^4,
    // which weighs the worst points more, and kept only where its worst residual is smaller.
    Residuals steep = residuals;
    steep.function = [&residuals](const Eigen::VectorXd &x, Eigen::VectorXd &residual) {
        residuals(x, residual);
        for (int i = 0; i < residual.size(); ++i) residual[i] *= std::sqrt(1.0 + residual[i] * residual[i]);
    };
    Eigen::VectorXd refined = best;
    Eigen::NumericalDiff<Residuals> differences(steep);
    Eigen::LevenbergMarquardt<Eigen::NumericalDiff<Residuals>> solver(differences);
    solver.parameters.maxfev = kMaxEvaluations;
    solver.parameters.xtol = kStepTolerance;
    solver.minimize(refined);

    Eigen::VectorXd before(residuals.count), after(residuals.count);
    residuals(best, before);
    residuals(refined, after);
    if (refined.allFinite() && after.cwiseAbs().maxCoeff() < before.cwiseAbs().maxCoeff()) return refined;
    return best;
}

// ----------------------------------------------------------------------
// Seeds
// ----------------------------------------------------------------------
struct Line {
    double slope = 0;
    double intercept = 0;
};

// Least-squares line of a value against load at the fastest slew. Every point is used when the
// fastest slew holds fewer than two loads.
Line line_at_fastest_slew(const std::vector<Point> &points, double Point::*value) {
    double fastest = points.front().slew_ps;
    for (const auto &point : points) fastest = std::min(fastest, point.slew_ps);

    auto fit_line = [&](bool fastest_only) {
        double n = 0, sum_x = 0, sum_y = 0, sum_xx = 0, sum_xy = 0;
        for (const auto &point : points) {
            if (fastest_only && point.slew_ps != fastest) continue;
            n += 1;
            sum_x += point.load_ff;
            sum_y += point.*value;
            sum_xx += point.load_ff * point.load_ff;
            sum_xy += point.load_ff * point.*value;
        }
        Line line;
        double spread = n * sum_xx - sum_x * sum_x;
        if (n >= 2 && spread > 0) {
            line.slope = (n * sum_xy - sum_x * sum_y) / spread;
            line.intercept = (sum_y - line.slope * sum_x) / n;
        }
        return line;
    };

    Line line = fit_line(true);
    if (line.slope <= 0) line = fit_line(false);

    // a flat or falling line still needs a positive resistance to start from
    if (!(line.slope > 0)) {
        double mean_value = 0, mean_load = 0;
        for (const auto &point : points) {
            mean_value += point.*value;
            mean_load += point.load_ff;
        }
        line.slope = mean_value / mean_load;
        line.intercept = 0;
    }
    return line;
}

std::vector<Eigen::VectorXd> delay_starts(const std::vector<Point> &points, double ramp_per_slew, double t20_ps,
                                          double beta) {
    Line line = line_at_fastest_slew(points, &Point::delay_ps);
    double fastest = points.front().slew_ps, lightest = points.front().load_ff;
    for (const auto &point : points) {
        fastest = std::min(fastest, point.slew_ps);
        lightest = std::min(lightest, point.load_ff);
    }
    double ramp = ramp_per_slew * fastest;

    // Cp starts above zero because the square transform has no gradient at zero
    double r_kohm = line.slope;
    double cp_ff = std::max(0.5 * line.intercept / r_kohm, 0.05 * lightest);

    // the lag L starts either next to nothing or at a share of the lightest delay, with CL
    // at a tenth of its cap
    double light_delay = std::max(std::fabs(line.intercept + line.slope * lightest), 1.0);

    std::vector<Eigen::VectorXd> starts;
    for (double lag : {kLeastFirstStage, 0.3 * light_delay})
        for (double per_ramp : {0.0, -0.2, 0.2})
            for (double vt : {0.2, 0.4, 0.6})
                for (double alpha : {0.5, 1.0, 2.0}) {
                    Eigen::VectorXd x(kOneStageDelay);
                    encode_stage(x, {r_kohm, cp_ff, vt, alpha});
                    double driven = t20_ps + beta * ramp;
                    x[4] = line.intercept - r_kohm * cp_ff - driven * (0.5 - (1.0 - vt) / (alpha + 1.0)) -
                           per_ramp * ramp - lag;
                    x[5] = per_ramp;
                    x[6] = std::log(lag);
                    x[7] = logit(0.1);
                    starts.push_back(x);
                }
    return starts;
}

std::vector<Eigen::VectorXd> slew_starts(const std::vector<Point> &points, double ramp_per_slew, double t20_ps,
                                         double beta, SlewKnee knee) {
    Line line = line_at_fastest_slew(points, &Point::out_slew_ps);
    double fastest = points.front().slew_ps, slowest = fastest, lightest = points.front().load_ff;
    for (const auto &point : points) {
        fastest = std::min(fastest, point.slew_ps);
        slowest = std::max(slowest, point.slew_ps);
        lightest = std::min(lightest, point.load_ff);
    }
    double middle_ramp = t20_ps + beta * ramp_per_slew * std::sqrt(fastest * slowest);

    // the fast-input output slew is 1.2 R (C + Cp)
    double r_kohm = line.slope / (kHighCharge - kLowCharge);
    double cp_ff = std::max(line.intercept / line.slope, 0.05 * lightest);

    std::vector<Eigen::VectorXd> starts;
    for (double vt : {0.2, 0.4, 0.6}) {
        for (double alpha : {0.5, 1.0, 2.0}) {
            for (double per_ramp : {0.1, 0.3}) {
                for (double knee_share : {0.25, 1.0}) {
                    Eigen::VectorXd x(one_stage_slew_count(knee));
                    encode_stage(x, {r_kohm, cp_ff, vt, alpha});
                    x[4] = std::log(per_ramp);
                    x[5] = std::log(knee_share * middle_ramp);
                    if (knee == SlewKnee::Sharp) x[6] = std::log(kSharpStart - 1.0);
                    if (knee == SlewKnee::Hinge) x[6] = std::log(kHingeWidthShare * knee_share * middle_ramp);
                    starts.push_back(x);
                }
            }
        }
    }
    return starts;
}

// ----------------------------------------------------------------------
// Input checks
// ----------------------------------------------------------------------
void check_points(const std::vector<Point> &points, Form form, double ramp_per_slew, SlewKnee knee) {
    if (!std::isfinite(ramp_per_slew) || ramp_per_slew <= 0)
        throw Error("fit: ramp per slew is " + message_number(ramp_per_slew) + "; it must be finite and positive");

    int needed = std::max(param_count(form, true, knee), param_count(form, false, knee));
    if (static_cast<int>(points.size()) < needed)
        throw Error("fit: " + std::to_string(points.size()) + " points for a " + form_name(form) +
                    " model that needs at least " + std::to_string(needed));

    // A delay may be zero or negative: with a slow input and a light load the output can pass
    // 50 percent before the input does.
    struct Field {
        const char *name;
        double Point::*value;
        bool any_sign;
    };
    const Field fields[] = {{"slew", &Point::slew_ps, false},
                            {"load", &Point::load_ff, false},
                            {"delay", &Point::delay_ps, true},
                            {"output slew", &Point::out_slew_ps, false}};

    for (size_t i = 0; i < points.size(); ++i) {
        const Point &point = points[i];
        for (const auto &field : fields) {
            double value = point.*field.value;
            if (std::isfinite(value) && (value > 0 || field.any_sign)) continue;
            throw Error("fit: point " + std::to_string(i) + " (slew " + message_number(point.slew_ps) + " ps, load " +
                        message_number(point.load_ff) + " fF) has " + field.name + " " + message_number(value) +
                        (field.any_sign ? "; it must be finite" : "; it must be finite and positive"));
        }
    }
}

}  // namespace

// ----------------------------------------------------------------------
// Forms and bounds
// ----------------------------------------------------------------------
std::string form_name(Form form) { return form == Form::OneStage ? "one-stage" : "two-stage"; }

Form parse_form(const std::string &name) {
    if (name == "one-stage") return Form::OneStage;
    if (name == "two-stage") return Form::TwoStage;
    throw Error("unknown model form '" + name + "' (expected one-stage or two-stage)");
}

std::string knee_name(SlewKnee knee) {
    switch (knee) {
    case SlewKnee::Fade: return "fade";
    case SlewKnee::Sharp: return "sharp";
    case SlewKnee::Hinge: return "hinge";
    }
    return "?";
}

SlewKnee parse_knee(const std::string &name) {
    for (SlewKnee knee : {SlewKnee::Fade, SlewKnee::Sharp, SlewKnee::Hinge})
        if (knee_name(knee) == name) return knee;
    throw Error("unknown slew knee '" + name + "' (expected fade, sharp or hinge)");
}

double bound_ps(double value_ps) { return std::max(kBoundShare * std::fabs(value_ps), kBoundFloorPs); }

// The first branch holds while the ramp is still rising at the device; the second is the linear
// tail after it. Both meet at q = T (1 - vt) / (alpha + 1) with equal value and slope.
double charge_time(double charge_ps, double ramp_ps, double vt, double alpha) {
    double joint = ramp_ps * (1.0 - vt) / (alpha + 1.0);
    if (ramp_ps > 0 && charge_ps <= joint) {
        double share = (alpha + 1.0) * charge_ps / ((1.0 - vt) * ramp_ps);
        return vt * ramp_ps + (1.0 - vt) * ramp_ps * std::pow(share, 1.0 / (alpha + 1.0));
    }
    return ramp_ps + charge_ps - joint;
}

// ----------------------------------------------------------------------
// Edge model
// ----------------------------------------------------------------------
// kT adds a delay in proportion to the ramp. Without it the heavy-load slope in T is tied to
// vt and alpha, and nand3_2's bottom input C missed the bound by half at slow, heavy points.
// L C / (C + CL) is a lag that saturates with the load: the fast-input slope of a221oi_1's
// stacked pull-down falls from 7.9 to 5.5 ps/fF over its grid, and without the lag one of its
// state-edges missed the bound by 1.13 on its training points. The fit keeps CL below a
// quarter of the heaviest load, so that the lag has saturated where the fast-input line is
// read; a free CL turned the lag into a second slope and the line's intercept ran away.
// In the two-stage form the output stage sees the first stage's ramp T20 + beta T, and the
// first stage adds its own charge time at a fixed internal load.
double EdgeModel::delay(double slew_ps, double load_ff) const {
    check_count("delay", form, true, knee, delay_params);
    check_query("delay", slew_ps, load_ff);

    const auto &p = delay_params;
    Stage stage = stage_of(p);
    double ramp = ramp_per_slew * slew_ps;
    double driven = form == Form::OneStage ? ramp : p[8] + p[9] * ramp;
    double charge = stage.load_charge(load_ff);
    double out = stage.time_at(charge, driven) - 0.5 * driven + p[4] + p[5] * ramp + p[6] * load_ff / (load_ff + p[7]);
    if (form == Form::TwoStage) out += charge_time(p[10], ramp, p[11], p[12]) - 0.5 * ramp;
    return out;
}

// The output slew keeps its own R, Cp, vt and alpha: reusing the delay's set and fitting only
// a scale and a floor left up to seven bounds of error on nand3_2 at light load.
// In the two-stage form the first stage's ramp grows as T to the power gamma, its floor fades
// as the load charge passes x0, and s0 is a fixed part. With T20 + beta T and a plain floor,
// buf_8's falling output missed the bound by 1.7 on its training points.
double EdgeModel::slew(double slew_ps, double load_ff) const {
    check_count("output slew", form, false, knee, slew_params);
    check_query("output slew", slew_ps, load_ff);

    const auto &p = slew_params;
    Stage stage = stage_of(p);
    double ramp = ramp_per_slew * slew_ps;
    double charge = stage.load_charge(load_ff);
    double shape = knee == SlewKnee::Fade ? 0.0 : p[6];
    if (form == Form::OneStage) {
        double spread = stage.time_at(kHighCharge * charge, ramp) - stage.time_at(kLowCharge * charge, ramp);
        return spread + slew_floor(ramp, p[4], p[5], shape, knee);
    }

    int at = one_stage_slew_count(knee);
    double driven = p[at] + p[at + 1] * std::pow(ramp, p[at + 2]);
    double spread = stage.time_at(kHighCharge * charge, driven) - stage.time_at(kLowCharge * charge, driven);
    return spread + slew_floor(driven, p[4], p[5], shape, knee) / (1.0 + charge / p[at + 3]) + p[at + 4];
}

// At T = 0 the output stage sees the ramp T20 (none in the one-stage form), and past the joint
// charge_time is T20 + x - T20 (1 - vt) / (alpha + 1), a line of slope R in the load. The lag
// tends to L, and the first stage adds its own fixed charge time q1.
Asymptote EdgeModel::asymptote() const {
    check_count("delay", form, true, knee, delay_params);
    const auto &p = delay_params;
    double intercept = p[0] * p[1] + p[4] + p[6];
    if (form == Form::TwoStage) intercept += p[8] * (0.5 - (1.0 - p[2]) / (p[3] + 1.0)) + p[10];
    return {p[0], intercept};
}

std::vector<std::string> EdgeModel::delay_param_names() const {
    std::vector<std::string> names{"R", "Cp", "vt", "alpha", "d0", "kT", "L", "CL"};
    if (form == Form::TwoStage) names.insert(names.end(), {"T20", "beta", "q1", "vt1", "alpha1"});
    return names;
}

std::vector<std::string> EdgeModel::slew_param_names() const {
    std::vector<std::string> names{"R", "Cp", "vt", "alpha", "m", "knee"};
    if (knee == SlewKnee::Sharp) names.push_back("n");
    if (knee == SlewKnee::Hinge) names.push_back("w");
    if (form == Form::TwoStage) names.insert(names.end(), {"T20", "beta", "gamma", "x0", "s0"});
    return names;
}

// ----------------------------------------------------------------------
// Starts of either form
// ----------------------------------------------------------------------
namespace {

// fastest-slew, lightest-load point: its delay sets the scale of the first stage
const Point &fast_light_point(const std::vector<Point> &points) {
    const Point *least = &points.front();
    for (const auto &point : points)
        if (point.slew_ps < least->slew_ps || (point.slew_ps == least->slew_ps && point.load_ff < least->load_ff))
            least = &point;
    return *least;
}

// one-stage start followed by the first stage's five, from physical values; the square
// transforms have no gradient at zero, so T20 and beta start above it
Eigen::VectorXd with_first_stage(const Eigen::VectorXd &one_stage, bool delay, double t20, double beta, double a,
                                 double b, double c) {
    Eigen::VectorXd x(one_stage.size() + kFirstStage);
    x.head(one_stage.size()) = one_stage;
    Eigen::Index at = one_stage.size();
    x[at] = std::sqrt(std::max(t20, kLeastFirstStage));
    x[at + 1] = std::sqrt(std::max(beta, kLeastFirstStage));
    x[at + 2] = delay ? std::log(a) : logit(a);
    x[at + 3] = delay ? logit(b) : std::log(b);
    x[at + 4] = std::log(c);
    return x;
}

// One-stage starts, or for the two-stage form those starts at each first-stage ramp, share of
// the input and first-stage threshold (delay) or power of the ramp (slew). The one-stage
// answer is one more start, with the first stage set where it adds next to nothing.
std::vector<Eigen::VectorXd> starts_of(Form form, bool delay, const std::vector<Point> &points,
                                       double ramp_per_slew, const Eigen::VectorXd &one_stage_answer,
                                       SlewKnee knee) {
    auto list = [delay, knee](const std::vector<Point> &points, double ramp_per_slew, double t20, double beta) {
        return delay ? delay_starts(points, ramp_per_slew, t20, beta)
                     : slew_starts(points, ramp_per_slew, t20, beta, knee);
    };
    if (form == Form::OneStage) return list(points, ramp_per_slew, 0.0, 1.0);

    const Point &light = fast_light_point(points);
    double scale = std::max(std::fabs(light.delay_ps), 1.0);
    double fast_ramp = ramp_per_slew * light.slew_ps;
    double slowest = light.slew_ps;
    for (const auto &point : points) slowest = std::max(slowest, point.slew_ps);
    double middle_ramp = ramp_per_slew * std::sqrt(light.slew_ps * slowest);
    double light_charge = std::max(light.out_slew_ps / (kHighCharge - kLowCharge), kLeastFirstStage);

    std::vector<Eigen::VectorXd> out;
    for (double t20 : {0.5 * scale, 2.0 * scale})
        for (double share : {0.03, 0.15, 0.5}) {
            if (delay) {
                for (double vt1 : {0.3, 0.6})
                    for (auto start : list(points, ramp_per_slew, t20, share)) {
                        start[4] -= charge_time(0.5 * scale, fast_ramp, vt1, 1.0) - 0.5 * fast_ramp;
                        out.push_back(with_first_stage(start, true, t20, share, 0.5 * scale, vt1, 1.0));
                    }
            } else {
                for (double gamma : {0.5, 0.9}) {
                    double beta = share * std::pow(middle_ramp, 1.0 - gamma);
                    for (const auto &start : list(points, ramp_per_slew, t20, share))
                        out.push_back(with_first_stage(start, false, t20, beta, gamma, 4.0 * light_charge,
                                                       0.2 * light.out_slew_ps));
                }
            }
        }
    if (delay) out.push_back(with_first_stage(one_stage_answer, true, 0.0, 1.0, kLeastFirstStage, 0.5, 1.0));
    else out.push_back(with_first_stage(one_stage_answer, false, 0.0, 1.0, 0.999, 1e6, kLeastFirstStage));
    return out;
}

// unconstrained vector of a fitted one-stage model, the inverse of the decoders above
Eigen::VectorXd encoded(const EdgeModel &model, bool delay, double lag_cap_ff) {
    const auto &p = delay ? model.delay_params : model.slew_params;
    Eigen::VectorXd x(p.size());
    encode_stage(x, stage_of(p));
    if (delay) {
        x[4] = p[4];
        x[5] = p[5];
        x[6] = std::log(p[6]);
        x[7] = logit(std::clamp(p[7] / lag_cap_ff, 1e-9, 1.0 - 1e-9));
    } else {
        x[4] = std::log(p[4]);
        x[5] = std::log(p[5]);
        if (model.knee == SlewKnee::Sharp) x[6] = std::log(std::max(p[6] - 1.0, 1e-9));
        if (model.knee == SlewKnee::Hinge) x[6] = std::log(p[6]);
    }
    return x;
}

// A start taken from a fitted model must keep a gradient in every parameter: the square
// transforms have none at zero and the logistic has next to none at its limits, so those values
// are held just inside. The square roots are held at kStartHold, far below the fixed starts'
// kLeastFirstStage, because fitted values lie below that: fa_1's slew beta reaches 2e-5, and a
// hold at 1e-3 moved such fits off the reference. A value outside the decoder's range (a negative
// Cp, a share above 1) becomes NaN here and is refused by the caller.
double held_square_root(double value) {
    return value < 0 ? std::numeric_limits<double>::quiet_NaN() : std::sqrt(std::max(value, kStartHold));
}

double held_logit(double share) {
    if (!(share >= 0 && share <= 1)) return std::numeric_limits<double>::quiet_NaN();
    return logit(std::clamp(share, kShareHold, 1.0 - kShareHold));
}

// unconstrained vector of a whole model of either form, the inverse of delay_physical and
// slew_physical; CL above its cap is held at the cap, as for the one-stage answer
Eigen::VectorXd whole_encoded(const EdgeModel &model, bool delay, double lag_cap_ff) {
    const auto &p = delay ? model.delay_params : model.slew_params;
    Eigen::VectorXd x = encoded(model, delay, lag_cap_ff);
    x[1] = held_square_root(p[1]);
    x[2] = held_logit(p[2]);
    if (delay) x[7] = held_logit(std::min(p[7] / lag_cap_ff, 1.0));
    if (model.form == Form::OneStage) return x;

    int at = delay ? kOneStageDelay : one_stage_slew_count(model.knee);
    x[at] = held_square_root(p[at]);
    x[at + 1] = held_square_root(p[at + 1]);
    x[at + 2] = delay ? std::log(p[at + 2]) : held_logit(p[at + 2]);
    x[at + 3] = delay ? held_logit(p[at + 3]) : std::log(p[at + 3]);
    x[at + 4] = std::log(p[at + 4]);
    return x;
}

}  // namespace

// ----------------------------------------------------------------------
// Solver coordinates
// ----------------------------------------------------------------------
SolverVectors solver_vectors(const EdgeModel &model, double lag_cap_ff) {
    if (!std::isfinite(lag_cap_ff) || lag_cap_ff <= 0)
        throw Error("fit: the cap of CL is " + message_number(lag_cap_ff) + " fF; it must be finite and positive");

    SolverVectors out;
    for (bool delay : {true, false}) {
        const char *what = delay ? "delay" : "output slew";
        const auto &params = delay ? model.delay_params : model.slew_params;
        check_count(what, model.form, delay, model.knee, params);

        Eigen::VectorXd x = whole_encoded(model, delay, lag_cap_ff);
        auto names = delay ? model.delay_param_names() : model.slew_param_names();
        for (Eigen::Index i = 0; i < x.size(); ++i)
            if (!std::isfinite(x[i]))
                throw Error(std::string("fit: ") + what + " parameter " + names[i] + " is " + message_number(params[i]) +
                            ", outside the range the fit can take");
        (delay ? out.delay : out.slew).assign(x.data(), x.data() + x.size());
    }
    return out;
}

EdgeModel model_of(const SolverVectors &vectors, const EdgeModel &shape, double lag_cap_ff) {
    int delay_count = param_count(shape.form, true, shape.knee);
    int slew_count = param_count(shape.form, false, shape.knee);
    if (static_cast<int>(vectors.delay.size()) != delay_count || static_cast<int>(vectors.slew.size()) != slew_count)
        throw Error("fit: solver vectors of " + std::to_string(vectors.delay.size()) + " and " +
                    std::to_string(vectors.slew.size()) + " values for a " + form_name(shape.form) + " model with a " +
                    knee_name(shape.knee) + " knee, which needs " + std::to_string(delay_count) + " and " +
                    std::to_string(slew_count));

    Eigen::VectorXd delay_x = Eigen::Map<const Eigen::VectorXd>(vectors.delay.data(), delay_count);
    Eigen::VectorXd slew_x = Eigen::Map<const Eigen::VectorXd>(vectors.slew.data(), slew_count);
    EdgeModel model = shape;
    model.delay_params = delay_physical(delay_x, lag_cap_ff);
    model.slew_params = slew_physical(slew_x, shape.knee);
    return model;
}

// ----------------------------------------------------------------------
// Fit of one state-edge
// ----------------------------------------------------------------------
namespace {

struct FitSetup {
    const std::vector<Point> &points;
    EdgeModel trial;
    double lag_cap = 0;

    Residuals residuals(bool delay) const {
        int count = static_cast<int>(points.size());
        return Residuals{param_count(trial.form, delay, trial.knee), count,
                         [this, delay, count](const Eigen::VectorXd &x, Eigen::VectorXd &residual) {
                             EdgeModel model = trial;
                             if (delay) model.delay_params = delay_physical(x, lag_cap);
                             else model.slew_params = slew_physical(x, trial.knee);
                             for (int i = 0; i < count; ++i) {
                                 const Point &point = points[i];
                                 double measured = delay ? point.delay_ps : point.out_slew_ps;
                                 double value = delay ? model.delay(point.slew_ps, point.load_ff)
                                                      : model.slew(point.slew_ps, point.load_ff);
                                 residual[i] = (value - measured) / bound_ps(measured);
                             }
                         }};
    }
};

FitSetup fit_setup(const std::vector<Point> &points, Form form, double ramp_per_slew, SlewKnee knee) {
    check_points(points, form, ramp_per_slew, knee);
    double heaviest = 0;
    for (const auto &point : points) heaviest = std::max(heaviest, point.load_ff);
    FitSetup setup{points, {}, kLagLoadShare * heaviest};
    setup.trial.form = form;
    setup.trial.knee = knee;
    setup.trial.ramp_per_slew = ramp_per_slew;
    return setup;
}

// the one-stage answer that a two-stage fit starts from, given or fitted here
EdgeModel one_stage_answer(const std::vector<Point> &points, double ramp_per_slew, SlewKnee knee,
                           const EdgeModel *given) {
    if (!given) return fit_edge(points, Form::OneStage, ramp_per_slew, nullptr, knee).model;
    if (given->form != Form::OneStage || given->ramp_per_slew != ramp_per_slew || given->knee != knee)
        throw Error("fit: the two-stage fit was given a " + form_name(given->form) + " answer with a " +
                    knee_name(given->knee) + " knee for a ramp per slew of " + message_number(given->ramp_per_slew) +
                    ", not a one-stage one with a " + knee_name(knee) + " knee for " + message_number(ramp_per_slew));
    return *given;
}

}  // namespace

FitResult judged(const EdgeModel &model, const std::vector<Point> &points) {
    FitResult result;
    result.model = model;
    for (const auto &point : points) {
        double delay_ratio =
            std::fabs(model.delay(point.slew_ps, point.load_ff) - point.delay_ps) / bound_ps(point.delay_ps);
        double slew_ratio =
            std::fabs(model.slew(point.slew_ps, point.load_ff) - point.out_slew_ps) / bound_ps(point.out_slew_ps);
        // std::max would drop a NaN, and a model that gives none at a training point must not pass
        auto keep = [](double &worst, double ratio) {
            if (std::isnan(ratio) || ratio > worst) worst = std::isnan(worst) ? worst : ratio;
        };
        keep(result.worst_delay_ratio, delay_ratio);
        keep(result.worst_slew_ratio, slew_ratio);
    }
    return result;
}

FitResult fit_edge(const std::vector<Point> &points, Form form, double ramp_per_slew, const EdgeModel *one_stage,
                   SlewKnee knee) {
    FitSetup setup = fit_setup(points, form, ramp_per_slew, knee);

    // the two-stage form starts, among others, from the one-stage answer
    Eigen::VectorXd delay_answer, slew_answer;
    if (form == Form::TwoStage) {
        EdgeModel answer = one_stage_answer(points, ramp_per_slew, knee, one_stage);
        delay_answer = encoded(answer, true, setup.lag_cap);
        slew_answer = encoded(answer, false, setup.lag_cap);
    }
    Eigen::VectorXd delay_x = least_cost(setup.residuals(true),
                                         starts_of(form, true, points, ramp_per_slew, delay_answer, knee), "delay");
    Eigen::VectorXd slew_x = least_cost(setup.residuals(false),
                                        starts_of(form, false, points, ramp_per_slew, slew_answer, knee), "output slew");

    EdgeModel model = setup.trial;
    model.delay_params = delay_physical(delay_x, setup.lag_cap);
    model.slew_params = slew_physical(slew_x, knee);
    return judged(model, points);
}

bool within_bound(const FitResult &result) { return result.worst_delay_ratio <= 1 && result.worst_slew_ratio <= 1; }

namespace {

FitResult one_run(const FitSetup &setup, const SolverVectors &from) {
    SolverVectors fitted;
    for (bool delay : {true, false}) {
        const auto &x = delay ? from.delay : from.slew;
        Eigen::VectorXd first = Eigen::Map<const Eigen::VectorXd>(x.data(), static_cast<Eigen::Index>(x.size()));
        Eigen::VectorXd answer = least_cost(setup.residuals(delay), {first}, delay ? "delay" : "output slew");
        (delay ? fitted.delay : fitted.slew).assign(answer.data(), answer.data() + answer.size());
    }
    return judged(model_of(fitted, setup.trial, setup.lag_cap), setup.points);
}

}  // namespace

FitResult fit_edge_once(const std::vector<Point> &points, const EdgeModel &start) {
    FitSetup setup = fit_setup(points, start.form, start.ramp_per_slew, start.knee);
    return one_run(setup, solver_vectors(start, setup.lag_cap));
}

FitResult fit_edge_from(const std::vector<Point> &points, const EdgeModel &start, bool *full_list) {
    FitSetup setup = fit_setup(points, start.form, start.ramp_per_slew, start.knee);
    SolverVectors from = solver_vectors(start, setup.lag_cap);

    // one start gives one answer or none, and none counts as a point outside the bound
    FitResult result;
    bool inside = false;
    try {
        result = one_run(setup, from);
        inside = within_bound(result);
    } catch (const Error &) {
        inside = false;
    }

    if (full_list) *full_list = !inside;
    if (inside) return result;
    return fit_edge(points, start.form, start.ramp_per_slew, nullptr, start.knee);
}

// A value below the hold of a lower limit stays below it when moved, and the start holds it there
// as it holds every start taken from a fitted model (mux2i_1's fitted slew Cp at tt on the kit's
// plain netlists, 7e-12 fF, was one).
EdgeModel moved_start(const EdgeModel &model, const std::vector<Point> &points, double share) {
    if (!(share > 0 && share < 1))
        throw Error("fit: a start is moved by a share of " + message_number(share) + ", not one between 0 and 1");
    FitSetup setup = fit_setup(points, model.form, model.ramp_per_slew, model.knee);

    EdgeModel moved = model;
    for (bool delay : {true, false}) {
        const char *what = delay ? "delay" : "output slew";
        auto &params = delay ? moved.delay_params : moved.slew_params;
        check_count(what, model.form, delay, model.knee, params);
        auto names = delay ? model.delay_param_names() : model.slew_param_names();

        for (std::size_t i = 0; i < params.size(); ++i) {
            const std::string &name = names[i];
            bool share_coded = name == "vt" || name == "vt1" || name == "gamma" || name == "CL";
            bool square_coded = name == "Cp" || name == "T20" || name == "beta";
            double top = name == "CL" ? setup.lag_cap : 1.0;
            std::string where = std::string("fit: ") + what + " parameter " + name + " is " + message_number(params[i]);
            if (params[i] == 0 && !share_coded && !square_coded) throw Error(where + ", which no share moves");

            // vt at 0.995, say, would pass 1 when moved up, so it is moved down by the same share
            double up = params[i] * (1.0 + share);
            params[i] = share_coded && up > top * (1.0 - kShareHold) ? params[i] * (1.0 - share) : up;
            if (share_coded && params[i] > top * (1.0 - kShareHold))
                throw Error(where + ", past its upper limit of " + message_number(top) + " even when moved down");
        }
    }
    return moved;
}

FitResult refit_slew(const std::vector<Point> &points, const FitResult &fitted, SlewKnee knee,
                     const EdgeModel *one_stage) {
    Form form = fitted.model.form;
    FitSetup setup = fit_setup(points, form, fitted.model.ramp_per_slew, knee);

    Eigen::VectorXd slew_answer;
    if (form == Form::TwoStage) {
        if (!one_stage) throw Error("fit: a two-stage slew refit needs the one-stage answer of its knee");
        slew_answer = encoded(one_stage_answer(points, fitted.model.ramp_per_slew, knee, one_stage), false, setup.lag_cap);
    }
    Eigen::VectorXd slew_x = least_cost(
        setup.residuals(false), starts_of(form, false, points, fitted.model.ramp_per_slew, slew_answer, knee),
        "output slew");

    EdgeModel model = fitted.model;
    model.knee = knee;
    model.slew_params = slew_physical(slew_x, knee);
    return judged(model, points);
}

}  // namespace kw
