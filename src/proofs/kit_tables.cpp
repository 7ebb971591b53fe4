// ----------------------------------------------------------------------
// kit_tables.cpp    Models against ngspice and the kit's tables
// ----------------------------------------------------------------------
#include "proofs/kit_tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "common/error.hpp"
#include "common/report.hpp"
#include "common/settings.hpp"
#include "kit/units.hpp"
#include "proofs/unseen.hpp"
#include "spice/bench.hpp"
#include "spice/cache.hpp"

namespace kw {

std::string written_name(Written written) {
    switch (written) {
    case Written::SingleState: return "single state";
    case Written::WorstOfStates: return "worst of states";
    case Written::Conditional: return "conditional";
    }
    return "";
}

Written written_class(const CellSpec &spec, const Arc &arc) {
    if (spec.conditional) return Written::Conditional;
    int states = 0;
    for (const auto &other : enumerate_arcs(spec))
        if (other.related == arc.related && other.output == arc.output) ++states;
    return states > 1 ? Written::WorstOfStates : Written::SingleState;
}

double Comparison::error_pct() const { return 100 * (model_ps - reference_ps) / reference_ps; }

std::string Comparison::where() const {
    char text[96];
    std::snprintf(text, sizeof text, " %s at %.1f ps, %.2f fF", output_rise ? "rise" : "fall", slew_ps, load_ff);
    return cell + " " + arc + text;
}

namespace {

std::string sense_name(bool positive) { return positive ? "positive_unate" : "negative_unate"; }

// Review points are left out of the histograms: they were chosen because they missed, so they
// would weigh the counts and medians towards misses.
std::vector<UnseenPoint> planned_unseen_points(const Json &measured, const std::string &source) {
    std::vector<UnseenPoint> out;
    for (const auto &point : unseen_points(measured, source))
        if (!point.review) out.push_back(point);
    return out;
}

// the two figures of a model at one point against reference values
void compare(std::vector<Comparison> &out, Comparison base, double model_delay, Form delay_form, double model_slew,
             Form slew_form, double reference_delay, double reference_slew) {
    base.slew = false;
    base.form = delay_form;
    base.model_ps = model_delay;
    base.reference_ps = reference_delay;
    out.push_back(base);

    base.slew = true;
    base.form = slew_form;
    base.model_ps = model_slew;
    base.reference_ps = reference_slew;
    out.push_back(base);
}

}  // namespace

// ======================================================================
// Model against ngspice
// ======================================================================

std::vector<Comparison> against_ngspice(const std::string &cell_name, const CellSpec &spec, const Json &measured,
                                        const FittedCell &fitted, const std::string &source,
                                        const std::vector<LeftOut> &left_out) {
    std::vector<UnseenPoint> unseen = planned_unseen_points(measured, source);
    std::vector<Comparison> out;
    for (const auto &edge : fitted.edges) {
        if (find_left_out(left_out, cell_name, edge.arc.id(), edge.output_rise)) continue;
        Comparison base;
        base.cell = cell_name;
        base.arc = edge.arc.id();
        base.output_rise = edge.output_rise;
        base.written = written_class(spec, edge.arc);
        int found = 0;
        for (const auto &point : unseen) {
            if (point.arc.id() != edge.arc.id() || point.output_rise != edge.output_rise) continue;
            base.slew_ps = point.slew_ps;
            base.load_ff = point.load_ff;
            compare(out, base, edge.model.delay(point.slew_ps, point.load_ff), edge.model.form,
                    edge.model.slew(point.slew_ps, point.load_ff), edge.model.form, point.delay_ps, point.out_slew_ps);
            ++found;
        }
        if (found == 0)
            throw Error(source + ": no unseen point of " + base.arc + " output " + (edge.output_rise ? "rise" : "fall"));
    }
    return out;
}

// ======================================================================
// Model against the kit's tables
// ======================================================================

std::vector<Comparison> against_kit(const std::string &cell_name, const CellSpec &spec, const Json &measured,
                                    const FittedCell &fitted, const LibGroup &kit, const LibHeader &header,
                                    const std::string &source, const std::vector<LeftOut> &left_out) {
    std::vector<UnseenPoint> unseen = planned_unseen_points(measured, source);
    double time = ps_per_time_unit(header), cap = ff_per_cap_unit(header);
    std::string kit_file = kit.file.empty() ? "the kit's Liberty" : kit.file;

    // written state-edges by kit arc and output edge
    using EdgeKey = std::tuple<std::string, std::string, bool, bool>;    // related, output, positive, output rise
    std::map<EdgeKey, std::vector<const FittedEdge *>> groups;
    for (const auto &edge : fitted.edges) {
        if (find_left_out(left_out, cell_name, edge.arc.id(), edge.output_rise)) continue;
        groups[{edge.arc.related, edge.arc.output, edge.arc.positive, edge.output_rise}].push_back(&edge);
    }
    if (groups.empty()) throw Error(source + ": no written state-edge of " + cell_name);

    // each kit timing group of the cell's outputs must be an arc of the catalogue's states
    std::set<std::tuple<std::string, std::string, bool>> arcs;
    for (const auto &arc : enumerate_arcs(spec)) arcs.insert({arc.related, arc.output, arc.positive});
    const LibGroup *kit_cell = library_cell(kit, spec.full_name());
    if (!kit_cell) throw Error(kit_file + ": cell " + spec.full_name() + " is missing from the kit's Liberty");
    for (const auto *pin : kit_cell->children("pin")) {
        for (const auto *timing : pin->children("timing")) {
            const std::string *related = timing->attr("related_pin");
            const std::string *sense = timing->attr("timing_sense");
            std::string output = pin->args.empty() ? "" : pin->args.front();
            std::string label = spec.full_name() + " pin " + output + " line " + std::to_string(timing->line);
            if (!related || !sense) throw Error(kit_file + ": " + label + ": timing group lacks related_pin or timing_sense");
            if (*sense != "positive_unate" && *sense != "negative_unate")
                throw Error(kit_file + ": " + label + ": timing_sense " + *sense + " is neither unate");
            if (!arcs.count({*related, output, *sense == "positive_unate"}))
                throw Error(kit_file + ": " + label + ": no state of the catalogue gives " + *related + " to " + output +
                            " " + *sense);
        }
    }

    std::vector<Comparison> out;
    for (const auto &[key, edges] : groups) {
        const auto &[related, output, positive, output_rise] = key;
        std::string sense = sense_name(positive);
        Table delay = kit_table(kit, spec.full_name(), output, related, "", output_rise ? "cell_rise" : "cell_fall", sense);
        Table slew = kit_table(kit, spec.full_name(), output, related, "",
                               output_rise ? "rise_transition" : "fall_transition", sense);

        std::set<std::pair<double, double>> points;
        for (const auto &point : unseen)
            for (const FittedEdge *edge : edges)
                if (point.arc.id() == edge->arc.id() && point.output_rise == output_rise)
                    points.insert({point.slew_ps, point.load_ff});
        if (points.empty())
            throw Error(source + ": no unseen point of " + related + "-" + output + " " + sense + " output " +
                        (output_rise ? "rise" : "fall"));

        Comparison base;
        base.cell = cell_name;
        base.arc = related + "-" + output + " " + sense;
        base.output_rise = output_rise;
        base.written = written_class(spec, edges.front()->arc);
        base.states = static_cast<int>(edges.size());
        for (const auto &[slew_ps, load_ff] : points) {
            base.slew_ps = slew_ps;
            base.load_ff = load_ff;

            // largest over the states, each figure on its own
            const FittedEdge *slowest = nullptr, *slowest_slew = nullptr;
            for (const FittedEdge *edge : edges) {
                if (!slowest || edge->model.delay(slew_ps, load_ff) > slowest->model.delay(slew_ps, load_ff))
                    slowest = edge;
                if (!slowest_slew || edge->model.slew(slew_ps, load_ff) > slowest_slew->model.slew(slew_ps, load_ff))
                    slowest_slew = edge;
            }

            double kit_delay = 0, kit_slew = 0;
            try {
                kit_delay = delay.at(slew_ps / time, load_ff / cap) * time;
                kit_slew = slew.at(slew_ps / time, load_ff / cap) * time;
            } catch (const Error &error) {
                throw Error(kit_file + ": " + spec.full_name() + " " + base.arc + ": " + error.what());
            }
            compare(out, base, slowest->model.delay(slew_ps, load_ff), slowest->model.form,
                    slowest_slew->model.slew(slew_ps, load_ff), slowest_slew->model.form, kit_delay, kit_slew);
        }
    }
    return out;
}

// ======================================================================
// Histograms
// ======================================================================

Summary summarise(const std::vector<const Comparison *> &figures) {
    Summary summary;
    std::vector<double> magnitudes;
    for (const Comparison *figure : figures) {
        double error = figure->error_pct();
        if (!std::isfinite(error)) throw Error(figure->where() + ": error is not finite");
        double magnitude = std::fabs(error);
        if (summary.count == 0 || magnitude > std::fabs(summary.worst_pct)) {
            summary.worst_pct = error;
            summary.worst_at = figure->where();
        }
        ++summary.count;
        magnitudes.push_back(magnitude);
        auto bin = std::upper_bound(bin_edges_pct.begin(), bin_edges_pct.end(), error) - bin_edges_pct.begin();
        ++summary.bins[static_cast<std::size_t>(bin)];
    }
    if (magnitudes.empty()) return summary;

    std::sort(magnitudes.begin(), magnitudes.end());
    std::size_t middle = magnitudes.size() / 2;
    summary.median_pct = magnitudes.size() % 2 ? magnitudes[middle] : 0.5 * (magnitudes[middle - 1] + magnitudes[middle]);
    return summary;
}

double signoff_figure(const Json &report, const std::string &name, const std::string &source) {
    const Json &figures = field(report, "figures", source);
    if (!figures.is_object() || !figures.contains(name))
        throw Error(source + ": no figure " + name + "; signoff's reference check has not reported it");
    const Json &value = figures.at(name);
    if (!value.is_number() || !std::isfinite(value.get<double>()))
        throw Error(source + ": figure " + name + " is not a number");
    return value.get<double>();
}

namespace {

const std::vector<std::string> class_names = {"one-stage", "two-stage", "conditional", "worst of states", "all"};

// a percentage such as "9.7 %"
double percent_cell(const std::string &text, const std::string &where) {
    size_t end = 0;
    double value = 0;
    try {
        value = std::stod(text, &end);
    } catch (const std::exception &) {
        throw Error(where + "cannot read '" + text + "' as a percentage");
    }
    if (text.substr(end) != " %" || !std::isfinite(value)) throw Error(where + "cannot read '" + text + "' as a percentage");
    return value;
}

}  // namespace

PlainFigures read_plain_figures(const std::string &path) {
    PlainFigures plain;
    plain.source = path;
    std::istringstream lines(read_file(path));
    std::string line, section, quantity;
    bool cells = false, median_found = false;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number) + ": ";
        if (!report_commit(line).empty()) {
            plain.commit = report_commit(line);
            continue;
        }
        auto median_at = line.find("found a median error of ");
        if (median_at != std::string::npos) {
            std::string rest = line.substr(median_at + 24);
            plain.signoff_median_pct = percent_cell(rest.substr(0, rest.find(" %") + 2), where);
            median_found = true;
            continue;
        }
        if (line.rfind("## ", 0) == 0) {
            section = line.substr(3, line.find(' ', 3) - 3);
            cells = false;
        } else if (line == "Delay:") {
            quantity = "delay";
        } else if (line == "Output slew:") {
            quantity = "slew";
        } else if (line == "The cells one by one:") {
            cells = true;
        } else if (line.rfind("| ", 0) == 0) {
            auto row = table_cells(line);
            std::string name = row.empty() ? "" : row[0];
            if (name == "Class" || name == "Cell") continue;
            if (cells) {
                if (row.size() != 6) throw Error(where + "a cell row needs 6 columns, not " + std::to_string(row.size()));
                plain.medians["cell/" + name + "/delay"] = percent_cell(row[2], where);
                plain.medians["cell/" + name + "/slew"] = percent_cell(row[4], where);
            } else if (std::find(class_names.begin(), class_names.end(), name) != class_names.end()) {
                if (row.size() < 4 || quantity.empty() || (section != "2" && section != "3"))
                    throw Error(where + "cannot read the class row of " + name);
                if (row[1] == "0") continue;
                plain.medians[section + "/" + quantity + "/" + name] = percent_cell(row[2], where);
            } else {
                throw Error(where + "cannot read the row of '" + name + "'");
            }
        }
    }
    if (plain.commit.empty()) throw Error(path + ": no commit of the run that made it");
    if (!median_found) throw Error(path + ": no median of signoff's");
    for (const char *table : {"2/delay", "2/slew", "3/delay", "3/slew"})
        if (!plain.medians.count(std::string(table) + "/all"))
            throw Error(path + ": no row of all points in table " + table);
    return plain;
}

