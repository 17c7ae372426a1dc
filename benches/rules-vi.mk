# V-to-I measurement tests

ALL_TARGETS += $(BUILD)/test_converter_measure
TEST_TARGETS += test-converter-measure

.PHONY: test-converter-measure

$(BUILD)/test_converter_measure: tests/test_converter_measure.cpp benches/src/converter_measure.cpp benches/src/converter_measure.hpp
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Ibenches/src -o $@ tests/test_converter_measure.cpp benches/src/converter_measure.cpp \
		$(GTEST_LIBS)

test-converter-measure: $(BUILD)/test_converter_measure
	$(BUILD)/test_converter_measure
