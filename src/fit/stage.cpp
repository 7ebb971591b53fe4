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
                         bool *full_list) {
    start.ramp_per_slew = ramp_ps(1.0, header, group.input_rise);
    try {
        return fit_edge_from(group.points, start, full_list);
    } catch (const Error &error) {
        throw Error(group_name(cell, group) + ", " + form_name(start.form) + " from the reference: " + error.what());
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
    std::string written = settings.moved_start ? moved_start_run(settings.condition) : settings.condition;

    Kit kit = find_kit(settings.kit);
    auto catalogue = read_catalogue(settings.catalogue);
    auto library = read_liberty(kit.liberty());
    LibHeader header = read_header(*library);
    FormFile forms = read_forms(settings.forms, catalogue);

    for (const auto &name : settings.cells) {
        const CellSpec &cell = find_cell(catalogue, name);
        bool internal = internal_stage(kit, cell, settings.root);
        if (!internal) check_no_rows(forms, name);

        std::string source = settings.points_file(name);
        Json measured = read_json(source);

        // the forms are looked up before any fit starts, so a missing row stops the stage at once
        auto groups = training_groups(measured, source);
        std::vector<Form> chosen;
        for (const auto &group : groups)
            chosen.push_back(internal ? form_of(forms, name, group.arc.id(), edge_name(group.output_rise))
                                      : Form::OneStage);

        bool started = !settings.start.empty();
        std::vector<EdgeModel> starts;
        if (started) {
            std::vector<EdgeRequest> requests;
            for (std::size_t k = 0; k < groups.size(); ++k)
                requests.push_back({groups[k].arc, groups[k].output_rise, chosen[k]});
            starts = reference_starts(settings.start, name, requests);
        }

        // char, not bool: std::vector<bool> packs its elements, so workers setting neighbours would race
        std::vector<FitResult> results(groups.size());
        std::vector<char> full_lists(groups.size(), 0);
        parallel_for(groups.size(), settings.jobs, [&](std::size_t k) {
            if (!started) {
                results[k] = fit_group(name, groups[k], chosen[k], header);
                return;
            }
            if (settings.moved_start) {
                results[k] = fit_group_moved(name, groups[k], starts[k], header);
                return;
            }
            bool full_list = false;
            results[k] = fit_group_from(name, groups[k], starts[k], header, &full_list);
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
            if (started) {
                std::string start = settings.moved_start ? "moved reference" : full_lists[k] ? "full list" : "reference";
                row["start"] = start;
                how += ", start " + start;
            }
            edges.push_back(row);
            std::printf("fit %s %-28s %s, worst training delay %.2f, slew %.2f of the bound\n", name.c_str(),
                        (group.arc.id() + "/" + output).c_str(), how.c_str(), result.worst_delay_ratio,
                        result.worst_slew_ratio);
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
