// ----------------------------------------------------------------------
// catalogue.cpp    Liberty functions, catalogue reader and arc list
// ----------------------------------------------------------------------
#include "catalogue/catalogue.hpp"

#include "common/error.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace kw {

// ======================================================================
// Function
// ======================================================================

struct Function::Node {
    enum class Kind { constant, pin, negate, conjunction, exclusive, disjunction };

    Kind kind = Kind::constant;
    bool value = false;
    std::string pin;
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

// Each input doubles the number of states to evaluate, so the width of a cell is capped.
constexpr std::size_t max_inputs = 8;

using NodePtr = std::shared_ptr<const Function::Node>;
using Kind = Function::Node::Kind;

bool starts_name(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool inside_name(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

bool is_identifier(const std::string &text)
{
    if (text.empty() || !starts_name(text[0]))
        return false;
    return std::all_of(text.begin(), text.end(), inside_name);
}

NodePtr make_leaf(Kind kind, bool value, const std::string &pin)
{
    auto node = std::make_shared<Function::Node>();
    node->kind = kind;
    node->value = value;
    node->pin = pin;
    return node;
}

NodePtr make_branch(Kind kind, NodePtr left, NodePtr right = nullptr)
{
    auto node = std::make_shared<Function::Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

// recursive descent, loosest operator first
class CatalogueParser {
public:
    explicit CatalogueParser(const std::string &text) : text_(text) {}

    NodePtr run()
    {
        skip_space();
        if (at_end())
            fail("empty function");

        NodePtr root = parse_or();
        skip_space();
        if (!at_end()) {
            if (text_[position_] == ')')
                fail("unmatched ')'");
            fail(std::string("unexpected '") + text_[position_] + "'");
        }
        return root;
    }

private:
    const std::string &text_;
    std::size_t position_ = 0;

    bool at_end() const { return position_ >= text_.size(); }

    void skip_space()
    {
        while (!at_end() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    [[noreturn]] void fail(const std::string &message) const
    {
        throw Error("function \"" + text_ + "\": " + message + " at column " + std::to_string(position_ + 1));
    }

    bool starts_operand() const
    {
        if (at_end())
            return false;
        char c = text_[position_];
        return starts_name(c) || std::isdigit(static_cast<unsigned char>(c)) || c == '(' || c == '!';
    }

    NodePtr parse_or()
    {
        NodePtr node = parse_xor();
        for (;;) {
            skip_space();
            if (at_end() || (text_[position_] != '|' && text_[position_] != '+'))
                return node;
            ++position_;
            node = make_branch(Kind::disjunction, node, parse_xor());
        }
    }

    NodePtr parse_xor()
    {
        NodePtr node = parse_and();
        for (;;) {
            skip_space();
            if (at_end() || text_[position_] != '^')
                return node;
            ++position_;
            node = make_branch(Kind::exclusive, node, parse_and());
        }
    }

    // an operand that follows another directly is an and
    NodePtr parse_and()
    {
        NodePtr node = parse_unary();
        for (;;) {
            skip_space();
            if (!at_end() && (text_[position_] == '&' || text_[position_] == '*'))
                ++position_;
            else if (!starts_operand())
                return node;
            node = make_branch(Kind::conjunction, node, parse_unary());
        }
    }

    NodePtr parse_unary()
    {
        skip_space();
        if (!at_end() && text_[position_] == '!') {
            ++position_;
            return make_branch(Kind::negate, parse_unary());
        }

        NodePtr node = parse_primary();
        for (;;) {
            skip_space();
            if (at_end() || text_[position_] != '\'')
                return node;
            ++position_;
            node = make_branch(Kind::negate, node);
        }
    }

    NodePtr parse_primary()
    {
        skip_space();
        if (at_end())
            fail("missing operand");

        char c = text_[position_];
        if (c == '(') {
            std::size_t open = position_;
            ++position_;
            NodePtr node = parse_or();
            skip_space();
            if (at_end() || text_[position_] != ')') {
                position_ = open;
                fail("unmatched '('");
            }
            ++position_;
            return node;
        }

        if (starts_name(c) || std::isdigit(static_cast<unsigned char>(c))) {
            std::size_t start = position_;
            while (!at_end() && inside_name(text_[position_]))
                ++position_;
            std::string word = text_.substr(start, position_ - start);
            if (starts_name(word[0]))
                return make_leaf(Kind::pin, false, word);
            if (word == "0" || word == "1")
                return make_leaf(Kind::constant, word == "1", "");
            position_ = start;
            fail("bad constant '" + word + "'");
        }

        if (c == ')')
            fail("missing operand before ')'");
        fail(std::string("unexpected '") + c + "'");
    }
};

bool evaluate(const Function::Node &node, const std::map<std::string, bool> &levels, const std::string &text)
{
    switch (node.kind) {
    case Kind::constant:
        return node.value;
    case Kind::pin: {
        auto found = levels.find(node.pin);
        if (found == levels.end())
            throw Error("function \"" + text + "\": no level given for pin " + node.pin);
        return found->second;
    }
    case Kind::negate:
        return !evaluate(*node.left, levels, text);
    default:
        break;
    }

    // Both sides are evaluated so that a pin without a level throws whatever the other side holds.
    bool left = evaluate(*node.left, levels, text);
    bool right = evaluate(*node.right, levels, text);
    if (node.kind == Kind::conjunction)
        return left && right;
    if (node.kind == Kind::exclusive)
        return left != right;
    return left || right;
}

void collect_pins(const Function::Node &node, std::set<std::string> &pins)
{
    if (node.kind == Kind::pin)
        pins.insert(node.pin);
    if (node.left)
        collect_pins(*node.left, pins);
    if (node.right)
        collect_pins(*node.right, pins);
}

}  // namespace

Function Function::parse(const std::string &text)
{
    Function function;
    function.text_ = text;
    function.root_ = CatalogueParser(text).run();
    return function;
}

bool Function::eval(const std::map<std::string, bool> &levels) const
{
    if (!root_)
        throw Error("function \"" + text_ + "\": not parsed");
    return evaluate(*root_, levels, text_);
}

std::vector<std::string> Function::pins() const
{
    std::set<std::string> pins;
    if (root_)
        collect_pins(*root_, pins);
    return {pins.begin(), pins.end()};
}

// ======================================================================
// Arc
// ======================================================================

std::string Arc::when() const
{
    std::string text;
    for (const auto &[pin, level] : side) {
        if (!text.empty())
            text += '&';
        text += (level ? "" : "!") + pin;
    }
    return text;
}

std::string Arc::sdf_cond() const
{
    std::string text;
    for (const auto &[pin, level] : side) {
        if (!text.empty())
            text += " && ";
        text += pin + (level ? " == 1'b1" : " == 1'b0");
    }
    return text;
}

std::string Arc::id() const
{
    std::string text = related + "-" + output;
    for (std::size_t i = 0; i < side.size(); ++i) {
        text += i == 0 ? "-" : ",";
        text += side[i].first + (side[i].second ? "=1" : "=0");
    }
    return text;
}

// ======================================================================
// Catalogue file
// ======================================================================

namespace {

class CatalogueReader {
public:
    explicit CatalogueReader(const std::string &path) : path_(path) {}

    std::vector<CellSpec> run()
    {
        std::ifstream stream(path_, std::ios::binary);
        if (!stream)
            throw Error("catalogue " + path_ + ": cannot open the file");
        std::ostringstream content;
        content << stream.rdbuf();

        toml::table root;
        try {
            root = toml::parse(content.str(), path_);
        } catch (const toml::parse_error &error) {
            throw Error("catalogue " + path_ + " line " + std::to_string(error.source().begin.line) + ": " +
                        std::string(error.description()));
        }

        for (const auto &[key, value] : root)
            if (key.str() != "cell")
                fail(value, "", "unknown key '" + std::string(key.str()) + "'");

        const toml::array *entries = root["cell"].as_array();
        if (!entries || entries->empty())
            throw Error("catalogue " + path_ + ": no [[cell]] table");

        std::vector<CellSpec> cells;
        for (std::size_t i = 0; i < entries->size(); ++i) {
            const toml::node &entry = (*entries)[i];
            const toml::table *table = entry.as_table();
            if (!table)
                fail(entry, "#" + std::to_string(i + 1), "cell is not a table");

            CellSpec cell = read_cell(*table, i);
            for (const CellSpec &earlier : cells)
                if (earlier.name == cell.name)
                    fail(*table, cell.name, "duplicate cell");
            cells.push_back(std::move(cell));
        }
        return cells;
    }

private:
    std::string path_;

    [[noreturn]] void fail(const toml::node &node, const std::string &cell, const std::string &message) const
    {
        std::string text = "catalogue " + path_;
        if (node.source().begin.line > 0)
            text += " line " + std::to_string(node.source().begin.line);
        if (!cell.empty())
            text += ", cell " + cell;
        throw Error(text + ": " + message);
    }

    static void check_keys(const toml::table &table, const std::set<std::string> &known,
                           const std::function<void(const toml::node &, const std::string &)> &report)
    {
        for (const auto &[key, value] : table)
            if (!known.count(std::string(key.str())))
                report(value, std::string(key.str()));
    }

    const toml::node &require(const toml::table &table, const std::string &key, const std::string &cell) const
    {
        const toml::node *node = table.get(key);
        if (!node)
            fail(table, cell, "missing '" + key + "'");
        return *node;
    }

    std::string require_string(const toml::table &table, const std::string &key, const std::string &cell) const
    {
        const toml::node &node = require(table, key, cell);
        if (!node.is_string())
            fail(node, cell, "'" + key + "' must be a string");
        return node.as_string()->get();
    }

    CellSpec read_cell(const toml::table &table, std::size_t index) const
    {
        CellSpec cell;

        // name
        std::string label = "#" + std::to_string(index + 1);
        cell.name = require_string(table, "name", label);
        if (!is_identifier(cell.name))
            fail(table, label, "bad cell name '" + cell.name + "'");
        label = cell.name;

        check_keys(table,
                   {"name", "inputs", "outputs", "conditional", "prior_kohm", "point_s", "netlist", "reference_benches"},
                   [&](const toml::node &node, const std::string &key) { fail(node, label, "unknown key '" + key + "'"); });

        // inputs
        const toml::node &inputs = require(table, "inputs", label);
        if (!inputs.is_array())
            fail(inputs, label, "'inputs' must be an array of pin names");
        for (const toml::node &pin : *inputs.as_array()) {
            if (!pin.is_string() || !is_identifier(pin.as_string()->get()))
                fail(pin, label, "'inputs' must be an array of pin names");
            std::string name = pin.as_string()->get();
            if (std::find(cell.inputs.begin(), cell.inputs.end(), name) != cell.inputs.end())
                fail(pin, label, "input " + name + " listed twice");
            cell.inputs.push_back(name);
        }
        if (cell.inputs.empty())
            fail(inputs, label, "no inputs");
        if (cell.inputs.size() > max_inputs)
            fail(inputs, label,
                 std::to_string(cell.inputs.size()) + " inputs, more than " + std::to_string(max_inputs));

        // outputs
        const toml::node &outputs = require(table, "outputs", label);
        if (!outputs.is_array())
            fail(outputs, label, "'outputs' must be an array of { pin, function } tables");
        for (const toml::node &entry : *outputs.as_array()) {
            const toml::table *output = entry.as_table();
            if (!output)
                fail(entry, label, "'outputs' must be an array of { pin, function } tables");
            read_output(*output, cell, label);
        }
        if (cell.outputs.empty())
            fail(outputs, label, "no outputs");

        // options
        const toml::node &conditional = require(table, "conditional", label);
        if (!conditional.is_boolean())
            fail(conditional, label, "'conditional' must be true or false");
        cell.conditional = conditional.as_boolean()->get();

        const toml::node &drive = require(table, "prior_kohm", label);
        if (!drive.is_number())
            fail(drive, label, "'prior_kohm' must be a number");
        cell.prior_kohm = drive.value<double>().value_or(0.0);
        if (!(cell.prior_kohm > 0) || !std::isfinite(cell.prior_kohm))
            fail(drive, label, "'prior_kohm' must be positive");

        if (table.contains("point_s")) {
            const toml::node &cost = *table.get("point_s");
            cell.point_s = cost.value<double>().value_or(0.0);
            if (!cost.is_number() || !(cell.point_s > 0) || !std::isfinite(cell.point_s))
                fail(cost, label, "'point_s' must be a positive number");
        }

        if (table.contains("reference_benches")) {
            const toml::node &reference = *table.get("reference_benches");
            if (!reference.is_boolean())
                fail(reference, label, "'reference_benches' must be true or false");
            cell.reference_benches = reference.as_boolean()->get();
        }

        if (table.contains("netlist")) {
            cell.netlist = require_string(table, "netlist", label);
            if (cell.netlist.empty() || cell.netlist.front() == '/')
                fail(*table.get("netlist"), label,
                     "'netlist' must be kit, extracted or a path relative to the project root");
        }
        return cell;
    }

    void read_output(const toml::table &output, CellSpec &cell, const std::string &label) const
    {
        check_keys(output, {"pin", "function"},
                   [&](const toml::node &node, const std::string &key) { fail(node, label, "unknown key '" + key + "'"); });

        std::string pin = require_string(output, "pin", label);
        if (!is_identifier(pin))
            fail(output, label, "bad output pin '" + pin + "'");
        if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) != cell.inputs.end())
            fail(output, label, "output " + pin + " is also an input");
        for (const auto &earlier : cell.outputs)
            if (earlier.first == pin)
                fail(output, label, "output " + pin + " listed twice");

        std::string text = require_string(output, "function", label);
        Function function;
        try {
            function = Function::parse(text);
        } catch (const Error &error) {
            fail(*output.get("function"), label, "output " + pin + ": " + error.what());
        }
        for (const std::string &used : function.pins())
            if (std::find(cell.inputs.begin(), cell.inputs.end(), used) == cell.inputs.end())
                fail(*output.get("function"), label,
                     "function of " + pin + " \"" + text + "\" names " + used + ", which is not an input");

        cell.outputs.emplace_back(pin, std::move(function));
    }
};

}  // namespace

std::vector<CellSpec> read_catalogue(const std::string &path)
{
    return CatalogueReader(path).run();
}

const CellSpec &find_cell(const std::vector<CellSpec> &cells, const std::string &name)
{
    for (const CellSpec &cell : cells)
        if (cell.name == name)
            return cell;
    throw Error("unknown cell " + name);
}

const CellSpec &find_state_edge(const std::vector<CellSpec> &cells, const std::string &cell, const std::string &arc,
                                const std::string &output_edge) {
    auto spec = std::find_if(cells.begin(), cells.end(), [&](const CellSpec &candidate) { return candidate.name == cell; });
    if (spec == cells.end()) throw Error("the catalogue has no cell " + cell);
    auto arcs = enumerate_arcs(*spec);
    if (std::none_of(arcs.begin(), arcs.end(), [&](const Arc &candidate) { return candidate.id() == arc; }))
        throw Error(cell + " has no arc " + arc);
    if (output_edge != "rise" && output_edge != "fall") throw Error("output edge must be rise or fall");
    return *spec;
}

// ======================================================================
// Arc enumeration
// ======================================================================

std::vector<Arc> enumerate_arcs(const CellSpec &cell)
{
    if (cell.inputs.size() > max_inputs)
        throw Error("cell " + cell.name + ": " + std::to_string(cell.inputs.size()) + " inputs, more than " +
                    std::to_string(max_inputs));
    for (const auto &[output, function] : cell.outputs)
        for (const std::string &used : function.pins())
            if (std::find(cell.inputs.begin(), cell.inputs.end(), used) == cell.inputs.end())
                throw Error("cell " + cell.name + ": function of " + output + " names " + used +
                            ", which is not an input");

    std::vector<Arc> arcs;
    for (const auto &[output, function] : cell.outputs) {
        for (const std::string &related : cell.inputs) {
            std::vector<std::string> others;
            for (const std::string &pin : cell.inputs)
                if (pin != related)
                    others.push_back(pin);

            // first side input is the most significant bit
            const std::size_t count = others.size();
            for (unsigned long state = 0; state < (1ul << count); ++state) {
                Arc arc;
                arc.cell = cell.name;
                arc.related = related;
                arc.output = output;

                std::map<std::string, bool> levels;
                for (std::size_t k = 0; k < count; ++k) {
                    bool level = (state >> (count - 1 - k)) & 1ul;
                    levels[others[k]] = level;
                    arc.side.emplace_back(others[k], level);
                }

                levels[related] = false;
                bool low = function.eval(levels);
                levels[related] = true;
                bool high = function.eval(levels);
                if (low == high)
                    continue;

                arc.positive = high;
                arcs.push_back(std::move(arc));
            }
        }
    }
    return arcs;
}

}  // namespace kw
