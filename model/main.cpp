#include "command.hpp"
#include "failure.hpp"
#include "linear.hpp"
#include "params.hpp"
#include "sim.hpp"
#include "text.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace pllmodel;
using pllmeas::bad_input;
using pllmeas::unmeasurable;

namespace {

const char* usage_text =
    "usage: pllmodel COMMAND PARAMS [OPTIONS]\n"
    "  run PARAMS [--seeds N] [--fref HZ]\n"
    "  step PARAMS --band B --vtune-i V --ip-code C --step-ps S --cycles K [--before K] [--settle K] [--out FILE]\n"
    "  jitter PARAMS [--band B] [--vtune-i V] [--ip-code C] [--out FILE]\n"
    "  loop PARAMS [--band B] [--vtune-i V] [--ip-code C]\n"
    "  force PARAMS --drive up|dn|cal-up|cal-dn [--band B] [--vtune-i V] [--ip-code C] [--us T]\n"
    "  logic-bench CASE...   (CASE is KIND:PARAMS[:fref=HZ])\n"
    "Figures are printed as 'name = value'. Exit 1 when a figure cannot be computed, 2 on bad input.\n";

}  // namespace

namespace pllmodel {

// The band whose lock point lies nearest vmid, and the code nearest the target product there
LockPoint default_point(const Params& params, const Arguments& arguments)
{
    LockPoint point;
    point.vtune_p = params.filter.vrest;
    if (arguments.has("band")) {
        point.band = static_cast<int>(arguments.whole("band", 0, 7));
    } else {
        double best = 1e9;
        bool found = false;
        for (int band = 0; band < 8; ++band) {
            double v = 0.0;
            if (lock_vtune_i(params, band, v) && std::fabs(v - params.filter.vmid) < best) {
                best = std::fabs(v - params.filter.vmid);
                point.band = band;
                found = true;
            }
        }
        if (!found && !arguments.has("vtune-i"))
            throw unmeasurable("no band meets ndiv * fref");
    }
    if (arguments.has("vtune-i")) {
        point.vtune_i = arguments.number("vtune-i", 0.0);
    } else if (!lock_vtune_i(params, point.band, point.vtune_i)) {
        throw unmeasurable("band " + std::to_string(point.band) + " does not meet ndiv * fref");
    }
    if (arguments.has("ip-code")) {
        point.ip_code = static_cast<int>(arguments.whole("ip-code", 0, 31));
    } else {
        double best = 1e30;
        for (int code = 0; code < 32; ++code) {
            LockPoint trial = point;
            trial.ip_code = code;
            double miss = std::fabs(proportional_product(params, trial) - target_product);
            if (miss < best) {
                best = miss;
                point.ip_code = code;
            }
        }
    }
    return point;
}

void print_point(Output& out, const Params& params, const LockPoint& point)
{
    LinearLoop loop(params, point);
    out.figure("band", point.band);
    out.figure("vtune_i", point.vtune_i);
    out.figure("ip_code", point.ip_code);
    out.figure("kvp_mhz_per_v", loop.kvp() * 1e-6);
    out.figure("kvi_mhz_per_v", loop.kvi() * 1e-6);
    out.figure("ip_ma", loop.ip() * 1e3);
    out.figure("ii_ua", loop.ii() * 1e6);
    out.figure("product_ghz", proportional_product(params, point) * 1e-9);
    out.figure("crossover_mhz", loop.crossover() * 1e-6);
    out.figure("phase_margin_deg", loop.phase_margin_deg());
    out.figure("bw_mhz", loop.bandwidth() * 1e-6);
    out.figure("peaking_db", loop.peaking_db());
    if (!params.filter_z.empty())
        out.figure("filter_fit_error_pct", 100 * filter_fit_error(params));
}

void print_jitter(Output& out, const Params& params, const LockPoint& point, const std::string& table)
{
    if (params.noise.empty())
        throw unmeasurable("the parameter file has no noise records");
    LinearLoop loop(params, point);
    Jitter jitter = integrate_jitter(params, loop, 1e4, 1e8);
    out.note("jitter: an estimate from simulated sensitivities and device noise, reference taken as clean, "
             "10 kHz to 100 MHz at fvco/2");
    for (const auto& name : jitter.sources)
        out.figure("jitter_" + name + "_ps", jitter.rms_s.at(name) * 1e12);
    out.figure("jitter_ps", jitter.total_s * 1e12);

    if (table.empty())
        return;
    std::ofstream file(table);
    if (!file)
        throw bad_input(table + ": cannot write");
    file << "# phase noise at fvco/2 in dBc/Hz (10 log10 of S/2) by source, an estimate with the reference clean\n";
    file << "offset_hz";
    for (const auto& name : jitter.sources)
        file << " " << name;
    file << " total\n";
    for (std::size_t k = 0; k < jitter.freq.size(); k += 10) {
        file << pllmeas::format_number(jitter.freq[k]);
        double total = 0.0;
        for (const auto& name : jitter.sources) {
            double s = jitter.density.at(name)[k];
            total += s;
            file << " " << pllmeas::format_number(10 * std::log10(std::max(s, 1e-300) / 2));
        }
        file << " " << pllmeas::format_number(10 * std::log10(std::max(total, 1e-300) / 2)) << "\n";
    }
    if (!file)
        throw bad_input(table + ": write failed");
}

}  // namespace pllmodel

