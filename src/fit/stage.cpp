// ----------------------------------------------------------------------
// stage.cpp    Fit and logical-effort stages
// ----------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "catalogue/catalogue.hpp"
#include "common/error.hpp"
#include "common/report.hpp"
#include "common/parallel.hpp"
#include "common/project.hpp"
#include "common/settings.hpp"
#include "fit/forms.hpp"
#include "fit/model.hpp"
#include "fit/params.hpp"
#include "fit/training.hpp"
#include "fit/warm.hpp"
#include "kit/kitlib.hpp"
#include "spice/bench.hpp"
#include "spice/points.hpp"

namespace kw {

namespace {

std::string group_name(const std::string &cell, const EdgePoints &group) {
    return cell + " " + group.arc.id() + " output " + edge_name(group.output_rise);
}

FitResult fit_group(const std::string &cell, const EdgePoints &group, Form form, const LibHeader &header,
                    const EdgeModel *one_stage = nullptr) {
    try {
        return fit_edge(group.points, form, ramp_ps(1.0, header, group.input_rise), one_stage);
    } catch (const Error &error) {
        throw Error(group_name(cell, group) + ", " + form_name(form) + ": " + error.what());
    }
}

// The start keeps the stage's own ramp per slew, which is an input of the fit and not a fitted value.
FitResult fit_group_from(const std::string &cell, const EdgePoints &group, EdgeModel start, const LibHeader &header,
                         bool *full_list, const std::string &from) {
    start.ramp_per_slew = ramp_ps(1.0, header, group.input_rise);
    try {
        return fit_edge_from(group.points, start, full_list);
    } catch (const Error &error) {
        throw Error(group_name(cell, group) + ", " + form_name(start.form) + " from the " + from + ": " + error.what());
    }
}

// The convergence run of make tolerances measures where one run from the moved start ends, so
// it takes no fallback to the fixed list, which would give the reference answer again.
FitResult fit_group_moved(const std::string &cell, const EdgePoints &group, EdgeModel start, const LibHeader &header) {
    start.ramp_per_slew = ramp_ps(1.0, header, group.input_rise);
    try {
        return fit_edge_once(group.points, moved_start(start, group.points));
    } catch (const Error &error) {
        throw Error(group_name(cell, group) + ", " + form_name(start.form) + " from the moved reference: " + error.what());
    }
}

}  // namespace

// ----------------------------------------------------------------------
// fit
// ----------------------------------------------------------------------

int run_fit(const Settings &settings) {
    if (settings.moved_start && settings.start.empty())
        throw Error("fit --moved-start needs the params folder to start from (--start)");
    if (int(!settings.start.empty()) + int(!settings.warm.empty()) + int(settings.cold) > 1)
        throw Error("fit starts from one of a reference fit (--start), the committed answer (--warm) and the "
                    "fixed list (--cold)");
    // every fit at the reference condition starts from the committed answer, or says that it does not
    if (settings.condition == reference_condition && settings.start.empty() && settings.warm.empty() && !settings.cold)
        throw Error(std::string("fit at ") + reference_condition +
                    " starts from the committed answer of its library (--warm FILE) or, by hand, from the fixed "
                    "list alone (--cold)");
    std::string written = settings.moved_start ? moved_start_run(settings.condition) : settings.condition;

    Kit kit = find_kit(settings.kit);
    auto catalogue = read_catalogue(settings.catalogue);
    auto library = read_liberty(kit.liberty());
    LibHeader header = read_header(*library);
    FormFile forms = read_forms(settings.forms, catalogue);
    // a committed file that cannot be read stops the fit before any cell, naming the file
    bool warm = !settings.warm.empty();
    WarmFile warm_file = warm ? read_warm_file(settings.warm) : WarmFile{};

    for (const auto &name : settings.cells) {
        const CellSpec &cell = find_cell(catalogue, name);
        bool internal = internal_stage(kit, cell, settings.root);
        if (!internal) check_no_rows(forms, name);

        std::string source = settings.points_file(name);
        Json measured = read_json(source);

        // the forms are looked up before any fit starts, so a missing row stops the stage at once
        auto groups = training_groups(measured, source);
        std::vector<Form> chosen;
        std::vector<EdgeRequest> requests;
        for (const auto &group : groups) {
            chosen.push_back(internal ? form_of(forms, name, group.arc.id(), edge_name(group.output_rise))
                                      : Form::OneStage);
            requests.push_back({group.arc, group.output_rise, chosen.back()});
        }

        bool started = !settings.start.empty();
        std::vector<EdgeModel> starts;
        if (started) starts = reference_starts(settings.start, name, requests);
        std::vector<WarmStart> warm_starts;
        if (warm)
            for (const auto &request : requests) warm_starts.push_back(warm_start(warm_file, name, request));

        // char, not bool: std::vector<bool> packs its elements, so workers setting neighbours would race
        std::vector<FitResult> results(groups.size());
        std::vector<char> full_lists(groups.size(), 0);
        parallel_for(groups.size(), settings.jobs, [&](std::size_t k) {
            if (warm && warm_starts[k].found) {
                bool full_list = false;
                results[k] = fit_group_from(name, groups[k], warm_starts[k].model, header, &full_list, "committed answer");
                full_lists[k] = full_list;
                return;
            }
            if (!started) {
                results[k] = fit_group(name, groups[k], chosen[k], header);
                return;
            }
            if (settings.moved_start) {
                results[k] = fit_group_moved(name, groups[k], starts[k], header);
                return;
            }
            bool full_list = false;
            results[k] = fit_group_from(name, groups[k], starts[k], header, &full_list, "reference");
            full_lists[k] = full_list;
        });

        Json edges = Json::array();
        for (std::size_t k = 0; k < groups.size(); ++k) {
            const EdgePoints &group = groups[k];
            const FitResult &result = results[k];
            Form form = chosen[k];
            std::string output = edge_name(group.output_rise);
            auto line = result.model.asymptote();
            Json model;
            try {
                model = model_json(result.model);
            } catch (const Error &error) {
                throw Error(group_name(name, group) + ", " + form_name(form) + ": " + error.what());
            }
            Json row = {{"arc", arc_json(group.arc)},
                        {"output_edge", output},
                        {"input_edge", edge_name(group.input_rise)},
                        {"model", model},
                        {"training_points", group.points.size()},
                        {"worst_delay_ratio", result.worst_delay_ratio},
                        {"worst_slew_ratio", result.worst_slew_ratio},
                        {"slope_ps_per_ff", line.slope_ps_per_ff},
                        {"intercept_ps", line.intercept_ps}};
            std::string how = form_name(form);
            std::string start;
            if (started)
                start = settings.moved_start ? "moved reference" : full_lists[k] ? "full list" : "reference";
            else if (warm && warm_starts[k].found)
                start = full_lists[k] ? "full list" : "warm";
            else if (warm)
                start = "fixed list, " + warm_starts[k].reason;
            else if (settings.cold)
                start = "fixed list, by --cold";
            if (!start.empty()) {
                row["start"] = start;
                how += ", start " + start;
            }
            edges.push_back(row);
            std::printf("fit %s %-28s %s, worst training delay %.2f, slew %.2f of the bound\n", name.c_str(),
                        (group.arc.id() + "/" + output).c_str(), how.c_str(), result.worst_delay_ratio,
                        result.worst_slew_ratio);
        }

        if (warm) {
            std::size_t kept = 0, fallen = 0, missing = 0;
            for (std::size_t k = 0; k < groups.size(); ++k)
                (warm_starts[k].found ? (full_lists[k] ? fallen : kept) : missing) += 1;
            std::printf("fit %s: %zu of %zu state-edges from the committed answer, %zu fell back to the fixed list "
                        "with a training point outside the bound, %zu had no start in %s\n",
                        name.c_str(), kept, groups.size(), fallen, missing, settings.warm.c_str());
        }

        auto pins = pin_capacitances(field(measured, "charges", source), cell, source);
        Json pin_rows = Json::array();
        for (const auto &input : cell.inputs)
            pin_rows.push_back({{"pin", input}, {"rise_ff", pins[input].first}, {"fall_ff", pins[input].second}});

        Json out = {{"cell", name}, {"condition", written}, {"edges", edges}, {"pins", pin_rows}};
        write_json(settings.build + "/params/" + written + "/" + name + ".json", out);
    }
    return 0;
}

// ----------------------------------------------------------------------
// committed answer
// ----------------------------------------------------------------------

// The fitted params of every cell at the condition, in cell order, into the file beside the
// committed library that the next fit of the library starts from.
int run_warm_file(const Settings &settings, const std::string &out) {
    std::vector<FittedCell> cells;
    std::string command = "kornerwatch warm-file --condition " + settings.condition;
    std::size_t edges = 0;
    for (const auto &name : settings.cells) {
        std::string path = settings.params_file(name);
        FittedCell cell = read_params(path);
        if (cell.cell != name) throw Error(path + " holds the fit of " + cell.cell + ", not " + name);
        edges += cell.edges.size();
        cells.push_back(cell);
        command += " --cell " + name;
    }
    write_file(out, warm_file_text(cells, settings.condition, command + " --out " + out));
    std::printf("warm-file: %zu state-edges of %zu cells at %s into %s\n", edges, cells.size(),
                settings.condition.c_str(), out.c_str());
    return 0;
}

// ----------------------------------------------------------------------
// forms
// ----------------------------------------------------------------------

// Both forms are fitted to every state-edge of each cell with an internal stage, and the
// choice replaces that cell's rows in the committed file; other cells' rows are kept.
int run_forms(const Settings &settings) {
    if (settings.condition != reference_condition)
        throw Error("forms are chosen at the reference condition " + std::string(reference_condition) + " only, not " +
                    settings.condition);
    Kit kit = find_kit(settings.kit);
    auto catalogue = read_catalogue(settings.catalogue);
    auto library = read_liberty(kit.liberty());
    LibHeader header = read_header(*library);
    FormFile forms = read_forms(settings.forms, catalogue);

    std::vector<FormChoice> rows;
    for (const auto &row : forms.rows)
        if (std::find(settings.cells.begin(), settings.cells.end(), row.cell) == settings.cells.end())
            rows.push_back(row);

    for (const auto &name : settings.cells) {
        const CellSpec &cell = find_cell(catalogue, name);
        if (!internal_stage(kit, cell, settings.root)) {
            std::printf("forms %s: no internal stage, one-stage throughout\n", name.c_str());
            continue;
        }
        std::string source = settings.points_file(name);
        auto groups = training_groups(read_json(source), source);
        std::vector<FitResult> ones(groups.size()), twos(groups.size());
        parallel_for(groups.size(), settings.jobs, [&](std::size_t k) {
            ones[k] = fit_group(name, groups[k], Form::OneStage, header);
            twos[k] = fit_group(name, groups[k], Form::TwoStage, header, &ones[k].model);
        });

        for (std::size_t k = 0; k < groups.size(); ++k) {
            const EdgePoints &group = groups[k];
            const FitResult &one = ones[k];
            const FitResult &two = twos[k];
            FormChoice row;
            row.cell = name;
            row.arc = group.arc.id();
            row.output_edge = edge_name(group.output_rise);
            row.one_stage_worst = std::max(one.worst_delay_ratio, one.worst_slew_ratio);
            row.two_stage_worst = std::max(two.worst_delay_ratio, two.worst_slew_ratio);
            row.form = choose_form(row.one_stage_worst, row.two_stage_worst);
            rows.push_back(row);
            std::printf("forms %s: one-stage %.2f, two-stage %.2f, %s\n", group_name(name, group).c_str(),
                        row.one_stage_worst, row.two_stage_worst, form_name(row.form).c_str());
        }
    }

    std::string cells;
    for (const auto &name : settings.cells) cells += " --cell " + name;
    write_file(settings.forms, forms_text(rows, "kornerwatch forms --condition " + settings.condition + cells));
    return 0;
}

}  // namespace kw
