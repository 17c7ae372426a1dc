// Characterisation measurement tests
#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise.hpp"

using namespace pll;

namespace {

const double pi = 3.14159265358979323846;
const std::string cases_dir = CASES_DIR;

std::vector<double> log_axis(double low, double high, int per_decade) {
    std::vector<double> axis;
    const int count = static_cast<int>(std::round(std::log10(high / low) * per_decade));
    for (int k = 0; k <= count; ++k) axis.push_back(low * std::pow(10.0, double(k) / per_decade));
    return axis;
}

// First-order magnitude with its pole at `pole`
std::vector<double> first_order(const std::vector<double>& frequency, double pole, double gain) {
    std::vector<double> magnitude;
    for (double f : frequency) magnitude.push_back(gain / std::sqrt(1 + (f / pole) * (f / pole)));
    return magnitude;
}

struct Impedance {
    std::vector<double> frequency, real, imaginary;
};

// R in series with C, both across C3
Impedance filter_impedance(double resistance, double capacitance, double capacitance3) {
    Impedance z;
    z.frequency = log_axis(1e4, 1e10, 20);
    for (double f : z.frequency) {
        const std::complex<double> s(0, 2 * pi * f);
        const auto y = s * capacitance3 + 1.0 / (resistance + 1.0 / (s * capacitance));
        const auto value = 1.0 / y;
        z.real.push_back(value.real());
        z.imaginary.push_back(value.imag());
    }
    return z;
}

// Edges one period apart, each later by the shifts of the kicks before it
std::vector<double> kicked_edges(double period, int count, const std::vector<double>& kicks,
                                 const std::vector<double>& shifts) {
    std::vector<double> edges;
    for (int n = 0; n < count; ++n) {
        double edge = 1e-9 + n * period;
        for (std::size_t k = 0; k < kicks.size(); ++k)
            if (kicks[k] < 1e-9 + n * period) edge += shifts[k];
        edges.push_back(edge);
    }
    return edges;
}

}  // namespace

TEST(Characterise, ATableWithARepeatingSweepColumnReadsWhole) {
    const auto table = read_columns(cases_dir + "/characterise_columns_good.txt");
    ASSERT_TRUE(table.rows() == 4) << "four rows, got " + std::to_string(table.rows());
    ASSERT_NEAR(table.column("i(vring)")[3], 1.5e-3, 1e-12) << "last current";
    ASSERT_NEAR(table.values[0][2], 0, 0) << "the sweep starts again";
}

TEST(Characterise, AGarbledShortNonFiniteOrMissingTableFails) {
    ASSERT_THROW(read_columns(cases_dir + "/characterise_columns_nan.txt"), std::exception) << "nan value";
    ASSERT_THROW(read_columns(cases_dir + "/characterise_columns_short.txt"), std::exception) << "short row";
    ASSERT_THROW(read_columns(cases_dir + "/characterise_columns_text.txt"), std::exception) << "text in a row";
    ASSERT_THROW(read_columns(cases_dir + "/no_such_table.txt"), std::exception) << "missing file";
    ASSERT_THROW(read_columns(cases_dir + "/characterise_columns_good.txt").column("v(nothing)"), std::exception)
        << "missing column";
}

TEST(Characterise, PrintedValuesReadByNameAndAGarbledPrintFails) {
    const auto values = read_printed(cases_dir + "/characterise_printed_good.txt");
    ASSERT_NEAR(values.at("i(vsense_vi)"), 1.008e-5, 1e-12) << "bias current";
    ASSERT_NEAR(values.at("v(vref)"), 0.35, 1e-12) << "vref";
    ASSERT_THROW(read_printed(cases_dir + "/characterise_printed_bad.txt"), std::exception) << "garbled print";
    ASSERT_THROW(read_printed(cases_dir + "/no_such_print.txt"), std::exception) << "missing print";
}

TEST(Characterise, EchoedRowsReadByTheirTagAndAShortOrNonFiniteRowFails) {
    const auto rows = read_echoed(cases_dir + "/characterise_echo_good.log", "pump", 5);
    ASSERT_TRUE(rows.size() == 2) << "two pump rows, got " + std::to_string(rows.size());
    ASSERT_NEAR(rows[1][2], 9.47512e-7, 1e-13) << "up current of code 1";
    ASSERT_NEAR(read_echoed(cases_dir + "/characterise_echo_good.log", "leak", 2)[0][1], -4.88853e-12, 1e-17)
        << "leakage";

    // The row that lost its down current, as a failed operating point leaves it
    ASSERT_THROW(read_echoed(cases_dir + "/characterise_echo_short.log", "pump", 5), std::exception) << "short row";
    ASSERT_THROW(read_echoed(cases_dir + "/characterise_echo_nan.log", "pump", 5), std::exception) << "nan row";
    ASSERT_THROW(read_echoed(cases_dir + "/characterise_echo_good.log", "code", 7), std::exception) << "no rows";
    ASSERT_THROW(read_echoed(cases_dir + "/no_such.log", "pump", 5), std::exception) << "missing log";
}

