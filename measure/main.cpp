#include "area.hpp"
#include "bands.hpp"
#include "clock.hpp"
#include "failure.hpp"
#include "isf.hpp"
#include "lock.hpp"
#include "settle.hpp"
#include "phasenoise.hpp"
#include "spur.hpp"
#include "text.hpp"
#include "trace.hpp"
#include "wrdata.hpp"

#include <cstdio>
#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace pllmeas;

namespace {

const char* usage_text =
    "usage: pllmeas COMMAND ARGS [OPTIONS]\n"
    "  freq FILE SIG [--from T] [--to T] [--level V]\n"
    "  settle FILE SIG --tau T [--from T] [--to T] [--level V] [--windows FILE]\n"
    "  edges FILE SIG [--falling] [--from T] [--to T] [--level V]\n"
    "  events FILE SIG [--falling] [--from T] [--to T] [--level V]\n"
    "  quad FILE IPOS:INEG QPOS:QNEG [--from T] [--to T] [--level V]\n"
    "  spacing FILE SIG0 SIG90 SIG180 SIG270 [--from T] [--to T] [--level V]\n"
    "  cycles FILE FAST SLOW [--from T] [--to T] [--level V]\n"
    "  slips FILE SIG REF [--from T] [--to T] [--level V]\n"
    "  swing FILE SIG --vdd V [--from T] [--to T]\n"
    "  lock FILE REF FB [--window-ps W] [--last N] [--from T] [--to T] [--level V]\n"
    "  spur FILE VP VI --kvp HZ_PER_V --kvi HZ_PER_V --fref HZ [--from T] [--cycles N]\n"
    "  pulse FILE SIG [--from T] [--to T] [--level V]\n"
    "  mean FILE SIG [--from T] [--to T]\n"
    "  integral FILE SIG [--from T] [--to T]\n"
    "  ratio FILE IN OUT [--from T] [--to T] [--level V]\n"
    "  stair FILE SIG --to T --window W [--level V]\n"
    "  bands TABLE [--target HZ]\n"
    "  hold COLD_TABLE HOT_TABLE --vlow V --vmid V --vhigh V --target-low HZ --target-high HZ\n"
    "       --step-pct P --count-error E\n"
    "  isf FILE SIG --first T --spacing T --kicks N --charge Q [--guard T] [--alternate] [--level V]\n"
    "  phasenoise TABLE\n"
    "  interp TABLE --band B --target HZ\n"
    "  fmax TABLE\n"
    "  area NETLIST [NETLIST ...] --top NAME [--lef FILE]\n"
    "A POS:NEG signal is read at 0 V, and a single-ended one at the level that --level gives.\n"
    "Figures are printed as 'name = value'. Exit 1 when a figure cannot be measured, 2 on bad input.\n";

struct Command {
    std::size_t positionals;
    std::set<std::string> options;
    std::set<std::string> flags;
    std::set<std::string> required;
    bool open_ended = false;
};

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
    std::set<std::string> flags;

    bool has(const std::string& name) const { return options.count(name) != 0; }
    double number(const std::string& name, double fallback) const
    {
        auto found = options.find(name);
        return found == options.end() ? fallback : parse_option_number("--" + name, found->second);
    }
    long count(const std::string& name, long fallback) const
    {
        auto found = options.find(name);
        return found == options.end() ? fallback : parse_option_count("--" + name, found->second);
    }
};

