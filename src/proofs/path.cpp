// ----------------------------------------------------------------------
// path.cpp    OpenSTA path report against the written tables
// ----------------------------------------------------------------------
#include "proofs/path.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "catalogue/catalogue.hpp"
#include "catalogue/left_out.hpp"
#include "common/error.hpp"
#include "common/project.hpp"
#include "common/report.hpp"
#include "common/settings.hpp"
#include "common/table.hpp"
#include "kit/units.hpp"

#include <cstdio>
#include <fstream>
#include <map>
#include <tuple>

namespace kw {

namespace {

// three roundings to the report's six digits: a step's time, its delay and the time before it
constexpr double time_tolerance = 1.5e-6;

bool read_number(const std::string &word, double &value) {
    const char *begin = word.c_str();
    char *stop = nullptr;
    value = std::strtod(begin, &stop);
    return stop != begin && *stop == '\0' && std::isfinite(value);
}

bool starts_with(const std::string &text, const std::string &prefix) { return text.rfind(prefix, 0) == 0; }

std::string instance_of(const std::string &pin) {
    auto slash = pin.rfind('/');
    return slash == std::string::npos ? "" : pin.substr(0, slash);
}

std::string port_of(const std::string &pin) { return pin.substr(pin.rfind('/') + 1); }

}  // namespace

PathReport read_path_report(const std::string &text, const std::string &source) {
    PathReport report;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    bool headed = false, inside = false, done = false, arrival = false;
    while (std::getline(lines, line)) {
        ++number;
        std::string where = source + ":" + std::to_string(number);
        std::string content = trimmed(line);
        if (starts_with(content, "Startpoint:")) report.startpoint = trimmed(content.substr(11));
        if (starts_with(content, "Endpoint:")) report.endpoint = trimmed(content.substr(9));
        if (done || content.empty()) continue;
        if (!headed) {
            headed = starts_with(content, "Cap") && content.find("Description") != std::string::npos;
            continue;
        }
        if (content.find_first_not_of('-') == std::string::npos) {
            done = inside;
            inside = true;
            continue;
        }
        if (!inside) throw Error(where + ": cannot read \"" + content + "\" before the path's first line");

        // leading numbers, then an edge and the pin, or the arrival time alone
        std::istringstream words(content);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;) tokens.push_back(word);
        std::vector<double> numbers;
        std::size_t k = 0;
        for (double value = 0; k < tokens.size() && read_number(tokens[k], value); ++k) numbers.push_back(value);
        std::string rest;
        for (; k < tokens.size(); ++k) rest += (rest.empty() ? "" : " ") + tokens[k];

        if (rest == "data arrival time" && numbers.size() == 1) {
            report.arrival = numbers.front();
            arrival = true;
            continue;
        }
        if ((rest == "^ input external delay" || rest == "v input external delay") && numbers.size() == 2) {
            report.start = numbers[1];
            continue;
        }

        PathStep step;
        step.line = number;
        bool edge = rest.size() > 2 && (rest[0] == '^' || rest[0] == 'v') && rest[1] == ' ';
        auto open = rest.rfind(" (");
        if (!edge || open == std::string::npos || rest.back() != ')' || numbers.size() < 3 || numbers.size() > 4)
            throw Error(where + ": cannot read \"" + content + "\" as a pin of the path");
        step.rise = rest[0] == '^';
        step.pin = trimmed(rest.substr(2, open - 2));
        step.cell = rest.substr(open + 2, rest.size() - open - 3);
        if (step.pin.empty() || step.cell.empty() || step.pin.find(' ') != std::string::npos)
            throw Error(where + ": cannot read \"" + content + "\" as a pin of the path");
        step.has_cap = numbers.size() == 4;
        std::size_t i = 0;
        if (step.has_cap) step.cap = numbers[i++];
        step.slew = numbers[i++];
        step.delay = numbers[i++];
        step.time = numbers[i];
        report.steps.push_back(step);
    }

    if (report.startpoint.empty()) throw Error(source + ": no Startpoint line");
    if (report.endpoint.empty()) throw Error(source + ": no Endpoint line");
    if (report.steps.empty()) throw Error(source + ": no pin of the path");
    if (!arrival) throw Error(source + ": no data arrival time");
    return report;
}

