// ngspice log tests
#include <stdexcept>
#include <string>

#include <gtest/gtest.h>

#include "ngspice_log.hpp"

using namespace pll;

namespace {

const std::string cases_dir = CASES_DIR;

}  // namespace

TEST(NgspiceLog, AStartFromTheTransientOperatingPointIsFound) {
    EXPECT_TRUE(started_from_transient_operating_point(cases_dir + "/ngspice_log_fallback.log"));
}

TEST(NgspiceLog, AnOperatingPointFoundByGminSteppingIsNoFallback) {
    EXPECT_FALSE(started_from_transient_operating_point(cases_dir + "/ngspice_log_clean.log"));
}

TEST(NgspiceLog, AMissingLogFails) {
    EXPECT_THROW(started_from_transient_operating_point(cases_dir + "/ngspice_log_absent.log"), std::runtime_error);
    EXPECT_THROW(initial_transient_solution(cases_dir + "/ngspice_log_absent.log"), std::runtime_error);
}

TEST(NgspiceLog, AFileThatNamesNoCircuitFails) {
    EXPECT_THROW(started_from_transient_operating_point(cases_dir + "/ngspice_log_not_a_log.log"),
                 std::runtime_error);
}

TEST(NgspiceLog, TheInitialSolutionGivesNodeVoltagesWithoutBranchCurrents) {
    const auto voltages = initial_transient_solution(cases_dir + "/ngspice_log_clean.log");
    ASSERT_EQ(voltages.count("xbias.vbp"), 1u);
    ASSERT_EQ(voltages.count("xvi.band_ref"), 1u);
    EXPECT_DOUBLE_EQ(voltages.at("xbias.vbp"), 0.325859);
    EXPECT_DOUBLE_EQ(voltages.at("xvi.band_ref"), 0.358497);
    EXPECT_DOUBLE_EQ(voltages.at("gain0"), 1.29287e-11);
    EXPECT_EQ(voltages.count("vdd#branch"), 0u);
    EXPECT_EQ(voltages.size(), 15u);
}

TEST(NgspiceLog, AGarbledOrMissingInitialSolutionFails) {
    EXPECT_THROW(initial_transient_solution(cases_dir + "/ngspice_log_garbled.log"), std::runtime_error);
    EXPECT_THROW(initial_transient_solution(cases_dir + "/ngspice_log_no_solution.log"), std::runtime_error);
}
