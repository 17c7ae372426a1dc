// Small test harness
#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::vector<Case>& cases() {
    static std::vector<Case> all;
    return all;
}

struct Failure {
    std::string what;
};

inline void require(bool condition, const std::string& what) {
    if (!condition) throw Failure{what};
}

inline std::string format(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

inline void near(double actual, double expected, double tolerance, const std::string& what) {
    if (!(std::fabs(actual - expected) <= tolerance))
        throw Failure{what + ": got " + format(actual) + ", expected " + format(expected) + " within " +
                      format(tolerance)};
}

template <typename Function>
void throws(Function function, const std::string& what) {
    try {
        function();
    } catch (const Failure&) {
        throw;
    } catch (const std::exception&) {
        return;
    }
    throw Failure{what + ": no error was raised"};
}

struct Register {
    Register(const std::string& name, std::function<void()> body) { cases().push_back({name, std::move(body)}); }
};

// Run every case and print the closing count
inline int run_all(const char* suite) {
    int passed = 0, failed = 0;
    for (const auto& test : cases()) {
        std::printf("%s: %s ... ", suite, test.name.c_str());
        try {
            test.body();
            std::printf("ok\n");
            ++passed;
        } catch (const Failure& failure) {
            std::printf("FAILED (%s)\n", failure.what.c_str());
            ++failed;
        } catch (const std::exception& error) {
            std::printf("FAILED (unexpected error: %s)\n", error.what());
            ++failed;
        }
        std::fflush(stdout);
    }
    std::printf("%s: %d passed, %d failed\n", suite, passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace check

#define CHECK_CONCAT_INNER(a, b) a##b
#define CHECK_CONCAT(a, b) CHECK_CONCAT_INNER(a, b)
#define TEST_CASE(name)                                                           \
    static void CHECK_CONCAT(test_body_, __LINE__)();                             \
    static check::Register CHECK_CONCAT(test_register_, __LINE__)(name, CHECK_CONCAT(test_body_, __LINE__)); \
    static void CHECK_CONCAT(test_body_, __LINE__)()
