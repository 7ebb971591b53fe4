// ----------------------------------------------------------------------
// measure.cpp    Points read back from ngspice output
// ----------------------------------------------------------------------
#include "spice/measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>

#include "common/error.hpp"

namespace kw {

namespace {

bool parse_spice_number(const std::string &word, double &value) {
    if (word.empty()) return false;
    char *end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end && *end == '\0' && std::isfinite(value);
}

std::vector<std::string> split(const std::string &line) {
    std::istringstream words(line);
    std::vector<std::string> out;
    std::string word;
    while (words >> word) out.push_back(word);
    return out;
}

// ======================================================================
// Line forms
// ======================================================================

// Every line inside a point's block must fit one of these forms, matched word
// by word: "#" is a finite number and "..." any run of words. ngspice writes
// most error forms to stderr, so they reach the block only when the run
// command sends stderr to the output as well.
const char *const error_forms[] = {
    "Error: ...",                      // command, let and measure errors
    "Error on line ...",               // netlist errors
    "ERROR: ...",                      // fatal errors
    "doAnalyses: ...",                 // analysis stopped
    "... simulation(s) aborted",       // analysis aborted
    "meas ... failed!",                // measure without a result
    "Warning: ... stepping failed",    // gmin or source stepping
    "Warning: singular matrix: ...",
    "Warning from checkvalid: ...",    // unknown vector
};

const char *const harmless_forms[] = {
    "Doing analysis at TEMP = # and TNOM = #",    // transient run
    "Using SPARSE 1.3 as Direct Linear Solver",
    "Initial Transient Solution",
    "--------------------------",
    "Node Voltage",                               // operating point table
    "---- -------",
    "Reference value : #",                        // progress
    "No. of Data Rows : #",
    "Total analysis time (seconds) = #",          // rusage, in the cost decks
    "kw_d = # targ= # trig= #",                   // measures
    "kw_s = # targ= # trig= #",
    "kw_q = # from= # to= #",
    "Note: ...",
};

using LineForm = std::vector<std::string>;

template <size_t count>
std::vector<LineForm> forms_of(const char *const (&table)[count]) {
    std::vector<LineForm> out;
    for (const char *form : table) out.push_back(split(form));
    return out;
}

bool word_fits(const std::string &pattern, const std::string &word) {
    double value = 0;
    return pattern == "#" ? parse_spice_number(word, value) : pattern == word;
}

bool fits(const LineForm &form, const std::vector<std::string> &words) {
    auto gap = std::find(form.begin(), form.end(), "...");
    size_t head = gap - form.begin();
    size_t tail = gap == form.end() ? 0 : form.end() - gap - 1;
    if (gap == form.end() ? words.size() != form.size() : words.size() < head + tail) return false;
    for (size_t i = 0; i < head; ++i)
        if (!word_fits(form[i], words[i])) return false;
    for (size_t i = 1; i <= tail; ++i)
        if (!word_fits(form[form.size() - i], words[words.size() - i])) return false;
    return true;
}

bool fits_any(const std::vector<LineForm> &forms, const std::vector<std::string> &words) {
    return std::any_of(forms.begin(), forms.end(), [&](const LineForm &form) { return fits(form, words); });
}

std::string without_blanks(const std::string &text) {
    size_t first = text.find_first_not_of(" \t");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t") - first + 1);
}

// a row of the operating point table: node or branch name, then its value
bool table_row(const std::vector<std::string> &words) {
    double value = 0;
    return words.size() == 2 && !parse_spice_number(words[0], value) && words[0].find('=') == std::string::npos &&
           parse_spice_number(words[1], value);
}

// Progress lines end in a carriage return and follow one another on one line,
// so every part between carriage returns is read as a line of its own.
void check_lines(const std::vector<std::string> &lines, const std::string &where) {
    static const std::vector<LineForm> errors = forms_of(error_forms);
    static const std::vector<LineForm> harmless = forms_of(harmless_forms);
    static const LineForm table_head = split("---- -------");

    bool in_table = false;
    for (const auto &line : lines) {
        std::istringstream parts(line + '\r');
        std::string part;
        while (std::getline(parts, part, '\r')) {
            auto words = split(part);
            if (in_table && table_row(words)) continue;
            in_table = words == table_head;

            if (words.empty()) continue;
            if (fits_any(errors, words)) throw Error(where + ": ngspice says '" + without_blanks(part) + "'");
            if (!fits_any(harmless, words)) throw Error(where + ": unknown line '" + without_blanks(part) + "'");
        }
    }
}

// ======================================================================
// Blocks
// ======================================================================

// one point's block: from its kwbegin line to the next
struct Block {
    std::string next;                       // id of the deck's next point, or "end"
    std::string edge;                       // input edge, rise or fall
    std::vector<std::string> lines;
    std::vector<std::string> result;        // kwpoint, kwcharge, kwchain or kwunsettled line, split
};

struct Scan {
    std::map<int, Block> blocks;
    bool done = false;
    long done_count = -1;
    double vdd = 0;
    int first = -1;
};

// the line that closes a point's block
bool result_tag(const std::string &tag) {
    return tag == "kwpoint" || tag == "kwcharge" || tag == "kwchain" || tag == "kwunsettled";
}

bool parse_id(const std::string &word, int &id) {
    double value = 0;
    if (!parse_spice_number(word, value) || value != std::floor(value) || value < 0 || value > 1e9) return false;
    id = int(value);
    return true;
}

// Every point's block opens with "kwbegin ID NEXT EDGE", a result line closes it, and the
// output ends with "kwdone COUNT VDD FIRST", so a lost block is found by the chain of NEXT.
Scan scan(const std::string &text, const std::string &source) {
    Scan out;
    std::istringstream lines(text);
    std::string line;
    int current = -1;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        auto words = split(line);
        if (words.empty()) continue;
        const std::string where = source + " line " + std::to_string(number);
        const std::string &tag = words[0];
        if (tag == "kwbegin") {
            int id = 0, next = 0;
            if (words.size() != 4 || !parse_id(words[1], id) || (words[2] != "end" && !parse_id(words[2], next)) ||
                (words[3] != "rise" && words[3] != "fall"))
                throw Error(where + ": unreadable line '" + line + "'");
            if (out.blocks.count(id)) throw Error(where + ": point " + words[1] + " begins twice");
            current = id;
            out.blocks[id] = Block{words[2], words[3], {}, {}};
        } else if (result_tag(tag)) {
            int id = 0;
            if (words.size() < 2 || !parse_id(words[1], id)) throw Error(where + ": unreadable line '" + line + "'");
            if (id != current)
                throw Error(where + ": point " + words[1] + " reported inside point " + std::to_string(current));
            if (!out.blocks[id].result.empty()) throw Error(where + ": point " + words[1] + " reported twice");
            out.blocks[id].result = words;
        } else if (tag == "kwdone") {
            int count = 0;
            if (words.size() != 4 || !parse_id(words[1], count) || !parse_spice_number(words[2], out.vdd) ||
                !(out.vdd > 0) || !parse_id(words[3], out.first))
                throw Error(where + ": unreadable line '" + line + "'");
            out.done = true;
            out.done_count = count;
        } else if (current >= 0) {
            out.blocks[current].lines.push_back(line);
        }
    }
    return out;
}

std::vector<double> values_of(const std::vector<std::string> &words, size_t count, const std::string &where) {
    if (words.size() != count + 2) throw Error(where + ": expected " + std::to_string(count) + " values");
    std::vector<double> out;
    for (size_t i = 2; i < words.size(); ++i) {
        double value = 0;
        if (!parse_spice_number(words[i], value)) throw Error(where + ": unreadable value '" + words[i] + "'");
        out.push_back(value);
    }
    return out;
}

// the whole output: closing line, chain of points and every block; throws naming the point
void check_output(const Scan &found, const std::string &source) {
    if (!found.done) throw Error(source + ": output ends before its closing line (kwdone)");
    if (found.done_count > 0 && !found.blocks.count(found.first))
        throw Error(source + ": point " + std::to_string(found.first) + ": no result (its block is missing)");
    for (const auto &[id, block] : found.blocks) {
        int next = 0;
        if (block.next != "end" && parse_id(block.next, next) && !found.blocks.count(next))
            throw Error(source + ": point " + block.next + ": no result (its block is missing)");
    }
    if (found.done_count != long(found.blocks.size()))
        throw Error(source + ": closing line counts " + std::to_string(found.done_count) + " points, " +
                    std::to_string(found.blocks.size()) + " began");

    for (const auto &[id, block] : found.blocks) {
        const std::string where = source + ": point " + std::to_string(id);
        check_lines(block.lines, where);
        if (block.result.empty()) throw Error(where + ": no result");
        const std::string &tag = block.result[0];
        if (tag == "kwunsettled")
            throw Error(where + ": output did not settle within 2 percent of its rail after " +
                        std::to_string(settle_attempts) + " runs");
        if (tag == "kwchain") throw Error(where + ": a chain run in a bench's output");
        if (tag == "kwpoint") {
            auto values = values_of(block.result, 4, where);
            if (std::fabs(values[3] - values[2]) < 0.5 * found.vdd) throw Error(where + ": output did not switch");
        } else {
            double charge = values_of(block.result, 1, where)[0];

            // the source's current is taken into its positive node, so a rising input draws a negative charge
            bool rise = block.edge == "rise";
            if ((rise && charge >= 0) || (!rise && charge <= 0))
                throw Error(where + ": charge " + block.result[2] + " C has the wrong sign for an input " + block.edge);
        }
    }
}

const Block &planned_block(const Scan &found, const BenchPoint &point, const std::string &where, const char *tag) {
    auto block = found.blocks.find(point.id);
    if (block == found.blocks.end()) throw Error(where + ": no result");
    if (block->second.edge != (point.input_rise ? "rise" : "fall"))
        throw Error(where + ": the output holds an input " + block->second.edge + " for this point");
    if (block->second.result[0] != tag) throw Error(where + ": result is a " + block->second.result[0] + " line");
    return block->second;
}

// a whole output that holds as many points as the plan gives it, or as the shared deck holds
Scan planned_scan(const std::string &text, const std::string &source, const std::vector<BenchPoint> &points,
                  double vdd, const SharedDeck *shared) {
    Scan found = scan(text, source);
    check_output(found, source);
    double deck_vdd = shared ? shared->vdd : vdd;
    size_t count = shared ? shared->points : points.size();
    if (std::fabs(found.vdd - deck_vdd) > 1e-9 * deck_vdd)
        throw Error(source + ": the deck ran at VDD " + std::to_string(found.vdd) + " V, the " +
                    (shared ? "shared deck's header" : "condition") + " is " + std::to_string(deck_vdd) + " V");
    if (found.blocks.size() != count)
        throw Error(source + ": " + std::to_string(found.blocks.size()) + " points in the output, " +
                    std::to_string(count) + " planned");
    return found;
}

std::string point_name(const std::string &source, const BenchPoint &point) {
    return source + ": point " + std::to_string(point.id) + " (" + point.arc.id() + ", input " +
           (point.input_rise ? "rise" : "fall") + ")";
}

}  // namespace

