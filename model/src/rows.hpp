// Loop cases run with pll_ctrl
#pragma once

#include <string>
#include <vector>

#include "analysis.hpp"
#include "controller.hpp"
#include "loop_model.hpp"

namespace pll::model {

// pll_ctrl register map, as far as the cases use it
namespace registers {
inline constexpr int ratio = 0x00;
inline constexpr int threshold = 0x02;
inline constexpr int step = 0x04;
inline constexpr int window = 0x05;
inline constexpr int command = 0x06;
inline constexpr int status = 0x07;
inline constexpr int sequencer = 0x08;
inline constexpr int reading = 0x09;
inline constexpr int loop = 0x0b;
inline constexpr int ring = 0x0c;
inline constexpr int detector = 0x0d;
inline constexpr int bounds = 0x20;
inline constexpr unsigned status_lock = 1u << 0;
inline constexpr unsigned status_search = 1u << 7;
inline constexpr unsigned status_startup_done = 1u << 8;
inline constexpr unsigned command_search = 1u << 1;
}  // namespace registers

// Writes one bound set into the controller's bound registers
void write_bound(Controller& controller, int zeta, int speed, const Bound& bound);

// Writes a table in which only `zeta` holds `bound`, in every class
void write_single_bound(Controller& controller, int zeta, const Bound& bound);

// Writes the pump scale of N = 8 to 14 into PUMP_SCALE
inline constexpr int pump_scale_register = 0x1f;
void write_pump_scale(Controller& controller, const PumpScale& scale);

// Writes the first search step of each axis into STEP, gain in the high byte
void write_search_step(Controller& controller, int icp16_step, int gain_step);

// Runs until start-up is done and the loop reports lock, or the limit passes
bool run_until_locked(LoopModel& model, Controller& controller, double limit_s);

// Codes of the grid's extremes: the strengths at N = 16 at the bound's ends
struct GridCodes {
    int icp16 = 0, gain = 0;
};
GridCodes strongest_code(const Parameters& parameters, const Bound& bound);
GridCodes weakest_code(const Parameters& parameters, const Bound& bound);

// Integrated jitter at N = 16 with the ripple's wander added, in ps
double jitter_with_ripple_ps(const Parameters& parameters, int zeta, int icp16, int gain, double ripple_v);

// Lowest such jitter over the codes inside a bound
double best_jitter_ps(const Parameters& parameters, int zeta, const Bound& bound, double ripple_v);

// N step from 12 to 14 after lock at 12
struct StepFigures {
    bool locked = false;
    double error_ps = 0;        // largest |PFD error| from 400 ns to 4 us after the step
    double pulse_pct = 0;       // shortest ring half period in the step over the new period
    int band12 = -1, offset12 = -1, band14 = -1, offset14 = -1;
    double cpu_model_s = 0;
};
StepFigures nstep_case(const Parameters& parameters, Controller& controller, int zeta, const GridCodes& code,
                       const RunOptions& options, double limit_s);

// Background search from one code with the bound of one damping code
struct SearchFigures {
    bool locked = false;
    bool finished = false;
    GridCodes start, end;
    int zeta = 0;
    double step_error_ps = 0;   // largest |PFD error| over the whole search, ripple included
    double end_jitter_ps = 0;
    double best_jitter_ps = 0;
    double jitter_ratio = 0;
    double search_time_s = 0;
};
SearchFigures search_case(const Parameters& parameters, Controller& controller, int zeta, const Bound& bound,
                          const GridCodes& start, const RunOptions& options, double limit_s);

}  // namespace pll::model

namespace pll::model {

// Detector readings and integrated jitter at one code
struct ReadingPoint {
    GridCodes code;
    double bandwidth_hz = 0;
    double jitter_ps = 0;         // estimate, with the ripple's wander
    std::vector<double> values;   // whole readings after the first
    double reading_mean = 0;
    double reading_sigma = 0;     // standard deviation of one reading
    int readings = 0;
    int span_codes = 0;           // delay codes summed, from the last reading
    bool locked = false;
};

// Readings at several codes of one zeta on a single held delay span. The
// loop locks on the first code alone, where pll_ctrl finds its span, and then
// runs on each code in turn while the controller, still on the first code,
// reads on that span as a search would. Each code skips the reading in
// progress and keeps `readings` whole ones, within limit_s of model time.
std::vector<ReadingPoint> reading_session(const Parameters& parameters, Controller& controller, int zeta,
                                          const std::vector<GridCodes>& codes, const RunOptions& options, int readings,
                                          double limit_s);

// Mean and sample standard deviation
double mean_of(const std::vector<double>& values);
double sigma_of(const std::vector<double>& values);

// Codes from the weakest to the strongest corner of a bound, evenly in strength
std::vector<GridCodes> codes_across(const Parameters& parameters, const Bound& bound, int count);

// Standard deviation of one reading pooled over the codes of a session, each
// code's readings taken about their own mean; relative gives it as a fraction
// of each code's mean reading
double pooled_sigma(const std::vector<ReadingPoint>& points, bool relative);

// Move of the mean reading from one code to another over `sigma`, the
// standard deviation of one reading, taken as at least one count
double step_over_spread(const ReadingPoint& from, const ReadingPoint& to, double sigma);

// Pairs whose readings and jitters are ordered the other way round
int discordant_pairs(const std::vector<ReadingPoint>& points);

// Start-up from reset on a whole bound table: the comparator trim, the band
// and offset counts and the start-up search, until the loop reports lock.
// A window register value of 0 keeps the reset window and passes.
struct StartupFigures {
    bool locked = false;
    double lock_time_s = 0;       // reset to lock after the start-up search
    int zeta = -1, band = -1, offset = -1;
    GridCodes code;
};
StartupFigures startup_case(const Parameters& parameters, Controller& controller, const BoundTable& table,
                            const RunOptions& options, int window_register, double limit_s);

// Warming: lock with `cold`, then move the tuning to `hot` over ramp_s
struct WarmingFigures {
    bool locked = false;
    bool lost = false;            // loss_of_lock seen during the ramp
    double error_ps = 0;          // largest |PFD error| during and after the ramp
    int offset_start = 0, offset_end = 0;
    bool recal_request = false;
};
WarmingFigures warming_case(const Parameters& cold, const Parameters& hot, Controller& controller, int zeta,
                            const Bound& bound, const RunOptions& options, double ramp_s, double limit_s);

}  // namespace pll::model
