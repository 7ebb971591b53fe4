// ----------------------------------------------------------------------
// main.cpp    kornerwatch command line, one subcommand a stage
// ----------------------------------------------------------------------
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>

#include <CLI/CLI.hpp>

#include "catalogue/catalogue.hpp"
#include "common/error.hpp"
#include "common/report.hpp"
#include "common/settings.hpp"
#include "fit/model.hpp"
#include "fit/refine.hpp"
#include "fit/study.hpp"
#include "liberty/compare.hpp"
#include "proofs/path.hpp"
#include "proofs/step_study.hpp"
#include "spice/bench.hpp"
#include "watch/watch_list.hpp"

int main(int argc, char **argv) {
    kw::Settings settings;
    int cost_points = 4;
    std::string signoff_report = "build/signoff/kornerwatch/report.json";
    std::string plain_report = "reports/kit_tables_plain_tt.md";
    std::string netlist;
    std::string study_folder = "build/study", study_edges = "cells/training_study.toml";
    std::vector<int> study_slews{5, 6, 8, 9};

    CLI::App app{"kornerwatch: logical-effort fits of sky130_fd_sc_hd cells, Liberty and drift"};
    app.require_subcommand(1);

    auto common = [&](CLI::App *command, bool with_cells) {
        command->add_option("--kit", settings.kit, "process kit under $PDK_ROOT")->capture_default_str();
        command->add_option("--condition", settings.condition, "operating condition")->capture_default_str();
        command->add_option("--build", settings.build, "folder of every file the stages write")->capture_default_str();
        if (with_cells) command->add_option("--cell", settings.cells, "cell of the catalogue (repeatable)")->required();
    };

    std::map<CLI::App *, std::function<int()>> actions;
    auto add = [&](const char *name, const char *about, bool with_cells, std::function<int()> action) {
        CLI::App *command = app.add_subcommand(name, about);
        common(command, with_cells);
        actions[command] = action;
        return command;
    };

    add("catalogue", "print the arcs and state counts of the catalogue", false,
        [&] { return kw::run_catalogue(settings); });
    std::string magic_folder = "build/extracted/magic", report_folder = "build/extracted/netgen";
    std::string extracted_folder = kw::extracted_folder;
    auto extract = add("extract", "write Magic's netlist of each cell in a fixed order", true,
                       [&] { return kw::run_extract(settings, magic_folder, extracted_folder); });
    extract->add_option("--magic", magic_folder, "folder of Magic's netlists")->capture_default_str();
    extract->add_option("--to", extracted_folder, "folder of the written netlists, which the benches read from "
                        "build/extracted")->capture_default_str();
    auto compare = add("compare", "judge netgen's comparison of each extracted cell with the kit's netlist", true,
                       [&] { return kw::run_compare(settings, report_folder); });
    compare->add_option("--reports", report_folder, "folder of netgen's reports, one CELL.txt a cell")
        ->capture_default_str();
    for (auto *command : {extract, compare})
        command->add_option("--catalogue", settings.catalogue, "catalogue of the cells")->capture_default_str();
    auto bench = add("bench", "write the decks and point plan of each cell", true,
                     [&] { return settings.watch ? kw::run_watch_bench(settings) : kw::run_bench(settings); });
    bench->add_option("--slews", settings.slews, "training slews, for a study (0: the committed count)")
        ->capture_default_str();
    bench->add_flag("--watch", settings.watch, "bench the watched states only, with fixed points and step bench");
    bench->add_option("--watch-list", settings.watch_list, "watch list")->capture_default_str();
    bench->add_option("--library", settings.library_build,
                      "build folder of the library at the same condition, whose training points and charges of the "
                      "watched states a watch bench takes instead of simulating them again");
    bench->add_option("--catalogue", settings.catalogue, "catalogue of the cells")->capture_default_str();
    bench->add_option("--and-condition", settings.more_conditions,
                      "further condition of a watch bench (repeatable); conditions of one model section share decks");
    auto run = add("run", "run the decks of each cell through the cache", true, [&] { return kw::run_decks(settings); });
    run->add_option("-j,--jobs", settings.jobs, "workers (0: one per core)")->capture_default_str();
    run->add_option("--command", settings.command, "run command; {deck} is the deck")->capture_default_str();
    run->add_option("--and-condition", settings.more_conditions, "further condition run in the same pool (repeatable)");
    add("measure", "read the points of each cell from its ngspice output", true,
        [&] { return kw::run_measure(settings); });
    auto fit = add("fit", "fit the model of every state-edge", true, [&] { return kw::run_fit(settings); });
    fit->add_option("-j,--jobs", settings.jobs, "threads (0: one per core)")->capture_default_str();
    auto start = fit->add_option("--start", settings.start, "params folder of the reference fit to start from");
    fit->add_flag("--moved-start", settings.moved_start,
                  "move every parameter of the start by " + kw::formatted("%g", 100 * kw::start_move_share) +
                      " percent, fit once without the fixed list, and write the params as CONDITION_start_moved")
        ->needs(start);
    auto warm = fit->add_option("--warm", settings.warm,
                                "committed answer of the library (make sample) that each state-edge starts from");
    auto cold = fit->add_flag("--cold", settings.cold, "every state-edge from the fixed list of starts alone");
    warm->excludes(start);
    cold->excludes(start);
    warm->excludes(cold);
    std::string warm_out;
    auto warm_file = add("warm-file", "write the committed answer of the library from the params of every cell", true,
                         [&] { return kw::run_warm_file(settings, warm_out); });
    warm_file->add_option("--out", warm_out, "file to write, beside the committed library")->required();
    auto refine = add("refine", "refine the training grid of every state-edge where its model misses, two rounds", true, [&] {
        auto catalogue = kw::read_catalogue(settings.catalogue);
        auto watch = kw::read_watch_list(settings.watch_list, catalogue);
        std::vector<kw::FixedLines> fixed;
        for (const auto &cell : watch.cells) {
            kw::FixedLines lines{cell.cell, {}, {cell.fixed.slew_ps, cell.fixed.second_slew_ps}, {cell.fixed.load_ff}};
            for (const auto &arc : watch.arcs_of(cell.cell)) lines.arcs.push_back(arc.arc);
            fixed.push_back(lines);
        }
        return kw::run_refine(settings, fixed);
    });
    refine->add_option("-j,--jobs", settings.jobs, "workers and threads (0: one per core)")->capture_default_str();
    refine->add_option("--watch-list", settings.watch_list, "watch list, whose fixed points no inserted line may come "
                       "near")->capture_default_str();
    auto forms = add("forms", "choose the model form of each state-edge at the reference condition", true,
                     [&] { return kw::run_forms(settings); });
    forms->add_option("-j,--jobs", settings.jobs, "threads (0: one per core)")->capture_default_str();
    add("effort", "derive tau, p_inv, g and p, and check them against the reference benches", true,
        [&] { return kw::run_effort(settings); });
    add("liberty", "write the Liberty of each cell", true, [&] { return kw::run_liberty(settings); });
    add("head", "write the library head of the condition", false, [&] { return kw::run_head(settings); });
    add("unseen", "judge the models and the written tables at unseen points", true,
        [&] { return kw::run_unseen(settings); });
    auto kit_tables = add("kit-tables", "compare the models with ngspice and the kit's tables, with histograms", true,
                          [&] { return kw::run_kit_tables(settings, signoff_report, plain_report); });
    kit_tables->add_option("--signoff", signoff_report, "signoff's report.json, for its kit median")
        ->capture_default_str();
    kit_tables->add_option("--plain", plain_report, "report of the last run on the kit's plain netlists")
        ->capture_default_str();
    std::string compared_lib, against_lib;
    auto compare_libs = add("compare-libs", "compare every delay and transition table of two written libraries", false, [&] {
        kw::LibraryComparison result = kw::compare_libraries(compared_lib, against_lib);
        std::printf("compare-libs: %zu tables, %zu values at shared points, largest change %.3g (%s)\n", result.tables,
                    result.values, result.largest_change, result.largest_at.c_str());
        std::printf("compare-libs: %zu tables on other indices\n", result.other_indices.size());
        for (const auto &name : result.other_indices) std::printf("  %s\n", name.c_str());
        return 0;
    });
    compare_libs->add_option("--lib", compared_lib, "library compared")->required();
    compare_libs->add_option("--against", against_lib, "library it is compared against")->required();
    kw::AdderPaths adder_paths;
    auto path = add("path", "check OpenSTA's longest adder path and carry-fall path against the written tables", false,
                    [&] { return kw::run_path(settings, adder_paths, netlist); });
    path->add_option("--path", adder_paths.longest, "report_checks path before SDF")->required();
    path->add_option("--sdf-path", adder_paths.longest_sdf, "report_checks path after read_sdf")->required();
    path->add_option("--carry-path", adder_paths.carry_fall, "longest path through a falling COUT before SDF")
        ->required();
    path->add_option("--carry-sdf-path", adder_paths.carry_fall_sdf,
                     "longest path through a falling COUT after read_sdf")->required();
    path->add_option("--netlist", netlist, "mapped Verilog netlist")->required();
    std::string chain_netlist, chain_paths;
    auto chain = add("chain", "time a chain in ngspice and compare it with OpenSTA's paths", false,
                     [&] { return kw::run_chain(settings, chain_netlist, chain_paths); });
    chain->add_option("--netlist", chain_netlist, "structural Verilog netlist of the chain")->required();
    chain->add_option("--paths", chain_paths,
                      "OpenSTA's reports PATHS.rise.path and PATHS.fall.path, and the same with .sdf before .path")
        ->required();
    auto study = add("study", "fit the studied state-edges at several training slew counts and knees", false,
                     [&] { return kw::run_study(settings, study_folder, study_slews, study_edges); });
    study->add_option("--study", study_folder, "folder holding one build folder sN per slew count")
        ->capture_default_str();
    study->add_option("--slews", study_slews, "slew counts (repeatable)")->capture_default_str();
    study->add_option("--edges", study_edges, "studied state-edges")->capture_default_str();
    study->add_option("-j,--jobs", settings.jobs, "threads (0: one per core)")->capture_default_str();
    auto readings = add("readings", "judge the watched models against direct runs and the step bench at every condition",
                        false, [&] { return kw::run_readings(settings); });
    readings->add_option("--watch-list", settings.watch_list, "watch list")->capture_default_str();
    auto supply = add("supply-drop", "compare the delay increase at 1.62 V from direct runs and models", false,
                      [&] { return kw::run_supply_drop(settings); });
    supply->add_option("--watch-list", settings.watch_list, "watch list")->capture_default_str();
    auto baseline = add("baseline", "write baseline/CONDITION.json from the watched fits", false,
                        [&] { return kw::run_baseline(settings); });
    auto tolerances = add("tolerances", "write the tolerances from the convergence runs of the reference", false,
                          [&] { return kw::run_tolerances(settings); });
    bool reference = false;
    auto drift = add("drift", "compare the watched values of a condition with its baseline", false, [&] {
        if (reference) settings.condition = kw::reference_condition;
        return kw::run_drift(settings);
    });
    drift->add_flag("--reference", reference, "the reference condition against baseline/tt.json");
    auto table = add("drift-table", "write every variant against the reference baseline to reports/drift.md", false,
                     [&] { return kw::run_drift_table(settings); });
    for (auto *command : {readings, supply, baseline, tolerances, drift, table}) {
        if (command != readings && command != supply)
            command->add_option("--watch-list", settings.watch_list, "watch list")->capture_default_str();
        command->add_option("--baseline", settings.baseline, "folder of baselines and tolerances")->capture_default_str();
    }
    auto cost = add("cost", "time a point of each cell at the corners of its grid", true,
                    [&] { return kw::run_cost(settings, cost_points); });
    cost->add_option("--points", cost_points, "points timed at each corner")->capture_default_str();
    std::string watch_build = "build/watch";
    auto step_study = add("step-study",
                          "run the near-step input far past the step bench's loads for every studied state-edge", false,
                          [&] {
                              auto catalogue = kw::read_catalogue(settings.catalogue);
                              auto watch = kw::read_watch_list(settings.watch_list, catalogue);
                              return kw::run_step_study(settings, watch_build, {watch.path, watch.edge_names()});
                          });
    step_study->add_option("--watch-build", watch_build, "build folder of the watcher")->capture_default_str();
    step_study->add_option("--edges", settings.step_edges, "studied state-edges")->capture_default_str();
    step_study->add_option("-j,--jobs", settings.jobs, "workers (0: one per core)")->capture_default_str();

    CLI11_PARSE(app, argc, argv);

    // every ngspice run keeps to one thread
    setenv("OMP_NUM_THREADS", "1", 1);

    try {
        for (auto *command : app.get_subcommands()) return actions.at(command)();
    } catch (const kw::Error &error) {
        std::fprintf(stderr, "kornerwatch: %s\n", error.what());
        return 2;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "kornerwatch: unexpected failure: %s\n", error.what());
        return 2;
    }
    return 2;
}
