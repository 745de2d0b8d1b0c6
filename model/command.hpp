#pragma once

#include "failure.hpp"
#include "linear.hpp"
#include "params.hpp"
#include "text.hpp"

#include <cmath>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace pllmodel {

using pllmeas::bad_input;
using pllmeas::unmeasurable;

const double target_product = 0.70e9;

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;

    bool has(const std::string& name) const { return options.count(name) != 0; }
    double number(const std::string& name, double fallback) const
    {
        auto found = options.find(name);
        return found == options.end() ? fallback : pllmeas::parse_option_number("--" + name, found->second);
    }
    long count(const std::string& name, long fallback) const
    {
        auto found = options.find(name);
        return found == options.end() ? fallback : pllmeas::parse_option_count("--" + name, found->second);
    }
    long whole(const std::string& name, long low, long high) const
    {
        double value = number(name, 0.0);
        if (value != std::floor(value) || value < low || value > high)
            throw bad_input("--" + name + " must be a whole number from " + std::to_string(low) + " to " +
                            std::to_string(high));
        return static_cast<long>(value);
    }
};

inline Arguments parse_arguments(int argc, char** argv, const std::set<std::string>& allowed,
                                 const std::set<std::string>& required)
{
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) == 0) {
            std::string name = word.substr(2);
            if (!allowed.count(name))
                throw bad_input("unknown option " + word);
            if (i + 1 >= argc)
                throw bad_input(word + " needs a value");
            arguments.options[name] = argv[++i];
        } else {
            arguments.positional.push_back(word);
        }
    }
    for (const auto& name : required)
        if (!arguments.has(name))
            throw bad_input("--" + name + " is required");
    return arguments;
}

struct Output {
    std::vector<std::string> lines;
    void figure(const std::string& name, double value)
    {
        if (!std::isfinite(value))
            throw unmeasurable(name + " is not finite");
        lines.push_back(name + " = " + pllmeas::format_number(value));
    }
    void note(const std::string& text) { lines.push_back("# " + text); }
};

LockPoint default_point(const Params& params, const Arguments& arguments);
void print_point(Output& out, const Params& params, const LockPoint& point);
void print_jitter(Output& out, const Params& params, const LockPoint& point, const std::string& table);

Output command_run(int argc, char** argv);
Output command_logic_bench(int argc, char** argv);

}  // namespace pllmodel
