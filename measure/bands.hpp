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
// Step between the two adjacent bands whose middles lie either side of the target, in percent of it
double band_step_percent(const BandTable& table, double target);
double interpolate_vtune(const BandTable& table, long band, double target);

struct HoldSettings {
    double vlow = 0.0;
    double vmid = 0.0;
    double vhigh = 0.0;
    double target_low = 0.0;
    double target_high = 0.0;
    double step_pct = 0.0;
    double count_error = 0.0;
};

// Worst reach left after the die moves between the temperatures of the two tables
Results measure_hold(const BandTable& cold, const BandTable& hot, const HoldSettings& settings);

struct FmaxPoint {
    double freq = 0.0;
    bool ok = false;
};

std::vector<FmaxPoint> read_fmax_table(const std::string& path);
double highest_clean_frequency(std::vector<FmaxPoint> points);

}  // namespace pllmeas
