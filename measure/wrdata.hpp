#pragma once

#include <string>
#include <vector>

namespace pllmeas {

struct Waveform {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>* find(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
};

// Reads a wrdata file written with wr_singlescale and wr_vecnames set.
Waveform read_wrdata(const std::string& path);

}  // namespace pllmeas
