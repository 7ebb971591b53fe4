// ----------------------------------------------------------------------
// tolerances.hpp    Drift tolerances from the convergence runs
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "watch/drift.hpp"
#include "watch/values.hpp"

namespace kw {

// A rerun at the reference settings carries up to the numerical error that a convergence run
// shows, in either direction, so two reruns can differ by twice it. Three times leaves a margin.
constexpr double tolerance_multiple = 3;

struct ConvergenceFigure {
    std::string value;            // one of numeric_value_names()
    ToleranceKind kind = ToleranceKind::Relative;
    double largest_change = 0;    // |change| as drift defines it
    std::string item;             // where it occurs: WatchedEdge::name(), or inv_1
    std::string run;              // condition of the run, or the moved-start run (tt_start_moved)
};

// The largest |change| of each numeric value from the reference over every watched item and
// run. Throws naming the run and item when a run holds other state-edges than the reference,
// when its sense or form differs, or when a change is not finite; throws when there is no run
// or no state-edge.
std::vector<ConvergenceFigure> convergence_figures(const WatchValues &reference, const std::vector<WatchValues> &runs);

// Text of reports/convergence.md. Table 1 holds the figures; where each run's own figures are
// given (convergence_figures of that run alone, in the order of runs), table 2 lists them.
std::string convergence_report(const std::vector<ConvergenceFigure> &figures, const std::vector<std::string> &runs,
                               const std::string &command,
                               const std::vector<std::vector<ConvergenceFigure>> &per_run = {});

// The table of a convergence report. Throws naming the file, and the line where there is one,
// when the file or table is missing, or on a row that does not parse, an unknown, repeated or
// missing value name, a kind other than the value's own, a figure that is negative or not
// finite, or a tolerance other than tolerance_multiple times the figure.
std::vector<ConvergenceFigure> read_convergence(const std::string &path);

// tolerance_multiple times each largest change as the report prints it (%.6g), rounded the same
// way; throws on a missing or repeated value name or a kind other than the value's own
Tolerances tolerances_from(const std::vector<ConvergenceFigure> &figures);

// text of baseline/tolerances.toml
std::string tolerances_text(const Tolerances &tolerances, const std::string &command);

// Throws naming the file and the row (counted from 1) when the file is missing or garbled, or on
// an unknown key, a missing, unknown or repeated value name, a kind other than the value's own,
// or an amount that is not a finite non-negative number.
Tolerances read_tolerances(const std::string &path);

// Throws naming both files and the value where a typed tolerance differs, as %.6g prints it,
// from the one that the convergence figures give.
void check_tolerances(const Tolerances &typed, const std::string &tolerance_path,
                      const std::vector<ConvergenceFigure> &figures, const std::string &convergence_path);

}  // namespace kw
