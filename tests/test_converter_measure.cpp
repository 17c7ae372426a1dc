// V-to-I measurement tests
#include <cmath>
#include <limits>
#include <vector>

#include "check.hpp"
#include "converter_measure.hpp"

using namespace pll;

namespace {

const double pi = 3.14159265358979323846;

// Ideal ramp of 256 codes from 100 with a step of 2
std::vector<double> ramp() {
    std::vector<double> values;
    for (int code = 0; code < 256; ++code) values.push_back(100 + 2 * code);
    return values;
}

}  // namespace

TEST_CASE("an ideal ramp has a DNL of zero and unit steps") {
    const auto result = dac_linearity(ramp());
    check::near(result.lsb, 2, 1e-12, "LSB");
    check::near(result.largest_step_lsb, 1, 1e-12, "largest step");
    check::near(result.smallest_step_lsb, 1, 1e-12, "smallest step");
    check::near(result.worst_dnl_lsb, 0, 1e-12, "worst DNL");
}

TEST_CASE("an extra step at code 127 shows as the worst DNL there") {
    auto values = ramp();
    for (int code = 128; code < 256; ++code) values[code] += 4;
    const auto result = dac_linearity(values);
    const double lsb = (values.back() - values.front()) / 255;
    check::near(result.lsb, lsb, 1e-12, "LSB");
    check::near(result.largest_step_lsb, 6 / lsb, 1e-9, "largest step");
    check::near(result.worst_dnl_lsb, 6 / lsb - 1, 1e-9, "worst DNL");
    check::require(result.worst_code == 127, "worst code is 127");
}

TEST_CASE("a step down is caught as not monotonic, wherever it lies") {
    for (const int code : {15, 200}) {
        auto values = ramp();
        for (int above = code + 1; above < 256; ++above) values[above] -= 3;
        const auto result = dac_linearity(values);
        check::require(result.smallest_step_lsb < 0, "negative smallest step");
        check::require(result.worst_code == static_cast<std::size_t>(code), "worst code at the step down");
    }
}

TEST_CASE("the worst DNL is picked whichever of two faults comes first") {
    // A step of 0.2 LSB and one of 2.5 LSB, in both orders
    for (const bool large_first : {true, false}) {
        auto values = ramp();
        const int large = large_first ? 40 : 180, small = large_first ? 180 : 40;
        for (int code = large + 1; code < 256; ++code) values[code] += 3;
        for (int code = small + 1; code < 256; ++code) values[code] -= 1.6;
        const auto result = dac_linearity(values);
        check::require(result.worst_code == static_cast<std::size_t>(large), "worst code at the large step");
        check::near(result.worst_dnl_lsb, 5 / result.lsb - 1, 1e-9, "worst DNL from the large step");
    }
}

TEST_CASE("a short, falling or garbled DAC transfer is refused") {
    check::throws([] { dac_linearity({1, 2}); }, "two codes");
    check::throws([] { dac_linearity({3, 2, 1}); }, "falling transfer");
    check::throws([] { dac_linearity({1, std::numeric_limits<double>::quiet_NaN(), 3}); }, "NaN");
    check::throws([] { dac_linearity({1, 2, INFINITY}); }, "infinity");
}

// Codes of the V-to-I bench: both ends, and both sides of every carry
const std::vector<int> carry_codes = {0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 254, 255};

std::vector<double> sampled(const std::vector<double>& transfer) {
    std::vector<double> values;
    for (const int code : carry_codes) values.push_back(transfer[code]);
    return values;
}

TEST_CASE("an ideal ramp sampled at its carries has unit steps") {
    const auto result = sampled_steps(carry_codes, sampled(ramp()));
    check::near(result.linearity.lsb, 2, 1e-12, "LSB");
    check::near(result.linearity.smallest_step_lsb, 1, 1e-12, "smallest step");
    check::near(result.linearity.worst_dnl_lsb, 0, 1e-12, "worst DNL");
    check::near(result.largest_relative_step, 0.02, 1e-12, "first step of 2 on 100");
}

TEST_CASE("a light MSB shows as a step down at the middle carry") {
    // Binary DAC with the MSB at 126.5 LSB in place of 128
    std::vector<double> transfer;
    for (int code = 0; code < 256; ++code) transfer.push_back(100 + (code & 127) + (code & 128 ? 126.5 : 0));
    const auto result = sampled_steps(carry_codes, sampled(transfer));
    const double lsb = (transfer[255] - transfer[0]) / 255;
    check::near(result.linearity.smallest_step_lsb, -0.5 / lsb, 1e-9, "carry step of -0.5");
    check::require(result.linearity.worst_code == 127, "worst step at code 127");
}

