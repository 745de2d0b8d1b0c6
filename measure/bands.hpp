#pragma once

#include "result.hpp"

#include <map>
#include <string>
#include <vector>

namespace pllmeas {

struct TuningPoint {
    double vtune = 0.0;
    double freq = 0.0;
};

// Points of each band, sorted by vtune
using BandTable = std::map<long, std::vector<TuningPoint>>;

BandTable read_band_table(const std::string& path);
Results measure_bands(const BandTable& table);
double interpolate_vtune(const BandTable& table, long band, double target);

struct FmaxPoint {
    double freq = 0.0;
    bool ok = false;
};

std::vector<FmaxPoint> read_fmax_table(const std::string& path);
double highest_clean_frequency(std::vector<FmaxPoint> points);

}  // namespace pllmeas
