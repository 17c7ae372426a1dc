// Bench circuits around the blocks
#include "fixture.hpp"

#include <sstream>

#include "spice.hpp"

namespace pll {

namespace {

// Supplies: vdd feeds the IP and is measured, vddb feeds the bench's drivers.
// Every node gets 1 TOhm to ground (0.35 pA at vctrl), which cleared the
// first stalled oscillator run at ff.
const char* supplies =
    "Vdd vdd 0 {vdd}\n"
    "Vbench vddb 0 {vdd}\n"
    ".option rshunt=1e12\n";

// One kit-device inverter of the bench's own, as a driver or a logic load
std::string bench_inverter(const std::string& name, const std::string& in, const std::string& out, int nfin_n,
                           int nfin_p) {
    std::ostringstream text;
    text << "Nbench_" << name << "_n " << out << " " << in << " 0 0 nmos_lvt l=20n nfin=" << nfin_n << "\n"
         << "Nbench_" << name << "_p " << out << " " << in << " vddb vddb pmos_lvt l=20n nfin=" << nfin_p << "\n"
         << "Cbench_" << name << " " << out << " 0 {0.15f*wire_scale}\n";
    return text.str();
}

// Three inverters from the reference source to ref
std::string reference_buffer() {
    return bench_inverter("reference_1", "reference_in", "reference_a", 1, 2) +
           bench_inverter("reference_2", "reference_a", "reference_b", 2, 3) +
           bench_inverter("reference_3", "reference_b", "ref", 4, 6);
}

std::string bits(const std::string& name, int count) {
    std::string text;
    for (int bit = 0; bit < count; ++bit) text += " " + name + std::to_string(bit);
    return text;
}

// The oscillator and the blocks it drives directly
std::string oscillator_core(const Codes& codes) {
    std::ostringstream text;
    text << "xvi vdd 0 vctrl vref ibias_vi" << bits("gain", 8) << bits("offset", 8) << bits("band", 4)
         << " fast_settle0 vbn vbp vi_converter\n"
         << "xring vdd 0 vbn vbp p0 p1 p2 ring\n"
         << "xrestore vdd 0 p0 div_clock restore_buffer\n"
         << "xout vdd 0 p0 tile output_buffer\n"
         << "Ctile tile 0 20f\n"
         << code_word("gain", 8, codes.gain) << code_word("offset", 8, codes.offset)
         << code_word("band", 4, codes.band) << code_word("fast_settle", 1, 0);
    return text.str();
}

}  // namespace

std::string oscillator_fixture(const Codes& codes, double control_offset, double ripple, double ripple_frequency) {
    std::ostringstream text;
    text.precision(10);
    text << ".param control_offset=" << control_offset << " ripple=" << ripple
         << " ripple_frequency=" << ripple_frequency << "\n"
         << code_word("gain", 8, codes.gain) << code_word("offset", 8, codes.offset)
         << code_word("band", 4, codes.band) << code_word("fast_settle", 1, 0);
    return text.str();
}

std::string analog_fixture(const Codes& codes, double control_start) {
    std::ostringstream text;
    text << supplies << "xbias vdd 0 ibias_cp ibias_vi vref bias\n"
         << "xpump vdd 0 up upb dn dnb pump_en0" << bits("icp", 8) << " ibias_cp vctrl charge_pump\n"
         << "xfilter vctrl 0 vdd zeta0 zeta1 vc_preset0 vref loop_filter\n"
         << oscillator_core(codes)
         << code_word("icp", 8, codes.icp) << code_word("zeta", 2, codes.zeta) << code_word("pump_en", 1, 1)
         << code_word("vc_preset", 1, 0);

    // Hold the pump's inputs off, and stand gate loads in for the digital blocks
    text << "Vstub_up stub_up 0 0\nRstub_up stub_up up 1k\n"
         << "Vstub_dn stub_dn 0 0\nRstub_dn stub_dn dn 1k\n"
         << "Vstub_upb stub_upb 0 {vdd}\nRstub_upb stub_upb upb 1k\n"
         << "Vstub_dnb stub_dnb 0 {vdd}\nRstub_dnb stub_dnb dnb 1k\n"
         << bench_inverter("stub_divider", "div_clock", "stub_divider", 4, 4)
         << bench_inverter("stub_sampler0", "p0", "stub_sampler0", 1, 2)
         << bench_inverter("stub_sampler1", "p1", "stub_sampler1", 1, 2)
         << bench_inverter("stub_sampler2", "p2", "stub_sampler2", 1, 2)
         << "Vhold vctrl 0 " << control_start << "\n";
    return text.str();
}

namespace {

// Reference, blocks on the reference side, codes and logic loads: common to both loop runs
std::string loop_common(const Codes& codes, double reference_start) {
    std::ostringstream text;
    text.precision(10);
    text << supplies;

    // Allow 500 iterations a time point, where 10 is the default: with it and
    // a 2.5 ps largest step a settling run that had stalled at 5 ps ran through.
    text << ".option itl4=500\n";

    // Reference as a 250 MHz sine squared by a three-inverter buffer. A pulse
    // source stalled the transient at its corners, a sine has none, and the
    // buffer gives 15 to 20 ps edges. The sine starts at its maximum, so ref
    // starts low and its first rising edge follows the sine's first falling
    // midpoint, 1 ns after the start time.
    if (reference_start >= 0)
        text << "Vreference reference_in 0 SIN({vdd/2} {vdd/2} 250meg " << reference_start << " 0 90)\n";
    else
        text << "Vreference reference_in 0 {vdd}\n";
    text << reference_buffer();

    // Blocks around the pump
    text << "xbias vdd 0 ibias_cp ibias_vi vref bias\n"
         << "xpfd vdd 0 ref fb up upb dn dnb pfd\n"
         << "xunlock vdd 0 ref fb up dn slip_ref slip_fb unlock_detector\n"
         << "xcomparator vdd 0 ref vctrl vref vc_high vc_comparator\n"
         << "xpump vdd 0 up upb dn dnb pump_en0" << bits("icp", 8) << " ibias_cp vctrl charge_pump\n"
         << "xfilter vctrl 0 vdd zeta0 zeta1 vc_preset0 vref loop_filter\n"
         << "xdelay vdd 0 ref" << bits("dly", 5) << " sample_clock sample_delay\n";

    // Static codes
    text << code_word("icp", 8, codes.icp) << code_word("zeta", 2, codes.zeta) << code_word("dly", 5, codes.dly)
         << code_word("pump_en", 1, 1) << code_word("vc_preset", 1, 0);

    // Logic inputs as loads
    for (const char* flag : {"slip_ref", "slip_fb", "vc_high"})
        text << bench_inverter(std::string("load_") + flag, flag, std::string(flag) + "_load", 1, 2);
    return text.str();
}

// Initial conditions from the analog part's operating point, for the nodes that `keep` accepts
template <typename Keep>
std::string initial_conditions(const std::map<std::string, double>& start, Keep keep) {
    std::ostringstream text;
    text.precision(10);
    for (const auto& [node, voltage] : start) {
        if (node.rfind("stub_", 0) == 0 || node == "up" || node == "upb" || node == "dn" || node == "dnb") continue;
        if (keep(node)) text << ".ic v(" << node << ")=" << voltage << "\n";
    }
    return text.str();
}

bool starts_with(const std::string& text, const char* prefix) { return text.rfind(prefix, 0) == 0; }

}  // namespace

std::string loop_fixture(const Codes& codes, double reference_start, const std::map<std::string, double>& start) {
    std::ostringstream text;
    text << loop_common(codes, reference_start) << oscillator_core(codes)
         << "xdiv2 vdd 0 div_clock div2_out div2_tspc\n"
         << "xcounter vdd 0 div2_out" << bits("sel", 3) << " fb div_counter\n"
         << "xsampler vdd 0 sample_clock p0 p1 p2 s0 s1 s2 phase_sampler\n"
         << code_word("sel", 3, codes.sel);
    for (const char* state : {"s0", "s1", "s2"})
        text << bench_inverter(std::string("load_") + state, state, std::string(state) + "_load", 1, 2);

    // Start the analog part at its operating point, the ring with one stage in transition
    text << initial_conditions(start, [](const std::string& node) {
        return node != "p0" && node != "p1" && node != "p2";
    }) << ".ic v(p0)=0 v(p1)={vdd} v(p2)=0\n";
    return text.str();
}

std::string settling_fixture(const Codes& codes, double reference_start, const std::map<std::string, double>& start,
                             const OscillatorFit& fit, double first_feedback) {
    std::ostringstream text;
    text.precision(12);
    text << loop_common(codes, reference_start);

    // Behavioural oscillator and dividers, fitted at this corner: the phase
    // in ring cycles integrates the fitted frequency, and fb rises each time
    // it passes a multiple of N, first at `first_feedback`.
    const double ratio = 2.0 * (codes.sel + 4);
    text << "Bfit_phase 0 fit_phase I=1e-9*(" << fit.frequency << "+" << fit.gain << "*(v(vctrl)-" << fit.control
         << "))*(time > 0 ? 1 : 0)\n"
         << "Cfit_phase fit_phase 0 1n\n"
         << "Rfit_phase fit_phase 0 1e15\n"
         << "Bfit_divider fit_divided 0 V=" << "{vdd/2}*(1+tanh(12*sin(6.283185307*(v(fit_phase)/" << ratio << "-"
         << first_feedback * fit.frequency / ratio << "))))\n"
         << bench_inverter("fit_feedback_1", "fit_divided", "fit_feedback_b", 2, 3)
         << bench_inverter("fit_feedback_2", "fit_feedback_b", "fb", 4, 6)
         << bench_inverter("load_sample_clock", "sample_clock", "sample_clock_load", 2, 2);

    // Start the blocks that remain at the operating point
    text << initial_conditions(start, [](const std::string& node) {
        return starts_with(node, "xbias.") || starts_with(node, "xpump.") || starts_with(node, "xfilter.") ||
               node == "vctrl" || node == "vref" || node == "ibias_cp";
    });
    return text.str();
}

std::string reference_fixture(const Codes& codes) {
    std::ostringstream text;
    text << supplies << "Vreference reference_in 0 SIN({vdd/2} {vdd/2} 250meg 0 0 90)\n" << reference_buffer()
         << "Vfeedback fb_drive 0 0\nRfeedback fb_drive fb 1k\n"
         << "Vreference_level vref 0 {vdd/2}\n"
         << "xpfd vdd 0 ref fb up upb dn dnb pfd\n"
         << "xunlock vdd 0 ref fb up dn slip_ref slip_fb unlock_detector\n"
         << "xcomparator vdd 0 ref vref vref vc_high vc_comparator\n"
         << "xdelay vdd 0 ref" << bits("dly", 5) << " sample_clock sample_delay\n"
         << code_word("dly", 5, codes.dly);
    return text.str();
}

std::string leakage_fixture(const Codes& codes, double control) {
    std::ostringstream text;
    text << supplies << "xbias vdd 0 ibias_cp ibias_vi vref bias\n"
         << "xpump vdd 0 0 vddb 0 vddb pump_en0" << bits("icp", 8) << " ibias_cp vctrl charge_pump\n"
         << "xfilter vctrl 0 vdd zeta0 zeta1 vc_preset0 vref loop_filter\n"
         << "Nbench_vi_load ibias_vi ibias_vi 0 0 nmos_lvt l=40n nfin=8\n"
         << "Vforce vctrl 0 " << control << "\n"
         << code_word("icp", 8, 255) << code_word("zeta", 2, codes.zeta) << code_word("vc_preset", 1, 0)
         << "* Turn the pump off after the operating point, which converges with it on\n"
         << "Vcode_pump_en0 pump_en0_drive 0 PWL(0 {vdd} 1n {vdd} 1.02n 0)\n"
         << "Rcode_pump_en0 pump_en0_drive pump_en0 1k\n";
    return text.str();
}

}  // namespace pll