std::map<int, DelayMeasure> read_delay_output(const std::string &text, const std::string &source,
                                              const std::vector<BenchPoint> &points, double vdd,
                                              double slew_derate, const SharedDeck *shared) {
    if (!(slew_derate > 0)) throw Error(source + ": slew derate must be positive");
    if (!(vdd > 0)) throw Error(source + ": VDD must be positive");
    Scan found = planned_scan(text, source, points, vdd, shared);

    std::map<int, DelayMeasure> out;
    for (const auto &point : points) {
        const std::string where = point_name(source, point);
        const Block &block = planned_block(found, point, where, "kwpoint");
        auto values = values_of(block.result, 4, where);
        double delay = values[0], slew = values[1], start = values[2], end = values[3];

        DelayMeasure measure;
        measure.delay_ps = delay * 1e12;
        measure.out_slew_ps = std::fabs(slew) * 1e12 / slew_derate;
        measure.output_rise = end > start;
        out[point.id] = measure;
    }
    return out;
}

std::map<int, double> read_charge_output(const std::string &text, const std::string &source,
                                         const std::vector<BenchPoint> &points, double vdd,
                                         const SharedDeck *shared) {
    if (!(vdd > 0)) throw Error(source + ": VDD must be positive");
    Scan found = planned_scan(text, source, points, vdd, shared);

    std::map<int, double> out;
    for (const auto &point : points) {
        const std::string where = point_name(source, point);
        const Block &block = planned_block(found, point, where, "kwcharge");
        double charge = values_of(block.result, 1, where)[0];
        out[point.id] = std::fabs(charge) / vdd * 1e15;
    }
    return out;
}

