#include "phasenoise.hpp"

#include "failure.hpp"
#include "text.hpp"

#include <cmath>

namespace pllmeas {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int harmonics = 3;
constexpr int even_harmonics = 2;
constexpr int steps = 64;

double number_at(const std::vector<std::string>& fields, std::size_t index, const std::string& where)
{
    double value = 0.0;
    if (!parse_number(fields[index], value))
        throw bad_input(where + "'" + fields[index] + "' is not a finite number");
    return value;
}

std::size_t point_at(const std::vector<std::string>& fields, const std::string& where)
{
    double value = number_at(fields, 1, where);
    if (value < 0.0 || value != std::floor(value) || value > 1000.0)
        throw bad_input(where + "'" + fields[1] + "' is not a point index");
    return static_cast<std::size_t>(value);
}

// 1, cos 2 pi x, sin 2 pi x, cos 4 pi x, ...
double basis(double x, int j)
{
    if (j == 0)
        return 1.0;
    int h = (j + 1) / 2;
    return j % 2 ? std::cos(2 * pi * h * x) : std::sin(2 * pi * h * x);
}

// Periodic linear interpolation between equally spaced points over the cycle.
double between(const std::vector<double>& values, double x)
{
    double s = x * values.size();
    std::size_t low = static_cast<std::size_t>(std::floor(s)) % values.size();
    double a = s - std::floor(s);
    return (1 - a) * values[low] + a * values[(low + 1) % values.size()];
}

}  // namespace

NoiseTable read_noise_table(const std::string& path)
{
    LineReader reader(path);
    NoiseTable table;
    std::map<std::size_t, double> white;
    std::map<std::size_t, std::map<double, double>> low;
    std::string line;
    while (reader.next(line)) {
        if (is_comment_or_blank(line))
            continue;
        auto fields = split_fields(line);
        std::string where = reader.where();
        std::size_t width = fields[0] == "kick" ? 4 : fields[0] == "white" ? 3 : fields[0] == "low" ? 4 : 0;
        if (width == 0)
            throw bad_input(where + "unknown record '" + fields[0] + "'");
        if (fields.size() != width)
            throw bad_input(where + std::to_string(fields.size()) + " fields in a " + fields[0] + " record");
        if (fields[0] == "kick") {
            table.kicks.push_back({number_at(fields, 1, where), number_at(fields, 2, where), number_at(fields, 3, where)});
            if (table.kicks.back().charge == 0.0)
                throw bad_input(where + "a kick of no charge");
            continue;
        }
        std::size_t point = point_at(fields, where);
        double value = number_at(fields, width - 1, where);
        if (value < 0.0)
            throw bad_input(where + "negative noise density");
        if (fields[0] == "white")
            white[point] = value;
        else
            low[point][number_at(fields, 2, where)] = value;
    }
    if (reader.broken())
        throw bad_input(path + ": read error");

    // every point from 0, each with the same offsets
    if (white.empty() || white.size() != low.size())
        throw bad_input(path + ": every point needs a white record and low records");
    for (std::size_t p = 0; p < white.size(); ++p) {
        if (!white.count(p) || !low.count(p))
            throw bad_input(path + ": point " + std::to_string(p) + " is missing");
        if (low[p].size() != low[0].size())
            throw bad_input(path + ": point " + std::to_string(p) + " has other offsets than point 0");
        for (const auto& entry : low[0])
            if (!low[p].count(entry.first))
                throw bad_input(path + ": point " + std::to_string(p) + " has other offsets than point 0");
        table.white.push_back(white[p]);
        table.low.push_back(low[p]);
    }
    return table;
}

