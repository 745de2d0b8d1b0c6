#include "bands.hpp"

#include "failure.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>

namespace pllmeas {

namespace {

struct Row {
    std::string where;
    std::vector<std::string> fields;
};

std::vector<Row> read_rows(const std::string& path, std::size_t width, const std::string& layout)
{
    LineReader reader(path);
    std::vector<Row> rows;
    std::string line;
    while (reader.next(line)) {
        if (is_comment_or_blank(line))
            continue;
        Row row;
        row.where = reader.where();
        row.fields = split_fields(line);
        if (row.fields.size() != width)
            throw bad_input(row.where + std::to_string(row.fields.size()) + " fields, expected '" + layout + "'");
        rows.push_back(row);
    }
    if (reader.broken())
        throw bad_input(path + ": read error");
    if (rows.empty())
        throw bad_input(path + ": no data rows");
    return rows;
}

double field_number(const Row& row, std::size_t index)
{
    double value = 0.0;
    if (!parse_number(row.fields[index], value))
        throw bad_input(row.where + "'" + row.fields[index] + "' is not a finite number");
    return value;
}

long field_band(const Row& row)
{
    double value = field_number(row, 0);
    if (value < 0.0 || value != std::floor(value) || value > 1e6)
        throw bad_input(row.where + "band '" + row.fields[0] + "' is not a band code");
    return static_cast<long>(value);
}

struct BandSummary {
    long band = 0;
    double low = 0.0;
    double high = 0.0;
    double middle = 0.0;
};

bool same_vtune(double a, double b)
{
    return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::max(std::fabs(a), std::fabs(b)));
}

}  // namespace

BandTable read_band_table(const std::string& path)
{
    BandTable table;
    for (const Row& row : read_rows(path, 3, "band vtune freq_hz")) {
        TuningPoint point;
        point.vtune = field_number(row, 1);
        point.freq = field_number(row, 2);
        table[field_band(row)].push_back(point);
    }
    for (auto& entry : table) {
        auto& points = entry.second;
        std::sort(points.begin(), points.end(),
                  [](const TuningPoint& a, const TuningPoint& b) { return a.vtune < b.vtune; });
        for (std::size_t i = 1; i < points.size(); ++i)
            if (same_vtune(points[i].vtune, points[i - 1].vtune))
                throw bad_input(path + ": band " + std::to_string(entry.first) + " lists vtune " +
                                format_number(points[i].vtune) + " twice");
    }
    return table;
}

Results measure_bands(const BandTable& table)
{
    if (table.size() < 2)
        throw unmeasurable("band table holds " + std::to_string(table.size()) + " band, 2 needed for an overlap");

    std::vector<BandSummary> bands;
    Results gains;
    double lowest = HUGE_VAL;
    double highest = -HUGE_VAL;
    for (const auto& entry : table) {
        const auto& points = entry.second;
        if (points.size() < 2)
            throw unmeasurable("band " + std::to_string(entry.first) + " has one vtune point, 2 needed");
        BandSummary summary;
        summary.band = entry.first;
        summary.low = HUGE_VAL;
        summary.high = -HUGE_VAL;
        for (const auto& point : points) {
            summary.low = std::min(summary.low, point.freq);
            summary.high = std::max(summary.high, point.freq);
        }
        summary.middle = 0.5 * (summary.low + summary.high);
        lowest = std::min(lowest, summary.low);
        highest = std::max(highest, summary.high);
        bands.push_back(summary);

        double gain = (points.back().freq - points.front().freq) / (points.back().vtune - points.front().vtune);
        gains.push_back({"kv_b" + std::to_string(entry.first) + "_mhz_per_v", gain * 1e-6});
    }
    std::sort(bands.begin(), bands.end(),
              [](const BandSummary& a, const BandSummary& b) { return a.middle < b.middle; });

    // adjacent pairs
    double least_overlap = HUGE_VAL;
    double step_sum = 0.0;
    for (std::size_t i = 0; i + 1 < bands.size(); ++i) {
        const BandSummary& lower = bands[i];
        const BandSummary& upper = bands[i + 1];
        const auto& lower_points = table.at(lower.band);
        const auto& upper_points = table.at(upper.band);
        double difference = 0.0;
        long common = 0;
        for (const auto& a : lower_points)
            for (const auto& b : upper_points)
                if (same_vtune(a.vtune, b.vtune)) {
                    difference += b.freq - a.freq;
                    ++common;
                }
        std::string pair = "bands " + std::to_string(lower.band) + " and " + std::to_string(upper.band);
        if (common == 0)
            throw unmeasurable(pair + " share no vtune point, so the step is unknown");
        double step = difference / double(common);
        if (!(step > 0.0))
            throw unmeasurable(pair + " have a step of " + format_number(step) + " Hz at their common points");
        least_overlap = std::min(least_overlap, 100.0 * (lower.high - upper.low) / step);
        step_sum += step;
    }
    double mean_step = step_sum / double(bands.size() - 1);
    double centre = 0.5 * (lowest + highest);

    Results results = {{"fmin_ghz", lowest * 1e-9},
                       {"fmax_ghz", highest * 1e-9},
                       {"overlap_pct", least_overlap},
                       {"step_pct", 100.0 * mean_step / centre}};
    results.insert(results.end(), gains.begin(), gains.end());
    return results;
}