TEST(Characterise, TheCornerOfAFirstOrderResponseIsItsPoleAndAPoleTwiceAsHighReadsTwiceAsHigh) {
    const auto frequency = log_axis(1e4, 1e11, 20);
    ASSERT_NEAR(corner_frequency(frequency, first_order(frequency, 300e6, 3e-4)), 300e6, 3e6) << "300 MHz pole";
    ASSERT_NEAR(corner_frequency(frequency, first_order(frequency, 600e6, 3e-4)), 600e6, 6e6) << "600 MHz pole";
}

TEST(Characterise, AResponseThatNeverFalls3DBOrUnsortedAxesFails) {
    const auto frequency = log_axis(1e4, 1e6, 10);
    ASSERT_THROW(corner_frequency(frequency, first_order(frequency, 1e9, 1)), std::exception) << "flat response";
    auto backwards = frequency;
    std::swap(backwards[2], backwards[3]);
    ASSERT_THROW(corner_frequency(backwards, first_order(frequency, 1e5, 1)), std::exception) << "unsorted frequencies";
}

TEST(Characterise, TheFilterFitReturnsRCAndC3AndTellsCFromC3) {
    auto z = filter_impedance(4e3, 17e-12, 1.545e-12);
    auto values = fit_filter(z.frequency, z.real, z.imaginary);
    ASSERT_NEAR(values.resistance, 4e3, 4) << "R";
    ASSERT_NEAR(values.capacitance, 17e-12, 17e-15) << "C";
    ASSERT_NEAR(values.capacitance3, 1.545e-12, 1.545e-15) << "C3";

    // The same parts with C and C3 exchanged
    z = filter_impedance(8e3, 1.545e-12, 17e-12);
    values = fit_filter(z.frequency, z.real, z.imaginary);
    ASSERT_NEAR(values.resistance, 8e3, 8) << "R, exchanged";
    ASSERT_NEAR(values.capacitance, 1.545e-12, 1.545e-15) << "C, exchanged";
    ASSERT_NEAR(values.capacitance3, 17e-12, 17e-15) << "C3, exchanged";
}

TEST(Characterise, TheFilterFitHoldsCOnASimulatedFilterWhoseImpedanceSpansSixDecades) {
    // AC run of the loop filter at tt, damping code 0, 10 kHz to 10 GHz
    const auto table = read_columns(cases_dir + "/characterise_filter_tt_zeta0.txt");
    const auto values = fit_filter(table.values[0], table.values[1], table.values[2]);
    ASSERT_NEAR(values.capacitance, 17.0e-12, 0.17e-12) << "C";
    ASSERT_NEAR(values.capacitance3, 1.545e-12, 0.015e-12) << "C3";
    ASSERT_NEAR(values.resistance, 2985, 30) << "R";
}

TEST(Characterise, TheFilterFitUpTo300MHzHoldsCWhereTheOpenSwitchesAddPolesAboveIt) {
    // AC run at tt, damping code 2: the whole run to 10 GHz reads C as 11.3 pF
    const auto table = read_columns(cases_dir + "/characterise_filter_tt_zeta2.txt");
    const auto values = fit_filter_table(table);
    ASSERT_NEAR(values.capacitance, 17.0e-12, 0.17e-12) << "C";
    ASSERT_NEAR(values.resistance, 4989, 50) << "R";
    const auto whole = fit_filter(table.values[0], table.values[1], table.values[2]);
    ASSERT_TRUE(whole.capacitance < 0.8 * values.capacitance) << "the whole run reads C low";
}

TEST(Characterise, TheTableFitRefusesATableWithoutItsImaginaryColumn) {
    Columns table;
    table.names = {"frequency", "real"};
    table.values = {{1e6, 2e6, 3e6, 4e6}, {4e3, 4e3, 4e3, 4e3}};
    ASSERT_THROW(fit_filter_table(table), std::exception) << "two columns";
}

