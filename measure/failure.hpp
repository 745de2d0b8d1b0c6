#pragma once

#include <stdexcept>
#include <string>

namespace pllmeas {

enum ExitCode { exit_ok = 0, exit_unmeasurable = 1, exit_bad_input = 2 };

class Failure : public std::runtime_error {
public:
    Failure(int code, const std::string& message) : std::runtime_error(message), code_(code) {}
    int code() const { return code_; }

private:
    int code_;
};

inline Failure bad_input(const std::string& message) { return Failure(exit_bad_input, message); }
inline Failure unmeasurable(const std::string& message) { return Failure(exit_unmeasurable, message); }

}  // namespace pllmeas
