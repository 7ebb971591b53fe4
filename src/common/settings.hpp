// ----------------------------------------------------------------------
// settings.hpp    Command-line settings shared by every stage
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace kw {

// condition at which the model form of every state-edge is chosen
constexpr const char *reference_condition = "tt";

// Params folder of the convergence run that fits a condition's training points again from its
// own answer with every parameter moved (fit --moved-start); nothing is simulated for it.
inline std::string moved_start_run(const std::string &condition) { return condition + "_start_moved"; }

struct Settings {
    std::string kit = "sky130A";
    std::string condition = "tt";
    std::vector<std::string> cells;
    int jobs = 0;                                  // 0: one worker per core
    std::string command = "ngspice -b {deck}";
    std::string catalogue = "cells/catalogue.toml";
    std::string conditions = "cells/conditions.toml";
    std::string forms = "cells/forms.toml";
    std::string left_out = "cells/left_out.toml";
    std::string review_points = "cells/review_points.toml";
    std::string grids = "cells/grids";             // committed training grids, one CONDITION.toml each
    std::string effort_misses = "cells/effort_misses.toml";
    std::string watch_misses = "cells/watch_misses.toml";
    std::string step_edges = "cells/step_study.toml";  // state-edges of the step study
    std::string pending = "signoff/pending";
    std::string signoff = "signoff/kornerwatch.toml";   // its [library] netlist must name the characterised files
    std::string templates = "decks";
    std::string build = "build";
    std::string root = ".";                        // repository root, from which a cell's netlist key resolves
    std::string cache = "build/cache";            // shared by every build folder, keyed by content
    int slews = 0;                                 // training slews of a study; 0: the committed count
    std::string reports = "reports";
    std::string watch_list = "baseline/watch.toml";
    std::string baseline = "baseline";             // baselines and tolerances
    bool watch = false;                            // bench: the watch list's states instead of the library's
    std::string library_build;                     // watch bench: library folder whose training points it takes
    std::vector<std::string> more_conditions;      // run: further conditions whose decks share the pool
    std::string start;                             // params folder a fit starts from; empty: the fixed list
    bool moved_start = false;                      // fit: the start moved by start_move_share, one run, no list
    std::string warm;                              // fit: committed answer of the library to start from
    bool cold = false;                             // fit at tt: the fixed list alone, by hand

    std::string deck_folder(const std::string &cell) const { return build + "/decks/" + condition + "/" + cell; }
    std::string points_file(const std::string &cell) const { return build + "/points/" + condition + "/" + cell + ".json"; }
    std::string params_file(const std::string &cell) const { return build + "/params/" + condition + "/" + cell + ".json"; }
    std::string cell_lib(const std::string &cell) const { return build + "/lib/" + condition + "/" + cell + ".lib"; }
    std::string library() const { return build + "/lib/kornerwatch_" + condition + ".lib"; }
};

// stages, one command each
int run_catalogue(const Settings &settings);
int run_extract(const Settings &settings, const std::string &magic_folder, const std::string &out_folder);
int run_compare(const Settings &settings, const std::string &report_folder);
int run_bench(const Settings &settings);
int run_watch_bench(const Settings &settings);
int run_decks(const Settings &settings);
int run_measure(const Settings &settings);
int run_fit(const Settings &settings);
int run_forms(const Settings &settings);
int run_warm_file(const Settings &settings, const std::string &out);
int run_effort(const Settings &settings);
int run_liberty(const Settings &settings);
int run_head(const Settings &settings);
int run_unseen(const Settings &settings);
int run_kit_tables(const Settings &settings, const std::string &signoff_report, const std::string &plain_report);
int run_chain(const Settings &settings, const std::string &netlist, const std::string &paths);
int run_cost(const Settings &settings, int points_per_corner);
int run_readings(const Settings &settings);
int run_baseline(const Settings &settings);
int run_tolerances(const Settings &settings);
int run_drift(const Settings &settings);
int run_drift_table(const Settings &settings);
int run_supply_drop(const Settings &settings);

}  // namespace kw