TEST(Characterise, TheFilterFitRefusesAZeroImpedance) {
    auto z = filter_impedance(4e3, 17e-12, 1.545e-12);
    z.real[3] = 0;
    z.imaginary[3] = 0;
    ASSERT_THROW(fit_filter(z.frequency, z.real, z.imaginary), std::exception) << "zero impedance";
}

TEST(Characterise, TheSineFitFindsAmplitudeAndPhaseOfAFrequencyWobbleOnADrift) {
    std::vector<double> time, value;
    for (double t = 3e-9; t < 110e-9; t += 0.25e-9) {
        time.push_back(t);
        value.push_back(4e9 + 1e15 * (t - 3e-9) + 4e6 * std::sin(2 * pi * 10e6 * (t - 3e-9) - 0.4));
    }
    const auto fit = fit_sine(time, value, 10e6, 3e-9);
    ASSERT_NEAR(fit.amplitude, 4e6, 4e3) << "amplitude";
    ASSERT_NEAR(fit.phase, -0.4, 1e-3) << "phase";
    ASSERT_NEAR(fit.mean, 4e9, 1e4) << "mean";

    // A wobble of the opposite sign is half a turn away
    for (auto& v : value) v = 8e9 - v;
    const auto opposite = fit_sine(time, value, 10e6, 3e-9);
    ASSERT_NEAR(opposite.phase, pi - 0.4, 1e-3) << "opposite phase";
}

TEST(Characterise, TheSineFitRefusesLessThanOnePeriod) {
    std::vector<double> time, value;
    for (int k = 0; k < 20; ++k) {
        time.push_back(k * 1e-9);
        value.push_back(1);
    }
    ASSERT_THROW(fit_sine(time, value, 10e6, 0), std::exception) << "short record";
}

TEST(Characterise, TheNoiseFitSplitsAKnownDensityIntoWhiteAndFlicker) {
    const auto frequency = log_axis(1e3, 1e9, 10);
    std::vector<double> density;
    for (double f : frequency) density.push_back(2e-23 + 4e-17 / f);
    const auto fit = fit_noise(frequency, density);
    ASSERT_NEAR(fit.white, 2e-23, 2e-25) << "white";
    ASSERT_NEAR(fit.flicker, 4e-17, 4e-19) << "flicker";

    // Flicker corner at 2 MHz; a factor of two in either would show
    ASSERT_NEAR(fit.flicker / fit.white, 2e6, 2e4) << "corner";
}

TEST(Characterise, TheNoiseFitRefusesANegativeOrNonFiniteDensity) {
    const auto frequency = log_axis(1e3, 1e9, 10);
    std::vector<double> density(frequency.size(), 1e-22);
    density[4] = -1e-22;
    ASSERT_THROW(fit_noise(frequency, density), std::exception) << "negative density";
    density[4] = std::nan("");
    ASSERT_THROW(fit_noise(frequency, density), std::exception) << "nan density";
}

namespace {

// Two poles in series, time constants slow and fast, from 20 ns, on a
// current of 1 mA; fast = 0 leaves one pole
std::vector<double> two_pole_step(const std::vector<double>& time, double slow, double fast, double change) {
    std::vector<double> value;
    for (double t : time) {
        const double after = t - 20e-9;
        double part = 0;
        if (after > 0)
            part = fast > 0 ? 1 - (slow * std::exp(-after / slow) - fast * std::exp(-after / fast)) / (slow - fast)
                            : 1 - std::exp(-after / slow);
        value.push_back(1e-3 + change * part);
    }
    return value;
}

}  // namespace

TEST(Characterise, TheMeanDelayOfAStepIsItsTimeConstantAndOfTwoPolesInSeriesTheirSum) {
    std::vector<double> time;
    for (double t = 0; t <= 30e-6; t += 5e-9) time.push_back(t);
    const double slow = 1 / (2 * pi * 40e3), fast = 1 / (2 * pi * 1e6);
    const double one = step_mean_delay(time, two_pole_step(time, slow, 0, 1e-4), 20e-9, 1e-7);
    const double both = step_mean_delay(time, two_pole_step(time, slow, fast, 1e-4), 20e-9, 1e-7);
    ASSERT_NEAR(one, slow, 0.005 * slow) << "one pole of 40 kHz";
    ASSERT_NEAR(both - one, fast, 0.03 * fast) << "a 1 MHz pole behind it, from the difference";
    ASSERT_NEAR(step_mean_delay(time, two_pole_step(time, slow, fast, -2e-4), 20e-9, 1e-7), both, 1e-3 * both)
        << "a falling step gives the same";

    // The poles' order does not matter, and a pole twice as slow reads twice as long
    ASSERT_NEAR(step_mean_delay(time, two_pole_step(time, fast, slow, 1e-4), 20e-9, 1e-7), both, 1e-3 * both)
        << "order";
    std::vector<double> short_time;
    for (double t = 0; t <= 2e-6; t += 0.5e-9) short_time.push_back(t);
    ASSERT_NEAR(step_mean_delay(short_time, two_pole_step(short_time, 2 * fast, 0, 1e-4), 20e-9, 1e-7), 2 * fast,
                0.01 * fast)
        << "a pole at 500 kHz";
}