namespace {

Output command_loop(int argc, char** argv)
{
    Arguments arguments = parse_arguments(argc, argv, {"band", "vtune-i", "ip-code"}, {});
    if (arguments.positional.size() != 1)
        throw bad_input("loop needs one parameter file");
    Params params = read_params(arguments.positional[0]);
    Output out;
    print_point(out, params, default_point(params, arguments));
    return out;
}

Output command_jitter(int argc, char** argv)
{
    Arguments arguments = parse_arguments(argc, argv, {"band", "vtune-i", "ip-code", "out"}, {});
    if (arguments.positional.size() != 1)
        throw bad_input("jitter needs one parameter file");
    Params params = read_params(arguments.positional[0]);
    Output out;
    LockPoint point = default_point(params, arguments);
    out.figure("band", point.band);
    out.figure("ip_code", point.ip_code);
    print_jitter(out, params, point, arguments.has("out") ? arguments.options.at("out") : "");
    return out;
}

// Holds one drive on from rest and reports where the filter nodes end
Output command_force(int argc, char** argv)
{
    Arguments arguments = parse_arguments(argc, argv, {"drive", "band", "vtune-i", "ip-code", "us"}, {"drive"});
    if (arguments.positional.size() != 1)
        throw bad_input("force needs one parameter file");
    Params params = read_params(arguments.positional[0]);
    Controls controls;
    controls.band = arguments.has("band") ? static_cast<int>(arguments.whole("band", 0, 7)) : 4;
    controls.ip_code = arguments.has("ip-code") ? static_cast<int>(arguments.whole("ip-code", 0, 31)) : 19;
    const std::string drive = arguments.options.at("drive");
    controls.cp_en = drive == "up" || drive == "dn";
    controls.cal_up = drive == "cal-up";
    controls.cal_dn = drive == "cal-dn";
    if (!controls.cp_en && !controls.cal_up && !controls.cal_dn)
        throw bad_input("--drive must be up, dn, cal-up or cal-dn");

    // no reference edges at all when UP is held, no feedback edges when DN is held
    Params held = params;
    held.fref = 1e-3;
    double vtune_i = arguments.number("vtune-i", params.filter.vmid);
    Simulator sim(held, nullptr);
    sim.start(controls, vtune_i, params.filter.vrest, 0.0);
    if (drive == "up")
        sim.hold_detector(true, false);
    if (drive == "dn")
        sim.hold_detector(false, true);
    sim.run(arguments.number("us", 1.0) * 1e-6);

    Output out;
    out.figure("vtune_p", sim.vtune_p());
    out.figure("vtune_i", sim.vtune_i());
    out.figure("fvco_hz", sim.frequency());
    return out;
}

// Starts in lock at the given state and steps the reference
Output command_step(int argc, char** argv)
{
    Arguments arguments = parse_arguments(argc, argv,
                                          {"band", "vtune-i", "ip-code", "step-ps", "cycles", "before", "settle", "out"},
                                          {"band", "vtune-i", "ip-code", "step-ps", "cycles"});
    if (arguments.positional.size() != 1)
        throw bad_input("step needs one parameter file");
    Params params = read_params(arguments.positional[0]);
    Controls controls;
    controls.band = static_cast<int>(arguments.whole("band", 0, 7));
    controls.ip_code = static_cast<int>(arguments.whole("ip-code", 0, 31));
    controls.cp_en = true;
    double step = arguments.number("step-ps", 0.0) * 1e-12;
    long cycles = arguments.count("cycles", 1);
    long before = arguments.has("before") ? arguments.count("before", 1) : 4;

    // With --settle, a closed run of that many cycles from the given vtune_i finds the loop's own
    // equilibrium first. The proportional pump's UP and DN mismatch moves vtune_p once the loop
    // closes, and the integral path takes that back only slowly, so the table's lock point is not
    // where the loop rests.
    double vtune_i = arguments.number("vtune-i", 0.0);
    if (arguments.has("settle")) {
        Simulator settling(params, nullptr);
        settling.start_aligned(controls, vtune_i);
        settling.run(settling.reference_period() * static_cast<double>(arguments.count("settle", 1)));
        vtune_i = settling.vtune_i();
    }

    Simulator sim(params, nullptr);
    sim.start_aligned(controls, vtune_i);
    sim.step_reference(before, step);
    double period = 1.0 / params.fref;
    sim.run(sim.reference_period() * (before + cycles + 3));

    const auto& ref = sim.reference_edges();
    const auto& fb = sim.feedback_edges();
    if (static_cast<long>(std::min(ref.size(), fb.size())) < before + cycles)
        throw unmeasurable("the run gave too few edges");

    Output out;
    out.figure("step_ps", step * 1e12);
    out.figure("start_vtune_i", vtune_i);
    double peak = 0.0;
    long peak_cycle = 0;
    long zero_cycle = -1;
    std::vector<double> errors;
    for (long k = 0; k < cycles; ++k) {
        std::size_t edge = static_cast<std::size_t>(before + k);
        double error = (fb[edge] - ref[edge]) * 1e12;
        errors.push_back(error);
        out.figure("error_ps", error);
        if (std::fabs(error) > std::fabs(peak)) {
            peak = error;
            peak_cycle = k;
        }
        if (zero_cycle < 0 && k > 0 && (errors[k - 1] < 0) != (error < 0))
            zero_cycle = k;
    }
    out.figure("before_ps", (fb[before - 1] - ref[before - 1]) * 1e12);
    out.figure("last_error_ps", errors.back());
    out.figure("peak_error_ps", peak);
    out.figure("peak_cycle", peak_cycle);
    if (zero_cycle >= 0)
        out.figure("zero_crossing_cycle", zero_cycle);

    if (arguments.has("out")) {
        std::ofstream file(arguments.options.at("out"));
        if (!file)
            throw bad_input(arguments.options.at("out") + ": cannot write");
        file << "# phase error at the detector after a reference step, model\n";
        file << "cycle time_us error_ps\n";
        for (long k = -before; k < cycles; ++k) {
            std::size_t edge = static_cast<std::size_t>(before + k);
            file << k << " " << pllmeas::format_number(ref[edge] * 1e6) << " "
                 << pllmeas::format_number((fb[edge] - ref[edge]) * 1e12) << "\n";
        }
        if (!file)
            throw bad_input(arguments.options.at("out") + ": write failed");
    }
    (void)period;
    return out;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc < 2)
            throw bad_input("no command");
        std::string command = argv[1];
        Output out;
        if (command == "loop")
            out = command_loop(argc, argv);
        else if (command == "step")
            out = command_step(argc, argv);
        else if (command == "jitter")
            out = command_jitter(argc, argv);
        else if (command == "force")
            out = command_force(argc, argv);
        else if (command == "run")
            out = command_run(argc, argv);
        else if (command == "logic-bench")
            out = command_logic_bench(argc, argv);
        else
            throw bad_input("unknown command '" + command + "'");
        for (const auto& line : out.lines)
            std::cout << line << "\n";
        std::cout.flush();
        return std::cout ? 0 : 1;
    } catch (const pllmeas::Failure& failure) {
        std::cerr << "error: " << failure.what() << "\n";
        if (failure.code() == pllmeas::exit_bad_input)
            std::cerr << usage_text;
        return failure.code();
    } catch (const std::exception& error) {
        std::cerr << "error: " << error.what() << "\n";
        return pllmeas::exit_unmeasurable;
    }
}
