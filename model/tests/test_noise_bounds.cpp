// Noise and bound table tests
#include <cmath>

#include "analysis.hpp"
#include "check.hpp"
#include "first_cut.hpp"

using namespace pll::model;

namespace {

constexpr double pi = 3.14159265358979323846;

Parameters silent() {
    Parameters p = testing::first_cut();
    p.ring_white_a2_per_hz = 1e-40;
    p.ring_flicker_a2 = 0;
    p.pump_white_a2_per_hz = 0;
    p.pump_flicker_a2 = 0;
    p.reference_path_s2_per_hz = 0;
    p.temperature_c = -273.15;  // no resistor noise
    return p;
}

// Corners 10 % slower and faster than the first cut in loop gain
std::vector<Parameters> three_corners() {
    Parameters tt = testing::first_cut(), ss = tt, ff = tt;
    ss.corner = "ss";
    ff.corner = "ff";
    for (auto& g : ss.gain_transconductance_a_per_v) g *= 0.9;
    for (auto& g : ff.gain_transconductance_a_per_v) g *= 1.1;
    return {tt, ss, ff};
}

}  // namespace

TEST_CASE("ring noise follows the ISF formula above the loop and is held below it") {
    Parameters p = silent();
    p.ring_white_a2_per_hz = 1e-23;
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    const double f = 120e6;
    const double open = 3 * 0.09 * 1e-23 / (1.4e-15 * 1.4e-15 * std::pow(2 * pi * f, 2));
    check::near(ring_open_loop_noise(p, 4e9, f), open, 1e-6 * open, "open-loop ring noise");
    const double closed = output_phase_noise(p, codes, f).ring;
    check::require(closed > 0.5 * open && closed < 2 * open, "near the open-loop noise well above fc");
    check::require(output_phase_noise(p, codes, 100e3).ring < 1e-3 * ring_open_loop_noise(p, 4e9, 100e3),
                   "held by the loop well below fc");
    check::near(ring_open_loop_noise(p, 2e9, f), open / 4, 1e-6 * open, "scales as the square of the frequency");
}

TEST_CASE("an open loop integrates white ring noise as A (1/f1 - 1/f2)") {
    Parameters p = silent();
    p.ring_white_a2_per_hz = 1e-23;
    const LoopCodes codes{16, 8, 128, 128, 0, 1};  // pump off, loop open
    const double a = 3 * 0.09 * 1e-23 / (1.4e-15 * 1.4e-15 * 4 * pi * pi);
    const double expected = std::sqrt(a * (1 / 1e6 - 1 / 125e6)) / (2 * pi * 4e9) * 1e12;
    const JitterEstimate estimate = estimate_jitter(p, codes, 1e6, 125e6);
    check::near(estimate.ring_ps, expected, 0.01 * expected, "ring jitter");
    check::near(estimate.total_ps, expected, 0.01 * expected, "total jitter");
}

TEST_CASE("pump noise inside the loop is N^2 (2 pi / Icp)^2 times its duty") {
    Parameters p = silent();
    p.pump_white_a2_per_hz = 1e-24;
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    const double expected = 256 * std::pow(2 * pi / 64e-6, 2) * 1e-24 * 40e-12 * 250e6;
    check::near(output_phase_noise(p, codes, 100e3).pump, expected, 0.02 * expected, "pump noise at 100 kHz");
}

TEST_CASE("reference timing noise reaches the output as (2 pi f_out)^2 S_t inside the loop") {
    Parameters p = silent();
    p.reference_path_s2_per_hz = 1e-33;
    const LoopCodes codes{16, 8, 128, 128, 64, 1};
    const double expected = std::pow(2 * pi * 4e9, 2) * 1e-33;
    check::near(output_phase_noise(p, codes, 100e3).reference, expected, 0.02 * expected, "reference noise");
}

TEST_CASE("ripple wander is a / (2 pi f) open loop, 16 ps at 0.1 % and 10 MHz") {
    const Parameters p = testing::first_cut();
    const double open = ripple_wander_rms_s(p, LoopCodes{16, 8, 128, 128, 0, 1}, 0.01, 10e6) * std::sqrt(2.0);
    check::near(open, 0.001 / (2 * pi * 10e6), 1e-15, "open-loop amplitude");
    const double closed = ripple_wander_rms_s(p, LoopCodes{16, 8, 128, 128, 64, 1}, 0.01, 10e6) * std::sqrt(2.0);
    check::require(closed > 0.5 * open && closed < 2 * open, "closed loop near fc stays within 2x");
    check::near(ripple_wander_rms_s(p, LoopCodes{16, 8, 128, 128, 0, 1}, 0.02, 10e6), 2 * open / std::sqrt(2.0), 1e-15,
                "twice the ripple, twice the wander");
}

