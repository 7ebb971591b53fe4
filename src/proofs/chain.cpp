// ----------------------------------------------------------------------
// chain.cpp    Timed chain, OpenSTA against ngspice
// ----------------------------------------------------------------------
#include "proofs/chain.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/report.hpp"

namespace kw {

// ======================================================================
// netlist
// ======================================================================

namespace {

bool is_tie(const std::string &net) { return net == "1'b0" || net == "1'b1"; }

bool identifier(const std::string &word) {
    if (word.empty() || !(std::isalpha(static_cast<unsigned char>(word[0])) || word[0] == '_')) return false;
    return std::all_of(word.begin(), word.end(),
                       [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; });
}

// the text without comments, and the line each character came from
struct Source {
    std::string text;
    std::vector<int> lines;
};

Source strip_comments(const std::string &text, const std::string &name) {
    Source out;
    int line = 1;
    for (size_t i = 0; i < text.size(); ++i) {
        if (text.compare(i, 2, "//") == 0) {
            while (i < text.size() && text[i] != '\n') ++i;
        } else if (text.compare(i, 2, "/*") == 0) {
            size_t close = text.find("*/", i + 2);
            if (close == std::string::npos) throw Error(name + ":" + std::to_string(line) + ": comment without */");
            for (size_t k = i; k < close; ++k) line += text[k] == '\n';
            i = close + 1;
            continue;
        }
        if (i >= text.size()) break;
        out.text += text[i];
        out.lines.push_back(line);
        if (text[i] == '\n') ++line;
    }
    return out;
}

// statements ending in ';', each with the line it starts on; the module's closing word apart
std::vector<std::pair<std::string, int>> statements(const Source &source, const std::string &name) {
    std::vector<std::pair<std::string, int>> out;
    std::string current;
    int start = 0;
    for (size_t i = 0; i < source.text.size(); ++i) {
        char c = source.text[i];
        if (current.empty() && std::isspace(static_cast<unsigned char>(c))) continue;
        if (current.empty()) start = source.lines[i];
        bool space = std::isspace(static_cast<unsigned char>(c));
        if (space && current == "endmodule") {
            out.push_back({current, start});
            current.clear();
            continue;
        }
        if (c == ';') {
            out.push_back({current, start});
            current.clear();
            continue;
        }
        current += space ? ' ' : c;
    }
    if (current == "endmodule") {
        out.push_back({current, start});
        current.clear();
    }
    std::string rest;
    for (char c : current)
        if (!std::isspace(static_cast<unsigned char>(c))) rest += c;
    if (!rest.empty()) throw Error(name + ":" + std::to_string(start) + ": statement without ';'");
    return out;
}

std::vector<std::string> names_of(const std::string &list, const std::string &where) {
    std::vector<std::string> out;
    std::istringstream parts(list);
    for (std::string part; std::getline(parts, part, ',');) {
        std::istringstream words(part);
        std::string word, extra;
        if (!(words >> word) || (words >> extra) || !identifier(word))
            throw Error(where + ": cannot read \"" + part + "\" as a scalar net");
        out.push_back(word);
    }
    return out;
}

}  // namespace

Netlist read_netlist(const std::string &text, const std::string &source) {
    Netlist netlist;
    std::set<std::string> nets;
    bool ended = false;
    auto declare = [&](const std::vector<std::string> &names, const std::string &where) {
        for (const auto &name : names) {
            if (lower(name) == "vpwr" || lower(name) == "vgnd")
                throw Error(where + ": net " + name + " takes the name of a supply rail of the deck");
            if (!nets.insert(name).second) throw Error(where + ": net " + name + " is declared twice");
        }
    };

    for (const auto &[statement, line] : statements(strip_comments(text, source), source)) {
        std::string where = source + ":" + std::to_string(line);
        std::istringstream words(statement);
        std::string head;
        words >> head;
        if (ended) throw Error(where + ": text after endmodule");
        if (head == "module") {
            if (!netlist.module.empty()) throw Error(where + ": a second module");
            auto open = statement.find('('), close = statement.rfind(')');
            if (open == std::string::npos || close == std::string::npos || close < open)
                throw Error(where + ": cannot read the module's ports");
            std::istringstream name(statement.substr(6, open - 6));
            if (!(name >> netlist.module) || !identifier(netlist.module))
                throw Error(where + ": cannot read the module's name");
            std::string ports = statement.substr(open + 1, close - open - 1);
            std::istringstream parts(ports);
            for (std::string part; std::getline(parts, part, ',');) {
                std::istringstream port(part);
                std::string direction, port_name, extra;
                if (!(port >> direction >> port_name) || (port >> extra) ||
                    (direction != "input" && direction != "output") || !identifier(port_name))
                    throw Error(where + ": cannot read \"" + part + "\" as a scalar input or output");
                declare({port_name}, where);
                (direction == "input" ? netlist.inputs : netlist.outputs).push_back(port_name);
            }
            continue;
        }
        if (netlist.module.empty()) throw Error(where + ": statement before the module");
        if (head == "endmodule") {
            ended = true;
            continue;
        }
        if (head == "wire") {
            declare(names_of(statement.substr(4), where), where);
            continue;
        }

        // cell instance with named connections
        NetlistInstance instance;
        instance.cell = head;
        instance.line = line;
        auto open = statement.find('('), close = statement.rfind(')');
        if (open == std::string::npos || close == std::string::npos || close < open)
            throw Error(where + ": cannot read \"" + statement + "\" as a cell instance");
        std::istringstream name(statement.substr(head.size(), open - head.size()));
        std::string extra;
        if (!identifier(head) || !(name >> instance.name) || (name >> extra) || !identifier(instance.name))
            throw Error(where + ": cannot read \"" + statement + "\" as a cell instance");
        std::string body = statement.substr(open + 1, close - open - 1);
        std::istringstream parts(body);
        std::set<std::string> pins;
        for (std::string part; std::getline(parts, part, ',');) {
            std::string compact;
            for (char c : part)
                if (!std::isspace(static_cast<unsigned char>(c))) compact += c;
            auto paren = compact.find('(');
            if (compact.size() < 4 || compact[0] != '.' || paren == std::string::npos || compact.back() != ')')
                throw Error(where + ": cannot read \"" + part + "\" as a named connection of " + instance.name);
            std::string pin = compact.substr(1, paren - 1), net = compact.substr(paren + 1, compact.size() - paren - 2);
            if (!identifier(pin) || !(identifier(net) || is_tie(net)))
                throw Error(where + ": cannot read \"" + part + "\" as a named connection of " + instance.name);
            if (!is_tie(net) && !nets.count(net)) throw Error(where + ": net " + net + " of " + instance.name + " is not declared");
            if (!pins.insert(pin).second) throw Error(where + ": pin " + pin + " of " + instance.name + " is connected twice");
            instance.pins.push_back({pin, net});
        }
        for (const auto &other : netlist.instances)
            if (other.name == instance.name) throw Error(where + ": instance " + instance.name + " is given twice");
        netlist.instances.push_back(instance);
    }
    int last = int(std::count(text.begin(), text.end(), '\n')) + (text.empty() || text.back() == '\n' ? 0 : 1);
    if (netlist.module.empty()) throw Error(source + ":" + std::to_string(last) + ": no module");
    if (!ended) throw Error(source + ":" + std::to_string(last) + ": no endmodule");
    return netlist;
}

// ======================================================================
// stages
// ======================================================================

namespace {

const CellSpec *spec_of(const std::vector<CellSpec> &catalogue, const std::string &full_name) {
    for (const auto &spec : catalogue)
        if (spec.full_name() == full_name) return &spec;
    return nullptr;
}

bool is_input(const CellSpec &spec, const std::string &pin) {
    return std::find(spec.inputs.begin(), spec.inputs.end(), pin) != spec.inputs.end();
}

// input pins on a net: instance and pin
using Loads = std::vector<std::pair<const NetlistInstance *, std::string>>;

Loads loads_of(const Netlist &netlist, const std::vector<CellSpec> &catalogue, const std::string &net) {
    Loads out;
    for (const auto &instance : netlist.instances) {
        const CellSpec *spec = spec_of(catalogue, instance.cell);
        for (const auto &[pin, connected] : instance.pins)
            if (connected == net && (!spec || is_input(*spec, pin))) out.push_back({&instance, pin});
    }
    return out;
}

// the stage's output net drives the same pin of four copies of one cell
void check_fanout(ChainStage &stage, const Loads &loads, const std::string &at, const std::string &net) {
    stage.fanout = int(loads.size());
    bool same = std::all_of(loads.begin(), loads.end(), [&](const auto &load) {
        return load.first->cell == loads.front().first->cell && load.second == loads.front().second;
    });
    if (loads.size() != 4 || !same)
        throw Error(at + ": net " + net + " drives " + std::to_string(loads.size()) +
                    " input pins, not the same pin of four copies of one cell");
}

}  // namespace

std::vector<ChainStage> chain_stages(const Netlist &netlist, const std::vector<CellSpec> &catalogue) {
    if (netlist.inputs.size() != 1 || netlist.outputs.size() != 1)
        throw Error("module " + netlist.module + ": a chain has exactly one input and one output");
    const std::string &last = netlist.outputs.front();

    for (const auto &instance : netlist.instances)
        if (!spec_of(catalogue, instance.cell))
            throw Error("instance " + instance.name + ": cell " + instance.cell + " is not in the catalogue");

    // a net leads on when it is the output port or drives an input pin
    auto leads_on = [&](const std::string &net) { return net == last || !loads_of(netlist, catalogue, net).empty(); };

    std::vector<ChainStage> stages;
    std::string net = netlist.inputs.front();
    std::set<std::string> visited;
    while (net != last) {
        std::string at = stages.empty() ? "input " + net : "stage " + std::to_string(stages.size()) + " (" +
                                                                stages.back().instance + ")";
        if (!visited.insert(net).second) throw Error(at + ": the path loops back to net " + net);
        auto loads = loads_of(netlist, catalogue, net);
        if (loads.empty()) throw Error(at + ": net " + net + " drives no input and is not the output");

        // every stage but the first is one of four copies
        if (!stages.empty()) check_fanout(stages.back(), loads, at, net);

        // the copy whose output leads on
        const NetlistInstance *next = nullptr;
        std::string input_pin, output_pin, output_net;
        for (const auto &[instance, pin] : loads) {
            const CellSpec &spec = *spec_of(catalogue, instance->cell);
            for (const auto &[other, connected] : instance->pins) {
                if (is_input(spec, other) || !leads_on(connected)) continue;
                if (next)
                    throw Error(at + ": net " + net + " leads on through both " + next->name + "/" + output_pin +
                                " and " + instance->name + "/" + other);
                next = instance;
                input_pin = pin;
                output_pin = other;
                output_net = connected;
            }
        }
        if (!next) throw Error(at + ": no copy on net " + net + " leads on to the output " + last);

        ChainStage stage;
        stage.instance = next->name;
        const CellSpec &spec = *spec_of(catalogue, next->cell);
        stage.cell = spec.name;
        stage.from = net;
        stage.to = output_net;
        std::string name = "stage " + std::to_string(stages.size() + 1) + " (" + next->name + ")";

        // the state the ties select
        std::map<std::string, bool> levels;
        for (const auto &pin : spec.inputs) {
            if (pin == input_pin) continue;
            auto found = std::find_if(next->pins.begin(), next->pins.end(), [&](const auto &p) { return p.first == pin; });
            if (found == next->pins.end() || !is_tie(found->second))
                throw Error(name + ": side input " + pin + " of " + spec.name + " is not tied to 1'b0 or 1'b1");
            levels[pin] = found->second == "1'b1";
        }
        bool found_arc = false;
        for (const auto &arc : enumerate_arcs(spec)) {
            if (arc.related != input_pin || arc.output != output_pin) continue;
            ++stage.states;
            bool match = std::all_of(arc.side.begin(), arc.side.end(),
                                     [&](const auto &side) { return levels.at(side.first) == side.second; });
            if (match) {
                stage.arc = arc;
                found_arc = true;
            }
        }
        if (!found_arc)
            throw Error(name + ": the ties of " + spec.name + " do not let " + input_pin + " switch " + output_pin);
        stages.push_back(stage);
        net = output_net;
    }

    // the last stage's load
    if (stages.empty()) throw Error("module " + netlist.module + ": the input is the output");
    check_fanout(stages.back(), loads_of(netlist, catalogue, last),
                 "stage " + std::to_string(stages.size()) + " (" + stages.back().instance + ")", last);
    return stages;
}

void check_chain_cells(const Netlist &netlist, const std::vector<ChainStage> &stages, const LibGroup &library,
                       const std::string &source, const std::vector<std::string> &unstaged) {
    std::string file = library.file.empty() ? "the library" : library.file;
    for (const auto &instance : netlist.instances) {
        if (library_cell(library, instance.cell)) continue;

        // the stage the instance belongs to, or the stage it loads
        std::string role;
        auto stage_name = [&](size_t k) { return "stage " + std::to_string(k + 1) + " (" + stages[k].instance + ")"; };
        for (size_t k = 0; k < stages.size(); ++k)
            if (stages[k].instance == instance.name) role = stage_name(k);
        for (size_t k = 0; k < stages.size() && role.empty(); ++k)
            for (const auto &[pin, net] : instance.pins)
                if (role.empty() && net == stages[k].to) role = "a load of " + stage_name(k);
        throw Error(source + ":" + std::to_string(instance.line) + ": cell " + instance.cell + " of " + instance.name +
                    (role.empty() ? "" : ", " + role + ",") + " is missing from " + file);
    }
    std::set<std::string> staged;
    for (const auto &stage : stages) staged.insert("sky130_fd_sc_hd__" + stage.cell);
    for (const auto &name : unstaged)
        if (staged.count(name)) throw Error(source + ": cell " + name + " is listed as no stage, but a stage holds it");
    for (const auto *cell : library.children("cell"))
        if (!cell->args.empty() && !staged.count(cell->args.front()) &&
            std::find(unstaged.begin(), unstaged.end(), cell->args.front()) == unstaged.end())
            throw Error(source + ": cell " + cell->args.front() + " of " + file + " is not a stage of the chain");
}

std::vector<std::string> cells_without_whole_arc(const std::vector<CellSpec> &catalogue,
                                                 const std::vector<LeftOut> &left_out) {
    std::vector<std::string> out;
    for (const auto &cell : catalogue) {
        bool whole = false;
        for (const auto &arc : enumerate_arcs(cell))
            whole = whole || (!find_left_out(left_out, cell.name, arc.id(), true) &&
                              !find_left_out(left_out, cell.name, arc.id(), false));
        if (!whole) out.push_back(cell.name);
    }
    return out;
}

double chain_input_slew(const PathReport &rise, const PathReport &fall, const Grid &kit_grid,
                        const std::string &source) {
    if (rise.steps.empty() || fall.steps.empty()) throw Error(source + ": a report without pins");
    double slew = rise.steps.front().slew;
    if (fall.steps.front().slew != slew)
        throw Error(source + ": the rising and falling input take different transitions");
    for (double point : kit_grid.slew)
        if (std::fabs(point - slew) <= report_rounding) return point;
    throw Error(source + ": input transition " + std::to_string(slew) + " is not a slew of the kit's grid");
}

// ======================================================================
// comparison
// ======================================================================

double path_error(double sta_ps, double spice_ps) {
    if (!(spice_ps > 0) || !std::isfinite(sta_ps)) throw Error("path delay: ngspice's must be positive and OpenSTA's finite");
    return (sta_ps - spice_ps) / spice_ps;
}

bool path_agrees(double sta_ps, double spice_ps) { return std::fabs(path_error(sta_ps, spice_ps)) <= chain_path_bound; }

namespace {

const PathStep *step_of(const PathReport &report, const std::string &pin) {
    for (const auto &step : report.steps)
        if (step.pin == pin) return &step;
    return nullptr;
}

// one timing group of the stage's pin and output that gives its edges
struct Group {
    std::string when;
    bool input_rise = false;
    Table delay, slew;
    bool selected = false;
};

}  // namespace

PathCheck check_chain(const PathReport &sta, const PathReport &other, const ChainMeasure &spice,
                      const std::vector<ChainStage> &stages, const LibGroup &library,
                      const std::vector<LeftOut> &left_out, double ps, double ff, const std::string &source) {
    if (spice.stages.size() != stages.size())
        throw Error(source + ": ngspice measured " + std::to_string(spice.stages.size()) + " stages, the chain has " +
                    std::to_string(stages.size()));
    std::string file = library.file.empty() ? "the library" : library.file;
    PathCheck path;
    path.input_rise = !sta.steps.empty() && sta.steps.front().rise;
    path.sta = (sta.arrival - sta.start) * ps;
    path.spice = spice.path_ps;

    for (size_t k = 0; k < stages.size(); ++k) {
        const ChainStage &stage = stages[k];
        std::string name = "stage " + std::to_string(k + 1) + " (" + stage.instance + ", " + stage.cell + ")";
        const PathStep *in = step_of(sta, stage.instance + "/" + stage.arc.related);
        const PathStep *out = step_of(sta, stage.instance + "/" + stage.arc.output);
        if (!in || !out || !out->has_cap) throw Error(source + ": " + name + " is missing from OpenSTA's report");

        StageCheck check;
        check.number = int(k) + 1;
        check.stage = stage;
        check.input_rise = in->rise;
        check.output_rise = out->rise;
        check.sta_slew_in = in->slew * ps;
        check.sta_load = out->cap * ff;
        check.sta_delay = out->delay * ps;
        check.sta_slew = out->slew * ps;
        check.spice_delay = spice.stages[k].delay_ps;
        check.spice_slew = spice.stages[k].out_slew_ps;
        if (check.output_rise != (check.input_rise == stage.arc.positive))
            throw Error(source + ": " + name + ": OpenSTA's output " + edge_name(check.output_rise) + " does not follow an input " +
                        edge_name(check.input_rise) + " through " + (stage.arc.positive ? "a positive" : "a negative") +
                        " unate arc");
        if (spice.stages[k].output_rise != check.output_rise)
            throw Error(source + ": " + name + ": ngspice's output moves " + edge_name(spice.stages[k].output_rise) +
                        ", OpenSTA's " + edge_name(check.output_rise));
        for (bool rise : {true, false})
            if (find_left_out(left_out, stage.cell, stage.arc.id(), rise))
                throw Error(source + ": " + name + ": " + stage.arc.id() + " output " + edge_name(rise) +
                            " is left out of the library");

        // timing groups of the stage's pin that end on its output edge, and the input edge each takes
        std::string full = "sky130_fd_sc_hd__" + stage.cell;
        const LibGroup *cell = library_cell(library, full);
        if (!cell) throw Error(source + ": " + name + ": cell " + full + " is missing from " + file);
        std::map<std::string, bool> levels(stage.arc.side.begin(), stage.arc.side.end());
        std::vector<Group> groups;
        for (const auto *pin : cell->children("pin")) {
            if (pin->args.empty() || pin->args.front() != stage.arc.output) continue;
            for (const auto *timing : pin->children("timing")) {
                const std::string *related = timing->attr("related_pin");
                const std::string *sense = timing->attr("timing_sense");
                if (!related || *related != stage.arc.related || !sense) continue;
                auto delays = timing->children(check.output_rise ? "cell_rise" : "cell_fall");
                auto slews = timing->children(check.output_rise ? "rise_transition" : "fall_transition");
                if (delays.empty() || slews.empty()) continue;
                const std::string *when = timing->attr("when");
                std::string context = "cell " + full + ", " + stage.arc.related + " to " + stage.arc.output;
                for (bool input_rise : {true, false}) {
                    bool gives = *sense == "non_unate" || (*sense == "positive_unate") == (input_rise == check.output_rise);
                    if (!gives) continue;
                    Group group;
                    group.when = when ? *when : "";
                    group.input_rise = input_rise;
                    group.delay = table_of(library, *delays.front(), full, context + ", " + delays.front()->type);
                    group.slew = table_of(library, *slews.front(), full, context + ", " + slews.front()->type);
                    group.selected = input_rise == check.input_rise && (!when || Function::parse(*when).eval(levels));
                    groups.push_back(group);
                }
            }
        }
        int selected = int(std::count_if(groups.begin(), groups.end(), [](const Group &g) { return g.selected; }));
        if (selected != 1)
            throw Error(source + ": " + name + ": " + std::to_string(selected) + " timing groups of " + file +
                        " give " + stage.arc.related + " " + edge_name(check.input_rise) + " to " + stage.arc.output + " " +
                        edge_name(check.output_rise) + " under its ties, not one");

        // OpenSTA keeps one slew an edge at a pin, so the other input edge's slew is that of the other report
        const PathStep *opposite = step_of(other, in->pin);
        if (!opposite || opposite->rise == in->rise)
            throw Error(source + ": " + name + ": the report of the other input edge does not pass " + in->pin);

        // the group OpenSTA's delay and slew come from
        double load = out->cap;
        for (const auto &group : groups) {
            if (!group.selected) continue;
            check.group = group.when;
            check.table_delay = group.delay.at(in->slew, load) * ps;
            check.table_slew = group.slew.at(in->slew, load) * ps;
        }
        if (std::fabs(check.table_delay - check.sta_delay) > path_delay_tolerance * ps)
            throw Error(source + ": " + name + ": OpenSTA's delay " + std::to_string(check.sta_delay) +
                        " ps is not the table of the state its ties select, " + std::to_string(check.table_delay) + " ps");
        bool own = std::fabs(check.table_slew - check.sta_slew) <= path_delay_tolerance * ps;
        for (const auto &group : groups) {
            if (own || group.selected) continue;
            double slew_in = group.input_rise == in->rise ? in->slew : opposite->slew;
            if (std::fabs(group.slew.at(slew_in, load) * ps - check.sta_slew) <= path_delay_tolerance * ps)
                check.slew_source = (group.when.empty() ? "no when" : "when " + group.when) + ", input " +
                                    edge_name(group.input_rise);
        }
        if (!own && check.slew_source.empty())
            throw Error(source + ": " + name + ": OpenSTA's slew " + std::to_string(check.sta_slew) +
                        " ps comes from no timing group of " + stage.arc.related + " to " + stage.arc.output);
        check.states = check.group.empty() ? stage.states : 1;
        path.stages.push_back(check);
    }
    return path;
}

void check_slowest_state(const StageCheck &check, const FittedCell &fitted) {
    if (!check.group.empty()) return;
    std::string name = "stage " + std::to_string(check.number) + " (" + check.stage.instance + ", " + check.stage.cell + ")";
    const FittedEdge *tied = find_edge(fitted, check.stage.arc.id(), check.output_rise);
    if (!tied) throw Error(name + ": no fitted model of " + check.stage.arc.id() + " output " + edge_name(check.output_rise));
    double own = tied->model.delay(check.sta_slew_in, check.sta_load);
    const FittedEdge *slowest = tied;
    double worst = own;
    for (const auto &other : fitted.edges) {
        if (other.arc.related != check.stage.arc.related || other.arc.output != check.stage.arc.output ||
            other.output_rise != check.output_rise)
            continue;
        double delay = other.model.delay(check.sta_slew_in, check.sta_load);
        if (delay > worst) {
            worst = delay;
            slowest = &other;
        }
    }
    if (slowest != tied)
        throw Error(name + ": its ties select " + check.stage.arc.id() + ", whose output " + edge_name(check.output_rise) +
                    " takes " + std::to_string(own) + " ps at OpenSTA's slew and load, but the table holds the slowest state " +
                    slowest->arc.id() + " at " + std::to_string(worst) + " ps");
}

}  // namespace kw
