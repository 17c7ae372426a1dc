// Loop model parameters
#include "parameters.hpp"

#include <cmath>
#include <iomanip>
#include <map>
#include <sstream>
#include <stdexcept>

namespace pll::model {

namespace {

// Visits every numeric entry by name, for reading, writing and checking
template <typename Visitor>
void visit(Parameters& p, Visitor&& visitor) {
    visitor("vdd_v", p.vdd_v);
    visitor("temperature_c", p.temperature_c);
    visitor("res_scale", p.res_scale);
    visitor("cap_scale", p.cap_scale);
    visitor("reference_hz", p.reference_hz);
    for (int i = 0; i < band_codes; ++i) visitor("band_current_a[" + std::to_string(i) + "]", p.band_current_a[i]);
    for (int i = 0; i < dac_codes; ++i) visitor("offset_factor[" + std::to_string(i) + "]", p.offset_factor[i]);
    for (int i = 0; i < dac_codes; ++i)
        visitor("gain_transconductance_a_per_v[" + std::to_string(i) + "]", p.gain_transconductance_a_per_v[i]);
    visitor("vref_v", p.vref_v);
    visitor("control_low_v", p.control_low_v);
    visitor("control_high_v", p.control_high_v);
    visitor("vi_pole_hz", p.vi_pole_hz);
    visitor("offset_pole_hz", p.offset_pole_hz);
    visitor("fast_settle_pole_hz", p.fast_settle_pole_hz);
    visitor("dc_path_pole_hz", p.dc_path_pole_hz);
    visitor("dc_path_fast_pole_hz", p.dc_path_fast_pole_hz);
    visitor("supply_10mhz_per_10mv", p.supply_10mhz_per_10mv);
    visitor("supply_10mhz_phase_rad", p.supply_10mhz_phase_rad);
    visitor("supply_20mhz_per_10mv", p.supply_20mhz_per_10mv);
    visitor("supply_20mhz_phase_rad", p.supply_20mhz_phase_rad);
    for (int i = 0; i < dac_codes; ++i) visitor("icp_up_a[" + std::to_string(i) + "]", p.icp_up_a[i]);
    for (int i = 0; i < dac_codes; ++i) visitor("icp_down_a[" + std::to_string(i) + "]", p.icp_down_a[i]);
    visitor("pfd_reset_s", p.pfd_reset_s);
    visitor("vctrl_leakage_a", p.vctrl_leakage_a);
    for (int i = 0; i < damping_codes; ++i) visitor("resistance_ohm[" + std::to_string(i) + "]", p.resistance_ohm[i]);
    visitor("capacitance_f", p.capacitance_f);
    visitor("capacitance3_f", p.capacitance3_f);
    double stages = p.ring_stages;
    visitor("ring_stages", stages);
    p.ring_stages = static_cast<int>(std::lround(stages));
    visitor("ring_white_a2_per_hz", p.ring_white_a2_per_hz);
    visitor("ring_flicker_a2", p.ring_flicker_a2);
    visitor("ring_fm_white_hz2_per_hz", p.ring_fm_white_hz2_per_hz);
    visitor("ring_fm_flicker_hz2", p.ring_fm_flicker_hz2);
    visitor("ring_isf_rms", p.ring_isf_rms);
    visitor("ring_isf_dc", p.ring_isf_dc);
    visitor("ring_charge_max_c", p.ring_charge_max_c);
    visitor("ring_noise_frequency_hz", p.ring_noise_frequency_hz);
    visitor("reference_path_s2_per_hz", p.reference_path_s2_per_hz);
    visitor("reference_path_flicker_s2", p.reference_path_flicker_s2);
    for (int i = 0; i < delay_codes; ++i) visitor("sample_delay_s[" + std::to_string(i) + "]", p.sample_delay_s[i]);
    visitor("reference_delay_s", p.reference_delay_s);
    visitor("feedback_delay_s", p.feedback_delay_s);
    visitor("comparator_offset_v", p.comparator_offset_v);
    visitor("comparator_trim_step_v", p.comparator_trim_step_v);
}

void refuse(const std::string& what) { throw std::invalid_argument("model parameters: " + what); }

}  // namespace

void validate(const Parameters& parameters) {
    Parameters copy = parameters;
    visit(copy, [](const std::string& name, double& value) {
        if (!std::isfinite(value)) refuse(name + " is not finite");
    });
    const Parameters& p = parameters;

    // Tuning
    if (p.ring_tuning.size() < 2) refuse("ring_tuning needs two points or more");
    for (size_t i = 0; i < p.ring_tuning.size(); ++i) {
        const TuningPoint& point = p.ring_tuning[i];
        if (!std::isfinite(point.current_a) || !std::isfinite(point.frequency_hz) || point.current_a <= 0 ||
            point.frequency_hz <= 0)
            refuse("ring_tuning point " + std::to_string(i) + " is not positive");
        if (i > 0 && (point.current_a <= p.ring_tuning[i - 1].current_a ||
                      point.frequency_hz <= p.ring_tuning[i - 1].frequency_hz))
            refuse("ring_tuning is not ascending at point " + std::to_string(i));
    }
    for (size_t i = 1; i < p.control_shape.size(); ++i)
        if (!(p.control_shape[i].control_offset_v > p.control_shape[i - 1].control_offset_v))
            refuse("control_shape is not ascending at point " + std::to_string(i));
    for (const ControlPoint& point : p.control_shape)
        if (!std::isfinite(point.shape) || !std::isfinite(point.control_offset_v)) refuse("control_shape not finite");
    for (size_t i = 1; i < p.control_copy.size(); ++i)
        if (!(p.control_copy[i].current_a > p.control_copy[i - 1].current_a))
            refuse("control_copy is not ascending at point " + std::to_string(i));
    for (const CopyPoint& point : p.control_copy)
        if (!(point.current_a > 0) || !(point.factor > 0) || !std::isfinite(point.current_a) || !std::isfinite(point.factor))
            refuse("control_copy holds a point that is not positive and finite");
    for (int i = 0; i < band_codes; ++i)
        if (p.band_current_a[i] <= 0) refuse("band_current_a[" + std::to_string(i) + "] is not positive");
    for (int i = 0; i < dac_codes; ++i) {
        if (p.offset_factor[i] <= 0) refuse("offset_factor[" + std::to_string(i) + "] is not positive");
        if (p.gain_transconductance_a_per_v[i] <= 0)
            refuse("gain_transconductance_a_per_v[" + std::to_string(i) + "] is not positive");
        if (p.icp_up_a[i] < 0 || p.icp_down_a[i] < 0) refuse("icp[" + std::to_string(i) + "] is negative");
    }
    if (p.icp_up_a[dac_codes - 1] <= 0 || p.icp_down_a[dac_codes - 1] <= 0) refuse("pump current is zero");

    // Loop and filter
    if (p.reference_hz <= 0) refuse("reference_hz is not positive");
    if (!(p.control_low_v < p.vref_v && p.vref_v < p.control_high_v)) refuse("vref_v lies outside the window");
    if (p.vi_pole_hz <= 0 || p.offset_pole_hz <= 0 || p.fast_settle_pole_hz <= 0) refuse("a pole is not positive");
    if (p.dc_path_pole_hz < 0 || p.dc_path_fast_pole_hz < 0 || (p.dc_path_pole_hz > 0) != (p.dc_path_fast_pole_hz > 0))
        refuse("the DC path poles are negative, or one is given without the other");
    for (int i = 0; i < damping_codes; ++i)
        if (p.resistance_ohm[i] <= 0) refuse("resistance_ohm[" + std::to_string(i) + "] is not positive");
    if (p.capacitance_f <= 0 || p.capacitance3_f <= 0) refuse("a filter capacitance is not positive");
    if (p.supply_10mhz_per_10mv < 0 || p.supply_20mhz_per_10mv < 0) refuse("supply sensitivity is negative");

    // Noise
    if (p.ring_stages < 1) refuse("ring_stages is below 1");
    if (p.ring_white_a2_per_hz <= 0 || p.ring_flicker_a2 < 0) refuse("ring noise is missing");
    if (p.ring_fm_white_hz2_per_hz < 0 || p.ring_fm_flicker_hz2 < 0) refuse("ring bias noise is negative");
    if (p.ring_isf_rms <= 0 || p.ring_isf_dc < 0 || p.ring_charge_max_c <= 0 || p.ring_noise_frequency_hz <= 0)
        refuse("ring ISF is missing");
    if (p.reference_path_s2_per_hz < 0 || p.reference_path_flicker_s2 < 0) refuse("a noise density is negative");
    for (size_t i = 0; i < p.pump_noise.size(); ++i) {
        const PumpNoisePoint& point = p.pump_noise[i];
        const std::string name = "pump_noise[" + std::to_string(i) + "]";
        if (point.code < 1 || point.code >= dac_codes) refuse(name + " has code " + std::to_string(point.code));
        if (i > 0 && point.code <= p.pump_noise[i - 1].code) refuse(name + " is not ascending in code");
        if (!std::isfinite(point.white_a2_per_hz) || !std::isfinite(point.flicker_a2) || !(point.white_a2_per_hz > 0) ||
            point.flicker_a2 < 0)
            refuse(name + " has no white floor or a negative flicker");
    }
    if (p.pump_noise.size() == 1) refuse("pump_noise needs two codes or more");

    // Detector timing. A delay step out of order is the sample delay bench's
    // concern, so only a negative delay is refused here.
    for (int i = 0; i < delay_codes; ++i)
        if (p.sample_delay_s[i] < 0) refuse("sample_delay_s[" + std::to_string(i) + "] is negative");
}

PumpNoisePoint pump_noise_at(const Parameters& parameters, int code) {
    const auto& table = parameters.pump_noise;
    if (code == 0) return PumpNoisePoint{};
    if (table.size() < 2) throw std::invalid_argument("pump noise is not characterised");
    if (code < table.front().code || code > table.back().code)
        throw std::invalid_argument("pump code " + std::to_string(code) + " lies outside the characterised codes " +
                                    std::to_string(table.front().code) + " to " + std::to_string(table.back().code));
    size_t upper = 1;
    while (upper + 1 < table.size() && table[upper].code < code) ++upper;
    const PumpNoisePoint& a = table[upper - 1];
    const PumpNoisePoint& b = table[upper];
    const double fraction = std::log(static_cast<double>(code) / a.code) / std::log(static_cast<double>(b.code) / a.code);

    // Log-log where both ends are positive, linear in log code otherwise
    auto between = [fraction](double low, double high) {
        if (low > 0 && high > 0) return low * std::pow(high / low, fraction);
        return low + fraction * (high - low);
    };
    return PumpNoisePoint{code, between(a.white_a2_per_hz, b.white_a2_per_hz), between(a.flicker_a2, b.flicker_a2)};
}

std::string to_text(const Parameters& parameters) {
    Parameters copy = parameters;
    std::ostringstream text;
    text << std::setprecision(10);
    text << "corner " << (copy.corner.empty() ? "-" : copy.corner) << "\n";
    text << "run " << (copy.run.empty() ? "-" : copy.run) << "\n";
    visit(copy, [&](const std::string& name, double& value) { text << name << " " << value << "\n"; });
    for (size_t i = 0; i < copy.ring_tuning.size(); ++i)
        text << "ring_tuning[" << i << "] " << copy.ring_tuning[i].current_a << " " << copy.ring_tuning[i].frequency_hz
             << "\n";
    for (size_t i = 0; i < copy.control_shape.size(); ++i)
        text << "control_shape[" << i << "] " << copy.control_shape[i].control_offset_v << " "
             << copy.control_shape[i].shape << "\n";
    for (size_t i = 0; i < copy.control_copy.size(); ++i)
        text << "control_copy[" << i << "] " << copy.control_copy[i].current_a << " " << copy.control_copy[i].factor
             << "\n";
    for (size_t i = 0; i < copy.pump_noise.size(); ++i)
        text << "pump_noise[" << i << "] " << copy.pump_noise[i].code << " " << copy.pump_noise[i].white_a2_per_hz << " "
             << copy.pump_noise[i].flicker_a2 << "\n";
    return text.str();
}

Parameters from_text(const std::string& text) {
    std::map<std::string, std::string> lines;
    std::istringstream input(text);
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (line.empty()) continue;
        const auto space = line.find(' ');
        if (space == std::string::npos) refuse("line " + std::to_string(number) + " has no value");
        const std::string name = line.substr(0, space);
        if (!lines.emplace(name, line.substr(space + 1)).second) refuse("line " + std::to_string(number) + " repeats " + name);
    }

