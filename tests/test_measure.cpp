// Measurement tests
#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure.hpp"
#include "trace.hpp"

using namespace pll;

namespace {

const double pi = 3.14159265358979323846;
const std::string cases_dir = CASES_DIR;

Trace sine(double frequency, double step, double stop, double phase = 0) {
    Trace trace{"v(x)", {}, {}};
    for (double time = 0; time <= stop; time += step) {
        trace.time.push_back(time);
        trace.value.push_back(0.35 + 0.35 * std::sin(2 * pi * frequency * time + phase));
    }
    return trace;
}

std::vector<double> comb(double period, int count, double shift) {
    std::vector<double> times;
    for (int k = 0; k < count; ++k) times.push_back(k * period + shift);
    return times;
}

}  // namespace

TEST_CASE("rising crossings of a 1 GHz sine fall a quarter period into each cycle") {
    const auto edges = crossings(sine(1e9, 1e-12, 5e-9, -pi / 2), 0.35, 0.05, Edge::rising);
    check::require(edges.size() >= 4, "four rising edges");
    check::near(edges[0], 0.25e-9, 0.05e-12, "first rising edge");
    check::near(edges[3], 3.25e-9, 0.05e-12, "fourth rising edge");
}

TEST_CASE("falling crossings sit half a period after rising ones") {
    const auto falling = crossings(sine(1e9, 1e-12, 5e-9, -pi / 2), 0.35, 0.05, Edge::falling);
    check::near(falling[0], 0.75e-9, 0.05e-12, "first falling edge");
}

TEST_CASE("mean frequency tells 1 GHz from 2 GHz") {
    const auto slow = crossings(sine(1e9, 1e-12, 10e-9), 0.35, 0.05, Edge::rising);
    const auto fast = crossings(sine(2e9, 1e-12, 10e-9), 0.35, 0.05, Edge::rising);
    check::near(mean_frequency(slow), 1e9, 1e5, "1 GHz");
    check::near(mean_frequency(fast), 2e9, 2e5, "2 GHz");
}

TEST_CASE("ringing at the threshold counts as one edge") {
    Trace trace{"v(x)", {0, 1, 2, 3, 4, 5, 6}, {0, 0.36, 0.34, 0.37, 0.7, 0.7, 0.0}};
    const auto edges = crossings(trace, 0.35, 0.1, Edge::rising);
    check::require(edges.size() == 1, "one rising edge, got " + std::to_string(edges.size()));
}

TEST_CASE("a lagging feedback edge gives a positive error") {
    const auto record = phase_errors(comb(4e-9, 20, 1e-9), comb(4e-9, 20, 1e-9 + 30e-12));
    check::require(record.slips == 0, "no slip");
    check::near(record.error.back(), 30e-12, 1e-15, "error of a 30 ps lag");
}

TEST_CASE("a leading feedback edge gives a negative error") {
    const auto record = phase_errors(comb(4e-9, 20, 1e-9), comb(4e-9, 20, 1e-9 - 20e-12));
    check::near(record.error[5], -20e-12, 1e-15, "error of a 20 ps lead");
}

TEST_CASE("an error that dithers about zero is no slip") {
    auto feedback = comb(4e-9, 20, 1e-9);
    for (std::size_t k = 0; k < feedback.size(); ++k) feedback[k] += k % 2 ? 1e-12 : -1e-12;
    const auto record = phase_errors(comb(4e-9, 20, 1e-9), feedback);
    check::require(record.slips == 0, "no slip, got " + std::to_string(record.slips));
    check::near(record.error[3], 1e-12, 1e-15, "error of an odd cycle");
}

TEST_CASE("a missing feedback edge is a slip") {
    auto feedback = comb(4e-9, 20, 1e-9 + 10e-12);
    feedback.erase(feedback.begin() + 7);
    check::require(phase_errors(comb(4e-9, 20, 1e-9), feedback).slips == 1, "one slip");
}

TEST_CASE("an extra feedback edge is a slip") {
    auto feedback = comb(4e-9, 20, 1e-9 + 10e-12);
    feedback.insert(feedback.begin() + 8, 8 * 4e-9 + 1e-9 + 2e-9);
    check::require(phase_errors(comb(4e-9, 20, 1e-9), feedback).slips == 1, "one slip");
}

