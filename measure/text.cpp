#include "text.hpp"

#include "failure.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>

namespace pllmeas {

std::vector<std::string> split_fields(const std::string& line)
{
    std::vector<std::string> fields;
    std::size_t position = 0;
    while (position < line.size()) {
        while (position < line.size() && std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        std::size_t start = position;
        while (position < line.size() && !std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        if (position > start)
            fields.push_back(line.substr(start, position - start));
    }
    return fields;
}

bool parse_number(const std::string& token, double& value)
{
    if (token.empty())
        return false;
    const char* begin = token.c_str();
    char* end = nullptr;
    double parsed = std::strtod(begin, &end);

    // Underflow to a denormal or zero is accepted; overflow shows up as inf.
    if (end != begin + token.size() || !std::isfinite(parsed))
        return false;
    value = parsed;
    return true;
}

bool parse_scaled_number(const std::string& token, double& value)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    double parsed = std::strtod(begin, &end);
    if (end == begin || errno == ERANGE || !std::isfinite(parsed))
        return false;

    std::string suffix(end);
    for (auto& c : suffix)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    static const std::map<std::string, double> scales = {
        {"", 1.0},    {"t", 1e12},  {"g", 1e9},   {"meg", 1e6}, {"k", 1e3},
        {"m", 1e-3},  {"u", 1e-6},  {"n", 1e-9},  {"p", 1e-12}, {"f", 1e-15},
    };
    auto scale = scales.find(suffix);
    if (scale == scales.end())
        return false;
    value = parsed * scale->second;
    return true;
}

double parse_option_number(const std::string& option, const std::string& token)
{
    double value = 0.0;
    if (!parse_scaled_number(token, value))
        throw bad_input(option + " needs a number, got '" + token + "'");
    return value;
}

long parse_option_count(const std::string& option, const std::string& token)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    long parsed = std::strtol(begin, &end, 10);
    if (end == begin || *end != '\0' || errno == ERANGE || parsed < 1)
        throw bad_input(option + " needs a positive whole number, got '" + token + "'");
    return parsed;
}

bool is_comment_or_blank(const std::string& line)
{
    for (char c : line) {
        if (std::isspace(static_cast<unsigned char>(c)))
            continue;
        return c == '#';
    }
    return true;
}

std::string format_number(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

LineReader::LineReader(const std::string& path) : path_(path), input_(path)
{
    if (!input_)
        throw bad_input(path + ": cannot open");
}

bool LineReader::next(std::string& line)
{
    if (!std::getline(input_, line))
        return false;
    ++number_;
    if (!line.empty() && line.back() == '\r')
        line.pop_back();
    return true;
}

std::string LineReader::where() const
{
    return path_ + ":" + std::to_string(number_) + ": ";
}

}  // namespace pllmeas
