// Model rows and cases at one corner
#include "report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <tuple>

namespace pll::model {

namespace {

const double ripple = 0.01;

// Readings at each code of the detector case, and the model time allowed for
// them and for a search, which can take 32 steps of five readings
const int detector_readings = 8;
const double detector_limit_s = 0.5;
const double search_limit_s = 0.5;

// Damping code whose grid holds the lowest jitter with ripple, among the non-empty sets
int chosen_damping(const Parameters& parameters, const BoundTable& table) {
    int best = -1;
    double lowest = 1e300;
    const int speed = speed_class(parameters);
    for (int zeta = 0; zeta < damping_codes; ++zeta) {
        const Bound& bound = table[zeta][speed];
        if (bound.empty()) continue;
        const double jitter = best_jitter_ps(parameters, zeta, bound, ripple);
        if (jitter < lowest) lowest = jitter, best = zeta;
    }
    return best;
}

// The same corner with every band half a step higher, so that N = 14 picks the other band
Parameters band_shifted(const Parameters& parameters) {
    Parameters shifted = parameters;
    const double half = std::sqrt(parameters.band_current_a[9] / parameters.band_current_a[8]);
    for (double& current : shifted.band_current_a) current *= half;
    return shifted;
}

std::string code_text(const GridCodes& code) { return std::to_string(code.icp16) + "/" + std::to_string(code.gain); }

}  // namespace

void report_corner(const Parameters& parameters, const BoundTable& table, Controller& controller,
                   const FigureSink& figure, const ProgressSink& progress) {
    const int speed = speed_class(parameters);
    progress("band " + std::to_string(band_at_16(parameters)) + " at 4 GHz, speed class " + std::to_string(speed));

    // Linearised rows over every reachable code at every N, with the pump's
    // charge at the edges
    CodeFigures worst;
    double jitter = 0;
    int reachable = 0, worst_zeta = -1;
    GridCodes worst_code;
    for (int zeta = 0; zeta < damping_codes; ++zeta) {
        const Bound& bound = table[zeta][speed];
        if (bound.empty()) continue;
        ++reachable;
        const CodeFigures figures = bounded_figures(parameters, table, zeta);
        worst.phase_margin_min_deg = std::min(worst.phase_margin_min_deg, figures.phase_margin_min_deg);
        worst.bandwidth_min_hz = std::min(worst.bandwidth_min_hz, figures.bandwidth_min_hz);
        worst.bandwidth_max_hz = std::max(worst.bandwidth_max_hz, figures.bandwidth_max_hz);
        for (const GridCodes code : {weakest_code(parameters, bound), strongest_code(parameters, bound)}) {
            const double one = jitter_with_ripple_ps(parameters, zeta, code.icp16, code.gain, 0);
            if (one > jitter) jitter = one, worst_zeta = zeta, worst_code = code;
        }
        progress("zeta " + std::to_string(zeta) + ": least margin " + std::to_string(figures.phase_margin_min_deg) +
                 " deg, fc " + std::to_string(figures.bandwidth_min_hz * 1e-6) + " to " +
                 std::to_string(figures.bandwidth_max_hz * 1e-6) + " MHz over N = 8 to 16");
    }
    if (reachable == 0) throw std::runtime_error("every bound set of speed class " + std::to_string(speed) + " is empty");
    figure("pm_min_deg", worst.phase_margin_min_deg);
    figure("bw_min_mhz", worst.bandwidth_min_hz * 1e-6);
    figure("bw_max_mhz", worst.bandwidth_max_hz * 1e-6);
    figure("jitter_rms_ps", jitter);

    // Share of each source in the jitter at the worst code, in power
    {
        const LoopCodes codes{16, 0, 0, worst_code.gain, pump_code(worst_code.icp16, 16), worst_zeta};
        const JitterEstimate estimate = estimate_jitter(parameters, codes);
        const double total = estimate.total_ps * estimate.total_ps;
        auto share = [&](const char* name, double ps) {
            char text[160];
            std::snprintf(text, sizeof text, "jitter source %s: %.3f ps, %.1f %% of the power", name, ps, 100 * ps * ps / total);
            progress(text);
        };
        progress("jitter " + std::to_string(estimate.total_ps) + " ps at the worst code, zeta " + std::to_string(worst_zeta) +
                 ", icp16 " + std::to_string(worst_code.icp16) + ", gain " + std::to_string(worst_code.gain) +
                 " (pump code " + std::to_string(codes.icp) + "), fc " +
                 std::to_string(linearise(parameters, codes).bandwidth_hz * 1e-6) + " MHz");
        const double node = std::sqrt(std::max(0.0, estimate.ring_ps * estimate.ring_ps - estimate.ring_bias_ps * estimate.ring_bias_ps));
        share("ring stages' own devices", node);
        share("ring's shared bias (V-to-I and bias block)", estimate.ring_bias_ps);
        share("pump", estimate.pump_ps);
        share("loop resistor", estimate.resistor_ps);
        share("reference path (reference buffer, PFD, fb path)", estimate.reference_ps);
    }

    // Check the table at the four passive crossings
    for (const auto& [r, c, name] : {std::make_tuple(0.8, 0.8, "rc_low"), std::make_tuple(1.2, 1.2, "rc_high"),
                                     std::make_tuple(0.8, 1.2, "r_low_c_high"), std::make_tuple(1.2, 0.8, "r_high_c_low")}) {
        const Parameters crossed = at_passives(parameters, r, c);
        CodeFigures figures;
        for (int zeta = 0; zeta < damping_codes; ++zeta) {
            if (table[zeta][speed_class(crossed)].empty()) continue;
            const CodeFigures one = bounded_figures(crossed, table, zeta);
            figures.phase_margin_min_deg = std::min(figures.phase_margin_min_deg, one.phase_margin_min_deg);
            figures.bandwidth_min_hz = std::min(figures.bandwidth_min_hz, one.bandwidth_min_hz);
            figures.bandwidth_max_hz = std::max(figures.bandwidth_max_hz, one.bandwidth_max_hz);
        }
        const std::string stem = std::string("case_") + name;
        figure(stem + "_pm_min_deg", figures.phase_margin_min_deg);
        figure(stem + "_bw_min_mhz", figures.bandwidth_min_hz * 1e-6);
        figure(stem + "_bw_max_mhz", figures.bandwidth_max_hz * 1e-6);
    }

    // Run the event-driven cases on the damping code with the best grid
    const int zeta = chosen_damping(parameters, table);
    const Bound& bound = table[zeta][speed];
    progress("event-driven cases at zeta " + std::to_string(zeta) + ", icp16 " + std::to_string(bound.icp16_min) + ".." +
             std::to_string(bound.icp16_max) + ", gain " + std::to_string(bound.gain_min) + ".." +
             std::to_string(bound.gain_max));
    RunOptions options;
    options.seed = 1;
    options.pump_scale = table.pump_scale;
    options.search_step_icp16 = table.icp16_step;
    options.search_step_gain = table.gain_step;

    // A case that cannot run prints no figures, so its rows fail, and the others go on
    int failed = 0;
    auto guarded = [&](const std::string& name, const std::function<void()>& body) {
        try {
            body();
        } catch (const std::exception& error) {
            progress(name + " not run: " + error.what());
            ++failed;
        }
    };

    // N step 12 to 14 at the slowest code, in both band-choice outcomes
    guarded("N step", [&] {
        double step_error = 0, pulse = 100;
        for (const Parameters& corner : {parameters, band_shifted(parameters)}) {
            const StepFigures step = nstep_case(corner, controller, zeta, weakest_code(corner, bound), options, 20e-3);
            if (!step.locked) throw std::runtime_error("the loop did not lock at N = 12 before the N step");
            progress("N step from band " + std::to_string(step.band12) + " offset " + std::to_string(step.offset12) +
                     " to band " + std::to_string(step.band14) + " offset " + std::to_string(step.offset14) + ": " +
                     std::to_string(step.error_ps) + " ps after 400 ns, shortest half period " +
                     std::to_string(step.pulse_pct) + " %");
            step_error = std::max(step_error, step.error_ps);
            pulse = std::min(pulse, step.pulse_pct);
        }
        figure("nstep_error_ps", step_error);
        figure("nstep_pulse_pct", pulse);

        // Same steps without phase noise, to part the step's own error from the noise
        RunOptions quiet = options;
        quiet.noise = false;
        double quiet_error = 0;
        for (const Parameters& corner : {parameters, band_shifted(parameters)}) {
            const StepFigures step = nstep_case(corner, controller, zeta, weakest_code(corner, bound), quiet, 20e-3);
            if (!step.locked) throw std::runtime_error("the loop without noise did not lock at N = 12");
            quiet_error = std::max(quiet_error, step.error_ps);
        }
        progress("N step without phase noise: " + std::to_string(quiet_error) + " ps after 400 ns");
    });

    // Search from the highest and then the lowest bandwidth, with ripple
    for (const bool high : {true, false}) {
        const char* name = high ? "search from the highest bandwidth" : "search from the lowest bandwidth";
        guarded(name, [&] {
            options.ripple_v = ripple;
            const GridCodes start = high ? strongest_code(parameters, bound) : weakest_code(parameters, bound);
            const SearchFigures search = search_case(parameters, controller, zeta, bound, start, options, search_limit_s);
            if (!search.locked || !search.finished) throw std::runtime_error("the background search did not run to its end");
            progress("search from " + code_text(start) + " ended at " + code_text(search.end) + " after " +
                     std::to_string(search.search_time_s * 1e3) + " ms: " + std::to_string(search.end_jitter_ps) +
                     " ps against the grid's best " + std::to_string(search.best_jitter_ps) + " ps, largest error " +
                     std::to_string(search.step_error_ps) + " ps");
            figure(high ? "cal_jitter_ratio" : "case_low_start_jitter_ratio", search.jitter_ratio);
            figure(high ? "cal_step_error_ps" : "case_low_start_step_error_ps", search.step_error_ps);
        });
    }

    // Detector ordering from the lowest to the highest bandwidth, and one
    // search step up from the lowest along each axis, all on one held span
    for (const double level : {0.0, ripple}) {
        guarded(level > 0 ? "detector case with ripple" : "detector case", [&] {
            options.ripple_v = level;
            const std::string suffix = level > 0 ? "_ripple" : "";
            const std::string with = level > 0 ? " with ripple" : "";
            const std::vector<GridCodes> across = codes_across(parameters, bound, 5);
            const GridCodes low = across.front();
            std::vector<GridCodes> codes = {low, {std::min(low.icp16 + table.icp16_step, 255), low.gain},
                                            {low.icp16, std::min(low.gain + table.gain_step, 255)}};
            codes.insert(codes.end(), across.begin() + 1, across.end());
            const std::vector<ReadingPoint> points =
                reading_session(parameters, controller, zeta, codes, options, detector_readings, detector_limit_s);

            for (const ReadingPoint& point : points) {
                if (!point.locked || point.readings < detector_readings)
                    throw std::runtime_error("no lock or too few readings at code " + code_text(point.code));
                progress("detector at " + code_text(point.code) + with + ": fc " +
                         std::to_string(point.bandwidth_hz * 1e-6) + " MHz, jitter " + std::to_string(point.jitter_ps) +
                         " ps, " + std::to_string(point.span_codes) + " delay codes, mean reading " +
                         std::to_string(point.reading_mean) + ", sigma " + std::to_string(point.reading_sigma));
            }
            std::vector<ReadingPoint> ordered = {points[0]};
            ordered.insert(ordered.end(), points.begin() + 3, points.end());
            figure("case_detector_discordant" + suffix, discordant_pairs(ordered));

            // One reading's sigma, pooled over the session's codes; the smaller move of the two steps counts
            const double sigma = pooled_sigma(points, false), relative = pooled_sigma(points, true);
            const double icp16_ratio = step_over_spread(points[0], points[1], sigma);
            const double gain_ratio = step_over_spread(points[0], points[2], sigma);
            progress("detector" + with + ": one reading's sigma " + std::to_string(sigma) + " counts, " +
                     std::to_string(100 * relative) + " % of its mean; step along icp16 to " + code_text(points[1].code) +
                     " " + std::to_string(icp16_ratio) + " of it, along gain to " + code_text(points[2].code) + " " +
                     std::to_string(gain_ratio));
            figure("case_detector_step_over_spread" + suffix, std::min(icp16_ratio, gain_ratio));
            figure("case_detector_sigma" + suffix, sigma);
            figure("case_detector_sigma_pct" + suffix, 100 * relative);
        });
    }
    figure("failed_cases", failed);
}

void report_startup(const Parameters& parameters, const BoundTable& table, Controller& controller,
                    const FigureSink& figure, const ProgressSink& progress) {
    RunOptions options;
    options.seed = 1;
    const StartupFigures startup = startup_case(parameters, controller, table, options, 0, 2.0);
    if (!startup.locked) throw std::runtime_error("no lock within 2 s of model time after reset");
    progress("start-up locked at zeta " + std::to_string(startup.zeta) + ", icp16/gain " + code_text(startup.code) +
             ", band " + std::to_string(startup.band) + " offset " + std::to_string(startup.offset) + " after " +
             std::to_string(startup.lock_time_s * 1e3) + " ms");
    figure("startup_lock_ms", startup.lock_time_s * 1e3);
}

void report_warming(const Parameters& cold, const Parameters& hot, const BoundTable& table, Controller& controller,
                    const FigureSink& figure, const ProgressSink& progress) {
    const int speed = speed_class(cold);
    int zeta = 0;
    while (zeta < damping_codes && table[zeta][speed].empty()) ++zeta;
    if (zeta == damping_codes) throw std::runtime_error("every bound set of the cold corner's class is empty");
    RunOptions options;
    options.seed = 1;
    options.pump_scale = table.pump_scale;

    // Warm over 4 ms, time for 250 offset steps at one a 4096-cycle window
    const WarmingFigures warming = warming_case(cold, hot, controller, zeta, table[zeta][speed], options, 4e-3, 20e-3);
    if (!warming.locked) throw std::runtime_error("no lock at the cold corner");
    progress("warming from " + cold.corner + " to " + hot.corner + ": offset " + std::to_string(warming.offset_start) +
             " to " + std::to_string(warming.offset_end) + (warming.lost ? ", lock lost" : ", lock held") +
             (warming.recal_request ? ", new start-up asked" : ""));
    figure("case_warm_lock_lost", warming.lost ? 1 : 0);
    figure("case_warm_error_ps", warming.error_ps);
    figure("case_warm_offset_end", warming.offset_end);
}

}  // namespace pll::model
