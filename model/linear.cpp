#include "linear.hpp"

#include "failure.hpp"

#include <algorithm>
#include <cmath>

namespace pllmodel {

namespace {

const double pi = 3.14159265358979323846;

}  // namespace

bool lock_vtune_i(const Params& params, int band, double& vtune_i)
{
    const double target = params.ndiv * params.fref;
    const double vp = params.filter.vrest;
    const int steps = 400;
    double low = params.vco.vi_min();
    double high = params.vco.vi_max();
    double previous = params.vco.frequency(band, low, vp) - target;
    for (int k = 1; k <= steps; ++k) {
        double v = low + (high - low) * k / steps;
        double now = params.vco.frequency(band, v, vp) - target;
        if ((previous <= 0.0) != (now <= 0.0)) {
            double a = v - (high - low) / steps;
            double b = v;
            double fa = previous;
            for (int i = 0; i < 60; ++i) {
                double m = 0.5 * (a + b);
                double fm = params.vco.frequency(band, m, vp) - target;
                if ((fa <= 0.0) == (fm <= 0.0)) {
                    a = m;
                    fa = fm;
                } else {
                    b = m;
                }
            }
            vtune_i = 0.5 * (a + b);
            return true;
        }
        previous = now;
    }
    return false;
}

void usable_range(const Params& params, int ip_code, double& low, double& high)
{
    const double vmid = params.filter.vmid;
    const double up_mid = params.cpi.up(ip_code, vmid);
    const double down_mid = params.cpi.down(ip_code, vmid);
    auto usable = [&](double v) {
        return params.cpi.up(ip_code, v) >= 0.9 * up_mid && params.cpi.down(ip_code, v) >= 0.9 * down_mid;
    };
    const double step = 1e-3;
    low = vmid;
    high = vmid;
    while (low - step > 0.0 && usable(low - step))
        low -= step;
    while (high + step < params.vdd && usable(high + step))
        high += step;
}

double filter_fit_error(const Params& params)
{
    double worst = 0.0;
    const double rp = params.filter.rp;
    for (const auto& z : params.filter_z) {
        std::complex<double> measured(z.re, z.im);
        std::complex<double> fitted = rp / std::complex<double>(1.0, 2 * pi * z.freq * rp * params.filter.cp);
        worst = std::max(worst, std::abs(measured - fitted) / std::abs(measured));
    }
    return worst;
}

double proportional_product(const Params& params, const LockPoint& point)
{
    double kvp = params.vco.kvp(point.band, point.vtune_i, point.vtune_p);
    double ip = 0.5 * (params.cpp.up(point.ip_code, point.vtune_p) + params.cpp.down(point.ip_code, point.vtune_p));
    return kvp * ip * params.filter.rp;
}

LinearLoop::LinearLoop(const Params& params, const LockPoint& point)
    : params_(params),
      ndiv_(params.ndiv),
      kvp_(params.vco.kvp(point.band, point.vtune_i, point.vtune_p)),
      kvi_(params.vco.kvi(point.band, point.vtune_i, point.vtune_p)),
      ip_(0.5 * (params.cpp.up(point.ip_code, point.vtune_p) + params.cpp.down(point.ip_code, point.vtune_p))),
      ii_(0.5 * (params.cpi.up(point.ip_code, point.vtune_i) + params.cpi.down(point.ip_code, point.vtune_i))),
      delay_(0.5 / params.fref)
{
}

// The measured impedance where filter_z covers the frequency, the fitted Rp and Cp elsewhere
LinearLoop::Complex LinearLoop::zp(double freq) const
{
    const auto& z = params_.filter_z;
    if (z.size() >= 2 && freq >= z.front().freq && freq <= z.back().freq) {
        std::size_t j = 1;
        while (j + 1 < z.size() && z[j].freq < freq)
            ++j;
        double w = std::log(freq / z[j - 1].freq) / std::log(z[j].freq / z[j - 1].freq);
        return {z[j - 1].re + w * (z[j].re - z[j - 1].re), z[j - 1].im + w * (z[j].im - z[j - 1].im)};
    }
    const double rp = params_.filter.rp;
    return rp / Complex(1.0, 2 * pi * freq * rp * params_.filter.cp);
}

LinearLoop::Complex LinearLoop::open(double freq) const
{
    Complex s(0.0, 2 * pi * freq);
    Complex drive = kvp_ * ip_ * zp(freq) + kvi_ * ii_ / (s * params_.filter.ci);
    return drive / (ndiv_ * s) * std::exp(-s * delay_);
}

LinearLoop::Complex LinearLoop::closed(double freq) const
{
    Complex g = open(freq);
    return g / (1.0 + g);
}

LinearLoop::Complex LinearLoop::error(double freq) const
{
    return 1.0 / (1.0 + open(freq));
}

double LinearLoop::peaking_db() const
{
    double peak = 0.0;
    for (double lf = 0.0; lf <= 10.0; lf += 1.0 / 400)
        peak = std::max(peak, std::abs(closed(std::pow(10.0, lf))));
    return 20 * std::log10(peak);
}

double LinearLoop::bandwidth() const
{
    const double level = 1.0 / std::sqrt(2.0);
    double previous = 0.0;
    for (double lf = 0.0; lf <= 10.0; lf += 1.0 / 400) {
        if (std::abs(closed(std::pow(10.0, lf))) < level) {
            double a = previous;
            double b = lf;
            for (int i = 0; i < 60; ++i) {
                double m = 0.5 * (a + b);
                if (std::abs(closed(std::pow(10.0, m))) < level)
                    b = m;
                else
                    a = m;
            }
            return std::pow(10.0, 0.5 * (a + b));
        }
        previous = lf;
    }
    throw pllmeas::unmeasurable("the closed loop does not fall 3 dB below 10 GHz");
}

double LinearLoop::crossover() const
{
    double previous = 0.0;
    for (double lf = 0.0; lf <= 10.0; lf += 1.0 / 400) {
        if (std::abs(open(std::pow(10.0, lf))) < 1.0) {
            double a = previous;
            double b = lf;
            for (int i = 0; i < 60; ++i) {
                double m = 0.5 * (a + b);
                if (std::abs(open(std::pow(10.0, m))) < 1.0)
                    b = m;
                else
                    a = m;
            }
            return std::pow(10.0, 0.5 * (a + b));
        }
        previous = lf;
    }
    throw pllmeas::unmeasurable("the open-loop gain does not cross unity below 10 GHz");
}

double LinearLoop::phase_margin_deg() const
{
    return 180.0 + std::arg(open(crossover())) * 180.0 / pi;
}

// Each source is carried to the oscillator's phase through its own path over 1 + G, then halved in
// phase by the quadrature divider, so its density falls by 4 at the 3.6 GHz output. Edge-time
// jitter of the reference and the feedback divider is a phase of 2 pi fref times the time at the
// detector, which the loop passes as N times its closed-loop response. The output path adds its
// edge-time jitter at the output, unfiltered.
Jitter integrate_jitter(const Params& params, const LinearLoop& loop, double f_low, double f_high)
{
    const double fout = 0.5 * params.ndiv * params.fref;
    const double w_out = 2 * pi * fout;
    const double w_ref = 2 * pi * params.fref;
    const int per_decade = 1000;
    const int count = static_cast<int>(std::ceil(std::log10(f_high / f_low) * per_decade)) + 1;

    Jitter jitter;
    for (const auto& source : params.noise)
        jitter.sources.push_back(source.first);

    for (int k = 0; k < count; ++k) {
        double f = f_low * std::pow(f_high / f_low, static_cast<double>(k) / (count - 1));
        jitter.freq.push_back(f);
        LinearLoop::Complex s(0.0, 2 * pi * f);
        LinearLoop::Complex e = loop.error(f);
        for (const auto& source : params.noise) {
            const std::string& name = source.first;
            double value = source.second.at(f);
            double out = 0.0;
            if (name == "vco")
                out = value * std::norm(e) / 4;
            else if (name == "cpp")
                out = value * std::norm(2 * pi * loop.kvp() * loop.zp(f) / s * e) / 4;
            else if (name == "cpi")
                out = value * std::norm(2 * pi * loop.kvi() / (s * s * params.filter.ci) * e) / 4;
            else if (name == "filter")
                out = value * std::norm(2 * pi * loop.kvp() / s * e) / 4;
            else if (name == "ref" || name == "div")
                out = value * w_ref * w_ref * std::norm(loop.ndiv() * loop.closed(f)) / 4;
            else if (name == "out")
                out = value * w_out * w_out;
            jitter.density[name].push_back(out);
        }
    }

    // trapezoids in log frequency, integrand S(f) f
    double total = 0.0;
    for (const auto& name : jitter.sources) {
        const auto& d = jitter.density[name];
        double variance = 0.0;
        for (int k = 1; k < count; ++k) {
            double step = std::log(jitter.freq[k] / jitter.freq[k - 1]);
            variance += 0.5 * step * (d[k] * jitter.freq[k] + d[k - 1] * jitter.freq[k - 1]);
        }
        jitter.rms_s[name] = std::sqrt(variance) / w_out;
        total += variance;
    }
    jitter.total_s = std::sqrt(total) / w_out;
    return jitter;
}

}  // namespace pllmodel