std::vector<ArcCheck> check_path(const PathReport &path, const LibGroup &library, const std::string &source) {
    // each step arrives at the time before it plus its delay
    double before = path.start;
    for (const auto &step : path.steps) {
        if (std::fabs(step.time - (before + step.delay)) > time_tolerance)
            throw Error(source + ":" + std::to_string(step.line) + ": " + step.pin + " arrives at " +
                        std::to_string(step.time) + ", not at the time before it plus its delay, " +
                        std::to_string(before + step.delay));
        before = step.time;
    }
    if (std::fabs(path.arrival - path.steps.back().time) > time_tolerance)
        throw Error(source + ": data arrival time " + std::to_string(path.arrival) + " is not that of " +
                    path.steps.back().pin);

    std::vector<ArcCheck> checks;
    for (std::size_t i = 0; i + 1 < path.steps.size(); ++i) {
        const PathStep &in = path.steps[i], &out = path.steps[i + 1];
        std::string instance = instance_of(in.pin);
        if (instance.empty() || instance != instance_of(out.pin)) continue;
        if (in.cell != out.cell || !out.has_cap)
            throw Error(source + ":" + std::to_string(out.line) + ": " + out.pin + " does not drive the arc from " + in.pin);

        ArcCheck check;
        check.from = in.pin;
        check.to = out.pin;
        check.cell = in.cell;
        check.input_rise = in.rise;
        check.output_rise = out.rise;
        check.slew = in.slew;
        check.load = out.cap;
        check.sta_delay = out.delay;

        const LibGroup *cell = library_cell(library, in.cell);
        std::string file = library.file.empty() ? "the library" : library.file;
        if (!cell) throw Error(source + ": cell " + in.cell + " of " + instance + " is missing from " + file);

        std::string related = port_of(in.pin), output = port_of(out.pin);
        std::string kind = out.rise ? "cell_rise" : "cell_fall";
        for (const auto *pin : cell->children("pin")) {
            if (pin->args.empty() || pin->args.front() != output) continue;
            for (const auto *timing : pin->children("timing")) {
                const std::string *timing_related = timing->attr("related_pin");
                const std::string *sense = timing->attr("timing_sense");
                if (!timing_related || *timing_related != related || !sense) continue;
                bool gives = *sense == "non_unate" || (*sense == "positive_unate") == (in.rise == out.rise);
                auto tables = timing->children(kind);
                if (!gives || tables.empty()) continue;
                Table table = table_of(library, *tables.front(), in.cell,
                                       "cell " + in.cell + ", " + related + " to " + output + ", " + kind);
                double delay = table.at(check.slew, check.load);
                check.table_delay = check.groups == 0 ? delay : std::max(check.table_delay, delay);
                ++check.groups;
            }
        }
        if (check.groups == 0)
            throw Error(source + ": " + file + " has no " + kind + " table of " + in.cell + " from " + related + " " +
                        (in.rise ? "rise" : "fall") + " to " + output);
        checks.push_back(check);
    }
    if (checks.empty()) throw Error(source + ": the path passes through no cell");
    return checks;
}

std::map<std::string, int> netlist_cells(const std::string &netlist) {
    std::map<std::string, int> counts;
    std::istringstream lines(read_file(netlist));
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string type, name;
        if (words >> type >> name && starts_with(type, "sky130_fd_sc_hd__")) ++counts[type];
    }
    if (counts.empty()) throw Error(netlist + ": no cell of the library");
    return counts;
}

bool same_path(const PathReport &first, const PathReport &second) {
    if (first.steps.size() != second.steps.size() || std::fabs(first.arrival - second.arrival) > time_tolerance)
        return false;
    for (std::size_t i = 0; i < first.steps.size(); ++i)
        if (first.steps[i].pin != second.steps[i].pin || first.steps[i].rise != second.steps[i].rise) return false;
    return true;
}

bool arc_agrees(const ArcCheck &check) { return std::fabs(check.sta_delay - check.table_delay) <= path_delay_tolerance; }

