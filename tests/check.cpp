// Runs pllmeas and holds its exit code and printed figures to expected values.

#include <poll.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

struct Expectation {
    std::string text;
    std::string name;
    char relation = '=';
    double value = 0.0;
    double tolerance = 0.0;
};

struct Outcome {
    int exit_code = -1;
    std::string out;
    std::string err;
};

bool to_number(const std::string& text, double& value)
{
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && *end == '\0' && std::isfinite(value);
}

// Forms: name=value@tolerance, name<value, name>value, and #name=count for the number of lines.
Expectation parse_expectation(const std::string& text)
{
    Expectation expectation;
    expectation.text = text;
    std::size_t at = text.find_first_of("=<>");
    if (at == std::string::npos || at == 0)
        throw std::runtime_error("bad expectation '" + text + "'");
    expectation.name = text.substr(0, at);
    expectation.relation = text[at];
    std::string rest = text.substr(at + 1);
    if (expectation.name[0] == '#') {
        expectation.name = expectation.name.substr(1);
        expectation.relation = '#';
    }
    std::size_t tolerance = rest.find('@');
    if (tolerance != std::string::npos) {
        if (!to_number(rest.substr(tolerance + 1), expectation.tolerance))
            throw std::runtime_error("bad tolerance in '" + text + "'");
        rest = rest.substr(0, tolerance);
    }
    if (!to_number(rest, expectation.value))
        throw std::runtime_error("bad value in '" + text + "'");
    return expectation;
}

Outcome run(const std::vector<std::string>& command)
{
    int out_pipe[2];
    int err_pipe[2];
    if (pipe(out_pipe) != 0 || pipe(err_pipe) != 0)
        throw std::runtime_error("pipe failed");

    pid_t child = fork();
    if (child < 0)
        throw std::runtime_error("fork failed");
    if (child == 0) {
        dup2(out_pipe[1], 1);
        dup2(err_pipe[1], 2);
        close(out_pipe[0]);
        close(err_pipe[0]);
        close(out_pipe[1]);
        close(err_pipe[1]);
        std::vector<char*> arguments;
        for (const auto& word : command)
            arguments.push_back(const_cast<char*>(word.c_str()));
        arguments.push_back(nullptr);
        execv(arguments[0], arguments.data());
        std::perror("execv");
        _exit(127);
    }
    close(out_pipe[1]);
    close(err_pipe[1]);

    Outcome outcome;
    pollfd streams[2] = {{out_pipe[0], POLLIN, 0}, {err_pipe[0], POLLIN, 0}};
    std::string* sinks[2] = {&outcome.out, &outcome.err};
    int open_streams = 2;
    while (open_streams > 0) {
        if (poll(streams, 2, -1) < 0) {
            if (errno == EINTR)
                continue;
            throw std::runtime_error("poll failed");
        }
        for (int i = 0; i < 2; ++i) {
            if (streams[i].fd < 0 || !(streams[i].revents & (POLLIN | POLLHUP | POLLERR)))
                continue;
            char buffer[4096];
            ssize_t got = read(streams[i].fd, buffer, sizeof buffer);
            if (got > 0) {
                sinks[i]->append(buffer, static_cast<std::size_t>(got));
            } else {
                close(streams[i].fd);
                streams[i].fd = -1;
                --open_streams;
            }
        }
    }

    int status = 0;
    waitpid(child, &status, 0);
    outcome.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : 128;
    return outcome;
}

std::vector<std::pair<std::string, std::string>> figures(const std::string& out)
{
    std::vector<std::pair<std::string, std::string>> found;
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line)) {
        std::size_t equals = line.find(" = ");
        if (equals != std::string::npos)
            found.push_back({line.substr(0, equals), line.substr(equals + 3)});
    }
    return found;
}

bool holds(const Expectation& expectation, double value)
{
    switch (expectation.relation) {
    case '<':
        return value < expectation.value;
    case '>':
        return value > expectation.value;
    default:
        return std::fabs(value - expectation.value) <= expectation.tolerance;
    }
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        int separator = 0;
        for (int i = 1; i < argc; ++i)
            if (std::string(argv[i]) == "--") {
                separator = i;
                break;
            }
        if (argc < 4 || separator < 2 || separator + 1 >= argc)
            throw std::runtime_error("usage: pllmeas_check EXIT [EXPECT...] -- PROGRAM ARGS...");

        double wanted_exit = 0.0;
        if (!to_number(argv[1], wanted_exit))
            throw std::runtime_error("bad exit code '" + std::string(argv[1]) + "'");
        std::vector<Expectation> expectations;
        for (int i = 2; i < separator; ++i)
            expectations.push_back(parse_expectation(argv[i]));
        std::vector<std::string> command(argv + separator + 1, argv + argc);

        Outcome outcome = run(command);
        std::cout << outcome.out << outcome.err << "exit " << outcome.exit_code << "\n";

        std::vector<std::string> failures;
        if (outcome.exit_code != static_cast<int>(wanted_exit))
            failures.push_back("exit code " + std::to_string(outcome.exit_code) + ", expected " + argv[1]);
        if (outcome.exit_code != 0) {
            if (outcome.err.empty())
                failures.push_back("failed without a message on stderr");
            if (!outcome.out.empty())
                failures.push_back("failed but printed on stdout");
        }

        // Repeated names are matched in print order against the expectations that carry them.
        auto printed = figures(outcome.out);
        std::map<std::string, std::size_t> used;
        for (const auto& expectation : expectations) {
            if (expectation.relation == '#') {
                std::size_t count = 0;
                for (const auto& figure : printed)
                    count += figure.first == expectation.name;
                if (static_cast<double>(count) != expectation.value)
                    failures.push_back(expectation.text + ": printed " + std::to_string(count) + " times");
                continue;
            }
            std::size_t skip = used[expectation.name]++;
            const std::string* text = nullptr;
            for (const auto& figure : printed)
                if (figure.first == expectation.name && skip-- == 0) {
                    text = &figure.second;
                    break;
                }
            double value = 0.0;
            if (!text)
                failures.push_back(expectation.text + ": not printed");
            else if (!to_number(*text, value))
                failures.push_back(expectation.text + ": printed '" + *text + "'");
            else if (!holds(expectation, value))
                failures.push_back(expectation.text + ": got " + *text);
        }

        for (const auto& failure : failures)
            std::cout << "FAIL " << failure << "\n";
        return failures.empty() ? 0 : 1;
    } catch (const std::exception& error) {
        std::cout << "FAIL " << error.what() << "\n";
        return 1;
    }
}
