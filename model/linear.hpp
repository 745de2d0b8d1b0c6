#pragma once

#include "params.hpp"

#include <complex>
#include <map>
#include <string>
#include <vector>

namespace pllmodel {

// One lock point of the loop: band, tuning voltages and pump code
struct LockPoint {
    int band = 0;
    double vtune_i = 0.0;
    double vtune_p = 0.0;
    int ip_code = 0;
};

// vtune_i at which the band meets ndiv * fref with vtune_p at rest; false when the table never gets there
bool lock_vtune_i(const Params& params, int band, double& vtune_i);

// The span of vout over which both currents of the integral pump stay within 10% of their value at vmid
void usable_range(const Params& params, int ip_code, double& low, double& high);

// Largest distance of the fitted Rp and Cp from the measured filter_z points, as a share of each
double filter_fit_error(const Params& params);

// Kvp * Ip * Rp at the lock point, the product that sets the crossover
double proportional_product(const Params& params, const LockPoint& point);

// The charge-pump loop linearised at a lock point. The detector is taken as a sampler with
// half a reference period of delay, exp(-s T/2), rather than its exact z-domain form.
class LinearLoop {
public:
    using Complex = std::complex<double>;

    LinearLoop(const Params& params, const LockPoint& point);

    Complex zp(double freq) const;
    Complex open(double freq) const;
    Complex closed(double freq) const;
    Complex error(double freq) const;

    double kvp() const { return kvp_; }
    double kvi() const { return kvi_; }
    double ip() const { return ip_; }
    double ii() const { return ii_; }
    double ndiv() const { return ndiv_; }

    double bandwidth() const;
    double peaking_db() const;
    double crossover() const;
    double phase_margin_deg() const;

private:
    const Params& params_;
    double ndiv_;
    double kvp_;
    double kvi_;
    double ip_;
    double ii_;
    double delay_;
};

// Phase noise at the output (fvco/2) by source, and its integral over an offset band
struct Jitter {
    std::vector<std::string> sources;
    std::vector<double> freq;
    std::map<std::string, std::vector<double>> density;
    std::map<std::string, double> rms_s;
    double total_s = 0.0;
};

Jitter integrate_jitter(const Params& params, const LinearLoop& loop, double f_low, double f_high);

}  // namespace pllmodel
