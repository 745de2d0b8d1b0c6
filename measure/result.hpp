#pragma once

#include <string>
#include <utility>
#include <vector>

namespace pllmeas {

// Figures in print order, where a name may repeat
using Results = std::vector<std::pair<std::string, double>>;

}  // namespace pllmeas