TEST_CASE("steps between samples that are not adjacent codes are not judged") {
    // A jump of 50 between codes 32 and 63 lies between samples, not in a step
    auto transfer = ramp();
    for (int code = 40; code < 256; ++code) transfer[code] += 50;
    const auto result = sampled_steps(carry_codes, sampled(transfer));
    check::near(result.linearity.lsb, (transfer[255] - transfer[0]) / 255, 1e-12, "LSB over the whole span");
    check::near(result.linearity.worst_dnl_lsb, 1 - 2 / result.linearity.lsb, 1e-9, "unit steps all below the LSB");
}

TEST_CASE("the worst DNL and relative step are picked whichever comes first") {
    // A 3 LSB step at code 15 and a 2 LSB one at code 127, in both orders
    for (const bool large_first : {true, false}) {
        auto transfer = ramp();
        for (auto& value : transfer) value += 900;
        const int large = large_first ? 15 : 127, small = large_first ? 127 : 15;
        for (int code = large + 1; code < 256; ++code) transfer[code] += 4;
        for (int code = small + 1; code < 256; ++code) transfer[code] += 2;
        const auto result = sampled_steps(carry_codes, sampled(transfer));
        check::require(result.linearity.worst_code == static_cast<std::size_t>(large), "worst code at the large step");
        check::near(result.linearity.largest_step_lsb, 6 / result.linearity.lsb, 1e-9, "largest step");
        check::near(result.largest_relative_step, 6 / transfer[large], 1e-12, "relative step at the large one");
    }
}

TEST_CASE("a step down at the top code is caught") {
    auto transfer = ramp();
    transfer[255] = transfer[254] - 1;
    const auto result = sampled_steps(carry_codes, sampled(transfer));
    check::require(result.linearity.smallest_step_lsb < 0, "negative smallest step");
    check::require(result.linearity.worst_code == 254, "worst code 254");
}

TEST_CASE("missing, unordered or garbled samples are refused") {
    const auto values = sampled(ramp());
    check::throws([&] { sampled_steps(carry_codes, {values.begin(), values.end() - 1}); }, "a sample missing");
    check::throws([&] { sampled_steps({0, 1, 1, 255}, {1, 2, 2, 9}); }, "a code twice");
    check::throws([&] { sampled_steps({0, 2, 4, 255}, {1, 2, 3, 9}); }, "no adjacent codes");
    check::throws([&] { sampled_steps({0, 1, 2}, {1, 2, 1}); }, "falling ends");
    auto garbled = values;
    garbled[5] = std::numeric_limits<double>::quiet_NaN();
    check::throws([&] { sampled_steps(carry_codes, garbled); }, "NaN value");
    check::throws([] { sampled_steps({0, 1, 2}, {0, 1, 2}); }, "relative step from zero");
}

TEST_CASE("two sweeps agree within the tolerance and part beyond it, whichever is higher") {
    check::require(sweeps_agree({1, 2, 3}, {1.0001, 2, 2.9999}, 0.001), "within the tolerance");
    check::require(!sweeps_agree({1, 2, 3}, {1, 2.1, 3}, 0.001), "down sweep higher");
    check::require(!sweeps_agree({1, 2.1, 3}, {1, 2, 3}, 0.001), "up sweep higher");
    check::require(!sweeps_agree({1, 2, 3}, {1, 2, 3.002}, 0.001), "last point");
}

TEST_CASE("missing or garbled sweeps are refused") {
    check::throws([] { sweeps_agree({1, 2, 3}, {1, 2}, 0.001); }, "a point missing");
    check::throws([] { sweeps_agree({1, std::numeric_limits<double>::quiet_NaN()}, {1, 2}, 0.001); }, "NaN");
    check::throws([] { sweeps_agree({1, 2}, {1, 2}, 0); }, "zero tolerance");
}

TEST_CASE("a third sweep settles a parted point towards the sweep it agrees with") {
    // Point 1 wrong in the upward sweep, point 2 wrong in the downward one
    const auto result = settled_sweep({1, 5, 3, 4}, {1, 2, 9, 4}, {1, 2, 3, 4}, 0.001);
    check::near(result[1], 2, 1e-12, "downward value where the upward one was off");
    check::near(result[2], 3, 1e-12, "upward value where the downward one was off");
    check::near(result[3], 4, 1e-12, "agreed value kept");
    check::require(sweeps_agree({1, 2}, {1.0005, 2}, 0.001), "agree within the tolerance");
    check::require(!sweeps_agree({1, 2}, {1, 2.01}, 0.001), "part beyond it");
}

