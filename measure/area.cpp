#include "area.hpp"

#include "failure.hpp"
#include "text.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>

namespace pllmeas {

namespace {

constexpr double um = 1e-6;

struct Line {
    std::string where;
    std::string text;
};

struct Card {
    std::string where;
    std::vector<std::string> fields;
};

struct Subcircuit {
    std::string where;
    std::size_t ports = 0;
    std::vector<Card> cards;
};

using Library = std::map<std::string, Subcircuit>;

struct Instance {
    const Card* card = nullptr;
    std::string model;
    std::size_t nodes = 0;
    std::map<std::string, std::string> parameters;
};

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool is_space(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

std::string strip_inline_comment(const std::string& line)
{
    for (std::size_t i = 0; i < line.size(); ++i)
        if ((line[i] == ';' || line[i] == '$') && (i == 0 || is_space(line[i - 1])))
            return line.substr(0, i);
    return line;
}

// Braces and quotes keep an expression in one field, and spaces around '=' are dropped, so that
// "w = {2 * wn}" becomes the single field "w={2 * wn}".
std::vector<std::string> card_fields(const std::string& text, const std::string& where)
{
    std::vector<std::string> fields;
    std::string field;
    int depth = 0;
    char quote = 0;
    for (char c : text) {
        if (quote) {
            if (c == quote)
                quote = 0;
        } else if (c == '\'' || c == '"') {
            quote = c;
        } else if (c == '{') {
            ++depth;
        } else if (c == '}') {
            if (--depth < 0)
                throw bad_input(where + "unmatched '}'");
        } else if (is_space(c) && depth == 0) {
            if (!field.empty())
                fields.push_back(field);
            field.clear();
            continue;
        }
        field += c;
    }
    if (quote || depth != 0)
        throw bad_input(where + "unclosed quote or brace");
    if (!field.empty())
        fields.push_back(field);

    std::vector<std::string> joined;
    for (const auto& piece : fields) {
        if (!joined.empty() && (piece.front() == '=' || joined.back().back() == '='))
            joined.back() += piece;
        else
            joined.push_back(piece);
    }
    return joined;
}

bool is_kit_cell(const std::string& name)
{
    return name.rfind("sg13g2_", 0) == 0;
}

bool is_regular_file(const std::string& path)
{
    std::error_code error;
    return std::filesystem::is_regular_file(path, error);
}

void read_netlist(const std::string& path, Library& library)
{
    if (!is_regular_file(path))
        throw bad_input(path + ": no such netlist");
    LineReader reader(path);

    // logical lines
    std::vector<Line> lines;
    std::string line;
    while (reader.next(line)) {
        std::string text = lower(strip_inline_comment(line));
        std::size_t start = text.find_first_not_of(" \t");
        if (start == std::string::npos || text[start] == '*')
            continue;
        std::string where = reader.where();
        if (text[start] == '+') {
            if (lines.empty())
                throw bad_input(where + "continuation line with nothing before it");
            lines.back().text += " " + text.substr(start + 1);
            continue;
        }
        lines.push_back({where, text.substr(start)});
    }
    if (reader.broken())
        throw bad_input(path + ": read error");

    // subcircuit definitions
    Subcircuit spare;
    Subcircuit* open = nullptr;
    std::string open_name;
    for (const auto& logical : lines) {
        Card card{logical.where, card_fields(logical.text, logical.where)};
        if (card.fields.empty())
            continue;
        const std::string& head = card.fields.front();
        if (head == ".subckt") {
            if (open)
                throw bad_input(card.where + "nested .subckt inside " + open_name + " is not supported");
            if (card.fields.size() < 2)
                throw bad_input(card.where + ".subckt without a name");
            Subcircuit definition;
            definition.where = card.where;
            for (std::size_t i = 2; i < card.fields.size(); ++i) {
                if (card.fields[i] == "params:" || card.fields[i].find('=') != std::string::npos)
                    break;
                ++definition.ports;
            }
            open_name = card.fields[1];
            auto placed = library.emplace(open_name, definition);
            if (placed.second) {
                open = &placed.first->second;
            } else if (is_kit_cell(open_name)) {
                // Sign-off netlists can carry a kit cell more than once; its area comes from the LEF.
                open = &spare;
                spare = definition;
            } else {
                throw bad_input(card.where + open_name + " is already defined at " + placed.first->second.where);
            }
        } else if (head == ".ends") {
            if (!open)
                throw bad_input(card.where + ".ends without .subckt");
            open = nullptr;
        } else if (head.front() == '.') {
            continue;
        } else if (open) {
            open->cards.push_back(card);
        }
    }
    if (open)
        throw bad_input(open->where + ".subckt " + open_name + " has no .ends");
}

std::string default_lef()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw bad_input("PDK_ROOT is not set, so the standard cell LEF must be given with --lef");
    return std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
}

// Cell area in um2 for each MACRO, from its SIZE (LEF sizes are always in microns)
std::map<std::string, double> read_lef_sizes(const std::string& path)
{
    if (!is_regular_file(path))
        throw bad_input(path + ": no such LEF file");
    std::ifstream input(path);
    if (!input)
        throw bad_input(path + ": cannot open");

    std::vector<std::string> words;
    std::string line;
    while (std::getline(input, line)) {
        std::size_t hash = line.find('#');
        for (auto& word : split_fields(line.substr(0, hash)))
            words.push_back(word);
    }

    std::map<std::string, double> sizes;
    std::string macro;
    for (std::size_t i = 0; i < words.size(); ++i) {
        std::string keyword = lower(words[i]);
        if (keyword == "macro" && i + 1 < words.size()) {
            macro = lower(words[++i]);
        } else if (keyword == "size" && !macro.empty()) {
            double width = 0.0;
            double height = 0.0;
            if (i + 3 >= words.size() || lower(words[i + 2]) != "by" || !parse_number(words[i + 1], width) ||
                !parse_number(words[i + 3], height) || width <= 0.0 || height <= 0.0)
                throw bad_input(path + ": garbled SIZE in MACRO " + macro);
            sizes[macro] = width * height;
            i += 3;
        } else if (keyword == "end" && i + 1 < words.size() && lower(words[i + 1]) == macro) {
            macro.clear();
            ++i;
        }
    }
    if (sizes.empty())
        throw bad_input(path + ": no MACRO with a SIZE");
    return sizes;
}

Instance parse_instance(const Card& card)
{
    const auto& fields = card.fields;
    std::size_t first_parameter = fields.size();
    for (std::size_t i = 1; i < fields.size(); ++i)
        if (fields[i].find('=') != std::string::npos) {
            first_parameter = i;
            break;
        }
    if (first_parameter < 2)
        throw bad_input(card.where + fields.front() + " names no subcircuit");

    Instance instance;
    instance.card = &card;
    instance.model = fields[first_parameter - 1];
    instance.nodes = first_parameter - 2;
    for (std::size_t i = first_parameter; i < fields.size(); ++i) {
        std::size_t equals = fields[i].find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == fields[i].size())
            throw bad_input(card.where + fields.front() + ": '" + fields[i] + "' is not a name=value parameter");
        instance.parameters[fields[i].substr(0, equals)] = fields[i].substr(equals + 1);
    }
    return instance;
}

std::string describe(const Instance& instance)
{
    return instance.card->where + instance.card->fields.front() + " (" + instance.model + ")";
}

// A value in braces or quotes is taken only when it is a plain number, because we do not
// evaluate .param expressions.
double parameter(const Instance& instance, const std::string& name, double fallback, bool required)
{
    auto found = instance.parameters.find(name);
    if (found == instance.parameters.end()) {
        if (required)
            throw bad_input(describe(instance) + ": " + name + " is not given");
        return fallback;
    }

    std::string text = found->second;
    bool wrapped = text.size() >= 2 && ((text.front() == '{' && text.back() == '}') ||
                                        (text.front() == '\'' && text.back() == '\'') ||
                                        (text.front() == '"' && text.back() == '"'));
    if (wrapped) {
        text = text.substr(1, text.size() - 2);
        std::size_t start = text.find_first_not_of(" \t");
        std::size_t stop = text.find_last_not_of(" \t");
        text = start == std::string::npos ? "" : text.substr(start, stop - start + 1);
    }

    double value = 0.0;
    if (!parse_scaled_number(text, value)) {
        if (wrapped)
            throw bad_input(describe(instance) + ": expression " + name + "=" + found->second + " cannot be evaluated");
        throw bad_input(describe(instance) + ": " + name + "=" + found->second + " is not a number");
    }
    if (!(value > 0.0))
        throw bad_input(describe(instance) + ": " + name + "=" + found->second + " must be positive");
    return value;
}

void expect_nodes(const Instance& instance, std::size_t nodes)
{
    if (instance.nodes != nodes)
        throw bad_input(describe(instance) + ": " + std::to_string(instance.nodes) + " nodes, expected " +
                        std::to_string(nodes));
}

class Estimate {
public:
    Estimate(const Library& library, const std::string& lef) : library_(library), lef_(lef)
    {
        if (!lef_.empty())
            cells_ = std::make_unique<std::map<std::string, double>>(read_lef_sizes(lef_));
    }

