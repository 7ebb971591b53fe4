// ----------------------------------------------------------------------
// chain_stage.cpp    Chain deck, its run and the chain report
// ----------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>

#include "catalogue/catalogue.hpp"
#include "catalogue/left_out.hpp"
#include "common/error.hpp"
#include "common/pending.hpp"
#include "common/project.hpp"
#include "common/report.hpp"
#include "common/settings.hpp"
#include "fit/params.hpp"
#include "kit/kitlib.hpp"
#include "kit/units.hpp"
#include "proofs/chain.hpp"
#include "spice/bench.hpp"
#include "spice/measure.hpp"
#include "spice/runner.hpp"
#include "spice/stage.hpp"

namespace kw {

namespace fs = std::filesystem;

namespace {

// the deck's instances, ties on the rails
std::vector<ChainInstance> deck_instances(const Netlist &netlist) {
    std::vector<ChainInstance> out;
    for (const auto &instance : netlist.instances) {
        ChainInstance each;
        each.name = instance.name;
        each.cell = instance.cell;
        for (const auto &[pin, net] : instance.pins)
            each.nodes[pin] = net == "1'b1" ? "vpwr" : net == "1'b0" ? "vgnd" : net;
        out.push_back(each);
    }
    return out;
}

std::string stage_row(const StageCheck &check) {
    const auto &arc = check.stage.arc;
    std::string state = arc.side.empty() ? "none" : arc.when();
    std::string group = !check.group.empty() ? "when " + check.group
                        : check.states == 1         ? "no when, one state"
                                                    : "no when, slowest of " + std::to_string(check.states) + " states";
    std::string source = check.slew_source.empty() ? "its group" : "merged from " + check.slew_source;
    return "| " + std::to_string(check.number) + " | " + check.stage.instance + " | " + check.stage.cell + " | " +
           arc.related + " " + edge_name(check.input_rise) + " to " + arc.output + " " + edge_name(check.output_rise) + " | " +
           state + " | " + group + " | " + formatted("%.1f", check.sta_slew_in) + " | " +
           formatted("%.2f", check.sta_load) + " | " + formatted("%.1f", check.sta_delay) + " | " +
           formatted("%.1f", check.spice_delay) + " | " +
           formatted("%+.1f", 100 * (check.sta_delay - check.spice_delay) / check.spice_delay) + " | " +
           formatted("%.1f", check.sta_slew) + " | " + formatted("%.1f", check.spice_slew) + " | " +
           formatted("%+.1f", 100 * (check.sta_slew - check.spice_slew) / check.spice_slew) + " | " + source + " |\n";
}

}  // namespace

int run_chain(const Settings &settings, const std::string &netlist_path, const std::string &paths) {
    Kit kit = find_kit(settings.kit);
    auto catalogue = read_catalogue(settings.catalogue);
    auto conditions = read_conditions(settings.conditions);
    const Condition &condition = find_condition(conditions, settings.condition);
    auto left_out = read_pending_left_out(settings.left_out, catalogue, settings.pending);
    auto library = read_liberty(settings.library());
    LibHeader header = read_header(*library);
    double ps = ps_per_time_unit(header), ff = ff_per_cap_unit(header);

    Netlist netlist = read_netlist(read_file(netlist_path), netlist_path);
    auto stages = chain_stages(netlist, catalogue);

    // a cell that no stage can hold stands on the pending list as miss:chain:CELL
    auto unstageable = cells_without_whole_arc(catalogue, left_out);
    check_pending(settings.pending, "miss:chain:", unstageable);
    std::vector<std::string> unstaged;
    for (const auto &name : unstageable) unstaged.push_back(find_cell(catalogue, name).full_name());
    check_chain_cells(netlist, stages, *library, netlist_path, unstaged);

    // OpenSTA's paths, before and after SDF
    std::map<std::pair<bool, bool>, PathReport> reports;   // input rise, after SDF
    for (bool rise : {true, false})
        for (bool sdf : {false, true}) {
            std::string file = paths + "." + edge_name(rise) + (sdf ? ".sdf" : "") + ".path";
            PathReport report = read_path_report(read_file(file), file);
            if (report.steps.empty() || report.steps.front().rise != rise)
                throw Error(file + ": the path does not start with an input " + edge_name(rise));
            reports[{rise, sdf}] = report;
        }
    auto kit_library = read_liberty(kit.liberty());
    std::string first_cell = "sky130_fd_sc_hd__" + stages.front().cell;
    double slew = chain_input_slew(reports.at({true, false}), reports.at({false, false}),
                                   cell_grid(*kit_library, first_cell), paths + ".rise.path");

    // the deck
    ChainDeckInputs inputs;
    inputs.top = netlist.module;
    for (const auto &instance : netlist.instances) {
        const CellSpec &spec = find_cell(catalogue, instance.cell.substr(std::string("sky130_fd_sc_hd__").size()));
        inputs.subckts[instance.cell] = catalogue_subckt(spec, kit, settings.root);
    }
    inputs.instances = deck_instances(netlist);
    inputs.input = stages.front().from;
    std::vector<std::pair<double, int>> priors;
    for (const auto &stage : stages) {
        inputs.stages.push_back({stage.instance, stage.from, stage.to});
        priors.push_back({find_cell(catalogue, stage.cell).prior_kohm, stage.fanout});
    }
    inputs.condition = condition;
    inputs.header = header;
    inputs.models = kit.models();
    inputs.template_dir = settings.templates;
    inputs.slew_ps = slew * ps;
    inputs.stop_ps = chain_stop_ps(std::max(ramp_ps(inputs.slew_ps, header, true), ramp_ps(inputs.slew_ps, header, false)),
                                   priors);
    std::string folder = settings.build + "/chain/" + settings.condition;
    std::string deck = folder + "/" + netlist.module + ".sp";
    write_file(deck, chain_deck(inputs));

    // one deck through the runner and the cache
    std::vector<std::string> instances;
    for (const auto &stage : stages) instances.push_back(stage.instance);
    RunOptions options = pool_options(settings);
    options.workers = 1;
    Job job;
    job.name = settings.condition + "/" + netlist.module;
    job.deck_path = deck;
    job.points = 2;
    job.ends_point = ends_point;
    auto results = run_jobs({job}, options, [&](const std::string &text) {
        try {
            read_chain_output(text, "output", instances, condition.vdd, header.slew_derate);
        } catch (const Error &error) {
            return std::string(error.what());
        }
        return std::string();
    });
    std::string out = folder + "/" + netlist.module + ".out";
    write_file(out, read_file(results.front().output));
    ChainRuns runs = read_chain_output(read_file(out), out, instances, condition.vdd, header.slew_derate);

    // both tools, stage by stage
    std::vector<PathCheck> checks;
    bool same = true;
    for (bool rise : {true, false}) {
        std::string file = paths + "." + edge_name(rise) + ".path";
        PathCheck check = check_chain(reports.at({rise, false}), reports.at({!rise, false}), rise ? runs.rise : runs.fall,
                                      stages, *library, left_out, ps, ff, file);
        for (const auto &stage : check.stages)
            if (stage.group.empty() && stage.states > 1)
                check_slowest_state(stage, read_params(settings.params_file(stage.stage.cell)));
        same = same && same_path(reports.at({rise, false}), reports.at({rise, true}));
        checks.push_back(check);
    }

    // report
    std::string name = fs::path(paths).filename().string();
    std::string text = report_head("Timed chain " + netlist.module + " at " + settings.condition,
                                   "make chain (kornerwatch chain --condition " + settings.condition + ")");
    text += "## 1 Chain\n\n";
    std::string load_cell;
    for (const auto &instance : netlist.instances)
        for (const auto &[pin, net] : instance.pins)
            if (net == netlist.outputs.front() && instance.name != stages.back().instance) load_cell = instance.cell;
    text += netlist_path + " holds " + std::to_string(stages.size()) + " stages, one for each cell of " +
            settings.library() + ". Each stage drives the same input pin of four copies of the next stage's cell, "
            "and the last drives four copies of " + load_cell + ". OpenSTA (sta/chain.tcl) "
            "times it with an input transition of " + formatted("%.1f", slew * ps) + " ps, and ngspice runs " + deck +
            " with a linear ramp of the same 20 to 80 percent time. The whole path must agree within " +
            formatted("%.0f", 100 * chain_path_bound) + " percent of ngspice's delay for both input edges.\n\n";
    text += "The table below gives the path from input 50 percent to output 50 percent.\n\n";
    text += "| Input | OpenSTA (ps) | ngspice (ps) | Error (%) | After SDF (ps) | Within bound |\n|---|---|---|---|---|---|\n";
    int misses = 0;
    for (const auto &check : checks) {
        const PathReport &after = reports.at({check.input_rise, true});
        bool agrees = path_agrees(check.sta, check.spice);
        misses += agrees ? 0 : 1;
        text += "| " + edge_name(check.input_rise) + " | " + formatted("%.1f", check.sta) + " | " + formatted("%.1f", check.spice) +
                " | " + formatted("%+.2f", 100 * path_error(check.sta, check.spice)) + " | " +
                formatted("%.1f", (after.arrival - after.start) * ps) + " | " + (agrees ? "yes" : "MISS") + " |\n";
    }
    text += std::string("\nAfter write_sdf and read_sdf, OpenSTA ") +
            (same ? "reports the same pins, edges and arrival for both input edges.\n"
                  : "reports a different path for at least one input edge.\n");

    for (const auto &check : checks) {
        text += "\n## " + std::string(check.input_rise ? "2" : "3") + " Stages, input " + edge_name(check.input_rise) + "\n\n";
        text += "Each stage's delay and output slew come from OpenSTA's report and from ngspice. The group is the timing "
                "group whose table OpenSTA's delay equals at its input slew and load, and the slew source says whether "
                "the slew OpenSTA carries at the output is that group's or merged from a group that the ties rule out.\n\n";
        text += "| Stage | Instance | Cell | Arc | State | Group | Input slew (ps) | Load (fF) | OpenSTA delay (ps) | "
                "ngspice delay (ps) | Error (%) | OpenSTA slew (ps) | ngspice slew (ps) | Error (%) | Slew source |\n"
                "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
        for (const auto &stage : check.stages) text += stage_row(stage);
    }
    text += "\nA stage of a cell written as the slowest of its states has its side inputs tied to the state that is "
            "slowest at OpenSTA's slew and load for the output edge, by the fitted models (design review DR9); "
            "kornerwatch chain stops otherwise.\n";
    write_file(settings.reports + "/" + name + ".md", text);

    for (const auto &check : checks)
        std::printf("chain %s: input %s, OpenSTA %.1f ps, ngspice %.1f ps, %+.2f %%%s\n", settings.condition.c_str(),
                    edge_name(check.input_rise).c_str(), check.sta, check.spice, 100 * path_error(check.sta, check.spice),
                    path_agrees(check.sta, check.spice) ? "" : ", outside the bound");
    if (!same) std::printf("chain %s: the path after read_sdf differs\n", settings.condition.c_str());
    return misses == 0 && same ? 0 : 1;
}

}  // namespace kw