const std::map<std::string, Command>& commands()
{
    static const std::map<std::string, Command> table = {
        {"freq", {2, {"from", "to", "level"}, {}, {}}},
        {"settle", {2, {"from", "to", "level", "tau", "windows"}, {}, {"tau"}}},
        {"edges", {2, {"from", "to", "level"}, {"falling"}, {}}},
        {"events", {2, {"from", "to", "level"}, {"falling"}, {}}},
        {"quad", {3, {"from", "to", "level"}, {}, {}}},
        {"spacing", {5, {"from", "to", "level"}, {}, {}}},
        {"cycles", {3, {"from", "to", "level"}, {}, {}}},
        {"slips", {3, {"from", "to", "level"}, {}, {}}},
        {"swing", {2, {"from", "to", "vdd"}, {}, {"vdd"}}},
        {"lock", {3, {"from", "to", "level", "window-ps", "last"}, {}, {}}},
        {"spur", {3, {"from", "kvp", "kvi", "fref", "cycles"}, {}, {"kvp", "kvi", "fref"}}},
        {"pulse", {2, {"from", "to", "level"}, {}, {}}},
        {"mean", {2, {"from", "to"}, {}, {}}},
        {"integral", {2, {"from", "to"}, {}, {}}},
        {"ratio", {3, {"from", "to", "level"}, {}, {}}},
        {"stair", {2, {"to", "window", "level"}, {}, {"to", "window"}}},
        {"bands", {1, {"target"}, {}, {}}},
        {"hold", {2, {"vlow", "vmid", "vhigh", "target-low", "target-high", "step-pct", "count-error"}, {},
                  {"vlow", "vmid", "vhigh", "target-low", "target-high", "step-pct", "count-error"}}},
        {"isf", {2, {"first", "spacing", "kicks", "charge", "guard", "level"}, {"alternate"},
                 {"first", "spacing", "kicks", "charge"}}},
        {"phasenoise", {1, {}, {}, {}}},
        {"interp", {1, {"band", "target"}, {}, {"band", "target"}}},
        {"fmax", {1, {}, {}, {}}},
        {"area", {1, {"top", "lef"}, {}, {"top"}, true}},
    };
    return table;
}

Arguments parse_arguments(const std::string& name, const Command& command, int argc, char** argv)
{
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        std::string token = argv[i];
        if (token.rfind("--", 0) != 0) {
            arguments.positional.push_back(token);
            continue;
        }

        std::string option = token.substr(2);
        std::string value;
        bool has_value = false;
        std::size_t equals = option.find('=');
        if (equals != std::string::npos) {
            value = option.substr(equals + 1);
            option = option.substr(0, equals);
            has_value = true;
        }

        if (command.flags.count(option)) {
            if (has_value)
                throw bad_input("--" + option + " takes no value");
            arguments.flags.insert(option);
            continue;
        }
        if (!command.options.count(option))
            throw bad_input(name + ": unknown option " + token);
        if (!has_value) {
            if (i + 1 >= argc)
                throw bad_input("--" + option + " needs a value");
            value = argv[++i];
        }
        arguments.options[option] = value;
    }

    std::size_t given = arguments.positional.size();
    if (given < command.positionals || (given > command.positionals && !command.open_ended))
        throw bad_input(name + ": expected " + std::string(command.open_ended ? "at least " : "") +
                        std::to_string(command.positionals) + " arguments, got " + std::to_string(given));
    for (const auto& option : command.required)
        if (!arguments.has(option))
            throw bad_input(name + ": --" + option + " is required");
    return arguments;
}

Window window_of(const Arguments& arguments)
{
    Window window;
    window.from = arguments.number("from", window.from);
    window.to = arguments.number("to", window.to);
    return window;
}

Trace windowed_trace(const Waveform& waveform, const std::string& signal, const Arguments& arguments)
{
    return clip(select_trace(waveform, signal), window_of(arguments));
}

// A pair is read at 0 V and --level sets the level of single-ended signals, so one command can
// mix the two. A level is never guessed from the trace, because ripple would then read as a clock.
double level_of(const Trace& trace, const Arguments& arguments)
{
    if (trace.differential)
        return 0.0;
    if (!arguments.has("level"))
        throw bad_input(trace.name + " is single-ended, so its crossing level must be given with --level");
    return arguments.number("level", 0.0);
}

void print(const Results& results)
{
    for (const auto& result : results)
        std::printf("%s = %s\n", result.first.c_str(), format_number(result.second).c_str());
}