    void expand(const std::string& name, double multiplier)
    {
        const Subcircuit& definition = library_.at(name);
        path_.push_back(name);
        for (const auto& card : definition.cards)
            place(card, multiplier);
        path_.pop_back();
    }

    Results results() const
    {
        double device = mos_area_ + cap_area_ + res_area_ + cell_area_;
        return {
            {"device_area_um2", device},      {"area_um2", 2.0 * device},       {"mos_count", mos_count_},
            {"mos_area_um2", mos_area_},      {"cap_area_um2", cap_area_},      {"res_area_um2", res_area_},
            {"cell_area_um2", cell_area_},    {"ideal_elements", ideal_elements_},
        };
    }

private:
    void place(const Card& card, double multiplier)
    {
        const std::string& name = card.fields.front();
        switch (name.front()) {
        case 'r':
        case 'l':
        case 'c':
        case 'v':
        case 'i':
            if (card.fields.size() < 3)
                throw bad_input(card.where + name + " needs two nodes");
            ideal_elements_ += multiplier;
            return;
        case 'x':
            break;
        default:
            throw bad_input(card.where + name + ": element type '" + name.substr(0, 1) + "' has no area rule");
        }

        Instance instance = parse_instance(card);
        const std::string& model = instance.model;
        double count = multiplier * parameter(instance, "m", 1.0, false);

        // kit devices, in um
        if (model == "sg13_lv_nmos" || model == "sg13_lv_pmos") {
            expect_nodes(instance, 4);
            double w = parameter(instance, "w", 0.0, true) / um;
            double l = parameter(instance, "l", 0.0, true) / um;
            double fingers = parameter(instance, "ng", 1.0, false);
            if (fingers != std::floor(fingers))
                throw bad_input(describe(instance) + ": ng must be a whole number");
            mos_area_ += count * (w / fingers + 0.3) * (fingers * (l + 0.38) + 0.68);
            mos_count_ += count;
        } else if (model == "cap_cmim") {
            expect_nodes(instance, 2);
            double w = parameter(instance, "w", 0.0, true) / um;
            double l = parameter(instance, "l", 0.0, true) / um;
            cap_area_ += count * (w + 0.6) * (l + 0.6);
        } else if (model == "rppd") {
            expect_nodes(instance, 3);
            double w = parameter(instance, "w", 0.0, true) / um;
            double l = parameter(instance, "l", 0.0, true) / um;
            res_area_ += count * (w + 0.4) * (l + 1.72);
        } else if (model == "cparasitic" || model == "rparasitic") {
            expect_nodes(instance, 2);
            ideal_elements_ += count;
        } else if (is_kit_cell(model)) {
            cell_area_ += count * cell_size(instance);
        } else {
            auto definition = library_.find(model);
            if (definition == library_.end())
                throw bad_input(describe(instance) + ": subcircuit " + model + " is not defined");
            expect_nodes(instance, definition->second.ports);
            if (std::find(path_.begin(), path_.end(), model) != path_.end())
                throw bad_input(describe(instance) + ": " + model + " contains itself");
            expand(model, count);
        }
    }

