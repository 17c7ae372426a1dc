// Comparator trim tests
#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "check.hpp"
#include "comparator_trim.hpp"

using namespace pll;

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

// Comparator with a known input offset: high once vctrl - vref exceeds it
std::function<bool(double)> offset_comparator(double offset, int* decisions = nullptr) {
    return [offset, decisions](double input) {
        if (decisions) ++*decisions;
        return input > offset;
    };
}

// Trip point that falls by `step` a code from `offset` at the middle code
std::function<bool(int)> trimmed_comparator(double offset, double step) {
    return [offset, step](int code) { return 0.0 > offset - step * (code - trim_middle); };
}

}  // namespace

TEST_CASE("bisection finds a +12.3 mV offset to within the last interval") {
    int decisions = 0;
    const double trip = trip_point(offset_comparator(12.3e-3, &decisions), -0.15, 0.15, 12);
    check::near(trip, 12.3e-3, 0.3 / 4096, "trip point");
    check::require(decisions == 14, "two bracket checks and twelve bisections, got " + std::to_string(decisions));
}

TEST_CASE("bisection keeps the sign of a -12.3 mV offset") {
    const double trip = trip_point(offset_comparator(-12.3e-3), -0.15, 0.15, 12);
    check::near(trip, -12.3e-3, 0.3 / 4096, "trip point");
}

TEST_CASE("an offset outside the bracket fails") {
    check::throws([] { trip_point(offset_comparator(0.2), -0.15, 0.15, 8); }, "offset above the bracket");
    check::throws([] { trip_point(offset_comparator(-0.2), -0.15, 0.15, 8); }, "offset below the bracket");
}

TEST_CASE("a decision of the wrong sense fails") {
    auto inverted = [](double input) { return input < 0.01; };
    check::throws([&] { trip_point(inverted, -0.15, 0.15, 8); }, "inverted comparator");
}

TEST_CASE("a bad bracket or count fails") {
    check::throws([] { trip_point(offset_comparator(0), 0.1, -0.1, 8); }, "reversed bracket");
    check::throws([] { trip_point(offset_comparator(0), not_a_number, 0.1, 8); }, "NaN bracket");
    check::throws([] { trip_point(offset_comparator(0), -0.1, 0.1, 0); }, "no bisection");
}

TEST_CASE("the output level reads high, low, and fails when unresolved") {
    check::require(comparator_level(0.69, 0.70), "0.69 V reads high");
    check::require(!comparator_level(0.01, 0.70), "0.01 V reads low");
    check::throws([] { comparator_level(0.35, 0.70); }, "half supply");
    check::throws([] { comparator_level(not_a_number, 0.70); }, "NaN output");
    check::throws([] { comparator_level(0.69, std::numeric_limits<double>::infinity()); }, "infinite supply");
}

TEST_CASE("a latched decision agrees with op and on") {
    check::require(latched_decision(0.70, 0.0, 0.70, 0.70), "op low gives high");
    check::require(!latched_decision(0.0, 0.70, 0.0, 0.70), "on low gives low");
    check::throws([] { latched_decision(0.70, 0.30, 0.40, 0.70); }, "latch still near the middle");
    check::throws([] { latched_decision(0.70, 0.70, 0.0, 0.70); }, "output high while on is low");
    check::throws([] { latched_decision(0.0, 0.0, 0.70, 0.70); }, "output low while op is low");
    check::throws([] { latched_decision(0.70, not_a_number, 0.70, 0.70); }, "NaN latch node");
}

TEST_CASE("a positive offset is trimmed by a code above the middle") {
    // 10 mV of offset and 4 mV steps: code 18 leaves +2 mV, code 19 leaves -2 mV
    const auto search = search_trim(trimmed_comparator(10e-3, 4e-3));
    check::require(search.code == 19, "code 19, got " + std::to_string(search.code));
    check::require(!search.saturated, "inside the range");
    check::require(search.compares == 4, "codes 16 to 19, got " + std::to_string(search.compares));
}

TEST_CASE("a negative offset is trimmed by a code below the middle") {
    // -10 mV: code 14 leaves -2 mV and code 13 leaves +2 mV, so 14 is the lowest code that reads high
    const auto search = search_trim(trimmed_comparator(-10e-3, 4e-3));
    check::require(search.code == 14, "code 14, got " + std::to_string(search.code));
    check::require(search.compares == 4, "codes 16 to 13, got " + std::to_string(search.compares));
}

TEST_CASE("an offset beyond the range saturates at either end") {
    const auto high = search_trim(trimmed_comparator(0.2, 4e-3));
    check::require(high.code == trim_codes - 1 && high.saturated, "high end");
    const auto low = search_trim(trimmed_comparator(-0.2, 4e-3));
    check::require(low.code == 0 && low.saturated, "low end");
}

TEST_CASE("sigma and worst magnitude have known answers in either order") {
    check::near(offset_sigma({1, 2, 3, 4}), std::sqrt(5.0 / 3.0), 1e-12, "sigma of 1 to 4");
    check::near(worst_magnitude({3e-3, -5e-3}), 5e-3, 1e-15, "worst of +3 and -5");
    check::near(worst_magnitude({-5e-3, 3e-3}), 5e-3, 1e-15, "worst of -5 and +3");
    check::near(worst_magnitude({5e-3, -3e-3}), 5e-3, 1e-15, "worst of +5 and -3");
}

TEST_CASE("statistics refuse missing or non-finite values") {
    check::throws([] { offset_sigma({1e-3}); }, "one value");
    check::throws([] { offset_sigma({1e-3, not_a_number}); }, "NaN value");
    check::throws([] { worst_magnitude({}); }, "no value");
}

TEST_CASE("the search step move is 0.06 x 5 GHz/V x residual over 4 GHz") {
    check::near(search_step_move_pct(6.7e-3), 0.050250, 1e-9, "6.7 mV");
    check::near(search_step_move_pct(-6.7e-3), 0.050250, 1e-9, "-6.7 mV");
    check::throws([] { search_step_move_pct(not_a_number); }, "NaN residual");
}

int main() { return check::run_all("test_comparator"); }