void check_signoff_library(const Json &report, const std::string &library, const std::string &sha256,
                           const std::string &source) {
    const Json &inputs = field(report, "inputs", source);
    if (!inputs.is_object() || !inputs.contains(library))
        throw Error(source + ": signoff did not read " + library + "; run signoff on it first");
    const Json &recorded = inputs.at(library);
    if (!recorded.is_string() || recorded.get<std::string>() != sha256)
        throw Error(source + ": signoff read another " + library + " than the one built now; run signoff again");
}

// ======================================================================
// Report
// ======================================================================

namespace {

std::string fixed(double value, int digits) {
    char text[32];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::string bin_heading() {
    std::string text = "| below " + fixed(bin_edges_pct.front(), 0);
    for (std::size_t i = 0; i + 1 < bin_edges_pct.size(); ++i)
        text += " | " + fixed(bin_edges_pct[i], 0) + " to " + fixed(bin_edges_pct[i + 1], 0);
    return text + " | above " + fixed(bin_edges_pct.back(), 0) + " |";
}

// the plain median of a key, or a word where the plain report has none
std::string plain_median(const PlainFigures &plain, const std::string &key) {
    auto found = plain.medians.find(key);
    return found == plain.medians.end() ? "none" : fixed(found->second, 1) + " %";
}

std::string histogram_table(const std::vector<Comparison> &figures, bool slew, const PlainFigures &plain,
                            const std::string &section) {
    struct Class {
        std::string name;
        std::function<bool(const Comparison &)> holds;
    };
    std::vector<Class> classes = {
        {"one-stage", [](const Comparison &c) { return c.form == Form::OneStage; }},
        {"two-stage", [](const Comparison &c) { return c.form == Form::TwoStage; }},
        {"conditional", [](const Comparison &c) { return c.written == Written::Conditional; }},
        {"worst of states", [](const Comparison &c) { return c.written == Written::WorstOfStates; }},
        {"all", [](const Comparison &) { return true; }},
    };

    std::string text = "| Class | Points | Median | Plain median | Worst | at " + bin_heading() + "\n|---|---|---|---|---|---";
    for (std::size_t i = 0; i <= bin_edges_pct.size(); ++i) text += "|---";
    text += "|\n";
    for (const auto &group : classes) {
        std::vector<const Comparison *> members;
        for (const auto &figure : figures)
            if (figure.slew == slew && group.holds(figure)) members.push_back(&figure);
        Summary summary = summarise(members);
        std::string beside = plain_median(plain, section + "/" + (slew ? "slew" : "delay") + "/" + group.name);
        if (summary.count == 0) {
            text += "| " + group.name + " | 0 | | " + beside + " | | no point of this class";
            for (std::size_t i = 0; i <= bin_edges_pct.size(); ++i) text += " | 0";
            text += " |\n";
            continue;
        }
        text += "| " + group.name + " | " + std::to_string(summary.count) + " | " + fixed(summary.median_pct, 1) +
                " % | " + beside + " | " + fixed(summary.worst_pct, 1) + " % | " + summary.worst_at;
        for (int count : summary.bins) text += " | " + std::to_string(count);
        text += " |\n";
    }
    return text;
}

std::string cell_table(const std::vector<Comparison> &figures, const std::vector<std::string> &cells,
                       const PlainFigures &plain) {
    std::string text = "| Cell | Points | Median delay | Plain median delay | Worst delay | Median slew | Plain median slew | Worst slew |\n"
                       "|---|---|---|---|---|---|---|---|\n";
    for (const auto &cell : cells) {
        std::vector<const Comparison *> delay, slew;
        for (const auto &figure : figures)
            if (figure.cell == cell) (figure.slew ? slew : delay).push_back(&figure);
        Summary d = summarise(delay), s = summarise(slew);
        text += "| " + cell + " | " + std::to_string(d.count) + " | " + fixed(d.median_pct, 1) + " % | " +
                plain_median(plain, "cell/" + cell + "/delay") + " | " + fixed(d.worst_pct, 1) + " % | " +
                fixed(s.median_pct, 1) + " % | " + plain_median(plain, "cell/" + cell + "/slew") + " | " +
                fixed(s.worst_pct, 1) + " % |\n";
    }
    return text;
}

}  // namespace

std::string netlist_class(const std::vector<CellSpec> &catalogue, const std::vector<std::string> &cells) {
    std::set<std::string> keys;
    for (const auto &name : cells) keys.insert(find_cell(catalogue, name).netlist);
    if (keys == std::set<std::string>{"extracted"}) return "extracted";
    if (keys == std::set<std::string>{"kit"}) return "plain";
    std::string listed;
    for (const auto &key : keys) listed += (listed.empty() ? "" : ", ") + key;
    throw Error("kit tables: signoff's median is of one class of netlist, extracted or the kit's, but the cells' "
                "netlist keys are " + listed);
}

int run_kit_tables(const Settings &settings, const std::string &signoff_report, const std::string &plain_report) {
    if (settings.condition != reference_condition)
        throw Error("kit tables: the kit's tables are compared at the reference condition tt only, not " +
                    settings.condition);
    Kit kit = find_kit(settings.kit);
    auto catalogue = read_catalogue(settings.catalogue);
    auto kit_library = read_liberty(kit.liberty());
    LibHeader header = read_header(*kit_library);
    auto left_out = read_pending_left_out(settings.left_out, catalogue, settings.pending);

    std::string netlists = netlist_class(catalogue, settings.cells);
    std::string figure_name = "kit_median_error_" + settings.condition + "_" + netlists + "_pct";
    std::string limit = netlists == "extracted" ? "10 % for extracted netlists" : "25 % for plain netlists";
    PlainFigures plain = read_plain_figures(plain_report);
    Json report = read_json(signoff_report);
    double signoff_median = signoff_figure(report, figure_name, signoff_report);
    check_signoff_library(report, settings.library(), sha256_hex(read_file(settings.library())), signoff_report);

    std::vector<Comparison> ngspice, against;
    std::vector<std::string> shared;
    std::set<std::string> single;
    for (const auto &name : settings.cells) {
        const CellSpec &spec = find_cell(catalogue, name);
        Json measured = read_json(settings.points_file(name));
        FittedCell fitted = read_params(settings.params_file(name));
        auto own = against_ngspice(name, spec, measured, fitted, settings.points_file(name), left_out);
        auto kit_rows = against_kit(name, spec, measured, fitted, *kit_library, header, settings.points_file(name), left_out);
        ngspice.insert(ngspice.end(), own.begin(), own.end());
        against.insert(against.end(), kit_rows.begin(), kit_rows.end());

        for (const auto &row : own)
            if (row.written == Written::SingleState) single.insert(name);
        std::set<std::string> seen;
        for (const auto &row : kit_rows)
            if (row.states > 1 && seen.insert(row.arc).second) shared.push_back(name + " " + row.arc);
    }

    std::string text = report_head("Kit tables and error histograms at " + settings.condition,
                                   "make kit-tables (kornerwatch kit-tables --condition " + settings.condition + ")");
    text += "## 1 Result\n\n";
    text += "signoff's reference check found a median error of " + fixed(signoff_median, 2) +
            " % for this written library against the kit's " + settings.condition + " tables, over its own table "
            "points (" + figure_name + " in " + signoff_report + ", limit " + limit + "). That check is signoff's own, and the "
            "project does not judge the median again. The tables below are the project's own comparisons and "
            "are reported, not gated.\n\n";
    text += "The figures are of the " + (netlists == "extracted" ? std::string("netlists extracted from the kit's layouts") : "kit's plain netlists") +
            ". Beside each median stands the plain figure of " + plain.source + ", which make kit-tables wrote at commit " +
            plain.commit + " from the kit's plain netlists, when signoff's median was " + fixed(plain.signoff_median_pct, 2) +
            " %. A plain figure is none where that report has no point of the class.\n\n";
    text += "Both comparisons are made at the unseen points of every written state-edge: the geometric midpoints "
            "of its committed training grid (" + grids_path(settings.grids, settings.condition) + ") and " +
            std::to_string(drawn_count) + " points drawn with a fixed seed, none of them passed to the fit. The review points "
            "of " + settings.review_points + " are left out, because they were chosen for missing. An error is "
            "100 (model - reference) / reference, in percent, and the median is that of the absolute errors. The "
            "worst is the signed error of largest size. State-edges listed in " + settings.left_out +
            " are not written and are left out of both comparisons.\n\n";
    text += "A point counts in the class of its model form, one-stage or two-stage, and also as conditional (a cell "
            "written per state with when) or worst of states (a cell written without when whose arc has more than "
            "one sensitising state). Points of single-state arcs count in a form class only";
    std::string names;
    for (const auto &name : single) names += (names.empty() ? "" : ", ") + name;
    text += names.empty() ? ". " : " (" + names + "). ";
    text += "The bins are in percent, and a value on an edge falls in the bin above it.\n\n";

    text += "## 2 Model against ngspice\n\nThe model of each state-edge is compared with its own runs.\n\n";
    text += "Delay:\n\n" + histogram_table(ngspice, false, plain, "2") + "\nOutput slew:\n\n" +
            histogram_table(ngspice, true, plain, "2") + "\n";

    text += "## 3 Model against the kit's tables\n\n";
    text += "The kit's table is read from its sky130_fd_sc_hd__tt_025C_1v80 Liberty and interpolated bilinearly "
            "at each point; a point outside the table is an error. The kit's timing groups carry no when and are told apart by timing_sense, so the states of one related pin, output, "
            "sense and output edge are compared together, at each point by the largest of their models, delay and "
            "slew each on its own. A point's form is that of the state whose model is compared. The arcs compared "
            "so, with more than one state, are:\n\n";
    for (const auto &arc : shared) text += "- " + arc + "\n";
    text += "\nDelay:\n\n" + histogram_table(against, false, plain, "3") + "\nOutput slew:\n\n" +
            histogram_table(against, true, plain, "3");
    text += "\nThe cells one by one:\n\n" + cell_table(against, settings.cells, plain);

    write_file(settings.reports + "/kit_tables_" + settings.condition + ".md", text);

    std::vector<const Comparison *> delay, slew;
    for (const auto &figure : against) (figure.slew ? slew : delay).push_back(&figure);
    std::printf("kit tables %s: %zu points against the kit, median delay %.1f %%, median slew %.1f %%; "
                "signoff's median %.2f %%\n",
                settings.condition.c_str(), delay.size(), summarise(delay).median_pct, summarise(slew).median_pct,
                signoff_median);
    return 0;
}

}  // namespace kw
