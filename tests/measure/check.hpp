// ---------------------------------------------------------------------------
// check.hpp              small check harness of the measurement tests
// ---------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>
#include <sys/wait.h>

namespace harness {

inline int passed = 0;
inline int failed = 0;

inline void check(bool condition, const std::string& what) {
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

inline bool near(double a, double b, double tolerance) { return std::fabs(a - b) <= tolerance; }

inline bool throws(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

// Test files go to build/tests, so the tests run from the root
inline std::string write_file(const std::string& name, const std::string& text) {
    std::system("mkdir -p build/tests");
    const std::string path = "build/tests/" + name;
    std::ofstream(path) << text;
    return path;
}

// Exit status of a tool run with its stderr dropped, -1 if it did not exit
inline int tool_status(const std::string& command, std::string* output = nullptr) {
    FILE* pipe = popen((command + " 2>/dev/null").c_str(), "r");
    if (!pipe) return -1;
    char buffer[256];
    std::string text;
    while (std::fgets(buffer, sizeof buffer, pipe)) text += buffer;
    const int status = pclose(pipe);
    if (output) *output = text;
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

inline int summary() {
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace harness
