// ----------------------------------------------------------------------
// model.cpp    One-stage ramp delay model and its weighted fit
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
constexpr int    kDelayParams     = 6;
constexpr int    kSlewParams      = 6;
constexpr int    kMaxEvaluations  = 2000;
constexpr double kBadResidual     = 1e6;

const char *const kTwoStageMissing = "two-stage form not built yet";

std::string number(double value) {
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

// The slew floor follows m T once the ramp is well past the knee and fades as T cubed below it.
// A plain m T added at every ramp overshoots the fast-input slews that do not depend on T.
double slew_floor(double ramp_ps, double per_ramp, double knee_ps) {
    if (ramp_ps <= 0) return 0;
    double cube = ramp_ps * ramp_ps * ramp_ps;
    return per_ramp * cube / (ramp_ps * ramp_ps + knee_ps * knee_ps);
}

void check_query(const char *what, double slew_ps, double load_ff) {
    if (!std::isfinite(slew_ps) || !std::isfinite(load_ff) || slew_ps < 0 || load_ff < 0)
        throw Error(std::string(what) + " asked at slew " + number(slew_ps) + " ps, load " + number(load_ff) +
                    " fF; both must be finite and not negative");
}

void check_count(const char *what, const std::vector<double> &params, int expected) {
    if (static_cast<int>(params.size()) != expected)
        throw Error(std::string("one-stage ") + what + " model holds " + std::to_string(params.size()) +
                    " parameters, needs " + std::to_string(expected));
}

// ----------------------------------------------------------------------
// Parameter transforms
// ----------------------------------------------------------------------
double logistic(double value) { return 1.0 / (1.0 + std::exp(-value)); }
double logit(double share) { return std::log(share / (1.0 - share)); }

// unconstrained vector order: log R, sqrt Cp, logit vt, log alpha, then the tail
Stage decode_stage(const Eigen::VectorXd &x) {
    return {std::exp(x[0]), x[1] * x[1], logistic(x[2]), std::exp(x[3])};
}

void encode_stage(Eigen::VectorXd &x, const Stage &stage) {
    x[0] = std::log(stage.r_kohm);
    x[1] = std::sqrt(stage.cp_ff);
    x[2] = logit(stage.vt);
    x[3] = std::log(stage.alpha);
}

std::vector<double> delay_physical(const Eigen::VectorXd &x) {
    Stage stage = decode_stage(x);
    return {stage.r_kohm, stage.cp_ff, stage.vt, stage.alpha, x[4], x[5]};
}

std::vector<double> slew_physical(const Eigen::VectorXd &x) {
    Stage stage = decode_stage(x);
    return {stage.r_kohm, stage.cp_ff, stage.vt, stage.alpha, std::exp(x[4]), std::exp(x[5])};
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

Eigen::VectorXd least_cost(const Residuals &residuals, const std::vector<Eigen::VectorXd> &starts, const char *what) {
    double best_cost = std::numeric_limits<double>::infinity();
    Eigen::VectorXd best;

    for (const auto &start : starts) {
        Eigen::VectorXd x = start;
        Eigen::NumericalDiff<Residuals> differences(residuals);
        Eigen::LevenbergMarquardt<Eigen::NumericalDiff<Residuals>> solver(differences);
        solver.parameters.maxfev = kMaxEvaluations;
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

std::vector<Eigen::VectorXd> delay_starts(const std::vector<Point> &points, double ramp_per_slew) {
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

    std::vector<Eigen::VectorXd> starts;
    for (double per_ramp : {0.0, -0.2, 0.2}) {
        for (double vt : {0.2, 0.4, 0.6}) {
            for (double alpha : {0.5, 1.0, 2.0}) {
                Eigen::VectorXd x(kDelayParams);
                encode_stage(x, {r_kohm, cp_ff, vt, alpha});
                x[5] = per_ramp;
                x[4] = line.intercept - r_kohm * cp_ff - ramp * (0.5 - (1.0 - vt) / (alpha + 1.0) + per_ramp);
                starts.push_back(x);
            }
        }
    }
    return starts;
}

std::vector<Eigen::VectorXd> slew_starts(const std::vector<Point> &points, double ramp_per_slew) {
    Line line = line_at_fastest_slew(points, &Point::out_slew_ps);
    double fastest = points.front().slew_ps, slowest = fastest, lightest = points.front().load_ff;
    for (const auto &point : points) {
        fastest = std::min(fastest, point.slew_ps);
        slowest = std::max(slowest, point.slew_ps);
        lightest = std::min(lightest, point.load_ff);
    }
    double middle_ramp = ramp_per_slew * std::sqrt(fastest * slowest);

    // the fast-input output slew is 1.2 R (C + Cp)
    double r_kohm = line.slope / (kHighCharge - kLowCharge);
    double cp_ff = std::max(line.intercept / line.slope, 0.05 * lightest);

    std::vector<Eigen::VectorXd> starts;
    for (double vt : {0.2, 0.4, 0.6}) {
        for (double alpha : {0.5, 1.0, 2.0}) {
            for (double per_ramp : {0.1, 0.3}) {
                for (double knee_share : {0.25, 1.0}) {
                    Eigen::VectorXd x(kSlewParams);
                    encode_stage(x, {r_kohm, cp_ff, vt, alpha});
                    x[4] = std::log(per_ramp);
                    x[5] = std::log(knee_share * middle_ramp);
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
void check_points(const std::vector<Point> &points, double ramp_per_slew) {
    if (!std::isfinite(ramp_per_slew) || ramp_per_slew <= 0)
        throw Error("fit: ramp per slew is " + number(ramp_per_slew) + "; it must be finite and positive");

    int needed = std::max(kDelayParams, kSlewParams);
    if (static_cast<int>(points.size()) < needed)
        throw Error("fit: " + std::to_string(points.size()) + " points for a one-stage model that needs at least " +
                    std::to_string(needed));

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
            throw Error("fit: point " + std::to_string(i) + " (slew " + number(point.slew_ps) + " ps, load " +
                        number(point.load_ff) + " fF) has " + field.name + " " + number(value) +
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
double EdgeModel::delay(double slew_ps, double load_ff) const {
    if (form == Form::TwoStage) throw Error(kTwoStageMissing);
    check_count("delay", delay_params, kDelayParams);
    check_query("delay", slew_ps, load_ff);

    Stage stage = stage_of(delay_params);
    double ramp = ramp_per_slew * slew_ps;
    return stage.time_at(stage.load_charge(load_ff), ramp) - 0.5 * ramp + delay_params[4] + delay_params[5] * ramp;
}

// The output slew keeps its own R, Cp, vt and alpha: reusing the delay's set and fitting only
// a scale and a floor left up to seven bounds of error on nand3_2 at light load.
double EdgeModel::slew(double slew_ps, double load_ff) const {
    if (form == Form::TwoStage) throw Error(kTwoStageMissing);
    check_count("output slew", slew_params, kSlewParams);
    check_query("output slew", slew_ps, load_ff);

    Stage stage = stage_of(slew_params);
    double ramp = ramp_per_slew * slew_ps;
    double charge = stage.load_charge(load_ff);
    double spread = stage.time_at(kHighCharge * charge, ramp) - stage.time_at(kLowCharge * charge, ramp);
    return spread + slew_floor(ramp, slew_params[4], slew_params[5]);
}

Asymptote EdgeModel::asymptote() const {
    if (form == Form::TwoStage) throw Error(kTwoStageMissing);
    check_count("delay", delay_params, kDelayParams);
    return {delay_params[0], delay_params[0] * delay_params[1] + delay_params[4]};
}

std::vector<std::string> EdgeModel::delay_param_names() const {
    if (form == Form::TwoStage) throw Error(kTwoStageMissing);
    return {"R", "Cp", "vt", "alpha", "d0", "kT"};
}

std::vector<std::string> EdgeModel::slew_param_names() const {
    if (form == Form::TwoStage) throw Error(kTwoStageMissing);
    return {"R", "Cp", "vt", "alpha", "m", "knee"};
}

// ----------------------------------------------------------------------
// Fit of one state-edge
// ----------------------------------------------------------------------
FitResult fit_edge(const std::vector<Point> &points, Form form, double ramp_per_slew) {
    if (form == Form::TwoStage) throw Error(kTwoStageMissing);
    check_points(points, ramp_per_slew);

    int count = static_cast<int>(points.size());
    EdgeModel trial;
    trial.form = form;
    trial.ramp_per_slew = ramp_per_slew;

    // delay
    Residuals delay_residuals{kDelayParams, count, [&](const Eigen::VectorXd &x, Eigen::VectorXd &residual) {
                                  EdgeModel model = trial;
                                  model.delay_params = delay_physical(x);
                                  for (int i = 0; i < count; ++i) {
                                      const Point &point = points[i];
                                      residual[i] = (model.delay(point.slew_ps, point.load_ff) - point.delay_ps) /
                                                    bound_ps(point.delay_ps);
                                  }
                              }};
    Eigen::VectorXd delay_x = least_cost(delay_residuals, delay_starts(points, ramp_per_slew), "delay");

    // output slew
    Residuals slew_residuals{kSlewParams, count, [&](const Eigen::VectorXd &x, Eigen::VectorXd &residual) {
                                 EdgeModel model = trial;
                                 model.slew_params = slew_physical(x);
                                 for (int i = 0; i < count; ++i) {
                                     const Point &point = points[i];
                                     residual[i] = (model.slew(point.slew_ps, point.load_ff) - point.out_slew_ps) /
                                                   bound_ps(point.out_slew_ps);
                                 }
                             }};
    Eigen::VectorXd slew_x = least_cost(slew_residuals, slew_starts(points, ramp_per_slew), "output slew");

    FitResult result;
    result.model = trial;
    result.model.delay_params = delay_physical(delay_x);
    result.model.slew_params = slew_physical(slew_x);

    // worst training points
    for (const auto &point : points) {
        double delay_ratio = std::fabs(result.model.delay(point.slew_ps, point.load_ff) - point.delay_ps) /
                             bound_ps(point.delay_ps);
        double slew_ratio = std::fabs(result.model.slew(point.slew_ps, point.load_ff) - point.out_slew_ps) /
                            bound_ps(point.out_slew_ps);
        result.worst_delay_ratio = std::max(result.worst_delay_ratio, delay_ratio);
        result.worst_slew_ratio = std::max(result.worst_slew_ratio, slew_ratio);
    }
    return result;
}

}  // namespace kw
