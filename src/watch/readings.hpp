// ----------------------------------------------------------------------
// readings.hpp    Second readings of the watched values
// ----------------------------------------------------------------------
#pragma once

#include <cmath>
#include <string>
#include <vector>

#include "common/project.hpp"
#include "fit/model.hpp"
#include "proofs/effort.hpp"
#include "watch/watch_list.hpp"

namespace kw {

// the model against a direct run at one fixed point
struct FixedReading {
    WatchedEdge edge;
    Point direct;
    double model_delay_ps = 0;
    double model_slew_ps = 0;
    double delay_ratio = 0;    // |model - direct| over the bound of the direct value
    double slew_ratio = 0;

    bool ok() const { return delay_ratio <= 1 && slew_ratio <= 1; }
};

// the model's secant k against the secant of the two direct runs; allowed is the sum of the
// two direct delays' bounds over the slew span
struct SecantReading {
    WatchedEdge edge;
    double direct_k = 0;
    double model_k = 0;
    double allowed = 0;

    bool ok() const { return std::fabs(model_k - direct_k) <= allowed; }
};

FixedReading fixed_reading(const WatchedEdge &edge, const EdgeModel &model, const Point &direct);

// throws unless the second point's slew lies above the first's at the same load
SecantReading secant_reading(const WatchedEdge &edge, const EdgeModel &model, const Point &first, const Point &second);

// The direct runs of one state-edge at the fixed point and at the second slew, in that order, from
// a measured points file, filed under the output edge that ngspice saw. Throws naming the source
// and the state-edge when either is missing or given twice.
std::pair<Point, Point> fixed_runs(const Json &measured, const std::string &source, const WatchedEdge &edge,
                                   const FixedPoint &fixed);

// A reading outside its limit. Only a step-bench line and tau or p_inv may be listed in
// cells/watch_misses.toml; a fixed point or a secant is an accuracy gate and never listed.
struct ReadingMiss {
    std::string item;             // WatchedEdge::name(), or tau or p_inv
    std::string condition;
    bool listable = false;
    std::string text;
};

// every reading of one condition
struct ConditionReadings {
    std::string condition;
    Reference model;              // tau and p_inv of the fitted inv_1
    Reference bench;              // the same from inv_1's step bench
    std::vector<FixedReading> fixed;
    std::vector<SecantReading> secants;
    std::vector<LineCheck> lines;
    std::vector<std::pair<WatchedEdge, double>> training;   // worst training residual of each fit, in bounds

    bool tau_ok() const;
    bool p_inv_ok() const;
    std::vector<ReadingMiss> misses() const;
};

// a step-bench line, tau or p_inv known to miss at the conditions named
struct ListedMiss {
    std::string item;
    std::vector<std::string> conditions;
    std::string note;
};

// Rows [[miss]] of item, conditions and note. Throws naming the file and the row (counted from 1)
// when the file is missing or garbled, or on an unknown key, a missing or wrongly typed value, an
// item that is not tau, p_inv or a watched state-edge, an empty or unknown condition list, a
// condition named twice, a repeated item or an empty note.
std::vector<ListedMiss> read_listed_misses(const std::string &path, const WatchList &watch,
                                           const std::vector<std::string> &conditions);

// whether a miss of that item at that condition is listed
bool is_listed(const std::vector<ListedMiss> &listed, const std::string &item, const std::string &condition);

// Readings of one condition from the watch build: BUILD/points/CONDITION and BUILD/params/CONDITION.
// Throws on a missing file or reading; a reading outside its limit is a miss, not an error.
ConditionReadings condition_readings(const WatchList &watch, const std::string &build, const std::string &condition);

// The failures of one condition: each miss not listed for it, and each item listed for it that
// no longer misses, so that a mended reading leaves the list.
std::vector<std::string> reading_failures(const std::vector<ReadingMiss> &misses, const std::vector<ListedMiss> &listed,
                                          const std::string &condition);

// reports/readings.md over the conditions given, with the listed misses apart
std::string readings_report(const std::vector<ConditionReadings> &conditions, const std::vector<ListedMiss> &listed,
                            const std::string &command);

}  // namespace kw