double band_step_percent(const BandTable& table, double target)
{
    if (!(target > 0.0))
        throw bad_input("the target frequency must be positive");
    std::vector<BandSummary> bands;
    for (const auto& entry : table) {
        BandSummary summary;
        summary.band = entry.first;
        summary.low = entry.second.front().freq;
        summary.high = entry.second.back().freq;
        summary.middle = 0.5 * (summary.low + summary.high);
        bands.push_back(summary);
    }
    std::sort(bands.begin(), bands.end(),
              [](const BandSummary& a, const BandSummary& b) { return a.middle < b.middle; });
    for (std::size_t i = 0; i + 1 < bands.size(); ++i) {
        if (bands[i].middle > target || target > bands[i + 1].middle)
            continue;
        double difference = 0.0;
        long common = 0;
        for (const auto& a : table.at(bands[i].band))
            for (const auto& b : table.at(bands[i + 1].band))
                if (same_vtune(a.vtune, b.vtune)) {
                    difference += b.freq - a.freq;
                    ++common;
                }
        if (common == 0)
            throw unmeasurable("bands " + std::to_string(bands[i].band) + " and " + std::to_string(bands[i + 1].band) +
                               " share no vtune point, so the step is unknown");
        return 100.0 * difference / double(common) / target;
    }
    throw unmeasurable(format_number(target) + " Hz lies outside the middles of the bands");
}

namespace {

double frequency_at(const std::vector<TuningPoint>& points, double vtune, const std::string& what)
{
    for (std::size_t i = 0; i < points.size(); ++i) {
        if (same_vtune(points[i].vtune, vtune))
            return points[i].freq;
        if (i > 0 && points[i - 1].vtune < vtune && vtune < points[i].vtune) {
            const TuningPoint& a = points[i - 1];
            const TuningPoint& b = points[i];
            return a.freq + (vtune - a.vtune) / (b.vtune - a.vtune) * (b.freq - a.freq);
        }
    }
    throw bad_input(what + " has no point at or around vtune " + format_number(vtune));
}

struct Reach {
    double low = 0.0;
    double middle = 0.0;
    double high = 0.0;
};

Reach reach_of(const BandTable& table, long band, const HoldSettings& settings, const std::string& name)
{
    auto found = table.find(band);
    std::string what = "band " + std::to_string(band) + " of the " + name + " table";
    if (found == table.end())
        throw bad_input(what + " is missing");
    Reach reach;
    reach.low = frequency_at(found->second, settings.vlow, what);
    reach.middle = frequency_at(found->second, settings.vmid, what);
    reach.high = frequency_at(found->second, settings.vhigh, what);
    if (!(reach.low < reach.middle && reach.middle < reach.high))
        throw unmeasurable(what + " does not rise through vlow, vmid and vhigh");
    return reach;
}

// Share of the reach on the side of vmid that the target lies on, left beyond the target
double margin_percent(const Reach& reach, double target)
{
    if (target >= reach.middle)
        return 100.0 * (reach.high - target) / (reach.high - reach.middle);
    return 100.0 * (target - reach.low) / (reach.middle - reach.low);
}

struct Worst {
    double margin = HUGE_VAL;
    long band = 0;
    double target = 0.0;
};

// Locked at the temperature of table lock, then moved to that of table other
Worst worst_hold(const BandTable& lock, const BandTable& other, const std::string& lock_name,
                 const std::string& other_name, const HoldSettings& settings)
{
    double offset = 0.5 * settings.step_pct / 100.0 + settings.count_error;
    Worst worst;
    std::vector<std::pair<double, double>> covered;
    for (const auto& entry : lock) {
        Reach at_lock = reach_of(lock, entry.first, settings, lock_name);
        double low = std::max(settings.target_low, at_lock.middle / (1.0 + offset));
        double high = std::min(settings.target_high, at_lock.middle / (1.0 - offset));
        if (low > high)
            continue;
        Reach at_other = reach_of(other, entry.first, settings, other_name);
        covered.push_back({low, high});

        // The margin is concave in the target, so its least value lies at an end of the range.
        for (double target : {low, high}) {
            double margin = std::min(margin_percent(at_lock, target), margin_percent(at_other, target));
            if (margin < worst.margin) {
                worst.margin = margin;
                worst.band = entry.first;
                worst.target = target;
            }
        }
    }

    // every target must have a band that the search can end on
    std::sort(covered.begin(), covered.end());
    double reached = settings.target_low;
    for (const auto& range : covered) {
        if (range.first > reached)
            break;
        reached = std::max(reached, range.second);
    }
    if (covered.empty() || reached < settings.target_high)
        throw unmeasurable("no band of the " + lock_name + " table lies within the search's offset of " +
                           format_number(reached) + " Hz");
    return worst;
}

}  // namespace

