#include "command.hpp"
#include "logic.hpp"
#include "sim.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <random>
#include <sstream>

namespace pllmodel {

namespace {

// Calibration takes 12 windows of 2^14 ctrl_clk cycles at the reset window, so a start-up that
// has not ended after 600,000 reference cycles (2.7 ms at 225 MHz) is taken as hung.
const long startup_cycles = 600000;

// The loop with the Verilated logic, watched on every ctrl_clk edge
class Harness {
public:
    Harness(const Params& params, unsigned seed) : params_(params), sim_(params_, &logic_)
    {
        std::mt19937 random(seed);
        std::uniform_real_distribution<double> phase(0.0, 2.0 * params_.ndiv);
        sim_.start(Controls(), params_.filter.vmid, params_.filter.vrest, phase(random));
        release_ = 8 * sim_.reference_period();
        sim_.at(release_, [this] { logic_.reset(false); });
    }

    PllLogic& logic() { return logic_; }
    Simulator& sim() { return sim_; }
    const Params& params() const { return params_; }

    // runs for a count of reference cycles, or until done() holds on a clock edge
    bool run(long cycles, const std::function<bool()>& done = {})
    {
        bool fired = false;
        sim_.run(sim_.time() + cycles * sim_.reference_period(), [&] {
            observe();
            fired = done && done();
            return fired;
        });
        return fired;
    }

    void reset_at(double time, double length)
    {
        sim_.at(time, [this] {
            logic_.reset(true);
            reset_seen_ = true;
        });
        sim_.at(time + length, [this, time] {
            logic_.reset(false);
            release_ = time;
            search_start_ = -1.0;
            lock_at_ = -1.0;
        });
    }

    // feedback edge nearest the last reference edge but one, less that reference edge, because the
    // run may stop between the last reference edge and its feedback edge
    double last_error() const
    {
        const auto& ref = sim_.reference_edges();
        const auto& fb = sim_.feedback_edges();
        if (ref.size() < 2 || fb.empty())
            return 1.0;
        double edge = ref[ref.size() - 2];
        double best = 1.0;
        for (std::size_t k = fb.size(); k-- > 0 && k + 4 > fb.size();)
            if (std::fabs(fb[k] - edge) < std::fabs(best))
                best = fb[k] - edge;
        return best;
    }

    double release() const { return release_; }
    double search_start() const { return search_start_; }
    double lock_at() const { return lock_at_; }
    int locks() const { return locks_; }
    int losses() const { return losses_; }
    int state() const { return state_; }
    bool locked() const { return locked_; }
    bool failed() const { return failed_; }

private:
    void observe()
    {
        int now = logic_.state();
        bool lock = logic_.lock();
        double t = sim_.time();
        if (now == state::search && state_ != state::search && search_start_ < 0.0)
            search_start_ = t;
        if (lock && !locked_) {
            ++locks_;
            if (lock_at_ < 0.0)
                lock_at_ = t;
        }
        if (!lock && locked_)
            ++losses_;
        state_ = now;
        locked_ = lock;
        failed_ = logic_.cal_fail();
    }