TEST(Characterise, AStepThatHasNotSettledChangesTooLittleOrLiesOutsideTheRecordFails) {
    std::vector<double> time;
    for (double t = 0; t <= 10e-6; t += 5e-9) time.push_back(t);
    const double slow = 1 / (2 * pi * 40e3);
    ASSERT_THROW(step_mean_delay(time, two_pole_step(time, slow, 0, 1e-4), 20e-9, 1e-7), std::exception)
        << "a 40 kHz pole in 10 us has not settled";
    const auto settled = two_pole_step(time, slow / 10, 0, 1e-4);
    ASSERT_THROW(step_mean_delay(time, settled, 20e-9, 1e-3), std::exception) << "too small a change";
    ASSERT_THROW(step_mean_delay(time, settled, 20e-6, 1e-7), std::exception) << "step after the record";
    ASSERT_THROW(step_mean_delay(std::vector<double>(time.begin(), time.begin() + 10), settled, 20e-9, 1e-7),
                 std::exception)
        << "unequal axes";
}

TEST(Characterise, CrossingsInsideAWindowAreFoundForWholeNamesAndInstancePrefixesWithTheirSlopes) {
    Columns table;
    table.names = {"time", "a", "xpfd.y", "xpfd.x1.z", "xpfdother", "n.xpfd.m1#di", "b"};
    table.values.assign(table.names.size(), {});
    for (int k = 0; k <= 100; ++k) {
        const double t = k * 1e-12;
        table.values[0].push_back(t);
        table.values[1].push_back(std::clamp((t - 20e-12) * 0.07e12, 0.0, 0.7));       // rises through 0.35 at 25 ps
        table.values[2].push_back(std::clamp(0.7 - (t - 40e-12) * 0.035e12, 0.0, 0.7));  // falls through it at 50 ps
        table.values[3].push_back(std::clamp((t - 80e-12) * 0.07e12, 0.0, 0.7));       // rises at 85 ps
        table.values[4].push_back(table.values[1].back());
        table.values[5].push_back(table.values[1].back());
        table.values[6].push_back(0.1);
    }
    const auto found = window_crossings(table, {"a", "xpfd.", "b"}, 0.35, 0, 60e-12);
    ASSERT_TRUE(found.size() == 2) << "two crossings in the window, got " + std::to_string(found.size());
    ASSERT_TRUE(found[0].node == "a" && found[1].node == "xpfd.y") << "in time order, whole name and prefix";
    ASSERT_NEAR(found[0].time, 25e-12, 1e-15) << "rising time";
    ASSERT_NEAR(found[0].slope, 70e9, 1e3) << "rising slope";
    ASSERT_NEAR(found[1].time, 50e-12, 1e-15) << "falling time";
    ASSERT_NEAR(found[1].slope, -35e9, 1e3) << "falling slope, with its sign";
    ASSERT_TRUE(window_crossings(table, {"xpfd."}, 0.35, 0, 100e-12).size() == 2) << "the prefix takes its nested node";
    ASSERT_TRUE(window_crossings(table, {"xpfd"}, 0.35, 0, 100e-12).empty())
        << "a name without its dot takes no prefix";
    ASSERT_TRUE(window_crossings(table, {"n.xpfd."}, 0.35, 0, 100e-12).empty()) << "device-internal nodes are left out";
}

