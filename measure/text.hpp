#pragma once

#include <fstream>
#include <string>
#include <vector>

namespace pllmeas {

std::vector<std::string> split_fields(const std::string& line);

// Accepts a whole token as a finite number, so nan and inf are refused.
bool parse_number(const std::string& token, double& value);

// Numbers on the command line and in netlists may carry a SPICE scale suffix (10n, 7.2g, 1meg).
bool parse_scaled_number(const std::string& token, double& value);
double parse_option_number(const std::string& option, const std::string& token);
long parse_option_count(const std::string& option, const std::string& token);

bool is_comment_or_blank(const std::string& line);

std::string format_number(double value);

// Lines of a text file, carriage returns dropped, each with a "path:line: " prefix for messages.
class LineReader {
public:
    explicit LineReader(const std::string& path);
    bool next(std::string& line);
    std::string where() const;
    bool broken() const { return input_.bad(); }

private:
    std::string path_;
    std::ifstream input_;
    long number_ = 0;
};

}  // namespace pllmeas
