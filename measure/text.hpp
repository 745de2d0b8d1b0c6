#pragma once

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

}  // namespace pllmeas
