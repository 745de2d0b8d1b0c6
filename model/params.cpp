#include "params.hpp"

#include "failure.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>

namespace pllmodel {

using pllmeas::bad_input;

namespace {

const double infinity = std::numeric_limits<double>::infinity();

template <typename T>
std::vector<T> sorted_unique(std::vector<T> values)
{
    std::sort(values.begin(), values.end());
    values.erase(std::unique(values.begin(), values.end()), values.end());
    return values;
}

// Index j and weight w so that x lies between grid[j] and grid[j + 1], clipped at the ends
void locate(const std::vector<double>& grid, double x, std::size_t& j, double& w)
{
    if (grid.size() == 1 || x <= grid.front()) {
        j = 0;
        w = 0.0;
        return;
    }
    if (x >= grid.back()) {
        j = grid.size() - 2;
        w = 1.0;
        return;
    }
    j = static_cast<std::size_t>(std::upper_bound(grid.begin(), grid.end(), x) - grid.begin()) - 1;
    w = (x - grid[j]) / (grid[j + 1] - grid[j]);
}

std::vector<double> as_doubles(const std::vector<long>& values)
{
    return std::vector<double>(values.begin(), values.end());
}

long whole(const std::string& where, const std::string& what, double value)
{
    if (value != std::floor(value) || std::fabs(value) > 1e9)
        throw bad_input(where + what + " must be a whole number");
    return static_cast<long>(value);
}

}  // namespace

// pump tables

void PumpTable::add(const std::string& where, long code, double vout, double up, double down)
{
    if (up < 0.0 || down < 0.0)
        throw bad_input(where + "pump currents are magnitudes and cannot be negative");
    if (!raw_.emplace(std::make_pair(code, vout), std::make_pair(up, down)).second)
        throw bad_input(where + "code and vout given twice");
}

void PumpTable::finish(const std::string& name)
{
    if (raw_.empty())
        return;
    std::vector<long> codes;
    std::vector<double> vout;
    for (const auto& entry : raw_) {
        codes.push_back(entry.first.first);
        vout.push_back(entry.first.second);
    }
    codes_ = sorted_unique(codes);
    vout_ = sorted_unique(vout);
    if (vout_.size() < 2)
        throw bad_input(name + " table needs at least two vout points");
    if (raw_.size() != codes_.size() * vout_.size())
        throw bad_input(name + " table is not a complete grid of code and vout");
    for (long code : codes_)
        for (double v : vout_) {
            const auto& currents = raw_.at({code, v});
            up_.push_back(currents.first);
            down_.push_back(currents.second);
        }
}

Piece PumpTable::piece(double code, double vout, bool up) const
{
    std::size_t row = 0;
    double weight = 0.0;
    locate(as_doubles(codes_), code, row, weight);
    const auto& table = up ? up_ : down_;
    std::size_t width = vout_.size();
    auto value = [&](std::size_t column) {
        double low = table[row * width + column];
        if (codes_.size() == 1)
            return low;
        return low + weight * (table[(row + 1) * width + column] - low);
    };

    Piece piece;
    if (vout < vout_.front()) {
        piece.offset = value(0);
        piece.low = -infinity;
        piece.high = vout_.front();
        return piece;
    }
    if (vout >= vout_.back()) {
        piece.offset = value(width - 1);
        piece.low = vout_.back();
        piece.high = infinity;
        return piece;
    }
    std::size_t j = static_cast<std::size_t>(std::upper_bound(vout_.begin(), vout_.end(), vout) - vout_.begin()) - 1;
    double i0 = value(j);
    double i1 = value(j + 1);
    piece.slope = (i1 - i0) / (vout_[j + 1] - vout_[j]);
    piece.offset = i0 - piece.slope * vout_[j];
    piece.low = vout_[j];
    piece.high = vout_[j + 1];
    return piece;
}

double PumpTable::up(double code, double vout) const
{
    Piece p = piece(code, vout, true);
    return p.offset + p.slope * vout;
}

double PumpTable::down(double code, double vout) const
{
    Piece p = piece(code, vout, false);
    return p.offset + p.slope * vout;
}

// oscillator tables

void VcoTable::add(const std::string& where, long band, double vtune_i, double vtune_p, double freq)
{
    if (band < 0 || band > 7)
        throw bad_input(where + "band must be 0 to 7");
    if (freq <= 0.0)
        throw bad_input(where + "frequency must be positive");
    if (!raw_.emplace(std::make_pair(band, std::make_pair(vtune_i, vtune_p)), freq).second)
        throw bad_input(where + "band, vtune_i and vtune_p given twice");
}

void VcoTable::finish(double vdd)
{
    low_ = 0.25 * vdd;
    high_ = 0.75 * vdd;
    std::set<long> bands;
    std::vector<double> vi;
    std::vector<double> vp;
    for (const auto& entry : raw_) {
        bands.insert(entry.first.first);
        vi.push_back(entry.first.second.first);
        vp.push_back(entry.first.second.second);
    }
    vi_ = sorted_unique(vi);
    vp_ = sorted_unique(vp);
    if (bands.size() != 8)
        throw bad_input("vco table must hold every band 0 to 7");
    if (vi_.size() < 2 || vp_.size() < 2)
        throw bad_input("vco table needs at least two points of vtune_i and of vtune_p");
    if (raw_.size() != 8 * vi_.size() * vp_.size())
        throw bad_input("vco table is not a complete grid of band, vtune_i and vtune_p");
    for (long band = 0; band < 8; ++band)
        for (double i : vi_)
            for (double p : vp_)
                freq_.push_back(raw_.at({band, {i, p}}));
}

double VcoTable::frequency(int band, double vtune_i, double vtune_p) const
{
    // edge cells carried on in a straight line over the tuning range
    auto cell = [&](const std::vector<double>& grid, double x, std::size_t& j, double& w) {
        x = std::min(std::max(x, std::min(low_, grid.front())), std::max(high_, grid.back()));
        j = x <= grid.front() ? 0
            : x >= grid.back() ? grid.size() - 2
                               : static_cast<std::size_t>(std::upper_bound(grid.begin(), grid.end(), x) - grid.begin()) - 1;
        w = (x - grid[j]) / (grid[j + 1] - grid[j]);
    };
    std::size_t i = 0;
    std::size_t p = 0;
    double wi = 0.0;
    double wp = 0.0;
    cell(vi_, vtune_i, i, wi);
    cell(vp_, vtune_p, p, wp);
    std::size_t columns = vp_.size();
    const double* grid = &freq_[static_cast<std::size_t>(band) * vi_.size() * columns];
    double f00 = grid[i * columns + p];
    double f01 = grid[i * columns + p + 1];
    double f10 = grid[(i + 1) * columns + p];
    double f11 = grid[(i + 1) * columns + p + 1];
    return (1 - wi) * ((1 - wp) * f00 + wp * f01) + wi * ((1 - wp) * f10 + wp * f11);
}

double VcoTable::kvi(int band, double vtune_i, double vtune_p) const
{
    const double h = 1e-3;
    return (frequency(band, vtune_i + h, vtune_p) - frequency(band, vtune_i - h, vtune_p)) / (2 * h);
}

double VcoTable::kvp(int band, double vtune_i, double vtune_p) const
{
    const double h = 1e-3;
    return (frequency(band, vtune_i, vtune_p + h) - frequency(band, vtune_i, vtune_p - h)) / (2 * h);
}

void VcoTempTable::add(const std::string& where, double temp, long band, double vtune_i, double freq)
{
    if (band < 0 || band > 7)
        throw bad_input(where + "band must be 0 to 7");
    if (freq <= 0.0)
        throw bad_input(where + "frequency must be positive");
    if (!raw_.emplace(std::make_pair(std::make_pair(temp, band), vtune_i), freq).second)
        throw bad_input(where + "temp, band and vtune_i given twice");
}

void VcoTempTable::finish()
{
    if (raw_.empty())
        return;
    std::vector<double> temps;
    std::vector<long> bands;
    std::vector<double> vi;
    for (const auto& entry : raw_) {
        temps.push_back(entry.first.first.first);
        bands.push_back(entry.first.first.second);
        vi.push_back(entry.first.second);
    }
    temps_ = sorted_unique(temps);
    bands_ = sorted_unique(bands);
    vi_ = sorted_unique(vi);
    if (vi_.size() < 2)
        throw bad_input("vco_temp table needs at least two points of vtune_i");
    if (raw_.size() != temps_.size() * bands_.size() * vi_.size())
        throw bad_input("vco_temp table is not a complete grid of temp, band and vtune_i");
    for (double t : temps_)
        for (long band : bands_)
            for (double v : vi_)
                freq_.push_back(raw_.at({{t, band}, v}));
}

bool VcoTempTable::has(double temp, int band) const
{
    return std::find(temps_.begin(), temps_.end(), temp) != temps_.end() &&
           std::find(bands_.begin(), bands_.end(), band) != bands_.end();
}

double VcoTempTable::frequency(double temp, int band, double vtune_i) const
{
    std::size_t t = static_cast<std::size_t>(std::find(temps_.begin(), temps_.end(), temp) - temps_.begin());
    std::size_t b = static_cast<std::size_t>(std::find(bands_.begin(), bands_.end(), band) - bands_.begin());
    std::size_t i = 0;
    double w = 0.0;
    locate(vi_, vtune_i, i, w);
    const double* row = &freq_[(t * bands_.size() + b) * vi_.size()];
    return row[i] + w * (row[i + 1] - row[i]);
}

// noise spectra

void Spectrum::add(const std::string& where, double freq, double value)
{
    if (freq <= 0.0)
        throw bad_input(where + "noise offset must be positive");
    if (value < 0.0)
        throw bad_input(where + "noise density cannot be negative");
    for (const auto& point : points_)
        if (point.first == freq)
            throw bad_input(where + "noise offset given twice");
    points_.push_back({freq, value});
    std::sort(points_.begin(), points_.end());
}

double Spectrum::at(double freq) const
{
    if (freq <= points_.front().first)
        return points_.front().second;
    if (freq >= points_.back().first)
        return points_.back().second;
    std::size_t j = 1;
    while (points_[j].first < freq)
        ++j;
    const auto& a = points_[j - 1];
    const auto& b = points_[j];
    if (a.second <= 0.0 || b.second <= 0.0)
        return a.second + (b.second - a.second) * (freq - a.first) / (b.first - a.first);
    double w = std::log(freq / a.first) / std::log(b.first / a.first);
    return a.second * std::pow(b.second / a.second, w);
}

// the file

Params read_params(const std::string& path)
{
    pllmeas::LineReader reader(path);
    Params params;
    std::set<std::string> seen;
    std::string line;

    const std::map<std::string, double*> scalars = {
        {"vdd", &params.vdd},
        {"temp", &params.temp},
        {"fref", &params.fref},
        {"pfd_reset_s", &params.pfd_reset},
        {"pfd_offset_s", &params.pfd_offset},
        {"pfd_window_s", &params.pfd_window},
        {"div_delay_s", &params.div_delay},
        {"filter_rp_ohm", &params.filter.rp},
        {"filter_vrest_v", &params.filter.vrest},
        {"filter_cp_f", &params.filter.cp},
        {"filter_ci_f", &params.filter.ci},
        {"filter_vmid_v", &params.filter.vmid},
        {"filter_rhold_ohm", &params.filter.rhold},
    };
    const std::map<std::string, std::string> noise_kinds = {
        {"vco", "phase"}, {"cpp", "current"}, {"cpi", "current"}, {"filter", "voltage"},
        {"ref", "time"},  {"div", "time"},    {"out", "time"},
    };

    while (reader.next(line)) {
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        auto fields = pllmeas::split_fields(line);
        if (fields.empty())
            continue;
        const std::string where = reader.where();
        const std::string& key = fields[0];

        auto numbers = [&](std::size_t first, std::size_t count) {
            if (fields.size() != first + count)
                throw bad_input(where + key + " needs " + std::to_string(count) + " numbers");
            std::vector<double> values(count);
            for (std::size_t k = 0; k < count; ++k)
                if (!pllmeas::parse_number(fields[first + k], values[k]))
                    throw bad_input(where + "'" + fields[first + k] + "' is not a number");
            return values;
        };
        auto once = [&]() {
            if (!seen.insert(key).second)
                throw bad_input(where + key + " given twice");
        };

        if (key == "corner") {
            once();
            if (fields.size() != 2)
                throw bad_input(where + "corner needs one name");
            params.corner = fields[1];
        } else if (key == "ndiv") {
            once();
            long ndiv = whole(where, "ndiv", numbers(1, 1)[0]);
            if (ndiv < 2 || ndiv % 2 != 0)
                throw bad_input(where + "ndiv must be even and at least 2");
            params.ndiv = static_cast<int>(ndiv);
        } else if (scalars.count(key)) {
            once();
            *scalars.at(key) = numbers(1, 1)[0];
        } else if (key == "vco") {
            seen.insert(key);
            auto v = numbers(1, 4);
            params.vco.add(where, whole(where, "band", v[0]), v[1], v[2], v[3]);
        } else if (key == "vco_temp") {
            auto v = numbers(1, 4);
            params.vco_temp.add(where, v[0], whole(where, "band", v[1]), v[2], v[3]);
        } else if (key == "cpp" || key == "cal" || key == "cpi") {
            seen.insert(key);
            auto v = numbers(1, 4);
            long code = whole(where, "code", v[0]);
            if (code < 0 || code > 31)
                throw bad_input(where + "code must be 0 to 31");
            PumpTable& table = key == "cpp" ? params.cpp : key == "cal" ? params.cal : params.cpi;
            table.add(where, code, v[1], v[2], v[3]);
        } else if (key == "filter_z") {
            auto v = numbers(1, 3);
            if (v[0] <= 0.0)
                throw bad_input(where + "filter_z frequency must be positive");
            params.filter_z.push_back({v[0], v[1], v[2]});
        } else if (key == "noise") {
            if (fields.size() != 5)
                throw bad_input(where + "noise needs SOURCE KIND FREQ VALUE");
            auto kind = noise_kinds.find(fields[1]);
            if (kind == noise_kinds.end())
                throw bad_input(where + "unknown noise source '" + fields[1] + "'");
            if (fields[2] != kind->second)
                throw bad_input(where + "noise source " + fields[1] + " is of kind " + kind->second);
            auto v = numbers(3, 2);
            params.noise[fields[1]].add(where, v[0], v[1]);
        } else {
            throw bad_input(where + "unknown record '" + key + "'");
        }
    }
    if (reader.broken())
        throw bad_input(path + ": read error");

    for (const char* required : {"corner", "vdd", "temp", "fref", "ndiv", "vco", "cpp", "cal", "cpi",
                                 "pfd_reset_s", "pfd_offset_s", "div_delay_s", "filter_rp_ohm",
                                 "filter_vrest_v", "filter_cp_f", "filter_ci_f", "filter_vmid_v",
                                 "filter_rhold_ohm"})
        if (!seen.count(required))
            throw bad_input(path + ": no " + required + " record");

    if (params.vdd <= 0.0 || params.fref <= 0.0)
        throw bad_input(path + ": vdd and fref must be positive");
    params.vco.finish(params.vdd);
    params.vco_temp.finish();
    params.cpp.finish("cpp");
    params.cal.finish("cal");
    params.cpi.finish("cpi");
    std::sort(params.filter_z.begin(), params.filter_z.end(),
              [](const Impedance& a, const Impedance& b) { return a.freq < b.freq; });

    const Filter& f = params.filter;
    if (f.rp <= 0.0 || f.cp <= 0.0 || f.ci <= 0.0 || f.rhold <= 0.0)
        throw bad_input(path + ": filter resistors and capacitors must be positive");
    if (params.pfd_reset < 0.0 || params.div_delay < 0.0 || params.pfd_window <= 0.0)
        throw bad_input(path + ": detector and divider delays cannot be negative");
    return params;
}

}  // namespace pllmodel