TEST_CASE("every code inside a bound meets the window at every corner, N and passive crossing of its class") {
    const auto corners = three_corners();
    const BoundTable table = bound_table(corners, Window{});
    const int speed = speed_class(corners[0]);
    std::vector<Parameters> crossed;
    for (const auto& corner : corners)
        for (double r : {0.8, 1.0, 1.2})
            for (double c : {0.8, 1.0, 1.2}) {
                Parameters member = with_passives(corner, r, c);
                if (speed_class(member) == speed) crossed.push_back(member);
            }
    check::require(crossed.size() >= 9, "the class holds the nominal passives of each corner");
    int nonempty = 0;
    for (int zeta = 0; zeta < damping_codes; ++zeta) {
        const Bound& bound = table[zeta][speed];
        if (bound.empty()) continue;
        ++nonempty;
        for (int icp16 : {bound.icp16_min, bound.icp16_max})
            for (int gain : {bound.gain_min, bound.gain_max})
                check::require(code_figures(crossed, zeta, icp16, gain).meets(Window{}),
                               "corner of the bound at zeta " + std::to_string(zeta) + " meets the window");
        // One code past the largest pump end fails somewhere
        if (bound.icp16_max < 255)
            check::require(!code_figures(crossed, zeta, bound.icp16_max + 1, bound.gain_max).meets(Window{}) ||
                               !code_figures(crossed, zeta, bound.icp16_max + 1, bound.gain_min).meets(Window{}) ||
                               bound.gain_max - bound.gain_min < 255,
                           "the bound is not trivially extendable");
        const CodeFigures inside = bounded_figures(corners[1], table, zeta);
        check::require(inside.phase_margin_min_deg >= 45 && inside.bandwidth_min_hz >= 5e6 &&
                           inside.bandwidth_max_hz <= 12e6,
                       "bounded figures at ss meet the window");
    }
    check::require(nonempty >= 1, "at least one damping code has codes");
}

TEST_CASE("a window no loop can meet gives empty sets with MIN above MAX") {
    Window impossible;
    impossible.phase_margin_min_deg = 60;  // above the 57.8 deg peak at b = 12
    const BoundTable table = bound_table({testing::first_cut()}, impossible);
    for (int zeta = 0; zeta < damping_codes; ++zeta)
        for (int speed = 0; speed < 4; ++speed) {
            check::require(table[zeta][speed].empty(), "empty set");
            check::require(table[zeta][speed].icp16_min > table[zeta][speed].icp16_max, "MIN > MAX");
        }
}

TEST_CASE("the bound include reads back and refuses a garbled table") {
    BoundTable table;
    table[2][1] = Bound{30, 90, 40, 200};
    const std::string text = bounds_include(table, "a test");
    check::require(text.find("localparam logic [7:0] BOUND_ICP16_MIN [4][4] = ") != std::string::npos, "declaration");
    const BoundTable back = parse_bounds_include(text);
    check::require(back[2][1].icp16_min == 30 && back[2][1].icp16_max == 90 && back[2][1].gain_min == 40 &&
                       back[2][1].gain_max == 200,
                   "entry [2][1]");
    check::require(back[0][0].empty() && back[3][3].empty(), "empty sets stay empty");
    std::string short_table = text;
    short_table.replace(short_table.find("8'd30"), 6, "");
    check::throws([&] { parse_bounds_include(short_table); }, "fifteen values");
    check::throws([&] { parse_bounds_include("// nothing\n"); }, "no table");
}

TEST_CASE("speed class follows the band found at 4 GHz") {
    Parameters p = testing::first_cut();
    check::require(band_at_16(p) == 8, "band 8 at the first cut, got " + std::to_string(band_at_16(p)));
    check::require(speed_class(p) == 2, "class 2");
    for (auto& current : p.band_current_a) current *= 1.09 * 1.09 * 1.09 * 1.09;  // a faster corner needs lower bands
    check::require(band_at_16(p) == 4 && speed_class(p) == 1,
                   "four bands lower at a corner four bands faster, got " + std::to_string(band_at_16(p)));
}

TEST_CASE("code figures take the worst corner whichever order the corners come in") {
    const auto corners = three_corners();
    const CodeFigures forward = code_figures({corners[1], corners[2]}, 1, 50, 150);
    const CodeFigures backward = code_figures({corners[2], corners[1]}, 1, 50, 150);
    const CodeFigures slow = code_figures({corners[1]}, 1, 50, 150), fast = code_figures({corners[2]}, 1, 50, 150);
    check::require(slow.bandwidth_min_hz < fast.bandwidth_min_hz, "the slow corner has the lower bandwidth");
    for (const CodeFigures& both : {forward, backward}) {
        check::near(both.bandwidth_min_hz, slow.bandwidth_min_hz, 1, "least bandwidth from the slow corner");
        check::near(both.bandwidth_max_hz, fast.bandwidth_max_hz, 1, "greatest bandwidth from the fast corner");
        check::near(both.phase_margin_min_deg, std::min(slow.phase_margin_min_deg, fast.phase_margin_min_deg), 1e-9,
                    "least margin");
    }
}
