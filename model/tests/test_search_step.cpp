// Search step tests
#include <cmath>
#include <map>
#include <string>

#include <gtest/gtest.h>

#include "analysis.hpp"
#include "first_cut.hpp"
#include "fixed_controller.hpp"
#include "rows.hpp"

using namespace pll::model;

namespace {

double fc(const Parameters& p, const BoundTable& table, int zeta, int icp16, int gain) {
    return linearise(p, LoopCodes{16, 0, 0, gain, pump_code(icp16, 16, table.pump_scale), zeta}, LoopShape{}).bandwidth_hz;
}

// A table with one set in the corner's own class
BoundTable one_set(const Parameters& p, int zeta, const Bound& bound) {
    BoundTable table;
    table[zeta][speed_class(p)] = bound;
    return table;
}

// Keeps the last value written to each register
class RecordingController : public fixtures::FixedController {
public:
    RecordingController() : FixedController(ControllerOutputs{}) {}
    std::map<int, int> written;
    void write_register(int address, std::uint16_t data) override { written[address] = data; }
};

}  // namespace

TEST(SearchStep, EachSearchStepMovesFcByAbout6PctAtTheMiddleOfTheBounds) {
    const Parameters p = fixtures::first_cut();
    const Bound bound{110, 130, 100, 160};
    const BoundTable table = one_set(p, 1, bound);
    const SearchSteps steps = search_steps({p}, table);
    ASSERT_TRUE(steps.icp16 >= 1 && steps.icp16 <= 64 && steps.gain >= 1 && steps.gain <= 64)
        << "steps 1 to 64, got " + std::to_string(steps.icp16) + " and " + std::to_string(steps.gain);

    // Within one code's move of 6 %, so a factor of 2 or swapped axes fail
    const int icp16 = 120, gain = 130;
    const double base = fc(p, table, 1, icp16, gain);
    const double per_icp16 = std::log(fc(p, table, 1, icp16 + 1, gain) / fc(p, table, 1, icp16 - 1, gain)) / 2;
    const double per_gain = std::log(fc(p, table, 1, icp16, gain + 1) / fc(p, table, 1, icp16, gain - 1)) / 2;
    const double icp16_move = std::log(fc(p, table, 1, icp16 + steps.icp16, gain) / base);
    const double gain_move = std::log(fc(p, table, 1, icp16, gain + steps.gain) / base);
    ASSERT_TRUE(std::abs(icp16_move - std::log(1.06)) <= per_icp16)
        << "icp16 step " + std::to_string(steps.icp16) + " moves fc by " + std::to_string(icp16_move);
    ASSERT_TRUE(std::abs(gain_move - std::log(1.06)) <= per_gain)
        << "gain step " + std::to_string(steps.gain) + " moves fc by " + std::to_string(gain_move);
    ASSERT_TRUE(steps.icp16 != steps.gain)
        << "the axes differ in weight here, got " + std::to_string(steps.icp16) + " for both";

    // A larger move takes more codes
    const SearchSteps double_move = search_steps({p}, table, 0.12);
    ASSERT_TRUE(double_move.icp16 > steps.icp16 && double_move.gain > steps.gain) << "12 % takes more codes than 6 %";
}

TEST(SearchStep, ASearchStepIsAtLeast1AndAtMost64Codes) {
    const Parameters p = fixtures::first_cut();
    const BoundTable table = one_set(p, 1, Bound{110, 130, 100, 160});
    const SearchSteps tiny = search_steps({p}, table, 1e-6);
    ASSERT_TRUE(tiny.icp16 == 1 && tiny.gain == 1) << "a tiny move still steps 1 code";
    const SearchSteps huge = search_steps({p}, table, 100);
    ASSERT_TRUE(huge.icp16 == 64 && huge.gain == 64) << "a huge move is held to 64 codes";
}

TEST(SearchStep, SearchStepsNeedANonEmptySetInACornersClass) {
    const Parameters p = fixtures::first_cut();
    ASSERT_THROW(search_steps({p}, BoundTable{}), std::exception) << "every set empty";
    ASSERT_THROW(search_steps({}, one_set(p, 1, Bound{110, 130, 100, 160})), std::exception) << "no corner";
    BoundTable elsewhere;
    elsewhere[1][(speed_class(p) + 1) % 4] = Bound{110, 130, 100, 160};
    ASSERT_THROW(search_steps({p}, elsewhere), std::exception) << "only another class holds a set";
}

TEST(SearchStep, TheIncludeCarriesBothSearchStepsAndRefusesAMissingOrOutOfRangeOne) {
    BoundTable table;
    table.icp16_step = 2;
    table.gain_step = 23;
    const std::string text = bounds_include(table, "a test");
    ASSERT_TRUE(text.find("localparam logic [7:0] SEARCH_STEP_ICP16 = 8'd2;") != std::string::npos) << "icp16 line";
    ASSERT_TRUE(text.find("localparam logic [7:0] SEARCH_STEP_GAIN = 8'd23;") != std::string::npos) << "gain line";
    const BoundTable back = parse_bounds_include(text);
    ASSERT_TRUE(back.icp16_step == 2 && back.gain_step == 23) << "steps read back in their own fields";

    std::string missing = text;
    missing.erase(missing.find("localparam logic [7:0] SEARCH_STEP_GAIN"));
    ASSERT_THROW(parse_bounds_include(missing), std::exception) << "no gain step";
    for (const char* value : {"8'd0;", "8'd65;"}) {
        std::string wrong = text;
        wrong.replace(wrong.find("8'd2;"), 5, value);
        ASSERT_THROW(parse_bounds_include(wrong), std::exception) << std::string("icp16 step ") + value;
    }
}

TEST(SearchStep, TheSearchStepGoesIntoSTEPWithGainInTheHighByteAndABadOneIsRefused) {
    RecordingController controller;
    write_search_step(controller, 2, 23);
    ASSERT_TRUE(controller.written[registers::step] == (23 << 8 | 2)) << "STEP 0x1702";
    write_search_step(controller, 23, 2);
    ASSERT_TRUE(controller.written[registers::step] == (2 << 8 | 23)) << "STEP 0x0217";
    write_search_step(controller, 0, 5);
    ASSERT_TRUE(controller.written[registers::step] == (5 << 8)) << "icp16 held at 0";
    ASSERT_THROW(write_search_step(controller, 0, 0), std::exception) << "both 0";
    ASSERT_THROW(write_search_step(controller, 65, 1), std::exception) << "icp16 over 64";
    ASSERT_THROW(write_search_step(controller, 1, -1), std::exception) << "negative gain";
}
