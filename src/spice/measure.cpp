// ----------------------------------------------------------------------
// measure.cpp    Points read back from ngspice output
// ----------------------------------------------------------------------
#include "spice/measure.hpp"

#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>

#include "common/error.hpp"

namespace kw {

namespace {

bool parse_number(const std::string &word, double &value) {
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

// lines of the output grouped by the point whose kwbegin precedes them
struct Scan {
    std::map<int, std::vector<std::string>> lines;
    std::map<int, std::vector<std::string>> results;
    bool done = false;
    long done_count = -1;
};

Scan scan(const std::string &text, const std::string &source, const std::string &tag) {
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
        if (words[0] == "kwbegin" || words[0] == tag || words[0] == "kwunsettled" || words[0] == "kwdone") {
            double id = 0;
            if (words.size() < 2 || !parse_number(words[1], id) || id != std::floor(id) || id < 0)
                throw Error(where + ": unreadable line '" + line + "'");
            if (words[0] == "kwdone") {
                out.done = true;
                out.done_count = long(id);
                continue;
            }
            if (words[0] == "kwbegin") {
                current = int(id);
                continue;
            }
            if (int(id) != current)
                throw Error(where + ": point " + std::to_string(int(id)) + " reported inside point " +
                            std::to_string(current));
            if (out.results.count(current)) throw Error(where + ": point " + std::to_string(current) + " reported twice");
            out.results[current] = words;
            continue;
        }
        if (current >= 0) out.lines[current].push_back(line);
    }
    return out;
}

void check_point_lines(const Scan &found, int id, const std::string &source) {
    auto lines = found.lines.find(id);
    if (lines == found.lines.end()) return;
    for (const auto &line : lines->second)
        if (line.find("failed") != std::string::npos || line.find("Error") != std::string::npos ||
            line.find("error") != std::string::npos)
            throw Error(source + ": point " + std::to_string(id) + ": ngspice says '" + line + "'");
}

void check_closed(const Scan &found, const std::string &source, size_t count) {
    if (!found.done) throw Error(source + ": output ends before its closing line (kwdone)");
    if (found.done_count != long(count))
        throw Error(source + ": closing line counts " + std::to_string(found.done_count) + " points, " +
                    std::to_string(count) + " were planned");
}

std::vector<double> values_of(const std::vector<std::string> &words, size_t count, const std::string &where) {
    if (words.size() != count + 2) throw Error(where + ": expected " + std::to_string(count) + " values");
    std::vector<double> out;
    for (size_t i = 2; i < words.size(); ++i) {
        double value = 0;
        if (!parse_number(words[i], value)) throw Error(where + ": unreadable value '" + words[i] + "'");
        out.push_back(value);
    }
    return out;
}

}  // namespace

std::map<int, DelayMeasure> read_delay_output(const std::string &text, const std::string &source,
                                              const std::vector<BenchPoint> &points, double vdd,
                                              double slew_derate) {
    Scan found = scan(text, source, "kwpoint");
    std::map<int, DelayMeasure> out;
    for (const auto &point : points) {
        const std::string where = source + ": point " + std::to_string(point.id) + " (" + point.arc.id() + ", input " +
                                  (point.input_rise ? "rise" : "fall") + ")";
        auto result = found.results.find(point.id);
        if (result == found.results.end()) throw Error(where + ": no result");
        if (result->second[0] == "kwunsettled")
            throw Error(where + ": output did not settle within 2 percent of its rail after " +
                        std::to_string(settle_attempts) + " runs");
        check_point_lines(found, point.id, where);
        auto values = values_of(result->second, 4, where);
        double delay = values[0], slew = values[1], start = values[2], end = values[3];
        if (std::fabs(end - start) < 0.5 * vdd) throw Error(where + ": output did not switch");
        if (!(slew_derate > 0)) throw Error(where + ": slew derate must be positive");

        DelayMeasure measure;
        measure.delay_ps = delay * 1e12;
        measure.out_slew_ps = std::fabs(slew) * 1e12 / slew_derate;
        measure.output_rise = end > start;
        out[point.id] = measure;
    }
    check_closed(found, source, points.size());
    return out;
}

std::map<int, double> read_charge_output(const std::string &text, const std::string &source,
                                         const std::vector<BenchPoint> &points, double vdd) {
    Scan found = scan(text, source, "kwcharge");
    std::map<int, double> out;
    for (const auto &point : points) {
        const std::string where = source + ": point " + std::to_string(point.id) + " (" + point.arc.id() + ", input " +
                                  (point.input_rise ? "rise" : "fall") + ")";
        auto result = found.results.find(point.id);
        if (result == found.results.end()) throw Error(where + ": no result");
        check_point_lines(found, point.id, where);
        double charge = values_of(result->second, 1, where)[0];

        // the source's current is taken into its positive node, so a rising input draws a negative charge
        if ((point.input_rise && charge >= 0) || (!point.input_rise && charge <= 0))
            throw Error(where + ": charge " + std::to_string(charge) + " C has the wrong sign for the input edge");
        out[point.id] = std::fabs(charge) / vdd * 1e15;
    }
    check_closed(found, source, points.size());
    return out;
}

std::string output_problem(const std::string &text) {
    try {
        Scan found = scan(text, "output", "kwpoint");
        Scan charges = scan(text, "output", "kwcharge");
        if (!found.done) return "no closing line (kwdone)";
        std::set<int> begun;
        for (const auto &[id, lines] : found.lines) begun.insert(id);
        for (const auto &[id, words] : found.results) begun.insert(id);
        for (const auto &[id, words] : charges.results) begun.insert(id);
        if (long(begun.size()) != found.done_count)
            return "closing line counts " + std::to_string(found.done_count) + " points, " +
                   std::to_string(begun.size()) + " began";
        for (int id : begun) {
            const std::string where = "point " + std::to_string(id);
            check_point_lines(found, id, where);
            auto delay = found.results.find(id);
            auto charge = charges.results.find(id);
            if (delay != found.results.end()) {
                if (delay->second[0] == "kwunsettled") return where + ": output did not settle";
                values_of(delay->second, 4, where);
            } else if (charge != charges.results.end()) {
                values_of(charge->second, 1, where);
            } else {
                return where + ": no result";
            }
        }
    } catch (const Error &error) {
        return error.what();
    }
    return "";
}

}  // namespace kw
