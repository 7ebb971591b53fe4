// ----------------------------------------------------------------------
// step_study.hpp    Fast-input curve far past the step bench
// ----------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "common/settings.hpp"
#include "fit/model.hpp"
#include "fit/params.hpp"

namespace kw {

// Loads of the study as multiples of the heaviest training load. They double, so that every
// three neighbours span a factor of four as the step bench's loads do, the window at 1, 2 and 4
// is the step bench's own, and three windows lie wholly past it.
inline constexpr double study_load_factors[] = {0.25, 0.5, 1, 2, 4, 8, 16, 32};
constexpr int window_loads = 3;

// one delay at one load
struct LoadDelay {
    double load_ff = 0;
    double delay_ps = 0;
};

// Least-squares line through the points. Throws unless there are two or more, every value is
// finite and the loads all differ.
Asymptote line_through(const std::vector<LoadDelay> &points);

// the line through every window_loads neighbouring loads, lightest window first, whatever the
// order of the points; throws as line_through does or on fewer points than a window
std::vector<Asymptote> local_lines(const std::vector<LoadDelay> &points);

// the line through the window_loads heaviest loads
Asymptote far_line(const std::vector<LoadDelay> &points);

// How far a line lies from a reference line in units of the effort tolerances: the larger of
// |dS| / (tau_tolerance |S|) and |dD0| / (p_tolerance |D0|), both taken from the reference.
// At most 1 where the effort proof would call the two in agreement.
double tolerance_share(const Asymptote &line, const Asymptote &reference);

enum class StepVerdict { Unsettled, BenchRight, ModelRight, BothAgree, NeitherAgrees };
std::string verdict_text(StepVerdict verdict);

// The far line must agree with the window one load lighter and with itself run at half the
// largest step, else the curve has not settled. A settled far line that agrees with the bench's
// line alone makes the bench right and the model's asymptote wrong; with the asymptote alone,
// the model right and the bench's line short of the asymptote.
StepVerdict step_verdict(const Asymptote &far, const Asymptote &before_far, const Asymptote &far_half_step,
                         const Asymptote &bench, const Asymptote &model);

// ======================================================================
// studied state-edges
// ======================================================================

// library: the tt library's params and step bench; watcher: the watch build's at the condition
enum class StudySource { Library, Watcher };

// State-edges that the watcher fits (CELL/ARC/EDGE) and the watch list that names them. The
// watcher lies above the proofs, so its caller reads the list and passes the names in.
struct WatchedNames {
    std::string path;
    std::vector<std::string> edges;
};

struct StudiedEdge {
    std::string cell;
    std::string arc;            // Arc::id()
    std::string output_edge;    // rise or fall
    StudySource source = StudySource::Library;
    std::string reason;         // why it is studied

    std::string name() const { return cell + "/" + arc + "/" + output_edge; }
};

// One [[edge]] row a state-edge: cell, arc, output, fit (library or watcher) and reason. Throws
// naming the file and the row (counted from 1) when the file is missing or garbled, or on an
// unknown key, a missing or wrongly typed value, an empty reason, an unknown fit, a state-edge the
// catalogue lacks, a watcher's state-edge that the watch list lacks, a repeated state-edge, and a
// file without an edge of inv_1, the control.
std::vector<StudiedEdge> read_studied_edges(const std::string &path, const std::vector<CellSpec> &catalogue,
                                            const WatchedNames &watched);

// The rows of settings.step_edges studied at the condition, in file order: the library's at the
// reference condition only, where the library is characterised, and the watcher's at every
// condition. Throws on an unknown condition and as read_studied_edges does.
std::vector<StudiedEdge> studied_edges(const Settings &settings, const std::vector<CellSpec> &catalogue,
                                       const WatchedNames &watched);

// The fitted model of one studied state-edge from a params file. Throws naming the file and the
// state-edge on a missing or garbled file, a fit of another cell, a missing state-edge and a
// model whose asymptote cannot be taken.
EdgeModel studied_model(const std::string &params_path, const StudiedEdge &edge);

// ======================================================================
// simulated points
// ======================================================================

// step: near-step input (step_ramp_ps); half_step: the same at half the largest time step;
// fastest: the fastest training slew
enum class StudySeries { Step, HalfStep, Fastest };
std::string series_name(StudySeries series);

struct StudyPoint {
    std::string edge;           // StudiedEdge::name()
    StudySeries series = StudySeries::Step;
    double factor = 0;
    double slew_ps = 0;
    double load_ff = 0;
    double delay_ps = 0;
};

Json study_points_json(const std::string &condition, const std::vector<StudyPoint> &points);

// Points of build/step_study/CONDITION/points.json. Throws naming the file when it is missing or
// garbled, is of another condition, or holds a row with a missing or wrong value, an unknown
// series, a non-finite or non-positive load or slew, a non-finite delay or a repeated point.
std::vector<StudyPoint> read_study_points(const std::string &path, const std::string &condition);

// ======================================================================
// one state-edge
// ======================================================================

// a training point at the fastest training slew, with the model beside it
struct GridReading {
    double load_ff = 0;
    double simulated_ps = 0;
    double model_ps = 0;
};

struct EdgeStudy {
    StudiedEdge edge;
    double step_slew_ps = 0;
    double fastest_slew_ps = 0;
    std::vector<double> factors;                 // ascending
    std::vector<LoadDelay> step, half_step, fastest;
    std::vector<double> model_step, model_fastest;
    std::vector<Asymptote> windows;              // local lines of step, lightest first
    Asymptote far, far_half_step;
    Asymptote bench, model;
    std::vector<GridReading> grid;               // fastest training slew, training loads
    StepVerdict verdict = StepVerdict::Unsettled;

    // The model's D0 less the far line's, split at the heaviest training load C1: the model
    // against ngspice at the fastest training slew, the change from that slew to the step in the
    // model against ngspice, what the model and ngspice still bend past C1, and the slope
    // difference times C1. The five parts sum to the difference exactly.
    double grid_gap_ps = 0;
    double slew_gap_ps = 0;
    double model_bend_ps = 0;
    double simulated_bend_ps = 0;
    double slope_lever_ps = 0;
};

// The study of one state-edge from its points (every series at every factor, each once), its
// model and its bench line. Throws naming the state-edge on a missing or repeated point, series
// whose factors differ, or a step or fastest series whose slews are not all one.
EdgeStudy study_edge(const StudiedEdge &edge, const std::vector<StudyPoint> &points, const EdgeModel &model,
                     const Asymptote &bench, const std::vector<GridReading> &grid);

// training points of one state-edge at its fastest training slew, from a measured points file
std::vector<GridReading> fastest_training(const Json &measured, const std::string &source, const StudiedEdge &edge,
                                          const EdgeModel &model);

// reports/step_study_CONDITION.md; edges_path is the list the state-edges were read from
std::string step_study_report(const std::string &condition, const std::vector<EdgeStudy> &studies,
                              const std::string &command, const std::string &edges_path);

// plans, runs and measures the study's decks through the cache, then writes the report
int run_step_study(const Settings &settings, const std::string &watch_build, const WatchedNames &watched);

}  // namespace kw