// ======================================================================
// Timed chain
// ======================================================================

namespace {

// "kw_d_3 = # targ= # trig= #" for the measures of stage 3
bool stage_measure(const std::vector<std::string> &words, int stage) {
    static const LineForm form = split("x = # targ= # trig= #");
    std::string number = std::to_string(stage);
    if (words.empty() || (words[0] != "kw_d_" + number && words[0] != "kw_s_" + number)) return false;
    std::vector<std::string> rest = words;
    rest[0] = "x";
    return fits(form, rest);
}

ChainMeasure chain_run(const Scan &found, int id, const std::string &source, const std::vector<std::string> &instances,
                       double vdd, double slew_derate) {
    bool rise = id == chain_rise_run;
    const std::string run = source + ": run " + std::to_string(id) + " (input " + (rise ? "rise" : "fall") + ")";
    auto block = found.blocks.find(id);
    if (block == found.blocks.end()) throw Error(run + ": no result");
    if (block->second.edge != (rise ? "rise" : "fall"))
        throw Error(run + ": the output holds an input " + block->second.edge + " for this run");

    // the lines of each stage apart, so that an error names its stage
    auto stage_name = [&](int stage) {
        return run + ", stage " + std::to_string(stage) + " (" + instances[stage - 1] + ")";
    };
    std::string where = run;
    std::vector<std::string> part;
    int stage = 0;
    for (const auto &line : block->second.lines) {
        auto words = split(line);
        if (!words.empty() && words[0] == "kwstage") {
            check_lines(part, where);
            part.clear();
            int number = 0;
            if (words.size() != 3 || !parse_id(words[1], number) || number != stage + 1 ||
                number > int(instances.size()) || words[2] != instances[number - 1])
                throw Error(where + ": unexpected line '" + line + "'");
            stage = number;
            where = stage_name(stage);
            continue;
        }
        if (stage > 0 && stage_measure(words, stage)) continue;
        part.push_back(line);
    }
    check_lines(part, where);

    const auto &result = block->second.result;
    if (result.empty()) throw Error(where + ": no result");
    if (result[0] == "kwunsettled")
        throw Error(run + ": the last stage's output did not settle within 2 percent of its rail after " +
                    std::to_string(settle_attempts) + " runs");
    if (result[0] != "kwchain") throw Error(run + ": result is a " + result[0] + " line");
    if (stage != int(instances.size()))
        throw Error(run + ": " + std::to_string(stage) + " of " + std::to_string(instances.size()) +
                    " stages measured");
    if (result.size() != 3 + 4 * instances.size())
        throw Error(run + ": expected the path and 4 values for each of " + std::to_string(instances.size()) +
                    " stages");

    auto value = [&](size_t at, const std::string &what, const std::string &name) {
        double out = 0;
        if (!parse_spice_number(result[at], out)) throw Error(what + ": unreadable " + name + " '" + result[at] + "'");
        return out;
    };
    ChainMeasure measure;
    measure.path_ps = value(2, run, "path delay") * 1e12;
    for (size_t k = 0; k < instances.size(); ++k) {
        std::string what = stage_name(int(k) + 1);
        size_t at = 3 + 4 * k;
        ChainStageMeasure each;
        each.delay_ps = value(at, what, "delay") * 1e12;
        each.out_slew_ps = std::fabs(value(at + 1, what, "output slew")) * 1e12 / slew_derate;
        double start = value(at + 2, what, "starting level"), end = value(at + 3, what, "final level");
        if (std::fabs(end - start) < 0.5 * vdd) throw Error(what + ": output did not switch");
        each.output_rise = end > start;
        measure.stages.push_back(each);
    }
    return measure;
}

}  // namespace

