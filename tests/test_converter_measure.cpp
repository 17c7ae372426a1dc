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

TEST_CASE("bit weights of an ideal DAC give the ideal ramp") {
    const auto transfer = transfer_from_bits(100, {102, 104, 108, 116, 132, 164, 228, 356});
    check::require(transfer.size() == 256, "256 codes");
    check::near(transfer[0], 100, 1e-12, "code 0");
    check::near(transfer[127], 354, 1e-12, "code 127");
    check::near(transfer[128], 356, 1e-12, "code 128");
    check::near(transfer[255], 610, 1e-12, "code 255");
}

TEST_CASE("a light MSB shows as a step down at the middle carry") {
    // The MSB at 127.5 LSB instead of 128
    const auto transfer = transfer_from_bits(0, {1, 2, 4, 8, 16, 32, 64, 127.5});
    check::near(transfer[128] - transfer[127], 0.5, 1e-12, "carry step");
    check::near(transfer[129] - transfer[128], 1, 1e-12, "next step");
    const auto linearity = dac_linearity(transfer);
    check::require(linearity.worst_code == 127, "worst step at the carry");
}

TEST_CASE("missing or garbled bit weights are refused") {
    check::throws([] { transfer_from_bits(0, {}); }, "no bits");
    check::throws([] { transfer_from_bits(0, {1, std::numeric_limits<double>::quiet_NaN()}); }, "NaN weight");
    check::throws([] { transfer_from_bits(INFINITY, {1, 2}); }, "infinite zero");
}

TEST_CASE("the largest relative step is taken against the value below it") {
    // Steps of 10 % and 5 %, in both orders
    check::near(largest_relative_step({10, 11, 11.55}), 0.10, 1e-12, "10 % first");
    check::near(largest_relative_step({10, 10.5, 11.55}), 0.10, 1e-12, "10 % last");
    check::throws([] { largest_relative_step({5}); }, "one value");
    check::throws([] { largest_relative_step({0, 1}); }, "zero value");
    check::throws([] { largest_relative_step({1, std::numeric_limits<double>::quiet_NaN()}); }, "NaN");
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

int main() { return check::run_all("test_converter_measure"); }