TEST(Characterise, EdgeNoiseIsTheChargeOverTheCurrentPerEdgeAndAsADensityAtThePFD) {
    // 4 pA/sqrt(Hz) white and its flicker corner at 1 MHz, 40 uA at a slope of 70 V/ns over 0.35 V
    const NoiseFit noise{16e-24, 16e-18};
    const EdgeNoise edge = edge_noise(40e-6, noise, 70e9, 0.35, 250e6);
    const double rise = 0.35 / 70e9;
    const double sigma = std::sqrt(16e-24 / 2 * rise) / 40e-6;
    ASSERT_NEAR(edge.sigma_s, sigma, 1e-6 * sigma) << "rms of one edge";
    ASSERT_NEAR(edge.white_s2_per_hz, 2 * sigma * sigma / 250e6, 1e-6 * edge.white_s2_per_hz) << "white density";
    ASSERT_NEAR(edge.flicker_s2, 16e-18 * rise * rise / (40e-6 * 40e-6), 1e-6 * edge.flicker_s2) << "flicker";

    // A falling edge and a current into the node count alike; half the current doubles the rms
    const EdgeNoise falling = edge_noise(-40e-6, noise, -70e9, 0.35, 250e6);
    ASSERT_NEAR(falling.sigma_s, sigma, 1e-6 * sigma) << "falling edge";
    ASSERT_NEAR(edge_noise(20e-6, noise, 70e9, 0.35, 250e6).sigma_s, 2 * sigma, 1e-6 * sigma) << "half the current";
    ASSERT_NEAR(edge_noise(40e-6, noise, 35e9, 0.35, 250e6).sigma_s, std::sqrt(2.0) * sigma, 1e-6 * sigma)
        << "half the slope, sqrt(2) the rms";
    ASSERT_THROW(edge_noise(0, noise, 70e9, 0.35, 250e6), std::exception) << "no current";
    ASSERT_THROW(edge_noise(40e-6, noise, 0, 0.35, 250e6), std::exception) << "no slope";
    ASSERT_THROW(edge_noise(40e-6, NoiseFit{0, 0}, 70e9, 0.35, 250e6), std::exception) << "no white floor";
    ASSERT_THROW(edge_noise(std::nan(""), noise, 70e9, 0.35, 250e6), std::exception) << "nan current";
}

TEST(Characterise, ChildrensCPUTimeReadsFromTheShellsTimesAndAGarbledOrMissingFileFails) {
    ASSERT_NEAR(children_seconds(cases_dir + "/characterise_times_good.txt"), 63.5 + 0.25, 1e-9) << "user and system";
    ASSERT_THROW(children_seconds(cases_dir + "/characterise_times_short.txt"), std::exception) << "one line";
    ASSERT_THROW(children_seconds(cases_dir + "/characterise_times_garbled.txt"), std::exception) << "garbled";
    ASSERT_THROW(children_seconds(cases_dir + "/no_such_file.txt"), std::exception) << "missing";
}

TEST(Characterise, KickShiftsComeBackWithTheirSignAndTheirPhaseInTheCycle) {
    const double period = 250e-12;
    const std::vector<double> kicks = {1e-9 + 5 * period + 0.25 * period, 1e-9 + 11 * period + 0.75 * period};
    const std::vector<double> shifts = {0.5e-12, -0.3e-12};
    const auto fit = fit_kicks(kicked_edges(period, 20, kicks, shifts), kicks, 1.5);
    ASSERT_NEAR(fit.period, period, 1e-18) << "period";
    ASSERT_NEAR(fit.shifts[0].shift, 0.5e-12, 1e-16) << "first shift";
    ASSERT_NEAR(fit.shifts[1].shift, -0.3e-12, 1e-16) << "second shift";
    ASSERT_NEAR(fit.shifts[0].phase, 0.25, 1e-3) << "first phase";
    // The second kick lands 0.5 ps nearer the edge before it, which the first kick delayed
    ASSERT_NEAR(fit.shifts[1].phase, 0.748, 1e-4) << "second phase";
}

TEST(Characterise, KicksOutsideTheEdgesOrOutOfOrderFail) {
    const double period = 250e-12;
    const auto edges = kicked_edges(period, 20, {}, {});
    ASSERT_THROW(fit_kicks(edges, {0.5e-9}, 1.5), std::exception) << "kick before the edges";
    ASSERT_THROW(fit_kicks(edges, {2.5e-9, 1.5e-9}, 1.5), std::exception) << "kicks out of order";
    ASSERT_THROW(fit_kicks(edges, {}, 1.5), std::exception) << "no kick";
}