    double cell_size(const Instance& instance)
    {
        if (!cells_) {
            lef_ = default_lef();
            if (!is_regular_file(lef_))
                throw bad_input(lef_ + ": kit standard cell LEF not found, give one with --lef");
            cells_ = std::make_unique<std::map<std::string, double>>(read_lef_sizes(lef_));
        }
        auto size = cells_->find(instance.model);
        if (size == cells_->end())
            throw bad_input(describe(instance) + ": no MACRO " + instance.model + " in " + lef_);
        return size->second;
    }

    const Library& library_;
    std::string lef_;
    std::unique_ptr<std::map<std::string, double>> cells_;
    std::vector<std::string> path_;

    double mos_count_ = 0.0;
    double mos_area_ = 0.0;
    double cap_area_ = 0.0;
    double res_area_ = 0.0;
    double cell_area_ = 0.0;
    double ideal_elements_ = 0.0;
};

}  // namespace

Results measure_area(const std::vector<std::string>& netlists, const std::string& top, const std::string& lef)
{
    Library library;
    for (const auto& path : netlists)
        read_netlist(path, library);

    std::string name = lower(top);
    if (!library.count(name))
        throw bad_input("no .subckt " + top + " in the netlists");

    Estimate estimate(library, lef);
    estimate.expand(name, 1.0);
    return estimate.results();
}

}  // namespace pllmeas