// The sensitivity g(x) is fitted with three harmonics and the noise current S(x) is interpolated
// between the frozen points. When the kicks alternate in sign, a term q e(x) with two harmonics
// is fitted as well and left out: it is the part of each step that goes with the square of the
// charge, which a small noise current never sees. Noise near the carrier and its harmonics is
// taken as white at its level there and gives <g^2 S>, less its own part near DC,
// <g sqrt(S)>^2. Near DC the real low-offset spectrum takes that place, every source there being
// modulated alike over the cycle:
//
//     S_phi(f) = (<g^2 S_white> - <g sqrt(S_white)>^2 + <g sqrt(S_low(f))>^2) / (2 pi f)^2
Results measure_phase_noise(const NoiseTable& table)
{
    bool both_signs = false;
    for (const auto& kick : table.kicks)
        both_signs = both_signs || (kick.charge > 0) != (table.kicks.front().charge > 0);
    const std::size_t odd = 2 * harmonics + 1;
    const std::size_t unknowns = odd + (both_signs ? 2 * even_harmonics + 1 : 0);
    if (table.kicks.size() < unknowns + 1)
        throw unmeasurable("too few kicks for a fit of " + std::to_string(harmonics) + " harmonics");

    auto row = [&](const Kick& kick) {
        std::vector<double> terms(unknowns);
        for (std::size_t j = 0; j < unknowns; ++j)
            terms[j] = j < odd ? basis(kick.phase, j) : kick.charge * basis(kick.phase, j - odd);
        return terms;
    };
    std::vector<std::vector<double>> a(unknowns, std::vector<double>(unknowns + 1, 0.0));
    for (const auto& kick : table.kicks) {
        auto terms = row(kick);
        for (std::size_t j = 0; j < unknowns; ++j) {
            a[j][unknowns] += terms[j] * kick.sensitivity;
            for (std::size_t m = 0; m < unknowns; ++m)
                a[j][m] += terms[j] * terms[m];
        }
    }
    for (std::size_t i = 0; i < unknowns; ++i) {
        std::size_t pivot = i;
        for (std::size_t k = i + 1; k < unknowns; ++k)
            if (std::fabs(a[k][i]) > std::fabs(a[pivot][i]))
                pivot = k;
        std::swap(a[i], a[pivot]);
        if (a[i][i] == 0.0)
            throw unmeasurable("the kick phases do not cover the cycle");
        for (std::size_t k = 0; k < unknowns; ++k)
            if (k != i) {
                double factor = a[k][i] / a[i][i];
                for (std::size_t j = i; j <= unknowns; ++j)
                    a[k][j] -= factor * a[i][j];
            }
    }
    std::vector<double> fit(unknowns);
    for (std::size_t i = 0; i < unknowns; ++i)
        fit[i] = a[i][unknowns] / a[i][i];
    auto g = [&](double x) {
        double value = 0.0;
        for (std::size_t j = 0; j < odd; ++j)
            value += fit[j] * basis(x, j);
        return value;
    };

    double residual = 0.0, spread = 0.0, even = 0.0;
    for (const auto& kick : table.kicks) {
        auto terms = row(kick);
        double model = 0.0, even_part = 0.0;
        for (std::size_t j = 0; j < unknowns; ++j) {
            model += fit[j] * terms[j];
            even_part += j < odd ? 0.0 : fit[j] * terms[j];
        }
        residual += std::pow(kick.sensitivity - model, 2);
        spread += kick.sensitivity * kick.sensitivity;
        even += even_part * even_part;
    }
    if (spread == 0.0)
        throw unmeasurable("no kick moved the phase");

    double square = 0.0, white_square = 0.0, white_mean = 0.0;
    for (int s = 0; s < steps; ++s) {
        double x = (s + 0.5) / steps;
        square += g(x) * g(x) / steps;
        white_square += g(x) * g(x) * between(table.white, x) / steps;
        white_mean += g(x) * std::sqrt(between(table.white, x)) / steps;
    }

    Results results = {{"harmonic_residual_pct", 100 * std::sqrt(residual / spread)},
                       {"dc_share", fit[0] / std::sqrt(square)},
                       {"even_share", std::sqrt(even / table.kicks.size() / square)}};
    for (const auto& entry : table.low[0]) {
        double f = entry.first;
        if (!(f > 0.0))
            throw bad_input("offset " + format_number(f) + " is not positive");
        std::vector<double> low;
        for (const auto& point : table.low)
            low.push_back(point.at(f));
        double low_mean = 0.0;
        for (int s = 0; s < steps; ++s) {
            double x = (s + 0.5) / steps;
            low_mean += g(x) * std::sqrt(between(low, x)) / steps;
        }
        double value = (white_square - white_mean * white_mean + low_mean * low_mean) / std::pow(2 * pi * f, 2);
        results.push_back({"offset_hz", f});
        results.push_back({"phase_noise", value});
    }
    return results;
}

}  // namespace pllmeas