TEST_CASE("lock holds when the last 25 errors stay within 5 ps") {
    PhaseRecord record;
    for (int k = 0; k < 40; ++k) record.error.push_back(k < 15 ? 80e-12 : 10e-12 + (k % 2 ? 4e-12 : -4e-12));
    const auto lock = assess_lock(record, 25, 5e-12);
    check::require(lock.locked, "locked");
    check::near(lock.mean_error, 10e-12 + 4e-12 / 25, 1e-15, "mean error");
}

TEST_CASE("one error 6 ps off the mean breaks lock, in either order") {
    for (int order = 0; order < 2; ++order) {
        PhaseRecord record;
        for (int k = 0; k < 25; ++k) record.error.push_back(0);
        record.error[10] = order ? 6e-12 : -3e-12;
        record.error[20] = order ? -3e-12 : 6e-12;
        const auto lock = assess_lock(record, 25, 5e-12);
        check::require(!lock.locked, "not locked");
        check::near(lock.largest_spread, 6e-12 - 3e-12 / 25, 1e-15, "largest spread");
    }
}

TEST_CASE("a slip breaks lock however quiet the error") {
    PhaseRecord record;
    record.error.assign(30, 1e-12);
    record.slips = 1;
    check::require(!assess_lock(record, 25, 5e-12).locked, "not locked");
}

TEST_CASE("lock needs the whole window") {
    PhaseRecord record;
    record.error.assign(10, 0);
    check::throws([&] { assess_lock(record, 25, 5e-12); }, "short record");
}

TEST_CASE("mean of a constant and of a ramp") {
    Trace constant{"i(vdd)", {0, 1e-9, 2e-9, 3e-9}, {2e-3, 2e-3, 2e-3, 2e-3}};
    check::near(mean_over(constant, 0.5e-9, 2.5e-9), 2e-3, 1e-12, "constant");
    Trace ramp{"v(x)", {0, 0.25, 1.0}, {0, 0.25, 1.0}};
    check::near(mean_over(ramp, 0, 1), 0.5, 1e-12, "ramp");
    check::near(mean_over(ramp, 0.5, 1), 0.75, 1e-12, "half ramp");
}

TEST_CASE("a window outside the trace fails") {
    Trace ramp{"v(x)", {0, 1}, {0, 1}};
    check::throws([&] { mean_over(ramp, 0.5, 2); }, "window past the end");
    check::throws([&] { mean_over(ramp, 0.5, 0.5); }, "empty window");
}

TEST_CASE("least band overlap picks the worst pair, first or last") {
    check::near(least_band_overlap_pct({1, 1.8, 2.5}, {2, 3, 4}), 20.0, 1e-9, "worst pair first");
    check::near(least_band_overlap_pct({1, 1.5, 2.9}, {2, 3, 4}), 100.0 * 0.1 / 1.1, 1e-9, "worst pair last");
}

TEST_CASE("a gap between bands is a negative overlap") {
    check::near(least_band_overlap_pct({1, 2.2}, {2, 3}), -25.0, 1e-9, "gap of a quarter band");
}

TEST_CASE("band overlap refuses bad input") {
    check::throws([] { least_band_overlap_pct({1, 2}, {2}); }, "unequal lists");
    check::throws([] { least_band_overlap_pct({1}, {2}); }, "one band");
    check::throws([] { least_band_overlap_pct({1, 3}, {2, 2.5}); }, "band with no width");
}

TEST_CASE("a good simulation table reads") {
    const auto traces = read_table(cases_dir + "/table_good.txt");
    check::require(traces.size() == 2, "two traces");
    const auto& current = find_trace(traces, "i(vdd)");
    check::near(current.value[2], -3e-3, 1e-15, "last current");
    check::near(current.time[1], 1e-12, 1e-24, "second time");
}

TEST_CASE("a missing or damaged table fails") {
    check::throws([] { read_table(cases_dir + "/no_such_table.txt"); }, "missing file");
    check::throws([] { read_table(cases_dir + "/table_garbled.txt"); }, "garbled number");
    check::throws([] { read_table(cases_dir + "/table_short.txt"); }, "short row");
    check::throws([] { read_table(cases_dir + "/table_backwards.txt"); }, "time backwards");
    const auto traces = read_table(cases_dir + "/table_good.txt");
    check::throws([&] { find_trace(traces, "v(fb)"); }, "absent trace");
}

int main() { return check::run_all("measure"); }