// ======================================================================
// Report
// ======================================================================

bool passes_falling(const std::vector<ArcCheck> &checks, const std::string &pin) {
    return std::any_of(checks.begin(), checks.end(), [&](const ArcCheck &check) {
        return !instance_of(check.to).empty() && port_of(check.to) == pin && !check.output_rise;
    });
}

namespace {

// the path, after SDF, and every arc of it against the written tables
struct TimedPath {
    PathReport before, after;
    std::vector<ArcCheck> checks;
    bool same = false;
    int misses = 0;
};

// both reports of a path, read before the library so that a missing report is named first
TimedPath read_paths(const std::string &path_file, const std::string &sdf_path_file) {
    TimedPath out;
    out.before = read_path_report(read_file(path_file), path_file);
    out.after = read_path_report(read_file(sdf_path_file), sdf_path_file);
    return out;
}

// every arc of the path against the written tables, and the same path after SDF
void check_paths(TimedPath &path, const std::string &path_file, const std::string &sdf_path_file,
                 const LibGroup &library) {
    path.checks = check_path(path.before, library, path_file);
    check_path(path.after, library, sdf_path_file);
    path.same = same_path(path.before, path.after);
    for (const auto &check : path.checks) path.misses += arc_agrees(check) ? 0 : 1;
}

std::string path_section(const TimedPath &path, double ps, double ff) {
    std::string text = "It runs from " + path.before.startpoint + " to " + path.before.endpoint + " and arrives at " +
                       formatted("%.1f", path.before.arrival * ps) + " ps. After write_sdf and read_sdf the path is " +
                       (path.same ? "the same, at " + formatted("%.1f", path.after.arrival * ps) + " ps"
                                  : "a different one, arriving at " + formatted("%.1f", path.after.arrival * ps) + " ps") +
                       ".\n\n";
    std::map<std::pair<std::string, bool>, int> ends;
    for (const auto &check : path.checks) ++ends[{port_of(check.to), check.output_rise}];
    text += "By output pin and edge, the path's cell arcs end on";
    for (const auto &[end, count] : ends)
        text += std::string(end == ends.begin()->first ? " " : ", ") + end.first + " " + edge_name(end.second) + " (" +
                std::to_string(count) + ")";
    text += ".\n\n";
    text += "| From | To | Cell | Edges | Input slew (ps) | Load (fF) | OpenSTA (ps) | Tables (ps) | Difference (ps) "
            "| Groups |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto &check : path.checks)
        text += "| " + check.from + " | " + check.to + " | " + check.cell + " | " + edge_name(check.input_rise) + " to " +
                edge_name(check.output_rise) + " | " + formatted("%.2f", check.slew * ps) + " | " + formatted("%.3f", check.load * ff) +
                " | " + formatted("%.2f", check.sta_delay * ps) + " | " + formatted("%.2f", check.table_delay * ps) + " | " +
                formatted("%.3f", std::fabs(check.sta_delay - check.table_delay) * ps < 5e-4 ? 0.0 : (check.sta_delay - check.table_delay) * ps) + (arc_agrees(check) ? "" : " MISS") + " | " +
                std::to_string(check.groups) + " |\n";
    return text;
}

}  // namespace