ChainRuns read_chain_output(const std::string &text, const std::string &source,
                            const std::vector<std::string> &instances, double vdd, double slew_derate) {
    if (!(slew_derate > 0)) throw Error(source + ": slew derate must be positive");
    if (!(vdd > 0)) throw Error(source + ": VDD must be positive");
    if (instances.empty()) throw Error(source + ": the chain has no stage");
    Scan found = scan(text, source);
    if (!found.done) throw Error(source + ": output ends before its closing line (kwdone)");
    if (std::fabs(found.vdd - vdd) > 1e-9 * vdd)
        throw Error(source + ": the deck ran at VDD " + std::to_string(found.vdd) + " V, the condition is " +
                    std::to_string(vdd) + " V");
    if (found.blocks.size() != 2 || found.done_count != 2)
        throw Error(source + ": " + std::to_string(found.blocks.size()) + " runs in the output, 2 planned");
    return {chain_run(found, chain_rise_run, source, instances, vdd, slew_derate),
            chain_run(found, chain_fall_run, source, instances, vdd, slew_derate)};
}

bool ends_point(const std::string &line) {
    auto words = split(line);
    return !words.empty() && result_tag(words[0]);
}

std::string output_problem(const std::string &text) {
    try {
        check_output(scan(text, "output"), "output");
    } catch (const Error &error) {
        return error.what();
    }
    return "";
}

}  // namespace kw
