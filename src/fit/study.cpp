// ----------------------------------------------------------------------
// study.cpp    Training grid study of slew count and knee
// ----------------------------------------------------------------------
#include "fit/study.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <map>
#include <optional>
#include <set>

#include "common/error.hpp"
#include "common/parallel.hpp"
#include "common/project.hpp"
#include "common/report.hpp"
#include "common/rows.hpp"
#include "fit/forms.hpp"
#include "fit/training.hpp"
#include "kit/kitlib.hpp"
#include "spice/bench.hpp"

namespace kw {

std::vector<StudyEdge> read_study_edges(const std::string &path, const std::vector<CellSpec> &catalogue) {
    std::vector<StudyEdge> rows;
    std::set<std::string> seen;
    for (const auto &entry : read_rows(path, "edge", {"cell", "arc", "output", "reason"})) {
        auto cell = entry["cell"].value<std::string>();
        auto arc = entry["arc"].value<std::string>();
        auto output = entry["output"].value<std::string>();
        auto reason = entry["reason"].value<std::string>();
        if (!cell || !arc || !output || !reason)
            throw Error(path + ": an [[edge]] row lacks one of cell, arc, output, reason");
        const std::string name = *cell + " " + *arc + " output " + *output;
        try {
            find_state_edge(catalogue, *cell, *arc, *output);
        } catch (const Error &error) {
            throw Error(path + ": " + name + ": " + error.what());
        }
        if (reason->empty()) throw Error(path + ": " + name + ": the reason is empty");
        if (!seen.insert(name).second) throw Error(path + ": " + name + " is listed twice");
        rows.push_back({*cell, *arc, *output, *reason});
    }
    if (rows.empty()) throw Error(path + ": no [[edge]] row");
    return rows;
}

StudyCase choose_study(const std::vector<StudyCase> &cases, double margin) {
    if (cases.empty()) throw Error("training study: no case to choose from");
    for (const auto &one : cases)
        if (one.slews < 2 || !std::isfinite(one.points) || one.points < 0 || !std::isfinite(one.worst_training) ||
            one.worst_training < 0)
            throw Error("training study: the case of " + std::to_string(one.slews) + " slews with a " +
                        knee_name(one.knee) + " knee has an unusable figure");

    auto within = [margin](const StudyCase &one) { return one.worst_training <= margin; };
    bool any = std::any_of(cases.begin(), cases.end(), within);
    const StudyCase *best = nullptr;
    for (const auto &one : cases) {
        if (any && !within(one)) continue;
        if (!best) {
            best = &one;
            continue;
        }
        bool better = any ? (one.points < best->points ||
                             (one.points == best->points && one.worst_training < best->worst_training))
                          : (one.worst_training < best->worst_training ||
                             (one.worst_training == best->worst_training && one.points < best->points));
        if (better) best = &one;
    }
    return *best;
}

namespace {

const SlewKnee kKnees[] = {SlewKnee::Fade, SlewKnee::Sharp, SlewKnee::Hinge};
constexpr int kKneeCount = 3;

struct StudyWorst {
    double delay = 0, slew = 0;
    int count = 0;
    double larger() const { return std::max(delay, slew); }
};

StudyWorst worst_of(const EdgeModel &model, const std::vector<Point> &points) {
    FitResult result = judged(model, points);
    return {result.worst_delay_ratio, result.worst_slew_ratio, int(points.size())};
}

// one studied state-edge at one slew count
struct Task {
    const StudyEdge *edge = nullptr;
    int slews = 0;
    bool internal = false;
    double ramp_per_slew = 0;
    std::vector<Point> training, unseen, review;
};

struct KneeResult {
    double one_stage = 0, two_stage = 0;   // worst training, the larger of delay and slew
    Form form = Form::OneStage;            // by the rule of cells/forms.toml
    bool cut_only = false;                 // the first library's rule, a third's cut alone
    StudyWorst training, unseen, review;        // of the form taken
};

std::array<KneeResult, kKneeCount> study_task(const Task &task) {
    std::array<KneeResult, kKneeCount> out;
    FitResult one_fade = fit_edge(task.training, Form::OneStage, task.ramp_per_slew, nullptr, SlewKnee::Fade);
    std::optional<FitResult> two_fade;
    if (task.internal)
        two_fade = fit_edge(task.training, Form::TwoStage, task.ramp_per_slew, &one_fade.model, SlewKnee::Fade);

    for (int k = 0; k < kKneeCount; ++k) {
        SlewKnee knee = kKnees[k];
        FitResult one = knee == SlewKnee::Fade ? one_fade : refit_slew(task.training, one_fade, knee);
        KneeResult &result = out[k];
        result.one_stage = std::max(one.worst_delay_ratio, one.worst_slew_ratio);
        const EdgeModel *taken = &one.model;
        FitResult two;
        if (task.internal) {
            two = knee == SlewKnee::Fade ? *two_fade : refit_slew(task.training, *two_fade, knee, &one.model);
            result.two_stage = std::max(two.worst_delay_ratio, two.worst_slew_ratio);
            result.form = choose_form(result.one_stage, result.two_stage);
            result.cut_only = cuts_a_third(result.one_stage, result.two_stage);
            if (result.form == Form::TwoStage) taken = &two.model;
        }
        result.training = worst_of(*taken, task.training);
        result.unseen = worst_of(*taken, task.unseen);
        result.review = worst_of(*taken, task.review);
    }
    return out;
}

const EdgePoints *find_group(const std::vector<EdgePoints> &groups, const StudyEdge &edge) {
    for (const auto &group : groups)
        if (group.arc.id() == edge.arc && (group.output_rise ? "rise" : "fall") == edge.output_edge) return &group;
    return nullptr;
}

std::string two_places(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.2f", value);
    return text;
}

std::string three_places(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", value);
    return text;
}

std::string form_short(Form form) { return form == Form::OneStage ? "one" : "two"; }

}  // namespace

int run_study(const Settings &settings, const std::string &study_folder, const std::vector<int> &slew_counts,
              const std::string &edges_path) {
    if (slew_counts.empty()) throw Error("training study: no slew count given");
    Kit kit = find_kit(settings.kit);
    auto catalogue = read_catalogue(settings.catalogue);
    LibHeader header = read_header(*read_liberty(kit.liberty()));
    auto edges = read_study_edges(edges_path, catalogue);

    // planned points of the first library and the measured points of each slew count
    std::map<int, double> planned;
    std::map<std::string, Json> measured;
    std::vector<Task> tasks;
    for (int slews : slew_counts) {
        Settings grid = settings;
        grid.build = study_folder + "/s" + std::to_string(slews);
        for (const auto &cell : catalogue) {
            std::string path = grid.deck_folder(cell.name) + "/plan.json";
            Json plan = read_json(path);
            for (const char *list : {"delay_points", "charge_points", "series_points"})
                planned[slews] += double(field(plan, list, path).size());
        }

        for (const auto &edge : edges) {
            const CellSpec &cell = find_cell(catalogue, edge.cell);
            std::string source = grid.points_file(edge.cell);
            if (!measured.count(source)) measured[source] = read_json(source);
            const Json &points = measured[source];

            Task task;
            task.edge = &edge;
            task.slews = slews;
            task.internal = internal_stage(kit, cell, settings.root);
            const std::string name = edge.cell + " " + edge.arc + " output " + edge.output_edge;
            auto training_groups_of = training_groups(points, source);
            auto unseen_groups = point_groups(points, source, {"midpoint", "drawn"});
            const EdgePoints *training = find_group(training_groups_of, edge);
            const EdgePoints *unseen = find_group(unseen_groups, edge);
            if (!training || !unseen) throw Error(source + ": no training or unseen points of " + name);
            auto review_groups = point_groups(points, source, {"review"});
            const EdgePoints *review = find_group(review_groups, edge);
            task.training = training->points;
            task.unseen = unseen->points;
            if (review) task.review = review->points;
            task.ramp_per_slew = ramp_ps(1.0, header, training->input_rise);
            tasks.push_back(task);
        }
    }

    std::vector<std::array<KneeResult, kKneeCount>> results(tasks.size());
    parallel_for(tasks.size(), settings.jobs, [&](std::size_t t) {
        const Task &task = tasks[t];
        try {
            results[t] = study_task(task);
        } catch (const Error &error) {
            throw Error(task.edge->cell + " " + task.edge->arc + " output " + task.edge->output_edge + " at " +
                        std::to_string(task.slews) + " slews: " + error.what());
        }
    });

    // one case per slew count and knee, judged on training residuals alone
    std::vector<StudyCase> cases;
    std::map<std::pair<int, int>, StudyWorst> unseen_of, review_of;
    for (int slews : slew_counts)
        for (int k = 0; k < kKneeCount; ++k) {
            StudyCase one{slews, kKnees[k], planned[slews], 0};
            StudyWorst unseen, review;
            for (std::size_t t = 0; t < tasks.size(); ++t) {
                if (tasks[t].slews != slews) continue;
                const KneeResult &result = results[t][k];
                one.worst_training = std::max(one.worst_training, result.training.larger());
                unseen.delay = std::max(unseen.delay, result.unseen.delay);
                unseen.slew = std::max(unseen.slew, result.unseen.slew);
                review.delay = std::max(review.delay, result.review.delay);
                review.slew = std::max(review.slew, result.review.slew);
                review.count += result.review.count;
            }
            cases.push_back(one);
            unseen_of[{slews, k}] = unseen;
            review_of[{slews, k}] = review;
        }
    StudyCase chosen = choose_study(cases);

    // report
    std::string command = "make study (kornerwatch study";
    for (int slews : slew_counts) command += " --slews " + std::to_string(slews);
    command += ")";
    std::string text = report_head("Training grid study at " + settings.condition, command);
    text += "## 1 Choice\n\nEach studied state-edge (section 3) is fitted on training grids of 5 loads and " +
            std::to_string(slew_counts.size()) +
            " slew counts, each with three knees of the output slew's floor: fade (the first library's), sharp "
            "(a fitted sharpness) and hinge (a fitted width). Where the cell has an internal stage both forms are "
            "fitted and the rule of cells/forms.toml takes one. The choice is the case with the fewest planned "
            "points of the first library whose worst training residual over the studied state-edges is at most " +
            two_places(study_training_margin) +
            " of the bound. Unseen and review points are reported beside it and take no part in the choice.\n\n";
    text += "Chosen: " + std::to_string(chosen.slews) + " slews with the " + knee_name(chosen.knee) +
            " knee, worst training residual " + three_places(chosen.worst_training) + ", " +
            std::to_string(long(chosen.points)) + " planned points.\n\n";

    text += "## 2 Cases\n\nThe table below gives, for each slew count and knee, the planned points of the first "
            "library (delay, charge and series-resistor points of all seven cells) and the worst errors over the "
            "studied state-edges, in bounds.\n\n";
    text += "| Slews | Knee | Points | StudyWorst training | StudyWorst unseen delay | StudyWorst unseen slew | Review points | "
            "StudyWorst review delay | StudyWorst review slew |\n|---|---|---|---|---|---|---|---|---|\n";
    for (std::size_t c = 0; c < cases.size(); ++c) {
        const StudyCase &one = cases[c];
        const StudyWorst &unseen = unseen_of[{one.slews, int(c % kKneeCount)}];
        const StudyWorst &review = review_of[{one.slews, int(c % kKneeCount)}];
        text += "| " + std::to_string(one.slews) + " | " + knee_name(one.knee) + " | " +
                std::to_string(long(one.points)) + " | " + three_places(one.worst_training) + " | " +
                two_places(unseen.delay) + " | " + two_places(unseen.slew) + " | " + std::to_string(review.count) +
                " | " + (review.count ? two_places(review.delay) : "-") + " | " +
                (review.count ? two_places(review.slew) : "-") + " |\n";
    }

    text += "\n## 3 State-edges\n\nThe studied state-edges and why each is studied are listed in " + edges_path +
            ". For each slew count and knee the table gives the worst training residual of each form (the larger "
            "of delay and slew), the form that the rule takes, the form that the first library's rule (a third's "
            "cut alone) would take, and the taken form's worst errors at training, unseen and review points, "
            "delay and slew.\n\n";
    text += "| State-edge | Slews | Knee | One-stage | Two-stage | Form | First rule | Training d/s | Unseen d/s | "
            "Review d/s |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto &edge : edges)
        for (std::size_t t = 0; t < tasks.size(); ++t) {
            if (tasks[t].edge != &edge) continue;
            for (int k = 0; k < kKneeCount; ++k) {
                const KneeResult &result = results[t][k];
                text += "| " + edge.cell + " " + edge.arc + " " + edge.output_edge + " | " +
                        std::to_string(tasks[t].slews) + " | " + knee_name(kKnees[k]) + " | " +
                        two_places(result.one_stage) + " | " +
                        (tasks[t].internal ? two_places(result.two_stage) : "-") + " | " + form_short(result.form) +
                        " | " + (tasks[t].internal ? form_short(result.cut_only ? Form::TwoStage : Form::OneStage) : "-") + " | " + two_places(result.training.delay) + " / " +
                        two_places(result.training.slew) + " | " + two_places(result.unseen.delay) + " / " +
                        two_places(result.unseen.slew) + " | " +
                        (result.review.count ? two_places(result.review.delay) + " / " + two_places(result.review.slew)
                                             : "-") +
                        " |\n";
            }
        }
    write_file(settings.reports + "/training_study_" + settings.condition + ".md", text);

    std::printf("study %s: %zu state-edges at %zu slew counts; chosen %d slews, %s knee, worst training %.2f, %ld points\n",
                settings.condition.c_str(), edges.size(), slew_counts.size(), chosen.slews,
                knee_name(chosen.knee).c_str(), chosen.worst_training, long(chosen.points));
    return 0;
}

}  // namespace kw