    Params params_;
    PllLogic logic_;
    Simulator sim_;
    double release_ = 0.0;
    double search_start_ = -1.0;
    double lock_at_ = -1.0;
    int locks_ = 0;
    int losses_ = 0;
    int state_ = -1;
    bool locked_ = false;
    bool failed_ = false;
    bool reset_seen_ = false;
};

struct Startup {
    bool locked = false;
    bool failed = false;
    double startup_s = 0.0;
    double lock_s = 0.0;
    int band = 0;
    int ip_code = 0;
    int untrimmed_code = 0;
    double vtune_i = 0.0;
};

Startup start_up(const Params& params, unsigned seed)
{
    Harness harness(params, seed);
    Startup result;
    result.untrimmed_code = harness.logic().read(reg::manual_code) & 31;
    harness.run(startup_cycles, [&] { return harness.locked() || harness.failed(); });
    result.locked = harness.locked();
    result.failed = harness.failed();
    if (result.locked) {
        result.startup_s = harness.lock_at() - harness.release();
        result.lock_s = harness.lock_at() - harness.search_start();
    }
    result.band = harness.sim().controls().band;
    result.ip_code = harness.sim().controls().ip_code;
    result.vtune_i = harness.sim().vtune_i();
    return result;
}

std::string band_name(int band)
{
    return "band_" + std::to_string(band);
}

}  // namespace

Output command_run(int argc, char** argv)
{
    Arguments arguments = parse_arguments(argc, argv, {"seeds", "fref"}, {});
    if (arguments.positional.size() != 1)
        throw bad_input("run needs one parameter file");
    Params params = read_params(arguments.positional[0]);
    if (arguments.has("fref"))
        params.fref = arguments.number("fref", params.fref);
    long seeds = arguments.count("seeds", 8);

    // start-up from every seed
    Startup first;
    double worst_lock = 0.0;
    double worst_startup = 0.0;
    int others = 0;
    for (long seed = 0; seed < seeds; ++seed) {
        Startup run = start_up(params, static_cast<unsigned>(seed));
        if (!run.locked)
            throw unmeasurable("seed " + std::to_string(seed) + ": the logic did not lock" +
                               (run.failed ? " (cal_fail set)" : " within the cycle count"));
        if (seed == 0)
            first = run;
        others += run.ip_code != first.ip_code || run.band != first.band;
        worst_lock = std::max(worst_lock, run.lock_s);
        worst_startup = std::max(worst_startup, run.startup_s);
    }

    Output out;
    LockPoint point;
    point.band = first.band;
    point.ip_code = first.ip_code;
    point.vtune_p = params.filter.vrest;
    if (!lock_vtune_i(params, point.band, point.vtune_i))
        throw unmeasurable("the locked band does not meet ndiv * fref in the table");
    LockPoint untrimmed = point;
    untrimmed.ip_code = first.untrimmed_code;

    out.figure("fref_mhz", params.fref * 1e-6);
    out.figure("band", point.band);
    out.figure("vtune_i", point.vtune_i);
    out.figure("ip_code", point.ip_code);
    out.figure("ip_code_untrimmed", untrimmed.ip_code);
    double before = proportional_product(params, untrimmed);
    double after = proportional_product(params, point);
    out.figure("product_untrimmed_ghz", before * 1e-9);
    out.figure("product_untrimmed_pct", 100 * before / target_product);
    out.figure("product_trimmed_ghz", after * 1e-9);
    out.figure("product_trimmed_pct", 100 * after / target_product);
    out.figure("startup_us", worst_startup * 1e6);
    out.figure("lock_us", worst_lock * 1e6);
    out.figure("seeds", static_cast<double>(seeds));
    out.figure("seeds_other_band_or_code", others);

    // the linear loop at every band that can hold ndiv * fref
    double low = 0.0;
    double high = 0.0;
    usable_range(params, point.ip_code, low, high);
    out.figure("usable_low_v", low);
    out.figure("usable_high_v", high);
    double bw_min = 1e30;
    double bw_max = 0.0;
    double peaking = -1e30;
    int holding = 0;
    for (int band = 0; band < 8; ++band) {
        LockPoint at = point;
        at.band = band;
        if (!lock_vtune_i(params, band, at.vtune_i) || at.vtune_i < low || at.vtune_i > high)
            continue;
        LinearLoop loop(params, at);
        double bw = loop.bandwidth();
        double peak = loop.peaking_db();
        out.figure(band_name(band) + "_vtune_i", at.vtune_i);
        out.figure(band_name(band) + "_bw_mhz", bw * 1e-6);
        out.figure(band_name(band) + "_peaking_db", peak);
        out.figure(band_name(band) + "_phase_margin_deg", loop.phase_margin_deg());
        bw_min = std::min(bw_min, bw);
        bw_max = std::max(bw_max, bw);
        peaking = std::max(peaking, peak);
        ++holding;
    }
    if (holding == 0)
        throw unmeasurable("no band holds ndiv * fref inside the integral pump's usable range");
    out.figure("bands_holding", holding);
    if (!params.filter_z.empty())
        out.figure("filter_fit_error_pct", 100 * filter_fit_error(params));
    out.figure("bw_min_mhz", bw_min * 1e-6);
    out.figure("bw_max_mhz", bw_max * 1e-6);
    out.figure("peaking_db", peaking);

    if (!params.noise.empty())
        print_jitter(out, params, point, "");
    return out;
}

// logic bench

namespace {

struct Case {
    std::string kind;
    std::string params_path;
    Params params;
    std::string name;
};

// One check of a case; every failed check counts
class Verdict {
public:
    Verdict(Output& out, const std::string& name) : out_(out), name_(name) {}
    void check(bool holds, const std::string& what)
    {
        if (!holds) {
            ++failures_;
            misses_.push_back(what);
        }
    }
    void figure(const std::string& what, double value) { out_.figure(name_ + "_" + what, value); }
    int finish()
    {
        out_.figure(name_ + "_pass", failures_ == 0 ? 1 : 0);
        for (const auto& miss : misses_)
            out_.note(name_ + ": " + miss);
        return failures_;
    }

private:
    Output& out_;
    std::string name_;
    int failures_ = 0;
    std::vector<std::string> misses_;
};

// after lock, the loop must hold for 10 us with the feedback edge inside the flag's window
void check_holding(Harness& h, Verdict& v, const std::string& label)
{
    int losses = h.losses();
    h.run(static_cast<long>(10e-6 * h.params().fref));
    v.check(h.locked() && h.losses() == losses, label + ": lock not held for 10 us");
    double error = h.last_error() * 1e12;
    v.figure(label + "_error_ps", error);
    v.check(std::fabs(error) < h.params().pfd_window * 1e12, label + ": phase error outside the window");
}

int case_lock(const Case& c, Output& out)
{
    Verdict v(out, c.name);
    Harness h(c.params, 1);
    bool ended = h.run(startup_cycles, [&] { return h.locked() || h.failed(); });
    v.check(ended, "start-up hung");
    v.check(h.locked(), "no lock");
    v.check(!h.failed(), "cal_fail set");
    if (h.locked()) {
        double lock_us = (h.lock_at() - h.search_start()) * 1e6;
        v.figure("lock_us", lock_us);
        v.check(lock_us <= 10.0, "lock took over 10 us from the start of band search");
        v.figure("band", h.sim().controls().band);
        v.figure("ip_code", h.sim().controls().ip_code);
        check_holding(h, v, "held");
    }
    return v.finish();
}

// The reference is raised 5% above the top band's reach, so no band can be chosen
int case_unreachable(const Case& c, Output& out)
{
    Verdict v(out, c.name);
    Params params = c.params;
    double top = params.vco.frequency(0, params.vco.vi_max(), params.vdd);
    params.fref = 1.05 * top / params.ndiv;
    v.figure("fref_mhz", params.fref * 1e-6);
    Harness h(params, 2);
    bool ended = h.run(startup_cycles, [&] { return h.locked() || h.failed(); });
    v.check(ended, "hung without cal_fail");
    v.check(h.failed(), "cal_fail not set");
    v.check(!h.locked() && h.locks() == 0, "lock asserted");
    h.run(static_cast<long>(20e-6 * params.fref));
    v.check(h.failed() && h.locks() == 0, "cal_fail or lock changed afterwards");
    return v.finish();
}

int case_no_fb4(const Case& c, Output& out)
{
    Verdict v(out, c.name);
    Harness h(c.params, 3);
    h.sim().set_fb4_enabled(false);
    bool ended = h.run(startup_cycles, [&] { return h.locked() || h.failed(); });
    v.check(ended, "hung without cal_fail");
    v.check(h.failed(), "cal_fail not set");
    v.check(h.locks() == 0, "lock asserted");
    v.figure("fail_cause", h.logic().read(reg::fail_cause));
    return v.finish();
}

// A band offset a step and a half above its reset value makes the search end one band off the
// band that it chooses with the reset value, with room for the count error
int case_band_off(const Case& c, Output& out)
{
    Verdict v(out, c.name);
    Harness normal(c.params, 4);
    normal.run(startup_cycles, [&] { return normal.state() == state::close || normal.failed(); });
    int chosen = normal.sim().controls().band;

    Harness h(c.params, 4);
    int reset_offset = h.logic().read(reg::band_offset);
    double step = std::fabs(c.params.vco.frequency(3, c.params.filter.vmid, 0.5 * c.params.vdd) /
                                c.params.vco.frequency(4, c.params.filter.vmid, 0.5 * c.params.vdd) -
                            1.0);
    int offset = reset_offset + static_cast<int>(std::lround(1.5 * 180 * step));
    h.run(16);
    h.logic().write(reg::band_offset, static_cast<std::uint8_t>(offset));
    bool ended = h.run(startup_cycles, [&] { return h.locked() || h.failed(); });
    v.figure("band_offset", offset);
    v.figure("band_reset_offset", chosen);
    v.figure("band_chosen", h.sim().controls().band);
    v.figure("locked", h.locked());
    v.figure("cal_fail", h.failed());
    v.check(ended, "hung, neither locked nor cal_fail");
    v.check(h.sim().controls().band != chosen, "the search did not land off its own choice");
    if (h.locked())
        check_holding(h, v, "held");
    return v.finish();
}

// The manual band register forced one band off the search's own choice, which must end locked or
// in cal_fail, or forced to the band farthest from it whose table never meets 32 fref, which must
// end in cal_fail after the retry.
int forced_band(const Case& c, Output& out, bool reachable)
{
    Verdict v(out, c.name);
    Harness normal(c.params, 9);
    normal.run(startup_cycles, [&] { return normal.state() == state::close || normal.failed(); });
    int chosen = normal.sim().controls().band;
    int forced = chosen < 7 ? chosen + 1 : chosen - 1;
    if (!reachable) {
        forced = -1;
        for (int band = 0; band < 8; ++band) {
            double vi = 0.0;
            if (!lock_vtune_i(c.params, band, vi) && (forced < 0 || std::abs(band - chosen) > std::abs(forced - chosen)))
                forced = band;
        }
        v.check(forced >= 0, "every band meets 32 fref somewhere in the table");
        if (forced < 0)
            return v.finish();
    }

    Harness h(c.params, 9);
    h.run(16);
    h.logic().write(reg::manual_band, static_cast<std::uint8_t>(forced));
    h.logic().write(reg::control, 0x02);
    double closed_at = -1.0;
    bool ended = h.run(startup_cycles, [&] {
        if (closed_at < 0.0 && h.state() == state::close)
            closed_at = h.sim().time();
        return h.locked() || h.failed();
    });
    v.figure("band_chosen", chosen);
    v.figure("band_forced", forced);
    v.figure("locked", h.locked());
    v.figure("cal_fail", h.failed());

    v.check(ended, "hung, neither locked nor cal_fail");
    v.check(h.sim().controls().band == forced, "the band output is not the forced band");
    if (!reachable) {
        v.check(h.failed() && h.locks() == 0, "a band that cannot hold did not end in cal_fail");
        // the lock wait is 450 ctrl_clk cycles, so cal_fail after the retry comes after two of them
        double waited = (h.sim().time() - closed_at) * 0.5 * c.params.fref;
        v.figure("closed_cycles", waited);
        v.check(closed_at >= 0.0 && waited > 1.5 * 450, "cal_fail came without a second wait for lock");
        v.figure("fail_cause", h.logic().read(reg::fail_cause));
    } else if (h.locked()) {
        check_holding(h, v, "held");
    }
    return v.finish();
}

int case_band_forced(const Case& c, Output& out)
{
    return forced_band(c, out, true);
}

int case_band_unholdable(const Case& c, Output& out)
{
    return forced_band(c, out, false);
}

// Half a reference period of jump must be seen as loss of lock, then the loop must lock again
int case_relock(const Case& c, Output& out)
{
    Verdict v(out, c.name);
    Harness h(c.params, 5);
    h.run(startup_cycles, [&] { return h.locked() || h.failed(); });
    v.check(h.locked(), "no first lock");
    if (!h.locked())
        return v.finish();
    h.run(static_cast<long>(2e-6 * c.params.fref));
    h.sim().shift_reference(0.5 * h.sim().reference_period());
    double jump = h.sim().time();
    bool lost = h.run(static_cast<long>(2e-6 * c.params.fref), [&] { return !h.locked(); });
    v.check(lost, "loss of lock not seen within 2 us of the jump");
    v.figure("lost_after_us", (h.sim().time() - jump) * 1e6);
    double from = h.sim().time();
    bool again = h.run(static_cast<long>(20e-6 * c.params.fref), [&] { return h.locked() || h.failed(); });
    v.check(again && h.locked(), "no relock within 20 us");
    v.check(!h.failed(), "cal_fail set");
    if (h.locked()) {
        v.figure("relock_us", (h.sim().time() - from) * 1e6);
        check_holding(h, v, "held");
    }
    return v.finish();
}

// Locks at the colder of the corner's two oscillator tables, then the table moves to the hotter
// one over 100 us
int case_hold(const Case& c, Output& out)
{
    Verdict v(out, c.name);
    const auto& temps = c.params.vco_temp.temps();
    v.check(!temps.empty(), "no vco_temp records");
    if (temps.empty())
        return v.finish();
    double other = temps.front();
    for (double t : temps)
        if (std::fabs(t - c.params.temp) > std::fabs(other - c.params.temp))
            other = t;
    bool warming = other > c.params.temp;
    v.figure("from_c", warming ? c.params.temp : other);
    v.figure("to_c", warming ? other : c.params.temp);

    Harness h(c.params, 6);
    h.sim().drift(other, warming ? 0.0 : 1.0, warming ? 1.0 : 0.0, 1.0, 100e-6);
    h.run(startup_cycles, [&] { return h.locked() || h.failed(); });
    v.check(h.locked(), "no lock before the drift");
    if (!h.locked())
        return v.finish();
    int band = h.sim().controls().band;
    v.figure("band", band);
    v.check(c.params.vco_temp.has(other, band), "vco_temp has no record of the locked band");
    if (!c.params.vco_temp.has(other, band))
        return v.finish();
    v.figure("vtune_i_start", h.sim().vtune_i());
    int losses = h.losses();
    h.sim().drift(other, warming ? 0.0 : 1.0, warming ? 1.0 : 0.0, h.sim().time(), 100e-6);
    h.run(static_cast<long>(110e-6 * c.params.fref));
    v.figure("vtune_i_end", h.sim().vtune_i());
    v.figure("losses", h.losses() - losses);
    v.check(h.locked() && h.losses() == losses, "lock lost during the drift");
    double low = 0.0;
    double high = 0.0;
    usable_range(c.params, h.sim().controls().ip_code, low, high);
    v.check(h.sim().vtune_i() > low && h.sim().vtune_i() < high, "vtune_i left the pump's usable range");
    return v.finish();
}

// Reset values, then a write and read of every writable register with two patterns
int case_registers(const Case& c, Output& out)
{
    Verdict v(out, c.name);
    Harness h(c.params, 7);
    h.run(16);
    struct Register {
        int address;
        int reset;
        int mask;
    };
    const Register registers[] = {
        {reg::manual_band, 4, 0x07}, {reg::manual_code, 19, 0x1f}, {reg::preset_band, 4, 0x07},
        {reg::cal_target, 127, 0xff}, {reg::cal_window, 14, 0x0f},  {reg::band_offset, 1, 0xff},
    };
    for (const auto& r : registers)
        v.check(h.logic().read(r.address) == r.reset,
                "register " + std::to_string(r.address) + " does not reset to " + std::to_string(r.reset));
    for (int pattern : {0x55, 0xaa}) {
        for (const auto& r : registers)
            h.logic().write(r.address, static_cast<std::uint8_t>(pattern));
        h.run(2 * 8);
        for (const auto& r : registers) {
            int got = h.logic().read(r.address);
            v.check(got == (pattern & r.mask), "register " + std::to_string(r.address) + " read " +
                                                   std::to_string(got) + " after writing " + std::to_string(pattern));
        }
    }
    h.logic().write(reg::control, 0x06);
    h.run(4);
    v.check((h.logic().read(reg::control) & 0x06) == 0x06, "control bits do not read back");
    h.logic().write(reg::control, 0x00);
    h.run(4);
    v.check((h.logic().read(reg::control) & 0x06) == 0, "control bits do not clear");
    v.check(h.logic().read(0xf) == 0, "an unused address does not read zero");
    return v.finish();
}

// Reset asserted in the middle of the first calibration window, then a full start-up
int case_reset_mid_cal(const Case& c, Output& out)
{
    Verdict v(out, c.name);
    Harness h(c.params, 8);
    bool calibrating = h.run(startup_cycles, [&] { return h.state() == state::cal_up; });
    v.check(calibrating, "calibration never started");
    h.run(2000);
    v.check(h.state() == state::cal_up || h.state() == state::cal_down, "not calibrating when reset");
    h.reset_at(h.sim().time() + 1e-9, 20 * h.sim().reference_period());
    h.run(10);
    Controls during = h.logic().controls();
    v.check(!during.cp_en && !during.cal_up && !during.cal_dn && !h.logic().lock() && !h.logic().cal_fail(),
            "outputs not at their reset values while reset is held");
    bool ended = h.run(startup_cycles, [&] { return h.locked() || h.failed(); });
    v.check(ended && h.locked(), "no lock after the reset");
    if (h.locked())
        v.figure("startup_us", (h.lock_at() - h.release()) * 1e6);
    return v.finish();
}

Case parse_case(const std::string& text)
{
    std::vector<std::string> parts;
    std::stringstream stream(text);
    std::string part;
    while (std::getline(stream, part, ':'))
        parts.push_back(part);
    if (parts.size() < 2 || parts.size() > 3)
        throw bad_input("case '" + text + "' is not KIND:PARAMS[:fref=HZ]");
    Case c;
    c.kind = parts[0];
    c.params_path = parts[1];
    c.params = read_params(c.params_path);
    c.name = c.kind + "_" + c.params.corner;
    if (parts.size() == 3) {
        if (parts[2].rfind("fref=", 0) != 0)
            throw bad_input("case '" + text + "': the third part must be fref=HZ");
        c.params.fref = pllmeas::parse_option_number("fref", parts[2].substr(5));
        c.name += "_" + std::to_string(std::lround(c.params.fref * 1e-6));
    }
    return c;
}

}  // namespace

Output command_logic_bench(int argc, char** argv)
{
    const std::map<std::string, std::function<int(const Case&, Output&)>> kinds = {
        {"lock", case_lock},
        {"unreachable", case_unreachable},
        {"no_fb4", case_no_fb4},
        {"band_off", case_band_off},
        {"band_forced", case_band_forced},
        {"band_unholdable", case_band_unholdable},
        {"relock", case_relock},
        {"hold", case_hold},
        {"registers", case_registers},
        {"reset_mid_cal", case_reset_mid_cal},
    };
    std::vector<Case> cases;
    for (int i = 2; i < argc; ++i) {
        cases.push_back(parse_case(argv[i]));
        if (!kinds.count(cases.back().kind))
            throw bad_input("unknown case kind '" + cases.back().kind + "'");
    }
    if (cases.empty())
        throw bad_input("logic-bench needs at least one case");

    Output out;
    int failures = 0;
    int failed_cases = 0;
    for (const auto& c : cases) {
        int missed = 0;
        try {
            missed = kinds.at(c.kind)(c, out);
        } catch (const pllmeas::Failure& failure) {
            missed = 1;
            out.figure(c.name + "_pass", 0);
            out.note(c.name + ": could not run: " + failure.what());
        }
        failures += missed;
        failed_cases += missed > 0;
    }
    out.figure("cases", static_cast<double>(cases.size()));
    out.figure("failed_cases", failed_cases);
    out.figure("failures", failures);
    return out;
}

}  // namespace pllmodel