    // Reads one number and refuses trailing text
    auto number_of = [](const std::string& name, const std::string& value) {
        std::istringstream stream(value);
        double result;
        std::string rest;
        if (!(stream >> result) || (stream >> rest)) refuse(name + " is not a number: " + value);
        return result;
    };

    Parameters parameters;
    auto take = [&](const std::string& name) {
        const auto found = lines.find(name);
        if (found == lines.end()) refuse(name + " is missing");
        std::string value = found->second;
        lines.erase(found);
        return value;
    };
    parameters.corner = take("corner");
    parameters.run = take("run");
    visit(parameters, [&](const std::string& name, double& value) { value = number_of(name, take(name)); });

    // Reads numbered rows of `count` numbers until the first gap
    auto rows = [&](const std::string& stem, size_t count, auto&& store) {
        for (int i = 0;; ++i) {
            const std::string name = stem + "[" + std::to_string(i) + "]";
            if (!lines.count(name)) break;
            std::istringstream stream(take(name));
            std::vector<double> values(count);
            for (double& value : values)
                if (!(stream >> value)) refuse(name + " does not hold " + std::to_string(count) + " numbers");
            std::string rest;
            if (stream >> rest) refuse(name + " holds more than " + std::to_string(count) + " numbers");
            store(values);
        }
    };
    rows("ring_tuning", 2, [&](const std::vector<double>& v) { parameters.ring_tuning.push_back({v[0], v[1]}); });
    rows("control_shape", 2, [&](const std::vector<double>& v) { parameters.control_shape.push_back({v[0], v[1]}); });
    rows("control_copy", 2, [&](const std::vector<double>& v) { parameters.control_copy.push_back({v[0], v[1]}); });
    rows("pump_noise", 3, [&](const std::vector<double>& v) {
        if (!(std::fabs(v[0]) < 1e6) || v[0] != std::round(v[0])) refuse("pump_noise code " + std::to_string(v[0]) + " is not whole");
        parameters.pump_noise.push_back({static_cast<int>(v[0]), v[1], v[2]});
    });
    if (!lines.empty()) refuse("unknown entry " + lines.begin()->first);
    validate(parameters);
    return parameters;
}

}  // namespace pll::model