TEST(Characterise, ACosineISFOnFlatNoiseGivesRms1Sqrt2AndAnOffsetOneItsMean) {
    const double period = 250e-12, charge = 1e-15, charge_max = 50e-15;
    auto kicks_for = [&](double offset) {
        KickFit fit;
        fit.period = period;
        for (int k = 0; k < 32; ++k) {
            const double phase = k / 32.0;
            const double gamma = offset + std::cos(2 * pi * phase);
            fit.shifts.push_back({phase, -gamma * charge * period / (2 * pi * charge_max)});
        }
        return fit;
    };
    const std::vector<NoiseFit> flat(8, NoiseFit{1e-22, 1e-16});
    auto noise = ring_noise(kicks_for(0), charge, charge_max, flat);
    ASSERT_NEAR(noise.isf_rms, 1 / std::sqrt(2.0), 1e-3) << "rms of a cosine";
    ASSERT_NEAR(noise.isf_dc, 0, 1e-6) << "mean of a cosine";
    ASSERT_NEAR(noise.white, 1e-22, 1e-28) << "white";
    noise = ring_noise(kicks_for(0.5), charge, charge_max, flat);
    ASSERT_NEAR(noise.isf_dc, 0.5, 1e-3) << "mean with an offset";
    ASSERT_NEAR(noise.isf_rms, std::sqrt(0.25 + 0.5), 1e-3) << "rms with an offset";
}

TEST(Characterise, NoiseThatPeaksWhereTheISFPeaksWeighsMoreThanNoiseThatPeaksWhereItIsZero) {
    const double period = 250e-12, charge = 1e-15, charge_max = 50e-15;
    KickFit fit;
    fit.period = period;
    for (int k = 0; k < 32; ++k) {
        const double phase = k / 32.0;
        fit.shifts.push_back({phase, -std::cos(2 * pi * phase) * charge * period / (2 * pi * charge_max)});
    }

    // Eight points at phases j/8: noise at phase 0 (ISF 1) or at phase 1/4 (ISF 0)
    std::vector<NoiseFit> at_peak(8, NoiseFit{1e-24, 0}), at_zero(8, NoiseFit{1e-24, 0});
    at_peak[0].white = 1e-21;
    at_zero[2].white = 1e-21;
    const auto peak = ring_noise(fit, charge, charge_max, at_peak);
    const auto zero = ring_noise(fit, charge, charge_max, at_zero);
    ASSERT_TRUE(peak.isf_rms > 2 * zero.isf_rms) << "peak " << peak.isf_rms << " against zero " << zero.isf_rms;
    ASSERT_NEAR(peak.white, zero.white, 1e-30) << "same mean density";
}

TEST(Characterise, TheLargestAndSmallestOffsetStepsAreFoundInEitherOrder) {
    // A ramp of 0.06 % steps with one step of 0.2 % and one of 0.01 %, then the same reversed in place
    std::vector<double> values = {1.0};
    for (int k = 1; k < 256; ++k) values.push_back(values.back() * (k == 40 ? 1.002 : k == 200 ? 1.0001 : 1.0006));
    auto range = relative_steps(values);
    ASSERT_NEAR(range.largest, 0.002, 1e-9) << "largest step";
    ASSERT_NEAR(range.smallest, 0.0001, 1e-9) << "smallest step";
    ASSERT_TRUE(range.largest_at == 40 && range.smallest_at == 200) << "steps at codes 40 and 200";
    values = {1.0};
    for (int k = 1; k < 256; ++k) values.push_back(values.back() * (k == 200 ? 1.002 : k == 40 ? 1.0001 : 1.0006));
    range = relative_steps(values);
    ASSERT_TRUE(range.largest_at == 200 && range.smallest_at == 40) << "steps at codes 200 and 40";

    // A falling step shows as a negative smallest step
    values[100] = values[99] * 0.999;
    ASSERT_TRUE(relative_steps(values).smallest < 0) << "a falling step is negative";
    values[7] = std::nan("");
    ASSERT_THROW(relative_steps(values), std::exception) << "nan value";
}

TEST(Characterise, BitSuperpositionGivesEveryCodeLowBitsAndHighBitsApart) {
    std::array<double, 8> bits{};
    for (int bit = 0; bit < 8; ++bit) bits[bit] = 1 + 0.001 * (1 << bit);
    const auto values = superpose_bits(1, bits);
    ASSERT_NEAR(values[0], 1, 1e-12) << "code 0";
    ASSERT_NEAR(values[1], 1.001, 1e-12) << "code 1";
    ASSERT_NEAR(values[128], 1.128, 1e-12) << "code 128";
    ASSERT_NEAR(values[255], 1.255, 1e-12) << "code 255";
    ASSERT_NEAR(values[127] - values[126], 0.001, 1e-12) << "one step";
}