Results run(const std::string& name, const Arguments& arguments)
{
    const auto& p = arguments.positional;

    if (name == "bands") {
        BandTable table = read_band_table(p[0]);
        Results results = measure_bands(table);
        if (arguments.has("target"))
            results.push_back({"band_step_pct", band_step_percent(table, arguments.number("target", 0.0))});
        return results;
    }
    if (name == "hold") {
        HoldSettings settings;
        settings.vlow = arguments.number("vlow", 0.0);
        settings.vmid = arguments.number("vmid", 0.0);
        settings.vhigh = arguments.number("vhigh", 0.0);
        settings.target_low = arguments.number("target-low", 0.0);
        settings.target_high = arguments.number("target-high", 0.0);
        settings.step_pct = arguments.number("step-pct", 0.0);
        settings.count_error = arguments.number("count-error", 0.0);
        return measure_hold(read_band_table(p[0]), read_band_table(p[1]), settings);
    }
    if (name == "phasenoise")
        return measure_phase_noise(read_noise_table(p[0]));
    if (name == "interp") {
        double band = arguments.number("band", 0.0);
        if (band < 0.0 || band != static_cast<double>(static_cast<long>(band)))
            throw bad_input("--band needs a band code, got '" + arguments.options.at("band") + "'");
        double vtune = interpolate_vtune(read_band_table(p[0]), static_cast<long>(band),
                                         arguments.number("target", 0.0));
        return {{"vtune", vtune}};
    }
    if (name == "fmax")
        return {{"fmax_ghz", highest_clean_frequency(read_fmax_table(p[0])) * 1e-9}};
    if (name == "area") {
        std::string lef = arguments.has("lef") ? arguments.options.at("lef") : "";
        if (arguments.has("lef") && lef.empty())
            throw bad_input("--lef needs a file name");
        return measure_area(p, arguments.options.at("top"), lef);
    }

    Waveform waveform = read_wrdata(p[0]);

    if (name == "freq") {
        Trace trace = windowed_trace(waveform, p[1], arguments);
        return measure_frequency(trace, level_of(trace, arguments));
    }
    if (name == "settle") {
        double tau = arguments.number("tau", 0.0);
        if (!arguments.has("windows")) {
            Trace trace = windowed_trace(waveform, p[1], arguments);
            return measure_settled_frequency(trace, level_of(trace, arguments), tau);
        }
        if (arguments.has("from") || arguments.has("to"))
            throw bad_input("settle: --windows takes the place of --from and --to");

        // one settled frequency for each line FROM TO of the windows file, in its order
        Trace whole = select_trace(waveform, p[1]);
        LineReader reader(arguments.options.at("windows"));
        std::string line;
        Results results;
        while (reader.next(line)) {
            if (is_comment_or_blank(line))
                continue;
            std::vector<std::string> fields = split_fields(line);
            Window window;
            if (fields.size() != 2 || !parse_number(fields[0], window.from) || !parse_number(fields[1], window.to))
                throw bad_input(reader.where() + "expected 'from to' in seconds");
            Trace trace = clip(whole, window);
            Results one = measure_settled_frequency(trace, level_of(trace, arguments), tau);
            results.push_back(one.front());
        }
        if (reader.broken())
            throw bad_input(arguments.options.at("windows") + ": read error");
        if (results.empty())
            throw bad_input(arguments.options.at("windows") + ": no window");
        return results;
    }
    if (name == "edges" || name == "events") {
        Trace trace = windowed_trace(waveform, p[1], arguments);
        double level = level_of(trace, arguments);
        if (name == "edges")
            require_switching(trace, level);
        Edge edge = arguments.flags.count("falling") ? Edge::falling : Edge::rising;
        std::vector<double> edges = crossings(trace, level, edge);
        if (edges.empty())
            throw unmeasurable("too few edges: no edge of " + trace.name + " in the window");
        Results results;
        for (double time : edges)
            results.push_back({"edge", time});
        return results;
    }
    if (name == "quad") {
        Trace in_phase = windowed_trace(waveform, p[1], arguments);
        Trace quadrature = windowed_trace(waveform, p[2], arguments);
        return measure_quadrature(in_phase, level_of(in_phase, arguments), quadrature,
                                  level_of(quadrature, arguments));
    }
    if (name == "spacing") {
        std::vector<Trace> phases;
        for (std::size_t k = 1; k < p.size(); ++k)
            phases.push_back(windowed_trace(waveform, p[k], arguments));
        std::vector<double> levels;
        for (const Trace& phase : phases)
            levels.push_back(level_of(phase, arguments));
        return measure_spacing(phases, levels);
    }
    if (name == "cycles") {
        Trace fast = windowed_trace(waveform, p[1], arguments);
        Trace slow = windowed_trace(waveform, p[2], arguments);
        return measure_cycles(fast, level_of(fast, arguments), slow, level_of(slow, arguments));
    }
    if (name == "slips") {
        Trace signal = windowed_trace(waveform, p[1], arguments);
        Trace reference = windowed_trace(waveform, p[2], arguments);
        return measure_slips(signal, level_of(signal, arguments), reference, level_of(reference, arguments));
    }
    if (name == "swing")
        return measure_swing(windowed_trace(waveform, p[1], arguments), arguments.number("vdd", 0.0));
    if (name == "lock") {
        Trace reference = windowed_trace(waveform, p[1], arguments);
        Trace feedback = windowed_trace(waveform, p[2], arguments);
        double reference_level = level_of(reference, arguments);
        double feedback_level = level_of(feedback, arguments);
        // A slipped cycle leaves one gap near 1.5 periods, which is for the slip count to judge.
        Switching sparse;
        sparse.periods = 2.0;
        require_switching(reference, reference_level, sparse);
        require_switching(feedback, feedback_level, sparse);
        LockSettings settings;
        settings.window_ps = arguments.number("window-ps", settings.window_ps);
        settings.last = arguments.count("last", settings.last);
        if (!(settings.window_ps > 0.0))
            throw bad_input("--window-ps must be positive");
        return measure_lock(crossings(reference, reference_level, Edge::rising),
                            crossings(feedback, feedback_level, Edge::rising),
                            reference.time.back(), settings);
    }
    if (name == "spur") {
        SpurSettings settings;
        settings.kvp = arguments.number("kvp", 0.0);
        settings.kvi = arguments.number("kvi", 0.0);
        settings.fref = arguments.number("fref", 0.0);
        settings.from = arguments.number("from", settings.from);
        settings.cycles = arguments.count("cycles", settings.cycles);
        if (!(settings.fref > 0.0))
            throw bad_input("--fref must be positive");
        if (settings.kvp == 0.0 && settings.kvi == 0.0)
            throw bad_input("--kvp and --kvi are both zero");
        return measure_spur(select_trace(waveform, p[1]), select_trace(waveform, p[2]), settings);
    }
    if (name == "stair") {
        StairSettings settings;
        settings.end = arguments.number("to", 0.0);
        settings.window = arguments.number("window", 0.0);
        Trace trace = select_trace(waveform, p[1]);
        settings.level = level_of(trace, arguments);
        return measure_stair(trace, settings);
    }
    if (name == "pulse") {
        Trace trace = windowed_trace(waveform, p[1], arguments);
        return measure_pulse(trace, level_of(trace, arguments));
    }
    if (name == "mean") {
        Trace trace = windowed_trace(waveform, p[1], arguments);
        return {{"mean", integral(trace) / (trace.time.back() - trace.time.front())}};
    }
    if (name == "integral")
        return {{"integral", integral(windowed_trace(waveform, p[1], arguments))}};
    if (name == "ratio") {
        Trace input = windowed_trace(waveform, p[1], arguments);
        Trace output = windowed_trace(waveform, p[2], arguments);
        return measure_ratio(input, level_of(input, arguments), output, level_of(output, arguments));
    }
    if (name == "isf") {
        IsfSettings settings;
        settings.first = arguments.number("first", settings.first);
        settings.spacing = arguments.number("spacing", settings.spacing);
        settings.kicks = arguments.count("kicks", settings.kicks);
        settings.charge = arguments.number("charge", settings.charge);
        settings.guard = arguments.number("guard", settings.guard);
        settings.alternate = arguments.flags.count("alternate") != 0;
        Trace trace = select_trace(waveform, p[1]);
        settings.level = level_of(trace, arguments);
        return measure_isf(trace, settings);
    }

    throw bad_input("unknown command " + name);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc >= 2 && (std::string(argv[1]) == "--help" || std::string(argv[1]) == "help")) {
        std::fputs(usage_text, stdout);
        return exit_ok;
    }
    if (argc < 2) {
        std::fputs(usage_text, stderr);
        return exit_bad_input;
    }

    std::string name = argv[1];
    auto command = commands().find(name);
    if (command == commands().end()) {
        std::fprintf(stderr, "pllmeas: unknown command '%s'\n%s", name.c_str(), usage_text);
        return exit_bad_input;
    }

    // Figures are printed only once the whole measurement has succeeded, so a failed run leaves
    // nothing on stdout that a post script could mistake for a result.
    try {
        Arguments arguments = parse_arguments(name, command->second, argc, argv);
        print(run(name, arguments));
    } catch (const Failure& failure) {
        std::fprintf(stderr, "pllmeas %s: %s\n", name.c_str(), failure.what());
        return failure.code();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pllmeas %s: %s\n", name.c_str(), error.what());
        return exit_bad_input;
    }
    return exit_ok;
}