Results measure_hold(const BandTable& cold, const BandTable& hot, const HoldSettings& settings)
{
    if (!(settings.vlow < settings.vmid && settings.vmid < settings.vhigh))
        throw bad_input("vlow, vmid and vhigh must rise");
    if (!(settings.target_low > 0.0 && settings.target_low <= settings.target_high))
        throw bad_input("the target range must be positive and in order");
    if (!(settings.step_pct > 0.0) || settings.count_error < 0.0)
        throw bad_input("the band step must be positive and the count error not negative");
    if (!(0.5 * settings.step_pct / 100.0 + settings.count_error < 1.0))
        throw bad_input("the search's offset must stay under 100%");

    Worst cold_lock = worst_hold(cold, hot, "cold", "hot", settings);
    Worst hot_lock = worst_hold(hot, cold, "hot", "cold", settings);
    const Worst& worst = cold_lock.margin <= hot_lock.margin ? cold_lock : hot_lock;
    return {{"hold_margin_pct", worst.margin},
            {"hold_cold_lock_pct", cold_lock.margin},
            {"hold_hot_lock_pct", hot_lock.margin},
            {"hold_band", double(worst.band)},
            {"hold_target_ghz", worst.target * 1e-9},
            {"hold_locked_cold", cold_lock.margin <= hot_lock.margin ? 1.0 : 0.0}};
}

double interpolate_vtune(const BandTable& table, long band, double target)
{
    auto found = table.find(band);
    if (found == table.end())
        throw bad_input("band " + std::to_string(band) + " is not in the table");
    const auto& points = found->second;
    for (std::size_t i = 1; i < points.size(); ++i) {
        const TuningPoint& a = points[i - 1];
        const TuningPoint& b = points[i];
        if (std::min(a.freq, b.freq) <= target && target <= std::max(a.freq, b.freq)) {
            if (a.freq == b.freq)
                return a.vtune;
            return a.vtune + (target - a.freq) / (b.freq - a.freq) * (b.vtune - a.vtune);
        }
    }
    throw unmeasurable(format_number(target) + " Hz is outside band " + std::to_string(band));
}

std::vector<FmaxPoint> read_fmax_table(const std::string& path)
{
    std::vector<FmaxPoint> points;
    for (const Row& row : read_rows(path, 2, "freq_hz ok")) {
        FmaxPoint point;
        point.freq = field_number(row, 0);
        double ok = field_number(row, 1);
        if (ok != 0.0 && ok != 1.0)
            throw bad_input(row.where + "ok is '" + row.fields[1] + "', expected 0 or 1");
        point.ok = ok == 1.0;
        points.push_back(point);
    }
    return points;
}

double highest_clean_frequency(std::vector<FmaxPoint> points)
{
    // Failing points sort first among equal frequencies, so a tie counts as a failure.
    std::sort(points.begin(), points.end(), [](const FmaxPoint& a, const FmaxPoint& b) {
        return a.freq < b.freq || (a.freq == b.freq && !a.ok && b.ok);
    });
    if (!points.front().ok)
        throw unmeasurable("the lowest point (" + format_number(points.front().freq) + " Hz) fails");
    double clean = points.front().freq;
    for (const auto& point : points) {
        if (!point.ok)
            break;
        clean = point.freq;
    }
    return clean;
}

}  // namespace pllmeas
