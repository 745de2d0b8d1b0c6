#include "isf.hpp"

#include "failure.hpp"

#include <cmath>
#include <vector>

namespace pllmeas {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int drift_degree = 5;

// Solves the normal equations in place by Gauss-Jordan elimination with partial pivoting.
std::vector<double> solve(std::vector<std::vector<double>> a, std::vector<double> b)
{
    std::size_t n = b.size();
    for (std::size_t i = 0; i < n; ++i) {
        std::size_t pivot = i;
        for (std::size_t k = i + 1; k < n; ++k)
            if (std::fabs(a[k][i]) > std::fabs(a[pivot][i]))
                pivot = k;
        std::swap(a[i], a[pivot]);
        std::swap(b[i], b[pivot]);
        if (a[i][i] == 0.0)
            throw unmeasurable("the kicks cannot be told apart from the drift");
        for (std::size_t k = 0; k < n; ++k) {
            if (k == i)
                continue;
            double factor = a[k][i] / a[i][i];
            for (std::size_t j = i; j < n; ++j)
                a[k][j] -= factor * a[i][j];
            b[k] -= factor * b[i];
        }
    }
    for (std::size_t i = 0; i < n; ++i)
        b[i] /= a[i][i];
    return b;
}

}  // namespace

// The crossing times are fitted as a smooth drift (a polynomial in time, for the settling bias
// of the oscillator) plus one step at every kick. The step is the delay that the kick left.
Results measure_isf(const Trace& trace, const IsfSettings& settings)
{
    if (settings.kicks < 1 || !(settings.spacing > 0.0) || settings.charge == 0.0)
        throw bad_input("isf needs --kicks, a positive --spacing and a nonzero --charge");
    // switching is judged from one spacing before the first kick, where the fit starts
    Window fitted;
    fitted.from = settings.first - settings.spacing;
    require_switching(clip(trace, fitted), settings.level);
    std::vector<double> times = crossings(trace, settings.level, Edge::rising);
    double last_kick = settings.first + (settings.kicks - 1) * settings.spacing;
    if (times.size() < 3 || times.back() < last_kick + settings.guard)
        throw unmeasurable("too few crossings of " + trace.name + " after the last kick");
    double period = (times.back() - times.front()) / (times.size() - 1);

    double start = settings.first - settings.spacing;
    double span = times.back() - start;
    std::size_t drift = drift_degree + 1;
    std::size_t unknowns = drift + settings.kicks;
    std::vector<std::vector<double>> normal(unknowns, std::vector<double>(unknowns, 0.0));
    std::vector<double> right(unknowns, 0.0);
    std::vector<std::vector<double>> rows;
    std::vector<double> targets;

    for (std::size_t i = 0; i < times.size(); ++i) {
        double t = times[i];
        if (t < start)
            continue;
        bool near_kick = false;
        for (long k = 0; k < settings.kicks; ++k) {
            double kick = settings.first + k * settings.spacing;
            near_kick = near_kick || (t > kick - 0.1 * period && t < kick + settings.guard);
        }
        if (near_kick)
            continue;
        std::vector<double> row(unknowns, 0.0);
        double x = 2.0 * (t - start) / span - 1.0;
        row[0] = 1.0;
        for (std::size_t j = 1; j < drift; ++j)
            row[j] = row[j - 1] * x;
        for (long k = 0; k < settings.kicks; ++k)
            row[drift + k] = t > settings.first + k * settings.spacing ? 1.0 : 0.0;
        double target = t - static_cast<double>(i) * period;
        for (std::size_t j = 0; j < unknowns; ++j) {
            right[j] += row[j] * target;
            for (std::size_t m = 0; m < unknowns; ++m)
                normal[j][m] += row[j] * row[m];
        }
        rows.push_back(row);
        targets.push_back(target);
    }
    if (rows.size() < unknowns + 10)
        throw unmeasurable("too few settled crossings between the kicks");
    std::vector<double> fit = solve(normal, right);

    double square = 0.0;
    for (std::size_t r = 0; r < rows.size(); ++r) {
        double model = 0.0;
        for (std::size_t j = 0; j < unknowns; ++j)
            model += rows[r][j] * fit[j];
        square += (targets[r] - model) * (targets[r] - model);
    }

    Results results = {{"period_s", period}, {"fit_residual_ps", std::sqrt(square / rows.size()) * 1e12}};
    for (long k = 0; k < settings.kicks; ++k) {
        double kick = settings.first + k * settings.spacing;
        std::size_t i = 0;
        while (i + 2 < times.size() && times[i + 1] < kick)
            ++i;
        if (times[i] > kick)
            throw unmeasurable("no crossing before the first kick");
        double cycle = times[i + 1] - times[i];
        results.push_back({"kick_phase", (kick - times[i]) / cycle});
        double charge = settings.alternate && k % 2 ? -settings.charge : settings.charge;
        results.push_back({"kick_sensitivity", -2.0 * pi * fit[drift + k] / cycle / charge});
        results.push_back({"kick_charge", charge});
    }
    return results;
}

}  // namespace pllmeas