TEST_CASE("a point that three sweeps give three ways is refused") {
    check::throws([] { settled_sweep({1, 5, 3}, {1, 2, 3}, {1, 7, 3}, 0.001); }, "three values");
    check::throws([] { settled_sweep({1, 5, 3}, {1, 2, 3}, {1, 2}, 0.001); }, "short third");
    check::throws([] { settled_sweep({1, 5, 3}, {1, 2, 3}, {1, INFINITY, 3}, 0.001); }, "infinite third");
}

TEST_CASE("a 10 MHz sine of 4 MHz on 4 GHz fits to its amplitude and mean") {
    // 0.1 % of 4 GHz over one period, sampled unevenly like cycle midpoints
    std::vector<double> times, values;
    for (double time = 1e-9; time < 101e-9; time += 250e-12 * (1 + 0.001 * std::sin(time * 1e9))) {
        times.push_back(time);
        values.push_back(4e9 + 4e6 * std::sin(2 * pi * 10e6 * time + 0.7));
    }
    const auto fit = fit_sine(times, values, 10e6);
    check::near(fit.mean, 4e9, 1e3, "mean");
    check::near(fit.amplitude, 4e6, 4e6 * 1e-3, "amplitude");
}

TEST_CASE("the sine fit picks the named frequency, not one twice as fast") {
    std::vector<double> times, values;
    for (int point = 0; point < 400; ++point) {
        times.push_back(point * 0.25e-9);
        values.push_back(1 + 0.5 * std::sin(2 * pi * 20e6 * times.back()) + 0.1 * std::cos(2 * pi * 10e6 * times.back()));
    }
    check::near(fit_sine(times, values, 10e6).amplitude, 0.1, 0.01, "10 MHz part alone");
}

TEST_CASE("a short, unequal or garbled sine record is refused") {
    std::vector<double> times, values;
    for (int point = 0; point < 20; ++point) times.push_back(point * 1e-9), values.push_back(1);
    check::throws([&] { fit_sine(times, values, 10e6); }, "19 ns of a 100 ns period");
    check::throws([&] { fit_sine({0, 1}, {1}, 10e6); }, "unequal lengths");
    auto garbled = values;
    garbled[3] = std::numeric_limits<double>::quiet_NaN();
    std::vector<double> long_times;
    for (int point = 0; point < 20; ++point) long_times.push_back(point * 5e-9);
    check::throws([&] { fit_sine(long_times, garbled, 10e6); }, "NaN value");
}

TEST_CASE("cycle frequencies come from the periods between edges") {
    const auto result = cycle_frequencies({0, 250e-12, 750e-12});
    check::require(result.frequency.size() == 2, "two cycles");
    check::near(result.frequency[0], 4e9, 1, "first cycle 4 GHz");
    check::near(result.frequency[1], 2e9, 1, "second cycle 2 GHz");
    check::near(result.time[1], 500e-12, 1e-18, "second cycle centred at 500 ps");
    check::throws([] { cycle_frequencies({1e-9}); }, "one edge");
    check::throws([] { cycle_frequencies({2e-9, 1e-9}); }, "edges backwards");
}

TEST_CASE("the share range takes the least low and the largest high share, in either order") {
    const ShareRange forward = share_range({0.5, 0.9, 0.8}, {1.2, 1.1, 2.0});
    check::near(forward.low, 0.5, 1e-12, "least low share, first chain");
    check::near(forward.high, 2.0, 1e-12, "largest high share, last chain");
    const ShareRange backward = share_range({0.8, 0.9, 0.5}, {2.0, 1.1, 1.2});
    check::near(backward.low, 0.5, 1e-12, "least low share, last chain");
    check::near(backward.high, 2.0, 1e-12, "largest high share, first chain");
}

TEST_CASE("a share range with no chains, a chain no seed reached or a garbled share fails") {
    check::throws([] { share_range({}, {}); }, "no chains");
    check::throws([] { share_range({0.5}, {1.2, 1.1}); }, "unequal lists");
    check::throws([] { share_range({INFINITY}, {0}); }, "a chain that no seed reached");
    check::throws([] { share_range({NAN}, {1.1}); }, "a share that is not a number");
    check::throws([] { share_range({1.2}, {0.9}); }, "lowest above highest");
    check::throws([] { share_range({0}, {1.1}); }, "a share of zero");
}

int main() { return check::run_all("test_converter_measure"); }