int run_path(const Settings &settings, const AdderPaths &paths, const std::string &netlist) {
    std::string text_before = read_file(paths.longest);
    TimedPath longest = read_paths(paths.longest, paths.longest_sdf);
    TimedPath carry = read_paths(paths.carry_fall, paths.carry_fall_sdf);
    auto library = read_liberty(settings.library());
    LibHeader header = read_header(*library);
    double ps = ps_per_time_unit(header), ff = ff_per_cap_unit(header);
    auto catalogue = read_catalogue(settings.catalogue);
    auto left_out = read_pending_left_out(settings.left_out, catalogue, settings.pending);
    check_paths(longest, paths.longest, paths.longest_sdf, *library);
    check_paths(carry, paths.carry_fall, paths.carry_fall_sdf, *library);
    auto counts = netlist_cells(netlist);

    bool carried = passes_falling(carry.checks, "COUT");

    std::string conditions = text_before.substr(0, text_before.find('\n'));
    if (!starts_with(conditions, "# ")) throw Error(paths.longest + ": the first line does not state the conditions");
    conditions = conditions.substr(2);

    std::string text = report_head("Mapped adder at " + settings.condition,
                                   "make adder (kornerwatch path --condition " + settings.condition + ")");
    text += "## 1 Mapping\n\n";
    text += "tests/cases/adder4.v is mapped onto " + settings.library() + " by synth/map_adder.tcl and proved equal "
            "to its RTL by synth/prove_adder.tcl, which reads each cell's function from the same Liberty. This report "
            "is written by make adder after both have passed. The mapped netlist holds the cells below.\n\n";
    text += "| Cell | Instances |\n|---|---|\n";
    for (const auto &[cell, count] : counts) text += "| " + cell + " | " + std::to_string(count) + " |\n";

    text += "\n## 2 Longest path\n\n";
    text += "OpenSTA (sta/adder.tcl) times the mapped netlist with " + conditions + ". Each arc's delay below is "
            "computed again from the written tables with the project's own bilinear interpolation, at the input "
            "pin's slew and the output's load as OpenSTA reports them, as the largest over the timing groups "
            "(states) that give the arc's edges. The two must agree within " +
            formatted("%.2f", path_delay_tolerance * ps) + " ps, in this section and the next.\n\n";
    text += path_section(longest, ps, ff);

    text += "\n## 3 Longest path through a falling carry\n\n";
    text += "The longest path that passes a falling COUT of any fa_1 (report_checks -fall_through on every COUT "
            "pin), from the same run. " + path_section(carry, ps, ff);
    if (!carried) text += "\nThis path passes no falling COUT, so the falling carry is not timed. MISS\n";

    // left-out state-edges of the netlist's cells, and the edges that lose every state
    std::string untimed, lost;
    for (const auto &spec : catalogue) {
        if (!counts.count(spec.full_name())) continue;
        for (const auto &row : left_out)
            if (row.cell == spec.name) untimed += "- " + row.name() + "\n";
        std::map<std::tuple<std::string, std::string, bool>, std::pair<int, int>> edges;   // listed, states
        for (const auto &arc : enumerate_arcs(spec))
            for (bool rise : {true, false}) {
                auto &[listed, states] = edges[{arc.related, arc.output, rise}];
                ++states;
                if (find_left_out(left_out, spec.name, arc.id(), rise)) ++listed;
            }
        for (const auto &[key, tally] : edges)
            if (tally.first == tally.second)
                lost += "- " + spec.name + " " + std::get<0>(key) + " to " + std::get<1>(key) + ", output " +
                        edge_name(std::get<2>(key)) + "\n";
    }
    if (!untimed.empty())
        text += "\nThe state-edges below are left out of the library (" + settings.left_out +
                "), so OpenSTA has no table for them and cannot time them in this netlist.\n\n" + untimed;
    if (!lost.empty())
        text += "\nEvery state of the edges below is left out, so OpenSTA has no such arc at all, and no path "
                "through one is timed:\n\n" + lost;
    write_file(settings.reports + "/adder_" + settings.condition + ".md", text);

    for (const auto *path : {&longest, &carry}) {
        const char *what = path == &longest ? "longest" : "carry-fall";
        std::printf("path %s %s: %s to %s arrives at %.1f ps (%.1f ps after SDF), %zu arcs, %d differ from the tables\n",
                    settings.condition.c_str(), what, path->before.startpoint.c_str(), path->before.endpoint.c_str(),
                    path->before.arrival * ps, path->after.arrival * ps, path->checks.size(), path->misses);
        if (!path->same) std::printf("path %s %s: the path after read_sdf differs\n", settings.condition.c_str(), what);
    }
    if (!carried) std::printf("path %s: the carry-fall path passes no falling COUT\n", settings.condition.c_str());
    bool pass = longest.misses == 0 && longest.same && carry.misses == 0 && carry.same && carried;
    return pass ? 0 : 1;
}

}  // namespace kw
