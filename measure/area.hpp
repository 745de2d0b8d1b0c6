#pragma once

#include "result.hpp"

#include <string>
#include <vector>

namespace pllmeas {

// An empty lef means the kit's standard cell LEF under $PDK_ROOT, read only once a cell is reached.
Results measure_area(const std::vector<std::string>& netlists, const std::string& top, const std::string& lef);

}  // namespace pllmeas
