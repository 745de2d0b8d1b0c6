#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace pllmodel {

// Current of one pump output as offset + slope * vout, valid for vout in [low, high]
struct Piece {
    double offset = 0.0;
    double slope = 0.0;
    double low = 0.0;
    double high = 0.0;
};

// Pump currents over a complete grid of code and vout, linear in both, clipped at the ends
class PumpTable {
public:
    void add(const std::string& where, long code, double vout, double up, double down);
    void finish(const std::string& name);

    bool empty() const { return codes_.empty(); }
    double up(double code, double vout) const;
    double down(double code, double vout) const;
    Piece piece(double code, double vout, bool up) const;
    double vout_min() const { return vout_.front(); }
    double vout_max() const { return vout_.back(); }
    long code_min() const { return codes_.front(); }
    long code_max() const { return codes_.back(); }

private:
    std::map<std::pair<long, double>, std::pair<double, double>> raw_;
    std::vector<long> codes_;
    std::vector<double> vout_;
    std::vector<double> up_;
    std::vector<double> down_;
};

// Oscillator frequency over band and a complete grid of vtune_i and vtune_p, bilinear. Beyond the
// grid the edge cells go on in a straight line to the varactors' tuning range (vdd/4 to 3vdd/4),
// and the frequency is held outside that.
class VcoTable {
public:
    void add(const std::string& where, long band, double vtune_i, double vtune_p, double freq);
    void finish(double vdd);

    double frequency(int band, double vtune_i, double vtune_p) const;
    double kvi(int band, double vtune_i, double vtune_p) const;
    double kvp(int band, double vtune_i, double vtune_p) const;
    double vi_min() const { return vi_.front(); }
    double vi_max() const { return vi_.back(); }

private:
    std::map<std::pair<long, std::pair<double, double>>, double> raw_;
    std::vector<double> vi_;
    std::vector<double> vp_;
    std::vector<double> freq_;
    double low_ = 0.0;
    double high_ = 0.0;
};

// Oscillator at another temperature of the corner, at vtune_p = vdd/2, complete over temp, band and vtune_i
class VcoTempTable {
public:
    void add(const std::string& where, double temp, long band, double vtune_i, double freq);
    void finish();

    bool empty() const { return raw_.empty(); }
    bool has(double temp, int band) const;
    const std::vector<double>& temps() const { return temps_; }
    double frequency(double temp, int band, double vtune_i) const;

private:
    std::map<std::pair<std::pair<double, long>, double>, double> raw_;
    std::vector<double> temps_;
    std::vector<long> bands_;
    std::vector<double> vi_;
    std::vector<double> freq_;
};

// Single-sided density over offset, log-log between points, held flat beyond the ends
class Spectrum {
public:
    void add(const std::string& where, double freq, double value);
    bool empty() const { return points_.empty(); }
    double at(double freq) const;

private:
    std::vector<std::pair<double, double>> points_;
};

struct Filter {
    double rp = 0.0;
    double vrest = 0.0;
    double cp = 0.0;
    double ci = 0.0;
    double vmid = 0.0;
    double rhold = 0.0;
};

struct Impedance {
    double freq = 0.0;
    double re = 0.0;
    double im = 0.0;
};

struct Params {
    std::string corner;
    double vdd = 0.0;
    double temp = 0.0;
    double fref = 0.0;
    int ndiv = 0;

    VcoTable vco;
    VcoTempTable vco_temp;
    PumpTable cpp;
    PumpTable cal;
    PumpTable cpi;

    double pfd_reset = 0.0;
    double pfd_offset = 0.0;
    double pfd_window = 200e-12;
    double div_delay = 0.0;
    Filter filter;
    std::vector<Impedance> filter_z;

    // noise sources by name: vco, cpp, cpi, filter, ref, div, out
    std::map<std::string, Spectrum> noise;
};

Params read_params(const std::string& path);

}  // namespace pllmodel
